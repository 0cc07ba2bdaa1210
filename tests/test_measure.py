# ==============================================================================
# test_measure.py : known-answer tests of the bench measurements
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import measure, spice

F_CLOCK = 6.4e9
F_REF   = 400e6
T_REF   = 1 / F_REF
PS      = 1e-12
NS      = 1e-9


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def square(phase, vdd=0.7):
    # Edges of about 19 ps (10 to 90 %) at 6.4 GHz, at half swing where sin(phase) is zero
    return vdd / 2 * (1 + np.tanh(3 * np.sin(phase)))


def modulated_phase(time, tones):
    phase = 2 * np.pi * F_CLOCK * time
    for harmonic, beta in tones:
        phase = phase + beta * np.sin(2 * np.pi * harmonic * F_REF * time)
    return phase


def modulated_edges(count, tones):
    """Rising edges of a 6.4 GHz clock whose phase carries (harmonic, beta) tones."""
    index = np.arange(count)
    edges = index / F_CLOCK
    for _ in range(8):
        offset = modulated_phase(edges, tones) - 2 * np.pi * F_CLOCK * edges
        edges = (index - offset / (2 * np.pi)) / F_CLOCK
    return edges


def rc_step(cases):
    return spice.read_wrdata(cases / "rc_step.dat")


# RC step case: 1 kOhm, 1 pF, 0.7 V ramped in 1 ps, so the exponential starts at 0.5 ps
RC_TAU   = 1 * NS
RC_START = 0.5 * PS
RC_VDD   = 0.7


# ------------------------------------------------------------------------------
# crossings
# ------------------------------------------------------------------------------

def test_crossings_of_a_cosine():
    time = np.arange(0, 4 * NS, 1 * PS)
    value = -np.cos(2 * np.pi * 1e9 * time)

    rise = measure.crossings(time, value, 0.0, "rise")
    fall = measure.crossings(time, value, 0.0, "fall")
    both = measure.crossings(time, value, 0.0, "both")

    np.testing.assert_allclose(rise, np.array([0.25, 1.25, 2.25, 3.25]) * NS, atol=1e-16)
    np.testing.assert_allclose(fall, np.array([0.75, 1.75, 2.75, 3.75]) * NS, atol=1e-16)
    np.testing.assert_allclose(both, np.sort(np.concatenate([rise, fall])), atol=0)


def test_crossings_interpolate_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0]) * NS
    value = np.array([0.0, 0.2, 0.6, 0.1])

    np.testing.assert_allclose(measure.crossings(time, value, 0.35), [1.375 * NS])
    np.testing.assert_allclose(measure.crossings(time, value, 0.35, "fall"), [2.5 * NS])


def test_crossings_count_a_sample_on_the_level_once():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.5, 1.0, 0.5, 0.0])

    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "rise"), [1.0])
    np.testing.assert_allclose(measure.crossings(time, value, 0.5, "fall"), [3.0])


def test_crossings_of_a_flat_signal_are_empty():
    time = np.linspace(0, 1 * NS, 11)
    assert measure.crossings(time, np.zeros(11), 0.35).size == 0


def test_crossings_of_the_rc_case(cases):
    data = rc_step(cases)
    expected = RC_START + RC_TAU * math.log(2)
    edges = measure.crossings(data["time"], data["v(out)"], RC_VDD / 2)
    assert edges.size == 1
    assert edges[0] == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("time, value, edge", [
    ([], [], "rise"),
    ([0.0], [0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0], "rise"),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, float("nan"), 2.0], [0.0, 1.0, 0.0], "rise"),
    ([0.0, 1.0, 2.0], [0.0, float("nan"), 0.0], "rise"),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [0.0, 1.0]], "rise"),
    ([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], "up"),
])
def test_crossings_reject_bad_input(time, value, edge):
    with pytest.raises(ValueError):
        measure.crossings(time, value, 0.5, edge)


# ------------------------------------------------------------------------------
# frequency
# ------------------------------------------------------------------------------

def test_frequency_of_a_6g4_clock():
    time = np.arange(0, 10 * NS, 0.5 * PS)
    value = square(2 * np.pi * F_CLOCK * time + 0.3)
    assert measure.frequency(time, value, 0.35) == pytest.approx(F_CLOCK, rel=1e-6)
    assert measure.frequency(time, value, 0.35, edge="fall") == pytest.approx(F_CLOCK, rel=1e-6)


