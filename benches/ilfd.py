# ==============================================================================
# ilfd.py : ILFD trim, lock edges and tracking, driven by the ring
# ==============================================================================

import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import flow  # noqa: E402
from kabloc import beat, blocks, lockrange, measure, spice  # noqa: E402

TARGET_HZ = 3.2e9
TRACK_OFFSET = 0.05
TRIM_LOW_HZ = 2.85e9
TRIM_HIGH_HZ = 3.6e9
WINDOW_ENDS = (0.20, 0.50)
DRIFT_TEMPS = (-40.0, 25.0, 125.0)

# The ILFD's top reaches the logic through the divide-by-8 as fb_clk. Its tail
# follows the ring's vctrl, which can run to the rail, so the top is read at
# trim 255 up to vctrl at vdd and checked at the fast corner only.
ILFD_PINS = {"fb_clk": 8}
RATES_CORNER = "ff_0v735_m40c"

# The kept band must reach 6.4 GHz inside the control window at each temperature,
# since a vctrl beyond it is no operating point of the loop.
DRIFT_VOLTS = np.array([0.20, 0.30, 0.40, 0.50])

# Lock runs, in output periods except for the bias settling times
FIRST_SETTLE = 5e-9
STEP_SETTLE = 2.5e-9

# A drift lock can lie near an edge, where the pole is slow, and 2.5 ns of pull-in
# left a locked ILFD still 7e-4 off in rate over its check at tt with doubled wires.
DRIFT_SETTLE = 5e-9
CENTRE_PERIODS = 16
STEP_PERIODS = 8
FREE_PERIODS = 10
FREE_PERIODS_MIN = 4
FB_PERIODS = 3
KICK_VOLTS = 0.05
KICK_WIDTH = 0.2e-9

# Chain through the converter and the divide-by-8, held at the trim codes of
# each reference rate, at the corner and at 125 C, and with both vctrl low as
# after a lost reference
CHAIN_REFERENCES_MHZ = (375, 400, 425)
CHAIN_HOT_TEMP = 125.0
CHAIN_LOW_VCTRL = 0.05


class BenchError(RuntimeError):
    pass


def record_staircase(path, codes, rates, corner):
    lines = ["# free-running ILFD at vctrl = vdd/2, ring stopped, %s" % corner, "code,ghz"]
    lines += ["%d,%.6f" % (code, rate / 1e9) for code, rate in zip(codes, rates)]
    path.write_text("\n".join(lines) + "\n")


# ------------------------------------------------------------------------------
# Lock runs with a phase kick in each step
# ------------------------------------------------------------------------------

class Step:
    """One held setting of a lock run: settle, read lock, kick the drive, read the pole."""

    def __init__(self, label, settings, output_hz, settle, periods, kick=True):
        self.label = label
        self.settings = settings
        self.check = periods / output_hz
        self.settle = settle
        self.after = periods / output_hz if kick else 0.0

    @property
    def duration(self):
        return self.settle + self.check + self.after


def lock_run(folder, name, steps, heading="", ring_on=True, chain=False):
    """One transient holding each step in turn, with [(data, start, kick, end)] per step."""
    schedule = blocks.Schedule()
    kicks, marks, start = [], [], 0.0
    for step in steps:
        schedule.add(step.duration, step.settle, **step.settings)
        kick = start + step.settle + step.check
        if step.after:
            kicks.append((kick, KICK_VOLTS, KICK_WIDTH))
        marks.append((start + step.settle, kick, start + step.duration))
        start += step.duration
    body = heading + blocks.ilfd_deck(schedule, ring_on, True, chain=chain, kicks=kicks)
    vectors = ["v(inj)", "v(ilfd_p)", "v(ilfd_n)", "v(%s)" % blocks.TAIL_NODE,
               blocks.INJECTOR_CURRENT]
    if chain:
        vectors += ["v(fb_clk)", "i(vilfd)", "i(vconv)"]
    run = blocks.job(name, body, schedule.stop, vectors, saves=[blocks.INJECTOR_CURRENT])
    data, = blocks.run_jobs([run], folder)
    return [(data,) + mark for mark in marks]


