# ==============================================================================
# test_settle.py : known-answer tests of the pump and divider bench arithmetic
# ==============================================================================

import numpy as np
import pytest

from kabloc import settle

NS = 1e-9
PS = 1e-12


# ------------------------------------------------------------------------------
# worst
# ------------------------------------------------------------------------------

def test_worst_keeps_the_sign_of_the_largest_magnitude():
    assert settle.worst([0.1e-3, -0.16e-3, 0.07e-3]) == -0.16e-3
    assert settle.worst([-0.1e-3, 0.16e-3, -0.07e-3]) == 0.16e-3


def test_worst_in_both_orders():
    assert settle.worst([4.09e-3, 12.85e-3]) == 12.85e-3
    assert settle.worst([12.85e-3, 4.09e-3]) == 12.85e-3
    assert settle.worst([-3e-9, 2e-9]) == -3e-9
    assert settle.worst([2e-9, -3e-9]) == -3e-9


@pytest.mark.parametrize("values", [[], [0.1, np.nan], [[0.1, 0.2]], "garbled", None])
def test_worst_refuses_missing_or_garbled_values(values):
    with pytest.raises(ValueError):
        settle.worst(values)


# ------------------------------------------------------------------------------
# mismatch_pct
# ------------------------------------------------------------------------------

def test_mismatch_is_the_largest_difference_over_the_mean():
    up = [40e-6, 38e-6, 41e-6]
    dn = [40e-6, 38.4e-6, 41e-6]
    assert settle.mismatch_pct(up, dn) == pytest.approx(200 * 0.4 / 76.4, rel=1e-12)
    assert settle.mismatch_pct(dn, up) == pytest.approx(200 * 0.4 / 76.4, rel=1e-12)


def test_mismatch_picks_the_worst_point_in_both_orders():
    up = np.array([40e-6, 40e-6])
    dn = np.array([40.2e-6, 41e-6])
    expected = 200 * 1.0 / 81.0
    assert settle.mismatch_pct(up, dn) == pytest.approx(expected, rel=1e-12)
    assert settle.mismatch_pct(up[::-1], dn[::-1]) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("up, dn", [([1e-6, 2e-6], [1e-6]), ([1e-6], [-1e-6]), ([], []),
                                    ([np.nan], [1e-6])])
def test_mismatch_refuses_bad_currents(up, dn):
    with pytest.raises(ValueError):
        settle.mismatch_pct(up, dn)


# ------------------------------------------------------------------------------
# settle_time
# ------------------------------------------------------------------------------

def exponential(tau, start, initial, final, stop, step):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, initial,
                     final + (initial - final) * np.exp(-np.clip(time - start, 0, None) / tau))
    return time, value


def test_settle_time_of_an_exponential():
    # 0.375 V approached from 0.7 V with a 20 ns time constant, read to 1 mV
    time, value = exponential(20 * NS, 0.2 * NS, 0.7, 0.375, 600 * NS, 10 * PS)
    expected = 20 * NS * np.log(0.325 / 1e-3)
    measured = settle.settle_time(time, value, 0.375, 1e-3, 0.2 * NS)
    assert measured == pytest.approx(expected, abs=20 * PS)


def test_settle_time_from_below_and_above_agree():
    rising = exponential(5 * NS, 2 * NS, 0.0, 40e-6, 20 * NS, 5 * PS)
    falling = exponential(5 * NS, 2 * NS, 80e-6, 40e-6, 20 * NS, 5 * PS)
    expected = 5 * NS * np.log(20)
    assert settle.settle_time(*rising, 40e-6, 2e-6, 2 * NS) == pytest.approx(expected, abs=10 * PS)
    assert settle.settle_time(*falling, 40e-6, 2e-6, 2 * NS) == pytest.approx(expected, abs=10 * PS)


def test_settle_time_interpolates_the_entry():
    time = np.array([0.0, 1.0, 2.0, 3.0, 10.0]) * NS
    value = np.array([0.0, 0.5, 0.8, 1.0, 1.0])
    # |v - 1| falls from 0.2 to 0 between 2 and 3 ns and meets 0.1 at 2.5 ns
    assert settle.settle_time(time, value, 1.0, 0.1, 1 * NS) == pytest.approx(1.5 * NS, abs=1e-18)


def test_settle_time_counts_a_late_excursion():
    time, value = exponential(1 * NS, 0.0, 0.0, 1.0, 20 * NS, 10 * PS)
    value = value.copy()
    value[(time > 12 * NS) & (time < 12.5 * NS)] = 0.8
    assert settle.settle_time(time, value, 1.0, 0.05, 0.0) == pytest.approx(12.5 * NS, abs=10 * PS)


