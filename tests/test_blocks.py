# ==============================================================================
# test_blocks.py : known-answer tests of the block measurements
# ==============================================================================

import numpy as np
import pytest

from kabloc import blocks, spice

NS = 1e-9


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def chirp_edges(f_start, rate, stop):
    """Rising edges of a drive whose frequency moves by rate (Hz/s) from f_start."""
    time = np.linspace(0, stop, 400001)
    phase = f_start * time + rate * time ** 2 / 2
    return np.interp(np.arange(1, int(phase[-1])), phase, time)


def slipping_output(drive, t_loss, f_free, ratio=2):
    """Output locked at drive over ratio until t_loss, free-running at f_free after."""
    counted = np.arange(drive.size) / ratio
    locked = np.interp(np.arange(0, counted[-1]), counted, drive)
    locked = locked[locked < t_loss]
    after = locked[-1] + np.arange(1, int((drive[-1] - locked[-1]) * f_free)) / f_free
    return np.concatenate([locked, after])


# ------------------------------------------------------------------------------
# window_frequencies
# ------------------------------------------------------------------------------

def test_window_frequencies_known_rates():
    edges = np.concatenate([np.arange(0, 2 * NS, 1 / 5e9), 2 * NS + np.arange(0, 2 * NS, 1 / 8e9)])
    found = blocks.window_frequencies(edges, [(0.1 * NS, 1.9 * NS), (2.3 * NS, 3.9 * NS)], 5)
    assert found == pytest.approx([5e9, 8e9], rel=1e-9)


def test_window_frequencies_both_edges_halve_the_rate():
    edges = np.arange(0, 3 * NS, 1 / 6.4e9)
    whole, = blocks.window_frequencies(edges, [(0, 3 * NS)], 5)
    halves, = blocks.window_frequencies(edges, [(0, 3 * NS)], 5, per_edge=2)
    assert halves == pytest.approx(whole / 2, rel=1e-9)


def test_window_frequencies_short_window_reads_nan():
    edges = np.arange(0, 3 * NS, 1 / 2e9)
    found = blocks.window_frequencies(edges, [(0, 1 * NS), (0, 3 * NS)], 4)
    assert np.isnan(found[0]) and found[1] == pytest.approx(2e9)
    assert list(blocks.window_counts(edges, [(0, 1 * NS)])) == [2]


@pytest.mark.parametrize("edges", [[0, 1e-10, np.nan, 3e-10], [0, 2e-10, 1e-10], [[0, 1e-10]]])
def test_window_frequencies_garbled_edges_fail(edges):
    with pytest.raises(ValueError):
        blocks.window_frequencies(edges, [(0, 1e-9)], 2)


def test_window_frequencies_empty_window_fails():
    with pytest.raises(ValueError):
        blocks.window_frequencies(np.arange(10) * 1e-10, [(5e-10, 5e-10)], 2)


# ------------------------------------------------------------------------------
# Trim staircase
# ------------------------------------------------------------------------------

def test_trim_figures_known_span_and_step():
    codes = [0, 1, 2, 127, 128, 255]
    rates = [2.0e9, 2.01e9, 2.02e9, 3.0e9, 3.03e9, 6.0e9]
    span, step, code = blocks.trim_figures(codes, rates)
    assert span == pytest.approx(3.0)
    assert step == pytest.approx(1.0)
    assert code == 127


def test_trim_figures_worst_step_in_either_order():
    first = blocks.trim_figures([0, 1, 10, 11], [1.0, 1.02, 1.1, 1.111])
    second = blocks.trim_figures([0, 1, 10, 11], [1.0, 1.01, 1.1, 1.122])
    assert first[1:] == (pytest.approx(2.0), 0)
    assert second[1:] == (pytest.approx(2.0), 10)


def test_trim_figures_unsorted_input_is_sorted():
    assert blocks.trim_figures([11, 0, 10, 1], [1.111, 1.0, 1.1, 1.02])[1] == pytest.approx(2.0)


@pytest.mark.parametrize("codes, rates", [
    ([0, 1, 2], [1.0, 1.1, 1.05]),        # falls
    ([0, 1, 2], [1.0, 1.0, 1.1]),         # flat step
    ([0, 2, 4], [1.0, 1.1, 1.2]),         # no adjacent pair
    ([0, 1], [1.0, np.nan]),              # garbled
    ([0, 1, 1], [1.0, 1.1, 1.2]),         # repeated code
    ([0, 1, 2], [1.0, 1.1]),              # missing value
])
def test_trim_figures_bad_staircase_fails(codes, rates):
    with pytest.raises(ValueError):
        blocks.trim_figures(codes, rates)


def test_sparse_codes_hold_ends_carries_and_chosen():
    codes = blocks.sparse_codes(79)
    assert {0, 255, 127, 128, 31, 32, 223, 224}.issubset(codes)
    assert set(range(76, 83)).issubset(codes)
    assert len(blocks.sparse_codes()) == 16
    assert max(blocks.sparse_codes(254)) == 255