def read_lock(record, vdd, label):
    """(drive Hz, output Hz, locked, pole Hz or None) of one step."""
    data, start, kick, end = record
    time = data["time"]
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    held = (time >= start) & (time <= kick)
    try:
        f_in, f_out, locked = measure.injection_lock(
            time[held], data["v(inj)"][held], swing[held], vdd / 2, 0.0, start,
            rate_tol=blocks.LOCK_RATE_TOL, drift_tol=blocks.LOCK_DRIFT_TOL)
    except ValueError as error:
        print("ilfd bench: %s gives no lock reading (%s)" % (label, error), file=sys.stderr)
        return measure.frequency(time[held], data["v(inj)"][held], vdd / 2), 0.0, False, None
    if not locked or end <= kick:
        return f_in, f_out, locked, None
    settled = (time >= start) & (time <= end)
    try:
        pole = measure.tracking_pole(time[settled], data["v(inj)"][settled], swing[settled],
                                     vdd / 2, 0.0, kick + KICK_WIDTH + blocks.EDGE)
    except ValueError as error:
        raise BenchError("%s: tracking pole: %s" % (label, error))
    return f_in, f_out, locked, pole


def read_free(record, label):
    """Free-running output frequency of a step with the ring stopped."""
    data, start, end, _ = record
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    edges = measure.crossings(data["time"], swing, 0.0, "both")
    rate, = blocks.window_frequencies(edges, [(start, end)], FREE_PERIODS_MIN, per_edge=2)
    if not np.isfinite(rate):
        raise BenchError("%s: too few free-running periods" % label)
    return rate


# ------------------------------------------------------------------------------
# Centre figures and the theory beside them
# ------------------------------------------------------------------------------

def chain_figures(record, vdd, f_out):
    """Divide-by-8 check over its last FB_PERIODS before the kick, and supply power
    over the centre step's lock window."""
    data, start, kick, _ = record
    time = data["time"]
    try:
        f_fb = measure.frequency(time, data["v(fb_clk)"], vdd / 2,
                                 start=kick - FB_PERIODS * 8 / f_out, stop=kick)
    except ValueError as error:
        raise BenchError("divide-by-8 output does not run (%s)" % error)
    if abs(8 * f_fb / f_out - 1) > 0.01:
        raise BenchError("divide-by-8 output at %.4g Hz for an ILFD at %.4g Hz" % (f_fb, f_out))
    ilfd_mw = measure.power_mw(time, data["i(vilfd)"], vdd, start, kick)
    conv_mw = measure.power_mw(time, data["i(vconv)"], vdd, start, kick)
    return ilfd_mw, conv_mw


def theory_figures(record, vdd, tail):
    """Injection efficiency, swing ratio and tail node against the describing function.

    eta is read from the injector's drain current at the drive rate over
    whole drive periods of the locked centre step, and the swing from the
    mixer's gate drive (the ILFD's own differential output) over whole
    output periods. V_SAT comes from the injector's bias and the pair's
    source conductance at the balanced operating point, which is the tail
    conductance less the injector's own gds. The tail correction is the
    current divider of that conductance against the tail capacitance at
    the drive rate (tail_cap_ff). The pair's source admittance turns
    inductive towards that rate, so the capacitance read at a 64th of it
    (tail_cap_low_ff) overstates the shunt there. The swing-ratio
    correction is C3/C1 of the clipped cosine (lockrange.mixer_ratio).
    """
    data, start, kick, _ = record
    time = data["time"]
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    first_in, f_in, count_in = lockrange.whole_periods(
        measure.crossings(time, data["v(inj)"], vdd / 2, "rise"), start, kick)
    first_out, f_out, count_out = lockrange.whole_periods(
        measure.crossings(time, swing, 0.0, "rise"), start, kick)
    efficiency = lockrange.injection_efficiency(time, data[blocks.INJECTOR_CURRENT], f_in,
                                                first_in, count_in)
    _, amplitude = lockrange.fourier(time, swing, f_out, first_out, count_out)

    impedance, impedance_low, bias, injector_gds = tail
    conductance, capacitance = lockrange.tail_node(f_in, impedance)
    _, capacitance_low = lockrange.tail_node(f_in * blocks.TAIL_LOW, impedance_low)
    pair = conductance - injector_gds
    if pair <= 0:
        raise BenchError("tail conductance %.4g S lies below the injector's gds" % conductance)
    saturation = lockrange.saturation_voltage(bias, pair)
    ratio = amplitude / saturation
    loss = lockrange.tail_loss(pair, capacitance, f_in)
    return [("injection_efficiency", efficiency),
            ("injector_bias_ua", bias * 1e6),
            ("swing_amplitude_mv", amplitude * 1e3),
            ("saturation_mv", saturation * 1e3),
            ("swing_ratio", ratio),
            ("tail_cap_ff", capacitance * 1e15),
            ("tail_cap_low_ff", capacitance_low * 1e15),
            ("tail_loss", loss),
            ("lock_range_theory_pct", 100 * lockrange.describing_function_range(efficiency)),
            ("lock_range_predicted_pct",
             100 * lockrange.predicted_range(efficiency, ratio, loss))]


