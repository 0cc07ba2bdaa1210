# ==============================================================================
# ilfd.py : ILFD trim, lock edges and tracking, driven by the ring
# ==============================================================================

import concurrent.futures
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import blocks, measure, spice  # noqa: E402

TARGET_HZ = 3.2e9
AROUND = 3
TRACK_OFFSET = 0.05
LOCK_WINDOW = 5e-9
KICK_TIME = 10e-9
KICK_AFTER = 5e-9
KICK_VOLTS = 0.05
KICK_WIDTH = 0.2e-9
TEMP_COLD = -40.0
TEMP_HOT = 125.0
DRIFT_VOLTS = np.arange(0.0, 0.71, 0.1)


class BenchError(RuntimeError):
    pass


def record_staircase(path, codes, rates, corner):
    lines = ["# free-running ILFD at vctrl = vdd/2, ring stopped, %s" % corner, "code,ghz"]
    lines += ["%d,%.6f" % (code, rate / 1e9) for code, rate in zip(codes, rates)]
    path.write_text("\n".join(lines) + "\n")


def side_by_side(*calls):
    """Run calls that each hold one ngspice process, as many at once as workers allow."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        return [future.result() for future in [pool.submit(call) for call in calls]]


# ------------------------------------------------------------------------------
# Centre lock and tracking pole
# ------------------------------------------------------------------------------

def centre_run(folder, code, band, vctrl, mid):
    """Lock at the centre, then a small phase step of the drive for the pole."""
    schedule = blocks.Schedule()
    schedule.add(KICK_TIME + KICK_AFTER, trim=code, band=band, vctrl=vctrl, cal_vctrl=mid)
    body = blocks.ilfd_deck(schedule, True, True, kick=(KICK_TIME, KICK_VOLTS, KICK_WIDTH))
    vectors = ["v(inj)", "v(ilfd_p)", "v(ilfd_n)", "v(fb_clk)", "i(vilfd)", "i(vconv)"]
    data, = blocks.run_jobs([blocks.job("centre", body, schedule.stop, vectors)], folder)
    return data


def centre_figures(data, vdd):
    time = data["time"]
    swing = data["v(ilfd_p)"] - data["v(ilfd_n)"]
    before = time <= KICK_TIME
    start = KICK_TIME - LOCK_WINDOW
    f_in, f_out, is_locked = measure.injection_lock(
        time[before], data["v(inj)"][before], swing[before], vdd / 2, 0.0, start,
        rate_tol=blocks.LOCK_RATE_TOL, drift_tol=blocks.LOCK_DRIFT_TOL)
    if not is_locked:
        raise BenchError("ILFD not locked at its own centre (%.4g Hz in, %.4g Hz out)"
                         % (f_in, f_out))

    # The divide-by-8 output must follow the ILFD through the converter and selector
    try:
        f_fb = measure.frequency(time, data["v(fb_clk)"], vdd / 2, start=start - 3e-9,
                                 stop=KICK_TIME)
    except ValueError as error:
        raise BenchError("divide-by-8 output does not run (%s)" % error)
    if abs(8 * f_fb / f_out - 1) > 0.01:
        raise BenchError("divide-by-8 output at %.4g Hz for an ILFD at %.4g Hz" % (f_fb, f_out))

    ilfd_mw = measure.power_mw(time, data["i(vilfd)"], vdd, start, KICK_TIME)
    conv_mw = measure.power_mw(time, data["i(vconv)"], vdd, start, KICK_TIME)
    try:
        pole_hz = measure.tracking_pole(time, data["v(inj)"], swing, vdd / 2, 0.0,
                                        KICK_TIME + KICK_WIDTH + blocks.EDGE)
    except ValueError as error:
        raise BenchError("tracking pole: %s" % error)
    return f_in, f_out, ilfd_mw, conv_mw, pole_hz


# ------------------------------------------------------------------------------
# Temperature drift after calibration
# ------------------------------------------------------------------------------

def other_temperature(temp):
    return TEMP_HOT if temp < (TEMP_HOT + TEMP_COLD) / 2 else TEMP_COLD


def drift_ring(folder, band, temp):
    """Ring rate in the kept band over vctrl at the other temperature, ILFD stopped."""
    settings = [{"band": band, "vctrl": float(volt)} for volt in DRIFT_VOLTS]
    found, _ = blocks.ring_frequencies(folder, settings, deck="ilfd", groups=1,
                                       heading=".temp %g\n" % temp, tag="drift_ring")
    return found


def drift_offset(folder, code, band, ring_f, temp):
    """ILFD offset in percent at the other temperature, codes kept, vctrl moved to hold 6.4 GHz.

    None when the kept band cannot reach 6.4 GHz there.
    """
    below = np.flatnonzero((ring_f[:-1] <= 2 * TARGET_HZ) & (ring_f[1:] > 2 * TARGET_HZ))
    if below.size == 0:
        print("ilfd bench: band %d spans %.4g to %.4g Hz at %g C, which misses %.4g Hz"
              % (band, ring_f.min(), ring_f.max(), temp, 2 * TARGET_HZ), file=sys.stderr)
        return None
    pair = slice(below[0], below[0] + 2)
    vctrl = float(np.interp(2 * TARGET_HZ, ring_f[pair], DRIFT_VOLTS[pair]))
    found, _ = blocks.ilfd_frequencies(folder, [{"trim": code, "cal_vctrl": vctrl}],
                                       tag="drift_ilfd", heading=".temp %g\n" % temp)
    print("ilfd bench: at %g C the ring needs vctrl %.3f V in band %d" % (temp, vctrl, band),
          file=sys.stderr)
    return 100 * (found[0] / TARGET_HZ - 1)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    vdd = values["vdd"]
    mid = vdd / 2

    # Trim staircase with the ring stopped, and the ring plan with the ILFD stopped. CI
    # reads the sparse codes, and make staircase every code.
    full = os.environ.get("KABLOC_STAIRCASE", "") == "full"
    if full:
        sparse = list(range(256))
        sparse_f, _ = blocks.ilfd_frequencies(
            folder, [{"trim": code, "cal_vctrl": mid} for code in sparse], tag="staircase",
            groups=spice.workers())
        plan = blocks.ring_plan(folder)
        record_staircase(folder / "staircase.csv", sparse, sparse_f, values["corner"])
    else:
        sparse = blocks.sparse_codes()
        sparse_f, plan = side_by_side(lambda: blocks.ilfd_staircase(folder, sparse, mid),
                                      lambda: blocks.ring_plan(folder))
    guess = min(max(blocks.code_estimate(sparse, sparse_f, TARGET_HZ), AROUND), 255 - AROUND)

    # Codes around the target, and the ring's own rate about mid window
    local = list(range(guess - AROUND, guess + AROUND + 1))
    centre_band, _ = plan.setting(2 * TARGET_HZ)
    ring_steps = [{"band": centre_band, "vctrl": mid + offset}
                  for offset in (-TRACK_OFFSET, 0.0, TRACK_OFFSET)]
    local_f, (ring_f, _) = side_by_side(
        lambda: blocks.ilfd_staircase(folder, local, mid, tag="local"),
        lambda: blocks.ring_frequencies(folder, ring_steps, deck="ilfd", groups=1,
                                        tag="ring_rate"))
    codes = sparse + [code for code in local if code not in sparse]
    trim_f = np.concatenate([sparse_f, [local_f[local.index(code)]
                                        for code in local if code not in sparse]])
    try:
        span, step_pct, step_code = blocks.trim_figures(codes, trim_f)
    except ValueError as error:
        raise BenchError(str(error))
    trim_code, interior = blocks.nearest_code(codes, trim_f, TARGET_HZ)
    if not interior:
        raise BenchError("trim code %d is not bracketed by measured codes" % trim_code)
    f_free = trim_f[codes.index(trim_code)]

    # Tracking at the chosen code, and the centre lock with its pole
    vctrl = plan.vctrl(centre_band, 2 * f_free)
    ilfd_rate, centre = side_by_side(
        lambda: blocks.ilfd_track(folder, trim_code, mid, TRACK_OFFSET),
        lambda: centre_run(folder, trim_code, centre_band, vctrl, mid))
    ring_rate = blocks.tracking_rate(*ring_f, TRACK_OFFSET)
    temp = other_temperature(values["temp"])
    drift_band, _ = plan.setting(2 * TARGET_HZ)
    f_in, f_out, ilfd_mw, conv_mw, pole_hz = centre_figures(centre, vdd)

    # Both lock edges from slow sweeps, aimed from the pole, then the drift with the
    # codes kept
    half_range = pole_hz / (2 * f_out)
    low, high = blocks.ilfd_lock_edges(folder, trim_code, mid, plan, 2 * f_free, half_range)
    drift_f = drift_ring(folder, drift_band, temp)
    drift_pct = drift_offset(folder, trim_code, drift_band, drift_f, temp)

    centre_hz = (low + high) / 2
    figures = [("trim_f_lo_ghz", trim_f[codes.index(0)] / 1e9),
               ("trim_f_hi_ghz", trim_f[codes.index(255)] / 1e9),
               ("trim_span", span),
               ("trim_step_max_pct", step_pct),
               ("trim_step_max_code", step_code),
               ("trim_codes_measured", len(codes)),
               ("trim_code", trim_code),
               ("free_running_ghz", f_free / 1e9),
               ("lock_lo_ghz", low / 1e9),
               ("lock_hi_ghz", high / 1e9),
               ("lock_range_pct", 100 * (high - low) / centre_hz),
               ("lock_sweep_pct_per_ns", 100 * blocks.SWEEP_RATE * 1e-9),
               ("centre_shift_pct", 100 * (centre_hz / 2 / f_free - 1)),
               ("tracking_ratio", ilfd_rate / ring_rate),
               ("tracking_pole_mhz", pole_hz / 1e6),
               ("drift_band_reach", int(drift_pct is not None)),
               ("ilfd_power_mw", ilfd_mw),
               ("cml_power_mw", conv_mw)]
    if drift_pct is not None:
        figures += [("drift_offset_pct", drift_pct),
                    ("drift_in_lock", int(abs(drift_pct) < 50 * (high - low) / centre_hz))]
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "ilfd")
