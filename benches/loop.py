#!/usr/bin/env python3
# ==============================================================================
# loop.py : closed transistor loop against the model
# ==============================================================================

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from kabloc import measure, spice  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

F_REF          = 400e6
T_REF          = 1 / F_REF
RATIO          = 16
F_RING         = RATIO * F_REF
F_ILFD         = F_RING / 2

EDGE           = 18e-12
R_SOURCE       = 200
R_LEVEL        = 1e3
R_VCTRL        = 100
C_SPINE        = "{100f*cap_scale}"
C_WIRE         = "{1f*cap_scale*wire_scale}"
C_CLOCK_WIRE   = "{2f*cap_scale*wire_scale}"

WINDOW         = (0.20, 0.50)
MID_WINDOW     = sum(WINDOW) / 2
SWEEP          = (0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50)
KVCO_NOMINAL   = 3e9
ICP_NOMINAL    = 8
TRIM_START     = 128

PHASE_STEP     = 100e-12
PHASE_TOL      = 5e-12
LOCK_CYCLES    = 20
LOCK_TOL       = 10e-12
SPUR_CYCLES    = 40

# ------------------------------------------------------------------------------
# Timing of the runs
# ------------------------------------------------------------------------------

# Every probe and core run starts its oscillators with an edge on the enables,
# never from the operating point, because a symmetric ring can sit there.
T_ENABLE       = 0.1e-9
T_RAMP         = 0.2e-9
T_CORE_ENABLE  = 0.3e-9
PROBE_SETTLE   = 2.0e-9
PROBE_MEASURE  = 2.0e-9
SWEEP_HOLD     = 3.0e-9
SWEEP_MEASURE  = 1.2e-9
SWEEP_MARGIN   = 0.01
ILFD_KICK      = 0.3e-9
ILFD_SETTLE    = 4.0e-9
ILFD_MEASURE   = 3.0e-9
STEADY_TOL     = 3e-3

REF_FIRST      = 0.5e-9
RUN_EDGE       = 6
PRE_CYCLES     = 5
TARGET_EDGE    = PRE_CYCLES + 2

# The pump bias is held at its operating point until two reference periods
# after div_run, so that it has settled by pump enable as after calibration.
BIAS_HOLD_END  = 2
BIAS_QUIET     = 10e-9
BIAS_TOL       = 1e-3
R_HOLD         = 1e3
KICK_BEFORE    = 50e-12

COMPARE_MIN    = 40

# design overrides
SETTLE_RUN     = float(os.environ.get("KABLOC_LOOP_NS", "200")) * 1e-9
# 52 steps a ring period at 6.4 GHz; the probes share the step, because the
# ring reads about 0.05 % slower at 2 ps than at 1 ps
TIME_STEP      = os.environ.get("KABLOC_STEP", "3p")


class BenchError(RuntimeError):
    pass


