* ==============================================================================
* clock_buffer.sp : inverter chain from the clk tap to the spine
* ==============================================================================

.subckt clock_buffer in out vdd vss

Nb1p   b1   in   vdd  vdd  pmos_lvt l=20n nfin=2   $ same gate load as the inj and cal taps
Nb1n   b1   in   vss  vss  nmos_lvt l=20n nfin=2   $ same gate load as the inj and cal taps
Nb2p   b2   b1   vdd  vdd  pmos_lvt l=20n nfin=6   $ fanout of three
Nb2n   b2   b1   vss  vss  nmos_lvt l=20n nfin=6   $ fanout of three
Nb3p   b3   b2   vdd  vdd  pmos_lvt l=20n nfin=16  $ fanout of three
Nb3n   b3   b2   vss  vss  nmos_lvt l=20n nfin=16  $ fanout of three
Nb4p   out  b3   vdd  vdd  pmos_lvt l=20n nfin=40  $ edges under 20 ps into 115 fF at the slow corner
Nb4n   out  b3   vss  vss  nmos_lvt l=20n nfin=40  $ edges under 20 ps into 115 fF at the slow corner

* wire loads
Cw_b1  b1   vss  {0.15f*cap_scale*wire_scale}
Cw_b2  b2   vss  {0.15f*cap_scale*wire_scale}
Cw_b3  b3   vss  {0.15f*cap_scale*wire_scale}

.ends clock_buffer
