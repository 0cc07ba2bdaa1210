# ==============================================================================
# logic.py : self-checking bench of the KABLOC logic around the model
# ==============================================================================

import argparse
import concurrent.futures
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import spice, svmodel  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORNERS = ("tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c")
SIMULATORS = ("verilator", "icarus")
BEAT_LIMIT_HZ = 23e6
COLD_LIMIT_NS = 10000.0
COLD_REF_HZ = 375e6
TRIM_BITS = (8, 9)

# The 9-bit cases run in Icarus alone: a second Verilator build costs about 17 CPU seconds,
# and both simulators traced the same cycles in every phase when both ran them.
WIDE_SIMULATORS = ("icarus",)


def corner_params(corner):
    return svmodel.read_params(ROOT / "tests" / "cases" / ("params_%s.txt" % corner))


# ------------------------------------------------------------------------------
# Derived parameter sets
# ------------------------------------------------------------------------------

def staircase_hz(params, code):
    points = int(params["ilfd_points"])
    codes = [params["ilfd_code_i%02d" % i] for i in range(points)]
    freqs = [params["ilfd_free_hz_i%02d" % i] for i in range(points)]
    i = 0
    while i < points - 2 and code > codes[i + 1]:
        i += 1
    fraction = (code - codes[i]) / (codes[i + 1] - codes[i])
    return freqs[i] * math.exp(fraction * math.log(freqs[i + 1] / freqs[i]))


def widened(params, bits):
    """The same staircase spread over 2**bits codes: each point's code scaled by 2**(bits - 8),
    so that even codes keep their 8-bit rates and odd codes fall halfway in ratio. The chain's
    lowest counting code scales with them, so an odd code just below it stays stalled."""
    moved = dict(params)
    for i in range(int(params["ilfd_points"])):
        moved["ilfd_code_i%02d" % i] = params["ilfd_code_i%02d" % i] * 2 ** (bits - 8)
    moved["ilfd_chain_code"] = params["ilfd_chain_code"] * 2 ** (bits - 8)
    return moved


def counted_codes(params, bits=8):
    """Trim codes whose free-running ILFD the chain counts with the ring stopped."""
    return range(int(params["ilfd_chain_code"]), 2 ** bits)


def ilfd_preset_hz(params, code):
    return staircase_hz(params, code) * math.exp(params["ilfd_track"]
                                                 * (params["preset_v"] - params["vdd"] / 2))


def placed(params, band, trim, f_ref):
    """Tables moved so that the right answer is band and trim exactly."""
    moved = dict(params)
    ring = 16 * f_ref / svmodel.ring_hz(params, band, params["preset_v"])
    for key in params:
        if key.startswith("ring_hz_b") or key == "ring_floor_hz":
            moved[key] = params[key] * ring
    ilfd = 8 * f_ref / ilfd_preset_hz(params, trim)
    for key in params:
        if key.startswith("ilfd_free_hz_i"):
            moved[key] = params[key] * ilfd
    return moved


def between(params, band, trim, f_ref):
    """Tables moved so that the target lies halfway, in ratio, between two bands and two trims."""
    moved = dict(params)
    preset = params["preset_v"]
    ring = 16 * f_ref / math.sqrt(svmodel.ring_hz(params, band, preset)
                                  * svmodel.ring_hz(params, band + 1, preset))
    for key in params:
        if key.startswith("ring_hz_b") or key == "ring_floor_hz":
            moved[key] = params[key] * ring
    ilfd = 8 * f_ref / math.sqrt(ilfd_preset_hz(params, trim) * ilfd_preset_hz(params, trim + 1))
    for key in params:
        if key.startswith("ilfd_free_hz_i"):
            moved[key] = params[key] * ilfd
    return moved


def trim_offset(params, band, trim):
    """ILFD at the preset over half the band's ring, minus 1 (the retrim's aim is zero)."""
    return ilfd_preset_hz(params, trim) / (svmodel.ring_hz(params, band, params["preset_v"]) / 2) - 1


def reach(params):
    """References the calibration can serve at this corner (Hz), None when the chain counts at
    no trim code. The trim reads only the codes that the chain counts."""
    codes = counted_codes(params)
    if not codes:
        return None
    preset = params["preset_v"]
    low = max(svmodel.ring_hz(params, 31, preset) / 16, ilfd_preset_hz(params, codes[0]) / 8)
    high = min(svmodel.ring_hz(params, 0, preset) / 16, ilfd_preset_hz(params, codes[-1]) / 8)
    return low, high


def narrow_range(params):
    """A 1.5 % locking range, so that a centre 1.15 half ranges off beats at 12 to 13 MHz."""
    moved = dict(params)
    moved["ilfd_range"] = 0.015
    return moved


def wide_range(params):
    """A 90 % locking range, so that the ILFD follows a ring that the loop cannot bring back."""
    moved = dict(params)
    moved["ilfd_range"] = 0.9
    return moved


def weak_pump(params):
    """Pump far weaker than the leakage, so vctrl runs away and cycles slip."""
    moved = dict(params)
    moved["pump_up_unit_a"] = 5e-9
    moved["pump_dn_unit_a"] = 5e-9
    moved["pump_leak_a"] = -0.5e-6
    return moved


# ------------------------------------------------------------------------------
# Temperature moved across a standby
# ------------------------------------------------------------------------------

# Kept band at the other temperature over its rate at the calibration's, equal vctrl, from the
# ilfd bench's drift and ring-rate runs (schematic) of the clean-clone sign-off run of commit
# a628c12 on 2026-12-22: calibration temperature, other temperature, ratio
RING_SWING = {"tt_0v70_25c":   (25.0, 125.0, 0.9343),
              "ss_0v665_125c": (125.0, -40.0, 1.1342),
              "ff_0v735_m40c": (-40.0, 125.0, 0.8709)}

# Free-running ILFD at 125 C over 25 C, code 79 and vctrl 0.490 V kept, from the same run at
# tt_0v70_25c (4.481 GHz against the model's 3.440 GHz), the only corner where it was read
ILFD_SWING = (25.0, 125.0, 1.302)

