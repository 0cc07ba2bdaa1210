* ==============================================================================
* vco_bias.sp : replica bias for the ring and the ILFD tail
* ==============================================================================

.subckt vco_bias vctrl ring_en vbn vbp vtail vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

Nenp   en_b   ring_en  vdd    vdd  pmos_lvt  l=20n nfin=1   $ minimum, static control
Nenn   en_b   ring_en  vss    vss  nmos_lvt  l=20n nfin=1   $ minimum, static control

* ------------------------------------------------------------------------------
* Control and floor currents into the pmos diode
* ------------------------------------------------------------------------------

* The control device is degenerated to hold the ring's gain nearly constant over
* the window, and slvt keeps it conducting at vctrl = 0.20 V.
Nctl   vbp    vctrl    ctl_s  vss  nmos_slvt l=40n nfin=2   $ 2x length for flicker, gain set by Rctl
Rctl   ctl_s  ctl_e    {15k*res_scale}
Nctle  ctl_e  ring_en  vss    vss  nmos_lvt  l=20n nfin=4   $ switch, small against Rctl

* The floor device keeps the ring running with vctrl at either rail.
Nflr   vbp    ring_en  vss    vss  nmos_slvt l=80n nfin=2   $ long, sets the floor current

Npd    vbp    vbp      vdd    vdd  pmos_lvt  l=40n nfin=16  $ 16:64 replica of the ring pmos starving device
Npoff  vbp    ring_en  vdd    vdd  pmos_lvt  l=20n nfin=1   $ minimum, parks vbp at vdd when off

* ------------------------------------------------------------------------------
* Nmos replica
* ------------------------------------------------------------------------------

Npm    vbn    vbp      vdd    vdd  pmos_lvt  l=40n nfin=16  $ same as the pmos diode, 1:1 copy
Ndn    vbn    vbn      vss    vss  nmos_lvt  l=40n nfin=16  $ 16:64 replica of the ring nmos starving device
Nnoff  vbn    en_b     vss    vss  nmos_lvt  l=20n nfin=1   $ minimum, parks vbn at vss when off

* ------------------------------------------------------------------------------
* ILFD tail reference
* ------------------------------------------------------------------------------

* A copy of the control branch alone, without the floor. The ring mirrors the
* bias 64:16, so a 1:1 copy gives vtail a quarter of one stage's control current.
* This branch ignores ring_en, because the cold-start trim runs the ILFD with
* the ring stopped and must see the vctrl part of its tail. It costs a few uA
* while the ring is off, and the ILFD cuts its own mirror with ilfd_en.
Ntc    tp     vctrl    tc_s   vss  nmos_slvt l=40n nfin=2   $ copy of Nctl
Rtc    tc_s   tc_e     {15k*res_scale}
Ntce   tc_e   vdd      vss    vss  nmos_lvt  l=20n nfin=4   $ copy of Nctle, always on
Ntpd   tp     tp       vdd    vdd  pmos_lvt  l=40n nfin=16  $ same density as the pmos diode
Ntpm   vtail  tp       vdd    vdd  pmos_lvt  l=40n nfin=16  $ 1:1, a quarter of the 64:16 stage ratio
Nvt    vtail  vtail    vss    vss  nmos_lvt  l=40n nfin=4   $ fixed reference device for the ILFD mirror

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_en_b   en_b   vss  {0.15f*cap_scale*wire_scale}
Cw_ctl_s  ctl_s  vss  {0.15f*cap_scale*wire_scale}
Cw_ctl_e  ctl_e  vss  {0.15f*cap_scale*wire_scale}
Cw_tp     tp     vss  {0.15f*cap_scale*wire_scale}
Cw_tc_s   tc_s   vss  {0.15f*cap_scale*wire_scale}
Cw_tc_e   tc_e   vss  {0.15f*cap_scale*wire_scale}

.ends vco_bias
