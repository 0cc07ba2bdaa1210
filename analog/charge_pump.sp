* ==============================================================================
* charge_pump.sp : source-switched charge pump with 4-bit current DAC
* ==============================================================================

.subckt charge_pump up dn icp0 icp1 icp2 icp3 pump_en out vdd vss

* ------------------------------------------------------------------------------
* Input conditioning
* ------------------------------------------------------------------------------

* enable inverter
Nen_n    pump_en_b pump_en   vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nen_p    pump_en_b pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device

* up complement, forced high when disabled
Nupb_n1  upb       up        upb_x     vss  nmos_lvt  l=20n  nfin=8     $ series pair, drives 30 fins of switch gates
Nupb_n2  upb_x     pump_en   vss       vss  nmos_lvt  l=20n  nfin=8     $ series pair, drives 30 fins of switch gates
Nupb_p1  upb       up        vdd       vdd  pmos_lvt  l=20n  nfin=6     $ edge matched to the DN gate
Nupb_p2  upb       pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static, only holds upb high

* DN passes a transmission gate so that its delay matches the UP gate. The gate
* opens and dnd is grounded when disabled, so every switch is off in standby.
Ndnd_n   dn        pump_en   dnd       vss  nmos_lvt  l=20n  nfin=4     $ delay match to the UP gate
Ndnd_p   dn        pump_en_b dnd       vdd  pmos_lvt  l=20n  nfin=4     $ delay match to the UP gate
Ndnd_off dnd       pump_en_b vss       vss  nmos_lvt  l=20n  nfin=1     $ static, only holds dnd low

* ------------------------------------------------------------------------------
* Reference current, 5 uA from a resistor
* ------------------------------------------------------------------------------

* The reference, replica and amplifier stay biased while pump_en is low, so vbp
* already sits at its operating value on enable. Only the DAC gates are released.

Rref     vdd       vbn       {77k*res_scale}
Nref_d   vbn       vbn       ref_sw    vss  nmos_lvt  l=40n  nfin=3     $ unit source replica, 2x length for flicker
Nref_sw  ref_sw    vdd       vss       vss  nmos_lvt  l=20n  nfin=2     $ replica of the DN switch drop

* ------------------------------------------------------------------------------
* UP bias, replica at the output voltage
* ------------------------------------------------------------------------------

* replica branch
Nrep_ps  rep_p     vss       vdd       vdd  pmos_lvt  l=20n  nfin=2     $ UP switch of one unit, always on
Nrep_p   rep       vbp       rep_p     vdd  pmos_lvt  l=40n  nfin=4     $ UP source of one unit
Nrep_n   rep       vbn       rep_n     vss  nmos_lvt  l=40n  nfin=3     $ DN source of one unit
Nrep_ns  rep_n     vdd       vss       vss  nmos_lvt  l=20n  nfin=2     $ DN switch of one unit, always on

* amplifier driving vbp until the replica node equals out
Namp_t   amp_tail  vbn       vss       vss  nmos_lvt  l=40n  nfin=1     $ about 1.7 uA, slow on purpose
Namp_1   amp_a     rep       amp_tail  vss  nmos_lvt  l=40n  nfin=2     $ lvt keeps the drain saturated at 0.5 V input
Namp_2   vbp       out       amp_tail  vss  nmos_lvt  l=40n  nfin=2     $ lvt keeps the drain saturated at 0.5 V input
Namp_3   amp_a     amp_a     vdd       vdd  pmos_lvt  l=40n  nfin=2     $ mirror load, 2x length for gain
Namp_4   vbp       amp_a     vdd       vdd  pmos_lvt  l=40n  nfin=2     $ mirror load, 2x length for gain
Cvbp     vbp       vdd       {0.5p*cap_scale}

* ------------------------------------------------------------------------------
* Current DAC bit gating, all bits off while disabled
* ------------------------------------------------------------------------------