# Moves from the calibration temperature towards the other one (K)
KEPT_KELVIN = 20.0
# The typical set's move stops 10 K short of 125 C: the whole 100 K swing (0.9343) falls just
# outside band 10's window (0.9370 to 1.0877) in the parameter sets of commit ad5c2d0.
ILFD_KELVIN = {"tt_0v70_25c": 90.0, "ss_0v665_125c": 60.0, "ff_0v735_m40c": 60.0}

# Ring factors that leave the kept band short of 6.4 GHz. No move inside -40 to 125 C does so
# on the typical set, which takes the slow corner's whole swing instead. The model extends its
# table linearly above 0.50 V, where the transistor ring flattens, so at 125 C the fast set
# takes the measured top of its kept band 24 at vdd (6.368 GHz at 0.735 V, ring and bias at
# ff_0v735_m40c models and 125 C, netlists of commit ad5c2d0) over the model's rate there.
BEYOND = {"tt_0v70_25c":   RING_SWING["ss_0v665_125c"][2],
          "ss_0v665_125c": RING_SWING["ss_0v665_125c"][2]}
MEASURED_TOP = {"ff_0v735_m40c": (24, 6.368e9)}


def beyond(corner, params):
    """Ring factor that leaves the corner's kept band short of 6.4 GHz."""
    if corner in MEASURED_TOP:
        band, top_hz = MEASURED_TOP[corner]
        return top_hz / svmodel.ring_hz(params, band, params["vdd"])
    return BEYOND[corner]


def ring_scale(corner, kelvin):
    """Ring factor after a move of kelvin towards the other temperature, log-linear in T."""
    home, other, ratio = RING_SWING[corner]
    return ratio ** (kelvin / abs(other - home))


def ilfd_scale(corner, kelvin):
    """ILFD factor for the same move, at the coefficient measured at tt_0v70_25c."""
    home, other, _ = RING_SWING[corner]
    ratio = ILFD_SWING[2] ** (1.0 if other > home else -1.0)
    return ratio ** (kelvin / (ILFD_SWING[1] - ILFD_SWING[0]))


def window_reach(params, band, f_ring=6.4e9):
    """Ring factors over which the band still meets f_ring inside the 0.20 to 0.50 V window."""
    return (f_ring / svmodel.ring_hz(params, band, params["ring_vctrl_v2"]),
            f_ring / svmodel.ring_hz(params, band, params["ring_vctrl_v0"]))


def supply_reach(params, band, f_ring=6.4e9):
    """The same over the model's whole vctrl, 0 V to vdd."""
    return (f_ring / svmodel.ring_hz(params, band, params["vdd"]),
            f_ring / svmodel.ring_hz(params, band, 0.0))


def temperature_cases(corner, params):
    kelvin = ILFD_KELVIN[corner]
    moves = (("kept", ring_scale(corner, KEPT_KELVIN), ilfd_scale(corner, KEPT_KELVIN)),
             ("band", beyond(corner, params), 1.0),
             ("ilfd", ring_scale(corner, kelvin), ilfd_scale(corner, kelvin)))
    out = []
    for label, ring, ilfd in moves:
        args = ["standby_state=lock", "standby_delay=400", "ring_wake_factor=%.6f" % ring,
                "ilfd_wake_factor=%.6f" % ilfd, "stop_ns=70000"]
        if label == "kept":
            args += ["after_wake_ns=4000", "edges_after_wake"]
            check = lambda o, p=params, r=ring: check_temperature_kept(o, p, r)
        else:
            args += ["finish_rise=2", "after_lock_ns=2000"]
            check = lambda o, p=params, r=ring, l=label: check_recalibration(o, p, r, l)
        print("temperature %s %s ring %.4f ilfd %.4f" % (label, corner, ring, ilfd))
        out.append(("temp_%s_%s" % (label, corner), params, args, check))

    # The ILFD held locked, so that the lock detector alone must see the ring
    if corner == "tt_0v70_25c":
        held = wide_range(params)
        out.append(("temp_band_held_%s" % corner, held, out[1][2],
                    lambda o, p=held, r=beyond(corner, params): check_recalibration(o, p, r,
                                                                                   "held")))
    return out


# ------------------------------------------------------------------------------
# Checks on one run
# ------------------------------------------------------------------------------

def changes(out, name, value, start=svmodel.RESET_NS, stop=math.inf):
    return [t for t, values in svmodel.events_of(out, name)
            if values[0] == value and start <= t <= stop]


def first(out, name, value, start=svmodel.RESET_NS, stop=math.inf):
    times = changes(out, name, value, start, stop)
    return times[0] if times else None


def never_locks(out, start=svmodel.RESET_NS, stop=math.inf):
    problems = []
    if changes(out, "lock", 1, start, stop) or (svmodel.level_at(out, "lock", start) == 1):
        problems.append("lock rose between %.0f and %.0f ns" % (start, min(stop, out["end_ns"])))
    return problems


def no_false_lock(out):
    s = out["summary"]
    if s["false_lock_cycles"] > 0:
        return ["lock held with the ring off 16 times the reference or the ILFD slipping "
                "(%d cycles)" % s["false_lock_cycles"]]
    return []


def locks_within(out, start, limit_ns, what="lock"):
    t = first(out, "lock", 1, start)
    if t is None or t - start > limit_ns:
        return ["no %s within %.1f us of %.0f ns" % (what, limit_ns / 1000, start)]
    return []


def held_at_end(out):
    s = out["summary"]
    problems = []
    if s["lock"] != 1:
        problems.append("lock low at the end")
    if s["lol"] != 0 or s["cal_fault"] != 0:
        problems.append("lol %d, cal_fault %d at the end" % (s["lol"], s["cal_fault"]))
    return problems


def rises_within(out, name, start, limit_ns):
    if svmodel.level_at(out, name, start) == 1:
        return []
    t = first(out, name, 1, start)
    if t is None or t - start > limit_ns:
        return ["%s did not rise within %.2f us of %.0f ns" % (name, limit_ns / 1000, start)]
    return []


def band_search_after(out, start):
    return first(out, "div2_sel", 1, start) is not None


