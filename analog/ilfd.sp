* ==============================================================================
* ilfd.sp : injection-locked three-stage ring divide-by-2 with tail trim
* ==============================================================================

.subckt ilfd inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en
+ outp outn vdd vss

* ------------------------------------------------------------------------------
* Enable
* ------------------------------------------------------------------------------

Nenp    en_b    ilfd_en  vdd     vdd  pmos_lvt  l=20n nfin=1    $ minimum, static control
Nenn    en_b    ilfd_en  vss     vss  nmos_lvt  l=20n nfin=1    $ minimum, static control

* ------------------------------------------------------------------------------
* Resistor-defined reference
* ------------------------------------------------------------------------------

Nrefsw  ref_top en_b     vdd     vdd  pmos_lvt  l=20n nfin=2    $ switch, small against Rref
Rref    ref_top vref     {250k*res_scale}
Nref    vref    vref     vss     vss  nmos_lvt  l=40n nfin=8    $ 2x length for matching, 0.2 uA a fin

* ------------------------------------------------------------------------------
* Floor and control-voltage parts into the master
* ------------------------------------------------------------------------------

* The fixed part copies the ring bias floor device rather than the resistor
* reference, so the fixed and vctrl parts keep the ring's own proportion over
* corners. The vctrl part sits above the ring's own share, because the ILFD's
* rate rises more slowly than its tail current, most at the slow corner's top
* codes. Thirteen fins against the floor's four centre the tracking ratio
* between those codes and the fast corner's lowest.
Nflc    fixed   ilfd_en  vss     vss  nmos_slvt l=80n nfin=4    $ bias floor device at two thirds, gate on the enable
Nvt     vt_cell vtail    vss     vss  nmos_lvt  l=40n nfin=13   $ 3.25x the vtail diode, sets tracking
Nvtsw   fixed   ilfd_en  vt_cell vss  nmos_lvt  l=20n nfin=4    $ switch, small drop at 25 uA
Nfxd    fixed   fixed    vdd     vdd  pmos_lvt  l=40n nfin=48   $ collector, low drop at 170 uA
Nfxoff  fixed   ilfd_en  vdd     vdd  pmos_lvt  l=20n nfin=1    $ minimum, parks the collector when off
Nfxm    master  fixed    vdd     vdd  pmos_lvt  l=40n nfin=5    $ 5:48 copy into the master
Nmaster master  master   vss     vss  nmos_lvt  l=40n nfin=86   $ 86:72 against a tail, with Nfxm sets the code-0 frequency

* ------------------------------------------------------------------------------
* Trim DAC
* ------------------------------------------------------------------------------

