// =============================================================================
// count_window.sv : reference-timed windows on sampled free-running counts
// =============================================================================

module count_window #(
  parameter int WIDTH  = 10,
  parameter int SETTLE = 4
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             start,
  input  logic             extend,
  input  logic             continuous,
  input  logic [3:0]       shift,
  input  logic [3:0]       full_shift,
  input  logic [WIDTH-1:0] fb_now,
  input  logic [WIDTH-1:0] chk_now,

  output logic             done,
  output logic [WIDTH-1:0] fb_count,
  output logic [WIDTH-1:0] chk_count
);

  typedef enum logic [1:0] {IDLE, SETTLING, RUNNING, OPEN} window_state_t;

  window_state_t    state;
  logic [2:0]       timer;
  logic [8:0]       elapsed;
  logic [3:0]       length_shift;
  logic             repeating;
  logic [WIDTH-1:0] first_fb, first_chk;
  logic [8:0]       last_cycle;

  assign last_cycle = (9'd1 << length_shift) - 9'd1;

  // A window is the difference of two samples of each counter. Back-to-back
  // windows share their boundary sample, so totals over them carry only the
  // end samples' uncertainty.
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      timer        <= '0;
      elapsed      <= '0;
      length_shift <= 4'd7;
      repeating    <= 1'b0;
      first_fb     <= '0;
      first_chk    <= '0;
      done         <= 1'b0;
      fb_count     <= '0;
      chk_count    <= '0;
    end else begin
      done <= 1'b0;
      if (elapsed != 9'h1ff)
        elapsed <= elapsed + 1'b1;

      if (!enable)
        state <= IDLE;
      else
        case (state)

          IDLE, OPEN:
            if (start) begin
              state        <= SETTLING;
              timer        <= '0;
              length_shift <= shift;
              repeating    <= continuous;
            end else if (state == OPEN && extend) begin
              // A short window runs on to the full length from its own first sample
              state        <= RUNNING;
              length_shift <= full_shift;
            end

          // The code and the synchronisers settle before the first sample
          SETTLING: begin
            timer <= timer + 1'b1;
            if (timer == 3'(SETTLE - 1)) begin
              first_fb  <= fb_now;
              first_chk <= chk_now;
              elapsed   <= '0;
              state     <= RUNNING;
            end
          end

          RUNNING:
            if (elapsed == last_cycle) begin
              fb_count  <= fb_now - first_fb;
              chk_count <= chk_now - first_chk;
              done      <= 1'b1;
              if (repeating) begin
                first_fb  <= fb_now;
                first_chk <= chk_now;
                elapsed   <= '0;
              end else
                state <= OPEN;
            end

          default:
            state <= IDLE;
        endcase
    end

endmodule
