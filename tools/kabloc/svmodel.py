# ==============================================================================
# svmodel.py : runs of the real-number model around the KABLOC logic
# ==============================================================================

import math
import pathlib
import re
import shutil
import subprocess

import numpy as np

from kabloc import measure
from kabloc.spice import SimulationError

ROOT = pathlib.Path(__file__).resolve().parents[2]
MODEL = [ROOT / "model" / "kabloc_analog.sv", ROOT / "model" / "tb_pll.sv"]
RESET_NS = 50.0
STEP_ERROR_S = 100e-12
STEP_TOLERANCE_S = 1e-12
STEP_TRIES       = 3


class CalibrationFault(SimulationError):
    """A cold start of the model that ended in cal_fault rather than lock."""


SCALAR_KEYS = ("vdd", "ring_floor_hz", "ilfd_points", "ilfd_track", "ilfd_range", "ilfd_shift",
               "ilfd_chain_code", "pump_up_unit_a", "pump_dn_unit_a", "pump_leak_a",
               "pfd_reset_s", "r1_ohm", "c1_f", "c2_f", "preset_v", "droop_v_per_s",
               "fb_delay_s", "chk_delay_s")
WHOLE_KEYS = ("ilfd_points", "ilfd_chain_code")

SUMMARY_KEYS = ("lock", "lol", "cal_fault", "codes_valid", "band", "trim", "icp", "lock_at_ns",
                "standby_rise_ns", "wake_ns", "vctrl_v", "ring_hz", "ilfd_hz", "ilfd_locked",
                "error_ps", "false_lock_cycles", "worst_ratio_error", "late_edges")


# ------------------------------------------------------------------------------
# Parameter files
# ------------------------------------------------------------------------------

def required_keys(points):
    keys = list(SCALAR_KEYS)
    keys += ["ring_vctrl_v%d" % k for k in range(3)]
    keys += ["ring_hz_b%02d_v%d" % (b, k) for b in range(32) for k in range(3)]
    for i in range(points):
        keys += ["ilfd_code_i%02d" % i, "ilfd_free_hz_i%02d" % i]
    return keys


def check_params(params, trim_bits=8):
    """Every key of the contract present and finite, nothing else.

    ilfd_chain_code is a whole code from 0 to 2**trim_bits, the last meaning
    that the chain counts at no code.
    """
    if "ilfd_points" not in params:
        raise SimulationError("params: ilfd_points missing")
    points = params["ilfd_points"]
    if points != int(points) or not 2 <= points <= 256:
        raise SimulationError("params: ilfd_points = %r" % points)
    keys = required_keys(int(points))
    missing = [key for key in keys if key not in params]
    if missing:
        raise SimulationError("params: missing %s" % ", ".join(missing[:5]))
    extra = sorted(set(params) - set(keys))
    if extra:
        raise SimulationError("params: unknown %s" % ", ".join(extra[:5]))
    bad = [key for key in keys if not math.isfinite(float(params[key]))]
    if bad:
        raise SimulationError("params: not finite %s" % ", ".join(bad[:5]))
    chain = params["ilfd_chain_code"]
    if chain != int(chain) or not 0 <= chain <= 2 ** trim_bits:
        raise SimulationError("params: ilfd_chain_code = %r outside the whole codes 0 to %d"
                              % (chain, 2 ** trim_bits))


def write_params(params, path, header=(), trim_bits=8):
    check_params(params, trim_bits)
    lines = ["# " + line for line in header]
    for key in required_keys(int(params["ilfd_points"])):
        value = params[key]
        if key in WHOLE_KEYS or key.startswith("ilfd_code_i"):
            lines.append("%-18s %d" % (key, int(value)))
        else:
            lines.append("%-18s %.9g" % (key, float(value)))
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_params(path, trim_bits=8):
    params = {}
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if len(words) != 2:
            raise SimulationError("%s:%d: expected 'key value': %r" % (path, number, line))
        try:
            value = float(words[1])
        except ValueError:
            raise SimulationError("%s:%d: not a number: %r" % (path, number, line))
        if words[0] in params:
            raise SimulationError("%s:%d: %s given twice" % (path, number, words[0]))
        params[words[0]] = value
    check_params(params, trim_bits)
    return params


# ------------------------------------------------------------------------------
# Ring table, as the model reads it
# ------------------------------------------------------------------------------