def test_nearest_code_and_interior():
    codes = [0, 31, 32, 76, 77, 78, 79, 80, 81, 82]
    rates = [2.0, 2.5, 2.52, 3.17, 3.18, 3.19, 3.201, 3.215, 3.23, 3.24]
    assert blocks.nearest_code(codes, rates, 3.2) == (79, True)
    assert blocks.nearest_code(codes, rates, 3.3) == (82, False)


def test_code_estimate_on_log_frequency():
    codes = [0, 128, 255]
    rates = [2e9, 2e9 * 1.5, 2e9 * 1.5 ** (255 / 128)]
    assert blocks.code_estimate(codes, rates, 2e9 * 1.5 ** 0.5) == 64


def test_tracking_rate_sign_and_scale():
    assert blocks.tracking_rate(0.95, 1.0, 1.05, 0.05) == pytest.approx(1.0)
    assert blocks.tracking_rate(1.05, 1.0, 0.95, 0.05) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        blocks.tracking_rate(0.95, np.nan, 1.05, 0.05)


# ------------------------------------------------------------------------------
# first_slip
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rate, f_free", [(-2e16, 3.0e9), (2e16, 3.3e9)])
def test_first_slip_in_both_directions(rate, f_free):
    drive = chirp_edges(6.4e9, rate, 40 * NS)
    output = slipping_output(drive, 25 * NS, f_free)
    time, f_drive = blocks.first_slip(drive, output, 2 * NS)

    # Quarter cycle of the growing beat after the lock is left at 25 ns
    beat = f_free - (6.4e9 + rate * 25 * NS) / 2
    roots = np.roots([-rate / 4, beat, -np.sign(beat) * 0.25])
    after = min(root.real for root in roots if abs(root.imag) < 1e-20 and root.real > 0)
    assert time == pytest.approx(25 * NS + after, abs=1 / f_free)
    assert f_drive == pytest.approx(6.4e9 + rate * time, rel=1e-3)


def test_first_slip_reads_drive_not_output_rate():
    drive = chirp_edges(6.4e9, -2e16, 40 * NS)
    output = slipping_output(drive, 25 * NS, 3.0e9)
    _, f_drive = blocks.first_slip(drive, output, 2 * NS)
    assert 5.8e9 < f_drive < 5.85e9


def test_first_slip_ratio_one_output_slips_at_once():
    drive = chirp_edges(6.4e9, 2e16, 40 * NS)
    output = slipping_output(drive, 25 * NS, 7.0e9, ratio=1)
    time, _ = blocks.first_slip(drive, output, 2 * NS)
    assert time < 3 * NS
    later, _ = blocks.first_slip(drive, output, 2 * NS, ratio=1)
    assert later > 25 * NS


def test_first_slip_never_slipping_fails():
    drive = chirp_edges(6.4e9, 2e16, 40 * NS)
    output = slipping_output(drive, 50 * NS, 3.0e9)
    with pytest.raises(ValueError, match="never slips"):
        blocks.first_slip(drive, output, 2 * NS)


@pytest.mark.parametrize("garble", ["nan", "backwards", "empty"])
def test_first_slip_garbled_edges_fail(garble):
    drive = chirp_edges(6.4e9, 2e16, 40 * NS)
    output = slipping_output(drive, 25 * NS, 3.0e9)
    if garble == "nan":
        output[10] = np.nan
    elif garble == "backwards":
        output[[10, 11]] = output[[11, 10]]
    else:
        output = output[:3]
    with pytest.raises(ValueError):
        blocks.first_slip(drive, output, 2 * NS)


# ------------------------------------------------------------------------------
# Ring plan
# ------------------------------------------------------------------------------

def test_interpolate_bands_period_linear_in_code():
    periods = 100e-12 + 5e-12 * np.arange(32)
    found = blocks.interpolate_bands(1 / periods[[0, 8, 31]], [0, 8, 31])
    assert found == pytest.approx(1 / periods, rel=1e-12)


def test_ring_plan_aims_band_and_vctrl():
    bands = 1 / (100e-12 + 5e-12 * np.arange(32))
    plan = blocks.RingPlan(bands, [0.0, 0.35, 0.7], [0.9, 1.0, 1.1], 0.35)
    assert plan.frequency(10, 0.35) == pytest.approx(bands[10])
    band, (low, high) = plan.setting(bands[10] * 0.98, bands[10] * 1.02)
    assert band == 10
    assert (low, high) == (pytest.approx(0.28), pytest.approx(0.42))
    assert plan.reach() == (pytest.approx(bands[31] * 0.9), pytest.approx(bands[0] * 1.1))
    with pytest.raises(blocks.BlockError):
        plan.setting(bands[0] * 1.2)


@pytest.mark.parametrize("bands, curve", [
    (1 / (100e-12 + 5e-12 * np.arange(32))[::-1], [0.9, 1.0, 1.1]),   # band order swapped
    (1 / (100e-12 + 5e-12 * np.arange(32)), [1.1, 1.0, 0.9]),         # vctrl sign swapped
    (np.full(32, np.nan), [0.9, 1.0, 1.1]),                             # missing rates
])
def test_ring_plan_refuses_bad_tables(bands, curve):
    with pytest.raises(blocks.BlockError):
        blocks.RingPlan(bands, [0.0, 0.35, 0.7], curve, 0.35)


