// =============================================================================
// gray_counter.sv : free-running Gray count on the falling edge
// =============================================================================

module gray_counter #(
  parameter int WIDTH = 10
) (
  input  logic             count_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] gray
);

  logic             count_rst_n;
  logic [WIDTH-1:0] count, next;

  // The whole counted domain runs on the falling edge, half a period away from
  // the edges that the loop aligns with ref_clk.
  reset_sync count_reset (.clk(~count_clk), .rst_n(rst_n), .out_n(count_rst_n));

  assign next = count + 1'b1;

  // Registered Gray output, so exactly one bit moves at each count
  always_ff @(negedge count_clk or negedge count_rst_n)
    if (!count_rst_n) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end

endmodule
