# ==============================================================================
# spur.py : reference spur from the control voltage ripple
# ==============================================================================

import math

import numpy as np


def _trace(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 4:
        raise ValueError("time and values must be equal 1-D traces of four or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("trace holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise ValueError("trace time must rise")
    return time, values


def _positive(name, value):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ValueError("%s must be a positive number" % name)
    return float(value)


def _span(time, period, start, cycles):
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a whole number of at least 1")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError("%d cycles from %.4g s pass the trace end at %.4g s"
                         % (cycles, start, time[-1]))
    return stop


# ------------------------------------------------------------------------------
# Net charge and the static phase offset
# ------------------------------------------------------------------------------

def net_charge(time, current, period, start, cycles):
    """Mean charge per cycle in C of current over whole cycles from start."""
    time, current = _trace(time, current)
    period = _positive("period", period)
    stop = _span(time, period, start, cycles)

    # On the run's own points, because the reset pulses last a few tens of ps
    total = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return float((np.interp(stop, time, total) - np.interp(start, time, total)) / cycles)


def zero_charge_phase(phases, charges, linear_tol=0.05):
    """(phase in s, gain in C/s) where the net charge per cycle crosses zero.

    A phase is the feedback edge's delay after the reference edge, so a later
    feedback edge gives a longer UP pulse and more charge into the filter. The
    gain must be positive, and every point must lie within linear_tol of the
    spread of the charges from the straight line fitted through them.
    """
    phases = np.asarray(phases, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if (phases.ndim != 1 or phases.shape != charges.shape or phases.size < 2
            or not np.all(np.isfinite(phases)) or not np.all(np.isfinite(charges))):
        raise ValueError("phases and charges must be equal finite lists of two or more")
    if np.ptp(phases) <= 0:
        raise ValueError("the phases do not differ")
    gain, offset = np.polyfit(phases, charges, 1)
    if not gain > 0:
        raise ValueError("net charge falls as the feedback edge is delayed")
    misfit = np.max(np.abs(charges - (gain * phases + offset)))
    if misfit > linear_tol * np.ptp(charges):
        raise ValueError("net charge is not linear in phase: %.3g C off the line" % misfit)
    return float(-offset / gain), float(gain)


# ------------------------------------------------------------------------------
# Ripple and the spur
# ------------------------------------------------------------------------------

def _clipped(time, values, start, stop):
    """The piecewise-linear trace between start and stop, ends interpolated."""
    inside = (time > start) & (time < stop)
    clipped = np.concatenate(([start], time[inside], [stop]))
    return clipped, np.interp(clipped, time, values)


def _integral(time, values):
    return float(np.sum(np.diff(time) * (values[1:] + values[:-1]) / 2))


def ripple_amplitude(time, values, frequency, start, cycles):
    """(peak amplitude, drift per cycle) of the component of values at frequency.

    The trace is taken as piecewise linear between its points and integrated
    exactly over whole cycles from start, so a step of a few ps is read at
    its own time. A straight line through the cycle means is taken away
    first, so that a slow drift adds nothing at the frequency.
    """
    time, values = _trace(time, values)
    frequency = _positive("frequency", frequency)
    period = 1 / frequency
    stop = _span(time, period, start, cycles)
    time, values = _clipped(time, values, start, stop)

    # Drift from the cycle means
    bounds = start + np.arange(int(cycles) + 1) * period
    means = []
    for low, high in zip(bounds[:-1], bounds[1:]):
        cycle_time, cycle_values = _clipped(time, values, low, high)
        means.append(_integral(cycle_time, cycle_values) / period)
    if cycles > 1:
        slope, offset = np.polyfit(bounds[:-1] + period / 2, means, 1)
    else:
        slope, offset = 0.0, means[0]
    residue = values - (slope * time + offset)

    # Fourier integral of each linear segment
    omega = 2 * np.pi * frequency
    phasor = np.exp(-1j * omega * (time - start))
    rise = np.diff(residue) / np.diff(time)
    ends = residue * phasor / (-1j * omega)
    segments = (ends[1:] - ends[:-1]) + rise / (1j * omega) * (phasor[:-1] - phasor[1:]) / (1j * omega)
    tone = 2 * np.sum(segments) / (stop - start)
    return float(abs(tone)), float(slope * period)


def sideband_dbc(kvco, amplitude, f_ref):
    """Narrowband FM sideband in dBc, Kvco in Hz/V and amplitude in V peak.

    The peak frequency deviation Kvco * amplitude gives a modulation index
    beta = Kvco * amplitude / f_ref, and each sideband is beta / 2.
    """
    kvco = _positive("kvco", kvco)
    amplitude = _positive("amplitude", amplitude)
    f_ref = _positive("f_ref", f_ref)
    beta = kvco * amplitude / f_ref
    if beta > 0.2:
        raise ValueError("modulation index %.3g is too large for the narrowband form" % beta)
    return 20 * math.log10(beta / 2)
