// =============================================================================
// ilfd_check.sv : ring path against ILFD path, accumulated over windows
// =============================================================================

module ilfd_check #(
  parameter int WIDTH   = 10,
  parameter int WINDOWS = 3,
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

  // Both counts come from snapshots taken at the same reference edges.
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

        // The first window after the check path starts is thrown away.
        if (discard)
          discard <= 1'b0;
        else if (!fb_ok || !chk_ok || oversize || next_total > LIMIT || next_total < -LIMIT) begin
          active <= 1'b0;
          pass   <= 1'b0;
          miss   <= 1'b1;
        end else begin
          total <= next_total;
          if (windows != 4'hf)
            windows <= windows + 1'b1;
          if (windows >= 4'(WINDOWS - 1))
            pass <= 1'b1;
        end
      end
    end

endmodule
