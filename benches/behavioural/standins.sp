* ==============================================================================
* standins.sp : behavioural stand-ins of the eleven core blocks
* ==============================================================================

* These are for developing the loop bench only. They use XSPICE, B-sources and
* switches, so no signed-off run may include them.

* ------------------------------------------------------------------------------
* Shared digital models
* ------------------------------------------------------------------------------

.model bh_adc    adc_bridge(in_low={vdd/2-1m} in_high={vdd/2+1m} rise_delay=1p fall_delay=1p)
.model bh_dac    dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p)
.model bh_dff    d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model bh_inv    d_inverter(rise_delay=1p fall_delay=1p)
.model bh_buf    d_buffer(rise_delay=5p fall_delay=5p)
.model bh_and40  d_and(rise_delay=40p fall_delay=40p)
.model bh_one    d_pullup(load=0)
.model bh_on_hi  sw(vt={vdd/2} vh=1m ron=10 roff=1e12)
.model bh_on_lo  sw(vt={-vdd/2} vh=1m ron=10 roff=1e12)

* ------------------------------------------------------------------------------
* Phase detector, 40 ps reset delay
* ------------------------------------------------------------------------------

.subckt pfd ref fb up dn vdd vss
Aread   [ref fb] [ref_d fb_d] bh_adc
Ahigh   high bh_one
Aup     high ref_d NULL reset up_d up_n bh_dff
Adn     high fb_d NULL reset dn_d dn_n bh_dff
Areset  [up_d dn_d] reset bh_and40
Adrive  [up_d dn_d] [up dn] bh_dac
.ends pfd

* ------------------------------------------------------------------------------
* Charge pump, 5 uA a code step
* ------------------------------------------------------------------------------

.subckt charge_pump up dn icp0 icp1 icp2 icp3 pump_en out vdd vss
Bcode   code vss v = (v(icp0,vss) > vdd/2 ? 1 : 0) + (v(icp1,vss) > vdd/2 ? 2 : 0)
+                  + (v(icp2,vss) > vdd/2 ? 4 : 0) + (v(icp3,vss) > vdd/2 ? 8 : 0)
Bpump   vss out i = (v(pump_en,vss) > vdd/2 ? 5u*v(code,vss) : 0)
+                 * (min(max(v(up,vss)/vdd, 0), 1) - min(max(v(dn,vss)/vdd, 0), 1))
Rvbp    vdd vbp 10k
Cvbp    vdd vbp 0.5p
Ivbp    vbp vss 35u
.ends charge_pump

* ------------------------------------------------------------------------------
* Loop filter with hold and preset switches
* ------------------------------------------------------------------------------

.subckt loop_filter vctrl hold preset vdd vss
R1      vctrl zero {8.2k*res_scale}
Shold   zero c1_top hold vss bh_on_lo
C1      c1_top vss {8.8p*cap_scale}
C2      vctrl vss {0.28p*cap_scale}
Rupper  vdd half {40k*res_scale}
Rlower  half vss {40k*res_scale}
Spreset vctrl half preset vss bh_on_hi
.ends loop_filter

* ------------------------------------------------------------------------------
* Bias, vctrl passed straight through
* ------------------------------------------------------------------------------

.subckt vco_bias vctrl ring_en vbn vbp vtail vdd vss
Bvbn    vbn vss v = v(ring_en,vss) > vdd/2 ? v(vctrl,vss) : 0
Bvbp    vbp vss v = vdd - v(vbn,vss)
Bvtail  vtail vss v = v(vctrl,vss)
.ends vco_bias

* ------------------------------------------------------------------------------
* Ring, 3 GHz/V at 6.4 GHz, geometric band table
* ------------------------------------------------------------------------------

* Band 0 runs at 10 GHz and band 31 at 4.5 GHz at vbn = 0.35 V. Every band
* tunes by 3/6.4 of its own frequency per volt.
.subckt ring_vco vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd vss
Bcode   code vss v = (v(band0,vss) > vdd/2 ? 1 : 0) + (v(band1,vss) > vdd/2 ? 2 : 0)
+                  + (v(band2,vss) > vdd/2 ? 4 : 0) + (v(band3,vss) > vdd/2 ? 8 : 0)
+                  + (v(band4,vss) > vdd/2 ? 16 : 0)
Bghz    ghz vss v = 10*pow(0.45, v(code,vss)/31) * (1 + 0.46875*(v(vbn,vss) - 0.35))
Aring   ghz sine bh_ring
.model bh_ring sine(cntl_array=[0 100] freq_array=[0 100e9] out_low=-1 out_high=1)
Bwave   wave vss v = vdd/2 * (1 + tanh(v(sine,vss)/0.15))
Bclk    clk vss v = v(ring_en,vss) > vdd/2 ? v(wave,vss) : 0
Binj    inj vss v = v(ring_en,vss) > vdd/2 ? v(wave,vss) : 0
Bcal    cal vss v = v(ring_en,vss) > vdd/2 ? v(wave,vss) : 0
.ends ring_vco