def check_cold(out, band=None, trim=None):
    problems = held_at_end(out) + no_false_lock(out)
    lock = first(out, "lock", 1)
    if lock is None or lock - svmodel.RESET_NS > COLD_LIMIT_NS:
        problems.append("no lock within %.0f us of reset release" % (COLD_LIMIT_NS / 1000))
    if changes(out, "lock", 0, (lock or 0) + 1):
        problems.append("lock fell after it rose")
    if changes(out, "cal_fault", 1) or changes(out, "lol", 1):
        problems.append("cal_fault or lol raised")
    s = out["summary"]
    if band is not None and s["band"] != band:
        problems.append("band %d, right answer %d" % (s["band"], band))
    if trim is not None and abs(s["trim"] - trim) > 1:
        problems.append("trim %d, right answer %d" % (s["trim"], trim))
    if abs(s["error_ps"]) > 10:
        problems.append("phase error %.1f ps at the end" % s["error_ps"])
    return problems


def best_trim(params, band, bits=8):
    """Trim that the chain counts whose free-running ILFD at the preset lies nearest half the
    band's ring there, None when the chain counts at no code."""
    codes = counted_codes(params, bits)
    if not codes:
        return None
    return min(codes, key=lambda code: abs(math.log1p(trim_offset(params, band, code))))


def check_cold_trim(out, params, bits=8):
    """Cold start, with the retrim within one code of the best for the band it chose."""
    problems = check_cold(out)
    s = out["summary"]
    best = best_trim(params, int(s["band"]), bits)
    if best is None:
        return problems + ["the chain counts at no trim code"]
    print("trim %s %s band %d trim %d best %d" % (out["name"], out["simulator"], s["band"],
                                                  s["trim"], best))
    if abs(s["trim"] - best) > 1:
        problems.append("trim %d, best for band %d is %d" % (s["trim"], s["band"], best))
    return problems


def check_between(out, params, band, trim):
    """Either neighbour of a target placed between codes is right, and the retrim follows the band.

    The band's count and the retrim's counts are each read to one count in 128 cycles, so the
    ILFD may end two counts (1.6 %) from half the ring, inside the 3.3 % offset budget.
    """
    problems = check_cold(out)
    s = out["summary"]
    if s["band"] not in (band, band + 1):
        return problems + ["band %d, right answers %d and %d" % (s["band"], band, band + 1)]
    offset = trim_offset(params, int(s["band"]), int(s["trim"]))
    print("retrim_offset_pct %s %s %.3f" % (out["name"], out["simulator"], 100 * offset))
    if abs(offset) > 2 / 128:
        problems.append("trim %d leaves the ILFD %.2f %% from half the ring of band %d"
                        % (s["trim"], 100 * offset, s["band"]))
    return problems


def check_fault(out):
    problems = never_locks(out) + no_false_lock(out)
    if first(out, "cal_fault", 1) is None:
        problems.append("cal_fault never rose")
    return problems


def ref_stop(out):
    stops = changes(out, "ref_stopped", 1, 0.0)
    resumes = changes(out, "ref_stopped", 0, 0.0)
    if not stops:
        raise spice.SimulationError("the reference was never stopped")
    return stops[0], (resumes[0] if resumes else None)


def check_stuck_reset(out):
    stop, resume = ref_stop(out)
    problems = never_locks(out, svmodel.RESET_NS, resume or math.inf) + no_false_lock(out)
    if first(out, "cal_fault", 1, svmodel.RESET_NS, resume or math.inf) is None:
        problems.append("cal_fault never rose with the reference stuck")
    if resume is not None:
        problems += locks_within(out, resume, 20000, "lock after the reference returned")
    return problems


def check_stuck_locked(out):
    stop, resume = ref_stop(out)
    problems = no_false_lock(out)
    fall = first(out, "lock", 0, stop)
    if fall is None or fall - stop > 500:
        problems.append("lock did not fall within 0.5 us of the lost reference")
    problems += rises_within(out, "lol", stop, 500)
    if svmodel.level_at(out, "pump_en", stop + 500) != 0:
        problems.append("pump still enabled 0.5 us after the lost reference")
    if svmodel.level_at(out, "preset", stop + 500) != 1:
        problems.append("preset not applied 0.5 us after the lost reference")
    if changes(out, "lock", 1, stop, resume or math.inf):
        problems.append("lock rose again with the reference stuck")
    if resume is not None:
        problems += locks_within(out, resume, 20000, "lock after the reference returned")
    return problems


def check_stuck_standby(out):
    stop, resume = ref_stop(out)
    wake = out["summary"]["wake_ns"]
    problems = no_false_lock(out) + never_locks(out, wake, resume or math.inf)
    lol = first(out, "lol", 1, stop)
    fault = first(out, "cal_fault", 1, stop)
    flagged = [t for t in (lol, fault) if t is not None]
    if not flagged or min(flagged) - wake > 2000:
        problems.append("neither lol nor cal_fault within 2 us of waking without a reference")
    if svmodel.level_at(out, "pump_en", wake + 2000) != 0:
        problems.append("pump enabled 2 us after waking without a reference")
    if resume is not None:
        problems += locks_within(out, resume, 20000, "lock after the reference returned")
    return problems


def check_standby_window(out):
    s = out["summary"]
    wake = s["wake_ns"]
    problems = no_false_lock(out)
    if wake < 0:
        return problems + ["the window was never reached, so standby was not requested"]
    if not band_search_after(out, wake):
        problems.append("no fresh calibration after the wake")
    problems += locks_within(out, wake, 20000, "lock after the wake")
    return problems + held_at_end(out)


def codes_at(out, t_ns):
    codes = None
    for t, values in svmodel.events_of(out, "codes"):
        if t <= t_ns:
            codes = (values[0], values[1])
    return codes


def check_relock(out, codes):
    s = out["summary"]
    wake = s["wake_ns"]
    problems = no_false_lock(out) + held_at_end(out)
    if wake < 0:
        return problems + ["no wake"]
    if band_search_after(out, wake):
        problems.append("calibrated again on a wake with valid codes")
    if (s["band"], s["trim"]) != codes:
        problems.append("codes moved from %s to %s" % (codes, (s["band"], s["trim"])))
    try:
        times, errors = svmodel.errors_after(out, wake)
        relock = svmodel.settle_time(times, errors, wake * 1e-9) * 1e6
        print("relock_us %s %s %.3f" % (out["name"], out["simulator"], relock))
        if relock > 0.4:
            problems.append("phase error under 10 ps only %.3f us after the wake" % relock)
    except spice.SimulationError as error:
        problems.append(str(error))
    return problems


