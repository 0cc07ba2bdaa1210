* ==============================================================================
* ring_vco.sp : three-stage current-starved ring with 5-bit band bank
* ==============================================================================

.subckt ring_vco vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd vss

* ------------------------------------------------------------------------------
* Starved stages
* ------------------------------------------------------------------------------

* stage 1
Nps1   sp1   vbp    vdd   vdd  pmos_lvt l=40n nfin=64  $ 2x length for flicker, 64:48 mirror of the bias diode
Npi1   n1    n3     sp1   vdd  pmos_lvt l=20n nfin=64  $ sets the band 0 speed, light starving
Nni1   n1    n3     sn1   vss  nmos_lvt l=20n nfin=64  $ sets the band 0 speed, light starving
Nns1   sn1   vbn    vss   vss  nmos_lvt l=40n nfin=64  $ 2x length for flicker, 64:48 mirror of the bias diode

* stage 2
Nps2   sp2   vbp    vdd   vdd  pmos_lvt l=40n nfin=64  $ matches stage 1
Npi2   n2    n1     sp2   vdd  pmos_lvt l=20n nfin=64  $ matches stage 1
Nni2   n2    n1     sn2   vss  nmos_lvt l=20n nfin=64  $ matches stage 1
Nns2   sn2   vbn    vss   vss  nmos_lvt l=40n nfin=64  $ matches stage 1

* stage 3
Nps3   sp3   vbp    vdd   vdd  pmos_lvt l=40n nfin=64  $ matches stage 1
Npi3   n3    n2     sp3   vdd  pmos_lvt l=20n nfin=64  $ matches stage 1
Nni3   n3    n2     sn3   vss  nmos_lvt l=20n nfin=64  $ matches stage 1
Nns3   sn3   vbn    vss   vss  nmos_lvt l=40n nfin=64  $ matches stage 1

* ------------------------------------------------------------------------------
* Band bank
* ------------------------------------------------------------------------------

* Switch fins follow the binary weight, four fins per 0.5 fF unit. The lower bits
* carry slightly more than their binary share of capacitance because the fixed
* wire load on each switch node leaves a larger part of a small capacitor in
* circuit when its switch is off.

* stage 1 output
Cb0_1  n1     bk0_1  {0.62f*cap_scale}
Cb1_1  n1     bk1_1  {1.11f*cap_scale}
Cb2_1  n1     bk2_1  {2.11f*cap_scale}
Cb3_1  n1     bk3_1  {4.09f*cap_scale}
Cb4_1  n1     bk4_1  {8.06f*cap_scale}
Nbk0_1 bk0_1  band0  vss   vss  nmos_lvt l=20n nfin=4   $ four fins per unit capacitor
Nbk1_1 bk1_1  band1  vss   vss  nmos_lvt l=20n nfin=8   $ same fins per unit
Nbk2_1 bk2_1  band2  vss   vss  nmos_lvt l=20n nfin=16  $ same fins per unit
Nbk3_1 bk3_1  band3  vss   vss  nmos_lvt l=20n nfin=32  $ same fins per unit
Nbk4_1 bk4_1  band4  vss   vss  nmos_lvt l=20n nfin=64  $ same fins per unit

* stage 2 output
Cb0_2  n2     bk0_2  {0.62f*cap_scale}
Cb1_2  n2     bk1_2  {1.11f*cap_scale}
Cb2_2  n2     bk2_2  {2.11f*cap_scale}
Cb3_2  n2     bk3_2  {4.09f*cap_scale}
Cb4_2  n2     bk4_2  {8.06f*cap_scale}
Nbk0_2 bk0_2  band0  vss   vss  nmos_lvt l=20n nfin=4   $ matches stage 1
Nbk1_2 bk1_2  band1  vss   vss  nmos_lvt l=20n nfin=8   $ matches stage 1
Nbk2_2 bk2_2  band2  vss   vss  nmos_lvt l=20n nfin=16  $ matches stage 1
Nbk3_2 bk3_2  band3  vss   vss  nmos_lvt l=20n nfin=32  $ matches stage 1
Nbk4_2 bk4_2  band4  vss   vss  nmos_lvt l=20n nfin=64  $ matches stage 1

* stage 3 output
Cb0_3  n3     bk0_3  {0.62f*cap_scale}
Cb1_3  n3     bk1_3  {1.11f*cap_scale}
Cb2_3  n3     bk2_3  {2.11f*cap_scale}
Cb3_3  n3     bk3_3  {4.09f*cap_scale}
Cb4_3  n3     bk4_3  {8.06f*cap_scale}
Nbk0_3 bk0_3  band0  vss   vss  nmos_lvt l=20n nfin=4   $ matches stage 1
Nbk1_3 bk1_3  band1  vss   vss  nmos_lvt l=20n nfin=8   $ matches stage 1
Nbk2_3 bk2_3  band2  vss   vss  nmos_lvt l=20n nfin=16  $ matches stage 1
Nbk3_3 bk3_3  band3  vss   vss  nmos_lvt l=20n nfin=32  $ matches stage 1
Nbk4_3 bk4_3  band4  vss   vss  nmos_lvt l=20n nfin=64  $ matches stage 1

