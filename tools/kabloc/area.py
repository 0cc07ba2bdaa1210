# ==============================================================================
# area.py : analog core area from its SPICE subcircuits
# ==============================================================================

import pathlib
import re

from kabloc import fit

# ------------------------------------------------------------------------------
# Layout rules assumed
# ------------------------------------------------------------------------------

FIN_PITCH      = 0.027   # um, ASAP7 fin pitch
GATE_PITCH     = 0.054   # um, ASAP7 contacted gate pitch at the 20 nm gate
GATE_LENGTH    = 0.020   # um, gate length that fits that pitch
EDGE_FINS      = 2       # fin pitches of active edge and spacing above nfin
BREAK_PITCHES  = 1       # gate pitches of diffusion break beside the fingers

# The kit has neither MIM capacitors nor resistors, so both are drawn structures
# of assumed density. MOM keeps the held C1 free of gate leakage.
CAP_DENSITY    = 2.0     # fF/um2, MOM fingers at minimum pitch on M1 to M5
SHEET_OHMS     = 500.0   # Ohm/sq, high-resistance film
RES_WIDTH      = 0.1     # um, drawn resistor width
RES_PITCH      = 0.2     # um, width and space of one leg
HEAD_SQUARES   = 2       # squares taken by the two contact heads

NOMINAL        = {"cap_scale": 1.0, "res_scale": 1.0}
WIRE_SCALE     = "wire_scale"
KINDS          = ("transistors", "capacitors", "resistors")
DEVICE_MODEL   = re.compile(r"[np]mos_\w+$", re.I)
DEVICE_KEYS    = {"l", "nfin", "nf", "m"}


# ------------------------------------------------------------------------------
# Element lines
# ------------------------------------------------------------------------------

def split_line(line):
    """Positional words after the element name, and the key=value words after them."""
    positional, keys = [], {}
    for word in line.split()[1:]:
        key, equals, value = word.partition("=")
        if equals:
            if not key or not value or key.lower() in keys:
                raise ValueError("cannot read %r" % line)
            keys[key.lower()] = value
        elif keys:
            raise ValueError("a word follows the parameters in %r" % line)
        else:
            positional.append(word)
    return positional, keys


def whole_count(name, text, line):
    value = fit.evaluate(text, NOMINAL)
    if value < 1 or value != int(value):
        raise ValueError("%s=%s is not a whole count in %r" % (name, text, line))
    return int(value)


def transistor_area(line):
    """um2 of one FinFET: (nfin + 2) fin pitches by (nf + 1) gate pitches, m times.

    A gate longer than 20 nm widens its pitch by the extra length.
    """
    positional, keys = split_line(line)
    if len(positional) < 5 or not DEVICE_MODEL.match(positional[-1]):
        raise ValueError("no nodes and FinFET model in %r" % line)
    unknown = sorted(set(keys) - DEVICE_KEYS)
    if unknown or "nfin" not in keys or "l" not in keys:
        raise ValueError("expected l, nfin and only nf or m besides in %r" % line)
    fins = whole_count("nfin", keys["nfin"], line)
    fingers = whole_count("nf", keys.get("nf", "1"), line)
    copies = whole_count("m", keys.get("m", "1"), line)
    length = fit.evaluate(keys["l"], NOMINAL) * 1e6
    if not length >= GATE_LENGTH * (1 - 1e-9):
        raise ValueError("gate shorter than %g um in %r" % (GATE_LENGTH, line))
    pitch = GATE_PITCH + (length - GATE_LENGTH)
    return copies * (fins + EDGE_FINS) * FIN_PITCH * (fingers + BREAK_PITCHES) * pitch


def two_terminal(line):
    """Value expression of a 'name node node value' line."""
    positional, keys = split_line(line)
    if len(positional) != 3 or keys:
        raise ValueError("not 'name node node value': %r" % line)
    return positional[2]


def capacitor_area(line):
    """um2 of one capacitor, zero for a wire load (a value carrying wire_scale)."""
    expression = two_terminal(line)
    if WIRE_SCALE in re.findall(r"[a-z_]\w*", expression.lower()):
        return 0.0
    value = fit.evaluate(expression, NOMINAL)
    if not value > 0:
        raise ValueError("capacitor is not positive in %r" % line)
    return value / 1e-15 / CAP_DENSITY


def resistor_area(line):
    value = fit.evaluate(two_terminal(line), NOMINAL)
    if not value > 0:
        raise ValueError("resistor is not positive in %r" % line)
    return (value / SHEET_OHMS + HEAD_SQUARES) * RES_WIDTH * RES_PITCH


def instance_of(line):
    """(subcircuit, copies) of one X line."""
    positional, keys = split_line(line)
    if not positional or set(keys) - {"m"}:
        raise ValueError("expected nodes, a subcircuit and at most m in %r" % line)
    return positional[-1].lower(), whole_count("m", keys.get("m", "1"), line)


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def read_subcircuits(text):
    """Element lines of every subcircuit in text, by lower-case name."""
    names = re.findall(r"^[ \t]*\.subckt[ \t]+(\S+)", text, re.M | re.I)
    return {name.lower(): fit.subckt_lines(text, name)[1:] for name in names}


def line_area(subcircuits, line, known, path):
    """um2 by kind of one element line, an instance with all it holds."""
    totals = dict.fromkeys(KINDS, 0.0)
    letter = line[0].lower()
    if letter == "x":
        child, copies = instance_of(line)
        for kind, value in block_area(subcircuits, child, known, path).items():
            totals[kind] = copies * value
    elif letter in "mn":
        totals["transistors"] = transistor_area(line)
    elif letter == "c":
        totals["capacitors"] = capacitor_area(line)
    elif letter == "r":
        totals["resistors"] = resistor_area(line)
    else:
        raise ValueError("no area rule for %r" % line)
    return totals


def block_area(subcircuits, name, known, path=()):
    """um2 by kind of one placed subcircuit."""
    if name in path:
        raise ValueError("subcircuit %s contains itself" % name)
    if name not in subcircuits:
        raise ValueError("no subcircuit %s in the netlists" % name)
    if name not in known:
        totals = dict.fromkeys(KINDS, 0.0)
        for line in subcircuits[name]:
            for kind, value in line_area(subcircuits, line, known, path + (name,)).items():
                totals[kind] += value
        known[name] = totals
    return known[name]


def core_area(text, top="pll_core"):
    """Area of top in um2: total, by kind and by part (instance of top, or top itself)."""
    subcircuits = read_subcircuits(text)
    top = top.lower()
    if top not in subcircuits:
        raise ValueError("no subcircuit %s in the netlists" % top)
    kinds = dict.fromkeys(KINDS, 0.0)
    parts = {}
    known = {}
    for line in subcircuits[top]:
        found = line_area(subcircuits, line, known, (top,))
        part = line.split()[0][1:].lower() if line[0] in "xX" else top
        parts[part] = parts.get(part, 0.0) + sum(found.values())
        for kind, value in found.items():
            kinds[kind] += value
    if parts.get(top) == 0.0:
        del parts[top]
    return {"total": sum(kinds.values()), "kinds": kinds, "parts": parts}


def analog_area(folder, top="pll_core"):
    """core_area of the subcircuits in every .sp file of folder."""
    files = sorted(pathlib.Path(folder).glob("*.sp"))
    if not files:
        raise ValueError("no netlists in %s" % folder)
    return core_area("\n".join(path.read_text() for path in files), top)
