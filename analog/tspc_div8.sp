* ==============================================================================
* tspc_div8.sp : three-stage TSPC ripple divide-by-8 with held reset
* ==============================================================================

.subckt tspc_div8 in div_run out vdd vss

* ------------------------------------------------------------------------------
* Release latch
* ------------------------------------------------------------------------------

* A release while in is high is held off until in falls, so the first clock
* pulse is always a whole one and the first output edge follows the next
* rising edge of in. Reset is applied at once, without the clock.
Nibp   run_b  div_run  vdd    vdd  pmos_lvt l=20n nfin=1  $ static level, minimum
Nibn   run_b  div_run  vss    vss  nmos_lvt l=20n nfin=1  $ static level, minimum
Nlp1   xl     run_b    vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, switches once a release
Nlp2   run_l  in       xl     vdd  pmos_lvt l=20n nfin=1  $ minimum, light extra load on in
Nln    run_l  run_b    vss    vss  nmos_lvt l=20n nfin=1  $ minimum, switches once a release

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------

* The run_l device sits next to clk_b so that a running input toggles no
* node of this block while it is held.
Ngp1   clk_b  in       vdd    vdd  pmos_lvt l=20n nfin=2  $ equal rise and fall at 5.5 GHz
Ngp2   clk_b  run_l    vdd    vdd  pmos_lvt l=20n nfin=1  $ static hold only
Ngn1   clk_b  run_l    gmid   vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Ngn2   gmid   in       vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Nckp   clk    clk_b    vdd    vdd  pmos_lvt l=20n nfin=3  $ drives four clock gates
Nckn   clk    clk_b    vss    vss  nmos_lvt l=20n nfin=3  $ drives four clock gates

* ------------------------------------------------------------------------------
* Stage 1, clocked at the input rate
* ------------------------------------------------------------------------------

Np11   x1     q1       vdd    vdd  pmos_lvt l=20n nfin=2  $ series pair, doubled for the precharge race
Np12   a1     clk      x1     vdd  pmos_lvt l=20n nfin=2  $ series pair, doubled for the precharge race
Nn11   a1     q1       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, light load on q1
Np13   b1     clk      vdd    vdd  pmos_lvt l=20n nfin=2  $ precharge within half a cycle at 5.5 GHz
Nn12   b1     a1       y1     vss  nmos_lvt l=20n nfin=2  $ evaluate stack, sized for the slow corner
Nn13   y1     clk      vss    vss  nmos_lvt l=20n nfin=2  $ evaluate stack, sized for the slow corner
Np14   q1     b1       vdd    vdd  pmos_lvt l=20n nfin=2  $ balanced against the nmos stack
Nn14   q1     clk      z1     vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled
Nn15   z1     b1       vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled
Nr1    q1     div_run  vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, adds little load to q1
Nsp1   s1     q1       vdd    vdd  pmos_lvt l=20n nfin=2  $ clocks stage 2
Nsn1   s1     q1       vss    vss  nmos_lvt l=20n nfin=2  $ clocks stage 2

* ------------------------------------------------------------------------------
* Stage 2, clocked by the rise of s1
* ------------------------------------------------------------------------------

Np21   x2     q2       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Np22   a2     s1       x2     vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nn21   a2     q2       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Np23   b2     s1       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nn22   b2     a2       y2     vss  nmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nn23   y2     s1       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Np24   q2     b2       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nn24   q2     s1       z2     vss  nmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nn25   z2     b2       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at half the input rate
Nr2    q2     div_run  vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, adds little load to q2
Nsp2   s2     q2       vdd    vdd  pmos_lvt l=20n nfin=1  $ clocks stage 3
Nsn2   s2     q2       vss    vss  nmos_lvt l=20n nfin=1  $ clocks stage 3

* ------------------------------------------------------------------------------
* Stage 3, clocked by the rise of s2
* ------------------------------------------------------------------------------

Np31   x3     q3       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Np32   a3     s2       x3     vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nn31   a3     q3       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Np33   b3     s2       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nn32   b3     a3       y3     vss  nmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nn33   y3     s2       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Np34   q3     b3       vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nn34   q3     s2       z3     vss  nmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nn35   z3     b3       vss    vss  nmos_lvt l=20n nfin=1  $ minimum, runs at a quarter of the input rate
Nr3    q3     div_run  vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, adds little load to q3

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

Nop    out    q3       vdd    vdd  pmos_lvt l=20n nfin=4  $ drives fb_clk, 2 fF, the PFD and the logic
Non    out    q3       vss    vss  nmos_lvt l=20n nfin=4  $ drives fb_clk, 2 fF, the PFD and the logic

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_run_b  run_b  vss  {0.15f*cap_scale*wire_scale}
Cw_xl     xl     vss  {0.15f*cap_scale*wire_scale}
Cw_run_l  run_l  vss  {0.15f*cap_scale*wire_scale}
Cw_clk_b  clk_b  vss  {0.15f*cap_scale*wire_scale}
Cw_gmid   gmid   vss  {0.15f*cap_scale*wire_scale}
Cw_clk    clk    vss  {0.15f*cap_scale*wire_scale}
Cw_x1     x1     vss  {0.15f*cap_scale*wire_scale}
Cw_a1     a1     vss  {0.15f*cap_scale*wire_scale}
Cw_b1     b1     vss  {0.15f*cap_scale*wire_scale}
Cw_y1     y1     vss  {0.15f*cap_scale*wire_scale}
Cw_q1     q1     vss  {0.15f*cap_scale*wire_scale}
Cw_z1     z1     vss  {0.15f*cap_scale*wire_scale}
Cw_s1     s1     vss  {0.15f*cap_scale*wire_scale}
Cw_x2     x2     vss  {0.15f*cap_scale*wire_scale}
Cw_a2     a2     vss  {0.15f*cap_scale*wire_scale}
Cw_b2     b2     vss  {0.15f*cap_scale*wire_scale}
Cw_y2     y2     vss  {0.15f*cap_scale*wire_scale}
Cw_q2     q2     vss  {0.15f*cap_scale*wire_scale}
Cw_z2     z2     vss  {0.15f*cap_scale*wire_scale}
Cw_s2     s2     vss  {0.15f*cap_scale*wire_scale}
Cw_x3     x3     vss  {0.15f*cap_scale*wire_scale}
Cw_a3     a3     vss  {0.15f*cap_scale*wire_scale}
Cw_b3     b3     vss  {0.15f*cap_scale*wire_scale}
Cw_y3     y3     vss  {0.15f*cap_scale*wire_scale}
Cw_q3     q3     vss  {0.15f*cap_scale*wire_scale}
Cw_z3     z3     vss  {0.15f*cap_scale*wire_scale}

.ends tspc_div8
