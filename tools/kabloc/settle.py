# ==============================================================================
# settle.py : settling, droop, worst picks and fmax bracket search
# ==============================================================================

import numpy as np

from kabloc import measure


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

_number = measure._number
_positive = measure._positive
_values = measure._finite
_trace = measure._trace


# ------------------------------------------------------------------------------
# Worst picks
# ------------------------------------------------------------------------------

def worst(values):
    """The value of largest magnitude, with its sign. The first one wins a tie."""
    array = _values("values", values)
    return float(array[np.argmax(np.abs(array))])


def mismatch_pct(up, dn):
    """Largest |up - dn| over their mean, in %, over matching samples."""
    up = _values("up", up)
    dn = _values("dn", dn)
    if up.size != dn.size:
        raise ValueError("up has %d samples, dn %d" % (up.size, dn.size))
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("currents must be positive")
    return float(np.max(200 * np.abs(up - dn) / (up + dn)))


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle_time(time, value, final, tolerance, start, hold=0.0):
    """Time from start until value enters final +- tolerance for good.

    The entry is interpolated between the last sample outside and the next.
    A value that never leaves the band after start, that is still outside at
    the end, or that has stayed inside for less than hold at the end raises.
    """
    time, value = _trace(time, value)
    final = _number("final", final)
    tolerance = _positive("tolerance", tolerance)
    start = _number("start", start)
    hold = _number("hold", hold)

    excess = np.abs(value - final) - tolerance
    outside = np.flatnonzero(excess > 0)
    if outside.size == 0 or time[outside[-1]] < start:
        raise ValueError("the signal never leaves its final band after %.4g s" % start)
    last = outside[-1]
    if last + 1 >= time.size:
        raise ValueError("the signal is still outside its final band at the end")

    fraction = excess[last] / (excess[last] - excess[last + 1])
    entry = time[last] + fraction * (time[last + 1] - time[last])
    if time[-1] - entry < hold:
        raise ValueError("the signal settles %.4g s before the end, under %.4g s"
                         % (time[-1] - entry, hold))
    return entry - start


def flat_final(time, value, span, limit):
    """The last value, refused when the last span of the record moves by more than limit."""
    time, value = _trace(time, value)
    span = _positive("span", span)
    limit = _positive("limit", limit)
    if time[-1] - time[0] < span:
        raise ValueError("the record is shorter than its %.4g s tail" % span)
    tail = value[time >= time[-1] - span]
    if np.ptp(tail) > limit:
        raise ValueError("still moves %.4g in the last %.4g s" % (np.ptp(tail), span))
    return float(value[-1])


# ------------------------------------------------------------------------------
# Held charge
# ------------------------------------------------------------------------------

def droop(time, value, start):
    """Change of value from start to the end of the record."""
    time, value = _trace(time, value)
    start = _number("start", start)
    if not time[0] <= start < time[-1]:
        raise ValueError("start %.4g s is not inside the record" % start)
    return float(value[-1] - np.interp(start, time, value))


def leak_current(change, capacitance, interval):
    """Magnitude of the current that moves capacitance by change in interval."""
    change = _number("change", change)
    capacitance = _positive("capacitance", capacitance)
    interval = _positive("interval", interval)
    return abs(change) * capacitance / interval


# ------------------------------------------------------------------------------
# Pulses
# ------------------------------------------------------------------------------

def pulse_widths(time, value, level, start):
    """Widths of the pulses that rise through level after start and fall again."""
    time, value = _trace(time, value)
    start = _number("start", start)
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > start]
              if np.any(falls > rise)]
    return np.array(widths)


# ------------------------------------------------------------------------------
# Highest passing frequency
# ------------------------------------------------------------------------------

def bracket_search(judge, brackets, resolution):
    """Highest passing point of each bracket, found by bisection to resolution.

    brackets maps a key to (low, high). judge takes a list of (key, point) and
    returns one bool for each, so the searches of all keys share each batch.
    The first batch holds every bottom and top, and a bottom that fails
    raises. A top that passes is the answer, otherwise the answer is the
    highest pass, within resolution of the lowest fail above it.
    """
    resolution = _positive("resolution", resolution)
    bounds = {}
    for key, (low, high) in brackets.items():
        low, high = _number("low", low), _number("high", high)
        if not low < high:
            raise ValueError("%s: bracket %g to %g is empty" % (key, low, high))
        bounds[key] = [low, high]

    def ask(points):
        verdicts = list(judge(points))
        kinds = (bool, np.bool_)
        if len(verdicts) != len(points) or not all(isinstance(v, kinds) for v in verdicts):
            raise ValueError("the judge must return one bool a point")
        return dict(zip(points, verdicts))

    points = [(key, value) for key, pair in bounds.items() for value in pair]
    passed = ask(points)
    for key, (low, high) in bounds.items():
        if not passed[(key, low)]:
            raise ValueError("%s fails at the bottom of its bracket, %g" % (key, low))
        if passed[(key, high)]:
            bounds[key] = [high, high]

    # bisection
    while True:
        points = [(key, (low + high) / 2) for key, (low, high) in bounds.items()
                  if high - low > resolution]
        if not points:
            return {key: low for key, (low, _) in bounds.items()}
        passed = ask(points)
        for key, value in points:
            bounds[key][0 if passed[(key, value)] else 1] = value