def ring_hz(params, band, vctrl):
    volts = [params["ring_vctrl_v%d" % k] for k in range(3)]
    table = [params["ring_hz_b%02d_v%d" % (band, k)] for k in range(3)]
    if vctrl <= volts[1]:
        f = table[0] + (table[1] - table[0]) / (volts[1] - volts[0]) * (vctrl - volts[0])
    else:
        f = table[1] + (table[2] - table[1]) / (volts[2] - volts[1]) * (vctrl - volts[1])
    floor = params["ring_floor_hz"] * table[0] / params["ring_hz_b31_v0"]
    return max(f, floor)


def lock_point(params, band, f_ring):
    """vctrl at which the ring of this band runs at f_ring, by bisection inside 0..vdd."""
    low, high = 0.0, params["vdd"]
    if not ring_hz(params, band, low) < f_ring < ring_hz(params, band, high):
        raise SimulationError("band %d cannot reach %.6g Hz inside the supply" % (band, f_ring))
    for _ in range(60):
        middle = (low + high) / 2
        if ring_hz(params, band, middle) < f_ring:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ------------------------------------------------------------------------------
# Build and run
# ------------------------------------------------------------------------------

def sources(rtl=None):
    rtl = sorted((ROOT / "rtl").glob("*.sv")) if rtl is None else [pathlib.Path(p) for p in rtl]
    if not any(p.is_file() and "module kabloc_ctrl" in p.read_text() for p in rtl):
        raise SimulationError("no module kabloc_ctrl to run the model around")
    return [str(p) for p in MODEL + list(rtl)]