# ------------------------------------------------------------------------------
# Schedules
# ------------------------------------------------------------------------------

def test_schedule_holds_ramps_and_windows():
    schedule = blocks.Schedule()
    schedule.add(1e-9, 0.2e-9, band=3, vctrl=0.2)
    schedule.add(2e-9, 0.5e-9, band=4, vctrl=(0.2, 0.4))
    assert np.allclose(schedule.windows(), [(0.2e-9, 1e-9), (1.5e-9, 3e-9)], rtol=1e-12, atol=0)
    assert schedule.source("vctrl") == "pwl(0p 0.20000 1000p 0.20000 1010p 0.20000 3000p 0.40000)"
    assert schedule.bit_source("band", 0) == "pwl(0p {vdd} 1000p {vdd} 1010p 0 3000p 0)"
    assert schedule.bit_source("band", 3) == "0"


def test_code_settle_grows_with_the_jump():
    single = blocks.code_settle(78, 79)
    assert blocks.code_settle(0, 31) > single > blocks.code_settle(5, 5) - 1e-15
    assert blocks.code_settle(31, 0) == pytest.approx(blocks.code_settle(0, 31))


# ------------------------------------------------------------------------------
# Kicked drive, scheduled ring enable and lock holds
# ------------------------------------------------------------------------------

def test_kicks_ride_on_the_scheduled_vctrl():
    schedule = blocks.Schedule()
    schedule.add(10 * NS, 5 * NS, vctrl=0.3)
    schedule.add(8 * NS, 2 * NS, vctrl=0.2)
    text = blocks.kicked_source(schedule, [(8 * NS, 0.05, 0.2 * NS), (15 * NS, 0.05, 0.2 * NS)])
    assert text == ("pwl(0p 0.30000 8000p 0.30000 8010p 0.35000 8200p 0.35000 8210p 0.30000 "
                    "10000p 0.30000 10050p 0.20000 15000p 0.20000 15010p 0.25000 15200p 0.25000 "
                    "15210p 0.20000 18000p 0.20000)")


def test_kicks_on_a_held_dc_vctrl_and_on_a_step():
    schedule = blocks.Schedule()
    schedule.add(4 * NS, 1 * NS, vctrl=0.35)
    assert blocks.kicked_source(schedule, [(2 * NS, -0.05, 0.2 * NS)]) == (
        "pwl(0p 0.35000 2000p 0.35000 2010p 0.30000 2200p 0.30000 2210p 0.35000 4000p 0.35000)")
    schedule.add(4 * NS, 1 * NS, vctrl=0.2)
    with pytest.raises(blocks.BlockError):
        blocks.kicked_source(schedule, [(3.95 * NS, 0.05, 0.2 * NS)])


def test_deck_takes_the_ring_enable_from_the_schedule():
    schedule = blocks.Schedule()
    common = {"trim": 79, "band": 5, "vctrl": 0.3, "cal_vctrl": 0.3}
    schedule.add(5 * NS, 1 * NS, ring_en=0, **common)
    schedule.add(5 * NS, 1 * NS, ring_en=1, **common)
    deck = blocks.ilfd_deck(schedule, "scheduled", True, chain=False,
                            kicks=[(8 * NS, 0.05, 0.2 * NS)])
    assert "Vring_en ring_en_src 0 pwl(0p 0 5000p 0 5010p {vdd} 10000p {vdd})" in deck
    assert "Vring_vctrl ring_vctrl_src 0 pwl(0p 0.30000 8000p 0.30000 8010p 0.35000" in deck
    assert "Xdiv8" not in deck


def test_job_saves_operating_values_on_top_of_every_node():
    run = blocks.job("x", "", 2 * NS, ["v(inj)"], saves=[blocks.INJECTOR_CURRENT])
    assert run["extra_control"] == "save all @n.xilfd.ninj[ids]\ntran 2p 2n 0 2p uic"
    assert "save" not in blocks.job("x", "", 2 * NS, ["v(inj)"])["extra_control"]


def test_sweep_hold_reads_lock_over_output_periods():
    targets = (6.4e9, 6.0e9, 5.5e9)
    schedule = blocks.sweep_schedule(79, 0.35, 5, (0.3, 0.25, 0.2), 5e5, targets)
    start, stop = schedule.windows()[0]
    assert start == pytest.approx(blocks.LOCK_SETTLE)
    assert (stop - start) * 3.2e9 == pytest.approx(blocks.LOCK_CHECK_PERIODS)
    slow = blocks.sweep_schedule(79, 0.35, 5, (0.3, 0.25, 0.2), 5e5, (3.2e9, 3.0e9, 2.75e9))
    assert np.diff(slow.windows()[0])[0] == pytest.approx(2 * (stop - start))


# ------------------------------------------------------------------------------
# Trim ends and vctrl for a target
# ------------------------------------------------------------------------------