def test_settle_time_refuses_a_short_hold():
    time, value = exponential(1 * NS, 2 * NS, 0.0, 1.0, 10 * NS, 5 * PS)
    assert settle.settle_time(time, value, 1.0, 0.05, 2 * NS, 5 * NS) == \
        pytest.approx(1 * NS * np.log(20), abs=10 * PS)
    with pytest.raises(ValueError, match="before the end"):
        settle.settle_time(time, value, 1.0, 0.05, 2 * NS, 8 * NS)


def test_settle_time_refuses_a_signal_that_never_moves_or_never_arrives():
    time = np.linspace(0, 10 * NS, 101)
    with pytest.raises(ValueError, match="never leaves"):
        settle.settle_time(time, np.full(101, 0.375), 0.375, 1e-3, 0.0)
    with pytest.raises(ValueError, match="never leaves"):
        settle.settle_time(time, np.where(time < 1 * NS, 0.0, 0.375), 0.375, 1e-3, 2 * NS)
    with pytest.raises(ValueError, match="still outside"):
        settle.settle_time(time, time / NS, 20.0, 1.0, 0.0)


@pytest.mark.parametrize("time, value", [([0, 1e-9], [0.1]), ([1e-9, 0], [0.1, 0.2]),
                                         ([0, 1e-9], [0.1, np.nan]), ([], []), ("x", "y")])
def test_settle_time_refuses_garbled_traces(time, value):
    with pytest.raises(ValueError):
        settle.settle_time(time, value, 0.2, 1e-3, 0.0)


def test_settle_time_refuses_a_bad_tolerance():
    time, value = exponential(1 * NS, 0.0, 0.0, 1.0, 10 * NS, 10 * PS)
    for tolerance in (0.0, -0.01, np.nan):
        with pytest.raises(ValueError):
            settle.settle_time(time, value, 1.0, tolerance, 0.0)


# ------------------------------------------------------------------------------
# flat_final
# ------------------------------------------------------------------------------

def test_flat_final_returns_the_last_value():
    time, value = exponential(20 * NS, 0.0, 0.7, 0.375, 600 * NS, 10 * PS)
    expected = 0.375 + 0.325 * np.exp(-30)
    assert settle.flat_final(time, value, 100 * NS, 0.2e-3) == pytest.approx(expected)


def test_flat_final_refuses_a_moving_tail():
    # 100 ns time constant: the last 100 ns still move by about 1 mV
    time, value = exponential(100 * NS, 0.0, 0.7, 0.375, 600 * NS, 10 * PS)
    with pytest.raises(ValueError, match="still moves"):
        settle.flat_final(time, value, 100 * NS, 0.2e-3)
    assert settle.flat_final(time, value, 100 * NS, 2e-3) == pytest.approx(value[-1])


def test_flat_final_refuses_a_short_record():
    time = np.linspace(0, 50 * NS, 11)
    with pytest.raises(ValueError, match="shorter"):
        settle.flat_final(time, np.full(11, 0.375), 100 * NS, 0.2e-3)


# ------------------------------------------------------------------------------
# droop and leak_current
# ------------------------------------------------------------------------------

def test_droop_keeps_its_sign():
    time = np.linspace(0, 20.2e-6, 2021)
    falling = 0.35 - 5.0 * np.clip(time - 0.2e-6, 0, None)
    rising = 0.35 + 5.0 * np.clip(time - 0.2e-6, 0, None)
    assert settle.droop(time, falling, 0.2e-6) == pytest.approx(-0.1e-3, rel=1e-9)
    assert settle.droop(time, rising, 0.2e-6) == pytest.approx(0.1e-3, rel=1e-9)


def test_droop_starts_between_samples():
    time = np.array([0.0, 1.0, 2.0]) * 1e-6
    value = np.array([0.30, 0.40, 0.50])
    assert settle.droop(time, value, 0.5e-6) == pytest.approx(0.15, rel=1e-12)


def test_droop_refuses_a_start_outside_the_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        settle.droop(time, np.zeros(11), 2e-6)
    with pytest.raises(ValueError):
        settle.droop(time, np.zeros(11), 1e-6)