# ------------------------------------------------------------------------------
# Temperature drift with the codes kept
# ------------------------------------------------------------------------------

def temperature_label(temp):
    return ("m%dc" % -temp) if temp < 0 else ("%dc" % temp)


def drift_vctrl(folder, band, temp):
    """Ring vctrl for 6.4 GHz in the kept band at temp, ILFD stopped, or None."""
    settings = [{"band": band, "vctrl": float(volt)} for volt in DRIFT_VOLTS]
    tag = "drift_ring_%s" % temperature_label(temp)
    found, _ = blocks.ring_frequencies(folder, settings, deck="ilfd", groups=1,
                                       heading=".temp %g\n" % temp, tag=tag)
    vctrl = blocks.vctrl_for(DRIFT_VOLTS, found, 2 * TARGET_HZ)
    if vctrl is None:
        print("ilfd bench: band %d spans %.4g to %.4g Hz over the control window at %g C, "
              "which misses %.4g Hz"
              % (band, found.min(), found.max(), temp, 2 * TARGET_HZ), file=sys.stderr)
    return vctrl


def drift_run(folder, code, band, vctrl, temp, vdd):
    """ILFD free-running with the ring stopped, then locked to the ring, all at temp.

    Returns (free Hz, drive Hz, locked, pole Hz or None).
    """
    label = temperature_label(temp)
    common = {"trim": code, "band": band, "vctrl": vctrl, "cal_vctrl": vctrl}
    steps = [Step("free", dict(common, ring_en=0), TARGET_HZ,
                  blocks.ILFD_STARTUP, FREE_PERIODS, kick=False),
             Step("lock", dict(common, ring_en=1), TARGET_HZ,
                  blocks.RING_STARTUP + DRIFT_SETTLE, STEP_PERIODS)]
    free, lock = lock_run(folder, "drift_%s" % label, steps, heading=".temp %g\n" % temp,
                          ring_on="scheduled")
    f_free = read_free(free, "free-running ILFD at %g C" % temp)
    f_in, _, locked, pole = read_lock(lock, vdd, "lock at %g C" % temp)
    return f_free, f_in, locked, pole


# ------------------------------------------------------------------------------
# Chain through the converter and the divide-by-8
# ------------------------------------------------------------------------------

def chain_targets():
    return [blocks.CHAIN_RATIO * mhz * 1e6 for mhz in CHAIN_REFERENCES_MHZ]


def held_chain(folder, mid, codes, rates, suffix, heading="", label="the corner"):
    """Figures of the chain held at each reference rate's codes, ring stopped and both
    vctrl at mid, from the free-running staircase of codes and rates."""
    staircase = dict(zip(codes, rates))
    try:
        groups = [blocks.chain_codes(codes, rates, target) for target in chain_targets()]
    except ValueError as error:
        raise BenchError("chain codes at %s: %s" % (label, error))
    held = sorted({code for group in groups for code in group})
    counted = {}
    if held:
        settings = [{"trim": code, "cal_vctrl": mid} for code in held]
        ilfd_hz, fb_hz = blocks.chain_rates(folder, settings,
                                            lambda setting: staircase[setting["trim"]],
                                            tag="chain" + suffix, heading=heading)
        counted = dict(zip(held, blocks.chain_counts(ilfd_hz, fb_hz)))
        for code, f_ilfd, f_fb in zip(held, ilfd_hz, fb_hz):
            if not counted[code]:
                print("ilfd bench: at %s trim %d the ILFD runs at %.4g Hz and fb_clk at %.4g Hz"
                      % (label, code, f_ilfd, f_fb), file=sys.stderr)
    for mhz, target, group in zip(CHAIN_REFERENCES_MHZ, chain_targets(), groups):
        if not group:
            print("ilfd bench: at %s no trim code reaches %.4g Hz for %d MHz (%.4g to %.4g Hz)"
                  % (label, target, mhz, min(rates), max(rates)), file=sys.stderr)
    missed, lowest = blocks.chain_misses(groups, counted)
    figures = [("chain_codes_missed" + suffix, missed)]
    if lowest is not None:
        figures.append(("chain_lowest_missed_code" + suffix, lowest))
    figures += [("chain_code_%dmhz%s" % (mhz, suffix), group[-1])
                for mhz, group in zip(CHAIN_REFERENCES_MHZ, groups) if group]
    figures.append(("chain_unreached_references" + suffix, sum(1 for group in groups if not group)))
    return figures