def build(folder, simulator="icarus", rtl=None, timeout=600, trim_bits=8):
    """Compile the testbench with the logic at trim_bits; returns the command that runs it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    files = sources(rtl)
    if simulator == "icarus":
        binary = folder / "tb_pll.vvp"
        command = ["iverilog", "-g2012", "-s", "tb_pll", "-P", "tb_pll.TRIM_BITS=%d" % trim_bits,
                   "-o", str(binary)] + files
        run_command = ["vvp", "-n", str(binary)]
    elif simulator == "verilator":
        binary = folder / "verilator" / "tb_pll"
        # The model is built as one compile unit without precompiled headers, which takes
        # about a third less CPU time than Verilator's default of a unit a file at this size.
        command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                   "-Wno-ZERODLY", "--top-module", "tb_pll", "-Mdir", str(folder / "verilator"),
                   "-o", "tb_pll", "-CFLAGS", "-O1", "--build-jobs", "1",
                   "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0", "--x-initial", "unique",
                   "-GTRIM_BITS=%d" % trim_bits] + files
        # Every variable without an initial value starts at zero
        run_command = [str(binary), "+verilator+rand+reset+0"]
    else:
        raise SimulationError("unknown simulator %r" % simulator)
    if shutil.which(command[0]) is None:
        raise SimulationError("%s is not on PATH" % command[0])
    log = folder / ("build_%s.log" % simulator)
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s build timed out" % simulator)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not binary.exists():
        raise SimulationError("%s build failed, see %s" % (simulator, log))
    return run_command


def simulate(run_command, plusargs, folder, name="run", timeout=300):
    folder = pathlib.Path(folder)
    arguments = ["+%s" % item for item in plusargs]
    try:
        result = subprocess.run(run_command + arguments, cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError("%s: simulation timed out after %d s" % (name, timeout))
    text = result.stdout + result.stderr
    (folder / (name + ".log")).write_text(text)
    if result.returncode != 0:
        raise SimulationError("%s: simulator exit %d" % (name, result.returncode))
    return parse_output(text, name)


# ------------------------------------------------------------------------------
# Output of the testbench
# ------------------------------------------------------------------------------

FAILURE = re.compile(r"^(FATAL|ERROR|%Error|%Fatal|VVP ERROR)|Assertion failed", re.MULTILINE)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE_FORMS = {
    "EVENT": re.compile(r"EVENT (%s) (\w+) (.+)$" % NUMBER),
    "SUMMARY": re.compile(r"SUMMARY (\w+) (%s)$" % NUMBER),
    "REF": re.compile(r"REF (%s)$" % NUMBER),
    "FB": re.compile(r"FB (%s)$" % NUMBER),
    "MONITOR": re.compile(r"MONITOR (%s) (\w+) ?(.*)$" % NUMBER),
    "END": re.compile(r"END (%s)$" % NUMBER),
}


def parse_output(text, name="run"):
    """Events, summary and edges of one run; any failure or garbled line raises."""
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0]
        raise SimulationError("%s: %s" % (name, line))
    out = {"events": [], "summary": {}, "ref": [], "fb": [], "monitors": [], "end_ns": None}
    for line in text.splitlines():
        word = line.split(" ", 1)[0]
        if word not in LINE_FORMS:
            continue
        match = LINE_FORMS[word].match(line.strip())
        if not match:
            raise SimulationError("%s: garbled line %r" % (name, line))
        if out["end_ns"] is not None:
            # other processes of the final time step may still print
            continue
        if word == "EVENT":
            values = match.group(3).split()
            try:
                numbers = [float(v) for v in values]
            except ValueError:
                raise SimulationError("%s: garbled event %r" % (name, line))
            out["events"].append((float(match.group(1)), match.group(2), numbers))
        elif word == "SUMMARY":
            out["summary"][match.group(1)] = float(match.group(2))
        elif word in ("REF", "FB"):
            out[word.lower()].append(float(match.group(1)) * 1e-9)
        elif word == "MONITOR":
            out["monitors"].append((float(match.group(1)), match.group(2), match.group(3)))
        else:
            out["end_ns"] = float(match.group(1))
    if out["end_ns"] is None:
        raise SimulationError("%s: no END line, the run did not finish" % name)
    missing = [key for key in SUMMARY_KEYS if key not in out["summary"]]
    if missing:
        raise SimulationError("%s: summary lacks %s" % (name, ", ".join(missing)))
    return out


def first_rise(out, name):
    """Time in ns at which a one-bit event first reads 1, None if never."""
    return next((t for t, values in events_of(out, name) if values[0] == 1), None)


def events_of(out, name):
    """(time_ns, values) of one event name, in order."""
    return [(t, values) for t, event, values in out["events"] if event == name]


def level_at(out, name, t_ns, initial=0.0):
    """Value of a one-number event at time t_ns (the last change at or before it)."""
    value = initial
    for t, values in events_of(out, name):
        if t > t_ns:
            break
        value = values[0]
    return value


def errors_after(out, start_ns):
    """Phase error per reference cycle from start_ns, fb - ref (positive: fb lags).

    fb_clk may stop and restart after start_ns (a wake releases the divider twice), so the
    errors begin after its last gap.
    """
    fb = np.array(out["fb"])
    fb = fb[fb >= start_ns * 1e-9]
    if fb.size < 3:
        raise SimulationError("fewer than three fb_clk edges after %.1f ns" % start_ns)
    period = np.median(np.diff(fb))
    gaps = np.flatnonzero(np.diff(fb) > 1.5 * period)
    if gaps.size:
        fb = fb[gaps[-1] + 1:]
    ref = np.array(out["ref"])
    ref = ref[(ref >= fb[0] - period / 2) & (ref <= fb[-1] + period / 2)]
    try:
        return ref, measure.phase_errors(ref, fb)
    except ValueError as error:
        raise SimulationError("phase error: %s" % error)


def settle_time(times, errors, start, tol=10e-12):
    """Time from start to the first cycle after which every error stays under tol."""
    errors = np.asarray(errors)
    if errors.size == 0 or abs(errors[-1]) >= tol:
        raise SimulationError("phase error does not settle under %.3g s" % tol)
    outside = np.flatnonzero(np.abs(errors) >= tol)
    first = 0 if outside.size == 0 else outside[-1] + 1
    return times[first] - start


# ------------------------------------------------------------------------------
# Runs of the contract
# ------------------------------------------------------------------------------

def run(params, mode, f_ref, folder, **options):
    """coldstart, relock or step on the model around the real logic.

    options: simulator ("icarus" or "verilator"), rtl (list of files), band, trim, icp
    (step), error_s (step, phase error at pump enable, fb lagging when positive, default
    100 ps), cycles (step length), timeout.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not 1e8 <= f_ref <= 2e9:
        raise SimulationError("reference %.6g Hz out of the model's range" % f_ref)
    error = float(options.get("error_s", STEP_ERROR_S))
    if not (math.isfinite(error) and abs(error) < 0.4 / f_ref):
        raise SimulationError("step: initial error %r s outside 0.4 reference periods" % error)
    params_file = folder / "params.txt"
    write_params(params, params_file)
    command = build(folder, options.get("simulator", "icarus"), options.get("rtl"))
    timeout = options.get("timeout", 300)
    common = ["params=%s" % params_file, "ref_mhz=%.9g" % (f_ref / 1e6), "rst_ns=%g" % RESET_NS]

    if mode == "coldstart":
        out = simulate(command, common + ["stop_ns=40000", "after_lock_ns=200"], folder,
                       "coldstart", timeout)
        s = out["summary"]
        if s["lock_at_ns"] < 0 or s["lock"] != 1:
            fault = first_rise(out, "cal_fault")
            if fault is not None:
                raise CalibrationFault("coldstart: cal_fault at %.1f ns with band %d and trim %d, "
                                       "no lock" % (fault, s["band"], s["trim"]))
            raise SimulationError("coldstart: no lock within 40 us (cal_fault %d)" % s["cal_fault"])
        return {"coldstart_us": (s["lock_at_ns"] - RESET_NS) / 1000.0,
                "band_code": int(s["band"]), "trim_code": int(s["trim"]),
                "icp_code": int(s["icp"]), "vctrl_v": s["vctrl_v"]}

    if mode == "relock":
        out = simulate(command, common + ["stop_ns=60000", "standby_state=lock",
                                          "standby_delay=400", "standby_ns=20000",
                                          "after_wake_ns=4000", "edges_after_wake"],
                       folder, "relock", timeout)
        s = out["summary"]
        if s["wake_ns"] < 0:
            raise SimulationError("relock: no lock before standby, so no wake")
        if s["lock"] != 1:
            raise SimulationError("relock: lock is low 4 us after the wake")
        times, errors = errors_after(out, s["wake_ns"])
        return {"relock_us": float(settle_time(times, errors, s["wake_ns"] * 1e-9) * 1e6)}

    if mode == "step":
        band, trim, icp = (int(options[key]) for key in ("band", "trim", "icp"))
        cycles = int(options.get("cycles", 160))
        vctrl = lock_point(params, band, 16 * f_ref)
        stop_ns = (60 + cycles) / f_ref * 1e9
        # The error drifts between the testbench's last move of the reference and
        # pump enable, by the leakage on vctrl. The drift repeats from run to run,
        # so a miss is corrected by asking again with the miss taken off.
        asked = error
        for attempt in range(STEP_TRIES):
            if abs(asked) >= 0.4 / f_ref:
                break
            out = simulate(command, common + ["step", "band=%d" % band, "trim=%d" % trim,
                                              "icp=%d" % icp, "vctrl0=%.9g" % vctrl,
                                              "step_error_ps=%.6f" % (asked * 1e12),
                                              "stop_ns=%.3f" % stop_ns, "edges_from_ns=0"],
                           folder, "step", timeout)
            starts = events_of(out, "step_start_error_ps")
            if len(starts) != 1:
                raise SimulationError("step: the pump was not enabled once")
            start_error = starts[0][1][0] * 1e-12
            if abs(start_error - error) <= STEP_TOLERANCE_S:
                break
            asked -= start_error - error
        if abs(start_error - error) > STEP_TOLERANCE_S:
            raise SimulationError("step: error %.1f ps at pump enable, %.1f ps asked"
                                  % (start_error * 1e12, error * 1e12))
        _, errors = errors_after(out, starts[0][0])
        if errors.size < cycles:
            raise SimulationError("step: %d phase errors, %d wanted" % (errors.size, cycles))
        return {"errors_s": errors[:cycles], "vctrl_v": vctrl, "start_error_s": start_error}

    raise SimulationError("unknown mode %r" % mode)