def test_leak_current_of_a_known_droop():
    # 0.1 mV in 20 us on 8.8 pF is 44 pA, whatever the sign
    assert settle.leak_current(-0.1e-3, 8.8e-12, 20e-6) == pytest.approx(44e-12, rel=1e-12)
    assert settle.leak_current(0.1e-3, 8.8e-12, 20e-6) == pytest.approx(44e-12, rel=1e-12)
    assert settle.leak_current(0.1e-3, 8.8e-12 * 0.85, 20e-6) == pytest.approx(37.4e-12, rel=1e-12)


@pytest.mark.parametrize("args", [(0.1e-3, 0.0, 20e-6), (0.1e-3, 8.8e-12, -1.0),
                                  (np.nan, 8.8e-12, 20e-6), ("garbled", 8.8e-12, 20e-6)])
def test_leak_current_refuses_bad_inputs(args):
    with pytest.raises(ValueError):
        settle.leak_current(*args)


# ------------------------------------------------------------------------------
# pulse_widths
# ------------------------------------------------------------------------------

def test_pulse_widths_of_a_pulse_train():
    time = np.arange(0, 10 * NS, 1 * PS)
    phase = np.mod(time, 2.5 * NS)
    value = np.where((phase > 0.5 * NS) & (phase < 0.5 * NS + 42 * PS), 0.7, 0.0)
    widths = settle.pulse_widths(time, value, 0.35, 5 * NS)
    assert widths.size == 2
    np.testing.assert_allclose(widths, 42 * PS, atol=1.5 * PS)


def test_pulse_widths_skip_a_pulse_cut_by_the_end():
    time = np.arange(0, 1 * NS, 1 * PS)
    value = np.where(time > 0.9 * NS, 0.7, 0.0)
    assert settle.pulse_widths(time, value, 0.35, 0.0).size == 0


# ------------------------------------------------------------------------------
# bracket_search
# ------------------------------------------------------------------------------

def threshold_judge(limits, calls):
    def judge(points):
        calls.append(list(points))
        return [value <= limits[key] for key, value in points]
    return judge


def test_bracket_search_finds_each_threshold_within_resolution():
    calls = []
    brackets = {"div2": (12.8e9, 32e9), "div8": (5.5e9, 24e9)}
    found = settle.bracket_search(threshold_judge({"div2": 26.6e9, "div8": 21.3e9}, calls),
                                  brackets, 0.5e9)
    assert 26.1e9 < found["div2"] <= 26.6e9
    assert 20.8e9 < found["div8"] <= 21.3e9
    assert len(calls) == 1 + 6
    assert len(calls[0]) == 4


def test_bracket_search_keeps_keys_apart_in_both_orders():
    limits = {"a": 9e9, "b": 19e9}
    forward = {"a": (5e9, 24e9), "b": (5e9, 24e9)}
    backward = {"b": (5e9, 24e9), "a": (5e9, 24e9)}
    found = settle.bracket_search(threshold_judge(limits, []), forward, 0.1e9)
    swapped = settle.bracket_search(threshold_judge(limits, []), backward, 0.1e9)
    assert found == swapped
    assert 8.9e9 < found["a"] <= 9e9
    assert 18.9e9 < found["b"] <= 19e9


def test_bracket_search_stops_at_a_passing_top():
    calls = []
    judge = threshold_judge({"div2": 40e9}, calls)
    found = settle.bracket_search(judge, {"div2": (12.8e9, 32e9)}, 0.5e9)
    assert found == {"div2": 32e9}
    assert len(calls) == 1


def test_bracket_search_refuses_a_failing_bottom():
    with pytest.raises(ValueError, match="bottom"):
        settle.bracket_search(threshold_judge({"div8": 5e9}, []), {"div8": (5.5e9, 24e9)}, 0.5e9)


@pytest.mark.parametrize("verdicts", [lambda points: [True], lambda points: ["yes"] * len(points),
                                      lambda points: None])
def test_bracket_search_refuses_a_garbled_judge(verdicts):
    with pytest.raises((ValueError, TypeError)):
        settle.bracket_search(verdicts, {"a": (1.0, 2.0), "b": (1.0, 2.0)}, 0.1)


@pytest.mark.parametrize("brackets, resolution", [({"a": (2.0, 1.0)}, 0.1),
                                                  ({"a": (1.0, 2.0)}, 0.0),
                                                  ({"a": (1.0, np.nan)}, 0.1)])
def test_bracket_search_refuses_a_bad_bracket(brackets, resolution):
    with pytest.raises(ValueError):
        settle.bracket_search(threshold_judge({"a": 1.5}, []), brackets, resolution)
