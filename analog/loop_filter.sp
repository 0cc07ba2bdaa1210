* ==============================================================================
* loop_filter.sp : second-order passive filter with hold and preset
* ==============================================================================

.subckt loop_filter vctrl hold preset vdd vss

* ------------------------------------------------------------------------------
* Control gates
* ------------------------------------------------------------------------------

Nhold_n  hold_b   hold     vss     vss nmos_lvt l=20n nfin=2   $ drives 24 fins of switch gate
Nhold_p  hold_b   hold     vdd     vdd pmos_lvt l=20n nfin=2   $ drives 24 fins of switch gate
Npre_n   preset_b preset   vss     vss nmos_lvt l=20n nfin=1   $ static logic, minimum device
Npre_p   preset_b preset   vdd     vdd pmos_lvt l=20n nfin=1   $ static logic, minimum device

* The guard runs only while C1 is held and the preset is off. Against the
* preset it would pull vctrl away from vdd/2 through R1.
Ngd_n1   guard    hold_b   vss     vss nmos_lvt l=20n nfin=1   $ static logic, minimum device
Ngd_n2   guard    preset   vss     vss nmos_lvt l=20n nfin=1   $ static logic, minimum device
Ngd_p1   gd_x     hold_b   vdd     vdd pmos_lvt l=20n nfin=1   $ static logic, minimum device
Ngd_p2   guard    preset   gd_x    vdd pmos_lvt l=20n nfin=1   $ static logic, minimum device
Ngdb_n   guard_b  guard    vss     vss nmos_lvt l=20n nfin=1   $ static logic, minimum device
Ngdb_p   guard_b  guard    vdd     vdd pmos_lvt l=20n nfin=1   $ static logic, minimum device

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

R1       vctrl    r1_c1    {8.2k*res_scale}
C1       c1_top   vss      {8.8p*cap_scale}
C2       vctrl    vss      {0.28p*cap_scale}

* C1 hold switch, on-resistance about 500 Ohm at the slow corner
Nhold_sn r1_c1    hold_b   c1_top  vss nmos_lvt l=20n nfin=24  $ Ron small against R1
Nhold_sp r1_c1    hold     c1_top  vdd pmos_lvt l=20n nfin=24  $ Ron small against R1

* ------------------------------------------------------------------------------
* Guard buffer of C1
* ------------------------------------------------------------------------------

* In hold a unity-gain amplifier copies V(C1) onto r1_c1, so the open switch
* sees almost no voltage and leaks almost nothing. It also sinks the disabled
* pump's leakage (44 nA at 125 C) through R1, so vctrl stays near V(C1).
Nbsw     bias_top guard_b  vdd     vdd pmos_lvt l=20n nfin=1   $ switch, small against Rbias
Rbias    bias_top bias_n   {400k*res_scale}
Nbd      bias_n   bias_n   vss     vss nmos_lvt l=80n nfin=2   $ long for matching to the tail
Nboff    bias_n   guard_b  vss     vss nmos_lvt l=20n nfin=1   $ minimum, parks the bias when off
Nbt      buf_tail bias_n   vss     vss nmos_lvt l=80n nfin=2   $ about 0.6 uA, 1:1 with the diode
Nbin_p   buf_d    c1_top   buf_tail vss nmos_slvt l=80n nfin=2 $ slvt keeps the tail saturated at 0.20 V
Nbin_n   buf_out  buf_out  buf_tail vss nmos_slvt l=80n nfin=2 $ matches the C1 side
Nbld_d   buf_d    buf_d    vdd     vdd pmos_lvt l=80n nfin=2   $ mirror load, long for gain
Nbld_o   buf_out  buf_d    vdd     vdd pmos_lvt l=80n nfin=2   $ mirror load, long for gain

* guard switch onto the vctrl side of the hold switch
Ngsw_n   buf_out  guard    r1_c1   vss nmos_lvt l=20n nfin=2   $ carries under 0.1 uA, minimum leakage
Ngsw_p   buf_out  guard_b  r1_c1   vdd pmos_lvt l=20n nfin=2   $ carries under 0.1 uA, minimum leakage

* ------------------------------------------------------------------------------
* Preset divider to vdd/2
* ------------------------------------------------------------------------------

* Each leg has two switches with the node between them pulled to the far rail
* while preset is low, so the switch next to the resistor sees a reverse gate
* drive. A single switch leaked about 15 nA into vctrl at 125 C.
Npre_sp1 pre_pm   preset_b vdd     vdd pmos_lvt l=20n nfin=8   $ two in series, Ron as one of 4 fins
Npre_sp2 pre_top  preset_b pre_pm  vdd pmos_lvt l=20n nfin=8   $ two in series, Ron as one of 4 fins
Npre_pd  pre_pm   preset_b vss     vss nmos_lvt l=20n nfin=1   $ minimum, holds pre_pm low while off
Rpre_top pre_top  vctrl    {20k*res_scale}
Rpre_bot vctrl    pre_bot  {20k*res_scale}
Npre_sn1 pre_bot  preset   pre_nm  vss nmos_lvt l=20n nfin=4   $ two in series, Ron matched to the pmos leg
Npre_sn2 pre_nm   preset   vss     vss nmos_lvt l=20n nfin=4   $ two in series, Ron matched to the pmos leg
Npre_pu  pre_nm   preset   vdd     vdd pmos_lvt l=20n nfin=1   $ minimum, holds pre_nm high while off

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_hold_b   hold_b   vss {0.15f*cap_scale*wire_scale}
Cw_preset_b preset_b vss {0.15f*cap_scale*wire_scale}
Cw_guard    guard    vss {0.15f*cap_scale*wire_scale}
Cw_guard_b  guard_b  vss {0.15f*cap_scale*wire_scale}
Cw_gd_x     gd_x     vss {0.15f*cap_scale*wire_scale}
Cw_r1_c1    r1_c1    vss {0.15f*cap_scale*wire_scale}
Cw_c1_top   c1_top   vss {0.15f*cap_scale*wire_scale}
Cw_bias_top bias_top vss {0.15f*cap_scale*wire_scale}
Cw_bias_n   bias_n   vss {0.15f*cap_scale*wire_scale}
Cw_buf_tail buf_tail vss {0.15f*cap_scale*wire_scale}
Cw_buf_d    buf_d    vss {0.15f*cap_scale*wire_scale}
Cw_buf_out  buf_out  vss {0.15f*cap_scale*wire_scale}
Cw_pre_top  pre_top  vss {0.15f*cap_scale*wire_scale}
Cw_pre_bot  pre_bot  vss {0.15f*cap_scale*wire_scale}
Cw_pre_pm   pre_pm   vss {0.15f*cap_scale*wire_scale}
Cw_pre_nm   pre_nm   vss {0.15f*cap_scale*wire_scale}

.ends loop_filter
