// =============================================================================
// logic_stub_ctrl.sv : idle controller for model tests with forced codes
// =============================================================================

module kabloc_ctrl (
  input  logic       ref_clk, rst_n, standby,
  input  logic       fb_clk,
  input  logic       chk_clk,
  output logic [4:0] band,
  output logic [7:0] trim,
  output logic [3:0] icp,
  output logic       ring_en, ilfd_en, pump_en, div2_sel, div2_en,
  output logic       div_run, chk_run, hold, preset,
  output logic       lock, lol, cal_fault, codes_valid
);

  assign band = '0;
  assign trim = '0;
  assign icp = '0;
  assign {ring_en, ilfd_en, pump_en, div2_sel, div2_en, div_run, chk_run, hold, preset} = '0;
  assign {lock, lol, cal_fault, codes_valid} = '0;

endmodule
