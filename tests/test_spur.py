# ==============================================================================
# test_spur.py : ripple, static offset and FM sideband arithmetic
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import spur

F_REF = 400e6
T_REF = 1 / F_REF


def trace(cycles=20, points=400):
    return np.linspace(0.0, cycles * T_REF, cycles * points + 1)


# ------------------------------------------------------------------------------
# Sideband
# ------------------------------------------------------------------------------

def test_sideband_known_answer():
    # 3 GHz/V and 0.2 mV peak: beta = 1.5e-3, sideband 7.5e-4, -62.50 dBc
    assert spur.sideband_dbc(3e9, 0.2e-3, F_REF) == pytest.approx(-62.4988, abs=1e-3)


def test_sideband_scales_as_amplitude():
    base = spur.sideband_dbc(3e9, 0.2e-3, F_REF)
    assert spur.sideband_dbc(3e9, 0.4e-3, F_REF) - base == pytest.approx(6.0206, abs=1e-3)
    assert spur.sideband_dbc(6e9, 0.2e-3, F_REF) - base == pytest.approx(6.0206, abs=1e-3)


def test_sideband_is_not_the_index_itself():
    # beta rather than beta / 2 would read 6.02 dB high
    assert spur.sideband_dbc(3e9, 0.2e-3, F_REF) < 20 * math.log10(1.5e-3) - 6.0


@pytest.mark.parametrize("kvco, amplitude, f_ref", [
    (0.0, 1e-3, F_REF), (-3e9, 1e-3, F_REF), (3e9, 0.0, F_REF), (3e9, float("nan"), F_REF),
    (3e9, 1e-3, 0.0), ("3e9", 1e-3, F_REF), (None, 1e-3, F_REF)])
def test_sideband_refuses_bad_input(kvco, amplitude, f_ref):
    with pytest.raises(ValueError):
        spur.sideband_dbc(kvco, amplitude, f_ref)


def test_sideband_refuses_wideband():
    with pytest.raises(ValueError):
        spur.sideband_dbc(3e9, 0.1, F_REF)


# ------------------------------------------------------------------------------
# Ripple
# ------------------------------------------------------------------------------

def test_ripple_known_amplitude():
    time = trace()
    values = 0.35 + 1e-3 * np.sin(2 * np.pi * F_REF * time + 0.7)
    amplitude, drift = spur.ripple_amplitude(time, values, F_REF, 2 * T_REF, 16)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert drift == pytest.approx(0.0, abs=1e-9)


def test_ripple_ignores_harmonics_and_drift():
    time = trace()
    values = (0.35 + 1e-3 * np.cos(2 * np.pi * F_REF * time)
              + 3e-3 * np.cos(4 * np.pi * F_REF * time) + 5e-5 * time / T_REF)
    amplitude, drift = spur.ripple_amplitude(time, values, F_REF, 2 * T_REF, 16)
    assert amplitude == pytest.approx(1e-3, rel=1e-3)
    assert drift == pytest.approx(5e-5, rel=1e-3)


def test_ripple_of_pulse_train():
    # Rectangular pulses of height h and duty d: fundamental 2 h sin(pi d) / pi
    duty = 0.1
    corners = [0.0, 1e-15, duty * T_REF, duty * T_REF + 1e-15]
    time = np.array([cycle * T_REF + corner for cycle in range(20) for corner in corners])
    values = np.tile([0.0, 2e-3, 2e-3, 0.0], 20)
    amplitude, _ = spur.ripple_amplitude(time, values, F_REF, 2 * T_REF - 1e-13, 16)
    assert amplitude == pytest.approx(2 * 2e-3 * math.sin(math.pi * duty) / math.pi, rel=1e-4)


@pytest.mark.parametrize("start, cycles", [(2 * T_REF, 19), (-T_REF, 4), (0.0, 0), (0.0, 2.5)])
def test_ripple_refuses_a_read_outside_the_run(start, cycles):
    time = trace()
    with pytest.raises(ValueError):
        spur.ripple_amplitude(time, np.zeros_like(time), F_REF, start, cycles)


def test_ripple_refuses_garbled_trace():
    time = trace()
    values = np.zeros_like(time)
    values[5] = np.nan
    with pytest.raises(ValueError):
        spur.ripple_amplitude(time, values, F_REF, 0.0, 4)
    with pytest.raises(ValueError):
        spur.ripple_amplitude(time[::-1], values, F_REF, 0.0, 4)
    with pytest.raises(ValueError):
        spur.ripple_amplitude(time[:-1], np.zeros_like(time), F_REF, 0.0, 4)


# ------------------------------------------------------------------------------
# Net charge and the zero-charge phase
# ------------------------------------------------------------------------------

def test_net_charge_of_narrow_pulses():
    # 20 uA for 30 ps a cycle is 0.6 fC, on a grid too coarse for a resampler
    time = np.sort(np.concatenate([np.arange(12) * T_REF + offset
                                   for offset in (0.0, 1e-15, 30e-12, 30.001e-12)]))
    current = np.where((time % T_REF > 0.5e-15) & (time % T_REF < 30.0005e-12), 20e-6, 0.0)
    charge = spur.net_charge(time, current, T_REF, T_REF - 1e-12, 8)
    assert charge == pytest.approx(0.6e-15, rel=1e-3)


def test_net_charge_refuses_a_short_run():
    time = trace(cycles=4)
    with pytest.raises(ValueError):
        spur.net_charge(time, np.zeros_like(time), T_REF, T_REF, 4)


def test_zero_charge_phase_known_answer():
    gain = 40e-6
    phases = [-10e-12, 0.0, 10e-12]
    charges = [gain * (phase - 3e-12) for phase in phases]
    phase, found = spur.zero_charge_phase(phases, charges)
    assert phase == pytest.approx(3e-12, abs=1e-16)
    assert found == pytest.approx(gain, rel=1e-9)


def test_zero_charge_phase_catches_a_swapped_sign():
    phases = [-10e-12, 0.0, 10e-12]
    with pytest.raises(ValueError):
        spur.zero_charge_phase(phases, [-40e-6 * (phase - 3e-12) for phase in phases])


def test_zero_charge_phase_refuses_a_bend():
    phases = [-10e-12, 0.0, 10e-12]
    with pytest.raises(ValueError):
        spur.zero_charge_phase(phases, [1e-16, 2e-16, 8e-16])


@pytest.mark.parametrize("phases, charges", [
    ([0.0], [1e-16]), ([1e-12, 1e-12], [1e-16, 2e-16]), ([0.0, 1e-12], [1e-16]),
    ([0.0, float("nan")], [1e-16, 2e-16])])
def test_zero_charge_phase_refuses_bad_input(phases, charges):
    with pytest.raises(ValueError):
        spur.zero_charge_phase(phases, charges)
