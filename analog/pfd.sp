* ==============================================================================
* pfd.sp : dynamic reset phase-frequency detector
* ==============================================================================

.subckt pfd ref fb up dn vdd vss

* ------------------------------------------------------------------------------
* UP flip-flop
* ------------------------------------------------------------------------------

Nu_p1   up_s   ref    vdd    vdd pmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nu_p2   up_a   rst    up_s   vdd pmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nu_n3   up_a   rst    vss    vss nmos_slvt l=20n nfin=2     $ reset pull-down, on the timed path
Nu_p4   up_b   up_a   vdd    vdd pmos_slvt l=20n nfin=2     $ reset pull-up, on the timed path
Nu_n5   up_b   ref    up_m   vss nmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nu_n6   up_m   up_a   vss    vss nmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nu_kp   up_b   up     vdd    vdd pmos_slvt l=40n nfin=1     $ weak keeper, holds the idle state at 125 C
Nu_on   up     up_b   vss    vss nmos_slvt l=20n nfin=3     $ drives the pump input inverter
Nu_op   up     up_b   vdd    vdd pmos_slvt l=20n nfin=4     $ drives the pump input inverter

* ------------------------------------------------------------------------------
* DN flip-flop
* ------------------------------------------------------------------------------

Nd_p1   dn_s   fb     vdd    vdd pmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nd_p2   dn_a   rst    dn_s   vdd pmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nd_n3   dn_a   rst    vss    vss nmos_slvt l=20n nfin=2     $ reset pull-down, on the timed path
Nd_p4   dn_b   dn_a   vdd    vdd pmos_slvt l=20n nfin=2     $ reset pull-up, on the timed path
Nd_n5   dn_b   fb     dn_m   vss nmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nd_n6   dn_m   dn_a   vss    vss nmos_slvt l=20n nfin=2     $ slvt for a short reset path
Nd_kp   dn_b   dn     vdd    vdd pmos_slvt l=40n nfin=1     $ weak keeper, holds the idle state at 125 C
Nd_on   dn     dn_b   vss    vss nmos_slvt l=20n nfin=3     $ drives the pump input gate
Nd_op   dn     dn_b   vdd    vdd pmos_slvt l=20n nfin=4     $ drives the pump input gate

* ------------------------------------------------------------------------------
* Reset AND and delay
* ------------------------------------------------------------------------------

* nand
Nr_n1   rst_nand up     rst_x  vss nmos_slvt l=20n nfin=2   $ series pair, 2 fins for equal edges
Nr_n2   rst_x    dn     vss    vss nmos_slvt l=20n nfin=2   $ series pair, 2 fins for equal edges
Nr_p1   rst_nand up     vdd    vdd pmos_slvt l=20n nfin=1   $ minimum device
Nr_p2   rst_nand dn     vdd    vdd pmos_slvt l=20n nfin=1   $ minimum device

* The reset delay is set mostly by a resistor into gate capacitance, because
* it varies less over the corners than a chain of gates.
Rrst    rst_nand rst_rc {20k*res_scale}
Nr_cap  vss      rst_rc vss    vss nmos_lvt l=20n nfin=4    $ gate capacitance of the delay
Nr_dn   rst      rst_rc vss    vss nmos_slvt l=20n nfin=2   $ drives both reset pairs
Nr_dp   rst      rst_rc vdd    vdd pmos_slvt l=20n nfin=2   $ drives both reset pairs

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
Cw_rst_rc   rst_rc   vss {0.15f*cap_scale*wire_scale}
Cw_rst      rst      vss {0.15f*cap_scale*wire_scale}

.ends pfd
