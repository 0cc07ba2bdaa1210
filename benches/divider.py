# ==============================================================================
# divider.py : TSPC dividers and selector block bench
# ==============================================================================

import concurrent.futures
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import measure, settle, spice  # noqa: E402

CAL_HZ     = 5.5e9
CHECK_HZ   = 7.5e9
LOCK_HZ    = 3.2e9
RING_HZ    = 6.4e9
STEP       = "2p"
RETRY_STEP = "1p"
START      = 20e-12
OPTIONS    = "method=trap vntol=1e-5"

# Searches start at the rates the dividers must take. The divide-by-2 bottom is
# band 0 at mid window plus 10 % at the fastest corner (11.6 GHz at
# ff_0v735_m40c), and the divide-by-8 bottom is the calibration rate. Both are
# read to 0.5 GHz, and a figure at the top of its bracket means it passed there.
DIV2_RANGE = (12.8e9, 32e9)
DIV8_RANGE = (CAL_HZ, 24e9)
RESOLUTION = 0.5e9

REQUIRED = ("chk_ok_7p5", "div8_ok_3p2", "div8_reset_ok")
RETRIED = []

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


def deck(hz, path, release=START):
    """path: div2 (ring tap into the divide-by-2, selected into the first
    divide-by-8), check (the same into the second divide-by-8 only, released
    by chk_run), div2_off (ring tap into a stopped divide-by-2),
    select_div2 (clock on the selector's div2 input) or ilfd (clock on the
    selector's ILFD input, with div2_out held low by a source and no
    divide-by-2 or second divide-by-8)."""
    lines = [DRIVER,
             "vbench vdd 0 {vdd}",
             "vdiv2 vdd_div2 0 {vdd}",
             "vsel vdd_sel 0 {vdd}",
             "vdiv8 vdd_div8 0 {vdd}"]

    # clocks and controls
    if path in ("div2", "check", "div2_off"):
        lines += clock_source("clock", "cal", hz)
        lines += ["vilfd ilfd_out 0 0"]
    if path == "div2":
        lines += step_source("select", "div2_sel", START)
        lines += step_source("enable", "div2_en", START)
        lines += ["vcheck chk_run 0 0"]
    elif path == "check":
        lines += ["vselect div2_sel 0 0"]
        lines += step_source("enable", "div2_en", START)
        lines += step_source("check", "chk_run", release)
    elif path == "div2_off":
        lines += ["vselect div2_sel 0 0", "venable div2_en 0 0", "vcheck chk_run 0 0"]
    elif path == "select_div2":
        lines += clock_source("clock", "div2_out", hz)
        lines += ["vselect div2_sel 0 {vdd}", "vcal cal 0 0", "venable div2_en 0 0",
                  "vcheck chk_run 0 0", "vilfd ilfd_out 0 0"]
    elif path == "ilfd":
        lines += clock_source("clock", "ilfd_out", hz)
        lines += ["vselect div2_sel 0 0", "vdiv2_out div2_out 0 0", "vcal cal 0 0",
                  "venable div2_en 0 0", "vcheck chk_run 0 0", "vchk_clk chk_clk 0 0"]
    else:
        raise BenchError("unknown path %s" % path)
    lines += step_source("run", "div_run", release)

    # blocks under test
    if path in ("div2", "check", "div2_off"):
        lines += ["Xdiv2 cal div2_en div2_out vdd_div2 0 tspc_div2"]
    lines += ["Xselect ilfd_out div2_out div2_sel div_in vdd_sel 0 div_select",
              "Xdiv8 div_in div_run fb_clk vdd_div8 0 tspc_div8"]
    if path != "ilfd":
        lines += ["Xdiv8chk div2_out chk_run chk_clk vdd 0 tspc_div8"]

    # next stages, the input pair of the PFD and logic inputs
    lines += ["Npfd_p pfd fb_clk vdd vdd pmos_lvt l=20n nfin=2",
              "Npfd_n pfd fb_clk 0 0 nmos_lvt l=20n nfin=2",
              "Nlogic_p logic fb_clk vdd vdd pmos_lvt l=20n nfin=1",
              "Nlogic_n logic fb_clk 0 0 nmos_lvt l=20n nfin=1"]
    if path != "ilfd":
        lines += ["Ncheck_p check chk_clk vdd vdd pmos_lvt l=20n nfin=1",
                  "Ncheck_n check chk_clk 0 0 nmos_lvt l=20n nfin=1"]

    # wire loads between blocks
    for net in ("cal", "div2_out", "ilfd_out", "div_in", "div2_sel", "div2_en", "div_run",
                "chk_run"):
        lines.append("Cw_%s %s 0 {1f*cap_scale*wire_scale}" % (net, net))
    for net in ("fb_clk", "chk_clk"):
        lines.append("Cw_%s %s 0 {2f*cap_scale*wire_scale}" % (net, net))
    return "\n".join(lines)