def check_ilfd_push(out):
    s = out["summary"]
    wake = s["wake_ns"]
    problems = no_false_lock(out)
    if wake < 0:
        return problems + ["no wake"]
    problems += rises_within(out, "lol", wake, 6000)
    lol = first(out, "lol", 1, wake)
    if lol is not None and first(out, "lock", 1, wake, lol) is not None:
        problems.append("lock claimed before lol with the ILFD out of range")
    if not band_search_after(out, wake):
        problems.append("no recalibration after the ILFD was lost")
    return problems


def check_slipping(out):
    pushed = [t for t, _ in svmodel.events_of(out, "ilfd_pushed")]
    problems = no_false_lock(out)
    if not pushed:
        return problems + ["the ILFD was never pushed"]
    recalibrated = first(out, "div2_sel", 1, pushed[0])
    if first(out, "lock", 1, pushed[0], recalibrated or math.inf) is not None:
        problems.append("lock claimed with the ILFD slipping")
    if recalibrated is None:
        problems.append("no recalibration after the slip")

    # The case only tests the check when the beat is slow enough to fool one window
    beats = [abs(values[0]) for t, values in svmodel.events_of(out, "beat_hz")
             if pushed[0] <= t <= (recalibrated or math.inf)]
    if not beats:
        return problems + ["no beat measured after the push"]
    print("beat_hz %s %.4g to %.4g" % (out["simulator"], min(beats), max(beats)))
    if max(beats) >= BEAT_LIMIT_HZ:
        problems.append("beat %.3g Hz, not under %.3g Hz" % (max(beats), BEAT_LIMIT_HZ))
    return problems


def kept_codes(out):
    s = out["summary"]
    return codes_at(out, s["standby_rise_ns"]) if s["standby_rise_ns"] >= 0 else None


def ilfd_lost_after(out, start, stop=math.inf):
    return any(start <= t <= stop for t, _ in svmodel.events_of(out, "beat_hz"))


def inside_window(params, codes, ring):
    low, high = window_reach(params, int(codes[0]))
    return low <= ring <= high, "band %d reaches ring factors %.4f to %.4f" % (codes[0], low, high)


def check_temperature_kept(out, params, ring):
    """Relock with the kept codes, within the relock row, with no flag raised."""
    codes = kept_codes(out)
    if codes is None:
        return ["no standby"]
    inside, reach_text = inside_window(params, codes, ring)
    print("window %s %s %s" % (out["name"], out["simulator"], reach_text))
    problems = []
    if not inside:
        problems.append("ring factor %.4f outside the window, so the case tests nothing; %s"
                        % (ring, reach_text))
    problems += check_relock(out, codes)
    wake = out["summary"]["wake_ns"]
    if first(out, "lol", 1, wake) is not None or first(out, "cal_fault", 1, wake) is not None:
        problems.append("lol or cal_fault raised after the wake")
    if ilfd_lost_after(out, wake):
        problems.append("the ILFD slipped after the wake")
    return problems


def check_recalibration(out, params, ring, label):
    """Wake that must not lock on its kept codes: the flag, a new calibration, then its end.

    label is "band" (the kept band cannot reach 6.4 GHz), "held" (the same with the ILFD
    locked throughout) or "ilfd" (the ILFD leaves its range while the band still reaches).
    """
    s = out["summary"]
    wake = s["wake_ns"]
    codes = kept_codes(out)
    if codes is None or wake < 0:
        return ["no standby or no wake"]
    inside, reach_text = inside_window(params, codes, ring)
    print("window %s %s %s" % (out["name"], out["simulator"], reach_text))
    problems = no_false_lock(out)
    search = first(out, "div2_sel", 1, wake)
    lol = first(out, "lol", 1, wake)
    low, high = supply_reach(params, int(codes[0]))
    slipped = ilfd_lost_after(out, wake, search or math.inf)
    print("ilfd_slipped %s %s %d" % (out["name"], out["simulator"], int(slipped)))
    if label != "ilfd" and low <= ring <= high:
        problems.append("ring factor %.4f inside the %.4f to %.4f that band %d reaches from 0 V "
                        "to vdd, so the case tests nothing" % (ring, low, high, codes[0]))
    if label == "ilfd" and not inside:
        problems.append("ring factor %.4f outside the window, so the ILFD alone is not tested; %s"
                        % (ring, reach_text))
    if label == "ilfd" and not slipped:
        problems.append("the ILFD never slipped after the wake, so the case tests nothing")
    if label == "held" and slipped:
        problems.append("the ILFD slipped, so the lock detector alone is not tested")
    if lol is None:
        problems.append("lol never rose after the wake")
    if search is None:
        return problems + ["no calibration after the wake"]
    if first(out, "lock", 1, wake, search) is not None:
        problems.append("lock claimed on the kept codes")
    print("recalibration %s %s lol %.0f ns, band search %.0f ns after the wake"
          % (out["name"], out["simulator"], (lol or math.nan) - wake, search - wake))

    # A calibration that finds no code must say so and never lock
    if first(out, "cal_fault", 1, search) is not None:
        return problems + never_locks(out, search)
    problems += held_at_end(out) + locks_within(out, search, 15000, "lock after recalibration")
    relock = first(out, "lock", 1, search)
    if relock is not None and changes(out, "lock", 0, relock + 1):
        problems.append("lock fell after the recalibration's lock")
    if label == "ilfd":
        if s["trim"] == codes[1]:
            problems.append("trim %d kept although the ILFD left its range" % s["trim"])
    elif s["band"] == codes[0]:
        problems.append("band %d kept although it cannot reach 6.4 GHz" % s["band"])
    if s["ilfd_locked"] != 1 or abs(s["error_ps"]) > 10:
        problems.append("ILFD locked %d, phase error %.1f ps at the end"
                        % (s["ilfd_locked"], s["error_ps"]))
    print("codes %s %s kept %d/%d, new %d/%d" % (out["name"], out["simulator"], codes[0],
                                                  codes[1], s["band"], s["trim"]))
    return problems


# ------------------------------------------------------------------------------
# Moves while locked
# ------------------------------------------------------------------------------