def test_bracket_codes_of_a_staircase():
    codes = [0, 31, 32, 63, 64, 95, 96, 255]
    rates = [2.0e9, 2.5e9, 2.52e9, 2.84e9, 2.86e9, 3.3e9, 3.32e9, 6.4e9]
    assert blocks.bracket_codes(codes, rates, 2.85e9, 3.6e9) == (63, 255)
    assert blocks.bracket_codes(codes, rates, 1.9e9, 3.3e9) == (0, 95)
    with pytest.raises(ValueError):
        blocks.bracket_codes(codes, rates, 3.6e9, 2.85e9)
    with pytest.raises(ValueError):
        blocks.bracket_codes(codes, rates[:-1], 2.85e9, 3.6e9)


def test_vctrl_for_a_target_rate():
    volts = [0.0, 0.1, 0.2, 0.3]
    assert blocks.vctrl_for(volts, [5.0e9, 6.0e9, 7.0e9, 8.0e9], 6.4e9) == pytest.approx(0.14)
    assert blocks.vctrl_for(volts, [5.0e9, 6.0e9, 7.0e9, 8.0e9], 9.0e9) is None
    assert blocks.vctrl_for(volts, [8.0e9, 7.0e9, 6.0e9, 5.0e9], 6.4e9) is None
    with pytest.raises(ValueError):
        blocks.vctrl_for([0.0, 0.2, 0.1, 0.3], [5.0e9, 6.0e9, 7.0e9, 8.0e9], 6.4e9)
    with pytest.raises(ValueError):
        blocks.vctrl_for(volts, [5.0e9, float("nan"), 7.0e9, 8.0e9], 6.4e9)


def test_trim_points_sorts_and_checks():
    codes, rates = blocks.trim_points([31, 0, 10], [6e9, 2.5e9, 4e9])
    assert list(codes) == [0, 10, 31]
    assert list(rates) == [2.5e9, 4e9, 6e9]
    with pytest.raises(ValueError, match="a trim code appears twice"):
        blocks.trim_points([0, 0, 31], [5e9, 8e9, 9e9])
    with pytest.raises(ValueError, match="trim frequencies must be positive"):
        blocks.trim_points([0, 1], [1e9, 0.0])
    with pytest.raises(ValueError, match="two or more"):
        blocks.trim_points([0], [1e9])


# ------------------------------------------------------------------------------
# Plan bands
# ------------------------------------------------------------------------------

def plan_runs(monkeypatch, rate_of):
    """ring_frequencies stand-in giving rate_of(band, vctrl), and the settings it was handed."""
    seen = []

    def ring_frequencies(folder, settings, **options):
        seen.append((settings, options))
        return np.array([rate_of(entry["band"], entry["vctrl"]) for entry in settings]), None

    monkeypatch.setattr(blocks, "ring_frequencies", ring_frequencies)
    return seen


def test_plan_bands_period_linear_between_bands(monkeypatch, tmp_path):
    # 100 ps at band 0 and 10 ps more every band, band 0 rising with vctrl
    seen = plan_runs(monkeypatch, lambda band, vctrl: 1 / (100e-12 + 10e-12 * band) * (1 + vctrl))
    band_hz, curve = blocks.plan_bands(tmp_path, 0.35, volts=[0.0, 0.35, 0.7],
                                       periods=blocks.PLAN_PERIODS, least=blocks.PLAN_LEAST)
    assert band_hz.shape == (32,)
    assert band_hz == pytest.approx(1.35 / (100e-12 + 10e-12 * np.arange(32)))
    assert curve == pytest.approx([1e10, 1.35e10, 1.7e10])

    # One run of the plan's bands, then band 0 at the other volts
    settings, options = seen[0]
    assert [entry["band"] for entry in settings] == list(blocks.PLAN_BANDS) + [0, 0]
    assert [entry["vctrl"] for entry in settings[-2:]] == [0.0, 0.7]
    assert (options["periods"], options["least"]) == (3, 2)
    assert options["deck"] == "ilfd" and options["groups"] == 1


def test_plan_bands_refuses_a_rate_that_does_not_fall(monkeypatch, tmp_path):
    plan_runs(monkeypatch, lambda band, vctrl: 7e9 if band == 16 else 1 / (100e-12 + 5e-12 * band))
    with pytest.raises(blocks.BlockError, match="does not fall with the band code"):
        blocks.plan_bands(tmp_path, 0.35)


# ------------------------------------------------------------------------------
# Time steps of the ILFD runs with the ring stopped
# ------------------------------------------------------------------------------

def fake_runs(monkeypatch, rate_of):
    """spice.run_many stand-in whose ILFD and ring swing at rate_of(name) Hz.

    Returns the list of jobs it was handed, each with the data it gave back.
    """
    seen = []

    def run_many(jobs, folder):
        found = []
        for entry in jobs:
            stop = spice.parse_value(entry["extra_control"].split()[2])
            rate = rate_of(entry["name"])
            time = np.linspace(0, stop, int(stop * rate * 40) + 2)
            swing = np.sin(2 * np.pi * rate * time + 0.3)
            found.append({"time": time, "v(ilfd_p)": swing / 2, "v(ilfd_n)": -swing / 2,
                          "v(clk)": 0.35 + 0.35 * swing, "v(inj)": 0.35 + 0.35 * swing})
            seen.append(dict(entry, data=found[-1]))
        return found

    monkeypatch.setattr(spice, "run_many", run_many)
    return seen