* ------------------------------------------------------------------------------
* Stop and hold
* ------------------------------------------------------------------------------

Nenp    en_b  ring_en  vdd   vdd  pmos_lvt l=20n nfin=1   $ minimum, static control
Nenn    en_b  ring_en  vss   vss  nmos_lvt l=20n nfin=1   $ minimum, static control

* With ring_en low the starving devices are off, and n1 and n3 are held high
* and n2 low, the levels the stages would drive themselves. Without the holds
* the operating point did not converge at the cold corner. Every node carries
* one pmos and one nmos hold device to keep the stage loads equal, and the
* unused ones are tied off.
Nhp1    n1    ring_en  vdd   vdd  pmos_lvt l=20n nfin=1   $ minimum, holds a starved node
Nhn1    n1    vss      vss   vss  nmos_lvt l=20n nfin=1   $ tied off, load balance
Nhp2    n2    vdd      vdd   vdd  pmos_lvt l=20n nfin=1   $ tied off, load balance
Nhn2    n2    en_b     vss   vss  nmos_lvt l=20n nfin=1   $ minimum, holds a starved node
Nhp3    n3    ring_en  vdd   vdd  pmos_lvt l=20n nfin=1   $ minimum, holds a starved node
Nhn3    n3    vss      vss   vss  nmos_lvt l=20n nfin=1   $ tied off, load balance

* ------------------------------------------------------------------------------
* Tap buffers
* ------------------------------------------------------------------------------

Ntclkp   clk   n1       vdd   vdd  pmos_lvt l=20n nfin=2   $ drives one 2+2 fin gate and 1 fF
Ntclkn   clk   n1       vss   vss  nmos_lvt l=20n nfin=2   $ drives one 2+2 fin gate and 1 fF
Ntinjp   inj   n2       vdd   vdd  pmos_lvt l=20n nfin=2   $ same as the clk tap
Ntinjn   inj   n2       vss   vss  nmos_lvt l=20n nfin=2   $ same as the clk tap
Ntcalp   cal   n3       vdd   vdd  pmos_lvt l=20n nfin=2   $ same as the clk tap
Ntcaln   cal   n3       vss   vss  nmos_lvt l=20n nfin=2   $ same as the clk tap

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------

Cw_n1     n1     vss  {0.15f*cap_scale*wire_scale}
Cw_n2     n2     vss  {0.15f*cap_scale*wire_scale}
Cw_n3     n3     vss  {0.15f*cap_scale*wire_scale}
Cw_sp1    sp1    vss  {0.15f*cap_scale*wire_scale}
Cw_sp2    sp2    vss  {0.15f*cap_scale*wire_scale}
Cw_sp3    sp3    vss  {0.15f*cap_scale*wire_scale}
Cw_sn1    sn1    vss  {0.15f*cap_scale*wire_scale}
Cw_sn2    sn2    vss  {0.15f*cap_scale*wire_scale}
Cw_sn3    sn3    vss  {0.15f*cap_scale*wire_scale}
Cw_en_b   en_b   vss  {0.15f*cap_scale*wire_scale}
Cw_bk0_1  bk0_1  vss  {0.15f*cap_scale*wire_scale}
Cw_bk1_1  bk1_1  vss  {0.15f*cap_scale*wire_scale}
Cw_bk2_1  bk2_1  vss  {0.15f*cap_scale*wire_scale}
Cw_bk3_1  bk3_1  vss  {0.15f*cap_scale*wire_scale}
Cw_bk4_1  bk4_1  vss  {0.15f*cap_scale*wire_scale}
Cw_bk0_2  bk0_2  vss  {0.15f*cap_scale*wire_scale}
Cw_bk1_2  bk1_2  vss  {0.15f*cap_scale*wire_scale}
Cw_bk2_2  bk2_2  vss  {0.15f*cap_scale*wire_scale}
Cw_bk3_2  bk3_2  vss  {0.15f*cap_scale*wire_scale}
Cw_bk4_2  bk4_2  vss  {0.15f*cap_scale*wire_scale}
Cw_bk0_3  bk0_3  vss  {0.15f*cap_scale*wire_scale}
Cw_bk1_3  bk1_3  vss  {0.15f*cap_scale*wire_scale}
Cw_bk2_3  bk2_3  vss  {0.15f*cap_scale*wire_scale}
Cw_bk3_3  bk3_3  vss  {0.15f*cap_scale*wire_scale}
Cw_bk4_3  bk4_3  vss  {0.15f*cap_scale*wire_scale}

.ends ring_vco
