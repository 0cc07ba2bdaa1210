// =============================================================================
// kabloc_analog.sv : real-number model of the KABLOC analog core
// =============================================================================

`timescale 1ps/1fs

module kabloc_analog #(
  parameter int TRIM_BITS = 8
) (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [TRIM_BITS-1:0] trim,
  input  logic [3:0] icp,
  input  logic       ring_en, ilfd_en, pump_en, div2_sel, div2_en,
  input  logic       div_run, chk_run, hold, preset,
  output logic       fb_clk, chk_clk
);

  // ---------------------------------------------------------------------------
  // Parameters from the file named by +params
  // ---------------------------------------------------------------------------

  localparam int MAX_POINTS = 256;

  real vdd, ring_floor_hz, ilfd_track, ilfd_range, ilfd_shift;
  real pump_up_unit_a, pump_dn_unit_a, pump_leak_a, pfd_reset_s;
  real r1_ohm, c1_f, c2_f, preset_v, droop_v_per_s, fb_delay_s, chk_delay_s;
  real ring_vctrl [0:2];
  real ring_hz    [0:31][0:2];
  real ilfd_code  [0:MAX_POINTS-1];
  real ilfd_free  [0:MAX_POINTS-1];
  int  ilfd_points, ilfd_chain_code;

  bit  seen_scalar [0:17];
  bit  seen_vctrl  [0:2];
  bit  seen_ring   [0:31][0:2];
  bit  seen_code   [0:MAX_POINTS-1];
  bit  seen_free   [0:MAX_POINTS-1];

  // ILFD frequency factor, set by a testbench to push the divider off its trim. A nonzero
  // ilfd_push moves the centre to that many half ranges from half the running ring, above
  // it when positive and below it when negative.
  real ilfd_factor = 1.0;
  real ilfd_push = 0.0;

  // A nonzero ilfd_held_push holds the centre at that many half ranges from half the ring
  // whatever the ring does, as a divider that tracks the ring exactly, so that a beat just
  // past a lock edge stays as slow as it was set. Stopping the ring releases it.
  real ilfd_held_push = 0.0;

  // Leakage into the filter node beside the pump's own (A), set by a testbench to place the
  // loop's static phase offset. It stands for a leaking C1 switch or pump source, which the
  // loop cancels with a net pump pulse each reference cycle.
  real offset_leak_a = 0.0;

  // Temperature moved from the calibration's, set by a testbench while the ring is stopped:
  // f_ring = ring_factor * table(band, vctrl), floor included, and
  // f_free = ilfd_factor * stair(trim) * exp(ilfd_track * (vctrl - vdd/2)).
  real ring_factor = 1.0;

  localparam int SCALARS = 18;
  string scalar_key [0:SCALARS-1];
  real scalar_value [0:SCALARS-1];

  // First three words of a line
  string tokens [0:2];
  int    token_count;

  // Characters are read as bytes, because Icarus spends far longer on a one-character
  // substring than on the byte, and every run reads the whole file.
  function automatic void split_line(string line);
    byte c;
    int  first;
    token_count = 0;
    tokens[0] = "";
    tokens[1] = "";
    tokens[2] = "";
    first = 0;
    for (int i = 0; i <= line.len(); i++) begin
      c = (i < line.len()) ? line[i] : " ";
      if (c == " " || c == "\011" || c == "\n" || c == "\015") begin
        if (i > first && token_count < 3) begin
          tokens[token_count] = line.substr(first, i - 1);
          token_count++;
        end
        first = i + 1;
      end
    end
  endfunction

  function automatic bit is_number(string text);
    byte c;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!((c >= "0" && c <= "9") || c == "+" || c == "-" || c == "." || c == "e" || c == "E"))
        return 0;
    end
    return text.len() > 0;
  endfunction

  // Decimal digits of text[first..last], -1 when any is not a digit
  function automatic int whole_number(string text, int first, int last);
    byte digit;
    int  number;
    number = 0;
    for (int i = first; i <= last; i++) begin
      digit = text[i];
      if (digit < "0" || digit > "9")
        return -1;
      number = number * 10 + (digit - "0");
    end
    return number;
  endfunction

  function automatic void set_key(string key, real value, string line);
    int index, point;
    bit found;
    found = 0;
    for (int i = 0; i < SCALARS; i++)
      if (key == scalar_key[i]) begin
        scalar_value[i] = value;
        seen_scalar[i] = 1;
        found = 1;
      end
    if (found)
      return;
    // indexed keys: ring_vctrl_vK, ring_hz_bBB_vK, ilfd_code_iI, ilfd_free_hz_iI
    if (key.len() == 13 && key.substr(0, 11) == "ring_vctrl_v") begin
      point = whole_number(key, 12, 12);
      if (point >= 0 && point <= 2) begin
        ring_vctrl[point] = value;
        seen_vctrl[point] = 1;
        return;
      end
    end
    if (key.len() == 14 && key.substr(0, 8) == "ring_hz_b" && key.substr(11, 12) == "_v") begin
      index = whole_number(key, 9, 10);
      point = whole_number(key, 13, 13);
      if (index >= 0 && index <= 31 && point >= 0 && point <= 2) begin
        ring_hz[index][point] = value;
        seen_ring[index][point] = 1;
        return;
      end
    end
    if (key.len() > 11 && key.substr(0, 10) == "ilfd_code_i") begin
      index = whole_number(key, 11, key.len() - 1);
      if (index >= 0 && index < MAX_POINTS) begin
        ilfd_code[index] = value;
        seen_code[index] = 1;
        return;
      end
    end
    if (key.len() > 14 && key.substr(0, 13) == "ilfd_free_hz_i") begin
      index = whole_number(key, 14, key.len() - 1);
      if (index >= 0 && index < MAX_POINTS) begin
        ilfd_free[index] = value;
        seen_free[index] = 1;
        return;
      end
    end
    $fatal(1, "params: unknown key in line '%s'", line);
  endfunction

  task automatic read_params();
    string path, line, key, number, rest;
    real value;
    int fd;

    scalar_key = '{
      "vdd", "ring_floor_hz", "ilfd_points", "ilfd_track", "ilfd_range", "ilfd_shift",
      "ilfd_chain_code", "pump_up_unit_a", "pump_dn_unit_a", "pump_leak_a", "pfd_reset_s",
      "r1_ohm", "c1_f", "c2_f", "preset_v", "droop_v_per_s", "fb_delay_s", "chk_delay_s"};
    if (!$value$plusargs("params=%s", path))
      $fatal(1, "params: no +params=FILE");
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "params: cannot open %s", path);
    while (!$feof(fd)) begin
      line = "";
      if ($fgets(line, fd) == 0)
        break;
      split_line(line);
      key = tokens[0];
      number = tokens[1];
      rest = tokens[2];
      if (token_count == 0 || key.substr(0, 0) == "#")
        continue;
      if (token_count < 2 || !is_number(number) || $sscanf(number, "%g", value) != 1)
        $fatal(1, "params: no number in line '%s'", line);
      if (token_count == 3 && rest.substr(0, 0) != "#")
        $fatal(1, "params: trailing text in line '%s'", line);
      set_key(key, value, line);
    end
    $fclose(fd);

    // every key present
    for (int i = 0; i < SCALARS; i++)
      if (!seen_scalar[i])
        $fatal(1, "params: %s missing from %s", scalar_key[i], path);
    vdd             = scalar_value[0];
    ring_floor_hz   = scalar_value[1];
    ilfd_points     = int'(scalar_value[2]);
    ilfd_track      = scalar_value[3];
    ilfd_range      = scalar_value[4];
    ilfd_shift      = scalar_value[5];
    ilfd_chain_code = int'(scalar_value[6]);
    pump_up_unit_a  = scalar_value[7];
    pump_dn_unit_a  = scalar_value[8];
    pump_leak_a     = scalar_value[9];
    pfd_reset_s     = scalar_value[10];
    r1_ohm          = scalar_value[11];
    c1_f            = scalar_value[12];
    c2_f            = scalar_value[13];
    preset_v        = scalar_value[14];
    droop_v_per_s   = scalar_value[15];
    fb_delay_s      = scalar_value[16];
    chk_delay_s     = scalar_value[17];
    if (ilfd_points != scalar_value[2])
      $fatal(1, "params: ilfd_points = %g is not a whole number", scalar_value[2]);
    if (ilfd_chain_code != scalar_value[6])
      $fatal(1, "params: ilfd_chain_code = %g is not a whole number", scalar_value[6]);
    for (int k = 0; k < 3; k++) begin
      if (!seen_vctrl[k])
        $fatal(1, "params: ring_vctrl_v%0d missing", k);
      for (int b = 0; b < 32; b++)
        if (!seen_ring[b][k])
          $fatal(1, "params: ring_hz_b%02d_v%0d missing", b, k);
    end
    if (ilfd_points < 2 || ilfd_points > MAX_POINTS)
      $fatal(1, "params: ilfd_points = %0d", ilfd_points);
    for (int i = 0; i < MAX_POINTS; i++)
      if ((i < ilfd_points) != seen_code[i] || (i < ilfd_points) != seen_free[i])
        $fatal(1, "params: ILFD staircase point %0d missing or beyond ilfd_points", i);
  endtask

  // ---------------------------------------------------------------------------
  // Parameter checks
  // ---------------------------------------------------------------------------

  task automatic check_params();
    assert (vdd > 0.3 && vdd < 1.5) else $fatal(1, "params: vdd = %g", vdd);
    assert (ring_vctrl[0] > 0 && ring_vctrl[1] > ring_vctrl[0] && ring_vctrl[2] > ring_vctrl[1]
            && ring_vctrl[2] < vdd)
      else $fatal(1, "params: ring control points not ascending inside 0..vdd");
    for (int b = 0; b < 32; b++)
      for (int k = 0; k < 3; k++) begin
        assert (ring_hz[b][k] > 1e8 && ring_hz[b][k] < 1e11)
          else $fatal(1, "params: ring_hz_b%02d_v%0d = %g", b, k, ring_hz[b][k]);
        if (k > 0)
          assert (ring_hz[b][k] > ring_hz[b][k-1])
            else $fatal(1, "params: band %0d frequency falls with vctrl", b);
      end
    assert (ring_floor_hz > 0 && ring_floor_hz < ring_hz[31][0])
      else $fatal(1, "params: ring_floor_hz = %g", ring_floor_hz);
    for (int i = 0; i < ilfd_points; i++) begin
      assert (ilfd_free[i] > 1e8 && ilfd_free[i] < 1e11)
        else $fatal(1, "params: ilfd_free_hz_i%02d = %g", i, ilfd_free[i]);
      if (i > 0)
        assert (ilfd_code[i] > ilfd_code[i-1] && ilfd_free[i] > ilfd_free[i-1])
          else $fatal(1, "params: ILFD staircase not ascending at point %0d", i);
    end
    assert (ilfd_code[0] >= 0 && ilfd_code[ilfd_points-1] <= (1 << TRIM_BITS) - 1)
      else $fatal(1, "params: ILFD codes outside 0..%0d", (1 << TRIM_BITS) - 1);
    assert (ilfd_range > 0 && ilfd_range < 1)  else $fatal(1, "params: ilfd_range = %g", ilfd_range);
    assert (ilfd_shift > -0.5 && ilfd_shift < 0.5) else $fatal(1, "params: ilfd_shift = %g", ilfd_shift);
    assert (ilfd_track >= 0 && ilfd_track < 20) else $fatal(1, "params: ilfd_track = %g", ilfd_track);
    assert (ilfd_chain_code >= 0 && ilfd_chain_code <= (1 << TRIM_BITS))
      else $fatal(1, "params: ilfd_chain_code = %0d outside 0..%0d", ilfd_chain_code, 1 << TRIM_BITS);
    assert (pump_up_unit_a > 0 && pump_up_unit_a < 1e-3)
      else $fatal(1, "params: pump_up_unit_a = %g", pump_up_unit_a);
    assert (pump_dn_unit_a > 0 && pump_dn_unit_a < 1e-3)
      else $fatal(1, "params: pump_dn_unit_a = %g", pump_dn_unit_a);
    assert (pump_leak_a > -1e-5 && pump_leak_a < 1e-5)
      else $fatal(1, "params: pump_leak_a = %g", pump_leak_a);
    assert (pfd_reset_s > 0 && pfd_reset_s < 1e-9) else $fatal(1, "params: pfd_reset_s = %g", pfd_reset_s);
    assert (r1_ohm > 0 && c1_f > 0 && c2_f > 0) else $fatal(1, "params: filter values not positive");
    assert (preset_v > 0 && preset_v < vdd) else $fatal(1, "params: preset_v = %g", preset_v);
    assert (droop_v_per_s > -1e5 && droop_v_per_s < 1e5)
      else $fatal(1, "params: droop_v_per_s = %g", droop_v_per_s);
    assert (fb_delay_s >= 0 && fb_delay_s < 1e-9) else $fatal(1, "params: fb_delay_s = %g", fb_delay_s);
    assert (chk_delay_s >= 0 && chk_delay_s < 1e-9) else $fatal(1, "params: chk_delay_s = %g", chk_delay_s);
  endtask

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  // Inputs as last applied to the integration
  logic [4:0] r_band;
  logic [TRIM_BITS-1:0] r_trim;
  logic [3:0] r_icp;
  logic       r_ring_en, r_ilfd_en, r_pump_en, r_div2_sel, r_div2_en, r_hold, r_preset;

  real v_c1, vctrl;     // V
  real ring_cycles;     // ring phase in cycles
  real sel_cycles;      // edges at the divide-by-8 input
  real chk_cycles;      // edges at the check divide-by-8 input
  logic up, dn;
  bit  pfd_reset_pending;
  bit  ready = 0;

  // Observation
  bit  ilfd_locked;

  // Reals of the integration. They are words of one array, because Icarus reads an array
  // word about three times faster than a real variable, which it reads through its VPI
  // handle. The constants are copies of the parameters, made once after the checks, and
  // the state of the integration is copied to its named variables as each advance ends.
  localparam int VDD = 0, TRACK = 1, RANGE = 2, SHIFT = 3, UP_UNIT = 4, DN_UNIT = 5,
                 PUMP_LEAK = 6, R1 = 7, C1 = 8, C2 = 9, PRESET = 10, DROOP = 11;
  localparam int SLOPE_LOW = 12, SLOPE_HIGH = 13, FLOOR = 14, TRIM_HZ = 15;
  localparam int RING = 16, CHK = 17, ILFD = 18, SEL = 19;
  localparam int F = 20, CENTRE = 21, HALF_RANGE = 22, OFFSET = 23;
  localparam int H = 24, CURRENT = 25, TAU = 26, DIFF = 27, AIM = 28, CHARGE = 29, DECAY = 30,
                 DIFF_MID = 31, END_C1 = 32, END_C2 = 33, MID_C2 = 34;
  localparam int TOP = 35, BOTTOM = 36, LEAK = 37, SETTLED = 38;
  localparam int RING_A = 39, SEL_A = 40, CHK_A = 41, RING_M = 42, SEL_M = 43, CHK_M = 44;
  localparam int T_LAST = 45, VCTRL = 46, VC1 = 47, RING_CYC = 48, SEL_CYC = 49, CHK_CYC = 50;
  localparam int V0 = 51, V1 = 52, B0 = 53, B1 = 54, RING_FACTOR = 55, HELD_PUSH = 56,
                 OFFSET_LEAK = 57, NOW = 58, FB_TARGET = 59, CHK_TARGET = 60;
  localparam int WORDS = 61;
  real r [0:WORDS-1];

  task cache_params();
    r[VDD]       = vdd;
    r[TRACK]     = ilfd_track;
    r[RANGE]     = ilfd_range;
    r[SHIFT]     = ilfd_shift;
    r[UP_UNIT]   = pump_up_unit_a;
    r[DN_UNIT]   = pump_dn_unit_a;
    r[PUMP_LEAK] = pump_leak_a;
    r[R1]        = r1_ohm;
    r[C1]        = c1_f;
    r[C2]        = c2_f;
    r[PRESET]    = preset_v;
    r[DROOP]     = droop_v_per_s;
  endtask

  // Output edges waiting for their path delay
  bit  fb_pending, chk_pending;
  real fb_rise_ps, fb_fall_ps, chk_rise_ps, chk_fall_ps;
  int  fb_gen, chk_gen;
  int  kick;
  int  late_edges;

  // ---------------------------------------------------------------------------
  // Ring: 3-point table per band, floor below
  // ---------------------------------------------------------------------------

  // Applied band, cached
  real band_hz [0:2];

  task cache_band();
    band_hz[0] = ring_hz[r_band][0];
    band_hz[1] = ring_hz[r_band][1];
    band_hz[2] = ring_hz[r_band][2];
    r[SLOPE_LOW] = (band_hz[1] - band_hz[0]) / (ring_vctrl[1] - ring_vctrl[0]);
    r[SLOPE_HIGH] = (band_hz[2] - band_hz[1]) / (ring_vctrl[2] - ring_vctrl[1]);
    r[FLOOR] = ring_floor_hz * band_hz[0] / ring_hz[31][0];
    r[V0] = ring_vctrl[0];
    r[V1] = ring_vctrl[1];
    r[B0] = band_hz[0];
    r[B1] = band_hz[1];
  endtask

  // ---------------------------------------------------------------------------
  // ILFD: trim staircase, tracking, locking range and pulling
  // ---------------------------------------------------------------------------

  // Log interpolation between the sparse points
  function real staircase_hz(real code);
    int i;
    real fraction;
    i = 0;
    while (i < ilfd_points - 2 && code > ilfd_code[i+1])
      i++;
    fraction = (code - ilfd_code[i]) / (ilfd_code[i+1] - ilfd_code[i]);
    return ilfd_free[i] * $exp(fraction * $ln(ilfd_free[i+1] / ilfd_free[i]));
  endfunction

  // Free-running frequency at vdd/2 for the applied trim, cached
  real trim_factor;
  logic [TRIM_BITS-1:0] trim_code;

  task cache_trim();
    if (trim_code !== r_trim || trim_factor != ilfd_factor) begin
      trim_code = r_trim;
      trim_factor = ilfd_factor;
      r[TRIM_HZ] = staircase_hz(r_trim) * ilfd_factor;
    end
  endtask

  function real ilfd_free_hz(real v);
    return r[TRIM_HZ] * $exp(ilfd_track * (v - vdd / 2.0));
  endfunction

  // ---------------------------------------------------------------------------
  // Divider inputs at one control voltage
  // ---------------------------------------------------------------------------

  real rate_ring, rate_ilfd, rate_sel, rate_chk;
  bit  in_range;

  // Below ilfd_chain_code the converter does not switch on the free-running ILFD's swing,
  // so with the ring stopped the divide-by-8 gets no clock on the ILFD path.
  bit  chain_stalled;

  // One task without calls, because Icarus spends more on a call than on its arithmetic.
  // Ring from its band's table with the floor below. ILFD after Adler: inside its range
  // the output is half the ring, outside it runs at its own pulled beat.
  task rates(input real v);
    if (!r_ring_en)
      r[RING] = 0.0;
    else begin
      if (v <= r[V1])
        r[F] = r[B0] + r[SLOPE_LOW] * (v - r[V0]);
      else
        r[F] = r[B1] + r[SLOPE_HIGH] * (v - r[V1]);
      r[RING] = r[RING_FACTOR] * ((r[F] > r[FLOOR]) ? r[F] : r[FLOOR]);
    end
    r[CHK] = r_div2_en ? r[RING] / 2.0 : 0.0;

    in_range = 0;
    if (!r_ilfd_en)
      r[ILFD] = 0.0;
    else begin
      r[CENTRE] = r[TRIM_HZ] * $exp(r[TRACK] * (v - r[VDD] / 2.0));
      if (r[RING] <= 0.0)
        r[ILFD] = r[CENTRE];
      else begin
        if (r[HELD_PUSH] != 0.0)
          r[CENTRE] = r[RING] / 2.0 / (1.0 - r[HELD_PUSH] * r[RANGE] / 2.0);
        else
          r[CENTRE] = r[CENTRE] * (1.0 + r[SHIFT]);
        r[HALF_RANGE] = r[RANGE] / 2.0 * r[CENTRE];
        r[OFFSET] = r[CENTRE] - r[RING] / 2.0;
        if (r[OFFSET] <= r[HALF_RANGE] && r[OFFSET] >= -r[HALF_RANGE]) begin
          in_range = 1;
          r[ILFD] = r[RING] / 2.0;
        end else if (r[OFFSET] > 0)
          r[ILFD] = r[RING] / 2.0 + $sqrt(r[OFFSET] * r[OFFSET] - r[HALF_RANGE] * r[HALF_RANGE]);
        else
          r[ILFD] = r[RING] / 2.0 - $sqrt(r[OFFSET] * r[OFFSET] - r[HALF_RANGE] * r[HALF_RANGE]);
      end
    end
    r[SEL] = r_div2_sel ? r[CHK] : (chain_stalled ? 0.0 : r[ILFD]);

    rate_ring = r[RING];
    rate_chk = r[CHK];
    rate_ilfd = r[ILFD];
    rate_sel = r[SEL];
  endtask

  // ---------------------------------------------------------------------------
  // Pump with its compliance, and the filter
  // ---------------------------------------------------------------------------

  localparam real HEADROOM = 0.15;

  function real clip(real x);
    return (x < 0.0) ? 0.0 : ((x > 1.0) ? 1.0 : x);
  endfunction

  // Extra leakage that holds fb_clk offset_s after ref_clk (before it when negative) in
  // lock: the leakage's charge over a reference period equals the net charge of the pump's
  // two pulses, the longer one lasting the offset plus the PFD's reset delay.
  function real leak_for_offset(real offset_s, real period_s);
    real up_a, dn_a, net_a;
    up_a = r_icp * pump_up_unit_a * clip((vdd - vctrl) / HEADROOM);
    dn_a = r_icp * pump_dn_unit_a * clip(vctrl / HEADROOM);
    if (offset_s >= 0.0)
      net_a = (dn_a * pfd_reset_s - up_a * (offset_s + pfd_reset_s)) / period_s;
    else
      net_a = (dn_a * (pfd_reset_s - offset_s) - up_a * pfd_reset_s) / period_s;
    return net_a - pump_leak_a;
  endfunction

  // Exact step of the filter from V(C1) and vctrl over r[H] under a constant r[CURRENT], with
  // vctrl at its midpoint for the phase integration
  task filter_step();
    if (r_preset) begin
      r[END_C2] = r[PRESET];
      r[MID_C2] = r[PRESET];
      if (r_hold)
        r[END_C1] = r[VC1] + r[DROOP] * r[H];
      else
        r[END_C1] = r[PRESET] + (r[VC1] - r[PRESET]) * $exp(-r[H] / (r[R1] * r[C1]));
    end else if (r_hold) begin
      // C1 isolated, the switch side buffered from V(C1)
      r[DIFF] = r[VCTRL] - r[VC1];
      r[AIM] = r[R1] * (r[CURRENT] - r[C2] * r[DROOP]);
      r[DECAY] = $exp(-r[H] / (2.0 * r[R1] * r[C2]));
      r[DIFF_MID] = r[AIM] + (r[DIFF] - r[AIM]) * r[DECAY];
      r[DIFF] = r[AIM] + (r[DIFF] - r[AIM]) * r[DECAY] * r[DECAY];
      r[MID_C2] = r[VC1] + r[DROOP] * r[H] / 2.0 + r[DIFF_MID];
      r[END_C1] = r[VC1] + r[DROOP] * r[H];
      r[END_C2] = r[END_C1] + r[DIFF];
    end else begin
      r[TAU] = r[R1] * r[C1] * r[C2] / (r[C1] + r[C2]);
      r[CHARGE] = r[C1] * r[VC1] + r[C2] * r[VCTRL];
      r[DIFF] = r[VCTRL] - r[VC1];
      r[AIM] = r[CURRENT] * r[TAU] / r[C2];
      r[DECAY] = $exp(-r[H] / (2.0 * r[TAU]));
      r[DIFF_MID] = r[AIM] + (r[DIFF] - r[AIM]) * r[DECAY];
      r[DIFF] = r[AIM] + (r[DIFF] - r[AIM]) * r[DECAY] * r[DECAY];
      r[MID_C2] = (r[CHARGE] + r[CURRENT] * r[H] / 2.0 + r[C1] * r[DIFF_MID]) / (r[C1] + r[C2]);
      r[END_C2] = (r[CHARGE] + r[CURRENT] * r[H] + r[C1] * r[DIFF]) / (r[C1] + r[C2]);
      r[END_C1] = r[END_C2] - r[DIFF];
    end
  endtask

  // ---------------------------------------------------------------------------
  // Integration from the last step to now, Simpson on the phases
  // ---------------------------------------------------------------------------

  localparam real SUBSTEP_S = 1e-9;

  // The time is read here and not passed in, and the trim's cache is checked before its call,
  // because Icarus spends more on a call than on its arithmetic.
  task advance();
    bit  moving;
    r[NOW] = $realtime;
    r[NOW] = r[NOW] * 1e-12;
    if (r[NOW] <= r[T_LAST])
      return;
    r[RING_FACTOR] = ring_factor;
    r[HELD_PUSH] = ilfd_held_push;
    r[OFFSET_LEAK] = offset_leak_a;
    if (ilfd_push != 0.0 && rate_ring > 0.0) begin
      ilfd_factor = pushed_factor(rate_ring, ilfd_push);
      ilfd_push = 0.0;
    end
    if (trim_code !== r_trim || trim_factor != ilfd_factor)
      cache_trim();
    while (r[NOW] > r[T_LAST]) begin
      // pump current, with its headroom near each rail
      r[TOP] = (r[VDD] - r[VCTRL]) / HEADROOM;
      r[TOP] = (r[TOP] < 0.0) ? 0.0 : ((r[TOP] > 1.0) ? 1.0 : r[TOP]);
      r[BOTTOM] = r[VCTRL] / HEADROOM;
      r[BOTTOM] = (r[BOTTOM] < 0.0) ? 0.0 : ((r[BOTTOM] > 1.0) ? 1.0 : r[BOTTOM]);
      r[LEAK] = r[PUMP_LEAK] + r[OFFSET_LEAK];
      r[CURRENT] = r[LEAK] * ((r[LEAK] > 0) ? r[TOP] : r[BOTTOM]);
      if (r_pump_en) begin
        if (up)
          r[CURRENT] += r_icp * r[UP_UNIT] * r[TOP];
        if (dn)
          r[CURRENT] -= r_icp * r[DN_UNIT] * r[BOTTOM];
      end

      r[SETTLED] = r_hold ? r[R1] * r[CURRENT] : r[CURRENT] * r[R1] * r[C1] / (r[C1] + r[C2]);
      moving = !r_preset && ((r[CURRENT] > 1e-9 || r[CURRENT] < -1e-9)
                             || r[VCTRL] - r[VC1] - r[SETTLED] > 1e-6
                             || r[VCTRL] - r[VC1] - r[SETTLED] < -1e-6);
      r[H] = r[NOW] - r[T_LAST];
      if (moving && r[H] > SUBSTEP_S)
        r[H] = SUBSTEP_S;
      r[RING_A] = r[RING];
      r[SEL_A] = r[SEL];
      r[CHK_A] = r[CHK];

      // The step holds the pump current of its start, while the pump's headroom shrinks near
      // a rail. A moving step that would carry vctrl past the rail is halved until it does not.
      filter_step();
      for (int tries = 0; moving && tries < 30 && (r[END_C2] > r[VDD] || r[END_C2] < 0.0);
           tries++) begin
        r[H] = r[H] / 2.0;
        filter_step();
      end

      // rates at the midpoint for Simpson, then at the end
      if (moving) begin
        rates(r[MID_C2]);
        r[RING_M] = r[RING];
        r[SEL_M] = r[SEL];
        r[CHK_M] = r[CHK];
      end
      rates(r[END_C2]);
      r[VC1] = r[END_C1];
      r[VCTRL] = r[END_C2];

      if (moving) begin
        r[RING_CYC] += r[H] / 6.0 * (r[RING_A] + 4.0 * r[RING_M] + r[RING]);
        r[SEL_CYC] += r[H] / 6.0 * (r[SEL_A] + 4.0 * r[SEL_M] + r[SEL]);
        r[CHK_CYC] += r[H] / 6.0 * (r[CHK_A] + 4.0 * r[CHK_M] + r[CHK]);
      end else begin
        // vctrl still apart from its settled offset by under 1 uV
        r[RING_CYC] += r[H] * r[RING_A];
        r[SEL_CYC] += r[H] * r[SEL_A];
        r[CHK_CYC] += r[H] * r[CHK_A];
      end
      r[T_LAST] += r[H];
    end
    vctrl = r[VCTRL];
    v_c1 = r[VC1];
    ring_cycles = r[RING_CYC];
    sel_cycles = r[SEL_CYC];
    chk_cycles = r[CHK_CYC];
    ilfd_locked = in_range;

    assert (r[VCTRL] >= 0.0 && r[VCTRL] <= vdd && r[VC1] >= -0.05 && r[VC1] <= vdd + 0.05)
      else $fatal(1, "model: vctrl %g V or V(C1) %g V outside the supply at %0.1f ps",
                  r[VCTRL], r[VC1], $realtime);
  endtask

  // Knobs that a testbench sets, copied to the integration's words
  task take_knobs();
    r[RING_FACTOR] = ring_factor;
    r[HELD_PUSH] = ilfd_held_push;
    r[OFFSET_LEAK] = offset_leak_a;
  endtask

  // Ring of the applied band at vctrl v, before the temperature factor and the enable
  function real band_rate_hz(real v);
    real f;
    if (v <= ring_vctrl[1])
      f = band_hz[0] + r[SLOPE_LOW] * (v - ring_vctrl[0]);
    else
      f = band_hz[1] + r[SLOPE_HIGH] * (v - ring_vctrl[1]);
    return (f > r[FLOOR]) ? f : r[FLOOR];
  endfunction

  // Ring factor and held ILFD push moved while the loop runs, from the present time on
  task automatic retune(input real ring, input real push);
    advance();
    ring_factor = ring;
    ilfd_held_push = push;
    take_knobs();
    rates(vctrl);
    ilfd_locked = in_range;
    kick++;
  endtask

  // The held push ends with the ring, and the free-running rate carries on from it
  task release_push();
    real ring;
    if (ilfd_held_push != 0.0) begin
      ring = ring_factor * band_rate_hz(vctrl);
      ilfd_factor = pushed_factor(ring, ilfd_held_push);
      ilfd_held_push = 0.0;
    end
  endtask

  // ILFD factor that puts half the ring rate push half ranges off the ILFD's centre
  function real pushed_factor(real ring_hz, real push);
    return ilfd_factor * ring_hz / 2.0 / (1.0 - push * ilfd_range / 2.0)
           / (ilfd_free_hz(vctrl) * (1.0 + ilfd_shift));
  endfunction

  // The time is copied to a real before scaling, here and in advance, because Verilator 5
  // folds $realtime times a constant through a 64-bit integer and drops the fractions of a
  // picosecond.
  function real now_s();
    real now_ps;
    now_ps = $realtime;
    return now_ps * 1e-12;
  endfunction

  // Inputs take effect on the integration from now on
  task apply_inputs();
    r_band     = band;
    r_trim     = trim;
    r_icp      = icp;
    r_ring_en  = ring_en;
    r_ilfd_en  = ilfd_en;
    r_pump_en  = pump_en;
    r_div2_sel = div2_sel;
    r_div2_en  = div2_en;
    r_hold     = hold;
    r_preset   = preset;
    chain_stalled = !r_ring_en && r_trim < ilfd_chain_code;
    if (ready && $realtime > 1.0 && (^{band, trim, icp, ring_en, ilfd_en, pump_en, div2_sel, div2_en, hold, preset}) === 1'bx)
      $error("model: unknown control input at %0.1f ps", $realtime);
    cache_band();
    cache_trim();
    take_knobs();
    rates(vctrl);
    ilfd_locked = in_range;
  endtask

  // ---------------------------------------------------------------------------
  // Start
  // ---------------------------------------------------------------------------

  initial begin
    real start_v;
    fb_clk = 0;
    chk_clk = 0;
    up = 0;
    dn = 0;
    read_params();
    check_params();
    cache_params();
    if (!$value$plusargs("vctrl0=%g", start_v))
      start_v = preset_v;
    assert (start_v >= 0.0 && start_v <= vdd) else $fatal(1, "model: +vctrl0=%g", start_v);
    v_c1 = start_v;
    vctrl = start_v;
    r[VC1] = v_c1;
    r[VCTRL] = vctrl;
    r[T_LAST] = now_s();
    apply_inputs();
    ready = 1;
    kick++;
  end

  // ---------------------------------------------------------------------------
  // Control inputs and the PFD
  // ---------------------------------------------------------------------------

  always @(band, trim, icp, ring_en, ilfd_en, pump_en, div2_sel, div2_en, hold, preset) begin
    if (ready) begin
      advance();
      if (!ring_en)
        release_push();
      apply_inputs();
      kick++;
    end
  end

  // The PFD's state moves the pump current only while the pump is enabled
  always @(posedge ref_clk) begin
    if (ready) begin
      if (r_pump_en)
        advance();
      up = 1;
      if (dn)
        pfd_reset_pending = 1;
    end
  end

  always begin
    wait (pfd_reset_pending);
    #(pfd_reset_s * 1e12);
    if (r_pump_en)
      advance();
    up = 0;
    dn = 0;
    pfd_reset_pending = 0;
  end

  // Divide-by-8 stages: reset clears the output, the first input edge after release raises it
  always @(div_run) begin
    wait (ready);
    advance();
    fb_gen++;
    fb_pending = 0;
    if (div_run)
      r[FB_TARGET] = $floor(sel_cycles) + 1.0;
    else
      fb_clk = 0;
    kick++;
  end

  always @(chk_run) begin
    wait (ready);
    advance();
    chk_gen++;
    chk_pending = 0;
    if (chk_run)
      r[CHK_TARGET] = $floor(chk_cycles) + 1.0;
    else
      chk_clk = 0;
    kick++;
  end

  // ---------------------------------------------------------------------------
  // Edge scheduler: rising edges of the divided clocks only
  // ---------------------------------------------------------------------------

  // Control changes wake the scheduler at once. A pump pulse after a prediction moves the
  // crossing by tens of ps at most, which the path delay absorbs by interpolating back.
  localparam real ACTIVE_SLEEP_PS = 10000.0;
  localparam real IDLE_SLEEP_PS   = 50000.0;
  localparam real EPS_CYCLES      = 1e-7;

  function real overshoot_ps(real cycles, real hz);
    return (hz > 0.0 && cycles > 0.0) ? cycles / hz * 1e12 : 0.0;
  endfunction

  always begin
    int seen;
    real wait_ps, fb_in_ps, chk_in_ps;
    wait (ready);
    seen = kick;
    advance();

    if (div_run && r[SEL_CYC] >= r[FB_TARGET] - EPS_CYCLES) begin
      assert (!fb_pending) else $fatal(1, "model: fb_clk edges closer than fb_delay_s");
      fb_rise_ps = $realtime - overshoot_ps(r[SEL_CYC] - r[FB_TARGET], r[SEL]) + fb_delay_s * 1e12;
      if (fb_rise_ps < $realtime) begin
        fb_rise_ps = $realtime;
        late_edges++;
      end
      fb_fall_ps = fb_rise_ps + 4.0 / r[SEL] * 1e12;
      fb_pending = 1;
      r[FB_TARGET] += 8.0;
    end

    if (chk_run && r[CHK_CYC] >= r[CHK_TARGET] - EPS_CYCLES) begin
      assert (!chk_pending) else $fatal(1, "model: chk_clk edges closer than chk_delay_s");
      chk_rise_ps = $realtime - overshoot_ps(r[CHK_CYC] - r[CHK_TARGET], r[CHK]) + chk_delay_s * 1e12;
      if (chk_rise_ps < $realtime) begin
        chk_rise_ps = $realtime;
        late_edges++;
      end
      chk_fall_ps = chk_rise_ps + 4.0 / r[CHK] * 1e12;
      chk_pending = 1;
      r[CHK_TARGET] += 8.0;
    end

    // next input crossings, -1 when none is coming
    fb_in_ps = (div_run && r[SEL] > 0.0) ? (r[FB_TARGET] - r[SEL_CYC]) / r[SEL] * 1e12 : -1.0;
    chk_in_ps = (chk_run && r[CHK] > 0.0) ? (r[CHK_TARGET] - r[CHK_CYC]) / r[CHK] * 1e12 : -1.0;
    wait_ps = (fb_in_ps < 0 && chk_in_ps < 0) ? IDLE_SLEEP_PS : ACTIVE_SLEEP_PS;
    if (fb_in_ps >= 0 && fb_in_ps < wait_ps)
      wait_ps = fb_in_ps;
    if (chk_in_ps >= 0 && chk_in_ps < wait_ps)
      wait_ps = chk_in_ps;
    if (wait_ps < 1e-3)
      wait_ps = 1e-3;

    fork
      #(wait_ps);
      wait (kick != seen);
    join_any
    disable fork;
  end

  // ---------------------------------------------------------------------------
  // Output edges after their path delay, falling edge four input cycles on
  // ---------------------------------------------------------------------------

  always begin
    int gen;
    real rise_ps, fall_ps;
    wait (fb_pending);
    gen = fb_gen;
    rise_ps = fb_rise_ps;
    fall_ps = fb_fall_ps;
    fb_pending = 0;
    if (rise_ps > $realtime)
      #(rise_ps - $realtime);
    if (gen == fb_gen && div_run) begin
      if (r_pump_en)
        advance();
      fb_clk = 1;
      dn = 1;
      if (up)
        pfd_reset_pending = 1;
      #(fall_ps - $realtime);
      if (gen == fb_gen && div_run)
        fb_clk = 0;
    end
  end

  always begin
    int gen;
    real rise_ps, fall_ps;
    wait (chk_pending);
    gen = chk_gen;
    rise_ps = chk_rise_ps;
    fall_ps = chk_fall_ps;
    chk_pending = 0;
    if (rise_ps > $realtime)
      #(rise_ps - $realtime);
    if (gen == chk_gen && chk_run) begin
      chk_clk = 1;
      #(fall_ps - $realtime);
      if (gen == chk_gen && chk_run)
        chk_clk = 0;
    end
  end

endmodule
