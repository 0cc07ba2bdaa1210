#!/usr/bin/env python3
# ==============================================================================
# model.py : block fit, real-number model and loop equation
# ==============================================================================

import math
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

from kabloc import area, beat, blocks, fit, loopgain, measure, spice, svmodel  # noqa: E402
from kabloc import jitter  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

F_REF          = 400e6
T_REF          = 1 / F_REF
RATIO          = 16
F_RING         = RATIO * F_REF
F_ILFD         = F_RING / 2

RING_VOLTS     = (0.20, 0.35, 0.50)
BANDS          = 32
CODES          = 256
SPARSE_CODES   = tuple(range(0, CODES, 16)) + (CODES - 1,)
NEAR_CODES     = 3
TRACK_DELTA    = 0.05
PUMP_CODE      = 15
MID_WINDOW     = 0.35
DROOP_VOLTS    = (0.20, 0.35, 0.50)
STANDBY        = 20e-6

R_LEVEL        = 1e3
R_VCTRL        = 1e3
EDGE           = 15e-12
T_ENABLE       = 50e-12
C_WIRE         = "{1f*cap_scale*wire_scale}"
C_CLOCK_WIRE   = "{2f*cap_scale*wire_scale}"
C_SPINE        = "{100f*cap_scale}"

# Ring table dwells are sized in periods of a bank estimate (about 9.2 GHz at
# band 0 to 3.9 GHz at band 31 at the typical corner), slowed for the slow
# corner, so that every step holds at least RING_PERIODS whole periods. At 1.8
# periods every point read within 0.07 % of its value at 2.6, at each corner.
RING_FAST      = 9.2e9
RING_SLOW      = 3.9e9
RING_MARGIN    = 0.6
RING_PERIODS   = 1.8
RING_SETTLE    = 0.2e-9
RING_LEAD      = 0.3e-9
RING_LOAD_TRIM = 128

# Staircase dwells hold STAIR_PERIODS periods of a rate that starts at
# STAIR_SLOWEST at code 0 and rises by STAIR_SPAN to code 255, under the trim's
# slowest corner, so that the low codes, near 1.3 GHz at ss_0v665_125c and
# tt_0v70_25c, still show a whole period after settling.
STAIR_PERIODS  = 1.5
STAIR_SLOWEST  = 1.2e9
STAIR_SPAN     = 3.0
STAIR_SETTLE   = 0.6e-9
STAIR_LEAD     = 6.0e-9
ILFD_KICK      = 0.1e-9

# Beat runs sized to read the ILFD's lock width within 3 % and its centre
# within 0.3 %. The 5 ns far window holds 1.8 slips of the slowest far beat,
# about 380 MHz at ff_0v735_m40c. The loop bench's pass needs the range only
# to tell lock from beat, so it reads the far beats alone.
EDGES          = beat.Sizing(step=3e-12, far_dwell=5e-9, near_beat=beat.NEAR_BEAT,
                             beat_cycles=2.0, near=True)
EDGES_LOOP     = EDGES._replace(near=False)

DELAY_RUN_AT   = 1.0e-9
DELAY_STOP     = 6.6e-9

PFD_CYCLES     = 4
DROOP_START    = 1e-9

STEP           = "2p"
STEP_SLOW      = "3p"

# Figures read at the lock of the cold start
LOCK_FIGURES   = ("bw_mhz", "pm_deg", "relock_us", "coldstart_us", "kvco_ghz_per_v", "icp_ua",
                  "band_code", "trim_code", "icp_code", "ilfd_pole_mhz")


class BenchError(RuntimeError):
    pass


def note(text):
    print("model: " + text, file=sys.stderr, flush=True)


# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------

def pwl(points):
    """PWL text from (time, value) pairs, each change given a real edge."""
    pairs = ["0 %.6g" % points[0][1]]
    for (at, value), (_, before) in zip(points[1:], points[:-1]):
        pairs += ["%.6e %.6g" % (at, before), "%.6e %.6g" % (at + EDGE, value)]
    return "pwl(%s)" % " ".join(pairs)


def driven(name, wave, resistance=R_LEVEL):
    return ["V%s %s_drive 0 %s" % (name, name, wave),
            "R%s %s_drive %s %g" % (name, name, name, resistance)]


def logic(name, high):
    return driven(name, "{vdd}" if high else "0")


def stepped_bits(prefix, width, schedule, vdd):
    """Bit lines of a code that changes at the given (time, code) pairs."""
    lines = []
    for bit in range(width):
        levels = [(at, vdd if code >> bit & 1 else 0.0) for at, code in schedule]
        if len({value for _, value in levels}) == 1:
            lines += logic("%s%d" % (prefix, bit), levels[0][1] > 0)
        else:
            lines += driven("%s%d" % (prefix, bit), pwl(levels))
    return lines


