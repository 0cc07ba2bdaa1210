# ==============================================================================
# lockrange.py : describing-function locking range of the ILFD
# ==============================================================================

# The expressions follow "1-GHz and 2.8-GHz CMOS Injection-locked Ring
# Oscillator Prescalers" (Betancourt-Zamora, Verma and Lee), sections on the
# describing-function locking range, limited injection efficiency and
# parasitics, and limited mixer gain.

import math

import numpy as np

from kabloc import measure

MIXER_POINTS = 8192
FOURIER_POINTS = 256


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value, low=None, above=None):
    number = measure._number(name, value)
    if low is not None and number < low:
        raise ValueError("%s: %g lies below %g" % (name, number, low))
    if above is not None and number <= above:
        raise ValueError("%s: %g must exceed %g" % (name, number, above))
    return number


def _trace(t, v):
    try:
        time = np.asarray(t, dtype=float)
        value = np.asarray(v, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("trace: not a sequence of numbers")
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ValueError("trace: time and value must be equal 1-D sequences")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("trace: NaN or infinite sample")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError("trace: times go backwards or do not move")
    return time, value


# ------------------------------------------------------------------------------
# Fourier component over whole periods
# ------------------------------------------------------------------------------

def fourier(t, v, frequency, start, periods, harmonic=1):
    """(mean, amplitude) of v over exactly periods whole periods of frequency from start.

    The amplitude is that of the cosine at harmonic times frequency. The
    record is resampled on a uniform grid, on which the rectangle rule is
    exact for a periodic signal.
    """
    time, value = _trace(t, v)
    frequency = _number("frequency", frequency, above=0)
    start = _number("start", start)
    if int(periods) != periods or periods < 1 or int(harmonic) != harmonic or harmonic < 1:
        raise ValueError("periods and harmonic must be positive whole numbers")
    stop = start + periods / frequency
    if start < time[0] or stop > time[-1]:
        raise ValueError("%d periods from %g s run past the record (%g to %g s)"
                         % (periods, start, time[0], time[-1]))
    count = int(periods) * FOURIER_POINTS
    grid = start + np.arange(count) / (count * frequency / periods)
    sampled = np.interp(grid, time, value)
    phasor = np.exp(-2j * math.pi * harmonic * frequency * (grid - start))
    return float(np.mean(sampled)), float(2 * abs(np.mean(sampled * phasor)))


def whole_periods(edges, start, stop):
    """(first edge, frequency, count) of the whole periods between edges inside start to stop."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise ValueError("edges: expected rising finite crossing times")
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise ValueError("only %d edges between %g and %g s" % (inside.size, start, stop))
    count = inside.size - 1
    return float(inside[0]), count / float(inside[-1] - inside[0]), count


# ------------------------------------------------------------------------------
# Injection efficiency, swing ratio and tail node
# ------------------------------------------------------------------------------

def injection_efficiency(t, current, frequency, start, periods):
    """eta = I_RF / (2 I_BIAS) of the injector's drain current at the injection frequency."""
    mean, amplitude = fourier(t, current, frequency, start, periods)
    if mean <= 0:
        raise ValueError("injector mean current %g A is not positive" % mean)
    return amplitude / (2 * mean)


def saturation_voltage(bias, conductance):
    """Differential input that steers the whole tail current, V_SAT = I_BIAS / gm.

    conductance is the pair's source conductance at balance, the two devices'
    gm together, so one device's gm is half of it. This is the
    piecewise-linear steering with the pair's slope at balance, which is
    2 n kT/q in weak inversion. For a square-law pair it is 1/sqrt(2) of the
    reference's full-steering voltage, so a swing ratio read this way is
    sqrt(2) above the reference's there.
    """
    bias = _number("bias", bias, above=0)
    conductance = _number("conductance", conductance, above=0)
    return 2 * bias / conductance


def tail_node(frequency, impedance):
    """(conductance S, capacitance F) of the tail node from its impedance at frequency (Hz).

    The capacitance is the susceptance over omega, so an inductive reading
    comes out negative rather than refused.
    """
    frequency = _number("frequency", frequency, above=0)
    try:
        admittance = 1 / complex(impedance)
    except (TypeError, ValueError, ZeroDivisionError):
        raise ValueError("impedance: not a non-zero complex number: %r" % (impedance,))
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise ValueError("impedance: not finite")
    if admittance.real <= 0:
        raise ValueError("tail admittance %s has no positive conductance" % admittance)
    return admittance.real, admittance.imag / (2 * math.pi * frequency)


def tail_loss(conductance, capacitance, frequency):
    """Share of the injected current that reaches the pair past the tail capacitance.

    The tail node is taken as the pair's source conductance in parallel
    with one capacitance, a current divider with a single pole.
    """
    conductance = _number("conductance", conductance, above=0)
    capacitance = _number("capacitance", capacitance)
    frequency = _number("frequency", frequency, low=0)
    return 1 / math.hypot(1, 2 * math.pi * frequency * capacitance / conductance)


# ------------------------------------------------------------------------------
# Mixer and locking range
# ------------------------------------------------------------------------------

def mixer_ratio(swing_ratio):
    """C3 / C1 of the mixer's switching function at swing ratio V0 / V_SAT.

    The pair is the piecewise-linear steering of the reference, the input
    V0 cos(wt) clipped at +/- V_SAT. A square wave (large ratio) gives -1/3,
    and a ratio of one or less a linear mixer with no third harmonic.
    """
    ratio = _number("swing_ratio", swing_ratio, above=0)
    angle = 2 * math.pi * np.arange(MIXER_POINTS) / MIXER_POINTS
    switching = np.clip(ratio * np.cos(angle), -1, 1)
    first = np.mean(switching * np.cos(angle))
    third = np.mean(switching * np.cos(3 * angle))
    return float(third / first)


def describing_function_range(efficiency, third_ratio=-1 / 3, stages=3):
    """Full locking range, a fraction of the centre, of an n-stage ring dividing by 2.

    LR = 4 / (n sin(2 pi / n)) * atan(k0 / sqrt(1 - k1^2)), with
    k0 = eta (1 - C3/C1) and k1 = eta (1 + C3/C1), so that a square-wave
    mixer gives k0 = 4/3 eta and k1 = 2/3 eta.
    """
    efficiency = _number("efficiency", efficiency, low=0)
    third_ratio = _number("third_ratio", third_ratio)
    if int(stages) != stages or stages < 3:
        raise ValueError("stages must be a whole number of three or more")
    k0 = efficiency * (1 - third_ratio)
    k1 = efficiency * (1 + third_ratio)
    if abs(k1) >= 1:
        raise ValueError("k1 = %g leaves the describing function without a lock" % k1)
    return 4 / (stages * math.sin(2 * math.pi / stages)) * math.atan(k0 / math.sqrt(1 - k1 ** 2))


def predicted_range(efficiency, swing_ratio, loss=1.0, stages=3):
    """Locking range with the mixer gain of the swing ratio and the tail loss applied.

    The tail loss scales the efficiency, since the current taken by the
    tail capacitance never reaches the pair.
    """
    loss = _number("loss", loss, low=0)
    if loss > 1:
        raise ValueError("loss %g exceeds one" % loss)
    return describing_function_range(efficiency * loss, mixer_ratio(swing_ratio), stages)


# ------------------------------------------------------------------------------
# Range from the tracking pole
# ------------------------------------------------------------------------------

def adler_half_range(pole_hz, offset_hz):
    """One-sided locking range in drive Hz from the tracking pole at a drive offset.

    Adler's equation linearised about its lock point gives a pole of
    sqrt(wL^2 - dw^2), so wL = hypot(pole, offset).
    """
    pole_hz = _number("pole_hz", pole_hz, above=0)
    offset_hz = _number("offset_hz", offset_hz)
    return math.hypot(pole_hz, offset_hz)


def drift_margin(f_free, f_in, locked, pole_hz, shift, half_range):
    """(offset %, margin %) of an ILFD running free at f_free against a drive at f_in.

    The lock centre is twice f_free moved by the injector's centre shift
    (a fraction). In lock the one-sided range there is hypot(pole, offset)
    (Adler), and out of lock it is half_range (a fraction of the drive),
    the swept half range at the calibration temperature. Both results are
    percentages of the drive.
    """
    f_free = _number("f_free", f_free, above=0)
    f_in = _number("f_in", f_in, above=0)
    shift = _number("shift", shift)
    centre = 2 * f_free * (1 + shift)
    offset = f_in - centre
    if locked:
        half = adler_half_range(pole_hz, offset)
    else:
        half = _number("half_range", half_range, above=0) * f_in
    return 100 * (centre / f_in - 1), 100 * (half - abs(offset)) / f_in