def held_settings(*codes):
    return [{"trim": code, "cal_vctrl": 0.35} for code in codes]


@pytest.mark.parametrize("rate, step", [
    (3.2e9, 4.0e-12),                  # 4.006 ps rounds down to the ceiling
    (1 / (78 * 3e-12), 3.0e-12),       # exactly 3 ps stays
    (3.9e9, 3.2e-12),                  # 3.287 ps rounds down
    (1e9, 4e-12),                      # ceiling
    (6.5e9, 2e-12),                    # floor
    (20e9, 2e-12)])
def test_held_step_bounds_and_rounding(rate, step):
    assert blocks.held_step(rate) == step


def test_held_step_is_the_coarsest_that_holds_78_steps():
    for rate in np.geomspace(1 / (78 * 4e-12), 1 / (78 * 2e-12), 301):
        step = blocks.held_step(float(rate))
        assert 2e-12 <= step <= 4e-12
        assert rate * step * 78 <= 1 + 1e-9
        assert rate * (step + 0.1e-12) * 78 > 1 or step == 4e-12


@pytest.mark.parametrize("rate", [0.0, -3e9, float("nan"), float("inf")])
def test_held_step_refuses_a_bad_rate(rate):
    with pytest.raises(blocks.BlockError):
        blocks.held_step(rate)


def test_ilfd_step_from_the_prior_with_its_margin(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, lambda name: 3.2e9)
    found, _ = blocks.ilfd_frequencies(tmp_path, held_settings(80, 82), tag="local")
    sized = blocks.STEP_PRIOR_MARGIN * blocks.ilfd_prior_hz(82)
    assert [entry["name"] for entry in seen] == ["local_0"]
    assert seen[0]["step"] == "%gp" % (blocks.held_step(sized) * 1e12) == "2.7p"
    assert "maxstep=2.7p" in seen[0]["options"]
    assert found == pytest.approx([3.2e9, 3.2e9], rel=1e-3)


def test_ilfd_step_from_the_expected_rate_with_its_margin(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, lambda name: 3.2e9)
    blocks.ilfd_frequencies(tmp_path, held_settings(80), expected=lambda code: 3.0e9)

    # 3.0 GHz alone would take 4 ps, and 1.25 times it 3.4 ps
    assert blocks.STEP_EXPECTED_MARGIN == 1.25
    assert seen[0]["step"] == "3.4p"


def test_faster_rate_reruns_at_a_step_from_what_it_read(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, lambda name: 3.63e9 if name.endswith("_fine") else 3.6e9)
    found, data_of = blocks.ilfd_frequencies(tmp_path, held_settings(80),
                                             expected=lambda code: 2.5e9)

    # Sized for 3.125 GHz at 4 ps, read 3.6 GHz, run again for 1.01 times that
    assert [(entry["name"], entry["step"]) for entry in seen] == [("ilfd_0", "4p"),
                                                                   ("ilfd_0_fine", "3.5p")]
    assert found == pytest.approx([3.63e9], rel=1e-3)
    assert data_of[0][0] is seen[1]["data"]


def test_longer_rerun_takes_a_step_from_its_first_count(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, lambda name: 1.5e9)
    found, _ = blocks.ilfd_frequencies(tmp_path, held_settings(255), tag="staircase")

    # The prior's margin sized 2 ps. The 1.2 ns window held one whole period,
    # which bounds the rate under 2.5 GHz, so the rerun runs at the 4 ps ceiling.
    assert [(entry["name"], entry["step"]) for entry in seen] == [
        ("staircase_0", "2p"), ("staircase_0_long", "4p")]
    assert found == pytest.approx([1.5e9], rel=1e-3)


@pytest.mark.parametrize("measured, rate", [
    (None, 9.92e9),
    ((3, 1.2e-9), 1.25 * 5 / 1.2e-9),
    ((30, 1.2e-9), 9.92e9),
    ((0, 4e-9), 1.25 * 2 / 4e-9)])
def test_rerun_rate_bound_from_the_count(measured, rate):
    assert blocks.rerun_fastest(9.92e9, measured) == pytest.approx(rate)


def test_faster_still_after_the_rerun_fails(monkeypatch, tmp_path):
    fake_runs(monkeypatch, lambda name: 4.2e9 if name.endswith("_fine") else 3.6e9)
    with pytest.raises(spice.SimulationError, match="ilfd_0_fine: ran at"):
        blocks.ilfd_frequencies(tmp_path, held_settings(80), expected=lambda code: 2.5e9)