def code_bits(prefix, code, width):
    lines = []
    for bit in range(width):
        lines += logic("%s%d" % (prefix, bit), code >> bit & 1)
    return lines


def enable(name, at=T_ENABLE):
    return driven(name, "pwl(0 0 %.4e 0 %.4e {vdd})" % (at, at + EDGE))


def wires(nets, value=C_WIRE):
    return ["Cw_%s %s 0 %s" % (net, net, value) for net in nets]


def ring_part(vctrl_wave, band_lines):
    """Ring, its bias and buffer, driven from a control voltage wave."""
    body = ["Vsupply vdd 0 {vdd}",
            "Xbias   vctrl ring_en vbn vbp vtail vdd 0  vco_bias",
            "Xring   vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd 0  ring_vco",
            "Xbuffer clk clk_out vdd 0  clock_buffer",
            "Cspine  clk_out 0 " + C_SPINE]
    body += driven("vctrl", vctrl_wave, R_VCTRL) + band_lines + enable("ring_en")
    body += wires(["vctrl", "vbn", "vbp", "vtail", "clk", "clk_out", "inj", "cal", "ring_en"])
    return body


def uic_job(name, body, tstop, vectors, step=STEP):
    # Dynamic divider nodes have no operating point, so the run starts from zero.
    return {"name": name, "body": "\n".join(body), "vectors": vectors, "tstop": None,
            "options": "method=trap maxstep=%s" % step,
            "extra_control": spice.tran_line(step, tstop),
            "end": tstop}


def run_jobs(jobs, folder):
    results = spice.run_many([{key: value for key, value in job.items() if key != "end"}
                              for job in jobs], folder)
    for job, data in zip(jobs, results):
        if data["time"][-1] < job["end"] * (1 - 1e-6):
            raise BenchError("%s: run stopped at %.4g s" % (job["name"], data["time"][-1]))
    return results


# ------------------------------------------------------------------------------
# Ring table
# ------------------------------------------------------------------------------

def ring_dwell(band):
    typical = RING_FAST * (RING_SLOW / RING_FAST) ** (band / (BANDS - 1))
    return RING_SETTLE + RING_PERIODS / (RING_MARGIN * typical)


