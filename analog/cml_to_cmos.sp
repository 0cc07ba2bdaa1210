* ==============================================================================
* cml_to_cmos.sp : differential ILFD swing to full CMOS levels
* ==============================================================================

.subckt cml_to_cmos inp inn out vdd vss

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------

Rbias   vdd      nbias   {20k*res_scale}
Nbias   nbias    nbias   vss    vss  nmos_lvt  l=40n nfin=2   $ 2x length for matching, about 15 uA

* ------------------------------------------------------------------------------
* Differential amplifier
* ------------------------------------------------------------------------------

Ntail   tail     nbias   vss    vss  nmos_lvt  l=40n nfin=6   $ 3:1 copy, about 45 uA
Ninp    mir      inp     tail   vss  nmos_slvt l=20n nfin=6   $ slvt for the 0.45 V low input level
Ninn    amp      inn     tail   vss  nmos_slvt l=20n nfin=6   $ matches Ninp
Nmird   mir      mir     vdd    vdd  pmos_lvt  l=20n nfin=4   $ mirror diode
Nmirm   amp      mir     vdd    vdd  pmos_lvt  l=20n nfin=4   $ 1:1 mirror, single-ended output

* ------------------------------------------------------------------------------
* Restoring inverters
* ------------------------------------------------------------------------------

Ni1p    mid      amp     vdd    vdd  pmos_lvt  l=20n nfin=2   $ light load on the amplifier output
Ni1n    mid      amp     vss    vss  nmos_lvt  l=20n nfin=1   $ low threshold for the amplifier swing
Ni2p    out      mid     vdd    vdd  pmos_lvt  l=20n nfin=3   $ drives the selector gate and 1 fF
Ni2n    out      mid     vss    vss  nmos_lvt  l=20n nfin=3   $ drives the selector gate and 1 fF

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_nbias     nbias     vss  {0.15f*cap_scale*wire_scale}
Cw_tail      tail      vss  {0.15f*cap_scale*wire_scale}
Cw_mir       mir       vss  {0.15f*cap_scale*wire_scale}
Cw_amp       amp       vss  {0.15f*cap_scale*wire_scale}
Cw_mid       mid       vss  {0.15f*cap_scale*wire_scale}

.ends cml_to_cmos
