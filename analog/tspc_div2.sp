* ==============================================================================
* tspc_div2.sp : TSPC divide-by-2 for the band calibration path
* ==============================================================================

.subckt tspc_div2 in en out vdd vss

* ------------------------------------------------------------------------------
* Clock gate
* ------------------------------------------------------------------------------

* The en device sits next to clk_b so that a running ring toggles no node of
* this block while it is stopped.
Ngp1   clk_b  in     vdd    vdd  pmos_lvt l=20n nfin=2  $ equal rise and fall on the ring tap
Ngp2   clk_b  en     vdd    vdd  pmos_lvt l=20n nfin=1  $ static hold only
Ngn1   clk_b  en     gmid   vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Ngn2   gmid   in     vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Nckp   clk    clk_b  vdd    vdd  pmos_lvt l=20n nfin=3  $ drives four clock gates
Nckn   clk    clk_b  vss    vss  nmos_lvt l=20n nfin=3  $ drives four clock gates

* ------------------------------------------------------------------------------
* TSPC flip-flop, q fed back to its input
* ------------------------------------------------------------------------------

* input stage
Np1    x      q      vdd    vdd  pmos_lvt l=20n nfin=2  $ series pair, doubled for the precharge race
Np2    n1     clk    x      vdd  pmos_lvt l=20n nfin=2  $ series pair, doubled for the precharge race
Nn1    n1     q      vss    vss  nmos_lvt l=20n nfin=1  $ minimum, light load on q

* precharge stage
Np3    n2     clk    vdd    vdd  pmos_lvt l=20n nfin=2  $ precharge within half a cycle at 11 GHz
Nn2    n2     n1     y      vss  nmos_lvt l=20n nfin=2  $ evaluate stack, sized for the slow corner
Nn3    y      clk    vss    vss  nmos_lvt l=20n nfin=2  $ evaluate stack, sized for the slow corner

* output stage
Np4    q      n2     vdd    vdd  pmos_lvt l=20n nfin=2  $ balanced against the nmos stack
Nn4    q      clk    z      vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled
Nn5    z      n2     vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled

* Node q is held high while en is low, which parks out low with every node static.
Nrst   q      en     vdd    vdd  pmos_lvt l=20n nfin=1  $ minimum, adds little load to q

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

Nop    out    q      vdd    vdd  pmos_lvt l=20n nfin=2  $ drives the selector input and 1 fF
Non    out    q      vss    vss  nmos_lvt l=20n nfin=2  $ drives the selector input and 1 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_clk_b  clk_b  vss  {0.15f*cap_scale*wire_scale}
Cw_gmid   gmid   vss  {0.15f*cap_scale*wire_scale}
Cw_clk    clk    vss  {0.15f*cap_scale*wire_scale}
Cw_x      x      vss  {0.15f*cap_scale*wire_scale}
Cw_n1     n1     vss  {0.15f*cap_scale*wire_scale}
Cw_n2     n2     vss  {0.15f*cap_scale*wire_scale}
Cw_y      y      vss  {0.15f*cap_scale*wire_scale}
Cw_q      q      vss  {0.15f*cap_scale*wire_scale}
Cw_z      z      vss  {0.15f*cap_scale*wire_scale}

.ends tspc_div2