# ILFD held this many half ranges from half the ring, just past a lock edge
HELD_PUSH = 1.000005
# The check misses once its total has moved two counts, and one count more may be needed
# to step over the check path's synchroniser uncertainty
SLIP_COUNTS = 3
# Kept band short of the target at the rail, in lock and on wake
RING_SHORT = 0.005
WAKE_SHORTS = (0.0042, 0.0086)
# Static offsets set in turn over OFFSET_LOCK_NS of lock, a quarter of it each
OFFSET_PS = 18.0
NEAR_OFFSET_PS = 1.0
OFFSET_LOCK_NS = 200000.0
OFFSET_DWELL_NS = OFFSET_LOCK_NS / 4
SLIP_LIMIT_NS = 2000.0
MOVE_REF_HZ = 400e6


def lol_limit_ns(beat_hz, f_ref):
    """Time within which the check must see an ILFD beat at the ILFD output: SLIP_COUNTS
    counts of feedback at beat_hz / 8, the window in progress and the one that reads it."""
    return (SLIP_COUNTS * 8 / beat_hz + 2 * 128 / f_ref) * 1e9


def moved_at(out):
    moves = svmodel.events_of(out, "moved_in_lock")
    if len(moves) != 1:
        raise spice.SimulationError("%s: %d moves in lock, one wanted" % (out["name"], len(moves)))
    return moves[0][0]


def loss_after_move(out, move, limit_ns):
    """lol within limit_ns of the move, lock down with it and up again only after a band search."""
    problems = []
    early = first(out, "lol", 1)
    if early is not None and early < move:
        problems.append("lol rose before the move")
    lol = first(out, "lol", 1, move)
    if lol is None:
        return problems + ["lol never rose after the move"], None
    print("lol_after_move %s %s %.3f us (limit %.3f us)" % (out["name"], out["simulator"],
                                                            (lol - move) / 1000, limit_ns / 1000))
    if lol - move > limit_ns:
        problems.append("lol %.3f us after the move, limit %.3f us" % ((lol - move) / 1000,
                                                                      limit_ns / 1000))
    fall = first(out, "lock", 0, move)
    if fall is None or fall > lol:
        problems.append("lock still high when lol rose")
    search = first(out, "div2_sel", 1, lol)
    if first(out, "lock", 1, lol, search or math.inf) is not None:
        problems.append("lock rose again before a new calibration")
    allowed = (lol - move) * 1e-9 * MOVE_REF_HZ + 16
    if out["summary"]["false_lock_cycles"] > allowed:
        problems.append("lock held %d cycles with the ring off its rate or the ILFD unlocked, "
                        "%d until lol" % (out["summary"]["false_lock_cycles"], allowed))
    return problems, lol


def check_slow_beat(out):
    move = moved_at(out)
    lol = first(out, "lol", 1, move) or math.inf
    beats = [abs(values[0]) for t, values in svmodel.events_of(out, "beat_hz")
             if move <= t <= lol]
    if not beats:
        return ["no beat measured between the move and lol"]
    slowest, fastest = min(beats), max(beats)
    print("beat_hz %s %s %.4g to %.4g, f_ref/43 %.4g" % (out["name"], out["simulator"], slowest,
                                                         fastest, MOVE_REF_HZ / 43))
    problems = []
    if fastest > MOVE_REF_HZ / 43 / 4:
        problems.append("beat %.3g Hz, not well under f_ref/43" % fastest)
    more, lol = loss_after_move(out, move, lol_limit_ns(slowest, MOVE_REF_HZ))
    problems += more
    if lol is not None:
        problems += held_at_end(out)
        if out["summary"]["ilfd_locked"] != 1:
            problems.append("ILFD unlocked at the end")
    return problems


def check_slip_in_lock(out):
    move = moved_at(out)
    kept = codes_at(out, move)
    if kept is None:
        return ["no codes before the move"]
    problems, lol = loss_after_move(out, move, SLIP_LIMIT_NS)
    if lol is None:
        return problems
    s = out["summary"]
    if first(out, "cal_fault", 1, lol) is not None:
        return problems + never_locks(out, lol)
    problems += held_at_end(out)
    if s["band"] == kept[0]:
        problems.append("band %d kept although it cannot reach its target" % s["band"])
    return problems


def check_offset_lock(out):
    problems = no_false_lock(out)
    lock = first(out, "lock", 1)
    sets = svmodel.events_of(out, "offset_set")
    reads = svmodel.events_of(out, "offset_ps")
    if lock is None or len(sets) != 4 or len(reads) != 4:
        return problems + ["no lock, or not four offsets set and read"]
    if changes(out, "lock", 0, lock + 1) or first(out, "lol", 1) is not None:
        problems.append("lock fell or lol rose in ordinary lock")
    if reads[-1][0] - sets[0][0] < OFFSET_LOCK_NS - 1:
        problems.append("only %.1f us of lock with the offsets set" % ((reads[-1][0] - sets[0][0])
                                                                      / 1000))
    for _, (target, measured) in reads:
        print("static_offset %s %s set %.1f ps, read %.3f ps" % (out["name"], out["simulator"],
                                                               target, measured))
        if abs(measured - target) > 0.5:
            problems.append("static offset %.3f ps, %.1f ps set" % (measured, target))
    return problems + held_at_end(out)


def check_wake_short(out, params):
    factors = svmodel.events_of(out, "ring_wake_factor")
    if len(factors) != 1:
        return ["the ring factor was not set once in standby"]
    return check_recalibration(out, params, factors[0][1][0], "band")


def check_never_locks(out):
    return never_locks(out) + no_false_lock(out)


# ------------------------------------------------------------------------------
# Counts driven into the lock windows
# ------------------------------------------------------------------------------

def check_counts(out, locks, loses):
    """Lock and lol against exact counts driven from the first lock window on."""
    drive = first(out, "count_drive", 1, 0.0)
    if drive is None:
        return ["the count driver never started"]
    lock = first(out, "lock", 1, drive)
    lol = first(out, "lol", 1, drive)
    print("counts %s %s lock %s, lol %s" % (
        out["name"], out["simulator"],
        "%.3f us after the first window" % ((lock - drive) / 1000) if lock else "never",
        "%.3f us after the first window" % ((lol - drive) / 1000) if lol else "never"))
    problems = []
    if locks and lock is None:
        problems.append("lock never rose")
    if not locks and lock is not None and (lol is None or lock < lol):
        problems.append("lock rose %.3f us after the first window" % ((lock - drive) / 1000))
    if loses and lol is None:
        problems.append("lol never rose")
    if not loses and lol is not None:
        problems.append("lol rose %.3f us after the first window" % ((lol - drive) / 1000))
    if loses and lol is not None and svmodel.level_at(out, "lock", lol) == 1:
        problems.append("lock still high when lol rose")
    return problems