def test_frequency_inside_a_window():
    time = np.arange(0, 10 * NS, 0.5 * PS)
    slow = 2 * np.pi * 5e9 * time
    fast = 2 * np.pi * 5e9 * 5 * NS + 2 * np.pi * F_CLOCK * (time - 5 * NS)
    value = square(np.where(time < 5 * NS, slow, fast) + 0.3)

    assert measure.frequency(time, value, 0.35, stop=4.9 * NS) == pytest.approx(5e9, rel=1e-6)
    assert measure.frequency(time, value, 0.35, start=5.1 * NS) == pytest.approx(F_CLOCK, rel=1e-6)


def test_frequency_on_both_edges_keeps_whole_periods():
    # 30 % duty, so an odd count of half periods would read the wrong rate
    time = np.arange(0, 5 * NS, 0.25 * PS)
    value = 0.7 * ((time * 1e9) % 1.0 < 0.3)
    for stop in (4.2 * NS, 4.5 * NS):
        assert measure.frequency(time, value, 0.35, stop=stop, edge="both") == pytest.approx(
            1e9, rel=1e-3)


def test_frequency_needs_three_crossings():
    time = np.arange(0, 10 * NS, 0.5 * PS)
    value = square(2 * np.pi * F_CLOCK * time + 0.3)
    with pytest.raises(ValueError):
        measure.frequency(time, value, 0.35, start=5 * NS, stop=5.3 * NS)
    with pytest.raises(ValueError):
        measure.frequency(time, np.zeros_like(time), 0.35)


# ------------------------------------------------------------------------------
# phase_errors
# ------------------------------------------------------------------------------

REF_EDGES = np.arange(1, 9) * T_REF
KNOWN_ERRORS = np.array([100, 80, 55, 30, 10, -4, -6, -5]) * PS


def test_phase_errors_known_sequence():
    errors = measure.phase_errors(REF_EDGES, REF_EDGES + KNOWN_ERRORS)
    np.testing.assert_allclose(errors, KNOWN_ERRORS, atol=1e-18)


def test_phase_errors_sign_follows_the_lag():
    late = measure.phase_errors(REF_EDGES, REF_EDGES + 1 * NS)
    early = measure.phase_errors(REF_EDGES, REF_EDGES - 1 * NS)
    np.testing.assert_allclose(late, 1 * NS)
    np.testing.assert_allclose(early, -1 * NS)


def test_phase_errors_ignore_edges_beyond_the_reference_span():
    feedback = np.concatenate([[-2 * T_REF], REF_EDGES + 20 * PS, [12 * T_REF]])
    np.testing.assert_allclose(measure.phase_errors(REF_EDGES, feedback), 20 * PS)


@pytest.mark.parametrize("feedback", [
    np.delete(REF_EDGES, 3),
    np.sort(np.concatenate([REF_EDGES, REF_EDGES + T_REF / 2])),
    REF_EDGES + 0.6 * T_REF,
    np.where(np.arange(8) == 2, np.nan, REF_EDGES),
    [],
])
def test_phase_errors_reject_unpaired_edges(feedback):
    with pytest.raises(ValueError):
        measure.phase_errors(REF_EDGES, feedback)


def test_phase_errors_need_a_reference_period():
    with pytest.raises(ValueError):
        measure.phase_errors(REF_EDGES[:1], REF_EDGES[:1])


# ------------------------------------------------------------------------------
# locked
# ------------------------------------------------------------------------------

SETTLED = np.concatenate([[500, 300, 150], 3.0 + 4.0 * np.cos(np.arange(20))]) * PS


def test_locked_when_settled_and_on_rate():
    assert measure.locked(SETTLED, 16 * F_REF * (1 + 2e-4), F_REF) is True


def test_not_locked_while_the_error_drifts():
    drift = np.arange(24) * 0.6 * PS
    assert measure.locked(drift, 16 * F_REF, F_REF) is False
    assert measure.locked(drift / 2, 16 * F_REF, F_REF) is True


def test_not_locked_on_a_wrong_clock_rate():
    assert measure.locked(SETTLED, 8 * F_REF, F_REF) is False
    assert measure.locked(SETTLED, 16 * F_REF * (1 + 2e-3), F_REF) is False
    assert measure.locked(SETTLED, 16 * F_REF * (1 - 2e-3), F_REF) is False
    assert measure.locked(SETTLED, 8 * F_REF, F_REF, ratio=8) is True


def test_locked_looks_at_the_last_window_only():
    late_kick = SETTLED.copy()
    late_kick[-20] += 11 * PS
    assert measure.locked(late_kick, 16 * F_REF, F_REF) is False
    assert measure.locked(late_kick, 16 * F_REF, F_REF, window=19) is True


