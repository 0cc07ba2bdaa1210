# ==============================================================================
# divider.py : TSPC dividers and selector block bench
# ==============================================================================

import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import measure, spice  # noqa: E402

DIV2_RANGE = (4e9, 32e9)
DIV8_RANGE = (2e9, 24e9)
RESOLUTION = 0.1e9
CAL_HZ = 5.5e9
CHECK_HZ = 7.5e9
LOCK_HZ = 3.2e9
RING_HZ = 6.4e9
OPTIONS = "method=trap vntol=1e-5"
START = 20e-12

VECTORS = ["v(cal)", "v(div2_out)", "v(ilfd_out)", "v(div_in)", "v(fb_clk)", "v(div_run)",
           "v(chk_clk)", "i(vdiv2)", "i(vdiv8)"]


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

DRIVER = """
.subckt bench_driver in out vdd vss
Nd1p  mid  in   vdd  vdd  pmos_lvt l=20n nfin=2
Nd1n  mid  in   vss  vss  nmos_lvt l=20n nfin=2
Nd2p  out  mid  vdd  vdd  pmos_lvt l=20n nfin=4
Nd2n  out  mid  vss  vss  nmos_lvt l=20n nfin=4
.ends bench_driver
"""


def clock_source(name, node, hz):
    period = 1 / hz
    edge = min(10e-12, period / 5)
    return ["v%s %s_src 0 pulse(0 {vdd} 0 %.4g %.4g %.4g %.4g)"
            % (name, name, edge, edge, period / 2 - edge, period),
            "Xdrive_%s %s_src %s vdd 0 bench_driver" % (name, name, node)]


def step_source(name, node, at):
    return ["v%s %s_src 0 pulse(0 {vdd} %.4g 5p 5p 1 2)" % (name, name, at),
            "Xdrive_%s %s_src %s vdd 0 bench_driver" % (name, name, node)]


def deck(hz, path, release=START, ring_hz=None, check=False):
    """path: div2 (ring tap into the divide-by-2), select_div2 (clock on the
    selector's div2 input) or ilfd (clock on the selector's ILFD input).
    check releases the second divide-by-8 with div_run, otherwise it is only
    a held load on div2_out."""
    lines = [DRIVER,
             "vbench vdd 0 {vdd}",
             "vdiv2 vdd_div2 0 {vdd}",
             "vsel vdd_sel 0 {vdd}",
             "vdiv8 vdd_div8 0 {vdd}"]

    # clocks and controls
    if path == "div2":
        lines += clock_source("clock", "cal", hz)
        lines += step_source("select", "div2_sel", START)
        lines += step_source("enable", "div2_en", START)
        lines += step_source("check", "chk_run", release) if check else ["vcheck chk_run 0 0"]
    elif path == "select_div2":
        lines += clock_source("clock", "div2_out", hz)
        lines += ["vselect div2_sel 0 {vdd}", "vcal cal 0 0", "venable div2_en 0 0",
                  "vcheck chk_run 0 0"]
    elif path == "ilfd":
        lines += clock_source("clock", "ilfd_out", hz)
        lines += ["vselect div2_sel 0 0", "venable div2_en 0 0", "vcheck chk_run 0 0"]
        lines += clock_source("ring", "cal", ring_hz) if ring_hz else ["vcal cal 0 0"]
    else:
        raise BenchError("unknown path %s" % path)
    if path != "ilfd":
        lines += ["vilfd ilfd_out 0 0"]
    lines += step_source("run", "div_run", release)

    # blocks under test
    if path != "select_div2":
        lines += ["Xdiv2 cal div2_en div2_out vdd_div2 0 tspc_div2"]
    lines += ["Xselect ilfd_out div2_out div2_sel div_in vdd_sel 0 div_select",
              "Xdiv8 div_in div_run fb_clk vdd_div8 0 tspc_div8",
              "Xdiv8chk div2_out chk_run chk_clk vdd 0 tspc_div8"]

    # next stages, the input pair of the PFD and logic inputs
    lines += ["Npfd_p pfd fb_clk vdd vdd pmos_lvt l=20n nfin=2",
              "Npfd_n pfd fb_clk 0 0 nmos_lvt l=20n nfin=2",
              "Nlogic_p logic fb_clk vdd vdd pmos_lvt l=20n nfin=1",
              "Nlogic_n logic fb_clk 0 0 nmos_lvt l=20n nfin=1",
              "Ncheck_p check chk_clk vdd vdd pmos_lvt l=20n nfin=1",
              "Ncheck_n check chk_clk 0 0 nmos_lvt l=20n nfin=1"]

    # wire loads between blocks
    for net in ("cal", "div2_out", "ilfd_out", "div_in", "div2_sel", "div2_en", "div_run",
                "chk_run"):
        lines.append("Cw_%s %s 0 {1f*cap_scale*wire_scale}" % (net, net))
    for net in ("fb_clk", "chk_clk"):
        lines.append("Cw_%s %s 0 {2f*cap_scale*wire_scale}" % (net, net))
    return "\n".join(lines)


def job(name, hz, path, cycles, release=START, ring_hz=None, check=False):
    period = 1 / hz
    step = min(1e-12, period / 50)
    return {"name": name, "body": deck(hz, path, release, ring_hz, check), "vectors": VECTORS,
            "tstop": "%.6gp" % ((release + cycles * period) * 1e12),
            "step": "%.4gp" % (step * 1e12), "options": OPTIONS}


# ------------------------------------------------------------------------------
# Highest frequency divided correctly
# ------------------------------------------------------------------------------

