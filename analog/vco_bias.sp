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

* The replica runs at three quarters of a ring stage's current (48:64). The
* noise current of its devices reaches every stage through vbn and vbp, and
* against a 16:64 replica the noise power on both lines falls threefold,
* because their current and gm grow threefold at the same density and the
* line voltages stay where they were. It dominated the jitter budget at the
* slow corner (6.41 ps against 5 ps, 5.49 ps of it from the bias). The
* replica draws its current all the time, while a starved stage draws only
* as it switches, so three times costs 0.23 mW more at tt_0v70_25c and puts
* the bias at 0.35 mW at ff_0v735_m40c, past its 0.3 mW plan budget (the ring
* beside it draws 0.25 mW of its 2.2 mW). Four times would cost another
* about 0.12 mW there for a few tenths of a ps.

* The control device is degenerated to hold the ring's gain nearly constant over
* the window, and slvt keeps it conducting at vctrl = 0.20 V.
Nctl   vbp    vctrl    ctl_s  vss  nmos_slvt l=40n nfin=6   $ 2x length for flicker, gain set by Rctl
Rctl   ctl_s  ctl_e    {5k*res_scale}                         $ a third of 15k for three times the fins
Nctle  ctl_e  ring_en  vss    vss  nmos_lvt  l=20n nfin=12  $ switch, small against Rctl

* The floor device keeps the ring running with vctrl at either rail.
Nflr   vbp    ring_en  vss    vss  nmos_slvt l=80n nfin=6   $ long, sets the floor current

Npd    vbp    vbp      vdd    vdd  pmos_lvt  l=40n nfin=48  $ 48:64 replica of the ring pmos starving device
Npoff  vbp    ring_en  vdd    vdd  pmos_lvt  l=20n nfin=1   $ minimum, parks vbp at vdd when off

* ------------------------------------------------------------------------------
* Nmos replica
* ------------------------------------------------------------------------------

Npm    vbn    vbp      vdd    vdd  pmos_lvt  l=40n nfin=48  $ same as the pmos diode, 1:1 copy
Ndn    vbn    vbn      vss    vss  nmos_lvt  l=40n nfin=48  $ 48:64 replica of the ring nmos starving device
Nnoff  vbn    en_b     vss    vss  nmos_lvt  l=20n nfin=1   $ minimum, parks vbn at vss when off

* ------------------------------------------------------------------------------
* ILFD tail reference
* ------------------------------------------------------------------------------

* A copy of the control branch alone, without the floor, at a third of its
* size. The ring mirrors the bias 64:48, so it gives vtail a quarter of one
* stage's control current.
* This branch ignores ring_en, because the cold-start trim runs the ILFD with
* the ring stopped and must see the vctrl part of its tail. It costs a few uA
* while the ring is off, and the ILFD cuts its own mirror with ilfd_en.
Ntc    tp     vctrl    tc_s   vss  nmos_slvt l=40n nfin=2   $ Nctl at a third
Rtc    tc_s   tc_e     {15k*res_scale}
Ntce   tc_e   vdd      vss    vss  nmos_lvt  l=20n nfin=4   $ Nctle at a third, always on
Ntpd   tp     tp       vdd    vdd  pmos_lvt  l=40n nfin=16  $ same density as the pmos diode
Ntpm   vtail  tp       vdd    vdd  pmos_lvt  l=40n nfin=16  $ 1:1, so vtail carries a quarter of a stage's control current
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