def test_faster_rate_at_the_floor_step_is_reported(monkeypatch, tmp_path, capsys):
    seen = fake_runs(monkeypatch, lambda name: 7.8e9)
    blocks.ilfd_frequencies(tmp_path, held_settings(250), expected=lambda code: 6.0e9)
    assert [entry["step"] for entry in seen] == ["2p"]
    assert ("above the 7.5e+09 Hz that sized its 2 ps step, which is kept as the finest "
            "allowed" in capsys.readouterr().err)


def test_ring_decks_keep_the_global_step(monkeypatch, tmp_path):
    seen = fake_runs(monkeypatch, lambda name: 6.4e9)
    monkeypatch.setattr(blocks, "vdd", lambda: 0.7)
    blocks.ring_frequencies(tmp_path, [{"band": 0, "vctrl": 0.35}])
    blocks.ring_frequencies(tmp_path, [{"band": 0, "vctrl": 0.35}], deck="ilfd")
    assert [entry["step"] for entry in seen] == ["2p", "2p"]


@pytest.mark.parametrize("step, short, accepted", [(4e-12, 1.5e-12, True),
                                                   (2e-12, 1.5e-12, False),
                                                   (4e-12, 2.5e-12, False)])
def test_run_jobs_end_check_uses_the_job_step(monkeypatch, tmp_path, step, short, accepted):
    monkeypatch.setattr(spice, "run_many",
                        lambda jobs, folder: [{"time": np.array([0, 10 * NS - short])}])
    entry = blocks.job("held", "", 10 * NS, ["v(inj)"], step=step)
    if accepted:
        blocks.run_jobs([entry], tmp_path)
    else:
        with pytest.raises(blocks.BlockError, match="stopped at"):
            blocks.run_jobs([entry], tmp_path)


# ------------------------------------------------------------------------------
# Chain through the converter and the divide-by-8
# ------------------------------------------------------------------------------

def test_chain_counts_at_an_eighth_and_not_otherwise():
    ilfd = [3.2e9, 3.2e9, 3.2e9, 3.0e9, 0.0]
    fb = [4.0e8, 2.0e8, 8.0e8, 0.0, 0.0]
    assert list(blocks.chain_counts(ilfd, fb)) == [True, False, False, False, False]


def test_chain_counts_tolerance_both_sides():
    assert list(blocks.chain_counts([3.2e9, 3.2e9], [4.0e8 * 1.009, 4.0e8 * 0.991])) == [True, True]
    assert list(blocks.chain_counts([3.2e9, 3.2e9], [4.0e8 * 1.02, 4.0e8 * 0.98])) == [False, False]


@pytest.mark.parametrize("ilfd, fb", [([3.2e9], [4e8, 4e8]), ([np.nan], [4e8]), ([-3.2e9], [4e8]),
                                      ([3.2e9], [-4e8])])
def test_chain_counts_garbled_rates_fail(ilfd, fb):
    with pytest.raises(ValueError):
        blocks.chain_counts(ilfd, fb)


def test_chain_decks_carry_the_divider_and_fb_loads():
    schedule = blocks.Schedule()
    schedule.add(2 * NS, 1 * NS, trim=100, cal_vctrl=0.35, band=2, vctrl=0.05)
    alone = blocks.ilfd_alone_deck(schedule, chain=True)
    ringed = blocks.ilfd_deck(schedule, True, True, chain=True, fb_load=True)
    for deck in (alone, ringed):
        assert "tspc_div8" in deck and "div_select" in deck
        assert deck.count("fb_clk vdd vdd pmos_lvt") == 2
    assert "tspc_div8" not in blocks.ilfd_alone_deck(schedule)
    assert "fb_load1" not in blocks.ilfd_deck(schedule, True, True, chain=True)


# ------------------------------------------------------------------------------
# Lowest code that the chain counts
# ------------------------------------------------------------------------------

def fake_chain(threshold, below=0.0):
    """Rates of a chain that counts from threshold up; below sets fb_clk over the ILFD there."""
    reads = []

    def read(code):
        reads.append(code)
        ilfd = 2.4e9 * 1.5 ** (code / 255)
        fb = ilfd / blocks.CHAIN_RATIO if code >= threshold else ilfd * below
        return np.array([ilfd]), np.array([fb])
    return read, reads


@pytest.mark.parametrize("threshold", [1, 105, 106, 128, 129, 255])
def test_chain_threshold_bisects_to_the_lowest_counting_code(threshold):
    read, reads = fake_chain(threshold)
    found, read_codes = blocks.chain_threshold(read)
    assert found == threshold
    assert read_codes == reads and reads[0] == 0 and len(reads) == 9
    assert threshold in reads and threshold - 1 in reads


def test_chain_threshold_reads_the_known_codes():
    read, _ = fake_chain(106)
    assert blocks.chain_threshold(read) == (106, [0, 128, 64, 96, 112, 104, 108, 106, 105])


def test_chain_threshold_ends_at_code_0_when_it_counts():
    read, reads = fake_chain(0)
    assert blocks.chain_threshold(read) == (0, [0])
    assert reads == [0]