def note(text):
    print("loop: " + text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def bits(prefix, code, width):
    return {"%s%d" % (prefix, i): bool(code >> i & 1) for i in range(width)}


def levels(values, ramp=False):
    """Static logic levels, each from a source through the driver resistance."""
    one = "pwl(0 0 %.3e {vdd})" % T_RAMP if ramp else "{vdd}"
    lines = []
    for name, high in values.items():
        lines += ["V%s %s_drive 0 %s" % (name, name, one if high else "0"),
                  "R%s %s_drive %s %g" % (name, name, name, R_LEVEL)]
    return lines


def steps(values):
    """Logic levels that rise at their given time with a real edge."""
    lines = []
    for name, at in values.items():
        lines += ["V%s %s_drive 0 pwl(0 0 %.6e 0 %.6e {vdd})" % (name, name, at, at + EDGE),
                  "R%s %s_drive %s %g" % (name, name, name, R_LEVEL)]
    return lines


def wires(nets, value=C_WIRE):
    return ["Cw_%s %s 0 %s" % (net, net, value) for net in nets]


def supply():
    return ["Vsupply vdd 0 {vdd}"]


def ramped_supply():
    """Decks start from an unpowered operating point, because at the cold corner
    a disabled pump, or an ILFD stopped with its lvt loads, leaves no operating
    point at full supply."""
    return ["Vsupply vdd 0 pwl(0 0 %.3e {vdd})" % T_RAMP]


def reference(delay):
    width = T_REF / 2 - EDGE
    return ["Vref ref_drive 0 pulse(0 {vdd} %.6e %.3e %.3e %.6e %.6e)"
            % (REF_FIRST + delay, EDGE, EDGE, width, T_REF),
            "Rref ref_drive ref_clk %g" % R_SOURCE]


def vctrl_source(points, hold):
    """vctrl from a source through a small resistance, one level per hold."""
    if len(points) == 1:
        wave = "%.6f" % points[0]
    else:
        pairs = ["0 %.6f" % points[0]]
        for i, value in enumerate(points[1:], start=1):
            at = T_ENABLE + PROBE_SETTLE + SWEEP_MEASURE + (i - 1) * hold
            pairs += ["%.6e %.6f" % (at, points[i - 1]), "%.6e %.6f" % (at + EDGE, value)]
        wave = "pwl(%s)" % " ".join(pairs)
    return ["Vctrl vctrl_drive 0 %s" % wave, "Rctrl vctrl_drive vctrl %g" % R_VCTRL]


def simulate(name, body, folder, vectors, stop, step):
    """One transient that keeps only the vectors asked for, to bound its memory."""
    deck = body + "\n.save " + " ".join(vectors)
    return spice.run(name, deck, folder / name, vectors, tstop="%.3fn" % (stop * 1e9), step=step)


def steady_frequency(wave, signal, level, start, stop, what):
    try:
        return measure.steady_frequency(wave["time"], signal, level, start, stop, STEADY_TOL)
    except ValueError as error:
        raise BenchError("%s: %s" % (what, error))


def core_include():
    return ".include %s" % (ROOT / "analog" / "pll_core.sp")


# ------------------------------------------------------------------------------
# Ring probe: bias, ring and the core's loads on its three taps
# ------------------------------------------------------------------------------

def ring_deck(band, points, hold):
    body = [
        "Xbias    vctrl ring_en vbn vbp vtail vdd 0  vco_bias",
        "Xring    vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd 0  ring_vco",
        "Xbuffer  clk clk_out vdd 0  clock_buffer",
        "Xilfd    inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en",
        "+        ilfd_p ilfd_n vdd 0  ilfd",
        "Xconvert ilfd_p ilfd_n ilfd_out vdd 0  cml_to_cmos",
        "Xdiv2    cal div2_en div2_out vdd 0  tspc_div2",
        "Cspine   clk_out 0 " + C_SPINE,
    ]
    body += wires(["vctrl", "vbn", "vbp", "vtail", "clk", "clk_out", "inj", "cal",
                   "ilfd_p", "ilfd_n", "ilfd_out", "div2_out"])
    body += ramped_supply() + vctrl_source(points, hold)
    body += levels(bits("band", band, 5) | bits("trim", TRIM_START, 8) | {"div2_en": False})
    body += steps({"ring_en": T_ENABLE, "ilfd_en": T_ENABLE})
    return "\n".join(body)


class Ring:
    def __init__(self, folder):
        self.folder = folder
        self.mid = {}

    def at_mid(self, band):
        if band not in self.mid:
            name = "ring_band%02d" % band
            stop = T_ENABLE + PROBE_SETTLE + PROBE_MEASURE
            wave = simulate(name, ring_deck(band, [MID_WINDOW], 0), self.folder, ["v(clk)"],
                            stop, TIME_STEP)
            self.mid[band] = steady_frequency(wave, wave["v(clk)"], vdd() / 2,
                                              stop - PROBE_MEASURE, stop, "band %d" % band)
            note("band %d at %.3f V runs at %.4f GHz" % (band, MID_WINDOW, self.mid[band] / 1e9))
        return self.mid[band]

    def sweep(self, band, points=len(SWEEP)):
        """Rates of the first points of the grid, each read as in the whole sweep."""
        volts = SWEEP[:points]
        name = ("ring_sweep%02d" if points == len(SWEEP) else "ring_part%02d") % band
        stop = T_ENABLE + PROBE_SETTLE + SWEEP_MEASURE + (len(volts) - 1) * SWEEP_HOLD
        wave = simulate(name, ring_deck(band, list(volts), SWEEP_HOLD), self.folder, ["v(clk)"],
                        stop, TIME_STEP)
        table = []
        for i, value in enumerate(volts):
            end = T_ENABLE + PROBE_SETTLE + SWEEP_MEASURE + i * SWEEP_HOLD
            table.append(steady_frequency(wave, wave["v(clk)"], vdd() / 2, end - SWEEP_MEASURE,
                                          end, "band %d at %.2f V" % (band, value)))
        note("band %d sweep: %s GHz" % (band, " ".join("%.4f" % (f / 1e9) for f in table)))
        return np.array(table)


def choose_band(ring):
    return measure.nearest_code(ring.at_mid, F_RING, 0, 31, rising=False)


def lock_point(table):
    try:
        return measure.lock_point(SWEEP[:len(table)], table, F_RING)
    except ValueError as error:
        raise BenchError("band sweep: %s" % error)


def sweep_points(estimate):
    """Grid points from the first up to the one at least SWEEP_MARGIN above an
    estimated lock point."""
    above = np.flatnonzero(np.asarray(SWEEP) >= estimate + SWEEP_MARGIN)
    return max(int(above[0]) + 1, 2) if above.size else len(SWEEP)


# ------------------------------------------------------------------------------
# ILFD probe: free-running on its own tail, loaded as in the core
# ------------------------------------------------------------------------------

# The ring is left out and inj is held low, as a stopped ring holds it. The bias
# keeps ring_en high, so the tail reference is the one that the loop will see.
# div_run rises after the operating point, because the divide-by-8 running on a
# static input has none that ngspice can find.
# A 0.6 fC kick on one output starts the symmetric ring at once, because from
# rest it took 3 ns to build up at the slow corner.
def ilfd_deck(trim, vctrl):
    body = [
        "Xbias    vctrl ring_en vbn vbp vtail vdd 0  vco_bias",
        "Xilfd    inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en",
        "+        ilfd_p ilfd_n vdd 0  ilfd",
        "Xconvert ilfd_p ilfd_n ilfd_out vdd 0  cml_to_cmos",
        "Xselect  ilfd_out div2_out div2_sel div_in vdd 0  div_select",
        "Xdiv8    div_in div_run fb_clk vdd 0  tspc_div8",
        "Rinj     inj 0 %g" % R_LEVEL,
        "Rdiv2    div2_out 0 %g" % R_LEVEL,
        "Ikick    0 ilfd_p pwl(0 0 %.4e 0 %.4e 20u %.4e 20u %.4e 0)"
        % (ILFD_KICK, ILFD_KICK + 5e-12, ILFD_KICK + 30e-12, ILFD_KICK + 35e-12),
    ]
    body += wires(["vctrl", "vbn", "vbp", "vtail", "inj", "ilfd_p", "ilfd_n", "ilfd_out",
                   "div2_out", "div_in"])
    body += wires(["fb_clk"], C_CLOCK_WIRE)
    body += ramped_supply() + vctrl_source([vctrl], 0)
    body += levels(bits("trim", trim, 8) | {"ring_en": True, "div2_sel": False})
    body += steps({"ilfd_en": T_ENABLE, "div_run": T_ENABLE})
    return "\n".join(body)


class Ilfd:
    def __init__(self, folder, vctrl):
        self.folder = folder
        self.vctrl = vctrl
        self.free = {}

    def at(self, trim):
        if trim not in self.free:
            name = "ilfd_trim%03d" % trim
            stop = T_ENABLE + ILFD_SETTLE + ILFD_MEASURE
            wave = simulate(name, ilfd_deck(trim, self.vctrl), self.folder,
                            ["v(ilfd_p)", "v(ilfd_n)"], stop, TIME_STEP)
            swing = wave["v(ilfd_p)"] - wave["v(ilfd_n)"]
            self.free[trim] = steady_frequency(wave, swing, 0.0, stop - ILFD_MEASURE, stop,
                                               "ILFD at trim %d" % trim)
            note("trim %d runs free at %.4f GHz" % (trim, self.free[trim] / 1e9))
        return self.free[trim]


def choose_trim(ilfd):
    return measure.nearest_code(ilfd.at, F_ILFD, 0, 255, rising=True)


# ------------------------------------------------------------------------------
# Pump bias at its operating point
# ------------------------------------------------------------------------------

# The pump alone at full supply with pump_en high and no UP or DN, which has an
# operating point at every corner. vbp depends on vctrl through the replica.
def bias_deck(presets):
    body = ["Xpump    up dn icp0 icp1 icp2 icp3 pump_en vctrl vdd 0  charge_pump"]
    body += wires(["vctrl"])
    body += supply() + vctrl_source([presets["vctrl"]], 0)
    body += levels(bits("icp", presets["icp"], 4) | {"up": False, "dn": False, "pump_en": True})
    return "\n".join(body)


def pump_bias(presets, folder):
    """vdd less vbp at the operating point, which the core runs hold until release."""
    wave = simulate("pump_bias", bias_deck(presets), folder, ["v(vdd)", "v(xpump.vbp)"],
                    0.02e-9, TIME_STEP)
    return float(wave["v(vdd)"][0] - wave["v(xpump.vbp)"][0])


# ------------------------------------------------------------------------------
# Core runs
# ------------------------------------------------------------------------------

def core_deck(presets, delay, pump_at):
    body = [
        core_include(),
        "Xcore    ref_clk clk_out fb_clk chk_clk vctrl band0 band1 band2 band3 band4",
        "+        trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 icp0 icp1 icp2 icp3",
        "+        ring_en ilfd_en pump_en div2_sel div2_en div_run chk_run hold preset vdd 0",
        "+        pll_core",
        "Cspine   clk_out 0 " + C_SPINE,
    ]
    body += ramped_supply() + reference(delay)
    body += levels(bits("band", presets["band"], 5) | bits("trim", presets["trim"], 8)
                   | bits("icp", presets["icp"], 4)
                   | {"div2_sel": False, "hold": False, "preset": False}, ramp=True)

    # The logic runs the ILFD check path from the alignment on and through lock
    timed = {"ring_en": T_CORE_ENABLE, "ilfd_en": T_CORE_ENABLE, "div2_en": T_CORE_ENABLE,
             "chk_run": T_CORE_ENABLE, "div_run": release_time()}
    if pump_at is None:
        body += levels({"pump_en": False}, ramp=True)
    else:
        timed["pump_en"] = pump_at
    body += steps(timed)

    # The pump bias follows the supply ramp at its operating point through a
    # switch, because from the ramp alone it slews for about 100 ns.
    release = hold_release()
    body += ["Bbias_hold bias_hold 0 v = v(vdd) - %.6f" % presets["vdd_vbp"],
             "Sbias_hold xcore.xpump.vbp bias_hold bias_gate 0 bias_switch",
             "Vbias_gate bias_gate 0 pwl(0 1 %.6e 1 %.6e 0)" % (release, release + EDGE),
             ".model bias_switch sw(vt=0.5 vh=0 ron=%g roff=1e15)" % R_HOLD]

    # The filter holds vctrl at the preset from the operating point on, and C1
    # charges to it because no current flows in R1 there.
    body.append(".ic v(vctrl)=%.6f" % presets["vctrl"])
    return "\n".join(body)


def release_time():
    return REF_FIRST + RUN_EDGE * T_REF


def hold_release():
    return release_time() + BIAS_HOLD_END * T_REF


def rising(wave, net, after=0.0):
    edges = measure.crossings(wave["time"], wave["v(%s)" % net], vdd() / 2, "rise")
    return edges[edges > after]


# ------------------------------------------------------------------------------
# Loop run with its own pump-off lead-in
# ------------------------------------------------------------------------------

# With the pump off fb_clk does not see the reference, so the loop run's own
# lead-in stands in for a pump-off pre-run. ngspice stops once fb_clk has made
# PRE_CYCLES + 1 edges after release, fits them as measure.placement does,
# moves the reference and the pump enable there by altering both sources, and
# goes on to the first step at or after SETTLE_RUN past pump enable. The bench
# fits the same edges again and checks the three times that ngspice printed.
# An altered PWL sets no breakpoints, so the run ends up to one step late and
# the enable's corners fall between steps, which moves no figure.
LEAD_LOOK      = 0.1e-9
LEAD_MARGIN    = 0.3e-9
LEAD_TOL       = 1e-15
LEAD_MARK      = "kabloc: reference placed"
LEAD_VALUE     = re.compile(r"^\s*(kb_delay|kb_at|kb_end)\s*=\s*(\S+)\s*$")


def lead_in_bound():
    """Stop of the transient, past the end of any placement of the target edge."""
    return release_time() + (TARGET_EDGE + 1) * T_REF + SETTLE_RUN


def lead_in_control(step, supply):
    """Control lines of the loop run: lead-in, placement, alteration and the loop."""
    level = supply / 2
    release = release_time()
    index = np.arange(1, PRE_CYCLES + 1)
    weights = (index - index.mean()) / np.sum((index - index.mean()) ** 2)
    fits = ["kb_fb%d" % number for number in index]
    need = PRE_CYCLES + 1
    lines = ["set numdgt=12",
             "stop when time > %.9g" % (release + PRE_CYCLES * T_REF - 5 * LEAD_LOOK),
             "tran %s %.9gn" % (step, lead_in_bound() * 1e9),
             "let kb_seen = 0",
             "let kb_now = 0",
             "while (kb_seen lt %g) and (kb_now lt %.9g)" % (need - 0.5,
                                                             release + (need + 1) * T_REF),
             "delete all",
             "let kb_n = length(time)",
             "let kb_now = time[kb_n - 1]",
             "let kb_fb = v(fb_clk) ge %.17g" % level,
             "let kb_late = time gt %.9g" % release,
             "let kb_seen = mean(((kb_fb[1,kb_n-1] - kb_fb[0,kb_n-2]) gt 0) * kb_late[1,kb_n-1])"
             " * (kb_n - 1)",
             "if kb_seen lt %g" % (need - 0.5),
             "let kb_next = kb_now + %.9g" % LEAD_LOOK,
             "stop when time > kb_next",
             "resume",
             "end",
             "end",
             "if kb_seen ge %g" % (need - 0.5),
             "let kb_n = length(time)",
             "let kb_t0 = time[0,kb_n-2]",
             "let kb_t1 = time[1,kb_n-1]"]

    # Crossings interpolated as measure.crossings does, since meas keeps only
    # seven digits of its result
    for net, tag in (("ref_clk", "r"), ("fb_clk", "f")):
        lines += ["let kb_%sv = v(%s)" % (tag, net),
                  "let kb_%sv0 = kb_%sv[0,kb_n-2]" % (tag, tag),
                  "let kb_%sv1 = kb_%sv[1,kb_n-1]" % (tag, tag),
                  "let kb_%sup = (kb_%sv0 lt %.17g) * (kb_%sv1 ge %.17g)" % (tag, tag, level,
                                                                          tag, level),
                  "let kb_%sden = kb_%sup * (kb_%sv1 - kb_%sv0) + 1 - kb_%sup" % ((tag,) * 5),
                  "let kb_%stau = kb_t0 + (%.17g - kb_%sv0) / kb_%sden * (kb_t1 - kb_t0)"
                  % (tag, level, tag, tag)]
    lines += ["let kb_ref0 = vecmin(kb_rup * kb_rtau + 1 - kb_rup)",
              "let kb_fafter = kb_fup * (kb_ftau gt %.9g)" % release,
              "let kb_fb0 = vecmin(kb_fafter * kb_ftau + 1 - kb_fafter)",
              "let kb_odd = 0"]

    # Edge number k of fb_clk after release, alone within half a period of k periods on
    for name, number in zip(fits, index):
        lines += ["let kb_in = kb_fafter * (kb_ftau gt kb_fb0 + %.17g)"
                  " * (kb_ftau lt kb_fb0 + %.17g)" % ((number - 0.5) * T_REF,
                                                     (number + 0.5) * T_REF),
                  "let kb_odd = kb_odd + abs(mean(kb_in) * (kb_n - 1) - 1)",
                  "let %s = mean(kb_in * kb_ftau) / mean(kb_in)" % name]
    lines += ["let kb_period = %s" % " + ".join("(%.17g) * %s" % (weight, name)
                                                for weight, name in zip(weights, fits)),
              "let kb_offset = (%s) / %d - %.17g * kb_period" % (" + ".join(fits), PRE_CYCLES,
                                                                 index.mean()),
              "let kb_wanted = kb_offset + kb_period * %d - %.9g" % (TARGET_EDGE, PHASE_STEP),
              "let kb_shift = kb_wanted - kb_ref0",
              "let kb_delay = kb_shift - floor(kb_shift / %.9g) * %.9g" % (T_REF, T_REF),
              "let kb_at = kb_wanted - %.9g" % (T_REF / 2),
              "let kb_end = kb_at + %.9g" % SETTLE_RUN,
              "if (kb_odd lt 0.5) and (kb_at - %.9g - kb_now ge %.9g)" % (T_REF / 2,
                                                                          LEAD_MARGIN),
              "let kb_pulse = vector(7)"]
    pulse = [0.0, supply, None, EDGE, EDGE, T_REF / 2 - EDGE, T_REF]
    lines += ["let kb_pulse[%d] = %s" % (number, "%.9g + kb_delay" % REF_FIRST
                                         if value is None else "%.9g" % value)
              for number, value in enumerate(pulse)]
    lines += ["alter @vref[pulse] = kb_pulse", "let kb_wave = vector(8)"]
    wave = ["0", "0", "kb_at", "0", "kb_at + %.9g" % EDGE, "%.9g" % supply, "kb_end",
            "%.9g" % supply]
    lines += ["let kb_wave[%d] = %s" % (number, value) for number, value in enumerate(wave)]
    lines += ["alter @vpump_en[pwl] = kb_wave",
              "print kb_delay kb_at kb_end",
              'echo "%s"' % LEAD_MARK,
              "let kb_halt = kb_end - 1e-16",
              "stop when time > kb_halt",
              "resume",
              "end",
              "end"]
    return "\n".join(lines)


def lead_in_values(log):
    """(delay, pump enable, end) in s that the loop run's ngspice printed."""
    text = log.read_text(errors="replace") if log.is_file() else ""
    if LEAD_MARK not in text:
        raise BenchError("loop run: ngspice placed no reference (%s)" % log)
    found = {}
    for line in text.splitlines():
        match = LEAD_VALUE.match(line)
        if match:
            found[match.group(1)] = spice.parse_value(match.group(2))
    missing = [name for name in ("kb_delay", "kb_at", "kb_end") if name not in found]
    if missing:
        raise BenchError("loop run: ngspice printed no %s" % ", ".join(missing))
    return found["kb_delay"], found["kb_at"], found["kb_end"]


def loop_run(presets, folder):
    """(wave, stop, CPU minutes, pump enable) of the loop run with its lead-in."""
    vectors = ["v(ref_clk)", "v(fb_clk)", "v(clk_out)", "v(vctrl)", "i(vsupply)",
               "v(xcore.xpump.vbp)"]
    deck = core_deck(presets, 0.0, lead_in_bound()) + "\n.save " + " ".join(vectors)
    started = os.times()
    wave = spice.run("loop", deck, folder / "loop", vectors, step=TIME_STEP,
                     extra_control=lead_in_control(TIME_STEP, vdd()), pauses=True)
    minutes = cpu_minutes(started)
    pump_at, stop = lead_in_check(wave, lead_in_values(folder / "loop" / "loop.log"))
    return wave, stop, minutes, pump_at


def lead_in_check(wave, printed):
    """(pump enable, stop) of a loop run whose lead-in ngspice placed at printed
    (delay, pump enable, end), which the bench's own fit must confirm."""
    delay_ng, at_ng, end_ng = printed

    # The same fit from the lead-in's edges, which the alteration left alone
    try:
        delay, edge, residual = measure.placement(rising(wave, "ref_clk"),
                                                  rising(wave, "fb_clk"), release_time(),
                                                  PRE_CYCLES, TARGET_EDGE, PHASE_STEP, F_REF)
    except ValueError as error:
        raise BenchError("lead-in: %s" % error)
    note("lead-in: fb residual %.2f ps, reference delayed %.2f ps"
         % (residual * 1e12, delay * 1e12))

    # Pump enable half a period before the reference edge that fb_clk trails
    pump_at = edge - T_REF / 2
    for what, mine, theirs in (("reference delay", delay, delay_ng),
                               ("pump enable", pump_at, at_ng),
                               ("run end", pump_at + SETTLE_RUN, end_ng)):
        if abs(mine - theirs) > LEAD_TOL:
            raise BenchError("lead-in: ngspice placed the %s at %.6f ps, the bench at %.6f ps"
                             % (what, theirs * 1e12, mine * 1e12))
    stop = wave["time"][-1]
    if not end_ng - LEAD_TOL <= stop <= end_ng + spice.parse_value(TIME_STEP) + LEAD_TOL:
        raise BenchError("loop run stopped at %.6f ns, not in the step from %.6f ns"
                         % (stop * 1e9, end_ng * 1e9))
    return pump_at, stop


def cpu_minutes(started):
    finished = os.times()
    return (finished.children_user + finished.children_system
            - started.children_user - started.children_system) / 60


# ------------------------------------------------------------------------------
# Figures of the loop run
# ------------------------------------------------------------------------------

def figures(wave, pump_at, stop, folder):
    time = wave["time"]
    ref = rising(wave, "ref_clk", pump_at)
    ref = ref[ref < stop - T_REF / 2]
    fb = rising(wave, "fb_clk", pump_at - T_REF / 2)
    clk = rising(wave, "clk_out")
    if ref.size < SPUR_CYCLES + 1:
        raise BenchError("only %d reference edges after pump enable" % ref.size)

    # Pump bias and the enable kick
    result = {}
    drift = measure.wander(time, wave["v(xcore.xpump.vbp)"], pump_at - BIAS_QUIET, pump_at)
    result["vbp_drift_mv"] = drift * 1e3
    result["vbp_settled"] = int(drift <= BIAS_TOL)
    result["kick_mv"] = measure.step(time, wave["v(vctrl)"], pump_at - KICK_BEFORE,
                                     ref[0] - KICK_BEFORE) * 1e3

    # Settled clock
    window = ref[-LOCK_CYCLES]
    f_clk = measure.frequency(time, wave["v(clk_out)"], vdd() / 2, start=window)
    result["power_mw"] = measure.power_mw(time, wave["i(vsupply)"], vdd(),
                                          stop - SPUR_CYCLES * T_REF, stop)
    result["spur_dbc"] = measure.spur_dbc(clk, F_REF, cycles=SPUR_CYCLES)
    result["fout_ghz"] = f_clk / 1e9
    result["clk_edges"] = measure.edges_per_cycles(time, wave["v(clk_out)"], vdd(), ref,
                                                   SPUR_CYCLES)

    # A cycle slip leaves a reference edge without a partner. Over the lock
    # window that is a measured loss of lock; earlier it only voids the sequence.
    errors = None
    result["locked"] = 0
    try:
        first = measure.phase_errors(ref[:2], fb)[0]
        result["phase_error0_ps"] = first * 1e12
    except ValueError as error:
        note("first comparison: %s" % error)
        return result, None
    try:
        errors = measure.phase_errors(ref, fb)
    except ValueError as error:
        note("phase errors: %s" % error)
    try:
        recent = measure.phase_errors(ref[-LOCK_CYCLES:], fb)
        sequence = errors if errors is not None else np.concatenate([[first], recent])
        on_lock = measure.locked(sequence, f_clk, F_REF, ratio=RATIO, window=LOCK_CYCLES,
                                 tol=LOCK_TOL)
        result["locked"] = int(on_lock and result["clk_edges"] == RATIO * SPUR_CYCLES)
    except ValueError as error:
        note("lock window: %s" % error)
    if errors is None:
        return result, None

    result["error_growth_ps"] = measure.error_growth(errors) * 1e12
    try:
        settled = ref[measure.settle_index(errors, LOCK_TOL, LOCK_CYCLES)]
        result["settle_ns"] = (settled - pump_at) * 1e9
    except ValueError as error:
        note("settle time: %s" % error)
    else:
        # The spur and power windows must lie on the settled loop, or the run is
        # too short for the figures it prints.
        if settled > stop - SPUR_CYCLES * T_REF:
            raise BenchError("settled %.1f ns after pump enable, after the spur window "
                             "starts; the run is too short" % result["settle_ns"])

    with open(folder / "loop_phase_error.csv", "w") as handle:
        handle.write("cycle,ref_ns,error_ps\n")
        for i, (at, error) in enumerate(zip(ref, errors)):
            handle.write("%d,%.6f,%.4f\n" % (i, at * 1e9, error * 1e12))
    return result, errors


# ------------------------------------------------------------------------------
# Model
# ------------------------------------------------------------------------------

def run_model(folder):
    """(figures, context) of the model bench, or None while benches/model.py is absent."""
    try:
        import model
    except ModuleNotFoundError as error:
        if error.name != "model":
            raise
        return None
    return model.model_figures(folder, dict(_CORNER), loop_pass=True)


def own_presets(folder):
    ring = Ring(folder / "presets")
    band = choose_band(ring)
    vctrl, kvco = lock_point(ring.sweep(band))
    trim = choose_trim(Ilfd(folder / "presets", vctrl))
    icp = int(np.clip(round(ICP_NOMINAL * KVCO_NOMINAL / kvco), 1, 15))
    return {"band": band, "vctrl": vctrl, "trim": trim, "icp": icp, "kvco": kvco}


def model_presets(context, folder):
    """Presets at the model's codes, the ring swept up to just past the model's
    lock point, or over the whole grid where that falls short of 6.4 GHz."""
    ring = Ring(folder / "presets")
    table = ring.sweep(context["band"], sweep_points(context["vctrl"]))
    if table[-1] < F_RING and table.size < len(SWEEP):
        note("%.2f V falls short of %.4g GHz, so the whole grid is swept"
             % (SWEEP[table.size - 1], F_RING / 1e9))
        table = ring.sweep(context["band"])
    vctrl, kvco = lock_point(table)
    return {"band": context["band"], "vctrl": vctrl, "trim": context["trim"],
            "icp": context["icp"], "kvco": kvco}


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

_CORNER = {}


def vdd():
    return _CORNER["vdd"]


ORDER = ("phase_error0_ps", "locked", "settle_ns", "spur_dbc", "power_mw", "fout_ghz",
         "clk_edges", "model_error_pct", "vbp_settled", "vbp_drift_mv", "kick_mv",
         "error_growth_ps", "sim_minutes", "bench_minutes")


def main():
    _CORNER.update(spice.corner())
    folder = pathlib.Path(_CORNER["dir"])
    folder.mkdir(parents=True, exist_ok=True)
    note("corner %s" % _CORNER["corner"])

    # Model first, its codes from the real logic
    # The model bench's figures are its own rows, so they are only logged here.
    found = run_model(folder / "model")
    started = os.times()
    context = None
    if found is None:
        note("no model bench: presets from this bench's own probes")
        presets = own_presets(folder)
    else:
        model_figures, context = found
        note("model: " + ", ".join("%s %.4g" % pair for pair in model_figures))
        presets = model_presets(context, folder)
    if not WINDOW[0] <= presets["vctrl"] <= WINDOW[1]:
        raise BenchError("lock point %.3f V outside the control window" % presets["vctrl"])
    presets["vdd_vbp"] = pump_bias(presets, folder / "presets")
    note("presets: band %d, vctrl %.4f V, Kvco %.3f GHz/V, trim %d, icp code %d, vbp %.4f V "
         "below vdd" % (presets["band"], presets["vctrl"], presets["kvco"] / 1e9,
                        presets["trim"], presets["icp"], presets["vdd_vbp"]))
    spice.print_figures([("band_code", presets["band"]), ("trim_code", presets["trim"]),
                         ("icp_code", presets["icp"]), ("vctrl0_v", presets["vctrl"]),
                         ("kvco_ghz_per_v", presets["kvco"] / 1e9)])

    # Whole loop from the presets, its pump-off lead-in setting the reference delay
    wave, stop, minutes, pump_at = loop_run(presets, folder)
    result, errors = figures(wave, pump_at, stop, folder)
    result["sim_minutes"] = minutes

    # Same cycles after the same step
    if context is not None and errors is not None:
        model_errors = np.asarray(context["step_errors"], dtype=float)
        cycles = min(model_errors.size, errors.size)
        if cycles < COMPARE_MIN:
            raise BenchError("%d cycles to compare, %d needed" % (cycles, COMPARE_MIN))
        result["model_error_pct"] = measure.model_error_pct(errors[:cycles],
                                                            model_errors[:cycles], errors[0])
    result["bench_minutes"] = cpu_minutes(started)
    spice.print_figures([(name, result[name]) for name in ORDER if name in result])

    # Without the model only its comparison is missing, and that row stays open.
    missing = [name for name in ORDER if name not in result
               and (context is not None or name != "model_error_pct")]
    if missing:
        raise BenchError("no measure of %s" % ", ".join(missing))
    if abs(result["phase_error0_ps"] * 1e-12 - PHASE_STEP) > PHASE_TOL:
        raise BenchError("initial phase error %.2f ps is outside %g +- %g ps"
                         % (result["phase_error0_ps"], PHASE_STEP * 1e12, PHASE_TOL * 1e12))
    if not result["vbp_settled"]:
        raise BenchError("pump bias moved %.2f mV in the %g ns before pump enable"
                         % (result["vbp_drift_mv"], BIAS_QUIET * 1e9))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, spice.SimulationError, ValueError) as error:
        note("FAILED: %s" % error)
        sys.exit(1)
