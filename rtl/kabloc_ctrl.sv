// =============================================================================
// kabloc_ctrl.sv : start-up, calibration and standby logic of KABLOC
// =============================================================================

module kabloc_ctrl (
  input  logic       ref_clk, rst_n, standby,
  input  logic       fb_clk,
  input  logic       chk_clk,
  output logic [4:0] band,
  output logic [7:0] trim,
  output logic [3:0] icp,
  output logic       ring_en, ilfd_en, pump_en, div2_sel, div2_en,
  output logic       div_run, chk_run, hold, preset,
  output logic       lock, lol, cal_fault, codes_valid
);

  localparam int WIDTH = 10;

  logic ref_rst_n;
  logic standby_sync, alarm, alarm_sync;
  logic [2:0] ref_phase;

  // ---------------------------------------------------------------------------
  // Reference domain inputs
  // ---------------------------------------------------------------------------

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .out_n(ref_rst_n));

  sync_bit standby_in (.clk(ref_clk), .rst_n(ref_rst_n), .in(standby), .out(standby_sync));
  sync_bit alarm_in   (.clk(ref_clk), .rst_n(ref_rst_n), .in(alarm),   .out(alarm_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      ref_phase <= '0;
    else
      ref_phase <= ref_phase + 1'b1;

  // ---------------------------------------------------------------------------
  // Counters of both paths
  // ---------------------------------------------------------------------------

  logic             request_fb, request_chk, answer_fb, answer_chk;
  logic [WIDTH-1:0] snapshot_fb, snapshot_chk;

  fb_counter #(.WIDTH(WIDTH)) fb_count_path (
    .count_clk(fb_clk), .rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .request(request_fb), .answer(answer_fb), .snapshot(snapshot_fb));

  fb_counter #(.WIDTH(WIDTH)) chk_count_path (
    .count_clk(chk_clk), .rst_n(rst_n), .ref_clk(ref_clk), .ref_rst_n(ref_rst_n),
    .request(request_chk), .answer(answer_chk), .snapshot(snapshot_chk));

  // ---------------------------------------------------------------------------
  // Windows, search and detectors
  // ---------------------------------------------------------------------------

  logic             window_enable, window_continuous, window_done;
  logic             sequence_window_start, search_window_start;
  logic [2:0]       search_window_shift;
  logic [WIDTH-1:0] fb_count, chk_count;
  logic             fb_ok, chk_ok;
  logic             seq_chk_run;

  count_window #(.WIDTH(WIDTH)) windows (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .enable(window_enable),
    .start(sequence_window_start || search_window_start),
    .continuous(window_continuous),
    .shift(window_continuous ? 3'd7 : search_window_shift),
    .use_check(seq_chk_run),
    .request_fb(request_fb), .request_chk(request_chk),
    .answer_fb(answer_fb), .answer_chk(answer_chk),
    .snapshot_fb(snapshot_fb), .snapshot_chk(snapshot_chk),
    .done(window_done), .fb_count(fb_count), .chk_count(chk_count),
    .fb_ok(fb_ok), .chk_ok(chk_ok));

  logic             search_enable, search_start, search_falling, search_coarse, search_done;
  logic [7:0]       search_base, search_limit, search_code, search_best_code;
  logic [2:0]       search_top_bit;
  logic [8:0]       search_target;
  logic [WIDTH-1:0] search_best_count;

  code_search #(.WIDTH(WIDTH)) search (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .enable(search_enable), .start(search_start),
    .base(search_base), .top_bit(search_top_bit), .limit(search_limit),
    .target(search_target), .falling(search_falling), .coarse(search_coarse),
    .window_start(search_window_start), .window_shift(search_window_shift),
    .window_done(window_done), .window_count(fb_count), .window_ok(fb_ok),
    .code(search_code), .done(search_done),
    .best_code(search_best_code), .best_count(search_best_count));

  logic detector_clear, settled, slip;

  lock_detector #(.WIDTH(WIDTH)) detector (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .clear(detector_clear),
    .window_done(window_done), .fb_count(fb_count), .fb_ok(fb_ok),
    .settled(settled), .slip(slip));

  logic check_begin, check_end, check_pass, check_miss;

  ilfd_check #(.WIDTH(WIDTH)) check (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .begin_check(check_begin), .end_check(check_end),
    .window_done(window_done),
    .fb_count(fb_count), .fb_ok(fb_ok), .chk_count(chk_count), .chk_ok(chk_ok),
    .pass(check_pass), .miss(check_miss));

  // ---------------------------------------------------------------------------
  // Codes
  // ---------------------------------------------------------------------------

  logic band_load, trim_load, valid_set, valid_clear;

  code_registers codes (
    .ref_clk(ref_clk), .rst_n(ref_rst_n),
    .band_load(band_load), .trim_load(trim_load), .code(search_code),
    .valid_set(valid_set), .valid_clear(valid_clear),
    .band(band), .trim(trim), .codes_valid(codes_valid));

  pump_table pump_codes (.band(band), .icp(icp));

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic seq_ring_en, seq_ilfd_en, seq_pump_en, seq_div_run, seq_hold, seq_preset;
  logic seq_lock, seq_lol, seq_cal_fault;
  logic locked_once, asleep, relocking, alarm_ack;

  sequencer #(.WIDTH(WIDTH)) control (
    .ref_clk(ref_clk), .rst_n(ref_rst_n), .standby(standby_sync), .alarm(alarm_sync),
    .ring_en(seq_ring_en), .ilfd_en(seq_ilfd_en), .pump_en(seq_pump_en),
    .div2_sel(div2_sel), .div2_en(div2_en), .div_run(seq_div_run), .chk_run(seq_chk_run),
    .hold(seq_hold), .preset(seq_preset),
    .lock(seq_lock), .lol(seq_lol), .cal_fault(seq_cal_fault),
    .locked_once(locked_once), .asleep(asleep), .relocking(relocking), .alarm_ack(alarm_ack),
    .codes_valid(codes_valid), .band_load(band_load), .trim_load(trim_load),
    .valid_set(valid_set), .valid_clear(valid_clear),
    .search_enable(search_enable), .search_start(search_start),
    .search_base(search_base), .search_top_bit(search_top_bit), .search_limit(search_limit),
    .search_target(search_target), .search_falling(search_falling),
    .search_coarse(search_coarse), .search_done(search_done),
    .search_best_code(search_best_code), .search_best_count(search_best_count),
    .window_enable(window_enable), .window_start(sequence_window_start),
    .window_continuous(window_continuous), .window_done(window_done),
    .detector_clear(detector_clear), .settled(settled), .slip(slip),
    .check_begin(check_begin), .check_end(check_end),
    .check_pass(check_pass), .check_miss(check_miss));

  // ---------------------------------------------------------------------------
  // Reference monitor on fb_clk
  // ---------------------------------------------------------------------------

  logic waking;

  // The wake pin starts the ring path directly, because without a reference
  // the sequencer cannot leave standby and the monitor needs fb_clk.
  assign waking = (!standby && asleep) || relocking;

  ref_monitor monitor (
    .fb_clk(fb_clk), .rst_n(rst_n), .ref_phase(ref_phase[2]),
    .alarm_ack(alarm_ack), .waking(waking), .locked(seq_lock), .alarm(alarm));

  // ---------------------------------------------------------------------------
  // Outputs forced by the monitor and by the wake pin
  // ---------------------------------------------------------------------------

  logic wake_pin;

  assign wake_pin  = !standby && asleep;

  assign ring_en   = seq_ring_en || (wake_pin && codes_valid);
  assign ilfd_en   = seq_ilfd_en || wake_pin;
  assign div_run   = seq_div_run || wake_pin;
  assign chk_run   = seq_chk_run;
  assign hold      = seq_hold && !wake_pin;

  assign pump_en   = seq_pump_en && !alarm;
  assign preset    = seq_preset || alarm;
  assign lock      = seq_lock && !alarm;
  assign lol       = seq_lol || (alarm && locked_once);
  assign cal_fault = seq_cal_fault || (alarm && !locked_once);

endmodule