def check_counted_beat(out, every):
    """A check path that loses one count every few windows in lock: lol within t_lol."""
    lock = first(out, "lock", 1)
    if lock is None:
        return ["lock never rose"]
    beat = MOVE_REF_HZ / (16 * every)
    limit_ns = lol_limit_ns(beat, MOVE_REF_HZ)
    lol = first(out, "lol", 1, lock)
    if lol is None:
        return ["lol never rose with the ILFD beating at %.4g Hz" % beat]
    print("lol_after_beat %s %s beat %.4f MHz, lol %.3f us after lock, t_lol %.3f us"
          % (out["name"], out["simulator"], beat / 1e6, (lol - lock) / 1000, limit_ns / 1000))
    problems = []
    if lol - lock > limit_ns:
        problems.append("lol %.3f us after lock, t_lol %.3f us" % ((lol - lock) / 1000,
                                                                  limit_ns / 1000))
    if first(out, "lock", 0, lock + 1, lol - 1) is not None:
        problems.append("lock fell before lol")
    return problems


def check_loss_at_standby(out, constants):
    """Standby met in the cycle after a loss: lol set and the codes invalid before it is taken."""
    asked = first(out, "standby_on_loss", 1, 0.0)
    if asked is None:
        return ["standby was never raised at a loss"]
    states = [(t, constants["states"].get(int(values[0])))
              for t, values in svmodel.events_of(out, "state") if t >= asked]
    names = [name for _, name in states]
    if "LOSS" not in names or names[names.index("LOSS") + 1:][:1] != ["PUMP_OFF"]:
        return ["standby did not meet the loss state (states %s)" % ", ".join(names[:4])]
    hold = first(out, "hold", 1, asked)
    if hold is None:
        return ["hold never rose, so standby was not taken"]
    problems = []
    if svmodel.level_at(out, "lol", hold) != 1:
        problems.append("lol low when hold rose")
    if svmodel.level_at(out, "codes_valid", hold) != 0:
        problems.append("codes still valid when hold rose")
    wake = out["summary"]["wake_ns"]
    if wake < 0:
        return problems + ["no wake"]
    if not band_search_after(out, wake):
        problems.append("no fresh calibration after the wake")
    return problems + locks_within(out, wake, 20000, "lock after the wake") + held_at_end(out)


# Characters are windows from the first lock window ('+' and '-' one count, 'P' and 'M' two).
# Lock rises at the end of the fourth window, so patterns of four characters or fewer act
# before lock and later ones in lock. The lock detector's window and total and the check's
# total are each bounded at one count.
COUNT_CASES = (
    ("count_total_at_before", "fb_windows=+000", True, False),
    ("count_total_past_before", "fb_windows=++", False, True),
    ("count_window_past_before", "fb_windows=-P00", False, True),
    ("count_total_at_locked", "fb_windows=0000+", True, False),
    ("count_total_past_locked", "fb_windows=0000++", True, True),
    ("count_check_at_before", "chk_windows=+000", True, False),
    ("count_check_past_before", "chk_windows=++", False, True),
    ("count_check_at_locked", "chk_windows=0000-", True, False),
    ("count_check_past_locked", "chk_windows=0000--", True, True),
)

# One check count lost every 86 windows, a beat of 0.29 MHz at the ILFD's output at 400 MHz
COUNTED_BEAT_WINDOWS = 86


def count_cases(params, constants):
    out = []
    for name, pattern, locks, loses in COUNT_CASES:
        out.append((name, params, ["ref_mhz=400", pattern, "stop_ns=9000", "after_lock_ns=1500"],
                    lambda o, l=locks, e=loses: check_counts(o, l, e)))
    out.append(("count_slow_beat", params,
                ["ref_mhz=400", "chk_slip_every=%d" % COUNTED_BEAT_WINDOWS, "stop_ns=70000"],
                lambda o: check_counted_beat(o, COUNTED_BEAT_WINDOWS)))
    out.append(("loss_at_standby", params,
                ["ref_mhz=400", "fb_windows=0000++", "standby_on_loss", "standby_ns=2000",
                 "after_wake_ns=10000", "stop_ns=40000"],
                lambda o: check_loss_at_standby(o, constants)))
    return out


# ------------------------------------------------------------------------------
# Cold start by count, from the state trace
# ------------------------------------------------------------------------------

def traced_count(out, constants):
    """Cycles of each phase of a cold start, checked against the count of its own windows."""
    f_ref = float(next(a for a in out["plusargs"] if a.startswith("ref_mhz=")).split("=")[1]) * 1e6
    phases = svmodel.traced_cold_start(out, f_ref, constants)
    problems = []
    for phase, (cycles, windows) in phases.items():
        counted = svmodel.phase_cycles(phase, windows, constants)
        if counted != cycles:
            problems.append("%s takes %d cycles in the trace and %d by the count of its windows"
                            % (phase, cycles, counted))
    total = sum(cycles for cycles, _ in phases.values())
    print("coldstart_phases %s %s %d bits %s, total %d cycles, %.3f us at %.0f MHz"
          % (out["name"], out["simulator"], out["bits"],
             ", ".join("%s %d" % (phase, phases[phase][0]) for phase in svmodel.PHASES), total,
             total / COLD_REF_HZ * 1e6, COLD_REF_HZ / 1e6))
    return total, problems


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

SWEEP = ((0, 255), (5, 200), (10, 140), (16, 90), (21, 40), (26, 10), (31, 0))
BETWEEN = ((8, 170), (23, 30))
PHASES_NS = (0.0, 0.8, 1.7)