# The dynamic nodes of the TSPC stages leave the operating point without a
# solution at slow process and -40 C, so every run starts from uic with each
# divider in the state that its reset holds.
def reset_state(path, vdd):
    """Initial conditions of every divider held in reset, with the supplies up."""
    high = "%.4f" % vdd
    nodes = {net: high for net in ("vdd", "vdd_div2", "vdd_sel", "vdd_div8")}
    counters = [("xdiv8", "fb_clk")]
    if path != "ilfd":
        counters.append(("xdiv8chk", "chk_clk"))
    for name, out in counters:
        for stage in "123":
            nodes.update({"%s.q%s" % (name, stage): high, "%s.b%s" % (name, stage): high,
                          "%s.a%s" % (name, stage): "0"})
        nodes.update({"%s.s1" % name: "0", "%s.s2" % name: "0", "%s.run_b" % name: high,
                      "%s.run_l" % name: "0", "%s.clk_b" % name: high, "%s.clk" % name: "0",
                      out: "0"})
    if path in ("div2", "check", "div2_off"):
        nodes.update({"xdiv2.q": high, "xdiv2.n2": high, "xdiv2.n1": "0", "xdiv2.clk_b": high,
                      "xdiv2.clk": "0", "div2_out": "0"})
    return ".ic " + " ".join("v(%s)=%s" % item for item in sorted(nodes.items()))


def job(name, hz, path, cycles, release=START):
    body = deck(hz, path, release) + "\n" + reset_state(path, spice.corner()["vdd"])
    return {"name": name, "body": body, "vectors": VECTORS,
            "tstop": "%.6gp" % ((release + cycles / hz) * 1e12), "step": STEP,
            "options": OPTIONS}


def transient(spec, folder):
    """One run from its stated initial conditions, checked to reach its end time."""
    stop = spice.parse_value(spec["tstop"])
    run = dict(spec, extra_control="tran %s %s uic" % (spec["step"], spec["tstop"]))
    result = spice.run(folder=folder / spec["name"], **run)
    if result["time"][-1] < stop * (1 - 1e-6):
        raise spice.SimulationError("%s: run stopped at %.4g s before %s"
                                    % (spec["name"], result["time"][-1], spec["tstop"]))
    return result


def run_one(spec, folder, retried):
    """One run at STEP, repeated once at RETRY_STEP if it stops early.

    At ff_0v735_m40c the 5.5 and 7.5 GHz runs can stop at a 2 ps step with a
    time step too small at the first bench inverter, at a cycle that moves with
    any small change of the deck, while the same decks run through at 1 ps.
    The repeats are counted in the figure retried_runs, and each keeps the
    failed run's folder beside its own.
    """
    try:
        return transient(spec, folder)
    except spice.SimulationError:
        retried.append(spec["name"])
    retry = dict(spec, name=spec["name"] + "_retry", step=RETRY_STEP)
    return transient(retry, folder)


def run_all(specs, folder):
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = [pool.submit(run_one, spec, pathlib.Path(folder), RETRIED) for spec in specs]
        return [future.result() for future in futures]


# ------------------------------------------------------------------------------
# Highest frequency divided correctly
# ------------------------------------------------------------------------------

