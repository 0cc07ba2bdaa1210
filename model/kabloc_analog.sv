// =============================================================================
// kabloc_analog.sv : real-number model of the KABLOC analog core
// =============================================================================

`timescale 1ps/1fs

module kabloc_analog (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [7:0] trim,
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
  int  ilfd_points;

  bit  seen_scalar [0:16];
  bit  seen_vctrl  [0:2];
  bit  seen_ring   [0:31][0:2];
  bit  seen_code   [0:MAX_POINTS-1];
  bit  seen_free   [0:MAX_POINTS-1];

  // ILFD frequency factor, set by a testbench to push the divider off its trim. A positive
  // ilfd_push moves the centre to that many half ranges above half the running ring.
  real ilfd_factor = 1.0;
  real ilfd_push = 0.0;

  // Temperature moved from the calibration's, set by a testbench while the ring is stopped:
  // f_ring = ring_factor * table(band, vctrl), floor included, and
  // f_free = ilfd_factor * stair(trim) * exp(ilfd_track * (vctrl - vdd/2)).
  real ring_factor = 1.0;

  localparam int SCALARS = 17;
  string scalar_key [0:SCALARS-1];
  real scalar_value [0:SCALARS-1];

  // First three words of a line
  string tokens [0:2];
  int    token_count;

  function automatic void split_line(string line);
    string c, word;
    token_count = 0;
    word = "";
    tokens[0] = "";
    tokens[1] = "";
    tokens[2] = "";
    for (int i = 0; i <= line.len(); i++) begin
      if (i < line.len())
        c = line.substr(i, i);
      else
        c = " ";
      if (c == " " || c == "\011" || c == "\n" || c == "\015") begin
        if (word.len() > 0 && token_count < 3) begin
          tokens[token_count] = word;
          token_count++;
        end
        word = "";
      end else
        word = {word, c};
    end
  endfunction

  function automatic bit is_number(string text);
    string c, allowed;
    bit found;
    allowed = "0123456789+-.eE";
    for (int i = 0; i < text.len(); i++) begin
      c = text.substr(i, i);
      found = 0;
      for (int k = 0; k < allowed.len(); k++)
        if (c == allowed.substr(k, k))
          found = 1;
      if (!found)
        return 0;
    end
    return text.len() > 0;
  endfunction

  // Decimal digits of text[first..last], -1 when any is not a digit
  function automatic int whole_number(string text, int first, int last);
    string digit, digits;
    int number, found;
    digits = "0123456789";
    number = 0;
    for (int i = first; i <= last; i++) begin
      digit = text.substr(i, i);
      found = -1;
      for (int d = 0; d < 10; d++)
        if (digit == digits.substr(d, d))
          found = d;
      if (found < 0)
        return -1;
      number = number * 10 + found;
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
      "pump_up_unit_a", "pump_dn_unit_a", "pump_leak_a", "pfd_reset_s", "r1_ohm", "c1_f",
      "c2_f", "preset_v", "droop_v_per_s", "fb_delay_s", "chk_delay_s"};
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
    vdd            = scalar_value[0];
    ring_floor_hz  = scalar_value[1];
    ilfd_points    = int'(scalar_value[2]);
    ilfd_track     = scalar_value[3];
    ilfd_range     = scalar_value[4];
    ilfd_shift     = scalar_value[5];
    pump_up_unit_a = scalar_value[6];
    pump_dn_unit_a = scalar_value[7];
    pump_leak_a    = scalar_value[8];
    pfd_reset_s    = scalar_value[9];
    r1_ohm         = scalar_value[10];
    c1_f           = scalar_value[11];
    c2_f           = scalar_value[12];
    preset_v       = scalar_value[13];
    droop_v_per_s  = scalar_value[14];
    fb_delay_s     = scalar_value[15];
    chk_delay_s    = scalar_value[16];
    if (ilfd_points != scalar_value[2])
      $fatal(1, "params: ilfd_points = %g is not a whole number", scalar_value[2]);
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
      else $fatal(1, "params: ring control points not ascending in_word 0..vdd");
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
    assert (ilfd_code[0] >= 0 && ilfd_code[ilfd_points-1] <= 255)
      else $fatal(1, "params: ILFD codes outside 0..255");
    assert (ilfd_range > 0 && ilfd_range < 1)  else $fatal(1, "params: ilfd_range = %g", ilfd_range);
    assert (ilfd_shift > -0.5 && ilfd_shift < 0.5) else $fatal(1, "params: ilfd_shift = %g", ilfd_shift);
    assert (ilfd_track >= 0 && ilfd_track < 20) else $fatal(1, "params: ilfd_track = %g", ilfd_track);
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
  logic [7:0] r_trim;
  logic [3:0] r_icp;
  logic       r_ring_en, r_ilfd_en, r_pump_en, r_div2_sel, r_div2_en, r_hold, r_preset;

  real t_last;          // s
  real v_c1, vctrl;     // V
  real ring_cycles;     // ring phase in cycles
  real sel_cycles;      // edges at the divide-by-8 input
  real chk_cycles;      // edges at the check divide-by-8 input
  real fb_target, chk_target;
  logic up, dn;
  bit  pfd_reset_pending;
  bit  ready = 0;

  // Observation
  bit  ilfd_locked;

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
  real band_slope_low, band_slope_high, band_floor_hz;

  task cache_band();
    band_hz[0] = ring_hz[r_band][0];
    band_hz[1] = ring_hz[r_band][1];
    band_hz[2] = ring_hz[r_band][2];
    band_slope_low = (band_hz[1] - band_hz[0]) / (ring_vctrl[1] - ring_vctrl[0]);
    band_slope_high = (band_hz[2] - band_hz[1]) / (ring_vctrl[2] - ring_vctrl[1]);
    band_floor_hz = ring_floor_hz * band_hz[0] / ring_hz[31][0];
  endtask

  function real ring_freq(real v);
    real f;
    if (!r_ring_en)
      return 0.0;
    if (v <= ring_vctrl[1])
      f = band_hz[0] + band_slope_low * (v - ring_vctrl[0]);
    else
      f = band_hz[1] + band_slope_high * (v - ring_vctrl[1]);
    return ring_factor * ((f > band_floor_hz) ? f : band_floor_hz);
  endfunction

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
  real trim_hz, trim_factor;
  logic [7:0] trim_code;

  task cache_trim();
    if (trim_code !== r_trim || trim_factor != ilfd_factor) begin
      trim_code = r_trim;
      trim_factor = ilfd_factor;
      trim_hz = staircase_hz(r_trim) * ilfd_factor;
    end
  endtask

  function real ilfd_free_hz(real v);
    return trim_hz * $exp(ilfd_track * (v - vdd / 2.0));
  endfunction

  // Adler: in_word the range the output is half the ring, outside it runs at its own pulled beat
  bit in_range;

  function real ilfd_out_hz(real v, real ring);
    real centre, half_range, offset;
    in_range = 0;
    if (!r_ilfd_en)
      return 0.0;
    if (ring <= 0.0)
      return ilfd_free_hz(v);
    centre = ilfd_free_hz(v) * (1.0 + ilfd_shift);
    half_range = ilfd_range / 2.0 * centre;
    offset = centre - ring / 2.0;
    if (offset <= half_range && offset >= -half_range) begin
      in_range = 1;
      return ring / 2.0;
    end
    if (offset > 0)
      return ring / 2.0 + $sqrt(offset * offset - half_range * half_range);
    return ring / 2.0 - $sqrt(offset * offset - half_range * half_range);
  endfunction

  // ---------------------------------------------------------------------------
  // Divider inputs at one control voltage
  // ---------------------------------------------------------------------------

  real rate_ring, rate_ilfd, rate_sel, rate_chk;

  task rates(input real v);
    rate_ring = ring_freq(v);
    rate_chk = r_div2_en ? rate_ring / 2.0 : 0.0;
    rate_ilfd = ilfd_out_hz(v, rate_ring);
    rate_sel = r_div2_sel ? rate_chk : rate_ilfd;
  endtask

  // ---------------------------------------------------------------------------
  // Pump with its compliance, and the filter
  // ---------------------------------------------------------------------------

  localparam real HEADROOM = 0.15;

  function real clip(real x);
    return (x < 0.0) ? 0.0 : ((x > 1.0) ? 1.0 : x);
  endfunction

  function real pump_current(real v);
    real current;
    current = pump_leak_a * ((pump_leak_a > 0) ? clip((vdd - v) / HEADROOM) : clip(v / HEADROOM));
    if (r_pump_en) begin
      if (up)
        current += r_icp * pump_up_unit_a * clip((vdd - v) / HEADROOM);
      if (dn)
        current -= r_icp * pump_dn_unit_a * clip(v / HEADROOM);
    end
    return current;
  endfunction

  // Exact step of the filter under a constant current
  real step_c1, step_c2;

  task filter_step(input real h, input real current, input real c1, input real c2);
    real tau, diff, settled, charge;
    if (r_preset) begin
      c2 = preset_v;
      if (r_hold)
        c1 = c1 + droop_v_per_s * h;
      else
        c1 = preset_v + (c1 - preset_v) * $exp(-h / (r1_ohm * c1_f));
    end else if (r_hold) begin
      // C1 isolated, the switch side buffered from V(C1)
      diff = c2 - c1;
      c1 = c1 + droop_v_per_s * h;
      settled = r1_ohm * (current - c2_f * droop_v_per_s);
      diff = settled + (diff - settled) * $exp(-h / (r1_ohm * c2_f));
      c2 = c1 + diff;
    end else begin
      tau = r1_ohm * c1_f * c2_f / (c1_f + c2_f);
      charge = c1_f * c1 + c2_f * c2 + current * h;
      diff = c2 - c1;
      settled = current * tau / c2_f;
      diff = settled + (diff - settled) * $exp(-h / tau);
      c2 = (charge + c1_f * diff) / (c1_f + c2_f);
      c1 = c2 - diff;
    end
    step_c1 = c1;
    step_c2 = c2;
  endtask

  // ---------------------------------------------------------------------------
  // Integration from t_last to t, Simpson on the phases
  // ---------------------------------------------------------------------------

  localparam real SUBSTEP_S = 1e-9;

  task advance(input real t);
    real h, current, c2_mid, end_c1, end_c2, settled;
    real ring_a, sel_a, chk_a, ring_m, sel_m, chk_m;
    bit  moving;
    if (t <= t_last)
      return;
    if (ilfd_push > 0.0 && rate_ring > 0.0) begin
      ilfd_factor = ilfd_factor * rate_ring / 2.0 / (1.0 - ilfd_push * ilfd_range / 2.0)
                    / (ilfd_free_hz(vctrl) * (1.0 + ilfd_shift));
      ilfd_push = 0.0;
    end
    cache_trim();
    while (t > t_last) begin
      current = pump_current(vctrl);
      settled = r_hold ? r1_ohm * current : current * r1_ohm * c1_f / (c1_f + c2_f);
      moving = !r_preset && ((current > 1e-9 || current < -1e-9)
                             || vctrl - v_c1 - settled > 1e-6 || vctrl - v_c1 - settled < -1e-6);
      h = t - t_last;
      ring_a = rate_ring;
      sel_a = rate_sel;
      chk_a = rate_chk;
      if (moving) begin
        if (h > SUBSTEP_S)
          h = SUBSTEP_S;

        // The step holds the pump current of its start, while the pump's headroom shrinks
        // near a rail. A step that would carry vctrl past the rail is halved until it does not.
        filter_step(h, current, v_c1, vctrl);
        for (int tries = 0; tries < 30 && (step_c2 > vdd || step_c2 < 0.0); tries++) begin
          h = h / 2.0;
          filter_step(h, current, v_c1, vctrl);
        end
        end_c1 = step_c1;
        end_c2 = step_c2;

        filter_step(h / 2.0, current, v_c1, vctrl);
        c2_mid = step_c2;
        rates(c2_mid);
        ring_m = rate_ring;
        sel_m = rate_sel;
        chk_m = rate_chk;
        v_c1 = end_c1;
        vctrl = end_c2;
        rates(vctrl);
        ring_cycles += h / 6.0 * (ring_a + 4.0 * ring_m + rate_ring);
        sel_cycles += h / 6.0 * (sel_a + 4.0 * sel_m + rate_sel);
        chk_cycles += h / 6.0 * (chk_a + 4.0 * chk_m + rate_chk);
      end else begin
        // vctrl still apart from its settled offset by under 1 uV
        filter_step(h, current, v_c1, vctrl);
        v_c1 = step_c1;
        vctrl = step_c2;
        ring_cycles += h * ring_a;
        sel_cycles += h * sel_a;
        chk_cycles += h * chk_a;
        rates(vctrl);
      end
      t_last += h;
    end
    ilfd_locked = in_range;

    assert (vctrl >= 0.0 && vctrl <= vdd && v_c1 >= -0.05 && v_c1 <= vdd + 0.05)
      else $fatal(1, "model: vctrl %g V or V(C1) %g V outside the supply at %0.1f ps",
                  vctrl, v_c1, $realtime);
  endtask

  // The time is copied to a real before scaling, because Verilator 5 folds $realtime
  // times a constant through a 64-bit integer and drops the fractions of a picosecond.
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
    if (ready && $realtime > 1.0 && (^{band, trim, icp, ring_en, ilfd_en, pump_en, div2_sel, div2_en, hold, preset}) === 1'bx)
      $error("model: unknown control input at %0.1f ps", $realtime);
    cache_band();
    cache_trim();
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
    if (!$value$plusargs("vctrl0=%g", start_v))
      start_v = preset_v;
    assert (start_v >= 0.0 && start_v <= vdd) else $fatal(1, "model: +vctrl0=%g", start_v);
    v_c1 = start_v;
    vctrl = start_v;
    t_last = now_s();
    apply_inputs();
    ready = 1;
    kick++;
  end

  // ---------------------------------------------------------------------------
  // Control inputs and the PFD
  // ---------------------------------------------------------------------------

  always @(band, trim, icp, ring_en, ilfd_en, pump_en, div2_sel, div2_en, hold, preset) begin
    if (ready) begin
      advance(now_s());
      apply_inputs();
      kick++;
    end
  end

  // The PFD's state moves the pump current only while the pump is enabled
  always @(posedge ref_clk) begin
    if (ready) begin
      if (r_pump_en)
        advance(now_s());
      up = 1;
      if (dn)
        pfd_reset_pending = 1;
    end
  end

  always begin
    wait (pfd_reset_pending);
    #(pfd_reset_s * 1e12);
    if (r_pump_en)
      advance(now_s());
    up = 0;
    dn = 0;
    pfd_reset_pending = 0;
  end

  // Divide-by-8 stages: reset clears the output, the first input edge after release raises it
  always @(div_run) begin
    wait (ready);
    advance(now_s());
    fb_gen++;
    fb_pending = 0;
    if (div_run)
      fb_target = $floor(sel_cycles) + 1.0;
    else
      fb_clk = 0;
    kick++;
  end

  always @(chk_run) begin
    wait (ready);
    advance(now_s());
    chk_gen++;
    chk_pending = 0;
    if (chk_run)
      chk_target = $floor(chk_cycles) + 1.0;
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

  function real crossing_ps(real cycles, real target, real hz);
    if (hz <= 0.0)
      return -1.0;
    return (target - cycles) / hz * 1e12;
  endfunction

  always begin
    int seen;
    real wait_ps, fb_in_ps, chk_in_ps;
    wait (ready);
    seen = kick;
    advance(now_s());

    if (div_run && sel_cycles >= fb_target - EPS_CYCLES) begin
      assert (!fb_pending) else $fatal(1, "model: fb_clk edges closer than fb_delay_s");
      fb_rise_ps = $realtime - overshoot_ps(sel_cycles - fb_target, rate_sel) + fb_delay_s * 1e12;
      if (fb_rise_ps < $realtime) begin
        fb_rise_ps = $realtime;
        late_edges++;
      end
      fb_fall_ps = fb_rise_ps + 4.0 / rate_sel * 1e12;
      fb_pending = 1;
      fb_target += 8.0;
    end

    if (chk_run && chk_cycles >= chk_target - EPS_CYCLES) begin
      assert (!chk_pending) else $fatal(1, "model: chk_clk edges closer than chk_delay_s");
      chk_rise_ps = $realtime - overshoot_ps(chk_cycles - chk_target, rate_chk) + chk_delay_s * 1e12;
      if (chk_rise_ps < $realtime) begin
        chk_rise_ps = $realtime;
        late_edges++;
      end
      chk_fall_ps = chk_rise_ps + 4.0 / rate_chk * 1e12;
      chk_pending = 1;
      chk_target += 8.0;
    end

    fb_in_ps = div_run ? crossing_ps(sel_cycles, fb_target, rate_sel) : -1.0;
    chk_in_ps = chk_run ? crossing_ps(chk_cycles, chk_target, rate_chk) : -1.0;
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
        advance(now_s());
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
