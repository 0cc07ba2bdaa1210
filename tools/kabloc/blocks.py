# ==============================================================================
# blocks.py : oscillator and ILFD decks with their measurements
# ==============================================================================

import collections
import concurrent.futures
import math
import pathlib
import re
import sys

import numpy as np

from kabloc import measure, spice

STEP = 2e-12
EDGE = 10e-12
VCTRL_EDGE = 50e-12
CONTROL_OHMS = "1k"
VCTRL_OHMS = "{8.2k*res_scale}"

# Ring windows
RING_PERIODS = 7
RING_PERIODS_MIN = 5
RING_STARTUP = 0.6e-9
RING_SETTLE_VCTRL = 0.35e-9
RING_SETTLE_BAND = 0.3e-9
RING_GROUPS = 2

# ILFD windows
ILFD_PERIODS = 6
ILFD_PERIODS_MIN = 4
# The trim reference takes about 5 ns from a uic start at ss_0v665_125c, where
# the first code read 2 % high after 3 ns.
ILFD_STARTUP = 6e-9
ILFD_SETTLE_CODE = 0.6e-9
ILFD_SETTLE_TAU = 0.45e-9
ILFD_OVERSHOOT = 0.5
ILFD_SETTLE_TOL = 5e-4
ILFD_SETTLE_VCTRL = 1.2e-9
ILFD_TRIM_OSC = 128

# Priors for sizing windows, on the slow side of the typical corner. A window
# that still holds too few periods is run again, sized from what it did hold.
RING_PRIOR_PERIOD = (0.109e-9, 0.00474e-9)
ILFD_PRIOR = (2.0e9, 3.1)
PRIOR_SCALE = 0.8
RERUN_STRETCH = 3.0

# ILFD runs with the ring stopped step at 2 to 4 ps. A prior can be about twice
# off, a rate taken from measured codes a few percent, and a rate read at a
# coarse step a little low. Mismatch seed 8 ran at 2.1 times its prior at code
# 0, beyond the prior's margin, so only the rerun at a finer step holds it.
STEP_MAX = 4e-12
STEP_GRAIN = 0.1e-12
STEP_PERIOD_STEPS = 78
STEP_PRIOR_MARGIN = 2.0
STEP_EXPECTED_MARGIN = 1.25
STEP_RERUN_MARGIN = 1.01


class BlockError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Control schedules
# ------------------------------------------------------------------------------

class Schedule:
    """Control settings held, or ramped, over consecutive segments of one run.

    A setting is a number or a (start, end) pair for a linear ramp. Each
    segment keeps a reading window from settle to its end.
    """

    def __init__(self):
        self.segments = []

    def add(self, duration, settle=0.0, **settings):
        if not duration > settle >= 0:
            raise BlockError("segment of %g s with %g s to settle" % (duration, settle))
        self.segments.append((float(duration), float(settle), settings))

    @property
    def stop(self):
        return sum(segment[0] for segment in self.segments)

    def windows(self):
        found, start = [], 0.0
        for duration, settle, _ in self.segments:
            found.append((start + settle, start + duration))
            start += duration
        return found

    def values(self, key):
        found = []
        for _, _, settings in self.segments:
            if key not in settings:
                raise BlockError("segment without a %s setting" % key)
            value = settings[key]
            found.append(tuple(value) if isinstance(value, (tuple, list)) else (value, value))
        return found

    def source(self, key, text=lambda value: "%.5f" % value, edge=EDGE):
        """DC value or PWL text of one control."""
        pairs = self.values(key)
        if len({pair for pair in pairs}) == 1 and pairs[0][0] == pairs[0][1]:
            return text(pairs[0][0])
        points = [(0.0, pairs[0][0])]
        start = 0.0
        for index, (duration, _, _) in enumerate(self.segments):
            start += duration
            points.append((start, pairs[index][1]))
            if index + 1 < len(pairs):
                points.append((start + edge, pairs[index + 1][0]))
        return "pwl(%s)" % " ".join("%.6gp %s" % (time * 1e12, text(value))
                                     for time, value in points)

    def bit_source(self, key, bit):
        levels = Schedule()
        levels.segments = [(duration, settle, {"bit": settings[key] >> bit & 1})
                           for duration, settle, settings in self.segments]
        return levels.source("bit", lambda value: "{vdd}" if value else "0")


def controlled(name, net, value):
    """A control source behind its output resistance."""
    return ["V%s %s_src 0 %s" % (name, net, value),
            "R%s %s_src %s %s" % (name, net, net, CONTROL_OHMS)]


def code_sources(schedule, key, net, width):
    lines = []
    for bit in range(width):
        lines += controlled("%s%d" % (net, bit), "%s%d" % (net, bit),
                            schedule.bit_source(key, bit))
    return lines


def wire_loads(nets):
    return ["Cw_%s %s 0 {1f*cap_scale*wire_scale}" % (net, net) for net in nets]


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

ENABLE = "pwl(0 0 50p 0 70p {vdd})"


def ring_deck(schedule, enabled=True):
    """Ring, bias and band bank with the clock buffer, ILFD and divide-by-2 as loads.

    The ILFD runs on the ring's own tail reference at mid trim, as in
    calibration.
    """
    trim = " ".join("hi" if ILFD_TRIM_OSC >> bit & 1 else "0" for bit in range(8))
    lines = ["Vbias vdd_bias 0 {vdd}",
             "Vring vdd_ring 0 {vdd}",
             "Vbuf vdd_buf 0 {vdd}",
             "Vload vdd_load 0 {vdd}",
             "Vhi hi_src 0 {vdd}",
             "Rhi hi_src hi %s" % CONTROL_OHMS]
    lines += controlled("en", "ring_en", ENABLE if enabled else "0")
    lines += code_sources(schedule, "band", "band", 5)
    lines += ["Vsrc vctrl_src 0 %s" % schedule.source("vctrl", edge=VCTRL_EDGE),
              "Rsrc vctrl_src vctrl %s" % VCTRL_OHMS,
              "",
              "Xbias vctrl ring_en vbn vbp vtail vdd_bias 0 vco_bias",
              "Xring vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd_ring 0 ring_vco",
              "Xbuf clk clk_out vdd_buf 0 clock_buffer",
              "Cspine clk_out 0 {100f*cap_scale}",
              "Xilfd inj vtail %s ring_en ilfd_p ilfd_n vdd_load 0 ilfd" % trim,
              "Xdiv2 cal 0 div2_out vdd_load 0 tspc_div2"]
    lines += wire_loads(("vctrl", "vbn", "vbp", "vtail", "clk", "clk_out", "inj", "cal",
                         "div2_out", "ring_en", "ilfd_p", "ilfd_n"))
    return "\n".join(lines)


# fb_clk drives the PFD and the logic, two gate inputs beside its wire
FB_LOADS = ["Nfb_load1p fb_load1 fb_clk vdd vdd pmos_lvt l=20n nfin=2",
            "Nfb_load1n fb_load1 fb_clk 0 0 nmos_lvt l=20n nfin=2",
            "Nfb_load2p fb_load2 fb_clk vdd vdd pmos_lvt l=20n nfin=2",
            "Nfb_load2n fb_load2 fb_clk 0 0 nmos_lvt l=20n nfin=2"]


