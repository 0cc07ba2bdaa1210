# ==============================================================================
# jitter.py : random-jitter budget from .noise and impulse sensitivity
# ==============================================================================

import csv
import math
import pathlib

import numpy as np

from kabloc import loopgain, measure, spice

BOLTZMANN      = 1.380649e-23
KELVIN         = 273.15

STAGES         = 3
BAND_HZ        = (1e6, 100e6)
GRID_POINTS    = 401
CYCLE_POINTS   = 720

# Charge kicks into n1, one transient. Signs alternate, so the kicks' own
# phase steps do not pile up and leave part of the cycle unsampled.
KICKS          = 30
KICK_CHARGE    = 0.3e-15
KICK_SWEEP     = 1.1
KICK_EDGE      = 1e-12
KICK_FLAT      = 2e-12
KICK_SETTLE    = 2
KICK_WINDOW    = 3
KICK_SPACING   = KICK_SETTLE + KICK_WINDOW
STEPS_A_CYCLE  = 200
RING_START     = 1.0e-9
FIRST_KICK     = 2.0e-9
EDGE_SLACK     = 0.2
EDGE_HIGH      = 0.75

# .noise at bias points of one cycle
BIAS_POINTS    = 16
NOISE_DECADE   = 10
FIT_TOLERANCE  = 0.1
KVCO_AGREEMENT = (0.5, 2.0)
BIAS_DELTA     = 5e-3
SLOPE_HZ       = 1e6
MAX_SIEMENS    = 0.1

R_LEVEL        = 1e3
EDGE           = 15e-12
T_ENABLE       = 50e-12
C_WIRE         = "{1f*cap_scale*wire_scale}"
C_SPINE        = "{100f*cap_scale}"
RING_NODES     = ("xring.n1", "xring.n2", "xring.n3")


class BudgetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Impulse sensitivity from edge times
# ------------------------------------------------------------------------------

def rising_edges(t, v, vdd, high=EDGE_HIGH):
    """Mid-rail rising crossings, one a cycle: the last before each rise through high*vdd.

    A kick on a node as it crosses mid-rail can take it back across, and
    those extra crossings are dropped.
    """
    middle = measure.crossings(t, v, vdd / 2, "rise")
    upper = measure.crossings(t, v, high * vdd, "rise")
    return np.unique([middle[middle < at][-1] for at in upper if np.any(middle < at)])


def period_of(edges):
    """Period of evenly spaced edges by a straight-line fit; a missed edge fails."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 3 or not np.all(np.isfinite(edges)):
        raise BudgetError("period: %d edges, at least 3 finite ones needed" % edges.size)
    period = float(np.polyfit(np.arange(edges.size), edges, 1)[0])
    gaps = np.diff(edges)
    if period <= 0 or np.any(np.abs(gaps - period) > EDGE_SLACK * period):
        raise BudgetError("period: edges are not evenly spaced")
    return period


def phase_steps(edges, kicks, period, settle=KICK_SETTLE, window=KICK_WINDOW):
    """Phase of each kick in its cycle and the phase step it left (rad).

    The cycle starts at an edge. The edges of window periods before a kick and
    of window periods after it, once settle periods have passed, are fitted by
    two lines of one slope, the local period, because the ring's rate still
    creeps as its slow nodes settle. The step is the shift between the lines,
    and an earlier edge is a positive step. period only sizes the windows.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if kicks.ndim != 1 or kicks.size == 0 or np.any(np.diff(kicks) <= 0):
        raise BudgetError("kicks must be ascending times")
    if np.any(np.diff(kicks) < (settle + window) * period):
        raise BudgetError("kicks closer than %d periods" % (settle + window))
    index = np.arange(edges.size)
    phases, steps = [], []
    for kick in kicks:
        before = (edges < kick) & (edges >= kick - window * period)
        after = ((edges >= kick + settle * period)
                 & (edges <= kick + (settle + window) * period))
        if np.count_nonzero(before) < window - 1 or np.count_nonzero(after) < window - 1:
            raise BudgetError("kick at %.4g s: too few edges around it" % kick)
        for group in (before, after):
            if np.any(np.abs(np.diff(edges[group]) - period) > EDGE_SLACK * period):
                raise BudgetError("kick at %.4g s: an edge is missing near it" % kick)
        if index[after][0] - index[before][-1] != round((edges[after][0] - edges[before][-1])
                                                       / period):
            raise BudgetError("kick at %.4g s: an edge is missing after it" % kick)

        both = before | after
        basis = np.stack([before[both], after[both], index[both]], axis=1).astype(float)
        (start, end, local), *_ = np.linalg.lstsq(basis, edges[both], rcond=None)
        phases.append(2 * math.pi * (((kick - start) / local) % 1.0))
        steps.append(-2 * math.pi * (end - start) / local)
    return np.array(phases), np.array(steps)