def corner_chain(folder, mid, codes, rates, sparse, sparse_rates):
    """Chain figures at the corner, with the codes about 375 and 425 MHz added to the
    bench's staircase."""
    added = blocks.codes_about(sparse, sparse_rates, chain_targets(), measured=codes)
    if added:
        rates = np.concatenate([rates, blocks.ilfd_staircase(folder, added, mid,
                                                             tag="chain_staircase")])
    return held_chain(folder, mid, list(codes) + added, rates, "")


def hot_chain(folder, mid):
    """Chain figures at 125 C, from a sparse staircase and the codes about each
    reference rate, all at 125 C."""
    heading = ".temp %g\n" % CHAIN_HOT_TEMP
    suffix = "_" + temperature_label(CHAIN_HOT_TEMP)

    def staircase(codes, tag):
        return list(blocks.ilfd_staircase(folder, codes, mid, tag=tag, heading=heading))

    sparse = blocks.sparse_codes()
    sparse_rates = staircase(sparse, "chain_sparse" + suffix)
    added = blocks.codes_about(sparse, sparse_rates, chain_targets(), measured=sparse)
    rates = sparse_rates + (staircase(added, "chain_staircase" + suffix) if added else [])
    ends = [("chain_trim_f_lo_ghz" + suffix, sparse_rates[sparse.index(0)] / 1e9),
            ("chain_trim_f_hi_ghz" + suffix, sparse_rates[sparse.index(255)] / 1e9)]
    return ends + held_chain(folder, mid, sparse + added, rates, suffix, heading,
                             "%g C" % CHAIN_HOT_TEMP)


