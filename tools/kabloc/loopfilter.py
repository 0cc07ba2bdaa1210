# ==============================================================================
# loopfilter.py : second-order filter values from its admittance
# ==============================================================================

import math

import numpy as np

FIT_TOL = 0.02


def admittance(frequency, r1, c1, c2):
    """Y of R1 in series with C1, with C2 across both, at each frequency (Hz)."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return s * c2 + s * c1 / (1 + s * r1 * c1)


def fit(frequency, current, tol=FIT_TOL):
    """(R1, C1, C2) of the filter whose admittance is current, and the worst error.

    The filter obeys Y (1 + s R1 C1) = s (C1 + C2) + s^2 R1 C1 C2, which is
    linear in C1 + C2, R1 C1 C2 and R1 C1. Each point is divided by its own
    Y, so that every decade weighs the same. A fit that misses any point by
    more than tol, or gives a value that is not positive, raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    if (frequency.ndim != 1 or frequency.shape != current.shape or frequency.size < 6
            or not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(current))):
        raise ValueError("expected six or more finite points of frequency and admittance")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(current == 0):
        raise ValueError("a point has no admittance")

    # Columns scaled to unit norm before the least squares
    s = 2j * math.pi * frequency
    columns = np.stack([s / current, s * s / current, -s], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    target = np.concatenate([np.ones(frequency.size), np.zeros(frequency.size)])
    norms = np.linalg.norm(rows, axis=0)
    if np.any(norms == 0):
        raise ValueError("the admittance does not determine the filter")
    solution, _, rank, _ = np.linalg.lstsq(rows / norms, target, rcond=None)
    if rank < 3:
        raise ValueError("the admittance does not determine the filter")
    total, product, tau = solution / norms
    if not (total > 0 and product > 0 and tau > 0):
        raise ValueError("the fit gives no positive R1, C1 and C2")
    c2 = product / tau
    c1 = total - c2
    if not c1 > 0:
        raise ValueError("the fit gives C2 above the total capacitance")
    r1 = tau / c1

    error = float(np.max(np.abs(admittance(frequency, r1, c1, c2) / current - 1)))
    if not error <= tol:
        raise ValueError("the fitted filter misses the admittance by %.2f %%" % (100 * error))
    return r1, c1, c2, error