* ------------------------------------------------------------------------------
* Clock buffer
* ------------------------------------------------------------------------------

.subckt clock_buffer in out vdd vss
Aread   [in] [in_d] bh_adc
Adelay  in_d out_d bh_buf
Adrive  [out_d] [out] bh_dac
.ends clock_buffer

* ------------------------------------------------------------------------------
* ILFD, ideal divide-by-2 or free-running on its trim
* ------------------------------------------------------------------------------

* The free-running rate is 2.2 GHz times 2.6 to the power code/255 at
* vtail = 0.35 V, tracking vtail at the ring's fractional rate. While inj
* toggles, the 1 ns average of the halved inj sits near vdd/2 and the output
* is that ideal divide-by-2 instead, so the stand-in never loses lock. The
* detector avoids ddt(), which stalled the time step at 0.25 ps.
.subckt ilfd inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en outp outn vdd vss
Bcode   code vss v = (v(trim0,vss) > vdd/2 ? 1 : 0) + (v(trim1,vss) > vdd/2 ? 2 : 0)
+                  + (v(trim2,vss) > vdd/2 ? 4 : 0) + (v(trim3,vss) > vdd/2 ? 8 : 0)
+                  + (v(trim4,vss) > vdd/2 ? 16 : 0) + (v(trim5,vss) > vdd/2 ? 32 : 0)
+                  + (v(trim6,vss) > vdd/2 ? 64 : 0) + (v(trim7,vss) > vdd/2 ? 128 : 0)
Bghz    ghz vss v = 2.2*pow(2.6, v(code,vss)/255) * (1 + 0.46875*(v(vtail,vss) - 0.35))
Afree   ghz sine bh_free
.model bh_free sine(cntl_array=[0 100] freq_array=[0 100e9] out_low=-1 out_high=1)
Bfree   free vss v = vdd/2 * (1 + tanh(v(sine,vss)/0.15))

* injected path
Aread   [inj] [inj_d] bh_adc
Ahalf   half_n inj_d NULL NULL half_d half_n bh_dff
Adrive  [half_d] [half] bh_dac

* activity detector
Ravg    half average 1k
Cavg    average vss 1p

Boutp   outp vss v = v(ilfd_en,vss) < vdd/2 ? vdd
+                  : (abs(v(average,vss) - vdd/2) < vdd/4 ? v(half,vss) : v(free,vss))
Boutn   outn vss v = v(ilfd_en,vss) < vdd/2 ? vdd : vdd - v(outp,vss)
.ends ilfd

* ------------------------------------------------------------------------------
* CML to CMOS converter
* ------------------------------------------------------------------------------

.subckt cml_to_cmos inp inn out vdd vss
Bout    out vss v = vdd/2 * (1 + tanh(v(inp,inn)/5m))
.ends cml_to_cmos

* ------------------------------------------------------------------------------
* Calibration divide-by-2
* ------------------------------------------------------------------------------

.subckt tspc_div2 in en out vdd vss
Aread   [in en] [in_d en_d] bh_adc
Aclear  en_d clear bh_inv
Atoggle out_n in_d NULL clear out_d out_n bh_dff
Adrive  [out_d] [out] bh_dac
.ends tspc_div2

* ------------------------------------------------------------------------------
* Divider selector
* ------------------------------------------------------------------------------

.subckt div_select ilfd div2 div2_sel out vdd vss
Bout    out vss v = v(div2_sel,vss) > vdd/2 ? v(div2,vss) : v(ilfd,vss)
.ends div_select

* ------------------------------------------------------------------------------
* Divide-by-8, ripple of three toggles
* ------------------------------------------------------------------------------

.subckt tspc_div8 in div_run out vdd vss
Aread   [in div_run] [in_d run_d] bh_adc
Aclear  run_d clear bh_inv
Afirst  q1_n in_d NULL clear q1 q1_n bh_dff
Asecond q2_n q1_n NULL clear q2 q2_n bh_dff
Athird  q3_n q2_n NULL clear q3 q3_n bh_dff
Adrive  [q3] [out] bh_dac
.ends tspc_div8