def cases(constants):
    """(name, params, plusargs, check, trim bits) for every case."""
    table = {corner: corner_params(corner) for corner in CORNERS}
    reaches = {corner: reach(params) for corner, params in table.items()}
    for corner, found in reaches.items():
        if found is None:
            print("reach %s none, the chain counts at no trim code" % corner)
        else:
            print("reach %s %.1f to %.1f MHz from trim %d" % (corner, found[0] / 1e6,
                                                              found[1] / 1e6,
                                                              table[corner]["ilfd_chain_code"]))
    served = [found for found in reaches.values() if found is not None]
    if not served:
        raise spice.SimulationError("the chain counts at no trim code on any set")
    below = 0.9 * min(low for low, _ in served)
    above = 1.1 * max(high for _, high in served)

    tt = table["tt_0v70_25c"]
    out = []
    for corner, params in table.items():
        for mhz in (375, 400, 425):
            out.append(("cold_%s_%d" % (corner, mhz), params,
                        ["ref_mhz=%d" % mhz, "stop_ns=20000", "after_lock_ns=2000"],
                        lambda o, p=params: check_cold_trim(o, p)))
    for band, trim in SWEEP:
        out.append(("codes_b%02d_t%03d" % (band, trim), placed(tt, band, trim, 400e6),
                    ["ref_mhz=400", "stop_ns=20000", "after_lock_ns=1000"],
                    lambda o, b=band, t=trim: check_cold(o, b, t)))
    for band, trim in BETWEEN:
        params = between(tt, band, trim, 400e6)
        for delay in PHASES_NS:
            out.append(("between_b%02d_t%03d_d%02d" % (band, trim, round(10 * delay)), params,
                        ["ref_mhz=400", "ref_delay_ns=%g" % delay, "stop_ns=20000",
                         "after_lock_ns=1000"],
                        lambda o, p=params, b=band, t=trim: check_between(o, p, b, t)))
    # The sequencer leaves a calibration fault only by standby, a lost reference or reset, none
    # of which these cases bring after it, so each ends 2 us after cal_fault rises
    for corner, params in table.items():
        for label, f in (("low", below), ("high", above)):
            out.append(("range_%s_%s" % (label, corner), params,
                        ["ref_mhz=%.3f" % (f / 1e6), "stop_ns=25000", "after_fault_ns=2000"],
                        check_fault))
    out.append(("ref_absent", tt, ["ref_stop_state=reset", "ref_stop_level=0", "stop_ns=10000"],
                check_fault))
    # Each stuck case ends 2 us after the lock that follows the reference's return
    for level in (0, 1):
        name = "high" if level else "low"
        out.append(("stuck_%s_reset" % name, tt,
                    ["ref_stop_state=reset", "ref_stop_level=%d" % level, "ref_resume_ns=10000",
                     "stop_ns=32000", "after_lock_ns=2000"], check_stuck_reset))
        out.append(("stuck_%s_locked" % name, tt,
                    ["ref_stop_state=lock", "ref_stop_level=%d" % level, "ref_resume_ns=5000",
                     "stop_ns=32000", "finish_rise=2", "after_lock_ns=2000"], check_stuck_locked))
        out.append(("stuck_%s_standby" % name, tt,
                    ["standby_state=lock", "standby_delay=200", "ref_stop_state=standby",
                     "ref_stop_level=%d" % level, "ref_resume_ns=24000", "stop_ns=60000",
                     "finish_rise=2", "after_lock_ns=2000"],
                    check_stuck_standby))
    # The retrim is skipped when the band counts exactly 128, so its window
    # is reached only with the ring placed between two bands.
    off_band = between(tt, 8, 170, 400e6)
    for window in ("trim", "band", "retrim", "check"):
        out.append(("standby_%s" % window, off_band if window == "retrim" else tt,
                    ["standby_state=%s" % window, "standby_delay=40", "stop_ns=50000",
                     "after_wake_ns=15000"], check_standby_window))
    out.append(("relock", tt, ["standby_state=lock", "standby_delay=400", "stop_ns=60000",
                               "after_wake_ns=4000", "edges_after_wake"], None))
    out.append(("ilfd_pushed_on_wake", tt,
                ["standby_state=lock", "standby_delay=200", "ilfd_wake_factor=1.35",
                 "stop_ns=70000", "after_wake_ns=15000"], check_ilfd_push))
    out.append(("ilfd_slipping", narrow_range(tt),
                 ["ref_mhz=400", "stop_ns=30000", "ilfd_push_on_close=1.15"], check_slipping))
    out.append(("cycle_slips", weak_pump(tt), ["ref_mhz=400", "stop_ns=30000"], check_never_locks))
    for corner, params in table.items():
        out += temperature_cases(corner, params)
    for corner, params in table.items():
        for label, push in (("low", -HELD_PUSH), ("high", HELD_PUSH)):
            out.append(("slow_beat_%s_%s" % (label, corner), params,
                        ["ref_mhz=400", "stop_ns=60000", "finish_rise=2", "after_lock_ns=2000",
                         "ilfd_push_in_lock=%.6f" % push],
                        check_slow_beat))
        # The ILFD follows the ring over a wide range, so that the lock detector alone sees it
        out.append(("slip_in_lock_%s" % corner, wide_range(params),
                    ["ref_mhz=400", "stop_ns=40000", "finish_rise=2", "after_lock_ns=2000",
                     "after_fault_ns=2000",
                     "ring_short_in_lock=%g" % RING_SHORT],
                    check_slip_in_lock))
        out.append(("offset_lock_%s" % corner, params,
                    ["ref_mhz=400", "stop_ns=%g" % (20000 + 4 * OFFSET_DWELL_NS),
                     "static_offset_ps=%g" % OFFSET_PS, "near_offset_ps=%g" % NEAR_OFFSET_PS,
                     "offset_dwell_ns=%g" % OFFSET_DWELL_NS], check_offset_lock))
        for short in WAKE_SHORTS:
            out.append(("wake_short_%03d_%s" % (round(1e4 * short), corner), params,
                        ["ref_mhz=400", "standby_state=lock", "standby_delay=400",
                         "ring_wake_short=%g" % short, "stop_ns=70000", "finish_rise=2",
                         "after_fault_ns=2000",
                         "after_lock_ns=2000"],
                        lambda o, p=params: check_wake_short(o, p)))
    out += count_cases(tt, constants)
    out = [case + (8,) for case in out]

    # The 9-bit trim of the ILFD plan, on each set's own staircase spread over 512 codes
    for corner, params in table.items():
        wide = widened(params, 9)
        out.append(("cold9_%s_375" % corner, wide,
                    ["ref_mhz=375", "stop_ns=20000", "after_lock_ns=2000"],
                    lambda o, p=wide: check_cold_trim(o, p, 9), 9))
    return out


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