SEARCH = {
    "div2": {"path": "div2", "node_in": "v(cal)", "node_out": "v(div2_out)", "ratio": 2,
             "settle": 4, "periods": 8, "range": DIV2_RANGE},
    "div8": {"path": "ilfd", "node_in": "v(ilfd_out)", "node_out": "v(fb_clk)", "ratio": 8,
             "settle": 8, "periods": 4, "range": DIV8_RANGE},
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
    """Bisection of both dividers side by side."""
    def judge(points):
        jobs, judges = zip(*(trial(key, hz, vdd) for key, hz in points))
        results = run_all(jobs, folder)
        return [verdict(result) for verdict, result in zip(judges, results)]

    brackets = {key: case["range"] for key, case in SEARCH.items()}
    return settle.bracket_search(judge, brackets, RESOLUTION)


# ------------------------------------------------------------------------------
# Release, latency and power
# ------------------------------------------------------------------------------

def release_time(hz, lead, phase):
    """Release at a fraction of the period of div_in (0 is its rising edge),
    allowing for the driver and selector delays."""
    period = 1 / hz
    return START + lead * period + phase * period + 25e-12


def release_case(name, hz, path, lead, after, phase):
    """Runs lead input cycles before the release and after cycles beyond it."""
    release = release_time(hz, lead, phase)
    return job(name, hz, path, after, release=release), release


def latency(result, vdd, high_half):
    """Rising edges of div_in from release up to the first output edge, whether
    the output was held low, and the delay from that last edge to the output."""
    return measure.latency(result["time"], result["v(div_run)"], result["v(div_in)"],
                           result["v(fb_clk)"], vdd, high_half)


def release_runs(folder, vdd):
    """The first output edge comes within one input cycle of the release, so 44
    cycles hold six output edges of the divide-by-8 and 56 hold four of the
    check path."""
    lock, lock_release = release_case("lock_3200mhz", LOCK_HZ, "ilfd", 4, 44, 0.75)
    cal, cal_release = release_case("cal_5500mhz", CAL_HZ, "select_div2", 4, 44, 0.25)
    check, check_release = release_case("check_7500mhz", CHECK_HZ, "check", 4, 56, 0.25)
    off = job("off_6400mhz", RING_HZ, "div2_off", 12)
    lock_result, cal_result, check_result, off_result = \
        run_all([lock, cal, check, off], folder)
    figures = {}

    # check path, ring through the divide-by-2 and the second divide-by-8
    ok = divides(check_result, "v(cal)", "v(chk_clk)", 16, vdd, check_release, 3)
    figures["chk_ok_7p5"] = int(ok)

    # calibration rate, input cycles counted at the driver so a failing selector counts
    ok = divides(cal_result, "v(div2_out)", "v(fb_clk)", 8, vdd, cal_release, 4)
    figures["div8_ok_5p5"] = int(ok)
    if ok:
        count, reset_ok, _ = latency(cal_result, vdd, True)
        figures["div8_latency_cycles_5p5"] = count
    else:
        held = cal_result["time"] < cal_release
        reset_ok = cal_result["v(fb_clk)"][held].max() < 0.25 * vdd
        print("divider bench: no latency at 5.5 GHz, the calibration path does not divide",
              file=sys.stderr)

    # normal rate
    ok = divides(lock_result, "v(div_in)", "v(fb_clk)", 8, vdd, lock_release, 4)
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
    figures["div8_power_mw"] = measure.power_mw(time, lock_result["i(vdiv8)"], vdd,
                                                outputs[-5], outputs[-1])

    # stopped divide-by-2 over whole ring periods
    time = off_result["time"]
    ring = measure.full_swing_edges(time, off_result["v(cal)"], vdd)
    if ring.size < 9:
        raise BenchError("too few ring periods for the stopped divide-by-2")
    if off_result["v(div2_out)"].max() > 0.25 * vdd:
        raise BenchError("the stopped divide-by-2 output rises to %.3f V"
                         % off_result["v(div2_out)"].max())
    figures["div2_power_off_uw"] = 1e3 * measure.power_mw(time, off_result["i(vdiv2)"], vdd,
                                                          ring[-9], ring[-1])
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
    figures["retried_runs"] = len(RETRIED)
    spice.print_figures(figures.items())

    # No row judges these flags, so a zero stops the bench after printing.
    # div8_ok_5p5 has its own row and is left to it.
    failed = [name for name in REQUIRED if figures[name] != 1]
    if failed:
        raise BenchError("failed: %s" % ", ".join(failed))


if __name__ == "__main__":
    spice.bench_main(main, "divider")