Nb0_n1   icpb0     icp0      b0_x      vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_n2   b0_x      pump_en   vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_p1   icpb0     icp0      vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_p2   icpb0     pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_on   on0       icpb0     vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_op   on0       icpb0     vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb0_np   vbn       on0       gn0       vss  nmos_lvt  l=20n  nfin=1     $ static bias pass
Nb0_nd   gn0       icpb0     vss       vss  nmos_lvt  l=20n  nfin=1     $ static pull-down
Nb0_pp   vbp       icpb0     gp0       vdd  pmos_lvt  l=20n  nfin=1     $ static bias pass
Nb0_pu   gp0       on0       vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static pull-up

Nb1_n1   icpb1     icp1      b1_x      vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_n2   b1_x      pump_en   vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_p1   icpb1     icp1      vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_p2   icpb1     pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_on   on1       icpb1     vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_op   on1       icpb1     vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb1_np   vbn       on1       gn1       vss  nmos_lvt  l=20n  nfin=1     $ static bias pass
Nb1_nd   gn1       icpb1     vss       vss  nmos_lvt  l=20n  nfin=1     $ static pull-down
Nb1_pp   vbp       icpb1     gp1       vdd  pmos_lvt  l=20n  nfin=1     $ static bias pass
Nb1_pu   gp1       on1       vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static pull-up

Nb2_n1   icpb2     icp2      b2_x      vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_n2   b2_x      pump_en   vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_p1   icpb2     icp2      vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_p2   icpb2     pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_on   on2       icpb2     vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_op   on2       icpb2     vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb2_np   vbn       on2       gn2       vss  nmos_lvt  l=20n  nfin=1     $ static bias pass
Nb2_nd   gn2       icpb2     vss       vss  nmos_lvt  l=20n  nfin=1     $ static pull-down
Nb2_pp   vbp       icpb2     gp2       vdd  pmos_lvt  l=20n  nfin=1     $ static bias pass
Nb2_pu   gp2       on2       vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static pull-up

Nb3_n1   icpb3     icp3      b3_x      vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_n2   b3_x      pump_en   vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_p1   icpb3     icp3      vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_p2   icpb3     pump_en   vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_on   on3       icpb3     vss       vss  nmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_op   on3       icpb3     vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static logic, minimum device
Nb3_np   vbn       on3       gn3       vss  nmos_lvt  l=20n  nfin=1     $ static bias pass
Nb3_nd   gn3       icpb3     vss       vss  nmos_lvt  l=20n  nfin=1     $ static pull-down
Nb3_pp   vbp       icpb3     gp3       vdd  pmos_lvt  l=20n  nfin=1     $ static bias pass
Nb3_pu   gp3       on3       vdd       vdd  pmos_lvt  l=20n  nfin=1     $ static pull-up

* ------------------------------------------------------------------------------
* Output segments, switch at the rail side of each source
* ------------------------------------------------------------------------------

* bit 0, one unit
Nup0_sw  ps0       upb       vdd       vdd  pmos_lvt  l=20n  nfin=2     $ 2 fins a unit, drop under 10 mV
Nup0     out       gp0       ps0       vdd  pmos_lvt  l=40n  nfin=4     $ 4 fins a unit, 2x length for flicker
Ndn0     out       gn0       ns0       vss  nmos_lvt  l=40n  nfin=3     $ 3 fins a unit, 2x length for flicker
Ndn0_sw  ns0       dnd       vss       vss  nmos_lvt  l=20n  nfin=2     $ 2 fins a unit, drop under 10 mV

* bit 1, two units
Nup1_sw  ps1       upb       vdd       vdd  pmos_lvt  l=20n  nfin=4     $ 2 fins a unit
Nup1     out       gp1       ps1       vdd  pmos_lvt  l=40n  nfin=8     $ 4 fins a unit
Ndn1     out       gn1       ns1       vss  nmos_lvt  l=40n  nfin=6     $ 3 fins a unit
Ndn1_sw  ns1       dnd       vss       vss  nmos_lvt  l=20n  nfin=4     $ 2 fins a unit

* bit 2, four units
Nup2_sw  ps2       upb       vdd       vdd  pmos_lvt  l=20n  nfin=8     $ 2 fins a unit
Nup2     out       gp2       ps2       vdd  pmos_lvt  l=40n  nfin=16    $ 4 fins a unit
Ndn2     out       gn2       ns2       vss  nmos_lvt  l=40n  nfin=12    $ 3 fins a unit
Ndn2_sw  ns2       dnd       vss       vss  nmos_lvt  l=20n  nfin=8     $ 2 fins a unit

