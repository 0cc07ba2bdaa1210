// =============================================================================
// fb_counter.sv : free-running edge count with requested snapshots
// =============================================================================

module fb_counter #(
  parameter int WIDTH = 10
) (
  input  logic             count_clk,
  input  logic             rst_n,
  input  logic             ref_clk,
  input  logic             ref_rst_n,
  input  logic             request,
  output logic             answer,
  output logic [WIDTH-1:0] snapshot
);

  logic             count_rst_n;
  logic             request_sync;
  logic             acknowledge;
  logic [WIDTH-1:0] count;

  // ---------------------------------------------------------------------------
  // Counted clock domain
  // ---------------------------------------------------------------------------

  reset_sync count_reset (.clk(count_clk), .rst_n(rst_n), .out_n(count_rst_n));

  sync_bit request_in (.clk(count_clk), .rst_n(count_rst_n), .in(request), .out(request_sync));

  // A toggle of request takes a snapshot, which stays stable until the next
  // toggle, so the reference domain reads it as quasi-static data.
  always_ff @(posedge count_clk or negedge count_rst_n)
    if (!count_rst_n) begin
      count       <= '0;
      acknowledge <= 1'b0;
      snapshot    <= '0;
    end else begin
      count <= count + 1'b1;
      if (request_sync != acknowledge) begin
        snapshot    <= count;
        acknowledge <= request_sync;
      end
    end

  // ---------------------------------------------------------------------------
  // Answer to the reference domain
  // ---------------------------------------------------------------------------

  sync_bit answer_out (.clk(ref_clk), .rst_n(ref_rst_n), .in(acknowledge), .out(answer));

endmodule