# ------------------------------------------------------------------------------
# Cold start by count
# ------------------------------------------------------------------------------

# Cycles that the RTL spends outside its windows. Between two windows a search
# registers the next trial, the window takes its start, and the search reads
# the result. Boot takes the reset synchroniser's two flops and the sequencer's
# wait. A search spends one cycle at its start and one at its end, and one on
# each of its three candidates, recalled or counted, and on closing them. Lock reaches the pin four cycles after the last
# lock window ends: the window's result, the verdict, the lock register and the
# output register.
HANDSHAKE_CYCLES = 3
RESET_CYCLES = 2
SEARCH_CYCLES = 2
NEIGHBOURS = 3
LOCK_TAIL_CYCLES = 4

PHASES = ("boot", "trim", "band", "band_count", "retrim", "align", "lock")
STATE_PHASES = {"TRIM": "trim", "BAND": "band", "BAND_COUNT": "band_count", "RETRIM": "retrim",
                "ALIGN": "align", "LOCKING": "lock"}
STEP, RUN_ON, CANDIDATE = 0, 1, 2

RTL_CONSTANTS = (("count_window.sv", "SETTLE"), ("code_search.sv", "LAST_BIT"),
                 ("sequencer.sv", "ALIGN_CYCLES"), ("sequencer.sv", "STEP_CYCLES"),
                 ("sequencer.sv", "TRIM_SHIFT"), ("sequencer.sv", "BAND_SHIFT"),
                 ("sequencer.sv", "COUNT_SHIFT"), ("sequencer.sv", "LOCK_SHIFT"),
                 ("sequencer.sv", "BAND_TOP"), ("sequencer.sv", "RETRIM_TOP"),
                 ("sequencer.sv", "LOCK_WINDOWS"))