def run_case(command, simulator, case, folder):
    name, params, plusargs, check, bits = case
    where = folder / ("%s_%d" % (simulator, bits) if bits != 8 else simulator)
    params_file = where / ("%s.params" % name)
    svmodel.write_params(params, params_file, trim_bits=bits)
    args = ["params=%s" % params_file, "rst_ns=%g" % svmodel.RESET_NS] + plusargs
    if not any(a.startswith("ref_mhz=") for a in args):
        args.append("ref_mhz=400")
    out = svmodel.simulate(command, args, where, name, timeout=300)
    out["simulator"] = simulator
    out["name"] = name
    out["bits"] = bits
    out["plusargs"] = args
    return out


def sweep(folder, points, rtl=None):
    """Wakes after moves of the temperature (CORNER:K,K,...), Icarus only, outside CI."""
    command = svmodel.build(folder / "icarus", "icarus", rtl)
    jobs = []
    for point in points:
        corner, _, kelvins = point.partition(":")
        if corner not in CORNERS or not kelvins:
            raise spice.SimulationError("sweep point %r is not CORNER:K,K,..." % point)
        params = corner_params(corner)
        for kelvin in (float(k) for k in kelvins.split(",")):
            ring, ilfd = ring_scale(corner, kelvin), ilfd_scale(corner, kelvin)
            args = ["standby_state=lock", "standby_delay=400", "ring_wake_factor=%.6f" % ring,
                    "ilfd_wake_factor=%.6f" % ilfd, "stop_ns=70000", "after_wake_ns=4000",
                    "edges_after_wake"]
            jobs.append((corner, kelvin, ring, ilfd,
                         ("sweep_%s_%+g" % (corner, kelvin), params, args, None, 8)))
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        results = list(pool.map(lambda job: run_case(command, "icarus", job[4], folder), jobs))
    for (corner, kelvin, ring, ilfd, _), out in zip(jobs, results):
        wake = out["summary"]["wake_ns"]
        if band_search_after(out, wake):
            outcome = "calibrated again"
        else:
            try:
                times, errors = svmodel.errors_after(out, wake)
                outcome = "kept codes, relock %.3f us" % (svmodel.settle_time(
                    times, errors, wake * 1e-9) * 1e6)
            except spice.SimulationError as error:
                outcome = "kept codes, %s" % error
        print("sweep %s %+g K ring %.4f ilfd %.4f: %s" % (corner, kelvin, ring, ilfd, outcome))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--rtl", nargs="*", default=None)
    parser.add_argument("--only", nargs="*", default=None)
    parser.add_argument("--sweep", nargs="*", default=None)
    options = parser.parse_args()
    if not options.dir:
        raise spice.SimulationError("no $SIGNOFF_DIR and no --dir")
    folder = pathlib.Path(options.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if options.sweep:
        sweep(folder, options.sweep, options.rtl)
        return

    # Slowest cold start that the RTL allows, with every window at its full length
    rtl_dir = pathlib.Path(options.rtl[0]).parent if options.rtl else None
    constants = svmodel.rtl_constants(rtl_dir)
    for bits in TRIM_BITS:
        parts = svmodel.cold_start_cycles(constants, bits)
        print("coldstart_bound %d bits %d cycles, %.3f us at %.0f MHz (%s)"
              % (bits, parts["total"], parts["total"] / COLD_REF_HZ * 1e6, COLD_REF_HZ / 1e6,
                 ", ".join("%s %d" % item for item in parts.items() if item[0] != "total")))
        if parts["total"] / COLD_REF_HZ * 1e9 > COLD_LIMIT_NS:
            raise spice.SimulationError("cold start bound %.3f us at %d bits, over the %.0f us "
                                        "row" % (parts["total"] / COLD_REF_HZ * 1e6, bits,
                                                 COLD_LIMIT_NS / 1000))

    selected = [c for c in cases(constants) if options.only is None or c[0] in options.only]
    simulators = lambda bits: SIMULATORS if bits == 8 else WIDE_SIMULATORS
    commands = {(sim, bits): svmodel.build(folder / ("%s_%d" % (sim, bits) if bits != 8 else sim),
                                           sim, options.rtl, trim_bits=bits)
                for bits in sorted({case[4] for case in selected}) for sim in simulators(bits)}

    # Relock checks that the codes of its own cold start are kept
    jobs = [(sim, case) for case in selected for sim in simulators(case[4])]
    with concurrent.futures.ThreadPoolExecutor(max_workers=spice.workers()) as pool:
        futures = [pool.submit(run_case, commands[(sim, case[4])], sim, case, folder)
                   for sim, case in jobs]
        results = [future.result() for future in futures]

    failed = set()
    slowest = {}
    for (sim, case), out in zip(jobs, results):
        name, _, _, check, bits = case

        # A check that finds its stimulus missing, such as a move in lock after a cold
        # start that never locked, fails its case and leaves the others to be judged.
        try:
            if check is None:
                problems = check_relock(out, codes_at(out, first(out, "lock", 1) or 0.0))
            else:
                problems = check(out)
        except spice.SimulationError as error:
            problems = [str(error)]
        if name.startswith("cold"):
            try:
                total, more = traced_count(out, constants)
                slowest[bits] = max(slowest.get(bits, 0), total)
            except spice.SimulationError as error:
                more = [str(error)]
            problems += more
        for monitor in out["monitors"]:
            print("monitor %s %s %.3f ns %s %s" % (name, sim, monitor[0], monitor[1], monitor[2]))
        if problems:
            failed.add(name)
            print("FAIL %s (%s): %s" % (name, sim, "; ".join(problems)))
        else:
            print("PASS %s (%s)" % (name, sim))

    for bits, total in sorted(slowest.items()):
        print("coldstart_slowest %d bits %d cycles, %.3f us at %.0f MHz"
              % (bits, total, total / COLD_REF_HZ * 1e6, COLD_REF_HZ / 1e6))
    figures = [("failures", len(failed)), ("cases", len(selected))]
    if 9 in slowest:
        figures.append(("coldstart_count_us", slowest[9] / COLD_REF_HZ * 1e6))
    elif options.only is None:
        raise spice.SimulationError("no 9-bit cold start was traced")
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "logic")