@pytest.mark.parametrize("errors, clk_freq", [
    (SETTLED[:19], 16 * F_REF),
    (np.where(np.arange(23) == 22, np.nan, SETTLED), 16 * F_REF),
    (SETTLED, float("nan")),
    (SETTLED, 0.0),
])
def test_locked_rejects_bad_input(errors, clk_freq):
    with pytest.raises(ValueError):
        measure.locked(errors, clk_freq, F_REF)


# ------------------------------------------------------------------------------
# spur_dbc
# ------------------------------------------------------------------------------

def test_spur_of_a_known_phase_modulation():
    edges = modulated_edges(16 * 50, [(1, 0.02)])
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(0.01), abs=0.05)


def test_spur_from_a_sampled_waveform():
    time = np.arange(0, 110 * NS, 0.25 * PS)
    value = square(modulated_phase(time, [(1, 0.01)]))
    edges = measure.crossings(time, value, 0.35)
    assert measure.spur_dbc(edges, F_REF) == pytest.approx(20 * math.log10(0.005), abs=0.5)


def test_spur_separates_the_second_harmonic():
    edges = modulated_edges(16 * 50, [(1, 0.01), (2, 0.004)])
    first = measure.spur_dbc(edges, F_REF)
    second = measure.spur_dbc(edges, F_REF, harmonic=2)
    assert first == pytest.approx(20 * math.log10(0.005), abs=0.05)
    assert second == pytest.approx(20 * math.log10(0.002), abs=0.05)


def test_spur_reads_the_last_cycles_only():
    # A strong tone ends at 50 ns, where its sine is zero so the phase stays continuous
    edges = modulated_edges(16 * 80, [(1, 0.01)])
    early = edges < 50 * NS
    edges[early] = modulated_edges(16 * 80, [(1, 0.2)])[early]
    assert measure.spur_dbc(edges, F_REF, cycles=40) == pytest.approx(
        20 * math.log10(0.005), abs=0.05)


def test_spur_of_a_clean_clock_is_far_down():
    edges = 3 * NS + np.arange(16 * 50) / F_CLOCK
    assert measure.spur_dbc(edges, F_REF) < -150


@pytest.mark.parametrize("edges, cycles", [
    (np.arange(16 * 39) / F_CLOCK, 40),
    (np.arange(200) / 600e6, 40),
    (np.where(np.arange(700) == 600, np.nan, np.arange(700) / F_CLOCK), 40),
    (np.arange(700)[::-1] / F_CLOCK, 40),
    (np.arange(700) / F_CLOCK, 0),
])
def test_spur_rejects_bad_input(edges, cycles):
    with pytest.raises(ValueError):
        measure.spur_dbc(edges, F_REF, cycles=cycles)


# ------------------------------------------------------------------------------
# Band bank
# ------------------------------------------------------------------------------

F_LOW  = [10.0e9, 9.3e9, 8.6e9]
F_HIGH = [11.0e9, 10.4e9, 9.5e9]


def test_band_overlap_known_pairs():
    np.testing.assert_allclose(measure.band_overlap(F_LOW, F_HIGH),
                               [4.0, 100 * 0.2 / 9.3], rtol=1e-12)


def test_band_overlap_goes_negative_on_a_gap():
    assert measure.band_overlap([10e9, 9.0e9], [11e9, 9.5e9]) == pytest.approx([-5.0])


def test_worst_overlap_in_both_orders():
    assert measure.worst_overlap(F_LOW, F_HIGH) == pytest.approx((1, 100 * 0.2 / 9.3))
    assert measure.worst_overlap([10.0e9, 9.3e9, 8.6e9], [11.0e9, 10.1e9, 9.6e9]) == (
        pytest.approx((0, 1.0)))


def test_tuning_range_in_both_orders():
    assert measure.tuning_range(F_LOW, F_HIGH) == (8.6e9, 11.0e9)
    assert measure.tuning_range(F_LOW[::-1], F_HIGH[::-1]) == (8.6e9, 11.0e9)


@pytest.mark.parametrize("low, high", [
    (F_LOW, F_HIGH[:2]),
    (F_LOW[:1], F_HIGH[:1]),
    ([10e9, float("nan")], [11e9, 10e9]),
    ([10e9, -9e9], [11e9, 10e9]),
    ([], []),
])
def test_band_overlap_rejects_bad_input(low, high):
    with pytest.raises(ValueError):
        measure.band_overlap(low, high)


# ------------------------------------------------------------------------------
# Tracking pole
# ------------------------------------------------------------------------------