def test_chain_threshold_at_no_code():
    read, reads = fake_chain(256)
    assert blocks.chain_threshold(read) == (256, [0, 128, 192, 224, 240, 248, 252, 254, 255])
    read, _ = fake_chain(512)
    assert blocks.chain_threshold(read, 512)[0] == 512


def test_chain_threshold_wrong_ratio_is_not_counting():
    # divide-by-4 or divide-by-16 below the threshold
    for below in (1 / 4, 1 / 16):
        read, _ = fake_chain(106, below)
        assert blocks.chain_threshold(read)[0] == 106


@pytest.mark.parametrize("reading", [(np.array([np.nan]), np.array([4e8])),
                                     (np.array([3.2e9]), np.array([-4e8])),
                                     (np.array([3.2e9, 3.2e9]), np.array([4e8, 4e8])),
                                     (np.array([3.2e9]), np.array([4e8, 4e8]))])
def test_chain_threshold_garbled_reading_fails(reading):
    with pytest.raises(ValueError):
        blocks.chain_threshold(lambda code: reading)


def test_chain_threshold_garbled_reading_mid_search_fails():
    read, _ = fake_chain(106)

    def garbled(code):
        return (np.array([np.nan]), np.array([0.0])) if code == 96 else read(code)
    with pytest.raises(ValueError):
        blocks.chain_threshold(garbled)


def staircase(first=2.0e9, step=0.005, count=256):
    """Every code of an even staircase of step (fraction) a code from first (Hz)."""
    return list(range(count)), [first * (1 + step) ** code for code in range(count)]


def test_chain_codes_nearest_and_two_below():
    codes, rates = staircase()
    target = rates[100] * 1.002
    assert blocks.chain_codes(codes, rates, target) == [98, 99, 100]
    assert blocks.chain_codes(codes, rates, rates[100] * 1.003) == [99, 100, 101]
    assert blocks.chain_codes(codes, rates, target, below=0) == [100]


def test_chain_codes_clip_at_code_zero():
    codes, rates = staircase()
    assert blocks.chain_codes(codes, rates, rates[1]) == [0, 1]
    assert blocks.chain_codes(codes, rates, rates[0] * 0.998) == [0]


@pytest.mark.parametrize("target, reached", [(2.0e9 / 1.002, True), (2.0e9 / 1.003, False),
                                             (2.0e9 * 1.005 ** 255 * 1.002, True),
                                             (2.0e9 * 1.005 ** 255 * 1.003, False),
                                             (1.5e9, False), (8.0e9, False)])
def test_chain_codes_beyond_either_end_by_half_a_step(target, reached):
    codes, rates = staircase()
    assert bool(blocks.chain_codes(codes, rates, target)) == reached


def test_chain_codes_from_sparse_codes_in_any_order():
    codes, rates = staircase()
    chosen = [255, 0, 31, 32, 1, 99, 100, 101, 64]
    assert blocks.chain_codes(chosen, [rates[code] for code in chosen], rates[100]) == [98, 99, 100]


@pytest.mark.parametrize("chosen", [[0, 31, 32, 99, 100, 255], [0, 32, 64, 254]])
def test_chain_codes_unmeasured_neighbour_fails(chosen):
    codes, rates = staircase()
    target = rates[100] if 100 in chosen else rates[255] * 1.001
    with pytest.raises(ValueError):
        blocks.chain_codes(chosen, [rates[code] for code in chosen], target)


@pytest.mark.parametrize("codes, rates, target", [([0, 1, 2], [1e9, 2e9], 1.5e9),
                                                  ([0, 1, 2], [1e9, np.nan, 3e9], 1.5e9),
                                                  ([0, 1, 2], [1e9, 2e9, 3e9], 0.0),
                                                  ([0, 1, 2], [1e9, 2e9, 3e9], np.nan)])
def test_chain_codes_garbled_input_fails(codes, rates, target):
    with pytest.raises(ValueError):
        blocks.chain_codes(codes, rates, target)


def test_chain_misses_counts_stalls_and_lowest():
    groups = [[82, 83, 84], [98, 99, 100], [118, 119, 120]]
    counted = {code: code > 100 for code in range(82, 121)}
    assert blocks.chain_misses(groups, counted) == (6, 82)
    counted[82] = counted[83] = counted[84] = True
    assert blocks.chain_misses(groups, counted) == (3, 98)
    assert blocks.chain_misses(groups, dict.fromkeys(range(82, 121), True)) == (0, None)


def test_chain_misses_lowest_in_either_order():
    counted = {10: False, 11: True, 12: True, 20: False, 21: True, 22: True}
    assert blocks.chain_misses([[20, 21, 22], [10, 11, 12]], counted) == (2, 10)
    assert blocks.chain_misses([[10, 11, 12], [20, 21, 22]], counted) == (2, 10)


def test_chain_misses_out_of_reach_counts_three():
    assert blocks.chain_misses([[], [], []], {}) == (9, None)
    assert blocks.chain_misses([[0], [8, 9, 10], []], {0: True, 8: False, 9: True, 10: True}) == (4, 8)