def ilfd_deck(schedule, ring_on, ilfd_on, kick=None, chain=True, kicks=(), fb_load=False):
    """Ring as driver, ILFD with converter, selector and divide-by-8 as load.

    The ILFD tail comes from a second vco_bias on cal_vctrl, held at the
    calibration voltage while the ring's vctrl moves. kick (time, volts,
    width) adds a short pulse on the ring's vctrl, a small phase step of the
    drive. kicks adds such pulses on top of a scheduled vctrl that is held
    at each kick. ring_on "scheduled" takes the ring enable from the
    schedule's ring_en setting. Without chain the selector and divide-by-8
    behind the converter are left out, since they cannot reach the ILFD.
    fb_load adds the two gate inputs that fb_clk drives in the core.
    """
    lines = ["Vsup vdd 0 {vdd}",
             "Vilfd vdd_ilfd 0 {vdd}",
             "Vconv vdd_conv 0 {vdd}"]
    if ring_on == "scheduled":
        ring_enable = schedule.source("ring_en", lambda value: "{vdd}" if value else "0")
    else:
        ring_enable = ENABLE if ring_on else "0"
    lines += controlled("ring_en", "ring_en", ring_enable)
    lines += controlled("ilfd_en", "ilfd_en", ENABLE if ilfd_on else "0")
    lines += controlled("cal_en", "cal_en", "{vdd}")
    lines += controlled("div2_sel", "div2_sel", "0")
    lines += controlled("div2_en", "div2_en", "0")
    lines += controlled("div_run", "div_run", "{vdd}")
    lines += code_sources(schedule, "trim", "trim", 8)
    lines += code_sources(schedule, "band", "band", 5)

    ring_source = schedule.source("vctrl", edge=VCTRL_EDGE)
    if kick:
        at, volts, width = kick
        base = schedule.values("vctrl")
        if len(set(base)) != 1 or base[0][0] != base[0][1]:
            raise BlockError("a kick needs a fixed ring vctrl")
        low, high = "%.5f" % base[0][0], "%.5f" % (base[0][0] + volts)
        ring_source = "pwl(0 %s %.6gp %s %.6gp %s %.6gp %s %.6gp %s)" % (
            low, at * 1e12, low, (at + EDGE) * 1e12, high, (at + width) * 1e12, high,
            (at + width + EDGE) * 1e12, low)
    if kicks:
        ring_source = kicked_source(schedule, kicks)
    lines += ["Vring_vctrl ring_vctrl_src 0 %s" % ring_source,
              "Vcal_vctrl cal_vctrl_src 0 %s" % schedule.source("cal_vctrl", edge=VCTRL_EDGE),
              "Rring_vctrl ring_vctrl_src ring_vctrl %s" % VCTRL_OHMS,
              "Rcal_vctrl cal_vctrl_src cal_vctrl %s" % VCTRL_OHMS,
              "",
              "Xbias ring_vctrl ring_en vbn vbp ring_vtail vdd 0 vco_bias",
              "Xring vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd 0 ring_vco",
              "Xbuf clk clk_out vdd 0 clock_buffer",
              "Cspine clk_out 0 {100f*cap_scale}",
              "Xdiv2 cal div2_en div2_out vdd 0 tspc_div2",
              "Nring_vtail_load vdd ring_vtail 0 0 nmos_lvt l=40n nfin=1",
              "",
              "Xcal_bias cal_vctrl cal_en cal_vbn cal_vbp vtail vdd 0 vco_bias",
              "Xilfd inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en "
              "ilfd_p ilfd_n vdd_ilfd 0 ilfd",
              "Xconvert ilfd_p ilfd_n ilfd_out vdd_conv 0 cml_to_cmos"]
    nets = ["ring_vctrl", "cal_vctrl", "vbn", "vbp", "ring_vtail", "cal_vbn", "cal_vbp", "vtail",
            "clk", "clk_out", "inj", "cal", "div2_out", "ilfd_p", "ilfd_n", "ilfd_out", "ring_en",
            "ilfd_en"]
    if chain:
        lines += ["Xselect ilfd_out div2_out div2_sel div_in vdd 0 div_select",
                  "Xdiv8 div_in div_run fb_clk vdd 0 tspc_div8",
                  "Cw_fb_clk fb_clk 0 {2f*cap_scale*wire_scale}"]
        nets.append("div_in")
        if fb_load:
            lines += FB_LOADS
    lines += wire_loads(nets)
    return "\n".join(lines)


def kicked_source(schedule, kicks):
    """PWL text of the ring's scheduled vctrl with a short pulse at each (time, volts, width)."""
    text = schedule.source("vctrl", edge=VCTRL_EDGE)
    if not text.startswith("pwl("):
        text = "pwl(0 %s %.6gp %s)" % (text, schedule.stop * 1e12, text)
    pairs = text[4:-1].split()
    points = [(float(pairs[index][:-1]) * 1e-12 if pairs[index].endswith("p")
               else float(pairs[index]), float(pairs[index + 1]))
              for index in range(0, len(pairs), 2)]
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    for at, volts, width in kicks:
        inside = (times >= at - EDGE) & (times <= at + width + 2 * EDGE)
        if np.any(inside):
            raise BlockError("a kick at %g s falls on a vctrl step" % at)
        base = float(np.interp(at, times, values))
        points += [(at, base), (at + EDGE, base + volts), (at + width, base + volts),
                   (at + width + EDGE, base)]
    points.sort()
    return "pwl(%s)" % " ".join("%.6gp %.5f" % (time * 1e12, value) for time, value in points)


def ilfd_alone_deck(schedule, enable=ENABLE, chain=False):
    """ILFD with its converter and own bias, ring stopped.

    A stopped ring only holds inj still, and the injector is AC coupled, so a
    held node behind the tap buffer's output resistance stands in for the
    ring, its bias, the clock buffer and the dividers. chain adds the
    selector on the ILFD input and the released divide-by-8 with the gate
    loads of fb_clk, with the stopped divide-by-2's output held low.
    """
    lines = ["Vsup vdd 0 {vdd}",
             "Vilfd vdd_ilfd 0 {vdd}",
             "Vconv vdd_conv 0 {vdd}",
             "Vinj inj_src 0 0",
             "Rinj inj_src inj %s" % CONTROL_OHMS]
    lines += controlled("ilfd_en", "ilfd_en", enable)
    lines += controlled("cal_en", "cal_en", "{vdd}")
    lines += code_sources(schedule, "trim", "trim", 8)
    lines += ["Vcal_vctrl cal_vctrl_src 0 %s" % schedule.source("cal_vctrl", edge=VCTRL_EDGE),
              "Rcal_vctrl cal_vctrl_src cal_vctrl %s" % VCTRL_OHMS,
              "",
              "Xcal_bias cal_vctrl cal_en cal_vbn cal_vbp vtail vdd 0 vco_bias",
              "Xilfd inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en "
              "ilfd_p ilfd_n vdd_ilfd 0 ilfd",
              "Xconvert ilfd_p ilfd_n ilfd_out vdd_conv 0 cml_to_cmos"]
    nets = ["cal_vctrl", "cal_vbn", "cal_vbp", "vtail", "inj", "ilfd_p", "ilfd_n", "ilfd_out",
            "ilfd_en"]
    if chain:
        lines += controlled("div2_sel", "div2_sel", "0")
        lines += controlled("div_run", "div_run", "{vdd}")
        lines += ["Vdiv2_out div2_out_src 0 0",
                  "Rdiv2_out div2_out_src div2_out %s" % CONTROL_OHMS,
                  "Xselect ilfd_out div2_out div2_sel div_in vdd 0 div_select",
                  "Xdiv8 div_in div_run fb_clk vdd 0 tspc_div8",
                  "Cw_fb_clk fb_clk 0 {2f*cap_scale*wire_scale}"] + FB_LOADS
        nets += ["div_in", "div2_out"]
    lines += wire_loads(nets)
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# The TSPC dividers' dynamic nodes leave the operating point without a solution
# at the cold corner, so every run starts from zero with uic and its end time is
# checked here.
def job(name, body, tstop, vectors, step=None, uic=True, saves=()):
    """One transient run. saves names vectors that ngspice keeps only when asked,
    such as a device's operating values, on top of every node."""
    text = "%gp" % ((step or STEP) * 1e12)
    control = spice.tran_line(text, tstop, uic)
    if saves:
        control = "save all %s\n%s" % (" ".join(saves), control)
    return {"name": name, "body": body, "vectors": vectors, "step": text,
            "options": "method=trap maxstep=%s" % text,
            "extra_control": control, "stop": tstop}


def run_jobs(jobs, folder):
    """Run jobs, each of which must reach its stop, within half its own step, or,
    if it may, end on a slip."""
    stops = [entry.pop("stop") for entry in jobs]
    results = spice.run_many(jobs, pathlib.Path(folder))
    for entry, data, stop in zip(jobs, results, stops):
        step = spice.parse_value(entry["step"]) if "step" in entry else STEP
        if data["time"][-1] >= stop - step / 2:
            continue
        if not (entry.get("pauses") and slip_marked(folder, entry["name"])):
            raise BlockError("%s: run stopped at %.4g s of %.4g s"
                             % (entry["name"], data["time"][-1], stop))
    return results


def vdd():
    return spice.corner()["vdd"]


