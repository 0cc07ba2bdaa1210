* ==============================================================================
* pll_core.sp : analog core, loop and check path
* ==============================================================================

.subckt pll_core ref_clk clk_out fb_clk chk_clk vctrl band0 band1 band2 band3 band4
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 icp0 icp1 icp2 icp3
+ ring_en ilfd_en pump_en div2_sel div2_en div_run chk_run hold preset vdd vss

* ------------------------------------------------------------------------------
* Phase detector, pump and filter
* ------------------------------------------------------------------------------

Xpfd      ref_clk fb_clk up dn vdd vss                                    pfd
Xpump     up dn icp0 icp1 icp2 icp3 pump_en vctrl vdd vss                 charge_pump
Xfilter   vctrl hold preset vdd vss                                       loop_filter

* ------------------------------------------------------------------------------
* Oscillator and clock buffer
* ------------------------------------------------------------------------------

Xbias     vctrl ring_en vbn vbp vtail vdd vss                             vco_bias
Xring     vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd vss
+         ring_vco
Xbuffer   clk clk_out vdd vss                                             clock_buffer

* ------------------------------------------------------------------------------
* Feedback divider
* ------------------------------------------------------------------------------

Xilfd     inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en
+         ilfd_p ilfd_n vdd vss                                           ilfd
Xconvert  ilfd_p ilfd_n ilfd_out vdd vss                                  cml_to_cmos
Xdiv2     cal div2_en div2_out vdd vss                                    tspc_div2
Xselect   ilfd_out div2_out div2_sel div_in vdd vss                       div_select
Xdiv8     div_in div_run fb_clk vdd vss                                   tspc_div8

* ------------------------------------------------------------------------------
* Check path, ring through the divide-by-2 and a second divide-by-8
* ------------------------------------------------------------------------------

Xdiv8chk  div2_out chk_run chk_clk vdd vss                                tspc_div8

* ------------------------------------------------------------------------------
* Wire loads between blocks
* ------------------------------------------------------------------------------

Cw_ref_clk   ref_clk   vss  {2f*cap_scale*wire_scale}
Cw_fb_clk    fb_clk    vss  {2f*cap_scale*wire_scale}
Cw_chk_clk   chk_clk   vss  {2f*cap_scale*wire_scale}

Cw_up        up        vss  {1f*cap_scale*wire_scale}
Cw_dn        dn        vss  {1f*cap_scale*wire_scale}
Cw_vctrl     vctrl     vss  {1f*cap_scale*wire_scale}
Cw_vbn       vbn       vss  {1f*cap_scale*wire_scale}
Cw_vbp       vbp       vss  {1f*cap_scale*wire_scale}
Cw_vtail     vtail     vss  {1f*cap_scale*wire_scale}
Cw_clk       clk       vss  {1f*cap_scale*wire_scale}
Cw_clk_out   clk_out   vss  {1f*cap_scale*wire_scale}
Cw_inj       inj       vss  {1f*cap_scale*wire_scale}
Cw_cal       cal       vss  {1f*cap_scale*wire_scale}
Cw_ilfd_p    ilfd_p    vss  {1f*cap_scale*wire_scale}
Cw_ilfd_n    ilfd_n    vss  {1f*cap_scale*wire_scale}
Cw_ilfd_out  ilfd_out  vss  {1f*cap_scale*wire_scale}
Cw_div2_out  div2_out  vss  {1f*cap_scale*wire_scale}
Cw_div_in    div_in    vss  {1f*cap_scale*wire_scale}

* control lines from the logic
Cw_band0     band0     vss  {1f*cap_scale*wire_scale}
Cw_band1     band1     vss  {1f*cap_scale*wire_scale}
Cw_band2     band2     vss  {1f*cap_scale*wire_scale}
Cw_band3     band3     vss  {1f*cap_scale*wire_scale}
Cw_band4     band4     vss  {1f*cap_scale*wire_scale}
Cw_trim0     trim0     vss  {1f*cap_scale*wire_scale}
Cw_trim1     trim1     vss  {1f*cap_scale*wire_scale}
Cw_trim2     trim2     vss  {1f*cap_scale*wire_scale}
Cw_trim3     trim3     vss  {1f*cap_scale*wire_scale}
Cw_trim4     trim4     vss  {1f*cap_scale*wire_scale}
Cw_trim5     trim5     vss  {1f*cap_scale*wire_scale}
Cw_trim6     trim6     vss  {1f*cap_scale*wire_scale}
Cw_trim7     trim7     vss  {1f*cap_scale*wire_scale}
Cw_icp0      icp0      vss  {1f*cap_scale*wire_scale}
Cw_icp1      icp1      vss  {1f*cap_scale*wire_scale}
Cw_icp2      icp2      vss  {1f*cap_scale*wire_scale}
Cw_icp3      icp3      vss  {1f*cap_scale*wire_scale}
Cw_ring_en   ring_en   vss  {1f*cap_scale*wire_scale}
Cw_ilfd_en   ilfd_en   vss  {1f*cap_scale*wire_scale}
Cw_pump_en   pump_en   vss  {1f*cap_scale*wire_scale}
Cw_div2_sel  div2_sel  vss  {1f*cap_scale*wire_scale}
Cw_div2_en   div2_en   vss  {1f*cap_scale*wire_scale}
Cw_div_run   div_run   vss  {1f*cap_scale*wire_scale}
Cw_chk_run   chk_run   vss  {1f*cap_scale*wire_scale}
Cw_hold      hold      vss  {1f*cap_scale*wire_scale}
Cw_preset    preset    vss  {1f*cap_scale*wire_scale}

.ends pll_core