* bit 3, eight units
Nup3_sw  ps3       upb       vdd       vdd  pmos_lvt  l=20n  nfin=16    $ 2 fins a unit
Nup3     out       gp3       ps3       vdd  pmos_lvt  l=40n  nfin=32    $ 4 fins a unit
Ndn3     out       gn3       ns3       vss  nmos_lvt  l=40n  nfin=24    $ 3 fins a unit
Ndn3_sw  ns3       dnd       vss       vss  nmos_lvt  l=20n  nfin=16    $ 2 fins a unit

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_pump_en_b pump_en_b vss {0.15f*cap_scale*wire_scale}
Cw_upb       upb       vss {0.15f*cap_scale*wire_scale}
Cw_upb_x     upb_x     vss {0.15f*cap_scale*wire_scale}
Cw_dnd       dnd       vss {0.15f*cap_scale*wire_scale}
Cw_ref_sw    ref_sw    vss {0.15f*cap_scale*wire_scale}
Cw_vbn       vbn       vss {0.15f*cap_scale*wire_scale}
Cw_vbp       vbp       vss {0.15f*cap_scale*wire_scale}
Cw_rep       rep       vss {0.15f*cap_scale*wire_scale}
Cw_rep_p     rep_p     vss {0.15f*cap_scale*wire_scale}
Cw_rep_n     rep_n     vss {0.15f*cap_scale*wire_scale}
Cw_amp_tail  amp_tail  vss {0.15f*cap_scale*wire_scale}
Cw_amp_a     amp_a     vss {0.15f*cap_scale*wire_scale}
Cw_icpb0     icpb0     vss {0.15f*cap_scale*wire_scale}
Cw_icpb1     icpb1     vss {0.15f*cap_scale*wire_scale}
Cw_icpb2     icpb2     vss {0.15f*cap_scale*wire_scale}
Cw_icpb3     icpb3     vss {0.15f*cap_scale*wire_scale}
Cw_b0_x      b0_x      vss {0.15f*cap_scale*wire_scale}
Cw_b1_x      b1_x      vss {0.15f*cap_scale*wire_scale}
Cw_b2_x      b2_x      vss {0.15f*cap_scale*wire_scale}
Cw_b3_x      b3_x      vss {0.15f*cap_scale*wire_scale}
Cw_on0       on0       vss {0.15f*cap_scale*wire_scale}
Cw_on1       on1       vss {0.15f*cap_scale*wire_scale}
Cw_on2       on2       vss {0.15f*cap_scale*wire_scale}
Cw_on3       on3       vss {0.15f*cap_scale*wire_scale}
Cw_gn0       gn0       vss {0.15f*cap_scale*wire_scale}
Cw_gn1       gn1       vss {0.15f*cap_scale*wire_scale}
Cw_gn2       gn2       vss {0.15f*cap_scale*wire_scale}
Cw_gn3       gn3       vss {0.15f*cap_scale*wire_scale}
Cw_gp0       gp0       vss {0.15f*cap_scale*wire_scale}
Cw_gp1       gp1       vss {0.15f*cap_scale*wire_scale}
Cw_gp2       gp2       vss {0.15f*cap_scale*wire_scale}
Cw_gp3       gp3       vss {0.15f*cap_scale*wire_scale}
Cw_ps0       ps0       vss {0.15f*cap_scale*wire_scale}
Cw_ps1       ps1       vss {0.15f*cap_scale*wire_scale}
Cw_ps2       ps2       vss {0.15f*cap_scale*wire_scale}
Cw_ps3       ps3       vss {0.15f*cap_scale*wire_scale}
Cw_ns0       ns0       vss {0.15f*cap_scale*wire_scale}
Cw_ns1       ns1       vss {0.15f*cap_scale*wire_scale}
Cw_ns2       ns2       vss {0.15f*cap_scale*wire_scale}
Cw_ns3       ns3       vss {0.15f*cap_scale*wire_scale}

.ends charge_pump