CONSTANT = re.compile(r"(?:parameter|localparam)\s+(?:int|logic\s*\[\d+:0\])\s+(\w+)\s*=\s*"
                      r"(?:\d+'d)?(\d+)\s*[,;)]?")
ENUM = r"typedef\s+enum\s+logic\s*\[\d+:0\]\s*\{([^}]*)\}\s*%s"


def enum_names(path, type_name, wanted):
    """Names of an enum of the RTL by value, with the ones the count reads checked."""
    found = re.search(ENUM % type_name, path.read_text())
    if not found:
        raise SimulationError("%s: no %s" % (path, type_name))
    names = [word.strip() for word in found.group(1).split(",")]
    missing = [name for name in wanted if name not in names]
    if missing:
        raise SimulationError("%s: no %s %s" % (path, type_name, ", ".join(missing)))
    return dict(enumerate(names))


def rtl_constants(rtl_dir=None):
    """The constants of the cold start and the sequencer's states, read from the RTL itself."""
    rtl_dir = pathlib.Path(rtl_dir or ROOT / "rtl")
    found = {}
    for name, key in RTL_CONSTANTS:
        path = rtl_dir / name
        if not path.is_file():
            raise SimulationError("no %s for the cold-start count" % path)
        values = [int(m.group(2)) for m in CONSTANT.finditer(path.read_text())
                  if m.group(1) == key]
        if len(values) != 1:
            raise SimulationError("%s: %d definitions of %s" % (path, len(values), key))
        found[key] = values[0]
    found["states"] = enum_names(rtl_dir / "sequencer.sv", "sequence_state_t",
                                 list(STATE_PHASES) + ["CALIBRATE"])
    found["search_states"] = enum_names(rtl_dir / "code_search.sv", "search_state_t",
                                        ["MEASURE"])
    return found


def phase_cycles(phase, windows, constants):
    """Reference cycles of one phase of the cold start from its windows, (shift, kind) each."""
    c = constants
    if phase == "boot":
        return RESET_CYCLES + c["STEP_CYCLES"] + 3
    if phase == "align":
        return c["ALIGN_CYCLES"]
    if phase == "lock":
        return c["SETTLE"] + sum(2 ** shift for shift, _ in windows) + LOCK_TAIL_CYCLES
    total = {"trim": SEARCH_CYCLES, "band": SEARCH_CYCLES + NEIGHBOURS + 1,
             "band_count": 0, "retrim": SEARCH_CYCLES + NEIGHBOURS + 1}[phase]
    short = None
    for shift, kind in windows:
        if kind == RUN_ON:
            if short is None:
                raise SimulationError("%s: a run-on window without its short window" % phase)
            total += 2 ** shift - 2 ** short
        else:
            # A counted candidate spends its own cycle of the three inside its window
            total += 2 ** shift + c["SETTLE"] + HANDSHAKE_CYCLES - (kind == CANDIDATE)
        short = shift
    return total


