# ==============================================================================
# loopgain.py : open-loop gain, bandwidth and phase margin
# ==============================================================================

import math

import numpy as np

# Search grid for the unity-gain crossing
F_LOW          = 1e3
F_HIGH         = 1e11
GRID_POINTS    = 2001
BISECTIONS     = 80

KEYS = ("icp", "kvco", "r1", "c1", "c2", "ratio", "t_ref", "pole")


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _loop(values):
    """Checked copy of the loop parameters (SI units, kvco in Hz/V, pole in Hz)."""
    missing = [key for key in KEYS if key not in values]
    extra = [key for key in values if key not in KEYS]
    if missing or extra:
        raise ValueError("loop parameters: missing %s, unknown %s" % (missing, extra))
    loop = {}
    for key in KEYS:
        try:
            number = float(values[key])
        except (TypeError, ValueError):
            raise ValueError("loop parameter %s is not a number: %r" % (key, values[key]))
        if not math.isfinite(number) or number <= 0:
            raise ValueError("loop parameter %s must be positive and finite, got %r"
                             % (key, values[key]))
        loop[key] = number
    return loop


def _frequencies(f):
    array = np.asarray(f, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)) or np.any(array <= 0):
        raise ValueError("frequencies must be positive and finite")
    return array


# ------------------------------------------------------------------------------
# Loop pieces
# ------------------------------------------------------------------------------

def zero_hz(r1, c1):
    return 1 / (2 * math.pi * r1 * c1)


def ripple_pole_hz(r1, c1, c2):
    return 1 / (2 * math.pi * r1 * c1 * c2 / (c1 + c2))


def adler_pole(low_hz, high_hz, input_hz, division=2):
    """ILFD tracking pole in Hz from its lock edges and the drive at the lock point.

    The edges and the drive are ring (input) frequencies. The half range and the
    offset are referred to the output, which runs at the input over division.
    """
    low, high, drive = (float(x) for x in (low_hz, high_hz, input_hz))
    if not all(math.isfinite(x) and x > 0 for x in (low, high, drive)) or division <= 0:
        raise ValueError("lock edges and drive must be positive and finite")
    if high <= low:
        raise ValueError("lock edges out of order: %g Hz low, %g Hz high" % (low, high))
    half = (high - low) / 2 / division
    offset = (drive - (high + low) / 2) / division
    if abs(offset) >= half:
        raise ValueError("drive at %.6g Hz lies outside the lock range %.6g to %.6g Hz"
                         % (drive, low, high))
    return math.sqrt(half ** 2 - offset ** 2)


# ------------------------------------------------------------------------------
# Open-loop gain
# ------------------------------------------------------------------------------

def filter_impedance(f, r1, c1, c2):
    s = 2j * math.pi * _frequencies(f)
    return (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))


def open_loop(f, **values):
    """G at frequencies f (Hz), with the PFD's sampling delay and the ILFD pole."""
    loop = _loop(values)
    s = 2j * math.pi * _frequencies(f)
    pole = 2 * math.pi * loop["pole"]
    impedance = filter_impedance(f, loop["r1"], loop["c1"], loop["c2"])
    vco = 2 * math.pi * loop["kvco"] / s
    return (loop["icp"] / (2 * math.pi) * impedance * vco / loop["ratio"]
            * np.exp(-s * loop["t_ref"] / 2) * pole / (s + pole))


def phase_deg(f, **values):
    """Unwrapped phase of G in degrees, -180 at low frequency."""
    loop = _loop(values)
    w = 2 * math.pi * _frequencies(f)
    series = loop["c1"] * loop["c2"] / (loop["c1"] + loop["c2"])
    radians = (-math.pi + np.arctan(w * loop["r1"] * loop["c1"])
               - np.arctan(w * loop["r1"] * series)
               - w * loop["t_ref"] / 2
               - np.arctan(w / (2 * math.pi * loop["pole"])))
    return np.degrees(radians)


# ------------------------------------------------------------------------------
# Bandwidth and margin
# ------------------------------------------------------------------------------

def bandwidth(**values):
    """Unity-gain frequency of G in Hz; exactly one crossing must lie on the grid."""
    _loop(values)
    grid = np.logspace(math.log10(F_LOW), math.log10(F_HIGH), GRID_POINTS)
    level = np.log(np.abs(open_loop(grid, **values)))
    if not np.all(np.isfinite(level)):
        raise ValueError("open-loop gain is not finite on the search grid")
    above = level > 0
    changes = np.flatnonzero(above[:-1] != above[1:])
    if changes.size != 1:
        raise ValueError("open-loop gain crosses unity %d times between %g and %g Hz"
                         % (changes.size, F_LOW, F_HIGH))

    # Bisection in log frequency inside the one bracket
    low, high = math.log(grid[changes[0]]), math.log(grid[changes[0] + 1])
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        if (np.abs(open_loop([math.exp(middle)], **values))[0] > 1) == above[changes[0]]:
            low = middle
        else:
            high = middle
    return math.exp((low + high) / 2)


def phase_margin(**values):
    """Phase margin in degrees at the unity-gain frequency."""
    return 180 + float(phase_deg([bandwidth(**values)], **values)[0])
