* ==============================================================================
* ring_vco.sp : three-stage current-starved ring with 5-bit band bank
* ==============================================================================

.subckt ring_vco vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd vss

* ------------------------------------------------------------------------------
* Ring stages
* ------------------------------------------------------------------------------

* stage 1
Nps1  sp1  vbp  vdd  vdd  pmos_lvt l=40n nfin=SPF  $ 2x length for flicker, light starving
Npi1  n1   n3   sp1  vdd  pmos_lvt l=20n nfin=IPF  $ minimum length for speed
Nni1  n1   n3   sn1  vss  nmos_lvt l=20n nfin=INF  $ minimum length for speed
Nns1  sn1  vbn  vss  vss  nmos_lvt l=40n nfin=SNF  $ 2x length for flicker, light starving

* stage 2
Nps2  sp2  vbp  vdd  vdd  pmos_lvt l=40n nfin=SPF  $ matches stage 1
Npi2  n2   n1   sp2  vdd  pmos_lvt l=20n nfin=IPF  $ matches stage 1
Nni2  n2   n1   sn2  vss  nmos_lvt l=20n nfin=INF  $ matches stage 1
Nns2  sn2  vbn  vss  vss  nmos_lvt l=40n nfin=SNF  $ matches stage 1

* stage 3
Nps3  sp3  vbp  vdd  vdd  pmos_lvt l=40n nfin=SPF  $ matches stage 1
Npi3  n3   n2   sp3  vdd  pmos_lvt l=20n nfin=IPF  $ matches stage 1
Nni3  n3   n2   sn3  vss  nmos_lvt l=20n nfin=INF  $ matches stage 1
Nns3  sn3  vbn  vss  vss  nmos_lvt l=40n nfin=SNF  $ matches stage 1

* ------------------------------------------------------------------------------
* Stop and hold
* ------------------------------------------------------------------------------

* Node n1 is pulled high while the ring is off so that it restarts from a known state.
Nhold n1   ring_en vdd vdd pmos_lvt l=20n nfin=1  $ minimum, only holds a starved node