def on_cycle(phases, values, points=CYCLE_POINTS):
    """Samples at phases (rad) spread over one cycle by periodic interpolation."""
    phases = np.asarray(phases, dtype=float) % (2 * math.pi)
    values = np.asarray(values, dtype=float)
    if phases.shape != values.shape or phases.size < 4 or not np.all(np.isfinite(values)):
        raise BudgetError("cycle samples: %d points or non-finite values" % phases.size)
    if np.max(np.diff(np.sort(np.append(phases, phases.min() + 2 * math.pi)))) > math.pi / 2:
        raise BudgetError("cycle samples leave a gap over a quarter cycle")
    grid = np.arange(points) * 2 * math.pi / points
    return np.interp(grid, phases, values, period=2 * math.pi)


# ------------------------------------------------------------------------------
# Noise densities
# ------------------------------------------------------------------------------

def read_noise(path, column="onoise_spectrum"):
    """Frequencies and one-sided density (unit^2/Hz) from a wrdata of a noise plot."""
    try:
        data = spice.read_wrdata(path)
    except spice.SimulationError as error:
        raise BudgetError(str(error))
    if "frequency" not in data or column not in data:
        raise BudgetError("%s lacks frequency or %s" % (path, column))
    f, root = data["frequency"], data[column]
    if f.size < 3 or np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise BudgetError("%s: frequencies are not ascending and positive" % path)
    if not np.all(np.isfinite(root)) or np.any(root <= 0):
        raise BudgetError("%s: %s is not positive and finite" % (path, column))
    return f, root ** 2


def white_flicker(f, density):
    """(white, flicker) of density = white + flicker/f, fitted in relative error."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 3 or np.any(density <= 0) or np.any(f <= 0):
        raise BudgetError("noise fit: bad frequencies or densities")
    basis = np.stack([np.ones_like(f), 1 / f], axis=1) / density[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)

    # Round-off can leave a small negative term on a source that is white or
    # flicker alone; a large one means the density is neither.
    model = white + flicker / f
    if np.any(np.abs(model / density - 1) > FIT_TOLERANCE):
        raise BudgetError("noise density is not white plus 1/f within %g" % FIT_TOLERANCE)
    return max(float(white), 0.0), max(float(flicker), 0.0)


def on_grid(f, density, grid):
    """Density interpolated in log-log onto grid, which must lie inside f."""
    f = np.asarray(f, dtype=float)
    if grid[0] < f[0] * (1 - 1e-9) or grid[-1] > f[-1] * (1 + 1e-9):
        raise BudgetError("noise run covers %.3g to %.3g Hz, not the band" % (f[0], f[-1]))
    return np.exp(np.interp(np.log(grid), np.log(f), np.log(density)))


# ------------------------------------------------------------------------------
# Phase noise, transfer functions and jitter
# ------------------------------------------------------------------------------

def ring_phase_noise(f, sensitivity, white, flicker, stages=STAGES):
    """One-sided S_phi (rad^2/Hz) of the free-running ring, after Hajimiri.

    sensitivity is Gamma/qmax (rad/C), white and flicker the node's current
    noise (A^2/Hz and A^2), all on one grid over the cycle. White noise is
    weighted by the rms of the effective sensitivity, flicker by its mean.
    """
    sensitivity, white, flicker = (np.asarray(x, dtype=float)
                                   for x in (sensitivity, white, flicker))
    if not sensitivity.shape == white.shape == flicker.shape:
        raise BudgetError("sensitivity and noise lie on different grids")
    if np.any(white < 0) or np.any(flicker < 0):
        raise BudgetError("negative noise density")
    omega = 2 * math.pi * np.asarray(f, dtype=float)
    white_part = stages * np.mean(sensitivity ** 2 * white) / omega ** 2
    flicker_part = stages * np.mean(sensitivity * np.sqrt(flicker)) ** 2 / (f * omega ** 2)
    return white_part, flicker_part


def phase_of_frequency(f, density):
    """S_phi of a frequency noise density (Hz^2/Hz)."""
    return np.asarray(density) / np.asarray(f) ** 2


def transfers(f, loop):
    """|H|^2 of the output phase: the ring's high-pass, and pump and R1 into vctrl."""
    f = np.asarray(f, dtype=float)
    s = 2j * math.pi * f
    closed = 1 / (1 + loopgain.open_loop(f, **loop))
    vco = loop["kvco"] / (1j * f)
    impedance = loopgain.filter_impedance(f, loop["r1"], loop["c1"], loop["c2"])
    divider = loop["c1"] / (loop["c1"] + loop["c2"] + s * loop["r1"] * loop["c1"] * loop["c2"])
    return {"ring": np.abs(closed) ** 2,
            "pump": np.abs(impedance * vco * closed) ** 2,
            "resistor": np.abs(divider * vco * closed) ** 2}