def ring_table(folder, volts=RING_VOLTS, every_point=True):
    """Ring frequency of every band at each control voltage (Hz), two stepped runs.

    Without every_point the first and last band of each run are read at
    every voltage and the others at the middle one alone, each taking a
    tuning curve interpolated by band between the two ends. Against the full
    table that kept every rate within 0.12 % and every segment's slope within
    1.1 % at tt_0v70_25c and ff_0v735_m40c, and within 0.4 % and 4 % at
    ss_0v665_125c, where the full table's own reads stand out most.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    middle = len(volts) // 2
    jobs, plans = [], []
    for half, step in ((range(0, 16), STEP), (range(16, 32), STEP_SLOW)):
        order = []
        for count, band in enumerate(half):
            if every_point or band in (half[0], half[-1]):
                # Alternate sweep direction, so every step between bands is small
                columns = range(len(volts)) if count % 2 == 0 else reversed(range(len(volts)))
            else:
                columns = [middle]
            order += [(band, column) for column in columns]
        bounds = [RING_LEAD]
        for band, _ in order:
            bounds.append(bounds[-1] + ring_dwell(band))
        starts = [0.0] + bounds[1:-1]

        body = ring_part(pwl([(at, volts[column]) for at, (_, column) in zip(starts, order)]),
                         stepped_bits("band", 5, [(at, band) for at, (band, _) in
                                                  zip(starts, order)], vdd))
        body += ["Xilfd inj vtail %s ring_en ilfd_p ilfd_n vdd 0  ilfd"
                 % " ".join("trim%d" % bit for bit in range(8)),
                 "Xdiv2 cal 0 div2_out vdd 0  tspc_div2"]
        body += code_bits("trim", RING_LOAD_TRIM, 8) + wires(["ilfd_p", "ilfd_n", "div2_out"])
        jobs.append(uic_job("ring_table_%02d" % half[0], body, bounds[-1], ["v(clk)"], step))
        plans.append((bounds, order, half))

    table = np.full((BANDS, len(volts)), np.nan)
    for (bounds, order, half), data in zip(plans, run_jobs(jobs, folder)):
        found = fit.segment_frequencies(data["time"], data["v(clk)"], vdd / 2, bounds,
                                        RING_SETTLE, edge="both")
        for (band, column), value in zip(order, found):
            table[band, column] = value
        if not every_point:
            first, last = (table[band] / table[band, middle] for band in (half[0], half[-1]))
            for band in half[1:-1]:
                share = (band - half[0]) / (half[-1] - half[0])
                table[band] = table[band, middle] * (first + share * (last - first))
    if not np.all(np.isfinite(table)):
        raise BenchError("ring table incomplete")
    return table


# ------------------------------------------------------------------------------
# ILFD alone: staircase and tracking
# ------------------------------------------------------------------------------

# The ring is stopped and inj held low. The tail comes from a bias of its own,
# enabled, at the given control voltage, as in calibration. A short kick on one
# output starts the symmetric ring at once.
def ilfd_alone(trim_lines, vctrl_wave):
    body = ["Vsupply vdd 0 {vdd}",
            "Xbias    vctrl bias_en vbn vbp vtail vdd 0  vco_bias",
            "Xilfd    inj vtail %s ilfd_en ilfd_p ilfd_n vdd 0  ilfd"
            % " ".join("trim%d" % bit for bit in range(8)),
            "Xconvert ilfd_p ilfd_n ilfd_out vdd 0  cml_to_cmos",
            "Rinj     inj 0 %g" % R_LEVEL,
            "Ikick    0 ilfd_p pwl(0 0 %.4e 0 %.4e 20u %.4e 20u %.4e 0)"
            % (ILFD_KICK, ILFD_KICK + 5e-12, ILFD_KICK + 30e-12, ILFD_KICK + 35e-12)]
    body += driven("vctrl", vctrl_wave, R_VCTRL) + trim_lines
    body += logic("bias_en", True) + enable("ilfd_en")
    body += wires(["vctrl", "vbn", "vbp", "vtail", "inj", "ilfd_p", "ilfd_n", "ilfd_out"])
    return body


def ilfd_steps(folder, name, codes, volts):
    """Free-running output frequency of each (code, vctrl) step."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    dwells = [STAIR_SETTLE + STAIR_PERIODS / (STAIR_SLOWEST * STAIR_SPAN ** (code / (CODES - 1)))
              for code in codes]
    bounds = list(STAIR_LEAD + np.concatenate([[0.0], np.cumsum(dwells)]))
    starts = [0.0] + bounds[1:-1]
    body = ilfd_alone(stepped_bits("trim", 8, list(zip(starts, codes)), vdd),
                      pwl(list(zip(starts, volts))))
    data, = run_jobs([uic_job(name, body, bounds[-1], ["v(ilfd_p)", "v(ilfd_n)"], STEP_SLOW)],
                     folder)
    return fit.segment_frequencies(data["time"], data["v(ilfd_p)"] - data["v(ilfd_n)"], 0.0,
                                   bounds, STAIR_SETTLE, edge="both")


def ilfd_staircase(folder, codes, vctrl):
    return ilfd_steps(folder, "staircase_%03d" % codes[0], list(codes), [vctrl] * len(codes))


def ilfd_track(folder, code, vctrl, delta):
    low, high = ilfd_steps(folder, "track_%03d" % code, [code] * 2, [vctrl - delta, vctrl + delta])
    return math.log(high / low) / (2 * delta)


# ------------------------------------------------------------------------------
# Ring settings for the ILFD runs
# ------------------------------------------------------------------------------

def ring_plan(table, floor):
    """Ring plan from the table, with band 31 at 0 V (the floor) to reach low rates."""
    return blocks.RingPlan(table[:, 1], (0.0,) + RING_VOLTS, [floor] + list(table[-1]),
                           RING_VOLTS[1])


# ------------------------------------------------------------------------------
# Control voltage for a ring rate
# ------------------------------------------------------------------------------

def ring_volts_for(row, target, vdd):
    """vctrl for a target ring rate, extrapolating the table's end segments."""
    volts = np.array(RING_VOLTS)
    if target <= row[1]:
        value = volts[0] + (target - row[0]) * (volts[1] - volts[0]) / (row[1] - row[0])
    else:
        value = volts[1] + (target - row[1]) * (volts[2] - volts[1]) / (row[2] - row[1])
    return float(np.clip(value, 0.0, vdd))


# ------------------------------------------------------------------------------
# Path delays, ring edge to fb_clk and chk_clk
# ------------------------------------------------------------------------------

