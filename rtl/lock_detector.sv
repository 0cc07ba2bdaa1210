// =============================================================================
// lock_detector.sv : window count and accumulated slip of the loop
// =============================================================================

module lock_detector #(
  parameter int WIDTH = 10,
  parameter int SLACK = 2
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             window_done,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             fb_ok,
  output logic             settled,
  output logic             slip
);

  localparam logic signed [WIDTH:0] TARGET = (WIDTH+1)'(128);
  localparam logic signed [WIDTH:0] ONE    = (WIDTH+1)'(1);
  localparam logic signed [7:0]     LIMIT  = 8'(SLACK);

  logic [1:0]            run;
  logic signed [7:0]     total;
  logic signed [WIDTH:0] shortfall;
  logic signed [7:0]     next_total;
  logic                  good, bounded;

  // Windows are back to back and share their snapshots, so the running total
  // of reference minus feedback counts carries only the two end errors.
  assign shortfall  = TARGET - $signed({1'b0, fb_count});
  assign good       = fb_ok && shortfall >= -ONE && shortfall <= ONE;
  assign next_total = total + 8'(shortfall);
  assign bounded     = next_total <= LIMIT && next_total >= -LIMIT;

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      total   <= '0;
      settled <= 1'b0;
      slip    <= 1'b0;
    end else begin
      slip <= 1'b0;
      if (clear) begin
        run     <= '0;
        total   <= '0;
        settled <= 1'b0;
      end else if (window_done) begin
        if (good && bounded) begin
          total   <= next_total;
          settled <= run != 2'd0;
          if (run != 2'd3)
            run <= run + 1'b1;
        end else begin
          run     <= '0;
          total   <= '0;
          settled <= 1'b0;
          slip    <= 1'b1;
        end
      end
    end

endmodule
