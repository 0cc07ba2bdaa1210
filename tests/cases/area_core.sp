* ==============================================================================
* area_core.sp : small hierarchy with known area for the area tests
* ==============================================================================

.subckt cell a y vdd vss
Mn     y    a    vss  vss  nmos_lvt l=20n nfin=2
Np     y    a    vdd  vdd  pmos_lvt l=40n nfin=4 nf=3   $ long gate, three fingers
Cw_y   y    vss  {0.15f*cap_scale*wire_scale}
.ends cell

.subckt load a vss
C1     a    vss  {4p*cap_scale}
R1     a    vss  {50k*res_scale}
Mcap   vss  a    vss  vss  nmos_lvt l=20n
+      nfin=1 m=4
.ends load

.subckt core in out vdd vss
Xfirst   in   mid  vdd  vss  cell
Xsecond  mid  out  vdd  vss  cell m=2
Xload    out  vss  load
Cw_out   out  vss  {2f*cap_scale*wire_scale}
.ends core
