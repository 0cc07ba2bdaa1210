// =============================================================================
// lock_detector.sv : reference minus feedback counts, kept over the windows
// =============================================================================

module lock_detector #(
  parameter int WIDTH   = 10,
  parameter int WINDOWS = 4,
  parameter int SLACK   = 1
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             clear,
  input  logic             window_done,
  input  logic [WIDTH-1:0] fb_count,
  output logic             settled,
  output logic             slip
);

  localparam logic signed [WIDTH:0] TARGET = (WIDTH+1)'(128);
  localparam logic signed [WIDTH:0] LIMIT  = (WIDTH+1)'(SLACK);

  logic [2:0]            run;
  logic signed [WIDTH:0] total, shortfall, next_total;
  logic                  good, bounded;

  // The total is never restarted while the windows run, so a ring that a kept
  // band cannot bring to rate keeps it growing until it passes the limit.
  assign shortfall  = TARGET - $signed({1'b0, fb_count});
  assign good       = shortfall >= -LIMIT && shortfall <= LIMIT;
  assign bounded    = next_total >= -LIMIT && next_total <= LIMIT;

  saturating_add #(.WIDTH(WIDTH)) keep_total (.a(total), .b(shortfall), .sum(next_total));

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      run     <= '0;
      total   <= '0;
      settled <= 1'b0;
      slip    <= 1'b0;
    end else if (clear) begin
      run     <= '0;
      total   <= '0;
      settled <= 1'b0;
      slip    <= 1'b0;
    end else if (window_done) begin
      total <= next_total;
      if (!bounded) begin
        run     <= '0;
        settled <= 1'b0;
        slip    <= 1'b1;
      end else if (!good) begin
        run     <= '0;
        settled <= 1'b0;
      end else begin
        if (run != 3'd7)
          run <= run + 1'b1;
        settled <= !slip && run >= 3'(WINDOWS - 1);
      end
    end

endmodule
