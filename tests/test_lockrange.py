# ==============================================================================
# test_lockrange.py : known-answer tests of the ILFD locking-range theory
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import lockrange

F = 6.4e9


def clipped_cosine_ratio(ratio):
    """C3 / C1 of a cosine of amplitude ratio clipped at +/- 1, in closed form."""
    edge = math.acos(1 / ratio)
    first = math.sin(edge) + ratio * (math.pi / 4 - edge / 2 - math.sin(2 * edge) / 4)
    third = math.sin(3 * edge) / 3 - ratio / 2 * (math.sin(4 * edge) / 4 + math.sin(2 * edge) / 2)
    return third / first


# ------------------------------------------------------------------------------
# Describing-function range
# ------------------------------------------------------------------------------

def test_range_of_efficiency_015_is_about_30_pct():
    found = lockrange.describing_function_range(0.15)
    assert found == pytest.approx(0.30540, rel=1e-3)
    assert 0.29 < found < 0.32


def test_range_catches_a_factor_of_two_and_a_swapped_sign():
    assert lockrange.describing_function_range(0.30) == pytest.approx(0.59674, rel=1e-3)
    swapped = lockrange.describing_function_range(0.15, third_ratio=1 / 3)
    assert swapped == pytest.approx(0.15659, rel=1e-3)
    assert lockrange.describing_function_range(0.15, stages=5) == pytest.approx(0.16686, rel=1e-3)


def test_range_is_linear_for_small_injection():
    small = lockrange.describing_function_range(1e-4)
    assert small == pytest.approx(4 / (3 * math.sin(2 * math.pi / 3)) * 4 / 3 * 1e-4, rel=1e-6)
    assert lockrange.describing_function_range(0.0) == 0.0


@pytest.mark.parametrize("efficiency, stages", [(-0.1, 3), (float("nan"), 3), ("high", 3),
                                                (0.15, 2), (0.15, 3.5), (2.0, 3)])
def test_range_refuses_bad_input(efficiency, stages):
    with pytest.raises(ValueError):
        lockrange.describing_function_range(efficiency, stages=stages)


# ------------------------------------------------------------------------------
# Mixer gain against swing ratio
# ------------------------------------------------------------------------------

def test_mixer_ratio_ends():
    assert lockrange.mixer_ratio(1e6) == pytest.approx(-1 / 3, abs=2e-3)
    assert lockrange.mixer_ratio(0.8) == pytest.approx(0.0, abs=1e-12)
    assert lockrange.mixer_ratio(1.0) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("ratio", [1.5, 2.0, 4.0, 10.0])
def test_mixer_ratio_matches_closed_form(ratio):
    assert lockrange.mixer_ratio(ratio) == pytest.approx(clipped_cosine_ratio(ratio), abs=2e-4)


def test_low_swing_ratio_cuts_the_range():
    square = lockrange.predicted_range(0.15, 1e6)
    low = lockrange.predicted_range(0.15, 2.0)
    assert square == pytest.approx(0.30540, rel=3e-3)
    assert low < square
    assert lockrange.predicted_range(0.15, 0.5) == pytest.approx(
        lockrange.describing_function_range(0.15, 0.0), rel=1e-9)
    assert lockrange.predicted_range(0.15, 1e6, loss=0.5) == pytest.approx(
        lockrange.describing_function_range(0.075), rel=3e-3)


@pytest.mark.parametrize("ratio, loss", [(0.0, 1.0), (-2.0, 1.0), (4.0, 1.5), (4.0, -0.1),
                                         (float("inf"), 1.0)])
def test_predicted_range_refuses_bad_input(ratio, loss):
    with pytest.raises(ValueError):
        lockrange.predicted_range(0.15, ratio, loss)


# ------------------------------------------------------------------------------
# Fourier component over whole periods
# ------------------------------------------------------------------------------