def rms_jitter(f, s_phi, carrier):
    """rms jitter (s) of a one-sided S_phi integrated over f, at the carrier."""
    f = np.asarray(f, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if f.shape != s_phi.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise BudgetError("jitter: frequencies must ascend, one density each")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise BudgetError("jitter: density negative or not finite")
    power = float(np.sum((s_phi[1:] + s_phi[:-1]) / 2 * np.diff(f)))
    return math.sqrt(power) / (2 * math.pi * carrier)


def band_grid():
    return np.logspace(math.log10(BAND_HZ[0]), math.log10(BAND_HZ[1]), GRID_POINTS)


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def bits(prefix, code, width, vdd, source="V"):
    return ["%s%s%d %s%d 0 %g" % (source, prefix, bit, prefix, bit, vdd if code >> bit & 1 else 0)
            for bit in range(width)]


def kick_wave(times, charges):
    """Trapezoid current kicks of the given charges at each time."""
    points = ["0 0"]
    for at, charge in zip(times, charges):
        level = charge / (KICK_FLAT + KICK_EDGE)
        points += ["%.6e 0" % at, "%.6e %.6g" % (at + KICK_EDGE, level),
                   "%.6e %.6g" % (at + KICK_EDGE + KICK_FLAT, level),
                   "%.6e 0" % (at + 2 * KICK_EDGE + KICK_FLAT)]
    return "pwl(%s)" % " ".join(points)


def isf_job(band, vctrl, vdd, period, count=KICKS):
    """Running ring with its bias, buffer and tap loads, kicked into n1 count times."""
    kicks = [FIRST_KICK + period * (KICK_SPACING * j + KICK_SWEEP * j / count)
             for j in range(count)]
    charges = KICK_CHARGE * (-1.0) ** np.arange(count)
    stop = kicks[-1] + (KICK_SPACING + 1) * period if count else FIRST_KICK
    step = period / STEPS_A_CYCLE
    body = ["Vsupply vdd 0 {vdd}",
            "Vvctrl  vctrl_drive 0 %.6f" % vctrl,
            "Rvctrl  vctrl_drive vctrl %g" % R_LEVEL,
            "Ven     en_drive 0 pwl(0 0 %.4e 0 %.4e {vdd})" % (T_ENABLE, T_ENABLE + EDGE),
            "Ren     en_drive ring_en %g" % R_LEVEL,
            "Xbias   vctrl ring_en vbn vbp vtail vdd 0  vco_bias",
            "Xring   vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd 0  ring_vco",
            "Xbuffer clk clk_out vdd 0  clock_buffer",
            "Cspine  clk_out 0 " + C_SPINE,
            # The injector and divider gates, the same 2+2 fins as the buffer's input
            "Ninjp   inj_b inj vdd vdd pmos_lvt l=20n nfin=2",
            "Ninjn   inj_b inj 0   0   nmos_lvt l=20n nfin=2",
            "Ncalp   cal_b cal vdd vdd pmos_lvt l=20n nfin=2",
            "Ncaln   cal_b cal 0   0   nmos_lvt l=20n nfin=2"]
    if count:
        body.append("Ikick   0 xring.n1 " + kick_wave(kicks, charges))
    body += bits("band", band, 5, vdd)
    body += ["Cw_%s %s 0 %s" % (net, net, C_WIRE)
             for net in ("vctrl", "vbn", "vbp", "vtail", "clk", "clk_out", "inj", "cal",
                         "inj_b", "cal_b", "ring_en")]
    vectors = ["v(%s)" % node for node in RING_NODES] + ["v(vbn)", "v(vbp)"]
    job = {"name": "isf" if count else "ring_period", "body": "\n".join(body), "vectors": vectors, "tstop": None,
           "options": "method=trap maxstep=%.4g" % step,
           "extra_control": spice.tran_line("%.4g" % step, stop)}
    return job, np.array(kicks), charges, stop


def ring_job(points, band, vdd):
    """Ring stages held at each bias point: the node's current against vbn and vbp, and its noise.

    Ideal sources hold the three nodes and both bias lines, so the sources are
    the stages' own devices. The bias is taken apart in bias_pump_job.
    """
    sweep = "dec %d %g %g" % (NOISE_DECADE, BAND_HZ[0], BAND_HZ[1])
    first = points[0]
    body = ["Vring vdd_ring 0 {vdd}",
            "Vhbn  hbn 0 %.6f" % first["vbn"],
            "Vhbp  hbp 0 %.6f" % first["vbp"],
            "Vhen  hen 0 {vdd}",
            "Xring hbn hbp hb0 hb1 hb2 hb3 hb4 hen hclk hinj hcal vdd_ring 0  ring_vco",
            "Vh1   xring.n1 0 dc %.6f ac 1" % first["n1"],
            "Vh2   xring.n2 0 %.6f" % first["n2"],
            "Vh3   xring.n3 0 %.6f" % first["n3"],
            # Current of the held node as a voltage, through a noiseless CCVS
            "Hsense sense 0 Vh1 1"]
    body += bits("hb", band, 5, vdd)
    body += ["Cw_%s %s 0 %s" % (net, net, C_WIRE) for net in ("hclk", "hinj", "hcal")]

    control = []
    for index, point in enumerate(points):
        control += ["alter vh%d dc=%.6f" % (k, point["n%d" % k]) for k in (1, 2, 3)]
        control += ["alter vhbn dc=%.6f" % point["vbn"], "alter vhbp dc=%.6f" % point["vbp"]]
        # The slopes come from small-signal runs, each from its own operating
        # point, because a DC sweep that starts from the last solution gave
        # currents of 1e8 A at ss_0v665_125c.
        control += ["alter vh1 acmag=0"]
        for line in ("vbn", "vbp"):
            control += ["alter vh%s acmag=1" % line[1:], "ac lin 1 %g %g" % (SLOPE_HZ, SLOPE_HZ),
                        "let slope = real(i(vh1))", "wrdata %s_%02d.dat slope" % (line, index),
                        "alter vh%s acmag=0" % line[1:]]
        control += ["alter vh1 acmag=1",
                    "noise v(sense) vh1 " + sweep, "setplot previous",
                    "wrdata ring_%02d.dat onoise_spectrum" % index]
    return {"name": "ring_noise", "body": "\n".join(body), "vectors": ["onoise_spectrum"],
            "tstop": None, "options": "method=trap", "extra_control": "\n".join(control)}


def bias_pump_job(gain_n, gain_p, load, band, vctrl, icp_code, vdd, harmonic_hz):
    """The bias's frequency noise at vctrl, and the pump's current noise with UP and DN on.

    Two VCVS sum the bias lines' noise weighted by the ring's frequency gain of
    each (Hz/V), because the two lines carry correlated noise. The two parts
    share no node but ground and have supplies of their own.
    """
    sweep = "dec %d %g %g" % (NOISE_DECADE, BAND_HZ[0], BAND_HZ[1])
    body = ["Vbias  vdd_bias 0 {vdd}",
            "Vvctrl bvctrl 0 dc %.6f ac 1" % vctrl,
            "Vben   ben 0 {vdd}",
            "Xbias  bvctrl ben bvbn bvbp bvtail vdd_bias 0  vco_bias",
            "Efn    fn 0 bvbn 0 %.6g" % gain_n,
            "Efsum  fsum fn bvbp 0 %.6g" % gain_p]
    body += ["Cw_%s %s 0 %s" % (net, net, C_WIRE) for net in ("bvbn", "bvbp", "bvtail")]

    # The ring's gates load the bias lines near its harmonics
    body += ["Vload  vdd_load 0 {vdd}",
             "Vlen   len 0 {vdd}",
             "Xload  bvbn bvbp lb0 lb1 lb2 lb3 lb4 len lclk linj lcal vdd_load 0  ring_vco"]
    body += ["Vl%d    xload.n%d 0 %.6f" % (k, k, load["n%d" % k]) for k in (1, 2, 3)]
    body += bits("lb", band, 5, vdd)
    body += ["Cw_%s %s 0 %s" % (net, net, C_WIRE) for net in ("lclk", "linj", "lcal")]

    body += ["Vpump  vdd_pump 0 {vdd}",
             "Vup    pup 0 {vdd}",
             "Vdn    pdn 0 {vdd}",
             "Vpen   pen 0 {vdd}",
             "Xpump  pup pdn picp0 picp1 picp2 picp3 pen pout vdd_pump 0  charge_pump",
             "Vpout  pout 0 dc %.6f ac 1" % vctrl,
             "Hpump  psense 0 Vpout 1"]
    body += bits("picp", icp_code, 4, vdd)
    body += ["Cw_%s %s 0 %s" % (net, net, C_WIRE) for net in ("pup", "pdn", "pen")]

    control = ["dc vvctrl %.6f %.6f %.6f" % (vctrl - BIAS_DELTA, vctrl + BIAS_DELTA, BIAS_DELTA),
               "wrdata bias_dc.dat v(fsum)",
               "noise v(fsum) vvctrl " + sweep, "setplot previous",
               "wrdata bias.dat onoise_spectrum",
               "noise v(psense) vpout " + sweep, "setplot previous",
               "wrdata pump.dat onoise_spectrum"]
    near = "dec %d %g %g" % (NOISE_DECADE, harmonic_hz / 2, harmonic_hz * 2)
    for line in ("bvbn", "bvbp"):
        control += ["noise v(%s) vvctrl %s" % (line, near), "setplot previous",
                    "wrdata %s_harmonic.dat onoise_spectrum" % line]
    return {"name": "bias_pump_noise", "body": "\n".join(body), "vectors": ["onoise_spectrum"],
            "tstop": None, "options": "method=trap", "extra_control": "\n".join(control)}


def slope(path, vector):
    """Slope of a three-point sweep written by wrdata."""
    try:
        data = spice.read_wrdata(path)
    except spice.SimulationError as error:
        raise BudgetError(str(error))
    if vector not in data or len(data) != 2 or data[vector].size != 3:
        raise BudgetError("%s: expected a three-point sweep of %s" % (path, vector))
    sweep = data[next(name for name in data if name != vector)]
    if not np.all(np.isfinite(data[vector])) or sweep[2] <= sweep[0]:
        raise BudgetError("%s: garbled sweep" % path)
    return float((data[vector][2] - data[vector][0]) / (sweep[2] - sweep[0]))


def small_signal(path, vector="slope"):
    """The one real value of a single-point AC run written by wrdata, checked for sense."""
    try:
        data = spice.read_wrdata(path)
    except spice.SimulationError as error:
        raise BudgetError(str(error))
    if vector not in data or data[vector].size != 1 or not np.isfinite(data[vector][0]):
        raise BudgetError("%s: expected one value of %s" % (path, vector))
    value = float(data[vector][0])
    if abs(value) > MAX_SIEMENS:
        raise BudgetError("%s: %g S is no stage's conductance" % (path, value))
    return value


def frequency_gain(sensitivity, conductance, stages=STAGES):
    """Frequency shift (Hz) per unit of a slow signal that moves each node's current.

    conductance is the node current per unit signal over the cycle. A slow
    signal is a constant over one cycle, so only the mean of h(x) g(x) acts.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if sensitivity.shape != conductance.shape:
        raise BudgetError("sensitivity and conductance lie on different grids")
    return stages * float(np.mean(sensitivity * conductance)) / (2 * math.pi)


def harmonic_gain(sensitivity, conductance, harmonic, stages=STAGES):
    """Magnitude (Hz per unit) with which noise near one harmonic of the ring reaches its phase.

    A signal common to every stage sees the stages' products h(x) g(x) shifted
    by a whole number of stage delays, which cancel except at multiples of
    the stage count.
    """
    sensitivity = np.asarray(sensitivity, dtype=float)
    conductance = np.asarray(conductance, dtype=float)
    if sensitivity.shape != conductance.shape:
        raise BudgetError("sensitivity and conductance lie on different grids")
    x = np.arange(sensitivity.size) * 2 * math.pi / sensitivity.size
    single = np.mean(sensitivity * conductance * np.exp(-1j * harmonic * x))
    common = sum(np.exp(-2j * math.pi * harmonic * k / stages) for k in range(stages))
    return float(abs(single * common)) / (2 * math.pi)


# ------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------

def bias_points(data, period, edge, vdd):
    """Node voltages at BIAS_POINTS even phases of the cycle that starts at edge."""
    time = data["time"]
    points = []
    cycle = (time >= edge) & (time <= edge + period)
    for k in range(BIAS_POINTS):
        at = edge + period * k / BIAS_POINTS
        point = {"phase": 2 * math.pi * k / BIAS_POINTS}
        for name, node in zip(("n1", "n2", "n3"), RING_NODES):
            point[name] = float(np.interp(at, time, data["v(%s)" % node]))
        for name in ("vbn", "vbp"):
            point[name] = float(np.mean(data["v(%s)" % name][cycle]))
        if not all(-0.1 * vdd < point[n] < 1.1 * vdd for n in ("n1", "n2", "n3")):
            raise BudgetError("bias point %d lies outside the rails" % k)
        points.append(point)
    return points


def run_to_end(folder, job, stop):
    data = spice.run(folder=folder / job["name"], **job)
    if data["time"][-1] < stop * (1 - 1e-6):
        raise BudgetError("%s: run stopped at %.4g s" % (job["name"], data["time"][-1]))
    return data


def budget(folder, values, loop, band, icp_code, vctrl, reset_s, carrier):
    """Jitter figures (ps) of the output clock, and the tables behind them."""
    folder = pathlib.Path(folder)
    vdd = values["vdd"]

    # The ring's own period first, because the kicks only cover the cycle
    # when they are placed by it: the deck runs up to 0.4 % off the target.
    job, _, _, stop = isf_job(band, vctrl, vdd, 1 / carrier, count=0)
    data = run_to_end(folder, job, stop)
    edges = rising_edges(data["time"], data["v(xring.n1)"], vdd)
    period = period_of(edges[edges > RING_START])

    # Kicks in one transient
    job, kicks, charges, stop = isf_job(band, vctrl, vdd, period)
    data = run_to_end(folder, job, stop)
    edges = rising_edges(data["time"], data["v(xring.n1)"], vdd)
    clean = edges[(edges > RING_START) & (edges < kicks[0])]
    period = period_of(clean)
    phases, steps = phase_steps(edges, kicks, period)
    sensitivity = on_cycle(phases, steps / charges)

    # Held stages at the bias points of the last clean cycle
    points = bias_points(data, period, clean[-2], vdd)
    job = ring_job(points, band, vdd)
    spice.run(folder=folder / job["name"], **job)
    where = folder / job["name"]
    cycle = [point["phase"] for point in points]
    fits = [white_flicker(*read_noise(where / ("ring_%02d.dat" % k))) for k in range(len(points))]
    white = on_cycle(cycle, [fit[0] for fit in fits])
    flicker = on_cycle(cycle, [fit[1] for fit in fits])
    conductances = {line: on_cycle(cycle, [small_signal(where / ("%s_%02d.dat" % (line, k)))
                                           for k in range(len(points))])
                    for line in ("vbn", "vbp")}
    gains = {line: frequency_gain(sensitivity, conductances[line]) for line in conductances}

    # Bias lines weighted by those gains, and the pump
    job = bias_pump_job(gains["vbn"], gains["vbp"], points[0], band, vctrl, icp_code, vdd,
                        STAGES / period)
    spice.run(folder=folder / job["name"], **job)
    where = folder / job["name"]
    kvco_isf = slope(where / "bias_dc.dat", "v(fsum)")
    if not KVCO_AGREEMENT[0] < kvco_isf / loop["kvco"] < KVCO_AGREEMENT[1]:
        raise BudgetError("the kicks give Kvco %.4g Hz/V against %.4g Hz/V of the ring table"
                          % (kvco_isf, loop["kvco"]))
    bias_f, bias_density = read_noise(where / "bias.dat")
    pump_f, pump_density = read_noise(where / "pump.dat")

    # Near the ring's third harmonic the lines' noise is taken as fully
    # correlated, an upper bound, since the weights there are complex.
    harmonic = 0.0
    for line in ("vbn", "vbp"):
        near_f, near_density = read_noise(where / ("b%s_harmonic.dat" % line))
        weight = harmonic_gain(sensitivity, conductances[line], STAGES)
        harmonic += weight * math.sqrt(on_grid(near_f, near_density, [STAGES / period])[0])
    harmonic = 2 * harmonic ** 2

    # Free-running phase noise of each source, then the loop's shaping
    grid = band_grid()
    duty = reset_s / loop["t_ref"]
    if not 0 < duty < 0.5:
        raise BudgetError("pump duty %.4g is not a reset pulse" % duty)
    kelvin = values["temp"] + KELVIN
    ring_white, ring_flicker = ring_phase_noise(grid, sensitivity, white, flicker)
    free = {"ring": ring_white + ring_flicker,
            "bias": phase_of_frequency(grid, on_grid(bias_f, bias_density, grid) + harmonic)}
    pump = duty * on_grid(pump_f, pump_density, grid)
    resistor = 4 * BOLTZMANN * kelvin * loop["r1"] * np.ones_like(grid)
    shape = transfers(grid, loop)
    output = {"ring": free["ring"] * shape["ring"], "bias": free["bias"] * shape["ring"],
              "pump": pump * shape["pump"], "resistor": resistor * shape["resistor"]}

    parts = {name: rms_jitter(grid, density, carrier) for name, density in output.items()}
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    figures = [("jitter_ps", total * 1e12)]
    figures += [("jitter_%s_ps" % name, parts[name] * 1e12) for name in output]
    figures += [("ring_pn_1mhz_dbc", 10 * math.log10((free["ring"][0] + free["bias"][0]) / 2)),
                ("kvco_isf_over_fit", kvco_isf / loop["kvco"]),
                ("isf_mean_over_rms", float(np.mean(sensitivity)
                                            / np.sqrt(np.mean(sensitivity ** 2))))]
    write_tables(folder, grid, free, output, phases, steps / charges, period)
    return figures


def write_tables(folder, grid, vco, output, phases, per_charge, period):
    with open(folder / "phase_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["f_hz"] + ["free_%s_dbc" % name for name in vco]
                        + ["out_%s_dbc" % name for name in output])
        for row, f in enumerate(grid):
            writer.writerow(["%.6g" % f]
                            + ["%.3f" % (10 * math.log10(density[row] / 2))
                               for density in list(vco.values()) + list(output.values())])
    with open(folder / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_rad", "rad_per_fc", "period_s"])
        for phase, value in sorted(zip(phases, per_charge)):
            writer.writerow(["%.5f" % phase, "%.6e" % (value * 1e-15), "%.6e" % period])
