# ==============================================================================
# fit.py : block parameters of the model from transistor runs
# ==============================================================================

import math
import re

import numpy as np

from kabloc import loopgain, measure, spice


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError("%s is not a number: %r" % (name, value))
    if not math.isfinite(number):
        raise ValueError("%s is not finite" % name)
    return number


def _edges(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or not np.all(np.isfinite(array)) or np.any(np.diff(array) < 0):
        raise ValueError("%s: expected ascending finite edge times" % name)
    return array


# ------------------------------------------------------------------------------
# Frequencies of a stepped run
# ------------------------------------------------------------------------------

def segment_frequencies(t, v, level, bounds, settle, edge="rise"):
    """Frequency of each segment between successive bounds, read after settle.

    With edge "both" every crossing counts as half a period, and an odd count of
    half periods is cut to an even one so that the duty cycle cannot bias it.
    """
    if edge not in ("rise", "both"):
        raise ValueError("edge must be rise or both, got %r" % (edge,))
    edges = measure.crossings(t, v, level, edge)
    bounds = _edges("bounds", bounds)
    settle = _number("settle", settle)
    if bounds.size < 2 or np.any(np.diff(bounds) <= settle) or settle < 0:
        raise ValueError("bounds must rise by more than the settle time")
    found = []
    for index, (start, stop) in enumerate(zip(bounds[:-1], bounds[1:])):
        inside = edges[(edges >= start + settle) & (edges <= stop)]
        if edge == "both" and (inside.size - 1) % 2:
            inside = inside[:-1]
        if inside.size < 3:
            raise ValueError("segment %d: %d edges after settling" % (index, inside.size))
        periods = (inside.size - 1) / (2 if edge == "both" else 1)
        found.append(periods / (inside[-1] - inside[0]))
    return np.array(found)


def sweep_lock_edge(drive, output, reference, slip, ratio=2, average=4):
    """Drive rate at which a swept injection-locked divider first slips.

    The output phase is counted against the divided drive at each output edge.
    Its mean over the reference window (start, stop) is the locked phase, and
    the first later edge more than slip output cycles away from it marks the
    edge of lock. The rate is read over the average drive periods before it.
    """
    drive = _edges("drive", drive)
    output = _edges("output", output)
    slip = _number("slip", slip)
    start, stop = (_number("reference", x) for x in reference)
    if not 0 < slip < 0.5 or not start < stop:
        raise ValueError("slip must lie between 0 and half a cycle, and the window must rise")
    if drive.size < 2 * average:
        raise ValueError("%d drive edges, too few" % drive.size)
    output = output[(output > drive[0]) & (output < drive[-1])]
    phase = np.arange(output.size) - np.interp(output, drive, np.arange(drive.size)) / ratio
    window = (output >= start) & (output <= stop)
    if np.count_nonzero(window) < 3:
        raise ValueError("%d output edges in the reference window" % np.count_nonzero(window))
    locked = np.mean(phase[window])
    if np.ptp(phase[window]) > slip:
        raise ValueError("not locked in the reference window")
    away = np.flatnonzero((output > stop) & (np.abs(phase - locked) > slip))
    if away.size == 0:
        raise ValueError("no slip before the end of the sweep")
    index = np.searchsorted(drive, output[away[0]]) - 1
    if index < average:
        raise ValueError("slip too early to read the drive rate")
    return float(average / (drive[index] - drive[index - average]))


# ------------------------------------------------------------------------------
# Pulses, delays and drift
# ------------------------------------------------------------------------------

def pulse_width(t, v, level, start=0.0, count=2):
    """Mean width of the high pulses that begin after start; at least count of them."""
    rises = measure.crossings(t, v, level, "rise")
    falls = measure.crossings(t, v, level, "fall")
    widths = [falls[falls > rise][0] - rise for rise in rises[rises > _number("start", start)]
              if np.any(falls > rise)]
    if len(widths) < count:
        raise ValueError("%d complete pulses after %.4g s, %d needed" % (len(widths), start, count))
    return float(np.mean(widths))


def chain_delay(chain):
    """Mean delay from the first stage's edges to the last stage's edges.

    chain lists each stage's edge times, from the source to the output. Every
    output edge is walked back through the stages, each step to the latest edge
    strictly before the one already found, so that each stage's delay lies
    within one period of its input.
    """
    stages = [_edges("stage %d" % i, edges) for i, edges in enumerate(chain)]
    if len(stages) < 2:
        raise ValueError("a chain needs at least two stages")
    delays = []
    for output in stages[-1]:
        at = output
        for edges in reversed(stages[:-1]):
            earlier = edges[edges < at]
            if earlier.size == 0:
                break
            at = earlier[-1]
        else:
            delays.append(output - at)
    if not delays:
        raise ValueError("no output edge can be traced back to the first stage")
    return float(np.mean(delays))


def drift_rate(t, v, start):
    """Slope in V/s from the value at start to the last sample."""
    time = _edges("time", t)
    value = np.asarray(v, dtype=float)
    start = _number("start", start)
    if value.shape != time.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise ValueError("drift: time and value must be finite and of one length")
    if not time[0] <= start < time[-1]:
        raise ValueError("drift: start %.4g s lies outside the run" % start)
    return float((value[-1] - np.interp(start, time, value)) / (time[-1] - start))


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0 or not np.all(np.isfinite(array)):
        raise ValueError("worst of an empty or non-finite list")
    return float(array[np.argmax(np.abs(array))])


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def subckt_lines(text, name):
    """Element lines of one subcircuit, continuation lines joined, comments dropped."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        words = line.split()
        if not words or line.lstrip().startswith("*"):
            continue
        if inside and words[0].lower() == ".subckt":
            break
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if lines:
                raise ValueError("subcircuit %s defined twice" % name)
            inside = True
            lines.append(line.strip())
        elif inside and words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+":
            lines[-1] += " " + line.strip()[1:].strip()
        elif inside:
            lines.append(line.strip())
    if not lines:
        raise ValueError("no subcircuit %s in the netlist" % name)
    if inside:
        raise ValueError("subcircuit %s has no .ends" % name)
    return lines


def subckt_ports(text, name):
    return subckt_lines(text, name)[0].split()[2:]


def evaluate(expression, scales):
    """A SPICE value or a {number*param*...} product of the netlist."""
    text = expression.strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice.parse_value(text)
    value = 1.0
    for factor in text[1:-1].split("*"):
        factor = factor.strip()
        if re.fullmatch(r"[a-z_][a-z0-9_]*", factor, re.I):
            if factor not in scales:
                raise ValueError("unknown parameter %s in %s" % (factor, expression))
            value *= _number(factor, scales[factor])
        else:
            value *= spice.parse_value(factor)
    return value


def element_value(text, subckt, element, scales):
    """Value of one two-terminal element of a subcircuit, and its nodes."""
    found = [line.split() for line in subckt_lines(text, subckt)[1:]
             if line.split()[0].lower() == element.lower()]
    if len(found) != 1:
        raise ValueError("%d lines for %s in %s" % (len(found), element, subckt))
    words = found[0]
    if len(words) != 4:
        raise ValueError("%s in %s is not 'name node node value': %s"
                         % (element, subckt, " ".join(words)))
    value = evaluate(words[3], scales)
    if value <= 0:
        raise ValueError("%s in %s is not positive" % (element, subckt))
    return value, words[1:3]


# ------------------------------------------------------------------------------
# Loop quantities at the lock point
# ------------------------------------------------------------------------------

def ring_slope(volts, table, vctrl):
    """Slope in Hz/V of the piecewise-linear ring table on the segment holding vctrl."""
    volts = _edges("volts", volts)
    table = np.asarray(table, dtype=float)
    vctrl = _number("vctrl", vctrl)
    if table.shape != volts.shape or volts.size < 2 or not np.all(np.isfinite(table)):
        raise ValueError("ring table and its volts differ in length or are not finite")
    if np.any(np.diff(volts) <= 0):
        raise ValueError("ring table volts must rise")
    index = int(np.clip(np.searchsorted(volts, vctrl) - 1, 0, volts.size - 2))
    slope = (table[index + 1] - table[index]) / (volts[index + 1] - volts[index])
    if slope <= 0:
        raise ValueError("ring frequency falls with vctrl near %.3f V" % vctrl)
    return float(slope)


def ilfd_free(codes, frequencies, code):
    """Free-running ILFD frequency at a code, linear between measured codes."""
    codes = _edges("codes", codes)
    frequencies = np.asarray(frequencies, dtype=float)
    if codes.shape != frequencies.shape or not np.all(frequencies > 0):
        raise ValueError("staircase codes and frequencies differ or are not positive")
    if not codes[0] <= code <= codes[-1]:
        raise ValueError("code %d outside the staircase" % code)
    return float(np.interp(code, codes, frequencies))


def lock_figures(low_hz, high_hz, free_hz):
    """Range as a fraction of the centre, and the shift of the centre from twice free."""
    low, high, free = (_number(n, x) for n, x in (("low", low_hz), ("high", high_hz),
                                                  ("free", free_hz)))
    if not 0 < low < high or free <= 0:
        raise ValueError("lock edges %.4g, %.4g Hz are not a range" % (low, high))
    centre = (low + high) / 2
    return (high - low) / centre, centre / (2 * free) - 1


def ilfd_pole(free_hz, track, shift, width, vctrl, reference_vctrl, drive_hz):
    """Adler pole at the lock point.

    The free-running frequency measured at the reference control voltage is
    moved to the lock point by the tracking, and the range follows it.
    """
    free = _number("free", free_hz) * math.exp(_number("track", track)
                                                * (_number("vctrl", vctrl)
                                                   - _number("reference", reference_vctrl)))
    centre = 2 * free * (1 + _number("shift", shift))
    half = centre * _number("width", width) / 2
    return loopgain.adler_pole(centre - half, centre + half, drive_hz)