def path_delays(folder, band, code, vctrl):
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = ring_part("%.6f" % vctrl, code_bits("band", band, 5))
    body += ["Xilfd    inj vtail %s ilfd_en ilfd_p ilfd_n vdd 0  ilfd"
             % " ".join("trim%d" % bit for bit in range(8)),
             "Xconvert ilfd_p ilfd_n ilfd_out vdd 0  cml_to_cmos",
             "Xdiv2    cal div2_en div2_out vdd 0  tspc_div2",
             "Xselect  ilfd_out div2_out div2_sel div_in vdd 0  div_select",
             "Xdiv8    div_in div_run fb_clk vdd 0  tspc_div8",
             "Xdiv8chk div2_out chk_run chk_clk vdd 0  tspc_div8"]
    body += code_bits("trim", code, 8) + enable("ilfd_en") + enable("div2_en")
    body += logic("div2_sel", False) + enable("div_run", DELAY_RUN_AT)
    body += enable("chk_run", DELAY_RUN_AT)
    body += wires(["ilfd_p", "ilfd_n", "ilfd_out", "div2_out", "div_in", "div2_en", "div2_sel",
                   "div_run", "chk_run"])
    body += wires(["fb_clk", "chk_clk"], C_CLOCK_WIRE)
    vectors = ["v(clk)", "v(inj)", "v(ilfd_p)", "v(ilfd_n)", "v(ilfd_out)", "v(div_in)",
               "v(fb_clk)", "v(cal)", "v(div2_out)", "v(chk_clk)"]
    data, = run_jobs([uic_job("path_delays", body, DELAY_STOP, vectors)], folder)

    time = data["time"]

    def rises(node, level=vdd / 2):
        return measure.crossings(time, data[node], level, "rise")

    output = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    late = DELAY_RUN_AT + 0.5e-9
    fb = rises("v(fb_clk)")
    chk = rises("v(chk_clk)")
    if fb[fb > late].size < 1 or chk[chk > late].size < 1:
        raise BenchError("path_delays: %d fb_clk and %d chk_clk edges" % (fb.size, chk.size))
    fb_delay = fit.chain_delay([rises("v(clk)"), rises("v(inj)"),
                                measure.crossings(time, output, 0.0, "both"),
                                rises("v(ilfd_out)"), rises("v(div_in)"), fb[fb > late]])
    chk_delay = fit.chain_delay([rises("v(clk)"), rises("v(cal)"), rises("v(div2_out)"),
                                 chk[chk > late]])
    return fb_delay, chk_delay


# ------------------------------------------------------------------------------
# Pump currents, leakage and preset
# ------------------------------------------------------------------------------

def pump_job(name, up, dn, code, enabled):
    body = ["Vsupply vdd 0 {vdd}",
            "Xpump up dn icp0 icp1 icp2 icp3 pump_en out vdd 0  charge_pump",
            "Vout out 0 %.3f" % MID_WINDOW]
    body += logic("up", up) + logic("dn", dn) + code_bits("icp", code, 4)
    body += logic("pump_en", enabled) + wires(["up", "dn", "pump_en"])
    # The output is held, so a short DC sweep about mid window gives settled currents.
    return {"name": name, "body": "\n".join(body), "vectors": ["i(vout)"], "tstop": None,
            "extra_control": "dc vout %.3f %.3f 0.01" % (MID_WINDOW - 0.01, MID_WINDOW + 0.01)}


def preset_job(filter_ports, leak):
    """Preset level of vctrl, with the disabled pump as its leakage current.

    With the disabled pump's transistors on vctrl, the operating point of
    this deck is found or not as the netlist's node order falls: at
    ff_0v735_m40c it gave NaN through gmin and source stepping once the bias
    replica grew, and also with the old replica and with no bias at all,
    and a run from uic stopped at its first point. The pump alone and the
    filter with the bias each solve. The pump therefore enters as a current
    source of the leakage that the pump_off run reads at mid window. That
    leakage moves by 0.15 nA over 10 mV at its largest (41 nA at
    ss_0v665_125c, run of 82b2c1c), so against the divider's 10 kOhm the
    level differs from the one with the pump's devices by a few microvolts.
    """
    nets = {"vctrl": "vctrl", "hold": "hold", "preset": "preset", "vdd": "vdd", "vss": "0"}
    body = ["Vsupply vdd 0 {vdd}",
            "Xfilter %s loop_filter" % " ".join(nets[port] for port in filter_ports),
            "Ipump_leak 0 vctrl dc %.6e" % leak,
            "Xbias vctrl ring_en vbn vbp vtail vdd 0  vco_bias",
            "Vsweep sweep 0 0"]
    body += logic("hold", False) + logic("preset", True) + logic("ring_en", True)
    body += wires(["vctrl", "vbn", "vbp", "vtail"])
    return {"name": "preset", "body": "\n".join(body), "vectors": ["v(vctrl)"], "tstop": None,
            "extra_control": "dc vsweep 0 0.01 0.01"}


