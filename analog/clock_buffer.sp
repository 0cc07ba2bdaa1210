* ==============================================================================
* clock_buffer.sp : inverter chain from the clk tap to the spine
* ==============================================================================

.subckt clock_buffer in out vdd vss

* ------------------------------------------------------------------------------
* Tapered chain, fanout near 2.7
* ------------------------------------------------------------------------------

Nb1p   b1   in   vdd  vdd  pmos_lvt l=20n nfin=2    $ same gate load as the inj and cal taps
Nb1n   b1   in   vss  vss  nmos_lvt l=20n nfin=2    $ same gate load as the inj and cal taps
Nb2p   b2   b1   vdd  vdd  pmos_lvt l=20n nfin=5    $ taper
Nb2n   b2   b1   vss  vss  nmos_lvt l=20n nfin=5    $ taper
Nb3p   b3   b2   vdd  vdd  pmos_lvt l=20n nfin=14   $ taper
Nb3n   b3   b2   vss  vss  nmos_lvt l=20n nfin=14   $ taper
Nb4p   b4   b3   vdd  vdd  pmos_lvt l=20n nfin=40   $ taper
Nb4n   b4   b3   vss  vss  nmos_lvt l=20n nfin=40   $ taper
Nb5p   b5   b4   vdd  vdd  pmos_lvt l=20n nfin=110  $ taper
Nb5n   b5   b4   vss  vss  nmos_lvt l=20n nfin=110  $ taper
Nb6p   out  b5   vdd  vdd  pmos_lvt l=20n nfin=300  $ edges under 20 ps into 115 fF at the slow corner
Nb6n   out  b5   vss  vss  nmos_lvt l=20n nfin=300  $ edges under 20 ps into 115 fF at the slow corner

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_b1  b1   vss  {0.15f*cap_scale*wire_scale}
Cw_b2  b2   vss  {0.15f*cap_scale*wire_scale}
Cw_b3  b3   vss  {0.15f*cap_scale*wire_scale}
Cw_b4  b4   vss  {0.15f*cap_scale*wire_scale}
Cw_b5  b5   vss  {0.15f*cap_scale*wire_scale}

.ends clock_buffer