def uneven_times(stop, count=20001, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


def test_fourier_of_known_tones():
    time = uneven_times(4e-9)
    wave = 0.3 + 0.2 * np.cos(2 * np.pi * F * time + 0.4) + 0.05 * np.cos(6 * np.pi * F * time)
    mean, first = lockrange.fourier(time, wave, F, 0.5e-9, 16)
    _, third = lockrange.fourier(time, wave, F, 0.5e-9, 16, harmonic=3)
    assert mean == pytest.approx(0.3, abs=1e-4)
    assert first == pytest.approx(0.2, rel=1e-3)
    assert third == pytest.approx(0.05, rel=1e-2)


def test_fourier_of_a_square_wave():
    time = np.linspace(0, 3e-9, 300001)
    wave = np.where(np.sin(2 * np.pi * F * time) >= 0, 1.0, -1.0)
    mean, first = lockrange.fourier(time, wave, F, 0.2e-9, 12)
    assert mean == pytest.approx(0.0, abs=2e-3)
    assert first == pytest.approx(4 / math.pi, rel=2e-3)
    _, third = lockrange.fourier(time, wave, F, 0.2e-9, 12, harmonic=3)
    assert third == pytest.approx(4 / (3 * math.pi), rel=5e-3)


def test_fourier_needs_whole_periods_inside_the_record():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(ValueError):
        lockrange.fourier(time, np.cos(2 * np.pi * F * time), F, 0.5e-9, 4)
    with pytest.raises(ValueError):
        lockrange.fourier(time, np.cos(2 * np.pi * F * time), F, 0.0, 2.5)


@pytest.mark.parametrize("time, wave", [
    ([0.0, 2e-9, 1e-9], [0.0, 1.0, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, float("nan"), 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.0]),
    (["a", "b"], [0.0, 1.0])])
def test_fourier_refuses_garbled_traces(time, wave):
    with pytest.raises(ValueError):
        lockrange.fourier(time, wave, 1e9, 0.0, 1)


def test_whole_periods_from_edges():
    edges = np.arange(40) / F
    first, rate, count = lockrange.whole_periods(edges, 3.5 / F, 30.2 / F)
    assert first == pytest.approx(4 / F)
    assert rate == pytest.approx(F)
    assert count == 26
    with pytest.raises(ValueError):
        lockrange.whole_periods(edges, 0, 1.5 / F)
    with pytest.raises(ValueError):
        lockrange.whole_periods(edges[::-1], 0, 1)


# ------------------------------------------------------------------------------
# Injection efficiency
# ------------------------------------------------------------------------------

def test_efficiency_of_a_known_drain_current():
    time = uneven_times(3e-9)
    current = 40e-6 + 12e-6 * np.cos(2 * np.pi * F * time + 1.0) + 3e-6 * np.cos(4 * np.pi * F * time)
    found = lockrange.injection_efficiency(time, current, F, 0.1e-9, 16)
    assert found == pytest.approx(0.15, rel=2e-3)
    assert not found == pytest.approx(0.30, rel=0.1)


def test_efficiency_refuses_a_reversed_current():
    time = np.linspace(0, 2e-9, 20001)
    with pytest.raises(ValueError):
        lockrange.injection_efficiency(time, -40e-6 + 5e-6 * np.cos(2 * np.pi * F * time), F,
                                       0.0, 8)


# ------------------------------------------------------------------------------
# Tail node
# ------------------------------------------------------------------------------

def test_tail_node_from_impedance():
    omega = 2 * math.pi * 1e8
    conductance, capacitance = lockrange.tail_node(1e8, 1 / complex(1.2e-3, omega * 20e-15))
    assert conductance == pytest.approx(1.2e-3, rel=1e-9)
    assert capacitance == pytest.approx(20e-15, rel=1e-9)


def test_tail_node_reads_an_inductive_tail_as_negative():
    _, capacitance = lockrange.tail_node(1e8, complex(800, 20))
    assert capacitance < 0
    assert lockrange.tail_loss(1e-3, capacitance, 1e8) == pytest.approx(
        lockrange.tail_loss(1e-3, -capacitance, 1e8))


@pytest.mark.parametrize("impedance", [complex(-800, -20), 0, "x", complex(float("nan"), 1)])
def test_tail_node_refuses_other_impedances(impedance):
    with pytest.raises(ValueError):
        lockrange.tail_node(1e8, impedance)


def test_tail_loss_and_saturation_voltage():
    capacitance = 1e-3 / (2 * math.pi * F)
    assert lockrange.tail_loss(1e-3, capacitance, F) == pytest.approx(1 / math.sqrt(2))
    assert lockrange.tail_loss(1e-3, 0.0, F) == 1.0
    assert lockrange.tail_loss(1e-3, 2 * capacitance, F) == pytest.approx(1 / math.sqrt(5))
    assert lockrange.saturation_voltage(38e-6, 1.22e-3) == pytest.approx(0.062295, rel=1e-4)
    with pytest.raises(ValueError):
        lockrange.saturation_voltage(38e-6, -1e-3)
    with pytest.raises(ValueError):
        lockrange.tail_loss(0.0, capacitance, F)


def test_adler_half_range():
    assert lockrange.adler_half_range(3e8, 4e8) == pytest.approx(5e8)
    assert lockrange.adler_half_range(3e8, -4e8) == pytest.approx(5e8)
    assert lockrange.adler_half_range(3e8, 0.0) == pytest.approx(3e8)
    with pytest.raises(ValueError):
        lockrange.adler_half_range(0.0, 1e8)


# ------------------------------------------------------------------------------
# Drift margin
# ------------------------------------------------------------------------------

def test_drift_margin_in_lock_from_the_pole():
    # centre 6.336 GHz against a 6.4 GHz drive, pole 0.48 GHz: range 0.4842 GHz
    offset, margin = lockrange.drift_margin(3.2e9, 6.4e9, True, 0.48e9, -0.01, 0.14)
    assert offset == pytest.approx(-1.0)
    assert margin == pytest.approx(100 * (math.hypot(0.48e9, 0.064e9) - 0.064e9) / 6.4e9)
    assert margin == pytest.approx(6.566, rel=1e-3)


def test_drift_margin_out_of_lock_from_the_calibration_range():
    offset, margin = lockrange.drift_margin(2.4e9, 6.4e9, False, None, 0.0, 0.14)
    assert offset == pytest.approx(-25.0)
    assert margin == pytest.approx(-11.0)
    offset, margin = lockrange.drift_margin(4.0e9, 6.4e9, False, None, 0.0, 0.14)
    assert offset == pytest.approx(25.0)
    assert margin == pytest.approx(-11.0)


@pytest.mark.parametrize("arguments", [(0.0, 6.4e9, True, 1e8, 0.0, 0.1),
                                       (3.2e9, 6.4e9, True, None, 0.0, 0.1),
                                       (3.2e9, 6.4e9, False, None, 0.0, None),
                                       (3.2e9, float("nan"), True, 1e8, 0.0, 0.1)])
def test_drift_margin_refuses_missing_input(arguments):
    with pytest.raises(ValueError):
        lockrange.drift_margin(*arguments)