* The DAC current is dropped across Rtrim above the master, so each code adds
* a fixed gate step to the weak-inversion tails and the frequency rises by a
* near-constant fraction per code. A linear current DAC cannot reach a span
* of 2.6 in steps of 0.8 % with this ring, whose frequency goes as I^0.75.
Nped    ped     vref     vss     vss  nmos_lvt  l=40n nfin=4    $ pedestal, keeps the collector conducting at code 0
Npedsw  dac     vdd      ped     vss  nmos_lvt  l=20n nfin=2    $ matches the cell switches
Ncell0  cell0   vref     vss     vss  nmos_lvt  l=40n nfin=1    $ LSB, 0.2 uA
Ncell1  cell1   vref     vss     vss  nmos_lvt  l=40n nfin=2    $ binary weight
Ncell2  cell2   vref     vss     vss  nmos_lvt  l=40n nfin=4    $ binary weight
Ncell3  cell3   vref     vss     vss  nmos_lvt  l=40n nfin=8    $ binary weight
Ncell4  cell4   vref     vss     vss  nmos_lvt  l=40n nfin=16   $ binary weight
Ncell5  cell5   vref     vss     vss  nmos_lvt  l=40n nfin=32   $ binary weight
Ncell6  cell6   vref     vss     vss  nmos_lvt  l=40n nfin=64   $ binary weight
Ncell7  cell7   vref     vss     vss  nmos_lvt  l=40n nfin=128  $ MSB, binary weight
Nsw0    dac     trim0    cell0   vss  nmos_lvt  l=20n nfin=1    $ minimum
Nsw1    dac     trim1    cell1   vss  nmos_lvt  l=20n nfin=1    $ minimum
Nsw2    dac     trim2    cell2   vss  nmos_lvt  l=20n nfin=2    $ half the cell fins, equal drop
Nsw3    dac     trim3    cell3   vss  nmos_lvt  l=20n nfin=4    $ half the cell fins, equal drop
Nsw4    dac     trim4    cell4   vss  nmos_lvt  l=20n nfin=8    $ half the cell fins, equal drop
Nsw5    dac     trim5    cell5   vss  nmos_lvt  l=20n nfin=16   $ half the cell fins, equal drop
Nsw6    dac     trim6    cell6   vss  nmos_lvt  l=20n nfin=32   $ half the cell fins, equal drop
Nsw7    dac     trim7    cell7   vss  nmos_lvt  l=20n nfin=64   $ half the cell fins, equal drop
Ndacd   dac     dac      vdd     vdd  pmos_lvt  l=40n nfin=32   $ collector, low drop at code 255
Ndacoff dac     ilfd_en  vdd     vdd  pmos_lvt  l=20n nfin=1    $ minimum, parks the collector when off
Ndacm   vbn     dac      vdd     vdd  pmos_lvt  l=40n nfin=8    $ 1:4 copy into Rtrim
Rtrim   vbn     master   {4.15k*res_scale}
Nbnoff  vbn     en_b     vss     vss  nmos_lvt  l=20n nfin=1    $ minimum, turns the tails off

* The same current is drawn back out of the master node. Left in the master,
* it diluted the vctrl part at high codes and the tracking fell with the code.
Ndacs   dsink   dac      vdd     vdd  pmos_lvt  l=40n nfin=8    $ same as Ndacm
Ndsd    dsink   dsink    vss     vss  nmos_lvt  l=40n nfin=8    $ diode of the sink mirror
Ndsm    master  dsink    vss     vss  nmos_lvt  l=40n nfin=8    $ 1:1 sink at the master

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------

* The gate follows vbn through Rinj, so the stopped ring leaves stage 1 at the
* tail current of the other stages. Cinj against Cshunt and the gate sets
* about 45 mV of swing, which keeps the weak-inversion injector near-linear.
Cinj    inj     inj_g    {0.4f*cap_scale}
Cshunt  inj_g   vss      {4f*cap_scale}
Rinj    vbn     inj_g    {40k*res_scale}
Ninj    tail1   inj_g    vss     vss  nmos_lvt  l=40n nfin=72   $ same as the other tails, mixer tail

* ------------------------------------------------------------------------------
* Ring stages
* ------------------------------------------------------------------------------

* The loads are lvt, because slvt loads leak enough at 125 C to collapse the
* swing and stop the ring at low tail current, which left the fast process
* at 125 C no trim code under 3.4 GHz.

* stage 1, single-balanced mixer
Nin1p   s1p     outp     tail1   vss  nmos_slvt l=20n nfin=48   $ weak inversion, low saturation voltage
Nin1n   s1n     outn     tail1   vss  nmos_slvt l=20n nfin=48   $ weak inversion, low saturation voltage
Nld1p   s1p     s1p      vdd     vdd  pmos_lvt  l=20n nfin=32   $ diode load, sets the swing
Nld1n   s1n     s1n      vdd     vdd  pmos_lvt  l=20n nfin=32   $ diode load, sets the swing
Nxc1p   s1p     s1n      vdd     vdd  pmos_lvt  l=20n nfin=32   $ equal to the diode, loop gain near 2
Nxc1n   s1n     s1p      vdd     vdd  pmos_lvt  l=20n nfin=32   $ equal to the diode, loop gain near 2
Cl1p    s1p     vss      {3.5f*cap_scale}
Cl1n    s1n     vss      {3.5f*cap_scale}

