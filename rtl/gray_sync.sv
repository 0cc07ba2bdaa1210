// =============================================================================
// gray_sync.sv : Gray count synchronised into ref_clk, as binary
// =============================================================================

module gray_sync #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic [WIDTH-1:0] gray,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_synced, binary;

  for (genvar i = 0; i < WIDTH; i++) begin : bits
    sync_bit gray_in (.clk(clk), .rst_n(rst_n), .in(gray[i]), .out(gray_synced[i]));
    assign binary[i] = ^(gray_synced >> i);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      count <= '0;
    else
      count <= binary;

endmodule