def worst_windows(constants, trim_bits):
    """Windows of each phase when every step runs to the full window and every candidate but
    the last step's own trial is counted anew."""
    c = constants
    steps = lambda top: top - c["LAST_BIT"] + 1
    fresh = NEIGHBOURS - 1
    return {"boot": [], "align": [],
            "trim": [(c["TRIM_SHIFT"], STEP)] * steps(trim_bits - 1),
            "band": ([(c["BAND_SHIFT"], STEP)] * steps(c["BAND_TOP"])
                     + [(c["BAND_SHIFT"], CANDIDATE)] * fresh),
            "band_count": [(c["COUNT_SHIFT"], STEP)],
            "retrim": ([(c["COUNT_SHIFT"], STEP)] * steps(c["RETRIM_TOP"])
                       + [(c["COUNT_SHIFT"], CANDIDATE)] * fresh),
            "lock": [(c["LOCK_SHIFT"], STEP)] * c["LOCK_WINDOWS"]}


def cold_start_cycles(constants, trim_bits=8):
    """Reference cycles of each phase of the slowest cold start that the RTL allows, from the
    first reference edge after reset release to lock at the pin."""
    windows = worst_windows(constants, trim_bits)
    parts = {phase: phase_cycles(phase, windows[phase], constants) for phase in PHASES}
    parts["total"] = sum(parts.values())
    return parts


def cold_start_us(f_ref, rtl_dir=None, trim_bits=8):
    return cold_start_cycles(rtl_constants(rtl_dir), trim_bits)["total"] / f_ref * 1e6


def traced_cold_start(out, f_ref, constants):
    """Cycles and windows of each phase of the first cold start, read from the state trace.

    Cycles are counted in reference edges, from the first edge after reset release to the edge
    that raises lock. A run that calibrates twice before its first lock is refused.
    """
    period_ns = 1e9 / f_ref
    edge = lambda t: round((t - 0.001) / period_ns)
    falls = [t for t, values in events_of(out, "rst_n") if values[0] == 0]
    release = [t for t, values in events_of(out, "rst_n") if values[0] == 1 and falls
               and t > falls[0]]
    lock = [t for t, values in events_of(out, "lock") if values[0] == 1]
    if not release or not lock or lock[0] < release[0]:
        raise SimulationError("%s: no reset release and lock in the trace" % out.get("name"))
    start = math.ceil((release[0] - 0.001) / period_ns) - 1
    phases = {phase: [0, []] for phase in PHASES}
    current, mark, seen = "boot", start, set()
    for t, event, values in out["events"]:
        if t < release[0] or t > lock[0]:
            continue
        if event == "state":
            name = constants["states"].get(int(values[0]))
            if name == "CALIBRATE" and "trim" in seen:
                raise SimulationError("%s: calibrated again before the first lock"
                                      % out.get("name"))
            if name in STATE_PHASES:
                phases[current][0] += edge(t) - mark
                current, mark = STATE_PHASES[name], edge(t)
                seen.add(current)
        elif event == "window":
            shift, extended, search = (int(value) for value in values)
            kind = (RUN_ON if extended else
                    CANDIDATE if constants["search_states"].get(search) == "MEASURE" else STEP)
            phases[current][1].append((shift, kind))
    phases[current][0] += edge(lock[0]) - mark
    if current != "lock" or len(seen) != len(PHASES) - 1:
        raise SimulationError("%s: the trace misses a phase of the cold start" % out.get("name"))
    return phases


# ------------------------------------------------------------------------------
# Logic bench inputs from the model bench's fit
# ------------------------------------------------------------------------------

CORNERS = ("tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c")


def logic_cases(runs, out_folder):
    """Copy each corner's fitted parameters into tests/cases, checked and with their origin."""
    runs = pathlib.Path(runs)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    for corner in CORNERS:
        source = runs / "model" / corner / "model_params.txt"
        if not source.is_file():
            raise SimulationError("no fitted parameters at %s" % source)
        params = read_params(source)
        header = ["params_%s.txt : model parameters of the %s corner" % (corner, corner),
                  "Generated by make logic-cases from %s," % source,
                  "the model bench's fit in that run, on the netlists of commit %s." % commit]
        write_params(params, pathlib.Path(out_folder) / ("params_%s.txt" % corner), header)


if __name__ == "__main__":
    import argparse
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", required=True)
    parser.add_argument("--out", default=str(ROOT / "tests" / "cases"))
    arguments = parser.parse_args()
    logic_cases(arguments.runs, arguments.out)
