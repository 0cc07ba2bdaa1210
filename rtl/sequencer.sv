// =============================================================================
// sequencer.sv : cold start, standby, wake and recalibration
// =============================================================================

module sequencer #(
  parameter int WIDTH          = 10,
  parameter int ALIGN_CYCLES   = 8,
  parameter int WAKE_CYCLES    = 16,
  parameter int STEP_CYCLES    = 2,
  parameter int LOCK_WINDOWS   = 8,
  parameter int CHECK_INTERVAL = 32
) (
  input  logic             ref_clk,
  input  logic             rst_n,
  input  logic             standby,
  input  logic             alarm,

  // Analog controls
  output logic             ring_en,
  output logic             ilfd_en,
  output logic             pump_en,
  output logic             div2_sel,
  output logic             div2_en,
  output logic             div_run,
  output logic             chk_run,
  output logic             hold,
  output logic             preset,

  // Flags
  output logic             lock,
  output logic             lol,
  output logic             cal_fault,
  output logic             locked_once,
  output logic             asleep,
  output logic             relocking,
  output logic             alarm_ack,

  // Code registers
  input  logic             codes_valid,
  output logic             band_load,
  output logic             trim_load,
  output logic             valid_set,
  output logic             valid_clear,

  // Code search
  output logic             search_enable,
  output logic             search_start,
  output logic [7:0]       search_base,
  output logic [2:0]       search_top_bit,
  output logic [7:0]       search_limit,
  output logic [8:0]       search_target,
  output logic             search_falling,
  output logic             search_coarse,
  input  logic             search_done,
  input  logic [7:0]       search_best_code,
  input  logic [WIDTH-1:0] search_best_count,

  // Lock windows
  output logic             window_enable,
  output logic             window_start,
  output logic             window_continuous,
  input  logic             window_done,
  output logic             detector_clear,
  input  logic             settled,
  input  logic             slip,
  output logic             check_begin,
  output logic             check_end,
  input  logic             check_pass,
  input  logic             check_miss
);

  typedef enum logic [3:0] {
    BOOT, CAL_START, TRIM, BAND, RETRIM, ALIGN, LOCKING, LOCKED,
    LOSS, FAULT, PUMP_OFF, HOLD_C1, STANDBY, WAKE, WAKE_ALIGN, REF_LOST
  } sequence_state_t;

  typedef struct packed {
    logic ring_en, ilfd_en, pump_en, div2_sel, div2_en, div_run, chk_run, hold, preset;
  } controls_t;

  //                                     ring ilfd pump sel  div2 run  chk  hold preset
  localparam controls_t CAL_ILFD   = '{1'b0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b1};
  localparam controls_t CAL_RING   = '{1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1};
  localparam controls_t COLD_ALIGN = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1};
  localparam controls_t WAKE_RUN   = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
  localparam controls_t WAKE_HOLD  = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0};
  localparam controls_t RUN_CHECK  = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b1, 1'b1, 1'b1, 1'b0, 1'b0};
  localparam controls_t RUN        = '{1'b1, 1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0, 1'b0, 1'b0};
  localparam controls_t ASLEEP     = '{1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b1, 1'b0};

  sequence_state_t  state;
  controls_t        controls;
  logic [4:0]       timer;
  logic [5:0]       windows;
  logic             checking;
  logic             window_seen;
  logic [7:0]       first_trim;

  assign {ring_en, ilfd_en, pump_en, div2_sel, div2_en, div_run, chk_run, hold, preset} = controls;

  assign search_enable     = state == TRIM || state == BAND || state == RETRIM;
  assign window_enable     = search_enable || state == LOCKING || state == LOCKED;
  assign window_continuous = state == LOCKING || state == LOCKED;
  assign trim_load         = state == TRIM || state == RETRIM;
  assign band_load         = state == BAND;

  // ---------------------------------------------------------------------------
  // Search limits
  // ---------------------------------------------------------------------------

  logic       count_fits, band_fits, band_exact, retrim_up;
  logic [7:0] retrim_base;

  assign count_fits  = search_best_count >= WIDTH'(127) && search_best_count <= WIDTH'(129);
  assign band_fits   = search_best_count >= WIDTH'(122) && search_best_count <= WIDTH'(134);
  assign band_exact  = search_best_count == WIDTH'(128);
  assign retrim_up   = search_best_count > WIDTH'(128);
  assign retrim_base = retrim_up ? (first_trim > 8'd240 ? 8'd240 : first_trim)
                                 : (first_trim < 8'd15 ? 8'd0 : first_trim - 8'd15);

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      state          <= BOOT;
      controls       <= CAL_ILFD;
      timer          <= '0;
      windows        <= '0;
      checking       <= 1'b0;
      window_seen    <= 1'b0;
      first_trim     <= 8'd128;
      lock           <= 1'b0;
      lol            <= 1'b0;
      cal_fault      <= 1'b0;
      locked_once    <= 1'b0;
      asleep         <= 1'b0;
      relocking      <= 1'b0;
      alarm_ack      <= 1'b0;
      valid_set      <= 1'b0;
      valid_clear    <= 1'b0;
      search_start   <= 1'b0;
      search_base    <= '0;
      search_top_bit <= 3'd7;
      search_limit   <= 8'd255;
      search_target  <= 9'd128;
      search_falling <= 1'b0;
      search_coarse  <= 1'b0;
      window_start   <= 1'b0;
      detector_clear <= 1'b0;
      check_begin    <= 1'b0;
      check_end      <= 1'b0;
    end else begin
      valid_set      <= 1'b0;
      valid_clear    <= 1'b0;
      search_start   <= 1'b0;
      window_start   <= 1'b0;
      detector_clear <= 1'b0;
      check_begin    <= 1'b0;
      check_end      <= 1'b0;
      window_seen    <= window_done;
      timer          <= timer + 1'b1;

      // Reference lost: the monitor already forces the outputs, and these
      // registers take the same values so that its release is seamless.
      if (alarm && state != REF_LOST) begin
        state     <= REF_LOST;
        controls  <= CAL_ILFD;
        lock      <= 1'b0;
        asleep    <= 1'b0;
        relocking <= 1'b0;
        alarm_ack <= 1'b1;
        checking  <= 1'b0;
        check_end <= 1'b1;
        if (locked_once)
          lol <= 1'b1;
        else
          cal_fault <= 1'b1;

      // Standby request: the pump stops first
      end else if (standby && state != REF_LOST && state != PUMP_OFF &&
                   state != HOLD_C1 && state != STANDBY) begin
        state            <= PUMP_OFF;
        controls.pump_en <= 1'b0;
        timer            <= '0;
        lock             <= 1'b0;
        relocking        <= 1'b0;
        checking         <= 1'b0;
        check_end        <= 1'b1;

      end else
        case (state)

          BOOT:
            state <= CAL_START;

          // -------------------------------------------------------------------
          // Cold start
          // -------------------------------------------------------------------

          CAL_START: begin
            controls       <= CAL_ILFD;
            cal_fault      <= 1'b0;
            valid_clear    <= 1'b1;
            search_base    <= 8'd0;
            search_top_bit <= 3'd7;
            search_limit   <= 8'd255;
            search_target  <= 9'd128;
            search_falling <= 1'b0;
            search_coarse  <= 1'b0;
            search_start   <= 1'b1;
            state          <= TRIM;
          end

          TRIM:
            if (search_done) begin
              if (!count_fits) begin
                state     <= FAULT;
                cal_fault <= 1'b1;
              end else begin
                first_trim     <= search_best_code;
                controls       <= CAL_RING;
                search_base    <= 8'd0;
                search_top_bit <= 3'd4;
                search_limit   <= 8'd31;
                search_falling <= 1'b1;
                search_coarse  <= 1'b1;
                search_start   <= 1'b1;
                state          <= BAND;
              end
            end

          BAND:
            if (search_done) begin
              controls <= CAL_ILFD;
              if (!band_fits) begin
                state     <= FAULT;
                cal_fault <= 1'b1;
              end else if (band_exact) begin
                valid_set <= 1'b1;
                lol       <= 1'b0;
                controls  <= COLD_ALIGN;
                timer     <= '0;
                state     <= ALIGN;
              end else begin
                search_base    <= retrim_base;
                search_top_bit <= 3'd3;
                search_limit   <= 8'd255;
                search_target  <= search_best_count[8:0];
                search_falling <= 1'b0;
                search_coarse  <= 1'b0;
                search_start   <= 1'b1;
                state          <= RETRIM;
              end
            end

          RETRIM:
            if (search_done) begin
              valid_set <= 1'b1;
              lol       <= 1'b0;
              controls  <= COLD_ALIGN;
              timer     <= '0;
              state     <= ALIGN;
            end

          // div_run is released on a reference edge together with the pump, and
          // the windows run back to back from there on.
          ALIGN:
            if (timer == 5'(ALIGN_CYCLES - 1)) begin
              controls       <= RUN_CHECK;
              window_start   <= 1'b1;
              detector_clear <= 1'b1;
              check_begin    <= 1'b1;
              checking       <= 1'b1;
              windows        <= '0;
              state          <= LOCKING;
            end

          // -------------------------------------------------------------------
          // Lock windows
          // -------------------------------------------------------------------

          LOCKING:
            if (window_seen) begin
              windows <= windows + 1'b1;
              if (check_miss)
                state <= LOSS;
              else if (settled && check_pass) begin
                lock        <= 1'b1;
                locked_once <= 1'b1;
                relocking   <= 1'b0;
                controls    <= RUN;
                checking    <= 1'b0;
                check_end   <= 1'b1;
                windows     <= '0;
                state       <= LOCKED;
              end else if (windows == 6'(LOCK_WINDOWS - 1))
                state <= LOSS;
            end

          // The check path runs again at a fixed interval, with the loop closed.
          LOCKED:
            if (window_seen) begin
              if (slip || (checking && check_miss))
                state <= LOSS;
              else if (checking) begin
                if (check_pass) begin
                  controls  <= RUN;
                  checking  <= 1'b0;
                  check_end <= 1'b1;
                  windows   <= '0;
                end
              end else if (windows == 6'(CHECK_INTERVAL - 1)) begin
                controls    <= RUN_CHECK;
                checking    <= 1'b1;
                check_begin <= 1'b1;
              end else
                windows <= windows + 1'b1;
            end

          LOSS: begin
            lock      <= 1'b0;
            lol       <= 1'b1;
            relocking <= 1'b0;
            checking  <= 1'b0;
            check_end <= 1'b1;
            controls  <= CAL_ILFD;
            state     <= CAL_START;
          end

          FAULT:
            controls <= CAL_ILFD;

          // -------------------------------------------------------------------
          // Standby and wake
          // -------------------------------------------------------------------

          PUMP_OFF:
            if (timer == 5'(STEP_CYCLES - 1)) begin
              controls.hold <= 1'b1;
              timer         <= '0;
              state         <= HOLD_C1;
            end

          HOLD_C1:
            if (timer == 5'(STEP_CYCLES - 1)) begin
              controls <= ASLEEP;
              asleep   <= 1'b1;
              state    <= STANDBY;
            end

          // The wake pin already forces these enables, so the registers take
          // them over before the force is dropped.
          STANDBY:
            if (!standby) begin
              controls         <= WAKE_RUN;
              controls.ring_en <= codes_valid;
              timer            <= '0;
              state            <= WAKE;
            end

          WAKE: begin
            asleep <= 1'b0;
            if (!codes_valid)
              state <= CAL_START;
            else begin
              relocking <= 1'b1;
              if (timer == 5'(WAKE_CYCLES - 1)) begin
                controls <= WAKE_HOLD;
                timer    <= '0;
                state    <= WAKE_ALIGN;
              end
            end
          end

          WAKE_ALIGN:
            if (timer == 5'(STEP_CYCLES - 1)) begin
              controls       <= RUN_CHECK;
              window_start   <= 1'b1;
              detector_clear <= 1'b1;
              check_begin    <= 1'b1;
              checking       <= 1'b1;
              windows        <= '0;
              state          <= LOCKING;
            end

          REF_LOST:
            if (!alarm) begin
              alarm_ack <= 1'b0;
              state     <= CAL_START;
            end

          default:
            state <= BOOT;
        endcase
    end

endmodule
