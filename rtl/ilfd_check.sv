// =============================================================================
// ilfd_check.sv : ring path against ILFD path, accumulated over windows
// =============================================================================

module ilfd_check #(
  parameter int WIDTH   = 10,
  parameter int WINDOWS = 8,
  parameter int SLACK   = 2
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             begin_check,
  input  logic             end_check,
  input  logic             window_done,
  input  logic [WIDTH-1:0] fb_count,
  input  logic             fb_ok,
  input  logic [WIDTH-1:0] chk_count,
  input  logic             chk_ok,
  output logic             pass,
  output logic             miss
);

  localparam logic signed [WIDTH:0] WIDE_LIMIT = (WIDTH+1)'(SLACK);
  localparam logic signed [7:0]     LIMIT      = 8'(SLACK);

  logic                  active;
  logic                  discard;
  logic [3:0]            windows;
  logic signed [7:0]     total;
  logic signed [WIDTH:0] difference;
  logic signed [7:0]     next_total;
  logic                  oversize;

  // Both counts come from snapshots taken at the same reference edges. In lock
  // each path reads within one count of the truth over any run of windows, so
  // a total beyond two counts is a slip. Eight windows see a slip of more than
  // three counts in 1024 cycles, an ILFD beat above f_ref / 43 (8.8 MHz at
  // 375 MHz).
  assign difference = $signed({1'b0, chk_count}) - $signed({1'b0, fb_count});
  assign oversize      = difference > WIDE_LIMIT || difference < -WIDE_LIMIT;
  assign next_total = total + 8'(difference);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      active  <= 1'b0;
      discard <= 1'b0;
      windows <= '0;
      total   <= '0;
      pass    <= 1'b0;
      miss    <= 1'b0;
    end else begin
      if (begin_check) begin
        active  <= 1'b1;
        discard <= 1'b1;
        windows <= '0;
        total   <= '0;
        pass    <= 1'b0;
        miss    <= 1'b0;
      end else if (end_check) begin
        active <= 1'b0;
        pass   <= 1'b0;
        miss   <= 1'b0;
      end else if (window_done && active) begin

        // A check path started at a window boundary has no snapshot yet, so
        // its first window is passed over.
        if (discard && !chk_ok)
          discard <= 1'b0;
        else if (!fb_ok || !chk_ok || oversize || next_total > LIMIT || next_total < -LIMIT) begin
          active <= 1'b0;
          pass   <= 1'b0;
          miss   <= 1'b1;
        end else begin
          discard <= 1'b0;
          total   <= next_total;
          if (windows != 4'hf)
            windows <= windows + 1'b1;
          if (windows >= 4'(WINDOWS - 1))
            pass <= 1'b1;
        end
      end
    end

endmodule
