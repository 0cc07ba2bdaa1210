# ==============================================================================
# ilfd.py : ILFD trim, lock edges and tracking, driven by the ring
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import measure, spice  # noqa: E402

TARGET_HZ = 3.2e9
CODES = 256
STAIR_DWELL = 1.6e-9
STAIR_SETTLE = 0.5e-9
STAIR_STEP = "3p"
STAIR_LEAD = 3
PROBE_STEP = "2p"
LOCK_STEP = "3p"
PROBE_DWELL = 0.9e-9
PROBE_SETTLE = 0.3e-9
PROBE_OFFSETS = (-0.2, -0.05, 0.0, 0.05, 0.2)
TRACK_OFFSET = 0.05
TRACK_DWELL = 3e-9
LOCK_TSTOP = 12e-9
LOCK_WINDOW = 5e-9
LOCK_RATE_TOL = 2e-4
LOCK_DRIFT_TOL = 0.05
EDGE_RESOLUTION = 0.0025
EDGE_FAR = (0.15, 0.25, 0.35)
MAX_BISECTIONS = 10
EDGE_TIME = 10e-12
KICK_TIME = 7e-9
KICK_VOLTS = 0.05
KICK_WIDTH = 0.2e-9
TEMP_COLD = -40.0
TEMP_HOT = 125.0
DRIFT_VCTRL_STEP = 0.05
DRIFT_TSTOP = 4e-9
DRIFT_SETTLE = 1.5e-9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------------------

def level(bit):
    return "{vdd}" if bit else "0"


def staircase(values, dwell):
    """PWL text holding each value for one dwell, with 10 ps edges."""
    points = ["0 %s" % values[0]]
    for index in range(1, len(values)):
        start = index * dwell
        points.append("%.6gp %s" % (start * 1e12, values[index - 1]))
        points.append("%.6gp %s" % ((start + EDGE_TIME) * 1e12, values[index]))
    return "pwl(%s)" % " ".join(points)


