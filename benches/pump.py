# ==============================================================================
# pump.py : PFD, charge pump and loop filter block bench
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import measure, settle, spice  # noqa: E402

REF_HZ     = 400e6
WINDOW     = (0.20, 0.35, 0.50)
HELD       = (0.20, 0.35, 0.50)
STANDBY    = 20e-6
CODE_MID   = 8
ENABLE     = 2e-9
START_RUN  = 10e-9
START_HOLD = 5e-9
SETTLE     = 0.05
RAMP       = 0.2e-9
BIAS_RUN   = 600e-9
BIAS_FLAT  = 100e-9
BIAS_TOL   = 1e-3
HOLD_START = 0.2e-6
C1         = 8.8e-12
R_PIN      = 500        # source resistance of every driven logic pin, as a logic output


class BenchError(RuntimeError):
    pass


def static_pins(high="{vdd}"):
    """Static logic pins share a high node hi and a low node lo, each behind R_PIN."""
    return ["vhi hi_src 0 %s" % high,
            "Rs_hi hi_src hi %d" % R_PIN,
            "Rs_lo lo 0 %d" % R_PIN]


def code_pins(code):
    return " ".join("hi" if code >> bit & 1 else "lo" for bit in range(4))


# ------------------------------------------------------------------------------
# Pump currents against the output voltage
# ------------------------------------------------------------------------------

def pump_dc(folder):
    lines = ["vdd vdd 0 {vdd}",
             *static_pins(),
             "vsweep sweep 0 0.35"]
    cases = []
    for code in (1, CODE_MID, 15):
        for side, pins in (("up", "hi lo"), ("dn", "lo hi")):
            name = "%s%d" % (side, code)
            lines += ["Xcp_%s %s %s hi out_%s vdd 0 charge_pump" % (name, pins, code_pins(code), name),
                      "Cw_out_%s out_%s 0 1f" % (name, name),
                      "vi_%s sweep out_%s 0" % (name, name)]
            cases.append(name)

    # The sweep holds each output, so every figure is a settled current.
    steps = "dc vsweep 0.15 0.55 0.01"
    data = spice.run("pump_dc", "\n".join(lines), folder, ["i(vi_%s)" % name for name in cases],
                     extra_control=steps)
    sweep = data[next(iter(data))]
    if sweep.size < 41 or abs(sweep[0] - 0.15) > 1e-6 or abs(sweep[-1] - 0.55) > 1e-6:
        raise BenchError("pump_dc: the sweep did not cover 0.15 to 0.55 V")

    # UP sources into the output, DN sinks from it
    currents = {}
    for name in cases:
        sign = -1 if name.startswith("up") else 1
        current = sign * data["i(vi_%s)" % name]
        if np.any(current <= 0):
            raise BenchError("pump_dc: %s current is not positive" % name)
        currents[name] = current
    return sweep, currents


# ------------------------------------------------------------------------------
# Start from standby with up and dn held on
# ------------------------------------------------------------------------------

def pump_start(folder, vdd, sweep, currents):
    # One pump a deck, because several in one deck find no operating point at -40 C.
    jobs = []
    cases = []
    for level in WINDOW:
        for side, pins in (("up", "hi lo"), ("dn", "lo hi")):
            name = "%s%03d" % (side, level * 1000)
            lines = ["vdd vdd 0 {vdd}",
                     *static_pins(),
                     "ven en_src 0 pwl(0 0 %.4g 0 %.4g {vdd})" % (ENABLE, ENABLE + 20e-12),
                     "Rs_en en_src pump_en %d" % R_PIN,
                     "Cw_pump_en pump_en 0 1f",
                     "Xcp %s %s pump_en out vdd 0 charge_pump" % (pins, code_pins(CODE_MID)),
                     "Cw_out out 0 1f",
                     "vout out 0 %.3f" % level]
            jobs.append({"name": "start_" + name, "body": "\n".join(lines),
                         "vectors": ["v(pump_en)", "i(vout)", "i(vdd)"],
                         "tstop": "%gn" % (START_RUN * 1e9), "step": "5p",
                         "options": "method=trap maxstep=10p"})
            cases.append((name, side, level))
    results = spice.run_many(jobs, folder)

    # Settled against the DC sweep, so a slow drift can never pass as final
    latest = 0.0
    standby = []
    for (name, side, level), data in zip(cases, results):
        time = data["time"]
        rises = measure.crossings(time, data["v(pump_en)"], vdd / 2, "rise")
        if rises.size != 1:
            raise BenchError("pump_start: %d pump_en edges in %s" % (rises.size, name))
        final = np.interp(level, sweep, currents["%s%d" % (side, CODE_MID)])
        try:
            delay = settle.settle_time(time, np.abs(data["i(vout)"]), final, SETTLE * final,
                                       rises[0], START_HOLD)
        except ValueError as error:
            raise BenchError("pump_start: %s: %s" % (name, error))
        latest = max(latest, delay)

        # Bias power while disabled
        standby.append(measure.power_mw(time, data["i(vdd)"], vdd, 0.5 * ENABLE, 0.95 * ENABLE))
    return latest, np.mean(standby)