* stage 2
Nin2p   s2p     s1p      tail2   vss  nmos_slvt l=20n nfin=48   $ matches stage 1
Nin2n   s2n     s1n      tail2   vss  nmos_slvt l=20n nfin=48   $ matches stage 1
Nld2p   s2p     s2p      vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nld2n   s2n     s2n      vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nxc2p   s2p     s2n      vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nxc2n   s2n     s2p      vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Ntail2  tail2   vbn      vss     vss  nmos_lvt  l=40n nfin=72   $ weak inversion to code 255, holds the tracking there
Cl2p    s2p     vss      {3.5f*cap_scale}
Cl2n    s2n     vss      {3.5f*cap_scale}

* stage 3, drives the converter
Nin3p   outp    s2p      tail3   vss  nmos_slvt l=20n nfin=48   $ matches stage 1
Nin3n   outn    s2n      tail3   vss  nmos_slvt l=20n nfin=48   $ matches stage 1
Nld3p   outp    outp     vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nld3n   outn    outn     vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nxc3p   outp    outn     vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Nxc3n   outn    outp     vdd     vdd  pmos_lvt  l=20n nfin=32   $ matches stage 1
Ntail3  tail3   vbn      vss     vss  nmos_lvt  l=40n nfin=72   $ matches stage 2
Cl3p    outp    vss      {2.5f*cap_scale}
Cl3n    outn    vss      {2.5f*cap_scale}

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_en_b     en_b     vss  {0.15f*cap_scale*wire_scale}
Cw_ref_top  ref_top  vss  {0.15f*cap_scale*wire_scale}
Cw_vref     vref     vss  {0.15f*cap_scale*wire_scale}
Cw_fixed    fixed    vss  {0.15f*cap_scale*wire_scale}
Cw_vt_cell  vt_cell  vss  {0.15f*cap_scale*wire_scale}
Cw_master   master   vss  {0.15f*cap_scale*wire_scale}
Cw_ped      ped      vss  {0.15f*cap_scale*wire_scale}
Cw_cell0    cell0    vss  {0.15f*cap_scale*wire_scale}
Cw_cell1    cell1    vss  {0.15f*cap_scale*wire_scale}
Cw_cell2    cell2    vss  {0.15f*cap_scale*wire_scale}
Cw_cell3    cell3    vss  {0.15f*cap_scale*wire_scale}
Cw_cell4    cell4    vss  {0.15f*cap_scale*wire_scale}
Cw_cell5    cell5    vss  {0.15f*cap_scale*wire_scale}
Cw_cell6    cell6    vss  {0.15f*cap_scale*wire_scale}
Cw_cell7    cell7    vss  {0.15f*cap_scale*wire_scale}
Cw_dac      dac      vss  {0.15f*cap_scale*wire_scale}
Cw_dsink    dsink    vss  {0.15f*cap_scale*wire_scale}
Cw_vbn      vbn      vss  {0.15f*cap_scale*wire_scale}
Cw_inj_g    inj_g    vss  {0.15f*cap_scale*wire_scale}
Cw_tail1    tail1    vss  {0.15f*cap_scale*wire_scale}
Cw_tail2    tail2    vss  {0.15f*cap_scale*wire_scale}
Cw_tail3    tail3    vss  {0.15f*cap_scale*wire_scale}
Cw_s1p      s1p      vss  {0.15f*cap_scale*wire_scale}
Cw_s1n      s1n      vss  {0.15f*cap_scale*wire_scale}
Cw_s2p      s2p      vss  {0.15f*cap_scale*wire_scale}
Cw_s2n      s2n      vss  {0.15f*cap_scale*wire_scale}

.ends ilfd
