// =============================================================================
// code_registers.sv : retained band and trim codes
// =============================================================================

module code_registers (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       band_load,
  input  logic       trim_load,
  input  logic [7:0] code,
  input  logic       valid_set,
  input  logic       valid_clear,
  output logic [4:0] band,
  output logic [7:0] trim,
  output logic       codes_valid
);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      band        <= 5'd16;
      trim        <= 8'd128;
      codes_valid <= 1'b0;
    end else begin
      if (band_load)
        band <= code[4:0];
      if (trim_load)
        trim <= code;
      if (valid_clear)
        codes_valid <= 1'b0;
      else if (valid_set)
        codes_valid <= 1'b1;
    end

endmodule