# ------------------------------------------------------------------------------
# PFD into the pump at zero phase error
# ------------------------------------------------------------------------------

def clock(name, delay):
    period = 1 / REF_HZ
    edge = 15e-12
    return ("v%s %s_src 0 pulse(0 {vdd} %.4g %.4g %.4g %.4g %.4g)\n"
            "Rs_%s %s_src %s %d\n"
            "Cw_%s %s 0 2f" % (name, name, delay, edge, edge, period / 2 - edge, period,
                                name, name, name, R_PIN, name, name))


def pfd_pump(folder, vdd):
    cycles = 4
    period = 1 / REF_HZ
    # The PFD supply ramps up because its dynamic nodes leave the operating point undefined.
    lines = ["vdd_pfd vdd_pfd 0 pwl(0 0 100p {vdd})",
             "vdd_cp vdd_cp 0 {vdd}",
             *static_pins(),
             clock("ref", 0.5e-9),
             clock("fb", 0.5e-9),
             "Xpfd ref fb up dn vdd_pfd 0 pfd",
             "Cw_up up 0 1f",
             "Cw_dn dn 0 1f",
             "Xcp up dn %s hi out vdd_cp 0 charge_pump" % code_pins(CODE_MID),
             "Cw_out out 0 1f",
             "vout out 0 0.35"]
    tstop = cycles * period + 0.5e-9
    data = spice.run("pfd_pump", "\n".join(lines), folder,
                     ["v(up)", "v(dn)", "i(vdd_pfd)", "i(vdd_cp)"], tstop="%.6gn" % (tstop * 1e9),
                     step="2p", options="method=trap maxstep=2p")
    time = data["time"]

    # Pulse widths over the last half of the run
    start = tstop - cycles / 2 * period
    widths = []
    for node in ("v(up)", "v(dn)"):
        pulses = settle.pulse_widths(time, data[node], vdd / 2, start)
        if pulses.size < cycles // 2:
            raise BenchError("pfd_pump: %d %s pulses in the last %d cycles"
                             % (pulses.size, node, cycles // 2))
        widths.append(np.mean(pulses))

    # Whole cycles for power
    stop = start + (cycles // 2) * period
    pfd_power = measure.power_mw(time, data["i(vdd_pfd)"], vdd, start, stop)
    pump_power = measure.power_mw(time, data["i(vdd_cp)"], vdd, start, stop)
    return widths, pfd_power, pump_power


# ------------------------------------------------------------------------------
# Standby with vctrl floating
# ------------------------------------------------------------------------------

def control(name, level):
    return ["v%s %s_src 0 %s" % (name, name, level),
            "Rs_%s %s_src %s %d" % (name, name, name, R_PIN),
            "Cw_%s %s 0 1f" % (name, name)]


def standby_droop(folder, cap_scale, vdd):
    """C1 held for 20 us with the pump off and nothing else on vctrl.

    The operating point fixes only the held plate, so vctrl and the switch
    start wherever the guard amplifier puts them.
    """
    jobs = []
    for held in HELD:
        lines = ["vdd vdd 0 {vdd}",
                 *static_pins()]
        lines += control("hold", "{vdd}") + control("preset", "0") + control("pump_en", "0")
        lines += ["Xlf vctrl hold preset vdd 0 loop_filter",
                  "Xcp lo lo lo lo lo hi pump_en vctrl vdd 0 charge_pump",
                  "Cw_vctrl vctrl 0 1f",
                  ".ic v(xlf.c1_top)=%.3f" % held,
                  # hi and lo too, or the floating vctrl leaves no operating point at -40 C
                  ".nodeset v(vctrl)=%.3f v(xlf.r1_c1)=%.3f v(hi)=%.4f v(lo)=0"
                  % (held, held, vdd)]
        jobs.append({"name": "standby_%03d" % (held * 1000), "body": "\n".join(lines),
                     "vectors": ["v(xlf.c1_top)", "v(vctrl)"],
                     "tstop": "%gu" % ((HOLD_START + STANDBY) * 1e6), "step": "10n",
                     "options": "method=trap maxstep=20n"})
    results = spice.run_many(jobs, folder)

    # Change of V(C1) over the standby interval, and vctrl against V(C1) at its end
    droops, offsets = [], []
    for held, data in zip(HELD, results):
        time = data["time"]
        plate = data["v(xlf.c1_top)"]
        if abs(plate[0] - held) > 1e-3:
            raise BenchError("standby: C1 starts at %.4f V, not %.3f V" % (plate[0], held))
        droops.append(settle.droop(time, plate, HOLD_START))
        offsets.append(data["v(vctrl)"][-1] - plate[-1])
    droop = settle.worst(droops)
    leak = settle.leak_current(droop, C1 * cap_scale, STANDBY)
    return droop, leak, settle.worst(offsets)


def pump_off(folder):
    """Current into out with the pump disabled, + charges."""
    lines = ["vdd vdd 0 {vdd}",
             *static_pins(),
             "Xcp lo lo %s lo out vdd 0 charge_pump" % code_pins(CODE_MID),
             "Cw_out out 0 1f",
             "vsweep out 0 0.35"]
    data = spice.run("pump_off", "\n".join(lines), folder, ["i(vsweep)"],
                     extra_control="dc vsweep %.2f %.2f 0.05" % (WINDOW[0], WINDOW[-1]))
    sweep = data[next(iter(data))]
    if sweep.size != 7 or abs(sweep[-1] - WINDOW[-1]) > 1e-6:
        raise BenchError("pump_off: the sweep did not cover the window")
    return settle.worst(data["i(vsweep)"])


# ------------------------------------------------------------------------------
# Bias after a supply ramp
# ------------------------------------------------------------------------------

def ramp(level, segments=20):
    """A supply ramp with a breakpoint every RAMP / segments. The breakpoints
    hold the time step small through the ramp, where the pump's enable
    inverter otherwise stops the run with a time step too small."""
    points = ["%.4gp %s" % (1e12 * RAMP * index / segments,
                            "{%s*%.4g}" % (level, index / segments)) for index in range(segments + 1)]
    return "pwl(%s)" % " ".join(points)


def bias_settle(folder):
    """Time from the end of the supply ramp until vbp stays within BIAS_TOL of
    its final value, with the pump disabled and out at mid window."""
    lines = ["vdd vdd 0 %s" % ramp("vdd"),
             *static_pins(ramp("vdd")),
             "Xcp lo lo %s lo out vdd 0 charge_pump" % code_pins(CODE_MID),
             "Cw_out out 0 1f",
             "vout out 0 %s" % ramp("%.3f" % WINDOW[1])]
    data = spice.run("bias_settle", "\n".join(lines), folder, ["v(xcp.vbp)"],
                     extra_control="tran 10p %gn 0 200p" % (BIAS_RUN * 1e9))
    time, bias = data["time"], data["v(xcp.vbp)"]
    if time[-1] < BIAS_RUN * (1 - 1e-6):
        raise BenchError("bias_settle: run stopped at %.4g s" % time[-1])

    # The final value counts only when the tail is flat.
    try:
        final = settle.flat_final(time, bias, BIAS_FLAT, BIAS_TOL / 5)
        return settle.settle_time(time, bias, final, BIAS_TOL, RAMP), final
    except ValueError as error:
        raise BenchError("bias_settle: vbp %s" % error)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    vdd = values["vdd"]

    sweep, currents = pump_dc(folder / "pump_dc")
    start, standby = pump_start(folder / "pump_start", vdd, sweep, currents)
    widths, pfd_power, pump_power = pfd_pump(folder / "pfd_pump", vdd)
    droop, leak, offset = standby_droop(folder / "standby", values["cap_scale"], vdd)
    off = pump_off(folder / "pump_off")
    settled, bias = bias_settle(folder / "bias_settle")

    figures = []
    figures.append(("reset_delay_ps", 1e12 * np.mean(widths)))
    inside = (sweep > WINDOW[0] - 1e-6) & (sweep < WINDOW[-1] + 1e-6)
    up = currents["up%d" % CODE_MID]
    dn = currents["dn%d" % CODE_MID]

    # One line a window point, in the order 0.20, 0.35, 0.50 V
    for level in WINDOW:
        figures.append(("icp_up_ua", 1e6 * np.interp(level, sweep, up)))
        figures.append(("icp_dn_ua", 1e6 * np.interp(level, sweep, dn)))
    figures.append(("icp_mismatch_pct", settle.mismatch_pct(up[inside], dn[inside])))
    for code in (1, 15):
        both = np.interp(0.35, sweep, currents["up%d" % code]) + np.interp(0.35, sweep, currents["dn%d" % code])
        figures.append(("icp_code%d_ua" % code, 0.5e6 * both))
    figures.append(("droop_mv", 1e3 * droop))
    figures.append(("c1_leak_na", 1e9 * leak))
    figures.append(("hold_offset_mv", 1e3 * offset))
    figures.append(("pump_leak_na", 1e9 * off))
    figures.append(("pump_power_mw", pump_power))
    figures.append(("pump_standby_mw", standby))
    figures.append(("pump_start_ns", 1e9 * start))
    figures.append(("pfd_power_mw", pfd_power))
    figures.append(("vbp_settle_ns", 1e9 * settled))
    figures.append(("vbp_v", bias))

    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "pump")