def test_adler_pole_of_a_phase_step():
    tau = 0.64 * NS
    time = 40 * NS + np.arange(0, 6 * NS, 1 / 3.2e9)
    rising = 0.1 + 0.3 * (1 - np.exp(-(time - time[0]) / tau))
    falling = 0.1 - 0.3 * (1 - np.exp(-(time - time[0]) / tau))

    assert measure.settling_tau(time, rising) == pytest.approx(tau, rel=1e-3)
    assert measure.adler_pole(time, rising) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)
    assert measure.adler_pole(time, falling) == pytest.approx(1 / (2 * math.pi * tau), rel=1e-3)


def test_adler_pole_of_the_rc_case(cases):
    data = rc_step(cases)
    after = data["time"] >= 1 * PS
    pole = measure.adler_pole(data["time"][after], data["v(out)"][after])
    assert pole == pytest.approx(1 / (2 * math.pi * RC_TAU), rel=5e-3)


@pytest.mark.parametrize("phase", [
    np.linspace(0, 1, 40),
    np.full(40, 0.2),
    np.random.default_rng(7).normal(size=40),
    np.where(np.arange(40) == 5, np.nan, 0.2),
])
def test_adler_pole_rejects_non_settling_phase(phase):
    time = np.arange(40) / 3.2e9
    with pytest.raises(ValueError):
        measure.adler_pole(time, phase)


def test_adler_pole_needs_enough_samples():
    with pytest.raises(ValueError):
        measure.adler_pole([0.0, 1.0, 2.0, 3.0], [0.0, 0.6, 0.8, 0.9])


# ------------------------------------------------------------------------------
# power_mw
# ------------------------------------------------------------------------------

def test_power_of_a_constant_supply_current():
    time = np.linspace(0, 10 * NS, 11)
    assert measure.power_mw(time, np.full(11, -1e-3), 0.7, 0, 10 * NS) == pytest.approx(0.7)
    assert measure.power_mw(time, np.full(11, 1e-3), 0.7, 0, 10 * NS) == pytest.approx(-0.7)


def test_power_is_weighted_by_time():
    # Dense samples at 2 mA, then sparse ones at 1 mA, so a plain mean reads about 1.4 mW
    time = np.concatenate([np.linspace(0, 1 * NS, 1001), np.linspace(1.001 * NS, 3 * NS, 5)])
    current = np.where(time <= 1 * NS, -2e-3, -1e-3)
    expected = 0.7 * (2 * 1 + 1 * 2) / 3
    assert measure.power_mw(time, current, 0.7, 0, 3 * NS) == pytest.approx(expected, rel=1e-3)


def test_power_window_between_samples():
    time = np.array([0.0, 0.3, 1.1, 2.0, 3.7, 5.0]) * NS
    current = -1e6 * time
    start, stop = 0.8 * NS, 4.2 * NS
    expected = 1e3 * 0.7 * 1e6 * (start + stop) / 2
    assert measure.power_mw(time, current, 0.7, start, stop) == pytest.approx(expected, rel=1e-12)


def test_power_of_the_rc_case(cases):
    data = rc_step(cases)
    start, stop = 0.2 * NS, 5 * NS
    energy = RC_VDD ** 2 / 1e3 * RC_TAU * (math.exp(-(start - RC_START) / RC_TAU)
                                          - math.exp(-(stop - RC_START) / RC_TAU))
    expected = 1e3 * energy / (stop - start)
    assert measure.power_mw(data["time"], data["i(v1)"], RC_VDD, start, stop) == (
        pytest.approx(expected, rel=2e-3))


@pytest.mark.parametrize("time, current, vdd, start, stop", [
    ([0.0, 1.0, 2.0], [-1e-3, -1e-3, -1e-3], 0.7, 0.0, 3.0),
    ([0.0, 1.0, 2.0], [-1e-3, -1e-3, -1e-3], 0.7, 1.5, 1.0),
    ([0.0, 1.0, 2.0], [-1e-3, -1e-3], 0.7, 0.0, 2.0),
    ([0.0, 1.0, 2.0], [-1e-3, float("nan"), -1e-3], 0.7, 0.0, 2.0),
    ([0.0, 1.0, 2.0], [-1e-3, -1e-3, -1e-3], 0.0, 0.0, 2.0),
    ([0.0, 2.0, 1.0], [-1e-3, -1e-3, -1e-3], 0.7, 0.0, 1.0),
])
def test_power_rejects_bad_input(time, current, vdd, start, stop):
    with pytest.raises(ValueError):
        measure.power_mw(time, current, vdd, start, stop)