def test_chain_misses_missing_reading_fails():
    with pytest.raises(ValueError):
        blocks.chain_misses([[8, 9, 10]], {8: True, 10: True})


def test_codes_about_each_target_less_measured():
    codes, rates = staircase()
    sparse = blocks.sparse_codes()
    sparse_rates = [rates[code] for code in sparse]
    found = blocks.codes_about(sparse, sparse_rates, [rates[100], rates[150]], measured=[97, 98])
    assert found == [99, 100, 101, 102, 103, 147, 148, 149, 150, 151, 152, 153]
    ends = blocks.codes_about(sparse, sparse_rates, [rates[0] / 2, rates[255] * 2], measured=sparse)
    assert ends == [1, 2, 3, 4, 5, 6, 249, 250, 251, 252, 253, 254]


def chain_runs(monkeypatch, failures):
    """spice.run_many stand-in for chain_rates: an ILFD at 3.2 GHz and fb_clk at an
    eighth of it, or the error failures(name) where that gives one."""
    seen = []

    def run_many(jobs, folder):
        found = []
        for entry in jobs:
            seen.append((entry["name"], entry["step"]))
            error = failures(entry["name"])
            if error:
                raise spice.SimulationError("%s: ngspice exit 0: %s" % (entry["name"], error))
            stop = spice.parse_value(entry["extra_control"].split()[2])
            time = np.linspace(0, stop, int(stop * 3.2e9 * 40) + 2)
            swing = np.sin(2 * np.pi * 3.2e9 * time + 0.3)
            found.append({"time": time, "v(ilfd_p)": swing / 2, "v(ilfd_n)": -swing / 2,
                          "v(fb_clk)": 0.35 + 0.35 * np.sin(2 * np.pi * 4e8 * time + 0.3)})
        return found

    monkeypatch.setattr(spice, "run_many", run_many)
    monkeypatch.setattr(blocks, "vdd", lambda: 0.7)
    return seen


STEP_STOP = "doAnalyses: TRAN:  Timestep too small; time = 6.2605e-09"


def test_chain_rates_read_both_rates(monkeypatch, tmp_path):
    seen = chain_runs(monkeypatch, lambda name: None)
    ilfd_hz, fb_hz = blocks.chain_rates(tmp_path, held_settings(98, 100), lambda _: 3.2e9)
    assert ilfd_hz == pytest.approx([3.2e9, 3.2e9], rel=1e-3)
    assert fb_hz == pytest.approx([4e8, 4e8], rel=1e-3)
    assert seen == [("chain", "2p")]


@pytest.mark.parametrize("ring_on, steps", [(False, ["2p", "1.5p"]), (True, ["2p", "1.5p"])])
def test_chain_rates_time_step_stop_runs_once_finer(monkeypatch, tmp_path, capsys, ring_on, steps):
    seen = chain_runs(monkeypatch, lambda name: None if name.endswith("_retry1") else STEP_STOP)
    settings = [dict(setting, band=2, vctrl=0.35) for setting in held_settings(100)]
    _, fb_hz = blocks.chain_rates(tmp_path, settings, lambda _: 3.2e9, ring_on=ring_on)
    assert seen == [("chain", steps[0]), ("chain_retry1", steps[1])]
    assert fb_hz == pytest.approx([4e8], rel=1e-3)
    assert "time step too small" in capsys.readouterr().err


def test_chain_rates_third_grid_then_stop_fails(monkeypatch, tmp_path):
    seen = chain_runs(monkeypatch, lambda name: None if name.endswith("_retry2") else STEP_STOP)
    blocks.chain_rates(tmp_path, held_settings(100), lambda _: 3.2e9)
    assert seen == [("chain", "2p"), ("chain_retry1", "1.5p"), ("chain_retry2", "1p")]
    seen = chain_runs(monkeypatch, lambda name: STEP_STOP)
    with pytest.raises(spice.SimulationError, match="chain_retry2"):
        blocks.chain_rates(tmp_path, held_settings(100), lambda _: 3.2e9)
    assert len(seen) == 3


def test_chain_rates_other_errors_fail_at_once(monkeypatch, tmp_path):
    seen = chain_runs(monkeypatch, lambda name: "unknown subckt: tspc_div8")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        blocks.chain_rates(tmp_path, held_settings(100), lambda _: 3.2e9)
    assert seen == [("chain", "2p")]


def test_chain_rates_stalled_divider_reads_zero(monkeypatch, tmp_path):
    chain_runs(monkeypatch, lambda name: None)
    original = spice.run_many

    def stalled(jobs, folder):
        found = original(jobs, folder)
        for data in found:
            data["v(fb_clk)"] = np.full_like(data["time"], 0.05)
        return found

    monkeypatch.setattr(spice, "run_many", stalled)
    ilfd_hz, fb_hz = blocks.chain_rates(tmp_path, held_settings(100), lambda _: 3.2e9)
    assert ilfd_hz == pytest.approx([3.2e9], rel=1e-3) and list(fb_hz) == [0.0]
    assert list(blocks.chain_counts(ilfd_hz, fb_hz)) == [False]