SEARCH = {
    "div2": {"path": "div2", "node_in": "v(cal)", "node_out": "v(div2_out)", "ratio": 2,
             "settle": 8, "periods": 12, "range": DIV2_RANGE},
    "div8": {"path": "ilfd", "node_in": "v(ilfd_out)", "node_out": "v(fb_clk)", "ratio": 8,
             "settle": 16, "periods": 6, "range": DIV8_RANGE},
}


def trial(key, hz, vdd):
    case = SEARCH[key]
    cycles = case["settle"] + case["ratio"] * (case["periods"] + 1)
    name = "%s_%05.0fmhz" % (key, hz / 1e6)
    return job(name, hz, case["path"], cycles), \
        lambda result: divides(result, case["node_in"], case["node_out"], case["ratio"], vdd,
                               START + case["settle"] / hz, case["periods"])


def divides(result, node_in, node_out, ratio, vdd, start, periods):
    return measure.divides(result["time"], result[node_in], result[node_out], ratio, vdd, start,
                           periods)


def search(folder, vdd):
    """Bisection of both dividers side by side, two runs at a time."""
    bounds = {key: list(case["range"]) for key, case in SEARCH.items()}
    points = [(key, hz) for key in SEARCH for hz in bounds[key]]
    passed = evaluate(points, folder, vdd)
    for key in SEARCH:
        low, high = bounds[key]
        if not passed[(key, low)]:
            raise BenchError("%s fails at the bottom of its search, %.3g GHz" % (key, low / 1e9))
        if passed[(key, high)]:
            bounds[key] = [high, high]

    # bisection
    while any(high - low > RESOLUTION for low, high in bounds.values()):
        points = [(key, (low + high) / 2) for key, (low, high) in bounds.items()
                  if high - low > RESOLUTION]
        passed = evaluate(points, folder, vdd)
        for key, hz in points:
            bounds[key][0 if passed[(key, hz)] else 1] = hz
    return {key: bounds[key][0] for key in SEARCH}


def evaluate(points, folder, vdd):
    jobs, judges = [], []
    for key, hz in points:
        spec, judge = trial(key, hz, vdd)
        jobs.append(spec)
        judges.append(judge)
    results = []
    for start in range(0, len(jobs), 2):
        results += spice.run_many(jobs[start:start + 2], folder)
    return {point: judge(result) for point, judge, result in zip(points, judges, results)}


# ------------------------------------------------------------------------------
# Release, latency and power
# ------------------------------------------------------------------------------

def release_time(hz, settle, phase):
    """Release at a fraction of the period of div_in (0 is its rising edge),
    allowing for the driver and selector delays."""
    period = 1 / hz
    return START + settle * period + phase * period + 25e-12


def release_case(name, hz, path, settle, periods, phase, ring_hz=None, check=False):
    release = release_time(hz, settle, phase)
    cycles = settle + 1 + 8 * (periods + 2)
    spec = job(name, hz, path, cycles, release=release, ring_hz=ring_hz, check=check)
    return spec, release


def latency(result, vdd, high_half):
    """Rising edges of div_in from release up to the first output edge, whether
    the output was held low, and the delay from that last edge to the output."""
    return measure.latency(result["time"], result["v(div_run)"], result["v(div_in)"],
                           result["v(fb_clk)"], vdd, high_half)


def release_runs(folder, vdd):
    lock, lock_release = release_case("lock_3200mhz", LOCK_HZ, "ilfd", 8, 5, 0.75,
                                      ring_hz=RING_HZ)
    cal, cal_release = release_case("cal_5500mhz", CAL_HZ, "select_div2", 8, 6, 0.25)
    check, check_release = release_case("check_7500mhz", CHECK_HZ, "div2", 8, 5, 0.25,
                                        check=True)
    lock_result, cal_result, check_result = spice.run_many([lock, cal, check], folder)
    figures = {}

    # check path, ring through the divide-by-2 and the second divide-by-8
    ok = divides(check_result, "v(cal)", "v(chk_clk)", 16, vdd, check_release, 3)
    figures["chk_ok_7p5"] = int(ok)

    # calibration rate
    ok = divides(cal_result, "v(div_in)", "v(fb_clk)", 8, vdd, cal_release, 6)
    figures["div8_ok_5p5"] = int(ok)
    count, reset_ok, _ = latency(cal_result, vdd, True)
    figures["div8_latency_cycles_5p5"] = count

    # normal rate
    ok = divides(lock_result, "v(div_in)", "v(fb_clk)", 8, vdd, lock_release, 5)
    count, reset_lock, delay = latency(lock_result, vdd, False)
    figures["div8_ok_3p2"] = int(ok)
    figures["div8_latency_cycles"] = count
    figures["div8_delay_ps"] = delay * 1e12
    figures["div8_reset_ok"] = int(reset_ok and reset_lock)

    # power over whole output periods
    time = lock_result["time"]
    outputs = measure.full_swing_edges(time, lock_result["v(fb_clk)"], vdd, lock_release)
    if outputs.size < 5:
        raise BenchError("too few output periods for the power window")
    start, stop = outputs[-5], outputs[-1]
    figures["div8_power_mw"] = measure.power_mw(time, lock_result["i(vdiv8)"], vdd, start, stop)
    figures["div2_power_off_uw"] = 1e3 * measure.power_mw(time, lock_result["i(vdiv2)"], vdd,
                                                          start, stop)
    return figures


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    corner = spice.corner()
    folder = pathlib.Path(corner["dir"]) / "divider"
    vdd = corner["vdd"]

    fmax = search(folder / "search", vdd)
    figures = {"div2_fmax_ghz": fmax["div2"] / 1e9, "div8_fmax_ghz": fmax["div8"] / 1e9}
    figures.update(release_runs(folder / "release", vdd))

    spice.print_figures(figures.items())


if __name__ == "__main__":
    spice.bench_main(main, "divider")
