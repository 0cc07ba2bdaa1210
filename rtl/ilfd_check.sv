// =============================================================================
// ilfd_check.sv : ring path against ILFD path, kept over every window
// =============================================================================

module ilfd_check #(
  parameter int WIDTH   = 10,
  parameter int WINDOWS = 3,
  parameter int SLACK   = 1
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             begin_check,
  input  logic             end_check,
  input  logic             window_done,
  input  logic [WIDTH-1:0] fb_count,
  input  logic [WIDTH-1:0] chk_count,
  output logic             pass,
  output logic             miss
);

  localparam logic signed [WIDTH:0] LIMIT = (WIDTH+1)'(SLACK);

  logic                  active;
  logic [2:0]            windows;
  logic signed [WIDTH:0] total, difference, next_total;

  // Both counts come from samples at the same reference edges, and the total
  // is cleared only when a check begins. A locked ILFD holds it within the
  // check path's one count of uncertainty for any time, so a slip at any beat
  // passes the limit once it has moved two counts.
  assign difference = $signed({1'b0, chk_count}) - $signed({1'b0, fb_count});

  saturating_add #(.WIDTH(WIDTH)) keep_total (.a(total), .b(difference), .sum(next_total));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      active  <= 1'b0;
      windows <= '0;
      total   <= '0;
      pass    <= 1'b0;
      miss    <= 1'b0;
    end else if (begin_check) begin
      active  <= 1'b1;
      windows <= '0;
      total   <= '0;
      pass    <= 1'b0;
      miss    <= 1'b0;
    end else if (end_check) begin
      active <= 1'b0;
      pass   <= 1'b0;
      miss   <= 1'b0;
    end else if (window_done && active) begin
      total <= next_total;
      if (windows != 3'd7)
        windows <= windows + 1'b1;
      if (next_total > LIMIT || next_total < -LIMIT) begin
        pass <= 1'b0;
        miss <= 1'b1;
      end else if (!miss && windows >= 3'(WINDOWS - 1))
        pass <= 1'b1;
    end

endmodule