def pump_figures(folder, filter_ports):
    """UP and DN current per unit at mid window, leakage with the pump off, preset level."""
    jobs = [pump_job("pump_up", True, False, PUMP_CODE, True),
            pump_job("pump_dn", False, True, PUMP_CODE, True),
            pump_job("pump_off", False, False, PUMP_CODE, False)]
    up, dn, off = spice.run_many(jobs, folder)
    middle = {}
    for name, data in (("up", up), ("dn", dn), ("off", off)):
        sweep = data[next(iter(data))]
        if sweep.size != 3 or abs(sweep[1] - MID_WINDOW) > 1e-6:
            raise BenchError("pump %s: the sweep did not reach mid window" % name)
        # i(vout) is positive when the pump charges the output
        middle[name] = float(data["i(vout)"][1])
    if middle["up"] <= 0 or middle["dn"] >= 0:
        raise BenchError("pump currents have the wrong sign: up %.4g A, dn %.4g A"
                         % (middle["up"], middle["dn"]))
    preset, = spice.run_many([preset_job(filter_ports, middle["off"])], folder)
    return (middle["up"] / PUMP_CODE, -middle["dn"] / PUMP_CODE, middle["off"],
            float(np.mean(preset["v(vctrl)"])))


# ------------------------------------------------------------------------------
# PFD reset pulse with the pump as load
# ------------------------------------------------------------------------------

