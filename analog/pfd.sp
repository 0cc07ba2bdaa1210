* ==============================================================================
* pfd.sp : dynamic reset phase-frequency detector
* ==============================================================================

.subckt pfd ref fb up dn vdd vss

* ------------------------------------------------------------------------------
* UP flip-flop
* ------------------------------------------------------------------------------

Nu_p1   up_s   ref    vdd    vdd pmos_lvt l=20n nfin=2     $ precharge of the first node
Nu_p2   up_a   rst    up_s   vdd pmos_lvt l=20n nfin=2     $ precharge of the first node
Nu_n3   up_a   rst    vss    vss nmos_lvt l=20n nfin=2     $ reset pull-down, on the timed path
Nu_p4   up_b   up_a   vdd    vdd pmos_lvt l=20n nfin=2     $ reset pull-up, on the timed path
Nu_n5   up_b   ref    up_m   vss nmos_lvt l=20n nfin=2     $ edge evaluation
Nu_n6   up_m   up_a   vss    vss nmos_lvt l=20n nfin=2     $ edge evaluation
Nu_on   up     up_b   vss    vss nmos_lvt l=20n nfin=3     $ drives the pump input inverter
Nu_op   up     up_b   vdd    vdd pmos_lvt l=20n nfin=4     $ drives the pump input inverter

* ------------------------------------------------------------------------------
* DN flip-flop
* ------------------------------------------------------------------------------

Nd_p1   dn_s   fb     vdd    vdd pmos_lvt l=20n nfin=2     $ precharge of the first node
Nd_p2   dn_a   rst    dn_s   vdd pmos_lvt l=20n nfin=2     $ precharge of the first node
Nd_n3   dn_a   rst    vss    vss nmos_lvt l=20n nfin=2     $ reset pull-down, on the timed path
Nd_p4   dn_b   dn_a   vdd    vdd pmos_lvt l=20n nfin=2     $ reset pull-up, on the timed path
Nd_n5   dn_b   fb     dn_m   vss nmos_lvt l=20n nfin=2     $ edge evaluation
Nd_n6   dn_m   dn_a   vss    vss nmos_lvt l=20n nfin=2     $ edge evaluation
Nd_on   dn     dn_b   vss    vss nmos_lvt l=20n nfin=3     $ drives the pump input gate
Nd_op   dn     dn_b   vdd    vdd pmos_lvt l=20n nfin=4     $ drives the pump input gate

* ------------------------------------------------------------------------------
* Reset AND and delay
* ------------------------------------------------------------------------------

* nand
Nr_n1   rst_nand up     rst_x  vss nmos_lvt l=20n nfin=2   $ series pair, 2 fins for equal edges
Nr_n2   rst_x    dn     vss    vss nmos_lvt l=20n nfin=2   $ series pair, 2 fins for equal edges
Nr_p1   rst_nand up     vdd    vdd pmos_lvt l=20n nfin=1   $ minimum device
Nr_p2   rst_nand dn     vdd    vdd pmos_lvt l=20n nfin=1   $ minimum device

* delay inverters
Nr_d1n  rst_d1 rst_nand vss    vss nmos_lvt l=20n nfin=1   $ minimum device, delay stage
Nr_d1p  rst_d1 rst_nand vdd    vdd pmos_lvt l=20n nfin=1   $ minimum device, delay stage
Nr_d2n  rst_d2 rst_d1   vss    vss nmos_lvt l=20n nfin=1   $ minimum device, delay stage
Nr_d2p  rst_d2 rst_d1   vdd    vdd pmos_lvt l=20n nfin=1   $ minimum device, delay stage
Nr_d3n  rst    rst_d2   vss    vss nmos_lvt l=20n nfin=2   $ drives both reset pairs
Nr_d3p  rst    rst_d2   vdd    vdd pmos_lvt l=20n nfin=2   $ drives both reset pairs

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_up_s     up_s     vss {0.15f*cap_scale*wire_scale}
Cw_up_a     up_a     vss {0.15f*cap_scale*wire_scale}
Cw_up_b     up_b     vss {0.15f*cap_scale*wire_scale}
Cw_up_m     up_m     vss {0.15f*cap_scale*wire_scale}
Cw_dn_s     dn_s     vss {0.15f*cap_scale*wire_scale}
Cw_dn_a     dn_a     vss {0.15f*cap_scale*wire_scale}
Cw_dn_b     dn_b     vss {0.15f*cap_scale*wire_scale}
Cw_dn_m     dn_m     vss {0.15f*cap_scale*wire_scale}
Cw_rst_nand rst_nand vss {0.15f*cap_scale*wire_scale}
Cw_rst_x    rst_x    vss {0.15f*cap_scale*wire_scale}
Cw_rst_d1   rst_d1   vss {0.15f*cap_scale*wire_scale}
Cw_rst_d2   rst_d2   vss {0.15f*cap_scale*wire_scale}
Cw_rst      rst      vss {0.15f*cap_scale*wire_scale}

.ends pfd
