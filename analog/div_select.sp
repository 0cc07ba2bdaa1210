* ==============================================================================
* div_select.sp : NAND-NAND selector in front of the divide-by-8
* ==============================================================================

.subckt div_select ilfd div2 div2_sel out vdd vss

* ------------------------------------------------------------------------------
* Select decode
* ------------------------------------------------------------------------------

Nsp    sel_b  div2_sel  vdd    vdd  pmos_lvt l=20n nfin=1  $ static level, minimum
Nsn    sel_b  div2_sel  vss    vss  nmos_lvt l=20n nfin=1  $ static level, minimum

* ------------------------------------------------------------------------------
* Input gates
* ------------------------------------------------------------------------------

* The select device of each stack sits next to the output, so that a deselected
* clock toggles no internal node.
Nap1   a      ilfd      vdd    vdd  pmos_lvt l=20n nfin=2  $ equal rise and fall at 5.5 GHz
Nap2   a      sel_b     vdd    vdd  pmos_lvt l=20n nfin=1  $ static hold only
Nan1   a      sel_b     amid   vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Nan2   amid   ilfd      vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos

Nbp1   b      div2      vdd    vdd  pmos_lvt l=20n nfin=2  $ equal rise and fall at 5.5 GHz
Nbp2   b      div2_sel  vdd    vdd  pmos_lvt l=20n nfin=1  $ static hold only
Nbn1   b      div2_sel  bmid   vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos
Nbn2   bmid   div2      vss    vss  nmos_lvt l=20n nfin=2  $ stack of two, doubled to match the pmos

* ------------------------------------------------------------------------------
* Output gate
* ------------------------------------------------------------------------------

Nop1   out    a         vdd    vdd  pmos_lvt l=20n nfin=3  $ drives the divider clock gate and 1 fF
Nop2   out    b         vdd    vdd  pmos_lvt l=20n nfin=3  $ drives the divider clock gate and 1 fF
Non1   out    a         omid   vss  nmos_lvt l=20n nfin=4  $ stack of two, sized to match the pmos
Non2   omid   b         vss    vss  nmos_lvt l=20n nfin=4  $ stack of two, sized to match the pmos

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_sel_b  sel_b  vss  {0.15f*cap_scale*wire_scale}
Cw_a      a      vss  {0.15f*cap_scale*wire_scale}
Cw_amid   amid   vss  {0.15f*cap_scale*wire_scale}
Cw_b      b      vss  {0.15f*cap_scale*wire_scale}
Cw_bmid   bmid   vss  {0.15f*cap_scale*wire_scale}
Cw_omid   omid   vss  {0.15f*cap_scale*wire_scale}

.ends div_select
