* ==============================================================================
* cml_to_cmos.sp : differential ILFD swing to full CMOS levels
* ==============================================================================

.subckt cml_to_cmos inp inn out vdd vss

* ------------------------------------------------------------------------------
* AC coupling into self-biased inverters
* ------------------------------------------------------------------------------

* Each inverter is held at its own trip point by Rf, so the ILFD's common
* mode, which moves from 0.46 to 0.67 V over corners and codes, never reaches
* the converter. Cc and Rf put the coupling corner near 0.8 GHz, and the
* first inverter still gains about 10 at the lowest free-running rate.
Ccp     inp      gp       {10f*cap_scale}
Ccn     inn      gn       {10f*cap_scale}
Rfp     ap       gp       {200k*res_scale}
Rfn     an       gn       {200k*res_scale}
N1pp    ap       gp       vdd    vdd  pmos_lvt  l=20n nfin=2   $ gain 11 to 16 at 3.2 GHz over corners
N1pn    ap       gp       vss    vss  nmos_lvt  l=20n nfin=2   $ gain 11 to 16 at 3.2 GHz over corners
N1np    an       gn       vdd    vdd  pmos_lvt  l=20n nfin=2   $ matches the inp side
N1nn    an       gn       vss    vss  nmos_lvt  l=20n nfin=2   $ matches the inp side

* ------------------------------------------------------------------------------
* Second inverters and latch
* ------------------------------------------------------------------------------

N2pp    bp       ap       vdd    vdd  pmos_lvt  l=20n nfin=2   $ same trip point as the first stage
N2pn    bp       ap       vss    vss  nmos_lvt  l=20n nfin=2   $ same trip point as the first stage
N2np    bn       an       vdd    vdd  pmos_lvt  l=20n nfin=2   $ matches the inp side
N2nn    bn       an       vss    vss  nmos_lvt  l=20n nfin=2   $ matches the inp side
Nlpp    bp       bn       vdd    vdd  pmos_lvt  l=20n nfin=1   $ half the second stage, squares the pair
Nlpn    bp       bn       vss    vss  nmos_lvt  l=20n nfin=1   $ half the second stage, squares the pair
Nlnp    bn       bp       vdd    vdd  pmos_lvt  l=20n nfin=1   $ half the second stage, squares the pair
Nlnn    bn       bp       vss    vss  nmos_lvt  l=20n nfin=1   $ half the second stage, squares the pair

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

Nop     out      bn       vdd    vdd  pmos_lvt  l=20n nfin=3   $ drives the selector gate and 1 fF
Non     out      bn       vss    vss  nmos_lvt  l=20n nfin=3   $ drives the selector gate and 1 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_gp        gp        vss  {0.15f*cap_scale*wire_scale}
Cw_gn        gn        vss  {0.15f*cap_scale*wire_scale}
Cw_ap        ap        vss  {0.15f*cap_scale*wire_scale}
Cw_an        an        vss  {0.15f*cap_scale*wire_scale}
Cw_bp        bp        vss  {0.15f*cap_scale*wire_scale}
Cw_bn        bn        vss  {0.15f*cap_scale*wire_scale}

.ends cml_to_cmos
