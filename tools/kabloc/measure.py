# ==============================================================================
# measure.py : waveform measurements of the KABLOC benches
# ==============================================================================

import math

import numpy as np


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ValueError("%s: expected a non-empty 1-D sequence" % name)
    if not np.all(np.isfinite(array)):
        raise ValueError("%s: NaN or infinite value" % name)
    return array


def _ascending(name, values):
    array = _finite(name, values)
    if np.any(np.diff(array) < 0):
        raise ValueError("%s: times go backwards" % name)
    return array


def _trace(t, v):
    time = _ascending("time", t)
    value = _finite("signal", v)
    if time.size != value.size:
        raise ValueError("time has %d samples, signal %d" % (time.size, value.size))
    if time.size < 2:
        raise ValueError("a trace needs at least two samples")
    return time, value


def _number(name, value):
    number = float(value)
    if not math.isfinite(number):
        raise ValueError("%s: not a finite number" % name)
    return number


def _positive(name, value):
    number = _number(name, value)
    if number <= 0:
        raise ValueError("%s: must be positive, got %g" % (name, number))
    return number


# ------------------------------------------------------------------------------
# Edges and frequency
# ------------------------------------------------------------------------------

def crossings(t, v, level, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    time, value = _trace(t, v)
    level = _number("level", level)
    if edge not in ("rise", "fall", "both"):
        raise ValueError("edge must be rise, fall or both, got %r" % (edge,))

    # A sample exactly at the level counts as above it, so an edge through it is
    # found once and not twice.
    above = value >= level
    rise = ~above[:-1] & above[1:]
    fall = above[:-1] & ~above[1:]
    wanted = {"rise": rise, "fall": fall, "both": rise | fall}[edge]

    index = np.flatnonzero(wanted)
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(t, v, level, start=None, stop=None, edge="rise"):
    """Mean frequency in Hz over whole periods between crossings in the window."""
    return _rate(crossings(t, v, level, edge), edge, start, stop)


def _rate(edges, edge, start, stop):
    if start is not None:
        edges = edges[edges >= _number("start", start)]
    if stop is not None:
        edges = edges[edges <= _number("stop", stop)]

    # Drop the last crossing when both edges leave an odd count of half periods,
    # because the duty cycle would bias the rate.
    intervals = edges.size - 1
    if edge == "both" and intervals % 2:
        edges = edges[:-1]
        intervals -= 1
    if edges.size < 3:
        raise ValueError("only %d usable crossings in the window" % edges.size)

    periods = intervals / 2 if edge == "both" else intervals
    return periods / (edges[-1] - edges[0])


def differential_frequency(t, positive, negative, start=None, stop=None):
    """Mean frequency in Hz of a differential pair, from both zero crossings."""
    time, high = _trace(t, positive)
    low = _finite("negative", negative)
    if low.size != high.size:
        raise ValueError("positive has %d samples, negative %d" % (high.size, low.size))
    return frequency(time, high - low, 0.0, start, stop, "both")


def stepped_frequencies(t, v, level, count, dwell, settle, edge="rise", missing=None):
    """Frequency of each of count steps of dwell seconds, read after settle.

    A step with too few crossings raises, or is given the value missing when
    that is not None.
    """
    edges = crossings(t, v, level, edge)
    if int(count) != count or count < 1:
        raise ValueError("count must be a positive integer, got %r" % (count,))
    dwell = _positive("dwell", dwell)
    settle = _number("settle", settle)
    if not 0 <= settle < dwell:
        raise ValueError("settle must lie inside the dwell")

    found = []
    for index in range(int(count)):
        try:
            found.append(_rate(edges, edge, index * dwell + settle, (index + 1) * dwell))
        except ValueError as error:
            if missing is None:
                raise ValueError("step %d: no frequency (%s)" % (index, error))
            found.append(missing)
    return np.array(found)


# ------------------------------------------------------------------------------
# Phase error and lock
# ------------------------------------------------------------------------------

def phase_errors(ref_edges, fb_edges):
    """fb - ref in seconds for every reference edge (positive: fb lags)."""
    ref = _ascending("ref_edges", ref_edges)
    fb = _ascending("fb_edges", fb_edges)
    if ref.size < 2:
        raise ValueError("at least two reference edges are needed")
    half = np.median(np.diff(ref)) / 2

    # Nearest feedback edge
    after = np.minimum(np.searchsorted(fb, ref), fb.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(fb[before] - ref) <= np.abs(fb[after] - ref), before, after)
    errors = fb[nearest] - ref

    unpaired = np.flatnonzero(np.abs(errors) >= half)
    if unpaired.size:
        raise ValueError("no feedback edge within half a period of reference edge %d "
                         "(t = %.6g s)" % (unpaired[0], ref[unpaired[0]]))

    # Every feedback edge inside the paired span must belong to one reference edge.
    inside = np.count_nonzero((fb > ref[0] - half) & (fb < ref[-1] + half))
    if np.unique(nearest).size != ref.size or inside != ref.size:
        raise ValueError("%d feedback edges for %d reference edges" % (inside, ref.size))
    return errors


def locked(errors, clk_freq, ref_freq, ratio=16, window=20, tol=10e-12, freq_tol=1e-3):
    """Lock over the last window reference cycles, and clk at ratio times ref."""
    errors = _finite("errors", errors)
    if window < 1:
        raise ValueError("window must be at least one cycle")
    if errors.size < window:
        raise ValueError("%d phase errors, %d needed" % (errors.size, window))
    clk_freq = _positive("clk_freq", clk_freq)
    ref_freq = _positive("ref_freq", ref_freq)

    recent = errors[-window:]
    settled = np.all(np.abs(recent - recent[-1]) <= tol)
    on_rate = abs(clk_freq / (ratio * ref_freq) - 1) <= freq_tol
    return bool(settled and on_rate)


# ------------------------------------------------------------------------------
# Reference spur
# ------------------------------------------------------------------------------

def spur_dbc(edges, ref_freq, cycles=40, harmonic=1):
    """Spur at harmonic times ref_freq in dBc, from the phase of the rising edges.

    The peak phase deviation beta is read by a DFT of the time interval error
    at exactly that frequency, and the spur is 20 log10(beta / 2).
    """
    edges = _ascending("edges", edges)
    ref_freq = _positive("ref_freq", ref_freq)
    if int(cycles) != cycles or cycles < 1 or int(harmonic) != harmonic or harmonic < 1:
        raise ValueError("cycles and harmonic must be positive integers")
    if edges.size < 3:
        raise ValueError("%d clock edges, too few for a spur" % edges.size)

    # Last whole reference cycles
    period = np.median(np.diff(edges))
    count = int(round(cycles / (ref_freq * period)))
    if count > edges.size:
        raise ValueError("%d clock edges, %d needed for %d reference cycles"
                         % (edges.size, count, cycles))
    if count <= 2 * harmonic * cycles:
        raise ValueError("clock too slow to sample harmonic %d of the reference" % harmonic)
    times = edges[-count:]

    # Time interval error
    index = np.arange(count)
    slope, offset = np.polyfit(index, times, 1)
    phase = 2 * np.pi * (times - (offset + slope * index)) / slope

    # Phase at the spur frequency
    rotation = np.exp(-2j * np.pi * harmonic * ref_freq * times)
    beta = 2 * abs(np.sum(phase * rotation)) / count
    return 20 * math.log10(beta / 2)


# ------------------------------------------------------------------------------
# Band bank
# ------------------------------------------------------------------------------

def band_overlap(f_low, f_high):
    """Overlap in percent of each band pair b, b+1 (band 0 is the fastest)."""
    low = _finite("f_low", f_low)
    high = _finite("f_high", f_high)
    if low.size != high.size or low.size < 2:
        raise ValueError("f_low and f_high need the same number of bands, at least two")
    if np.any(low <= 0) or np.any(high <= 0):
        raise ValueError("band frequencies must be positive")
    return list(100 * (high[1:] - low[:-1]) / low[:-1])


def worst_overlap(f_low, f_high):
    """(band b, overlap in percent) of the adjacent pair b, b+1 that overlaps least."""
    overlaps = band_overlap(f_low, f_high)
    band = int(np.argmin(overlaps))
    return band, overlaps[band]


def tuning_range(f_low, f_high):
    """(lowest, highest) frequency that the bank reaches over every band."""
    low = _finite("f_low", f_low)
    high = _finite("f_high", f_high)
    if low.size != high.size:
        raise ValueError("f_low and f_high need the same number of bands")
    return float(np.min(low)), float(np.max(high))


# ------------------------------------------------------------------------------
# ILFD tracking pole
# ------------------------------------------------------------------------------

def settling_tau(t, phase):
    """Time constant in seconds of an exponential settling, from the step onwards."""
    time, value = _trace(t, phase)
    if time.size < 5:
        raise ValueError("at least five samples are needed for a settling fit")
    if np.ptp(value) == 0 or time[-1] == time[0]:
        raise ValueError("the phase does not move")
    elapsed = time - time[0]
    steps = np.diff(elapsed)

    # Only tau is searched, because final value and step are linear once tau is fixed.
    def misfit(tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / tau)])
        residual = value - basis @ np.linalg.lstsq(basis, value, rcond=None)[0]
        return float(residual @ residual)

    # Coarse grid in tau
    trials = np.geomspace(np.min(steps[steps > 0]) / 4, 4 * elapsed[-1], 200)
    scores = [misfit(tau) for tau in trials]
    best = int(np.argmin(scores))
    if best in (0, trials.size - 1):
        raise ValueError("no exponential settling inside the record")

    # Golden-section refinement
    low, high = math.log(trials[best - 1]), math.log(trials[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if misfit(math.exp(left)) < misfit(math.exp(right)):
            high = right
        else:
            low = left
    tau = math.exp((low + high) / 2)

    # Reject a poor fit
    spread = float(np.sum((value - value.mean()) ** 2))
    if misfit(tau) > 0.05 * spread:
        raise ValueError("the phase is not an exponential settling")
    return tau


def adler_pole(t, phase):
    """Tracking pole in Hz, 1 / (2 pi tau), of a phase step response."""
    return 1 / (2 * math.pi * settling_tau(t, phase))


# ------------------------------------------------------------------------------
# Injection-locked divider
# ------------------------------------------------------------------------------

def injection_lock(t, drive, output, drive_level, output_level, start, ratio=2,
                   rate_tol=2e-4, drift_tol=0.05):
    """(drive Hz, output Hz, locked) over the record from start onwards.

    Locked means the output runs at the drive rate divided by ratio within
    rate_tol (relative), and its phase against the divided drive moves by less
    than drift_tol output cycles peak to peak. The output rate is read on both
    edges, the phase on rising edges.
    """
    time, drive = _trace(t, drive)
    ratio = _positive("ratio", ratio)
    start = _number("start", start)
    edges_in = crossings(time, drive, drive_level, "rise")
    f_in = _rate(edges_in, "rise", start, None)
    f_out = frequency(time, output, output_level, start, None, "both")
    edges_out = crossings(time, output, output_level, "rise")
    edges_in = edges_in[edges_in >= start]
    edges_out = edges_out[edges_out >= start]
    if edges_out.size < 5 or edges_in.size < 5 * ratio:
        raise ValueError("%d drive and %d output edges, too few to judge lock"
                         % (edges_in.size, edges_out.size))

    # Phase against the divided drive
    phase = ((edges_out - edges_in[0]) * f_in / ratio) % 1.0
    phase = np.unwrap(phase * 2 * np.pi) / (2 * np.pi)
    drift = float(np.ptp(phase))
    rate_error = abs(ratio * f_out / f_in - 1)
    return f_in, f_out, bool(rate_error < rate_tol and drift < drift_tol)


def tracking_pole(t, drive, output, drive_level, output_level, after, ratio=2):
    """Tracking pole in Hz of the output phase against the drive divided by ratio.

    The phase is read at every rising output edge inside the drive record, and
    only edges later than after (the end of the disturbance) enter the fit.
    """
    time, drive = _trace(t, drive)
    ratio = _positive("ratio", ratio)
    edges_in = crossings(time, drive, drive_level, "rise")
    edges_out = crossings(time, output, output_level, "rise")
    if edges_in.size < 2:
        raise ValueError("%d drive edges, too few for a phase" % edges_in.size)
    edges_out = edges_out[(edges_out > edges_in[0]) & (edges_out < edges_in[-1])]

    # Output less divided drive cycles
    cycles_in = np.interp(edges_out, edges_in, np.arange(edges_in.size))
    offset = np.arange(edges_out.size) - cycles_in / ratio
    later = edges_out > _number("after", after)
    return adler_pole(edges_out[later], offset[later])


# ------------------------------------------------------------------------------
# Dividers
# ------------------------------------------------------------------------------

def _swing_edges(t, v, vdd, start, low, high):
    """Rising mid-rail crossings after start, and the first runt cycle or None."""
    time, value = _trace(t, v)
    vdd = _positive("vdd", vdd)
    if not 0 <= low < high <= 1:
        raise ValueError("swing limits must satisfy 0 <= low < high <= 1")
    found = crossings(time, value, vdd / 2, "rise")
    if start is not None:
        found = found[found > _number("start", start)]
    for first, second in zip(found[:-1], found[1:]):
        inside = (time > first) & (time < second)
        if not inside.any() or value[inside].max() < high * vdd or value[inside].min() > low * vdd:
            return found, (first, second)
    return found, None


def full_swing_edges(t, v, vdd, start=None, low=0.25, high=0.75):
    """Rising mid-rail crossings after start, every cycle passing low*vdd and high*vdd."""
    found, runt = _swing_edges(t, v, vdd, start, low, high)
    if runt:
        raise ValueError("runt cycle between %.4g and %.4g s" % runt)
    return found


def divides(t, clock, divided, ratio, vdd, start, periods, low=0.25, high=0.75):
    """True when each of the last periods output periods spans ratio clock cycles.

    A runt output cycle or too few output edges read as False, a runt clock
    cycle raises.
    """
    if int(periods) != periods or periods < 1:
        raise ValueError("periods must be a positive integer, got %r" % (periods,))
    edges_in, runt = _swing_edges(t, clock, vdd, start, low, high)
    if runt:
        raise ValueError("clock: runt cycle between %.4g and %.4g s" % runt)
    edges_out, runt = _swing_edges(t, divided, vdd, start, low, high)
    if runt or edges_out.size < periods + 1:
        return False
    edges_out = edges_out[-(int(periods) + 1):]
    counts = np.diff(np.searchsorted(edges_in, edges_out))
    return bool(np.all(counts == ratio))


def latency(t, release, clock, output, vdd, clock_high, low=0.25, high=0.75):
    """(clock cycles, output held low, delay in s) of a divider released from reset.

    The cycles are the rising clock edges after the release edge up to the first
    rising output edge, and the delay runs from the last of them to that output
    edge. The clock must sit fully high (clock_high) or low at the release.
    """
    time, release = _trace(t, release)
    _, clock = _trace(time, clock)
    _, output = _trace(time, output)
    vdd = _positive("vdd", vdd)

    # Release edge and reset state
    released = crossings(time, release, vdd / 2, "rise")
    if released.size != 1:
        raise ValueError("the release rises %d times, once expected" % released.size)
    released = released[0]
    held = time < released
    if not held.any():
        raise ValueError("no samples before the release")
    held_low = bool(output[held].max() < low * vdd)
    level = np.interp(released, time, clock)
    if (level > high * vdd) != bool(clock_high) or low * vdd < level < high * vdd:
        raise ValueError("the release lands on the wrong half of the clock")

    # Cycles to the first output edge
    first = crossings(time, output, vdd / 2, "rise")
    first = first[first > released]
    if first.size == 0:
        raise ValueError("no output edge after the release")
    edges = crossings(time, clock, vdd / 2, "rise")
    before = edges[edges <= first[0]]
    if before.size == 0:
        raise ValueError("no clock edge before the first output edge")
    cycles = int(np.count_nonzero((edges > released) & (edges <= first[0])))
    return cycles, held_low, first[0] - before[-1]


# ------------------------------------------------------------------------------
# Supply power
# ------------------------------------------------------------------------------

def power_mw(t, i_supply, vdd, start, stop):
    """Mean power in mW drawn from a supply whose source current is i_supply."""
    time, current = _trace(t, i_supply)
    vdd = _positive("vdd", vdd)
    start = _number("start", start)
    stop = _number("stop", stop)
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("window %g to %g s is not inside the record %g to %g s"
                         % (start, stop, time[0], time[-1]))

    # Trapezoid over the window
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = -vdd * np.interp(grid, time, current)
    energy = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)
    return 1e3 * energy / (stop - start)