def low_vctrl_chain(folder, band, plan, code):
    """Chain figures with the ring running in band, the kept code and both vctrl low."""
    setting = {"trim": code, "cal_vctrl": CHAIN_LOW_VCTRL, "band": band, "vctrl": CHAIN_LOW_VCTRL}
    expected = float(plan.frequency(band, CHAIN_LOW_VCTRL)) / 2
    ilfd_hz, fb_hz = blocks.chain_rates(folder, [setting], lambda _: expected,
                                        tag="chain_low_vctrl", ring_on=True)
    counts, = blocks.chain_counts(ilfd_hz, fb_hz)
    return [("chain_low_vctrl_counts", int(counts)),
            ("chain_low_vctrl_ilfd_ghz", ilfd_hz[0] / 1e9),
            ("chain_low_vctrl_fb_mhz", fb_hz[0] / 1e6)]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    vdd = values["vdd"]
    mid = vdd / 2
    temp = values["temp"]

    # Doubled wires are asked for the lock range alone, so they run no tracking,
    # window ends or drift.
    doubled = values["wire_scale"] != 1

    # Trim staircase with the ring stopped, the ring plan with the ILFD stopped, and the
    # ring's own rate about mid window. CI reads the sparse codes and those about the
    # target (blocks.trim_search), and make staircase every code.
    ring_volts = [mid - TRACK_OFFSET, mid, mid + TRACK_OFFSET]

    def ring_rate(plan):
        band, _ = plan.setting(2 * TARGET_HZ)
        steps = [{"band": band, "vctrl": volt} for volt in ring_volts]
        found, _ = blocks.ring_frequencies(folder, steps, deck="ilfd", groups=1,
                                           tag="ring_rate")
        return found

    full = os.environ.get("KABLOC_STAIRCASE", "") == "full"
    if full:
        sparse = list(range(256))
        sparse_f, _ = blocks.ilfd_frequencies(
            folder, [{"trim": code, "cal_vctrl": mid} for code in sparse], tag="staircase",
            groups=spice.workers())
        plan = blocks.ring_plan(folder, periods=blocks.PLAN_PERIODS, least=blocks.PLAN_LEAST)
        record_staircase(folder / "staircase.csv", sparse, sparse_f, values["corner"])
        codes, trim_f, ring_f = sparse, sparse_f, ring_rate(plan)
    else:
        codes, trim_f, sparse, sparse_f, plan, ring_f = blocks.trim_search(
            folder, mid, TARGET_HZ, beside=None if doubled else ring_rate)
    band, _ = plan.setting(2 * TARGET_HZ)
    try:
        span, step_pct, step_code = blocks.trim_figures(codes, trim_f)
    except ValueError as error:
        raise BenchError(str(error))
    trim_code, interior = blocks.nearest_code(codes, trim_f, TARGET_HZ)
    if not interior:
        raise BenchError("trim code %d is not bracketed by measured codes" % trim_code)
    f_free = trim_f[codes.index(trim_code)]
    code_low, code_high = blocks.bracket_codes(sparse, sparse_f, TRIM_LOW_HZ, TRIM_HIGH_HZ)

    # vctrl for 6.4 GHz in the kept band here, from the ring's rate about mid window
    # where it brackets 6.4 GHz, else from the plan. Only the tracking and drift
    # runs use it, so doubled wires read no ring rate and take the plan's.
    v_cal = None if doubled else blocks.vctrl_for(ring_volts, ring_f, 2 * TARGET_HZ)
    if v_cal is None:
        low_end, high_end = plan.frequency(band, 0.0), plan.frequency(band, 2 * mid)
        if not low_end < 2 * TARGET_HZ < high_end:
            raise BenchError("band %d misses %.4g Hz at the calibration temperature"
                             % (band, 2 * TARGET_HZ))
        v_cal = plan.vctrl(band, 2 * TARGET_HZ)

    # Free-running rates for tracking at the chosen code and at both ends of the trim,
    # and at the chosen code with vctrl for 6.4 GHz. The rate at vdd/2 is the
    # staircase's, and every band shares the centre band's fractional rate within a
    # few 0.1 %, so one ring rate serves all three codes.
    if not doubled:
        track_codes = sorted({code_low, trim_code, code_high})
        settings = [{"trim": code, "cal_vctrl": mid + side * TRACK_OFFSET}
                    for code in track_codes for side in (-1, 1)]
        settings.append({"trim": trim_code, "cal_vctrl": v_cal})
        track_f, _ = blocks.ilfd_frequencies(folder, settings, tag="tracking")
        ring_rate = blocks.tracking_rate(*ring_f, TRACK_OFFSET)
        staircase = dict(zip(codes, trim_f))
        ratios = {code: blocks.tracking_rate(track_f[2 * index], staircase[code],
                                             track_f[2 * index + 1], TRACK_OFFSET) / ring_rate
                  for index, code in enumerate(track_codes)}
        f_free_cal = track_f[-1]

    # Fastest free-running rate, against the rates that the flow constrains
    coverage = []
    if values["corner"] == RATES_CORNER and not doubled:
        f_hi = trim_f[codes.index(255)]
        top_f, _ = blocks.ilfd_frequencies(
            folder, [{"trim": 255, "cal_vctrl": volt} for volt in (WINDOW_ENDS[-1], vdd)],
            tag="top", expected=lambda code: f_hi)
        top = max(f_hi, *top_f)
        coverage = [("top_vctrl_ghz", top_f[-1] / 1e9),
                    ("top_ghz", top / 1e9),
                    ("rate_coverage", measure.rate_coverage(flow.RATES, flow.read_rates,
                                                            ILFD_PINS, top))]

    # Tail node at the operating point
    tail = blocks.ilfd_tail(folder, trim_code, mid, 2 * f_free)

    # Centre lock, then codes kept with both vctrl at 6.4 GHz and at the window ends
    common = {"trim": trim_code, "band": band}
    steps = [Step("centre", dict(common, vctrl=plan.vctrl(band, 2 * f_free), cal_vctrl=mid),
                  f_free, FIRST_SETTLE, CENTRE_PERIODS)]
    if not doubled:
        steps += [Step("drift", dict(common, vctrl=v_cal, cal_vctrl=v_cal), TARGET_HZ,
                       STEP_SETTLE, STEP_PERIODS)]
        steps += [Step("v%03d" % round(100 * volt), dict(common, vctrl=volt, cal_vctrl=volt),
                       plan.frequency(band, volt) / 2, STEP_SETTLE, STEP_PERIODS)
                  for volt in WINDOW_ENDS]
    records = lock_run(folder, "centre", steps, chain=True)
    f_in, f_out, locked, pole_hz = read_lock(records[0], vdd, "centre")
    if not locked:
        raise BenchError("ILFD not locked at its own centre (%.4g Hz in, %.4g Hz out)"
                         % (f_in, f_out))
    ilfd_mw, conv_mw = chain_figures(records[0], vdd, f_out)
    theory = theory_figures(records[0], vdd, tail)
    window_ends = [read_lock(record, vdd, step.label)
                   for record, step in zip(records[2:], steps[2:])]

    # Both lock edges from the beat just outside the range. KABLOC_EDGES=swept reads
    # them from slow sweeps aimed from the pole instead, to cross-check the beat. A
    # swept edge lies outside the static one by the delay of the slip.
    swept = os.environ.get("KABLOC_EDGES", "") == "swept"
    if swept:
        half_guess = pole_hz / (2 * f_out)
        low, high = blocks.ilfd_lock_edges(folder, trim_code, mid, plan, 2 * f_free, half_guess)
    else:
        low, high = beat.lock_edges(folder, trim_code, mid, plan, 2 * f_free)
    centre_hz = (low + high) / 2
    shift = centre_hz / 2 / f_free - 1
    half_range = (high - low) / centre_hz / 2

    # Drift over temperature with both codes kept: the calibration temperature from
    # the centre run, the others from their own runs. Where the ILFD locks, the range
    # at that temperature comes from its pole and offset (Adler); where it does not,
    # the margin is taken against the measured range at the calibration temperature.
    if temp not in DRIFT_TEMPS:
        raise BenchError("calibration temperature %g C is none of %s" % (temp, DRIFT_TEMPS))
    drift = []
    for other in () if doubled else DRIFT_TEMPS:
        if other == temp:
            cal_in, _, cal_locked, cal_pole = read_lock(records[1], vdd, "drift at %g C" % other)
            drift.append((other, (f_free_cal, cal_in, cal_locked, cal_pole)))
            continue
        vctrl = drift_vctrl(folder, band, other)
        drift.append((other, None if vctrl is None else
                      drift_run(folder, trim_code, band, vctrl, other, vdd)))

    figures = [("trim_f_lo_ghz", trim_f[codes.index(0)] / 1e9),
               ("trim_f_hi_ghz", trim_f[codes.index(255)] / 1e9),
               ("trim_span", span),
               ("trim_step_max_pct", step_pct),
               ("trim_step_max_code", step_code),
               ("trim_codes_measured", len(codes)),
               ("trim_code", trim_code),
               ("free_running_ghz", f_free / 1e9),
               ("lock_lo_ghz", low / 1e9),
               ("lock_hi_ghz", high / 1e9),
               ("lock_range_pct", 200 * half_range)]
    if swept:
        figures.append(("lock_sweep_pct_per_ns", 100 * blocks.SWEEP_RATE * 1e-9))
    figures.append(("centre_shift_pct", 100 * shift))
    if not doubled:
        figures += [("tracking_ratio", ratios[trim_code]),
                    ("tracking_code_lo", code_low),
                    ("tracking_ratio_code_lo", ratios[code_low]),
                    ("tracking_code_hi", code_high),
                    ("tracking_ratio_code_hi", ratios[code_high])]
    figures += [("tracking_pole_mhz", pole_hz / 1e6),
                ("lock_range_adler_pct",
                 200 * lockrange.adler_half_range(pole_hz, f_in - centre_hz) / f_in)]
    figures += theory
    for volt, (_, _, end_locked, end_pole) in zip(WINDOW_ENDS, window_ends):
        label = "v%03d" % round(100 * volt)
        figures.append(("locked_%s" % label, int(end_locked)))
        if end_locked:
            figures.append(("tracking_pole_mhz_%s" % label, end_pole / 1e6))

    in_lock = True
    for other, found in drift:
        label = temperature_label(other)
        figures.append(("drift_band_reach_%s" % label, int(found is not None)))
        if found is None:
            in_lock = False
            continue
        offset, margin = lockrange.drift_margin(*found, shift, half_range)
        figures += [("drift_locked_%s" % label, int(found[2])),
                    ("drift_offset_pct_%s" % label, offset),
                    ("drift_margin_pct_%s" % label, margin)]
        in_lock = in_lock and found[2]
    if not doubled:
        figures.append(("drift_in_lock", int(in_lock)))
    figures += [("ilfd_power_mw", ilfd_mw),
                ("cml_power_mw", conv_mw)]
    figures += coverage

    # Chain at the corner, at 125 C and with both vctrl low, none with doubled wires
    if not doubled:
        calls = [lambda: corner_chain(folder, mid, codes, trim_f, sparse, sparse_f),
                 lambda: low_vctrl_chain(folder, band, plan, trim_code)]
        if temp != CHAIN_HOT_TEMP:
            calls.insert(1, lambda: hot_chain(folder, mid))
        for found in blocks.side_by_side(*calls):
            figures += found
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "ilfd")
