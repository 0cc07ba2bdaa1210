* ==============================================================================
* loop_filter.sp : second-order passive filter with hold and preset
* ==============================================================================

.subckt loop_filter vctrl hold preset vdd vss

* ------------------------------------------------------------------------------
* Control inverters
* ------------------------------------------------------------------------------

Nhold_n  hold_b   hold   vss vss nmos_lvt l=20n nfin=2      $ drives 24 fins of switch gate
Nhold_p  hold_b   hold   vdd vdd pmos_lvt l=20n nfin=2      $ drives 24 fins of switch gate
Npre_n   preset_b preset vss vss nmos_lvt l=20n nfin=1      $ static logic, minimum device
Npre_p   preset_b preset vdd vdd pmos_lvt l=20n nfin=1      $ static logic, minimum device

* ------------------------------------------------------------------------------
* Filter
* ------------------------------------------------------------------------------

R1      vctrl  r1_c1  {8.2k*res_scale}
C1      c1_top vss    {8.8p*cap_scale}
C2      vctrl  vss    {0.28p*cap_scale}

* C1 hold switch, on-resistance about 500 Ohm at the slow corner and 1 nA off at 125 C
Nhold_sn r1_c1 hold_b c1_top vss nmos_lvt l=20n nfin=24     $ Ron small against R1, leakage under 1.5 nA
Nhold_sp r1_c1 hold   c1_top vdd pmos_lvt l=20n nfin=24     $ Ron small against R1, leakage under 1.5 nA

* ------------------------------------------------------------------------------
* Preset divider to vdd/2
* ------------------------------------------------------------------------------

Npre_sp  pre_top preset_b vdd     vdd pmos_lvt l=20n nfin=4 $ Ron under 1 % of the divider leg
Rpre_top pre_top vctrl    {20k*res_scale}
Rpre_bot vctrl   pre_bot  {20k*res_scale}
Npre_sn  pre_bot preset   vss     vss nmos_lvt l=20n nfin=2 $ Ron matched to the pmos leg

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_hold_b   hold_b   vss {0.15f*cap_scale*wire_scale}
Cw_preset_b preset_b vss {0.15f*cap_scale*wire_scale}
Cw_r1_c1    r1_c1    vss {0.15f*cap_scale*wire_scale}
Cw_c1_top   c1_top   vss {0.15f*cap_scale*wire_scale}
Cw_pre_top  pre_top  vss {0.15f*cap_scale*wire_scale}
Cw_pre_bot  pre_bot  vss {0.15f*cap_scale*wire_scale}

.ends loop_filter