def pfd_reset(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    width = T_REF / 2 - EDGE
    clock = "pulse(0 {vdd} 0.5n %.3e %.3e %.6e %.6e)" % (EDGE, EDGE, width, T_REF)

    # The PFD supply ramps because its dynamic nodes have no operating point.
    body = ["Vpfd vdd_pfd 0 pwl(0 0 100p {vdd})",
            "Vsupply vdd 0 {vdd}",
            "Xpfd ref fb up dn vdd_pfd 0  pfd",
            "Xpump up dn icp0 icp1 icp2 icp3 pump_en out vdd 0  charge_pump",
            "Vout out 0 %.3f" % MID_WINDOW]
    body += driven("ref", clock) + driven("fb", clock) + code_bits("icp", 8, 4)
    body += logic("pump_en", True)
    body += wires(["ref", "fb"], C_CLOCK_WIRE) + wires(["up", "dn"])
    stop = 0.5e-9 + PFD_CYCLES * T_REF
    data, = run_jobs([uic_job("pfd_reset", body, stop, ["v(up)", "v(dn)"])], folder)
    start = stop - (PFD_CYCLES - 2) * T_REF
    widths = [fit.pulse_width(data["time"], data[node], vdd / 2, start)
              for node in ("v(up)", "v(dn)")]
    return float(np.mean(widths))


# ------------------------------------------------------------------------------
# C1 droop in standby, vctrl floating
# ------------------------------------------------------------------------------

def droop(folder, filter_ports, c1_node):
    """Worst drift of V(C1) over the standby interval, from each start in the window."""
    nets = {"vctrl": "vctrl", "hold": "hold", "preset": "preset", "vdd": "vdd", "vss": "0"}
    jobs = []
    for level in DROOP_VOLTS:
        body = ["Vsupply vdd 0 {vdd}",
                "Xfilter %s loop_filter" % " ".join(nets[port] for port in filter_ports),
                "Xpump up dn icp0 icp1 icp2 icp3 pump_en vctrl vdd 0  charge_pump",
                "Xbias vctrl ring_en vbn vbp vtail vdd 0  vco_bias"]
        body += logic("hold", True) + logic("preset", False) + logic("ring_en", False)
        body += logic("up", False) + logic("dn", False) + logic("pump_en", False)
        body += code_bits("icp", 8, 4) + wires(["vctrl", "vbn", "vbp", "vtail"])
        # vctrl floats from the start. The operating point fixes the held plate,
        # and the nodesets help it find vctrl, because at ff_0v735_m40c the
        # guard amplifier gave no operating point from a switch released later.
        body += [".ic v(xfilter.%s)=%.4f" % (c1_node, level),
                 ".nodeset v(vctrl)=%.4f v(xfilter.r1_c1)=%.4f" % (level, level)]
        jobs.append({"name": "droop_%03d" % round(level * 1000), "body": "\n".join(body),
                     "vectors": ["v(xfilter.%s)" % c1_node, "v(vctrl)"],
                     "tstop": "%gu" % ((DROOP_START + STANDBY) * 1e6), "step": "10n",
                     "options": "method=trap maxstep=20n", "end": DROOP_START + STANDBY})
    rates = []
    for data in run_jobs(jobs, folder):
        rates.append(fit.drift_rate(data["time"], data["v(xfilter.%s)" % c1_node], DROOP_START))
    return fit.worst_magnitude(rates)


# ------------------------------------------------------------------------------
# Ring floor, band 31 with vctrl at 0 V
# ------------------------------------------------------------------------------

def ring_floor(folder):
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = RING_LEAD + ring_dwell(BANDS - 1) / RING_MARGIN
    body = ring_part("0", code_bits("band", BANDS - 1, 5))
    body += ["Xilfd inj vtail %s ring_en ilfd_p ilfd_n vdd 0  ilfd"
             % " ".join("trim%d" % bit for bit in range(8)),
             "Xdiv2 cal 0 div2_out vdd 0  tspc_div2"]
    body += code_bits("trim", RING_LOAD_TRIM, 8) + wires(["ilfd_p", "ilfd_n", "div2_out"])
    data, = run_jobs([uic_job("ring_floor", body, stop, ["v(clk)"], STEP_SLOW)], folder)
    return fit.segment_frequencies(data["time"], data["v(clk)"], vdd / 2, [RING_LEAD, stop],
                                   RING_SETTLE)[0]


# ------------------------------------------------------------------------------
# Lowest code that the chain counts, ring stopped and vctrl at vdd/2
# ------------------------------------------------------------------------------

def chain_code(folder, codes, free, vctrl):
    """(lowest trim code whose free-running ILFD reaches fb_clk, codes read, CPU seconds).

    Each code is its own short run of the ILFD, converter, selector and
    divide-by-8, its window sized from the staircase's rate at that code.
    """
    def expected(setting):
        return float(np.interp(setting["trim"], codes, free))

    def read(code):
        return blocks.chain_rates(folder, [{"trim": code, "cal_vctrl": vctrl}], expected,
                                  tag="chain_%03d" % code)

    found, read_codes = blocks.chain_threshold(read, CODES)
    seconds = sum(spice.read_cpu(path) for path in folder.glob("chain_*/chain_*.cpu"))
    return found, read_codes, seconds


# ------------------------------------------------------------------------------
# Block parameters
# ------------------------------------------------------------------------------

def filter_values(values):
    """R1, C1, C2 and the C1 node from the corner's netlist, with its scales."""
    text = pathlib.Path(values["netlist"]).read_text()
    scales = {key: values[key] for key in ("res_scale", "cap_scale", "wire_scale", "vdd")}
    r1, _ = fit.element_value(text, "loop_filter", "R1", scales)
    c1, nodes = fit.element_value(text, "loop_filter", "C1", scales)
    c2, _ = fit.element_value(text, "loop_filter", "C2", scales)
    plate = [node for node in nodes if node.lower() not in ("vss", "0")]
    if len(plate) != 1:
        raise BenchError("C1 of loop_filter is not tied to vss: %s" % " ".join(nodes))
    return r1, c1, c2, plate[0], fit.subckt_ports(text, "loop_filter")


def trim_near(codes, frequencies):
    """Code whose free-running output is nearest half the ring target."""
    codes = np.asarray(codes)
    if np.any(np.diff(frequencies) <= 0):
        raise BenchError("ILFD staircase is not monotonic")
    if not frequencies[0] <= F_ILFD <= frequencies[-1]:
        raise BenchError("ILFD staircase %.4g to %.4g Hz misses %.4g Hz"
                         % (frequencies[0], frequencies[-1], F_ILFD))
    return int(round(np.interp(F_ILFD, frequencies, codes)))


def block_parameters(folder, values, loop_pass=False, with_droop=True, full_table=True):
    """Model parameters of the corner (model_figures). Without with_droop the droop
    is left out at 0, without full_table the ring table is read sparsely, and
    loop_pass reads the ILFD's range only to tell lock from beat."""
    vdd = values["vdd"]
    mid = vdd / 2
    r1, c1, c2, plate, filter_ports = filter_values(values)

    table = ring_table(folder / "ring", every_point=full_table)
    floor = ring_floor(folder / "ring")
    for band in range(BANDS):
        note("band %2d: %s GHz" % (band, " ".join("%.4f" % (f / 1e9) for f in table[band])))

    # Sparse staircase, then the codes about the one nearest the target
    sparse = ilfd_staircase(folder / "ilfd", SPARSE_CODES, mid)
    guess = trim_near(SPARSE_CODES, sparse)
    near = [code for code in range(guess - NEAR_CODES, guess + NEAR_CODES + 1)
            if 0 <= code < CODES and code not in SPARSE_CODES]
    staircase = dict(zip(SPARSE_CODES, sparse))
    if near:
        staircase.update(zip(near, ilfd_staircase(folder / "ilfd", near, mid)))
    codes = sorted(staircase)
    free = np.array([staircase[code] for code in codes])
    trim = min(codes, key=lambda code: abs(staircase[code] - F_ILFD))
    track = ilfd_track(folder / "ilfd", trim, mid, TRACK_DELTA)
    note("trim %d runs free at %.4f GHz, tracking %.4f /V" % (trim, free[codes.index(trim)] / 1e9,
                                                            track))
    chain, read_codes, seconds = chain_code(folder / "chain", codes, free, mid)
    note("chain counts from trim %d up, ring stopped at %.4f V (codes %s read, %.1f CPU s)"
         % (chain, mid, " ".join(str(code) for code in read_codes), seconds))

    # Lock edges at the trim code, aimed from the table; both are fractions of
    # that code's free-running rate
    band = int(np.argmin(np.abs(table[:, 1] - F_RING)))
    low, high = beat.lock_edges(folder / "lock", trim, mid, ring_plan(table, floor),
                                2 * staircase[trim], sizing=EDGES_LOOP if loop_pass else EDGES)
    width, shift = fit.lock_figures(low, high, staircase[trim])
    note("lock edges %.4f and %.4f GHz at band %d, trim %d: width %.3f %%, shift %.3f %%"
         % (low / 1e9, high / 1e9, band, trim, 100 * width, 100 * shift))
    fb_delay, chk_delay = path_delays(folder / "delay", band, trim,
                                      ring_volts_for(table[band], F_RING, vdd))

    up, dn, leak, preset_v = pump_figures(folder / "pump", filter_ports)
    reset = pfd_reset(folder / "pfd")

    # hold stays low through the cold start and the phase step, so only the
    # relock reads the droop
    drift = droop(folder / "droop", filter_ports, plate) if with_droop else 0.0

    params = {"vdd": vdd, "ring_floor_hz": floor, "ilfd_points": len(codes),
              "ilfd_track": track, "ilfd_range": width, "ilfd_shift": shift,
              "ilfd_chain_code": chain,
              "pump_up_unit_a": up, "pump_dn_unit_a": dn, "pump_leak_a": leak,
              "pfd_reset_s": reset, "r1_ohm": r1, "c1_f": c1, "c2_f": c2,
              "preset_v": preset_v, "droop_v_per_s": drift,
              "fb_delay_s": fb_delay, "chk_delay_s": chk_delay}
    for column, value in enumerate(RING_VOLTS):
        params["ring_vctrl_v%d" % column] = value
        for row in range(BANDS):
            params["ring_hz_b%02d_v%d" % (row, column)] = table[row, column]
    for index, code in enumerate(codes):
        params["ilfd_code_i%02d" % index] = code
        params["ilfd_free_hz_i%02d" % index] = staircase[code]
    return params


# ------------------------------------------------------------------------------
# Model runs and the loop equation
# ------------------------------------------------------------------------------

def staircase_of(params):
    points = int(params["ilfd_points"])
    return ([params["ilfd_code_i%02d" % i] for i in range(points)],
            [params["ilfd_free_hz_i%02d" % i] for i in range(points)])


def loop_of(params, band, trim, icp, vctrl):
    """Loop equation inputs at the lock point of the chosen codes."""
    volts = [params["ring_vctrl_v%d" % k] for k in range(3)]
    row = [params["ring_hz_b%02d_v%d" % (band, k)] for k in range(3)]
    kvco = fit.ring_slope(volts, row, vctrl)
    unit = (params["pump_up_unit_a"] + params["pump_dn_unit_a"]) / 2
    free = fit.ilfd_free(*staircase_of(params), trim)
    pole = fit.ilfd_pole(free, params["ilfd_track"], params["ilfd_shift"], params["ilfd_range"],
                         vctrl, params["vdd"] / 2, F_RING)
    return {"icp": icp * unit, "kvco": kvco, "r1": params["r1_ohm"], "c1": params["c1_f"],
            "c2": params["c2_f"], "ratio": RATIO, "t_ref": T_REF, "pole": pole}


def step_errors(context, folder, **options):
    """Model phase error per reference cycle after the phase step, at the chosen codes."""
    result = svmodel.run(context["params"], "step", F_REF, pathlib.Path(folder),
                         band=context["band"], trim=context["trim"], icp=context["icp"],
                         **options)
    return np.asarray(result["errors_s"])


def model_figures(folder, values, loop_pass=False, wire_study=False):
    """Figures of the model bench and the context of its cold start.

    loop_pass runs only what the loop bench reads: the cold start's codes
    and vctrl, Kvco, the pump current and the phase step. It leaves out the
    droop, the relock and the sizing of the ILFD's range beyond telling lock
    from beat. It reads the whole ring table, because at ss_0v665_125c the
    sparse one moves the cold start's trim from 98 to 97, where the
    converter leaves the divide-by-8 without a clock. wire_study reads the
    ring table at the middle voltage between fully read bands and leaves out
    the droop and the relock, since with doubled wires only the loop's
    bandwidth, phase margin and jitter are read. Only loop_pass runs the
    phase step.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    whole_bench = not (loop_pass or wire_study)
    params = block_parameters(folder, values, loop_pass, with_droop=whole_bench,
                              full_table=not wire_study)
    header = ["model_params.txt : model parameters at %s" % values["corner"],
              "Generated by benches/model.py from this corner's transistor runs."]
    if loop_pass:
        header.append("The loop bench's pass: droop not measured, ILFD range read coarsely.")
    elif wire_study:
        header.append("The doubled-wire study: droop not measured, ring table read coarsely.")
    svmodel.write_params(params, folder / "model_params.txt", header)

    # Every other figure is read at the lock that the cold start reaches, so a
    # calibration fault leaves only those measured apart from it.
    try:
        cold = svmodel.run(params, "coldstart", F_REF, folder / "sv_coldstart")
    except svmodel.CalibrationFault as fault:
        if loop_pass:
            raise
        note(str(fault))
        figures = [("ilfd_chain_code", params["ilfd_chain_code"])]
        if whole_bench:
            figures.append(("droop_mv", params["droop_v_per_s"] * STANDBY * 1e3))
        figures.append(("pfd_reset_ps", params["pfd_reset_s"] * 1e12))
        missing = [name for name in LOCK_FIGURES if whole_bench or name != "relock_us"]
        return figures, {"params": params, "fault": str(fault), "missing": missing}
    band, trim, icp = cold["band_code"], cold["trim_code"], cold["icp_code"]
    vctrl = cold["vctrl_v"]
    note("coldstart: band %d, trim %d, icp %d, vctrl %.4f V" % (band, trim, icp, vctrl))

    loop = loop_of(params, band, trim, icp, vctrl)
    bandwidth = loopgain.bandwidth(**loop)
    margin = loopgain.phase_margin(**loop)
    context = {"params": params, "band": band, "trim": trim, "icp": icp, "vctrl": vctrl,
               "kvco": loop["kvco"], "icp_a": loop["icp"], "ilfd_pole_hz": loop["pole"]}
    if loop_pass:
        context["step_errors"] = step_errors(context, folder / "sv_step")

    figures = [("bw_mhz", bandwidth / 1e6),
               ("pm_deg", margin)]
    if whole_bench:
        relock = svmodel.run(params, "relock", F_REF, folder / "sv_relock")
        figures.append(("relock_us", relock["relock_us"]))
    figures += [("coldstart_us", cold["coldstart_us"]),
                ("kvco_ghz_per_v", loop["kvco"] / 1e9),
                ("icp_ua", loop["icp"] * 1e6),
                ("band_code", band),
                ("trim_code", trim),
                ("icp_code", icp),
                ("ilfd_chain_code", params["ilfd_chain_code"])]
    if whole_bench:
        figures.append(("droop_mv", params["droop_v_per_s"] * STANDBY * 1e3))
    figures += [("ilfd_pole_mhz", loop["pole"] / 1e6),
                ("pfd_reset_ps", params["pfd_reset_s"] * 1e12)]
    return figures, context


# ------------------------------------------------------------------------------
# Random-jitter budget at the lock point, an estimate
# ------------------------------------------------------------------------------

def jitter_figures(folder, values, context):
    loop = loop_of(context["params"], context["band"], context["trim"], context["icp"],
                   context["vctrl"])
    figures = jitter.budget(folder, values, loop, context["band"], context["icp"],
                            context["vctrl"], context["params"]["pfd_reset_s"], F_RING)
    note("jitter_ps is an estimate from .noise and the impulse sensitivity, "
         "because ngspice devices are silent in transient")
    return figures


# ------------------------------------------------------------------------------
# Analog area, drawn values, the same at every corner
# ------------------------------------------------------------------------------

def area_figures():
    """Area of pll_core from analog/*.sp, by kind and by part, largest part first."""
    found = area.analog_area(ROOT / "analog", "pll_core")
    figures = [("analog_area_um2", found["total"])]
    figures += [("area_%s_um2" % kind, found["kinds"][kind]) for kind in area.KINDS]
    for part, value in sorted(found["parts"].items(), key=lambda item: -item[1]):
        figures.append(("area_%s_um2" % part, value))
    return figures


def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])

    # With doubled wires only bw_mhz, pm_deg and the jitter budget are read
    wire_study = values["wire_scale"] != 1.0
    areas = [] if wire_study else area_figures()
    figures, context = model_figures(folder, values, wire_study=wire_study)
    spice.print_figures(figures + areas)

    # A calibration fault is the model's result and not a failed run, so the bench
    # ends normally and the rows of the figures left unprinted fail as not measured.
    if "fault" in context:
        note("%s, so %s and the jitter budget are not printed"
             % (context["fault"], ", ".join(context["missing"])))
        return
    spice.print_figures(jitter_figures(folder / "jitter", values, context))


if __name__ == "__main__":
    spice.bench_main(main, "model")