def bits_sources(prefix, codes, width, dwell):
    lines = []
    for bit in range(width):
        levels = [level(code >> bit & 1) for code in codes]
        if len(set(levels)) == 1:
            lines.append("V%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, levels[0]))
        else:
            lines.append("V%s%d %s%d 0 %s" % (prefix, bit, prefix, bit, staircase(levels, dwell)))
    return lines


def deck(trim, band, ring_vctrl, cal_vctrl, ring_on, ilfd_on, dwell=1e-9, kick=None):
    """trim, band, ring_vctrl and cal_vctrl are lists stepped every dwell.

    kick (time, volts, width) adds a short pulse on the ring's control voltage,
    whose integral is a small phase step of the drive.
    """
    enable = "pwl(0 0 50p 0 60p {vdd})"
    lines = ["Vsup vdd 0 {vdd}",
             "Vilfd vdd_ilfd 0 {vdd}",
             "Vconv vdd_conv 0 {vdd}",
             "Vring_en ring_en 0 %s" % (enable if ring_on else "0"),
             "Vilfd_en ilfd_en 0 %s" % (enable if ilfd_on else "0"),
             "Vcal_en cal_en 0 {vdd}",
             "Vdiv2_sel div2_sel 0 0",
             "Vdiv2_en div2_en 0 0",
             "Vdiv_run div_run 0 {vdd}"]
    lines += bits_sources("trim", trim, 8, dwell)
    lines += bits_sources("band", band, 5, dwell)
    for name, volts in (("ring_vctrl_src", ring_vctrl), ("cal_vctrl_src", cal_vctrl)):
        text = ["%.5f" % volt for volt in volts]
        source = text[0] if len(set(text)) == 1 else staircase(text, dwell)
        if kick and name == "ring_vctrl_src":
            at, volts, width = kick
            high = "%.5f" % (volts + float(text[0]))
            source = "pwl(0 %s %.6gp %s %.6gp %s %.6gp %s %.6gp %s)" % (
                text[0], at * 1e12, text[0], (at + EDGE_TIME) * 1e12, high,
                (at + width) * 1e12, high, (at + width + EDGE_TIME) * 1e12, text[0])
        lines.append("V%s %s 0 %s" % (name, name, source))

    # Control voltages through the loop filter's resistor
    lines += ["Rring_vctrl ring_vctrl_src ring_vctrl {8.2k*res_scale}",
              "Rcal_vctrl cal_vctrl_src cal_vctrl {8.2k*res_scale}",
              "",
              "Xbias ring_vctrl ring_en vbn vbp ring_vtail vdd 0 vco_bias",
              "Xring vbn vbp band0 band1 band2 band3 band4 ring_en clk inj cal vdd 0 ring_vco",
              "Xbuf clk clk_out vdd 0 clock_buffer",
              "Cspine clk_out 0 {100f*cap_scale}",
              "Xdiv2 cal div2_en div2_out vdd 0 tspc_div2",
              "Nring_vtail_load vdd ring_vtail 0 0 nmos_lvt l=40n nfin=1",
              "",
              "Xcal_bias cal_vctrl cal_en cal_vbn cal_vbp vtail vdd 0 vco_bias",
              "Xilfd inj vtail trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 ilfd_en "
              "ilfd_p ilfd_n vdd_ilfd 0 ilfd",
              "Xconvert ilfd_p ilfd_n ilfd_out vdd_conv 0 cml_to_cmos",
              "Xselect ilfd_out div2_out div2_sel div_in vdd 0 div_select",
              "Xdiv8 div_in div_run fb_clk vdd 0 tspc_div8"]

    # Wire loads between blocks
    for net in ("ring_vctrl", "cal_vctrl", "vbn", "vbp", "ring_vtail", "cal_vbn", "cal_vbp",
                "vtail", "clk", "clk_out", "inj", "cal", "div2_out", "ilfd_p", "ilfd_n",
                "ilfd_out", "div_in", "ring_en", "ilfd_en"):
        lines.append("Cw_%s %s 0 {1f*cap_scale*wire_scale}" % (net, net))
    lines.append("Cw_fb_clk fb_clk 0 {2f*cap_scale*wire_scale}")
    return "\n".join(lines)


# The TSPC dividers' dynamic nodes leave the operating point without a solution
# at the cold corner, so every run starts from zero with uic and its end time is
# checked here.
def job(name, body, tstop, vectors, step="1p"):
    return {"name": name, "body": body, "vectors": vectors, "step": step,
            "options": "method=trap maxstep=%s" % step,
            "extra_control": "tran %s %gn 0 %s uic" % (step, tstop * 1e9, step)}


def run_jobs(jobs, folder):
    results = spice.run_many(jobs, folder)
    for entry, data in zip(jobs, results):
        stop = spice.parse_value(entry["extra_control"].split()[2])
        if data["time"][-1] < stop * (1 - 1e-6):
            raise BenchError("%s: run stopped at %.4g s" % (entry["name"], data["time"][-1]))
    return results


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def differential(data):
    return data["v(ilfd_p)"] - data["v(ilfd_n)"]


def output_frequencies(data, count, dwell, settle):
    return measure.stepped_frequencies(data["time"], differential(data), 0.0, count, dwell,
                                       settle, edge="both")


def ring_frequencies(data, count, vdd):
    """Ring rate of every probe step, NaN where the slowest settings give too few edges."""
    return measure.stepped_frequencies(data["time"], data["v(inj)"], vdd / 2, count,
                                       PROBE_DWELL, PROBE_SETTLE, missing=np.nan)


def lock_state(data, vdd):
    """Input and output rates over the window, and whether the output is locked at half."""
    time = data["time"]
    return measure.injection_lock(time, data["v(inj)"], differential(data), vdd / 2, 0.0,
                                  time[-1] - LOCK_WINDOW, rate_tol=LOCK_RATE_TOL,
                                  drift_tol=LOCK_DRIFT_TOL)


def tracking_pole(data, vdd):
    """Adler pole from the output's phase against half the input after the kick."""
    return measure.tracking_pole(data["time"], data["v(inj)"], differential(data), vdd / 2, 0.0,
                                 KICK_TIME + KICK_WIDTH + EDGE_TIME)


def divider_runs(data, vdd, f_out):
    """The divide-by-8 output must follow the ILFD through the converter and selector."""
    start = data["time"][-1] - LOCK_WINDOW
    try:
        f_fb = measure.frequency(data["time"], data["v(fb_clk)"], vdd / 2, start=start - 3e-9)
    except ValueError as error:
        raise BenchError("divide-by-8 output does not run (%s)" % error)
    if abs(8 * f_fb / f_out - 1) > 0.01:
        raise BenchError("divide-by-8 output at %.4g Hz for an ILFD at %.4g Hz" % (f_fb, f_out))


# ------------------------------------------------------------------------------
# Ring frequency map
# ------------------------------------------------------------------------------

class RingMap:
    """Ring frequency against control voltage in every band, from one probe run."""

    def __init__(self, table, offsets, mid):
        self.table = table
        self.vctrl = mid + np.array(offsets)

    def setting(self, target):
        """Band and control voltage for a target ring frequency, nearest mid window."""
        best = None
        for band, row in enumerate(self.table):
            if not np.all(np.isfinite(row)) or not np.all(np.diff(row) > 0):
                continue
            if not row[0] <= target <= row[-1]:
                continue
            volts = float(np.interp(target, row, self.vctrl))
            distance = abs(volts - self.vctrl[len(self.vctrl) // 2])
            if best is None or distance < best[2]:
                best = (band, volts, distance)
        if best is None:
            raise BenchError("no band reaches %.4g Hz" % target)
        return best[0], best[1]

    def reach(self):
        """Lowest and highest rates the probed bands cover."""
        usable = [row for row in self.table
                  if np.all(np.isfinite(row)) and np.all(np.diff(row) > 0)]
        if not usable:
            raise BenchError("no band of the ring probe is usable")
        return min(row[0] for row in usable), max(row[-1] for row in usable)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def lock_job(name, code, band, vctrl, mid, kick=None):
    body = deck([code], [band], [vctrl], [mid], ring_on=True, ilfd_on=True, kick=kick)
    vectors = ["v(inj)", "v(ilfd_p)", "v(ilfd_n)", "v(fb_clk)", "i(vilfd)", "i(vconv)"]
    return job(name, body, LOCK_TSTOP, vectors, step=LOCK_STEP)


def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    vdd = values["vdd"]
    mid = vdd / 2

    # Trim staircase with the ring stopped, and the ring probe with the ILFD stopped
    # Code 0 is held for three extra dwells while the ILFD and its reference start.
    codes = [0] * STAIR_LEAD + list(range(CODES))
    stair = job("staircase", deck(codes, [0], [mid], [mid], False, True, STAIR_DWELL),
                len(codes) * STAIR_DWELL, ["v(ilfd_p)", "v(ilfd_n)"], step=STAIR_STEP)
    probe_steps = [(band, offset) for band in range(32) for offset in PROBE_OFFSETS]
    probe = job("ring_probe",
                deck([0], [band for band, _ in probe_steps],
                     [mid + offset for _, offset in probe_steps], [mid], True, False, PROBE_DWELL),
                len(probe_steps) * PROBE_DWELL, ["v(inj)"], step=PROBE_STEP)
    stair_data, probe_data = run_jobs([stair, probe], folder)

    trim_f = output_frequencies(stair_data, len(codes), STAIR_DWELL, STAIR_SETTLE)[STAIR_LEAD:]
    steps = np.diff(trim_f) / trim_f[:-1]
    if np.any(steps <= 0):
        raise BenchError("trim is not monotonic at code %d" % int(np.argmin(steps)))
    trim_code = int(np.argmin(np.abs(trim_f - TARGET_HZ)))
    f_free = trim_f[trim_code]

    ring_f = ring_frequencies(probe_data, len(probe_steps), vdd)
    rings = RingMap(ring_f.reshape(32, len(PROBE_OFFSETS)), PROBE_OFFSETS, mid)

    # ILFD tracking with the ring stopped, its own bias stepped about the calibration voltage
    track_volts = [mid, mid - TRACK_OFFSET, mid, mid + TRACK_OFFSET]
    track = job("tracking", deck([trim_code], [0], [mid], track_volts, False, True, TRACK_DWELL),
                4 * TRACK_DWELL, ["v(ilfd_p)", "v(ilfd_n)"], step=STAIR_STEP)

    # Lock at the centre, then both edges by bisection
    centre_band, centre_vctrl = rings.setting(2 * f_free)
    kick = (KICK_TIME, KICK_VOLTS, KICK_WIDTH)
    track_data, centre, kicked = run_jobs(
        [track, lock_job("lock_centre", trim_code, centre_band, centre_vctrl, mid),
         lock_job("kick", trim_code, centre_band, centre_vctrl, mid, kick)], folder)
    f_in, f_out, is_locked = lock_state(centre, vdd)
    if not is_locked:
        raise BenchError("ILFD not locked at its own centre (%.4g Hz in, %.4g Hz out)"
                         % (f_in, f_out))
    divider_runs(centre, vdd, f_out)
    start = centre["time"][-1] - LOCK_WINDOW
    ilfd_mw = measure.power_mw(centre["time"], centre["i(vilfd)"], vdd, start, centre["time"][-1])
    conv_mw = measure.power_mw(centre["time"], centre["i(vconv)"], vdd, start, centre["time"][-1])

    f_track = output_frequencies(track_data, 4, TRACK_DWELL, TRACK_DWELL / 2)[1:]

    try:
        pole_hz = tracking_pole(kicked, vdd)
    except ValueError as error:
        raise BenchError("tracking pole: %s" % error)

    edges = bisect_edges(folder, rings, trim_code, f_in, mid, vdd)
    drift_pct = drift_offset(folder, rings, trim_code, vdd, other_temperature(values["temp"]))

    # Tracking ratio against the ring band nearest the lock point
    ring_rows = rings.table[centre_band]
    ring_rate = (ring_rows[3] - ring_rows[1]) / ring_rows[2] / (2 * TRACK_OFFSET)
    ilfd_rate = (f_track[2] - f_track[0]) / f_track[1] / (2 * TRACK_OFFSET)

    low, high = edges
    centre_hz = (low + high) / 2
    figures = [("trim_f_lo_ghz", trim_f[0] / 1e9),
               ("trim_f_hi_ghz", trim_f[-1] / 1e9),
               ("trim_span", trim_f[-1] / trim_f[0]),
               ("trim_step_max_pct", 100 * steps.max()),
               ("trim_code", trim_code),
               ("free_running_ghz", f_free / 1e9),
               ("lock_lo_ghz", low / 1e9),
               ("lock_hi_ghz", high / 1e9),
               ("lock_range_pct", 100 * (high - low) / centre_hz),
               ("centre_shift_pct", 100 * (centre_hz / 2 / f_free - 1)),
               ("tracking_ratio", ilfd_rate / ring_rate),
               ("tracking_pole_mhz", pole_hz / 1e6),
               ("drift_band_reach", int(drift_pct is not None)),
               ("ilfd_power_mw", ilfd_mw),
               ("cml_power_mw", conv_mw)]
    if drift_pct is not None:
        figures += [("drift_offset_pct", drift_pct),
                    ("drift_in_lock", int(abs(drift_pct) < 50 * (high - low) / centre_hz))]
    for name, value in figures:
        print("%s = %.6g" % (name, value))


def bisect_edges(folder, rings, code, f_centre, mid, vdd):
    """Lowest and highest locked ring frequencies, both edges bisected side by side."""
    sides = {"lo": -1, "hi": +1}
    locked = {side: f_centre for side in sides}
    unlocked = {}

    # Bracket each edge with an unlocked point, stepping outwards as far as the
    # ring reaches. An edge beyond the ring's reach is reported at the farthest
    # locked point, which understates the range.
    lowest, highest = rings.reach()
    limits = {"lo": lowest * (1 + EDGE_RESOLUTION), "hi": highest * (1 - EDGE_RESOLUTION)}
    beyond = {}
    for far in EDGE_FAR:
        pending = [side for side in sides if side not in unlocked and side not in beyond]
        if not pending:
            break
        targets = {}
        for side in pending:
            aim = f_centre * (1 + sides[side] * far)
            targets[side] = max(aim, limits[side]) if side == "lo" else min(aim, limits[side])
        for side, (f_in, locked_now) in zip(pending, run_points(folder, rings, code, targets,
                                                                 mid, vdd, "far%02d" % (far * 100))):
            if locked_now:
                locked[side] = f_in
                if targets[side] == limits[side]:
                    beyond[side] = f_in
            else:
                unlocked[side] = f_in
    for side in beyond:
        print("ilfd bench: %s lock edge lies beyond the ring's reach, %.4g Hz is still locked"
              % (side, beyond[side]), file=sys.stderr)
        unlocked[side] = beyond[side]
    if len(unlocked) < 2:
        raise BenchError("no unlocked point within %d %% of the centre" % (EDGE_FAR[-1] * 100))

    # Halve each bracket until it is narrower than the resolution
    landing = {side: 1.0 for side in sides}
    for round_index in range(MAX_BISECTIONS):
        pending = [side for side in sides
                   if abs(locked[side] - unlocked[side]) / f_centre > EDGE_RESOLUTION]
        if not pending:
            break
        targets = {side: (locked[side] + unlocked[side]) / 2 / landing[side] for side in pending}
        for side, (f_in, locked_now) in zip(pending, run_points(folder, rings, code, targets,
                                                                 mid, vdd, "b%02d" % round_index)):
            # The probe map misses the loaded ring by a little, so a landing outside
            # the bracket only corrects the next aim.
            landing[side] = f_in / targets[side]
            inside = min(locked[side], unlocked[side]) < f_in < max(locked[side], unlocked[side])
            if not inside:
                continue
            if locked_now:
                locked[side] = f_in
            else:
                unlocked[side] = f_in
    if any(abs(locked[side] - unlocked[side]) / f_centre > EDGE_RESOLUTION for side in sides):
        raise BenchError("lock edges not resolved in %d bisections" % MAX_BISECTIONS)
    return ((locked["lo"] + unlocked["lo"]) / 2, (locked["hi"] + unlocked["hi"]) / 2)


# ------------------------------------------------------------------------------
# Temperature drift after calibration
# ------------------------------------------------------------------------------

def other_temperature(temp):
    return TEMP_HOT if temp < (TEMP_HOT + TEMP_COLD) / 2 else TEMP_COLD


def drift_offset(folder, rings, code, vdd, temp):
    """ILFD offset in percent at the other temperature extreme, codes kept.

    The band and trim code stay as calibrated here, and vctrl moves to hold the
    ring at 6.4 GHz, as the closed loop would. Both decks set their own .temp
    after the header. None when the kept band cannot reach 6.4 GHz there.
    """
    band, _ = rings.setting(2 * TARGET_HZ)
    heading = ".temp %g\n" % temp
    volts = np.arange(0.0, vdd + 1e-6, DRIFT_VCTRL_STEP)
    probe = job("drift_ring", heading + deck([code], [band], list(volts), [vdd / 2], True, False,
                                             PROBE_DWELL),
                len(volts) * PROBE_DWELL, ["v(inj)"], step=PROBE_STEP)
    probe_data, = run_jobs([probe], folder)
    ring_f = ring_frequencies(probe_data, len(volts), vdd)
    below = np.flatnonzero((ring_f[:-1] <= 2 * TARGET_HZ) & (ring_f[1:] > 2 * TARGET_HZ))
    if below.size == 0:
        print("ilfd bench: band %d spans %.4g to %.4g Hz at %g C, which misses %.4g Hz"
              % (band, np.nanmin(ring_f), np.nanmax(ring_f), temp, 2 * TARGET_HZ), file=sys.stderr)
        return None
    pair = slice(below[0], below[0] + 2)
    vctrl = float(np.interp(2 * TARGET_HZ, ring_f[pair], volts[pair]))

    free = job("drift_ilfd", heading + deck([code], [band], [vctrl], [vctrl], False, True),
               DRIFT_TSTOP, ["v(ilfd_p)", "v(ilfd_n)"], step=STAIR_STEP)
    free_data, = run_jobs([free], folder)
    f_free = measure.differential_frequency(free_data["time"], free_data["v(ilfd_p)"],
                                            free_data["v(ilfd_n)"], DRIFT_SETTLE)
    print("ilfd bench: at %g C the ring needs vctrl %.3f V in band %d" % (temp, vctrl, band),
          file=sys.stderr)
    return 100 * (f_free / TARGET_HZ - 1)


def run_points(folder, rings, code, targets, mid, vdd, tag):
    jobs = []
    for side, target in targets.items():
        band, vctrl = rings.setting(target)
        jobs.append(lock_job("lock_%s_%s" % (side, tag), code, band, vctrl, mid))
    results = []
    for data in run_jobs(jobs, folder):
        f_in, _, is_locked = lock_state(data, vdd)
        results.append((f_in, is_locked))
    return results


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SimulationError, ValueError) as error:
        print("ilfd bench failed: %s" % error, file=sys.stderr)
        sys.exit(1)
