// =============================================================================
// count_window.sv : reference-timed counting windows of both paths
// =============================================================================

module count_window #(
  parameter int WIDTH        = 10,
  parameter int SETTLE       = 4,
  parameter int ANSWER_LIMIT = 13
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             enable,
  input  logic             start,
  input  logic             continuous,
  input  logic [2:0]       shift,
  input  logic             use_check,

  output logic             request_fb,
  output logic             request_chk,
  input  logic             answer_fb,
  input  logic             answer_chk,
  input  logic [WIDTH-1:0] snapshot_fb,
  input  logic [WIDTH-1:0] snapshot_chk,

  output logic             done,
  output logic [WIDTH-1:0] fb_count,
  output logic [WIDTH-1:0] chk_count,
  output logic             fb_ok,
  output logic             chk_ok
);

  typedef enum logic [1:0] {IDLE, SETTLING, RUNNING} window_state_t;

  window_state_t    state;
  logic [6:0]       timer;
  logic [6:0]       last_cycle;
  logic             repeating;
  logic             issued_fb, issued_chk;
  logic             primed_fb, primed_chk;
  logic             resolved;
  logic             window_open;
  logic [WIDTH-1:0] last_fb, last_chk;

  logic fb_idle, chk_idle, schedule, answered;

  assign fb_idle  = answer_fb == request_fb;
  assign chk_idle = answer_chk == request_chk;
  assign schedule = (state == SETTLING && timer == 7'(SETTLE - 1)) ||
                    (state == RUNNING && timer == last_cycle);

  // A request that could not be issued resolves at once, as a failed snapshot.
  assign answered = (!issued_fb || fb_idle) && (!issued_chk || chk_idle);

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      timer       <= '0;
      last_cycle  <= '0;
      repeating   <= 1'b0;
      issued_fb   <= 1'b0;
      issued_chk  <= 1'b0;
      primed_fb   <= 1'b0;
      primed_chk  <= 1'b0;
      resolved    <= 1'b1;
      window_open <= 1'b0;
      last_fb     <= '0;
      last_chk    <= '0;
      request_fb  <= 1'b0;
      request_chk <= 1'b0;
      done        <= 1'b0;
      fb_count    <= '0;
      chk_count   <= '0;
      fb_ok       <= 1'b0;
      chk_ok      <= 1'b0;
    end else begin
      done  <= 1'b0;
      timer <= timer + 1'b1;

      if (!enable) begin
        state       <= IDLE;
        primed_fb   <= 1'b0;
        primed_chk  <= 1'b0;
        resolved    <= 1'b1;
        window_open <= 1'b0;
      end else begin

        // Start
        if (state == IDLE && start) begin
          state       <= SETTLING;
          timer       <= '0;
          last_cycle  <= 7'((8'd1 << shift) - 8'd1);
          repeating   <= continuous;
          primed_fb   <= 1'b0;
          primed_chk  <= 1'b0;
          window_open <= 1'b0;
        end

        // Snapshot requests
        if (schedule) begin
          state      <= RUNNING;
          timer      <= '0;
          resolved   <= 1'b0;
          issued_fb  <= fb_idle;
          issued_chk <= use_check && chk_idle;
          if (fb_idle)
            request_fb <= !request_fb;
          if (use_check && chk_idle)
            request_chk <= !request_chk;
        end

        // Answers
        if (state == RUNNING && !resolved && !schedule &&
            (answered || timer == 7'(ANSWER_LIMIT))) begin
          resolved    <= 1'b1;
          window_open <= 1'b1;
          done        <= window_open;

          if (issued_fb && fb_idle) begin
            fb_count  <= snapshot_fb - last_fb;
            fb_ok     <= primed_fb;
            last_fb   <= snapshot_fb;
            primed_fb <= 1'b1;
          end else begin
            fb_count  <= '0;
            fb_ok     <= 1'b0;
            primed_fb <= 1'b0;
          end

          if (issued_chk && chk_idle) begin
            chk_count  <= snapshot_chk - last_chk;
            chk_ok     <= primed_chk;
            last_chk   <= snapshot_chk;
            primed_chk <= 1'b1;
          end else begin
            chk_count  <= '0;
            chk_ok     <= 1'b0;
            primed_chk <= 1'b0;
          end

          if (window_open && !repeating)
            state <= IDLE;
        end
      end
    end

endmodule
