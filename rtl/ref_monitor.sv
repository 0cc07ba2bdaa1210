// =============================================================================
// ref_monitor.sv : reference loss seen from fb_clk
// =============================================================================

module ref_monitor #(
  parameter int MISS_LIMIT = 16
) (
  input  logic fb_clk,
  input  logic rst_n,
  input  logic ref_phase,
  input  logic alarm_ack,
  output logic alarm
);

  logic       fb_rst_n;
  logic       phase_sync, phase_last;
  logic       ack_sync;
  logic [4:0] missing;
  logic       lost;

  reset_sync fb_reset (.clk(fb_clk), .rst_n(rst_n), .out_n(fb_rst_n));

  sync_bit phase_in (.clk(fb_clk), .rst_n(fb_rst_n), .in(ref_phase), .out(phase_sync));
  sync_bit ack_in   (.clk(fb_clk), .rst_n(fb_rst_n), .in(alarm_ack), .out(ack_sync));

  assign lost = missing == 5'(MISS_LIMIT);

  // ---------------------------------------------------------------------------
  // Reference activity
  // ---------------------------------------------------------------------------

  // ref_phase is a square wave of eight reference cycles, so every level lasts
  // longer than one fb_clk period over the whole calibration range.
  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n) begin
      phase_last <= 1'b0;
      missing    <= '0;
    end else begin
      phase_last <= phase_sync;
      if (phase_sync != phase_last)
        missing <= '0;
      else if (!lost)
        missing <= missing + 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Alarm, released only once the reference domain has taken it over
  // ---------------------------------------------------------------------------

  always_ff @(posedge fb_clk or negedge fb_rst_n)
    if (!fb_rst_n)
      alarm <= 1'b0;
    else if (lost)
      alarm <= 1'b1;
    else if (ack_sync)
      alarm <= 1'b0;

endmodule