# ------------------------------------------------------------------------------
# Frequency in held windows
# ------------------------------------------------------------------------------

def window_frequencies(edges, windows, periods, per_edge=1):
    """Frequency in Hz inside each (start, stop) window, from whole periods.

    edges are crossing times, per_edge of them a period (2 for both edges of
    a differential signal). A window holding fewer than periods whole periods
    reads NaN, so that the caller can run it again with a longer dwell.
    """
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise ValueError("edges: expected finite crossing times")
    if np.any(np.diff(edges) <= 0):
        raise ValueError("edges: times must rise")
    if int(periods) != periods or periods < 1 or per_edge not in (1, 2):
        raise ValueError("periods must be a positive integer, per_edge 1 or 2")
    found = []
    for start, stop in windows:
        if not stop > start:
            raise ValueError("window %g to %g s is empty" % (start, stop))
        inside = edges[(edges >= start) & (edges <= stop)]
        intervals = inside.size - 1
        intervals -= intervals % per_edge
        if intervals < periods * per_edge:
            found.append(np.nan)
            continue
        found.append(intervals / per_edge / (inside[intervals] - inside[0]))
    return np.array(found)


def window_counts(edges, windows, per_edge=1):
    """Whole periods seen inside each window, for sizing a rerun."""
    edges = np.asarray(edges, dtype=float)
    counts = []
    for start, stop in windows:
        inside = np.count_nonzero((edges >= start) & (edges <= stop))
        counts.append(max(inside - 1, 0) // per_edge)
    return np.array(counts)


def held_step(rate):
    """Time step (s) of a held run whose fastest rate is rate (Hz)."""
    if not (isinstance(rate, (int, float)) and math.isfinite(rate) and rate > 0):
        raise BlockError("no time step for a rate of %r Hz" % (rate,))
    grains = math.floor(1 / (STEP_PERIOD_STEPS * rate * STEP_GRAIN) * (1 + 1e-9))
    grains = min(max(grains, round(STEP / STEP_GRAIN)), round(STEP_MAX / STEP_GRAIN))
    return grains / round(1 / STEP_GRAIN)


def finer_step(name, rates, sized, step):
    """(step, rate that sized it) for a rerun of name when a measured rate beats
    the rate that sized its step, or None when the step holds every measured rate."""
    rates = np.asarray(rates, dtype=float)
    if not np.any(np.isfinite(rates)):
        return None
    fastest = float(np.nanmax(rates))
    if fastest <= sized:
        return None
    rerun = STEP_RERUN_MARGIN * fastest
    needed = held_step(rerun)
    if needed < step:
        return needed, rerun
    kept = "the finest allowed" if step <= STEP else "fine enough after rounding"
    print("blocks: %s ran at %.4g Hz, above the %.4g Hz that sized its %g ps step, which is "
          "kept as %s" % (name, fastest, sized, step * 1e12, kept), file=sys.stderr)
    return None


def rerun_fastest(rate, measured):
    """Highest rate (Hz) that sizes a setting's step, rate or less once it has been read.

    A window of length t that held n whole periods runs at less than (n + 2) / t,
    so a rerun of a part far below its prior keeps a step that its own rate
    allows, with the same margin as an expected rate.
    """
    if measured is None:
        return rate
    seen, length = measured
    return min(rate, STEP_EXPECTED_MARGIN * (seen + 2) / length)


def _held_runs(folder, tag, settings, plan, build, read, groups, fastest=None):
    """Run settings in groups, and once more for any window left without enough periods.

    plan(settings, previous, first) gives (duration, settle) of each setting,
    build(schedule) the deck body, read(data, windows) the frequencies and the
    period counts of each window. fastest(setting), if given, is the highest
    rate in Hz that a setting may run at, which sizes each run's own step in
    place of STEP. A run that reads faster than its step was sized for is run
    again at a step sized from what it read, and is a failed simulation if it
    reads faster still.
    """
    count = len(settings)
    found = np.full(count, np.nan)
    data_of = [None] * count
    pending = list(range(count))
    measured = {}
    for attempt in range(2):
        if not pending:
            break
        jobs, layouts = [], []
        for number, batch in enumerate(_balanced(pending, settings, plan, measured, groups)):
            schedule = Schedule()
            previous = None
            for index in batch:
                duration, settle = plan(settings[index], previous, previous is None,
                                        measured.get(index))
                schedule.add(duration, settle, **settings[index])
                previous = settings[index]
            name = "%s_%d%s" % (tag, number, "_long" if attempt else "")
            body, vectors = build(schedule)

            # The step holds STEP_PERIOD_STEPS steps in a period of the batch's fastest
            # planned rate, rounded down to STEP_GRAIN and kept from STEP to STEP_MAX.
            sized = step = None
            if fastest is not None:
                sized = max(rerun_fastest(fastest(settings[index]), measured.get(index))
                            for index in batch)
                step = held_step(sized)
            jobs.append(job(name, body, schedule.stop, vectors, step))
            layouts.append({"batch": batch, "windows": schedule.windows(), "name": name,
                            "deck": (body, schedule.stop, vectors), "sized": sized,
                            "step": step})
        results = run_jobs(jobs, folder)
        readings = [read(data, layout["windows"]) for layout, data in zip(layouts, results)]

        # Runs that met a faster rate than their step was sized for
        if fastest is not None:
            reruns = []
            for position, (layout, (rates, _)) in enumerate(zip(layouts, readings)):
                finer = finer_step(layout["name"], rates, layout["sized"], layout["step"])
                if finer is not None:
                    step, sized = finer
                    entry = job(layout["name"] + "_fine", *layout["deck"], step)
                    reruns.append((position, entry, sized, step))
            fine = run_jobs([rerun[1] for rerun in reruns], folder) if reruns else []
            for (position, entry, sized, step), data in zip(reruns, fine):
                rates, counts = read(data, layouts[position]["windows"])
                if finer_step(entry["name"], rates, sized, step) is not None:
                    raise spice.SimulationError(
                        "%s: ran at %.4g Hz, above the %.4g Hz its step was sized for"
                        % (entry["name"], np.nanmax(rates), sized))
                results[position] = data
                readings[position] = (rates, counts)

        for layout, data, (rates, counts) in zip(layouts, results, readings):
            batch, windows = layout["batch"], layout["windows"]
            for index, rate, seen, window in zip(batch, rates, counts, windows):
                found[index] = rate
                data_of[index] = (data, window)
                measured[index] = (seen, window[1] - window[0])
        pending = [index for index in range(count) if not np.isfinite(found[index])]
    if pending:
        raise BlockError("%s: settings %s hold too few periods even when run longer"
                         % (tag, pending[:5]))
    return found, data_of


def _balanced(pending, settings, plan, measured, groups):
    """Consecutive runs of the pending settings with about equal simulated time."""
    lengths = [plan(settings[index], settings[index], False, measured.get(index))[0]
               for index in pending]
    total = sum(lengths)
    batches, batch, done = [], [], 0.0
    for index, length in zip(pending, lengths):
        batch.append(index)
        done += length
        if done >= total * (len(batches) + 1) / groups and len(batches) < groups - 1:
            batches.append(batch)
            batch = []
    if batch:
        batches.append(batch)
    return batches


def _dwell(periods, prior_hz, measured):
    """Reading time for periods, from a prior or from a short window's count."""
    if measured is None:
        return periods / prior_hz
    seen, length = measured
    if seen >= 2:
        return 1.5 * periods * length / seen
    return RERUN_STRETCH * max(length, periods / prior_hz)


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

def ring_prior_hz(band):
    return PRIOR_SCALE / (RING_PRIOR_PERIOD[0] + RING_PRIOR_PERIOD[1] * band)


def ring_settings(bands, volts):
    """Band and vctrl settings in a serpentine order, so vctrl moves one point at a time."""
    settings = []
    for position, band in enumerate(bands):
        order = list(volts) if position % 2 == 0 else list(volts)[::-1]
        settings += [{"band": int(band), "vctrl": float(volt)} for volt in order]
    return settings


def _ring_plan(setting, previous, first, measured, periods=RING_PERIODS, expected=None):
    if first:
        settle = RING_STARTUP
    elif previous["vctrl"] != setting["vctrl"]:
        settle = RING_SETTLE_VCTRL
    else:
        settle = RING_SETTLE_BAND
    rate = ring_prior_hz(setting["band"]) if expected is None else expected(setting)
    return settle + _dwell(periods, rate, measured), settle


def ring_frequencies(folder, settings, deck="ring", vectors=("v(clk)",), groups=RING_GROUPS,
                     heading="", tag=None, periods=RING_PERIODS, least=RING_PERIODS_MIN,
                     expected=None):
    """Ring frequency of each {band, vctrl} setting, held settings stepped inside few runs.

    deck is "ring" (the oscillator's real loads) or "ilfd" (the ILFD bench's
    deck with the ILFD stopped). expected(setting), if given, is the rate in
    Hz that sizes the dwell of each setting in place of the prior. Each
    window is sized to hold periods whole periods of it, and one holding
    fewer than least is run again. Returns (Hz array, [(data, window)] per
    setting).
    """
    level = vdd() / 2
    signal = "v(clk)" if deck == "ring" else "v(inj)"

    def build(schedule):
        if deck == "ring":
            return heading + ring_deck(schedule), list(vectors)
        for key, value in (("trim", 0), ("cal_vctrl", level)):
            for segment in schedule.segments:
                segment[2].setdefault(key, value)
        body = ilfd_deck(schedule, ring_on=True, ilfd_on=False, chain=False)
        return heading + body, sorted({signal, *vectors})

    def read(data, windows):
        edges = measure.crossings(data["time"], data[signal], level, "rise")
        return (window_frequencies(edges, windows, least),
                window_counts(edges, windows))

    def plan(setting, previous, first, measured):
        return _ring_plan(setting, previous, first, measured, periods, expected)

    return _held_runs(folder, tag or "ring_" + deck, settings, plan, build, read, groups)


def ring_table(folder, volts=(0.20, 0.35, 0.50), bands=range(32), every_point=False):
    """Ring frequency in Hz, [band, volt], with the oscillator's real loads.

    Every band shares one fractional tuning curve within 0.1 % (bands 0, 10 and
    31 at tt_0v70_25c), so by default each band is read at the middle volt and
    the first band alone at every volt, which costs about a third of reading
    every point. every_point reads each band at each volt.
    """
    bands, volts = list(bands), [float(volt) for volt in volts]
    if every_point:
        settings = ring_settings(bands, volts)
    else:
        middle = volts[len(volts) // 2]
        settings = [{"band": int(bands[0]), "vctrl": volt} for volt in volts if volt != middle]
        settings += [{"band": int(band), "vctrl": middle} for band in bands]
    found, _ = ring_frequencies(folder, settings)
    rates = {(entry["band"], entry["vctrl"]): rate for entry, rate in zip(settings, found)}
    if every_point:
        return np.array([[rates[(band, volt)] for volt in volts] for band in bands])
    shape = np.array([rates[(bands[0], volt)] for volt in volts]) / rates[(bands[0], middle)]
    return np.array([rates[(band, middle)] * shape for band in bands])


# ------------------------------------------------------------------------------
# ILFD free-running frequency, ring stopped
# ------------------------------------------------------------------------------

def ilfd_prior_hz(code):
    return PRIOR_SCALE * ILFD_PRIOR[0] * ILFD_PRIOR[1] ** (code / 255)


def code_settle(code_from, code_to):
    """Settling time after a trim step, from its size.

    The injector's gate bias overshoots a code step by about half the
    frequency step and decays with a time constant near 0.45 ns, so a jump
    across the staircase needs several times the wait of a single code.
    """
    jump = abs(math.log(ilfd_prior_hz(code_to) / ilfd_prior_hz(code_from)))
    if jump == 0:
        return ILFD_SETTLE_CODE
    return max(ILFD_SETTLE_CODE,
               ILFD_SETTLE_TAU * math.log(ILFD_OVERSHOOT * jump / ILFD_SETTLE_TOL))


def _ilfd_plan(setting, previous, first, measured, expected=None, periods=ILFD_PERIODS):
    if first:
        settle = ILFD_STARTUP
    else:
        settle = code_settle(previous["trim"], setting["trim"])
        if previous["cal_vctrl"] != setting["cal_vctrl"]:
            settle = max(settle, ILFD_SETTLE_VCTRL)
    rate = ilfd_prior_hz(setting["trim"]) if expected is None else expected(setting["trim"])
    return settle + _dwell(periods, rate, measured), settle


def ilfd_frequencies(folder, settings, tag="ilfd", groups=1, heading="", expected=None,
                     periods=ILFD_PERIODS, least=ILFD_PERIODS_MIN):
    """Free-running ILFD output frequency of each {trim, cal_vctrl} setting, ring stopped.

    expected(code), if given, is the rate in Hz that sizes the dwell of each
    setting in place of the prior. Each window is sized to hold periods whole
    periods of it, and one holding fewer than least is run again. The same
    rate, times STEP_EXPECTED_MARGIN or STEP_PRIOR_MARGIN, sizes each run's step.
    """
    def build(schedule):
        return heading + ilfd_alone_deck(schedule), ["v(ilfd_p)", "v(ilfd_n)"]

    def read(data, windows):
        swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
        edges = measure.crossings(data["time"], swing, 0.0, "both")
        return (window_frequencies(edges, windows, least, per_edge=2),
                window_counts(edges, windows, per_edge=2))

    def plan(setting, previous, first, measured):
        return _ilfd_plan(setting, previous, first, measured, expected, periods)

    def fastest(setting):
        if expected is None:
            return STEP_PRIOR_MARGIN * ilfd_prior_hz(setting["trim"])
        return STEP_EXPECTED_MARGIN * expected(setting["trim"])

    return _held_runs(folder, tag, settings, plan, build, read, groups, fastest)


def ilfd_staircase(folder, codes, vctrl, tag="staircase", expected=None,
                   periods=ILFD_PERIODS, least=ILFD_PERIODS_MIN, heading=""):
    """Free-running ILFD output frequency in Hz at each trim code, ring stopped.

    expected, periods and least size and accept the windows, and heading
    leads the deck, as in ilfd_frequencies.
    """
    codes = [int(code) for code in codes]
    if not codes or min(codes) < 0 or max(codes) > 255:
        raise BlockError("trim codes must lie in 0 to 255")
    settings = [{"trim": code, "cal_vctrl": float(vctrl)} for code in codes]
    found, _ = ilfd_frequencies(folder, settings, tag=tag, heading=heading, expected=expected,
                                periods=periods, least=least)
    return found


# ------------------------------------------------------------------------------
# ILFD counted through the converter and the divide-by-8
# ------------------------------------------------------------------------------

# A window holds CHAIN_PERIODS whole fb_clk periods with a rate 30 % below the
# expected one, after CHAIN_RESYNC periods in which a divider that has just
# started may still be leaving a held state.
CHAIN_PERIODS = 3
CHAIN_RESYNC = 1
CHAIN_RATIO = 8
CHAIN_RETRY_STEPS = (1.5e-12, 1e-12)

# A divide-by-8 edge can stop a held run with a time step too small, at a time
# that moves with any small change of the deck, as at tt_0v70_25c with a 3 ps
# step, while the same deck runs through at 2 and 2.5 ps. Such a run is made
# once more at a finer step, and any other error fails it.
TIME_STEP_STOP = re.compile(r"timestep too small", re.IGNORECASE)


def chain_rates(folder, settings, expected, tag="chain", heading="", ring_on=False):
    """ILFD output and fb_clk rates in Hz of each held setting, in one run.

    settings are dicts of trim and cal_vctrl (the ILFD tail's vctrl), and,
    with ring_on, band and vctrl of the running ring (ilfd_deck); with the
    ring stopped the ILFD runs in ilfd_alone_deck. Both decks carry the
    selector, the released divide-by-8 and fb_clk's gate loads.
    expected(setting) is the ILFD rate in Hz that sizes each window. A
    window in which the ILFD or fb_clk gives fewer than CHAIN_PERIODS whole
    periods reads 0 Hz for it, since a stalled chain is the finding and not a
    failed run.
    """
    schedule = Schedule()
    previous = None
    for setting in settings:
        rate = float(expected(setting))
        if not (math.isfinite(rate) and rate > 0):
            raise BlockError("%s: no expected rate for %r" % (tag, setting))
        if previous is None:
            settle = ILFD_STARTUP + (RING_STARTUP if ring_on else 0.0)
        else:
            settle = code_settle(previous["trim"], setting["trim"])
            if previous["cal_vctrl"] != setting["cal_vctrl"]:
                settle = max(settle, ILFD_SETTLE_VCTRL)
        settle += CHAIN_RESYNC * CHAIN_RATIO / rate
        schedule.add(settle + (CHAIN_PERIODS + 2) * CHAIN_RATIO / rate, settle, **setting)
        previous = setting
    if ring_on:
        body = ilfd_deck(schedule, True, True, chain=True, fb_load=True)
    else:
        body = ilfd_alone_deck(schedule, chain=True)

    # Both decks run at STEP, as the divider decks do. With the ring stopped, held
    # steps of 3 and 4 ps stopped ngspice (time step too small) at rising edges of
    # fb_clk at tt_0v70_25c and ff_0v735_m40c, and STEP itself, and 2.5 ps, once at
    # ff_0v735_m40c, where 1.5 ps ran through. A run stopped so is made again at
    # 1.5 ps and then at 1 ps.
    vectors = ["v(ilfd_p)", "v(ilfd_n)", "v(fb_clk)"]
    steps = [STEP] + list(CHAIN_RETRY_STEPS)
    for attempt, step in enumerate(steps):
        name = tag if attempt == 0 else "%s_retry%d" % (tag, attempt)
        try:
            data, = run_jobs([job(name, heading + body, schedule.stop, vectors, step)], folder)
            break
        except spice.SimulationError as error:
            if not TIME_STEP_STOP.search(str(error)) or attempt + 1 == len(steps):
                raise
            print("blocks: %s stopped with a time step too small at %g ps, run again at %g ps"
                  % (name, step * 1e12, steps[attempt + 1] * 1e12), file=sys.stderr)
    level = vdd() / 2
    windows = schedule.windows()
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    ilfd_edges = measure.crossings(data["time"], swing, 0.0, "both")
    fb_edges = measure.crossings(data["time"], data["v(fb_clk)"], level, "rise")
    ilfd_hz = window_frequencies(ilfd_edges, windows, CHAIN_RATIO * CHAIN_PERIODS, per_edge=2)
    fb_hz = window_frequencies(fb_edges, windows, CHAIN_PERIODS)
    return np.nan_to_num(ilfd_hz, nan=0.0), np.nan_to_num(fb_hz, nan=0.0)


def chain_counts(ilfd_hz, fb_hz, tolerance=0.01):
    """True where fb_clk runs at the ILFD's rate over CHAIN_RATIO within tolerance."""
    ilfd_hz, fb_hz = np.asarray(ilfd_hz, dtype=float), np.asarray(fb_hz, dtype=float)
    if ilfd_hz.shape != fb_hz.shape or not np.all(np.isfinite(ilfd_hz) & np.isfinite(fb_hz)):
        raise ValueError("chain rates: expected two finite arrays of one shape")
    if np.any(ilfd_hz < 0) or np.any(fb_hz < 0):
        raise ValueError("chain rates: negative rate")
    running = (ilfd_hz > 0) & (fb_hz > 0)
    ratio = np.divide(CHAIN_RATIO * fb_hz, ilfd_hz, out=np.zeros_like(fb_hz), where=running)
    return running & (np.abs(ratio - 1) <= tolerance)


def chain_threshold(read, codes=256):
    """Lowest trim code at which the chain counts, codes when none does, and the codes read.

    read(code) gives the ILFD and fb_clk rates of that code alone
    (chain_rates). A mended chain counts at code 0, so code 0 is read first
    and ends the search when it counts. Otherwise the chain counts above a
    threshold, which is bisected between the highest code read stalled and
    the lowest read counting.
    """
    read_codes = []

    def counts(code):
        found = chain_counts(*read(code))
        if found.shape != (1,):
            raise ValueError("chain rates of code %d: expected one reading" % code)
        read_codes.append(code)
        return bool(found[0])

    if counts(0):
        return 0, read_codes
    stalled, counting = 0, codes
    while counting - stalled > 1:
        middle = (stalled + counting) // 2
        if counts(middle):
            counting = middle
        else:
            stalled = middle
    return counting, read_codes


# The cold start's trim can end one or two codes below the nearest one
CHAIN_BELOW = 2


def chain_codes(codes, frequencies, target, below=CHAIN_BELOW):
    """Codes to hold for target (Hz): the measured code nearest it and the below codes under it.

    A target beyond an end of the staircase by more than half the step from
    the end code to its neighbour is out of the trim's reach and gives no
    codes. The nearest code must have its neighbours measured.
    """
    codes, rates = trim_points(codes, frequencies)
    if not (math.isfinite(target) and target > 0) or int(below) != below or below < 0:
        raise ValueError("target must be a positive rate and below a whole count")
    code, interior = nearest_code(codes, rates, target)
    if not interior:
        raise ValueError("code %d nearest %.4g Hz has an unmeasured neighbour" % (code, target))
    index = int(np.flatnonzero(codes == code)[0])
    if code == 0 and target < rates[index]:
        beyond, step = rates[index] / target, rates[index + 1] / rates[index]
    elif code == 255 and target > rates[index]:
        beyond, step = target / rates[index], rates[index] / rates[index - 1]
    else:
        beyond, step = 1.0, 1.0
    if math.log(beyond) > math.log(step) / 2:
        return []
    return [held for held in range(code - int(below), code + 1) if held >= 0]


def chain_misses(groups, counted, below=CHAIN_BELOW):
    """(codes missed, lowest held code that does not count, or None).

    groups holds each target's codes from chain_codes, and counted maps
    every held code to whether fb_clk counts the ILFD there. A target out
    of reach counts as below + 1 codes missed.
    """
    held = sorted({code for group in groups for code in group})
    absent = [code for code in held if code not in counted]
    if absent:
        raise ValueError("no chain reading at codes %s" % absent)
    missed = [code for code in held if not counted[code]]
    unreached = sum(1 for group in groups if not group)
    return len(missed) + unreached * (int(below) + 1), (missed[0] if missed else None)


def ilfd_track(folder, code, vctrl, delta):
    """d ln f / d vctrl of the free-running ILFD (1/V), its own bias stepped about vctrl."""
    volts = [vctrl, vctrl - delta, vctrl + delta]
    settings = [{"trim": int(code), "cal_vctrl": float(volt)} for volt in volts]
    found, _ = ilfd_frequencies(folder, settings, tag="tracking")
    return tracking_rate(found[1], found[0], found[2], delta)


def tracking_rate(f_low, f_mid, f_high, delta):
    """d ln f / d v from frequencies at v - delta, v and v + delta."""
    values = [float(value) for value in (f_low, f_mid, f_high, delta)]
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise ValueError("tracking needs positive finite frequencies and step")
    return (values[2] - values[0]) / values[1] / (2 * values[3])


# ------------------------------------------------------------------------------
# ILFD tail node at its operating point
# ------------------------------------------------------------------------------

TAIL_NODE = "xilfd.tail1"
INJECTOR = "@n.xilfd.ninj"
INJECTOR_CURRENT = INJECTOR + "[ids]"
TAIL_LOW = 1 / 64


def ilfd_tail(folder, code, vctrl, frequency, heading="", tag="tail"):
    """Impedances of the mixer's tail node at frequency and at TAIL_LOW of it, the
    injector's bias (A) and its gds (S), all at the operating point.

    Ring stopped and ILFD enabled from the start, so that the operating
    point is the balanced ring. A unit AC current into the tail node gives
    its impedance.
    """
    schedule = Schedule()
    schedule.add(1e-9, trim=int(code), cal_vctrl=float(vctrl))
    body = "\n".join([heading + ilfd_alone_deck(schedule, enable="{vdd}"),
                      "Itail_probe 0 %s dc 0 ac 1" % TAIL_NODE])
    points = int(round(1 / TAIL_LOW))
    control = "\n".join(["ac lin %d %.9g %.9g" % (points, frequency * TAIL_LOW, frequency),
                         "let tail_re = real(v(%s))" % TAIL_NODE,
                         "let tail_im = imag(v(%s))" % TAIL_NODE,
                         "let bias = tail_re * 0 + %s" % INJECTOR_CURRENT,
                         "let gds = tail_re * 0 + %s[gds]" % INJECTOR])
    data = spice.run(tag, body, pathlib.Path(folder) / tag, ["tail_re", "tail_im", "bias", "gds"],
                     options="method=trap", extra_control=control)
    values = [data[name] for name in ("frequency", "tail_re", "tail_im", "bias", "gds")]
    if any(value.size != points or not np.all(np.isfinite(value)) for value in values):
        raise BlockError("%s: expected %d finite AC points" % (tag, points))
    if abs(values[0][-1] / frequency - 1) > 1e-6 or abs(values[0][0] / frequency / TAIL_LOW - 1) > 1e-6:
        raise BlockError("%s: AC points from %g to %g Hz, not at %g Hz"
                         % (tag, values[0][0], values[0][-1], frequency))
    return (complex(values[1][-1], values[2][-1]), complex(values[1][0], values[2][0]),
            float(values[3][0]), float(values[4][0]))


# ------------------------------------------------------------------------------
# Trim staircase
# ------------------------------------------------------------------------------

def sparse_codes(chosen=None, around=3):
    """CI's trim codes: both ends, each carry of the three upper bits, and chosen +/- around."""
    codes = {0, 255}
    for carry in range(32, 256, 32):
        codes.update((carry - 1, carry))
    if chosen is not None:
        codes.update(code for code in range(chosen - around, chosen + around + 1)
                     if 0 <= code <= 255)
    return sorted(codes)


def bracket_codes(codes, frequencies, low_hz, high_hz):
    """Highest code at or below low_hz and lowest code at or above high_hz.

    A staircase that never falls to low_hz gives its lowest code, and one
    that never reaches high_hz its highest.
    """
    codes = np.asarray(codes)
    rates = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != rates.shape or codes.size == 0:
        raise ValueError("codes and frequencies must be equal, non-empty 1-D lists")
    if not np.all(np.isfinite(rates)) or not 0 < low_hz < high_hz:
        raise ValueError("frequencies must be finite and 0 < low_hz < high_hz")
    low = codes[rates <= low_hz]
    high = codes[rates >= high_hz]
    return (int(low.max()) if low.size else int(codes.min()),
            int(high.min()) if high.size else int(codes.max()))


def trim_points(codes, frequencies):
    """Measured trim codes and their frequencies as arrays in code order, checked."""
    codes = np.asarray(codes)
    rates = np.asarray(frequencies, dtype=float)
    if codes.ndim != 1 or codes.shape != rates.shape or codes.size < 2:
        raise ValueError("trim codes and frequencies must be equal 1-D lists of two or more")
    if not np.all(np.isfinite(rates)) or np.any(rates <= 0):
        raise ValueError("trim frequencies must be positive and finite")
    order = np.argsort(codes)
    codes, rates = codes[order], rates[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a trim code appears twice")
    return codes, rates


def trim_figures(codes, frequencies):
    """Span, largest step and its code over the measured codes, adjacent codes only.

    Returns (span, step_pct, step_code): span is the highest code's frequency
    over the lowest's, and the step is the largest rise between two measured
    codes that differ by one. A frequency that does not rise with the code
    raises, and so does a set without adjacent pairs.
    """
    codes, rates = trim_points(codes, frequencies)
    falls = np.flatnonzero(np.diff(rates) <= 0)
    if falls.size:
        raise ValueError("trim is not monotonic between codes %d and %d"
                         % (codes[falls[0]], codes[falls[0] + 1]))
    adjacent = np.flatnonzero(np.diff(codes) == 1)
    if adjacent.size == 0:
        raise ValueError("no two adjacent trim codes were measured")
    steps = rates[adjacent + 1] / rates[adjacent] - 1
    worst = int(np.argmax(steps))
    return rates[-1] / rates[0], 100 * steps[worst], int(codes[adjacent[worst]])


def nearest_code(codes, frequencies, target):
    """Measured code whose frequency is nearest target, and whether the answer is interior.

    Interior means a measured code on each side of it is one step away, so
    that no unmeasured code could lie nearer.
    """
    codes = np.asarray(codes)
    rates = np.asarray(frequencies, dtype=float)
    if codes.shape != rates.shape or codes.size == 0 or not np.all(np.isfinite(rates)):
        raise ValueError("codes and frequencies must be equal, finite and non-empty")
    best = int(np.argmin(np.abs(rates - target)))
    code = int(codes[best])
    measured = set(int(value) for value in codes)
    interior = ((code - 1 in measured or code == 0) and (code + 1 in measured or code == 255))
    return code, interior


def code_estimate(codes, frequencies, target):
    """Code whose frequency reaches target, interpolated on log frequency."""
    codes = np.asarray(codes, dtype=float)
    rates = np.asarray(frequencies, dtype=float)
    order = np.argsort(codes)
    codes, rates = codes[order], rates[order]
    if not np.all(np.diff(rates) > 0):
        raise ValueError("trim is not monotonic")
    return int(round(float(np.interp(math.log(target), np.log(rates), codes))))


# ------------------------------------------------------------------------------
# Lock edge in a swept run
# ------------------------------------------------------------------------------

def first_slip(drive_edges, output_edges, start, ratio=2, slip=0.25, around=8):
    """(time, drive Hz) of the first cycle slip of the output against the drive over ratio.

    The output's phase against the drive divided by ratio is read at every
    rising output edge from start. A locked divider keeps it within an
    eighth of a cycle of its lock point over the whole range, and a slip
    moves it by half a cycle, so the slip is where it first leaves its value
    at start by slip cycles. The drive's rate there is read over around drive
    cycles either side. The record must slip.
    """
    drive = np.asarray(drive_edges, dtype=float)
    output = np.asarray(output_edges, dtype=float)
    for name, edges in (("drive", drive), ("output", output)):
        if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
            raise ValueError("%s edges: expected finite crossing times" % name)
        if np.any(np.diff(edges) <= 0):
            raise ValueError("%s edges: times must rise" % name)
    if not ratio > 0 or not 0 < slip < 0.5 or int(around) != around or around < 1:
        raise ValueError("ratio must be positive, slip inside 0 to 0.5, around a whole count")

    # Phase of each output edge against the divided drive
    output = output[(output >= start) & (output > drive[0]) & (output < drive[-1])]
    if output.size < 4:
        raise ValueError("%d output edges after start, too few for a sweep" % output.size)
    phase = np.arange(output.size) - np.interp(output, drive, np.arange(drive.size)) / ratio
    moved = np.flatnonzero(np.abs(phase - phase[0]) > slip)
    if moved.size == 0:
        raise ValueError("the output never slips against the drive")
    time = output[moved[0]]

    # Drive rate at the slip
    index = int(np.searchsorted(drive, time))
    low, high = max(index - around, 0), min(index + around, drive.size - 1)
    if high - low < around:
        raise ValueError("the slip lies at the end of the drive record")
    return float(time), float((high - low) / (drive[high] - drive[low]))


# ------------------------------------------------------------------------------
# Ring plan for the ILFD runs
# ------------------------------------------------------------------------------

class RingPlan:
    """Ring frequency against band and vctrl, for aiming the ILFD runs.

    Every band shares one fractional tuning curve within a few 0.1 %, so the
    plan holds each band's rate at the reference vctrl and one band's curve.
    Aims need not be exact, because every ILFD run reads the ring's own rate.
    """

    def __init__(self, band_hz, volts, curve_hz, v_ref):
        self.band_hz = np.asarray(band_hz, dtype=float)
        self.volts = np.asarray(volts, dtype=float)
        curve = np.asarray(curve_hz, dtype=float)
        if not (np.all(np.isfinite(self.band_hz)) and np.all(np.isfinite(curve))):
            raise BlockError("ring plan with a missing rate")
        if np.any(np.diff(self.volts) <= 0) or np.any(np.diff(curve) <= 0):
            raise BlockError("ring rate does not rise with vctrl over %s V" % self.volts)
        if np.any(np.diff(self.band_hz) >= 0):
            raise BlockError("ring rate does not fall with the band code")
        self.shape = curve / np.interp(v_ref, self.volts, curve)
        self.v_ref = v_ref

    def frequency(self, band, vctrl):
        return self.band_hz[band] * np.interp(vctrl, self.volts, self.shape)

    def vctrl(self, band, target):
        return float(np.interp(target / self.band_hz[band], self.shape, self.volts))

    def setting(self, *targets):
        """Band and vctrl of each target, one band for all, nearest the reference vctrl."""
        best = None
        for band, rate in enumerate(self.band_hz):
            ends = rate * self.shape[[0, -1]]
            if not all(ends[0] <= target <= ends[1] for target in targets):
                continue
            volts = [self.vctrl(band, target) for target in targets]
            distance = max(abs(volt - self.v_ref) for volt in volts)
            if best is None or distance < best[2]:
                best = (band, volts, distance)
        if best is None:
            raise BlockError("no band reaches %s Hz" % ", ".join("%.4g" % t for t in targets))
        return best[0], best[1]

    def reach(self):
        return self.band_hz[-1] * self.shape[0], self.band_hz[0] * self.shape[-1]


# ------------------------------------------------------------------------------
# Swept lock edges
# ------------------------------------------------------------------------------

# The hold first waits out the ILFD's start-up from uic, then reads lock over a
# count of output periods (8 periods are 2.5 ns at 3.2 GHz). At ss_0v665_125c,
# with the hold 6 % below the centre, the output still ran 0.2 % off half the
# drive at 3.5 ns and was on it by 4.5 ns (whole run of commit ede2cab).
LOCK_SETTLE = 5e-9
LOCK_CHECK_PERIODS = 8
LOCK_RATE_TOL = 2e-4
LOCK_DRIFT_TOL = 0.05
HOLD_DEPTH = 0.5
APPROACH_RATE = 1e7
APPROACH_SETTLE = 0.5e-9
SWEEP_RATE = 5e5
SWEEP_INSIDE = 0.025
SWEEP_OUTSIDE = 0.02
SWEEP_TRIES = 3
HALF_RANGE_GUESS = 0.14
SWEEP_VECTORS = ["v(inj)", "v(ilfd_p)", "v(ilfd_n)"]


# ------------------------------------------------------------------------------
# Swept runs that end after the first slips
# ------------------------------------------------------------------------------

# All that a swept run reads after its first slip is the drive rate over 8
# cycles about it, so the run ends SLIP_AFTER after the output's edge count
# has moved SLIP_COUNT drive edges against the drive's, which takes more than
# a whole drive cycle of slip (a locked count moves by 3 at most, with the
# output's edge between the drive's). ngspice checks the count itself every
# SLIP_CHECK of simulated time. Each check stops on a vector, which ngspice
# warns sets no breakpoint; a number would set one and move the time steps.
SLIP_CHECK = 2e-9
SLIP_COUNT = 4
SLIP_AFTER = 2e-9
SLIP_MARK = "kabloc: out of step"


def slip_control(step, stop, start, level, ratio=2):
    """Control lines of a transient to stop (s) that ends once the ILFD has slipped.

    From start on, rising edges of v(inj) at level less ratio times those of
    v(ilfd_p) - v(ilfd_n) are counted. Once the count has moved by
    SLIP_COUNT from its value one check after start, a line holding
    SLIP_MARK is printed and the run goes on for SLIP_AFTER. A run that
    stops moving ends the loop too, short and without the mark.
    """
    if not 0 <= start < stop or not ratio > 0:
        raise BlockError("slip count from %g s in a run to %g s" % (start, stop))
    first = start + SLIP_CHECK
    lines = ["stop when time > %.9g" % first,
             spice.tran_line(step, stop),
             "let kb_done = 0",
             "let kb_first = 1",
             "let kb_ref = 0",
             "let kb_last = -1",
             "while kb_done eq 0",
             "delete all",
             "let kb_n = length(time)",
             "let kb_now = time[kb_n - 1]",
             "if (kb_now ge %.9g) or (kb_now le kb_last)" % (stop - STEP / 2),
             "let kb_done = 1",
             "else",
             "let kb_last = kb_now",
             "let kb_in = v(inj) gt %.6g" % level,
             "let kb_out = (v(ilfd_p) - v(ilfd_n)) gt 0",
             "let kb_late = time gt %.9g" % start,
             "let kb_in_up = (kb_in[1,kb_n-1] - kb_in[0,kb_n-2]) gt 0",
             "let kb_out_up = (kb_out[1,kb_n-1] - kb_out[0,kb_n-2]) gt 0",
             "let kb_count = mean((kb_in_up - %g * kb_out_up) * kb_late[1,kb_n-1]) * (kb_n - 1)"
             % ratio,
             "if kb_first eq 1",
             "let kb_ref = kb_count",
             "let kb_first = 0",
             "end",
             "let kb_next = kb_now + %.9g" % SLIP_CHECK,
             "if abs(kb_count - kb_ref) ge %d" % SLIP_COUNT,
             'echo "%s by $&kb_count edges at $&kb_now s"' % SLIP_MARK,
             "let kb_next = kb_now + %.9g" % SLIP_AFTER,
             "let kb_done = 1",
             "end",
             "stop when time > kb_next",
             "resume",
             "end",
             "end"]
    return "\n".join(lines)


def slip_job(name, body, tstop, vectors, start):
    """A job() that may end once the ILFD has slipped, counted from start (s)."""
    entry = job(name, body, tstop, vectors)
    entry["extra_control"] = slip_control(entry["step"], tstop, start, vdd() / 2)
    entry["pauses"] = True
    return entry


def slip_marked(folder, name):
    """True when the log of run name says that it ended on a slip."""
    log = pathlib.Path(folder) / name / (name + ".log")
    return log.is_file() and SLIP_MARK in log.read_text(errors="replace")


def sweep_schedule(code, cal_vctrl, band, volts, rate, targets):
    """Hold, fast approach and slow sweep of the ring's vctrl, in one band.

    volts and targets hold the hold, sweep start and sweep end points.
    """
    hold, start, end = volts
    f_hold, f_start, f_end = targets
    schedule = Schedule()
    common = {"trim": int(code), "band": int(band), "cal_vctrl": float(cal_vctrl)}
    schedule.add(LOCK_SETTLE + LOCK_CHECK_PERIODS * 2 / f_hold, LOCK_SETTLE, vctrl=hold, **common)
    approach = abs(math.log(f_start / f_hold)) / APPROACH_RATE
    schedule.add(approach + APPROACH_SETTLE, vctrl=(hold, start), **common)
    schedule.add(abs(math.log(f_end / f_start)) / rate, vctrl=(start, end), **common)
    return schedule


def sweep_reading(data, level, sweep_start, hold):
    """(locked in the hold, slip time, ring Hz at the slip, slipped before sweep_start).

    The hold (start, end) is judged by the static lock test with the
    injection-rate tolerance. The run then goes on to the first cycle slip.
    """
    time = data["time"]
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    check, acquire = hold
    window = time <= acquire
    try:
        _, _, held = measure.injection_lock(time[window], data["v(inj)"][window], swing[window],
                                            level, 0.0, check,
                                            rate_tol=LOCK_RATE_TOL, drift_tol=LOCK_DRIFT_TOL)
    except ValueError:
        held = False
    if not held:
        return False, None, None, False
    drive = measure.crossings(time, data["v(inj)"], level, "rise")
    output = measure.crossings(time, swing, 0.0, "rise")
    try:
        slip_time, slip_hz = first_slip(drive, output, check)
    except ValueError as error:
        if "never slips" not in str(error):
            raise
        return True, None, None, False
    return True, slip_time, slip_hz, slip_time < sweep_start


def ilfd_lock_edges(folder, code, vctrl=None, plan=None, centre_hz=None,
                    half_range=HALF_RANGE_GUESS, rate=SWEEP_RATE, chain=False, tag="edge"):
    """Lowest and highest ring frequency (Hz) that the ILFD at code divides exactly by 2.

    Each edge is one run, with the ILFD tail on a second bias held at vctrl.
    The ring is held halfway to the guessed edge (half_range, a fraction of
    the centre) while the ILFD locks, ramped quickly to SWEEP_INSIDE within
    the guess, then swept at rate (fraction of the frequency a second) to
    SWEEP_OUTSIDE beyond it. An edge met during the fast ramp, or not met at
    all, aims the next run. plan and centre_hz are measured here when not given.
    """
    level = vdd() / 2
    vctrl = level if vctrl is None else vctrl
    if plan is None:
        plan = ring_plan(folder)
    if centre_hz is None:
        centre_hz = 2 * ilfd_staircase(folder, [code], vctrl, tag=tag + "_free")[0]
    low_reach, high_reach = plan.reach()
    edges, beyond = {}, []
    guess = {-1: half_range, +1: half_range}
    for attempt in range(SWEEP_TRIES):
        pending = [side for side in (-1, +1) if side not in edges]
        if not pending:
            break
        jobs, aims = [], []
        for side in pending:
            offsets = (HOLD_DEPTH * guess[side], max(guess[side] - SWEEP_INSIDE, 0.0),
                       guess[side] + SWEEP_OUTSIDE)
            targets = [centre_hz * (1 + side * offset) for offset in offsets]
            clipped = not low_reach * 1.01 < targets[2] < high_reach * 0.99

            # Hold, start and end clipped to the ring's reach in the same order, 1 % apart,
            # since at the fast corner even the hold can lie beyond it
            for index, margin in enumerate((0.03, 0.02, 0.01)):
                targets[index] = min(max(targets[index], low_reach * (1 + margin)),
                                     high_reach * (1 - margin))
            band, volts = plan.setting(*targets)
            schedule = sweep_schedule(code, vctrl, band, volts, rate, targets)
            name = "%s_%s_%d" % (tag, "low" if side < 0 else "high", attempt)
            body = ilfd_deck(schedule, True, True, chain=chain)
            hold = schedule.windows()[0]
            jobs.append(slip_job(name, body, schedule.stop, SWEEP_VECTORS, hold[1]))
            aims.append((side, clipped, schedule.windows()[2][0], hold, name, schedule.stop))
        for (side, clipped, sweep_start, hold, name, stop), data in zip(aims,
                                                                         run_jobs(jobs, folder)):
            held, _, slip_hz, early = sweep_reading(data, level, sweep_start, hold)
            if held and slip_hz is None and data["time"][-1] < stop - STEP / 2:
                raise BlockError("%s ended out of step at %.4g s, but shows no slip"
                                 % (name, data["time"][-1]))
            if not held:
                guess[side] *= HOLD_DEPTH
            elif early:
                guess[side] = abs(slip_hz / centre_hz - 1) - SWEEP_OUTSIDE
            elif slip_hz is not None:
                edges[side] = slip_hz
            elif clipped:
                # An edge beyond the ring's reach reads at the last locked rate, which
                # understates the range.
                drive = measure.crossings(data["time"], data["v(inj)"], level, "rise")
                edges[side] = float(8 / (drive[-1] - drive[-9]))
                beyond.append(side)
            else:
                guess[side] += SWEEP_INSIDE + SWEEP_OUTSIDE
    if len(edges) < 2:
        raise BlockError("lock edges not met within %d sweeps" % SWEEP_TRIES)
    for side in beyond:
        print("blocks: %s lock edge lies beyond the ring's reach, %.4g Hz is still locked"
              % ("low" if side < 0 else "high", edges[side]), file=sys.stderr)
    return edges[-1], edges[+1]


# ------------------------------------------------------------------------------
# Ring plan measured for the ILFD runs
# ------------------------------------------------------------------------------

PLAN_BANDS = (31, 28, 24, 20, 16, 12, 8, 4, 0)

# The benches read the ring plan over few periods, because it only aims the
# ILFD runs and picks the band, and every ILFD run reads the ring's own rate.
PLAN_PERIODS = 3
PLAN_LEAST = 2


def plan_bands(folder, vctrl, heading="", tag="plan", volts=(), periods=RING_PERIODS,
               least=RING_PERIODS_MIN):
    """(rate of every band at vctrl, band 0's rate at each of volts), ILFD stopped.

    The bands of PLAN_BANDS are read, with band 0's points in the same run,
    and the rest interpolated. A rate that does not fall with the band code
    raises. periods and least size and accept the windows as in
    ring_frequencies.
    """
    settings = [{"band": band, "vctrl": vctrl} for band in PLAN_BANDS]
    settings += [{"band": PLAN_BANDS[-1], "vctrl": volt} for volt in volts if volt != vctrl]
    found, _ = ring_frequencies(folder, settings, deck="ilfd", groups=1, heading=heading, tag=tag,
                                periods=periods, least=least)
    rates = {(entry["band"], entry["vctrl"]): rate for entry, rate in zip(settings, found)}
    order = np.argsort(PLAN_BANDS)
    band_hz = interpolate_bands([rates[(PLAN_BANDS[index], vctrl)] for index in order],
                                [PLAN_BANDS[index] for index in order])
    if np.any(np.diff(band_hz) >= 0):
        raise BlockError("ring rate does not fall with the band code")
    return band_hz, [rates[(PLAN_BANDS[-1], volt)] for volt in volts]


def ring_plan(folder, vctrl=None, heading="", tag="plan", periods=RING_PERIODS,
              least=RING_PERIODS_MIN):
    """RingPlan from a few bands at vctrl and band 0's tuning curve, ILFD stopped.

    periods and least size and accept the windows as in ring_frequencies.
    """
    level = vdd() / 2
    vctrl = level if vctrl is None else vctrl
    volts = sorted({0.0, 0.2, vctrl, 0.5, 2 * level})
    band_hz, curve = plan_bands(folder, vctrl, heading, tag, volts, periods, least)
    return RingPlan(band_hz, volts, curve, vctrl)


def side_by_side(*calls):
    """Run calls that each hold one ngspice process, as many at once as workers allow."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        return [future.result() for future in [pool.submit(call) for call in calls]]


TrimSearch = collections.namedtuple("TrimSearch", "codes rates sparse sparse_rates plan beside")
TRIM_AROUND = 3


def trim_search(folder, vctrl, target, beside=None, around=TRIM_AROUND):
    """ILFD trim codes about target, read free-running with the ring stopped.

    The sparse codes (sparse_codes) run beside the ring plan with the ILFD
    stopped (ring_plan over PLAN_PERIODS), then the codes within around of
    the code estimated for target, beside beside(plan) if given. Returns a
    TrimSearch: every measured code and its rate in Hz (sparse codes first),
    the sparse codes and rates alone, the plan and the result of beside (None
    without it).
    """
    sparse = sparse_codes()
    sparse_rates, plan = side_by_side(
        lambda: ilfd_staircase(folder, sparse, vctrl),
        lambda: ring_plan(folder, periods=PLAN_PERIODS, least=PLAN_LEAST))
    local = codes_about(sparse, sparse_rates, [target], around=around)
    calls = [lambda: ilfd_staircase(folder, local, vctrl, tag="local")]
    if beside is not None:
        calls.append(lambda: beside(plan))
    found = side_by_side(*calls)
    added = [code for code in local if code not in sparse]
    rates = np.concatenate([sparse_rates, [found[0][local.index(code)] for code in added]])
    return TrimSearch(sparse + added, rates, sparse, sparse_rates, plan,
                      found[1] if beside is not None else None)


def codes_about(sparse, sparse_rates, targets, measured=(), around=TRIM_AROUND):
    """Codes within around of each target's estimate from the sparse staircase, as in
    trim_search, less those already measured, in rising order."""
    codes = set()
    for target in targets:
        guess = min(max(code_estimate(sparse, sparse_rates, target), around), 255 - around)
        codes.update(range(guess - around, guess + around + 1))
    return sorted(codes - {int(code) for code in measured})


def vctrl_for(volts, rates, target):
    """vctrl where rates first rise through target, linear between points, or None."""
    volts = np.asarray(volts, dtype=float)
    rates = np.asarray(rates, dtype=float)
    if volts.ndim != 1 or volts.shape != rates.shape or volts.size < 2:
        raise ValueError("volts and rates must be equal 1-D lists of two or more")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(rates))):
        raise ValueError("volts and rates must be finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("volts must rise")
    below = np.flatnonzero((rates[:-1] <= target) & (rates[1:] > target))
    if below.size == 0:
        return None
    pair = slice(below[0], below[0] + 2)
    return float(np.interp(target, rates[pair], volts[pair]))


def interpolate_bands(rates, bands, count=32):
    """Every band's rate from a few, with the period linear in the band code between them."""
    periods = 1 / np.asarray(rates, dtype=float)
    return 1 / np.interp(np.arange(count), bands, periods)
