# ==============================================================================
# osc.py : ring, replica bias and band bank over the control window
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import measure, spice  # noqa: E402

BANDS = range(32)
WINDOW = (0.20, 0.35, 0.50)
TARGET_HZ = 6.4e9
SETTLE = 0.6e-9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

# The ILFD loads the inj tap at mid trim, as in calibration
ILFD_TRIM = 128


def band_pins(band):
    return " ".join("hi" if band >> bit & 1 else "0" for bit in range(5))


def deck(band, vctrl, enabled=True):
    enable = "pwl(0 0 50p 0 70p {vdd})" if enabled else "0"
    trim = " ".join("hi" if ILFD_TRIM >> bit & 1 else "0" for bit in range(8))
    lines = ["vbias vdd_bias 0 {vdd}",
             "vring vdd_ring 0 {vdd}",
             "vbuf vdd_buf 0 {vdd}",
             "vload vdd_load 0 {vdd}",
             "vhi hi 0 {vdd}",
             "ven ring_en 0 %s" % enable,
             "vsrc vctrl_src 0 %.4f" % vctrl,
             "Rsrc vctrl_src vctrl {8.2k*res_scale}",
             "",
             "Xbias vctrl ring_en vbn vbp vtail vdd_bias 0 vco_bias",
             "Xring vbn vbp %s ring_en clk inj cal vdd_ring 0 ring_vco" % band_pins(band),
             "Xbuf clk clk_out vdd_buf 0 clock_buffer",
             "Cspine clk_out 0 {100f*cap_scale}",
             "Xilfd inj vtail %s ring_en ilfd_p ilfd_n vdd_load 0 ilfd" % trim,
             "Xdiv2 cal 0 div2_out vdd_load 0 tspc_div2"]

    # Wire loads between blocks
    for net in ("vctrl", "vbn", "vbp", "vtail", "clk", "clk_out", "inj", "cal", "div2_out", "ring_en",
                "ilfd_p", "ilfd_n"):
        lines.append("Cw_%s %s 0 {1f*cap_scale*wire_scale}" % (net, net))
    return "\n".join(lines)


VECTORS = ["v(clk)", "v(clk_out)", "i(vring)", "i(vbias)", "i(vbuf)"]


def job(name, band, vctrl, enabled=True, tstop=None):
    # Slow bands run longer with a coarser step, at about 70 steps or more a cycle.
    fast = band < 16
    if tstop is None:
        tstop = 3e-9 if fast else 5e-9
    step = "1p" if fast else "2p"
    return {"name": name, "body": deck(band, vctrl, enabled), "vectors": VECTORS,
            "tstop": "%gn" % (tstop * 1e9), "step": step,
            "options": "method=trap maxstep=%s" % step}


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def ring_frequency(name, data, vdd):
    try:
        return measure.frequency(data["time"], data["v(clk)"], vdd / 2, start=SETTLE)
    except ValueError as error:
        raise BenchError("%s: no frequency (%s)" % (name, error))


def whole_cycles(data, vdd):
    edges = measure.crossings(data["time"], data["v(clk)"], vdd / 2, "rise")
    edges = edges[edges >= SETTLE]
    if edges.size < 3:
        raise BenchError("too few cycles for power")
    return edges[0], edges[-1]


def edge_times(data, vdd, start):
    time = data["time"]
    out = data["v(clk_out)"]
    rises, falls = [], []
    for low, high, into in ((0.1, 0.9, rises), (0.9, 0.1, falls)):
        kind = "rise" if low < high else "fall"
        first = measure.crossings(time, out, low * vdd, kind)
        second = measure.crossings(time, out, high * vdd, kind)
        for begin in first[first > start]:
            later = second[second > begin]
            if later.size:
                into.append(later[0] - begin)
    if not rises or not falls:
        raise BenchError("no clk_out edges")
    return float(np.mean(rises)), float(np.mean(falls))


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    vdd = values["vdd"]

    # Band sweep, every band at three points of the window
    jobs = [job("b%02d_v%03d" % (band, vctrl * 1000), band, vctrl)
            for band in BANDS for vctrl in WINDOW]

    # Floor current with vctrl at either rail, and the stopped ring
    jobs.append(job("rail_low", 31, 0.0, tstop=6e-9))
    jobs.append(job("rail_high", 0, vdd))
    jobs.append(job("stopped", 0, WINDOW[-1], enabled=False, tstop=1e-9))

    results = dict(zip([entry["name"] for entry in jobs], spice.run_many(jobs, folder)))

    frequency = np.zeros((len(BANDS), len(WINDOW)))
    for band in BANDS:
        for column, vctrl in enumerate(WINDOW):
            name = "b%02d_v%03d" % (band, vctrl * 1000)
            frequency[band, column] = ring_frequency(name, results[name], vdd)
    low, mid, high = frequency[:, 0], frequency[:, 1], frequency[:, 2]
    gain = (high - low) / (WINDOW[2] - WINDOW[0])

    # Lock band, the one nearest 6.4 GHz at mid window
    lock = int(np.argmin(np.abs(mid - TARGET_HZ)))
    data = results["b%02d_v%03d" % (lock, WINDOW[1] * 1000)]
    start, stop = whole_cycles(data, vdd)
    ring_power = measure.power_mw(data["time"], data["i(vring)"], vdd, start, stop)
    bias_power = measure.power_mw(data["time"], data["i(vbias)"], vdd, start, stop)
    buffer_power = measure.power_mw(data["time"], data["i(vbuf)"], vdd, start, stop)
    rise, fall = edge_times(data, vdd, start)

    # The ring must stop cleanly and draw only leakage
    data = results["stopped"]
    late = data["time"] > 0.5e-9
    if np.ptp(data["v(clk)"][late]) > 0.1 * vdd:
        raise BenchError("clk moves with ring_en low")
    off_current = -np.mean(data["i(vring)"][late] + data["i(vbias)"][late])

    figures = [("fmin_ghz", low[-1] / 1e9),
               ("fmax_ghz", high[0] / 1e9)]
    figures += [("overlap_pct", overlap) for overlap in measure.band_overlap(low, high)]
    for band in BANDS:
        figures += [("f_low_ghz_b%02d" % band, low[band] / 1e9),
                    ("f_mid_ghz_b%02d" % band, mid[band] / 1e9),
                    ("f_high_ghz_b%02d" % band, high[band] / 1e9),
                    ("kvco_ghz_per_v_b%02d" % band, gain[band] / 1e9)]
    worst_band, worst = measure.worst_overlap(low, high)
    figures += [("overlap_worst_pct", worst),
                ("overlap_worst_band", worst_band),
                ("lock_band", lock),
                ("f_lock_ghz", mid[lock] / 1e9),
                ("kvco_lock_ghz_per_v", gain[lock] / 1e9),
                ("power_mw_ring", ring_power),
                ("power_mw_bias", bias_power),
                ("power_mw_buffer", buffer_power),
                ("edge_ps_rise", rise * 1e12),
                ("edge_ps_fall", fall * 1e12),
                ("f_rail_low_ghz", ring_frequency("rail_low", results["rail_low"], vdd) / 1e9),
                ("f_rail_high_ghz", ring_frequency("rail_high", results["rail_high"], vdd) / 1e9),
                ("off_current_ua", off_current * 1e6)]

    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "osc")
