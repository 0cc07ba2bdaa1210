# ==============================================================================
# test_loopgain.py : known answers of the loop equation
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import loopgain

# Nominal loop of the architecture
NOMINAL = {"icp":   40e-6,
           "kvco":  3e9,
           "r1":    8.2e3,
           "c1":    8.8e-12,
           "c2":    8.8e-12 / 32,
           "ratio": 16,
           "t_ref": 2.5e-9,
           "pole":  250e6}


def varied(**changes):
    return dict(NOMINAL, **changes)


# ------------------------------------------------------------------------------
# Nominal answers
# ------------------------------------------------------------------------------

def test_nominal_bandwidth_and_margin():
    assert loopgain.bandwidth(**NOMINAL) == pytest.approx(9.645e6, rel=2e-3)
    assert loopgain.phase_margin(**NOMINAL) == pytest.approx(63.02, abs=0.1)


def test_nominal_zero_and_ripple_pole():
    assert loopgain.zero_hz(8.2e3, 8.8e-12) == pytest.approx(2.206e6, rel=1e-3)
    assert loopgain.ripple_pole_hz(8.2e3, 8.8e-12, 8.8e-12 / 32) == pytest.approx(72.78e6, rel=1e-3)


def test_gain_is_unity_at_the_bandwidth():
    fc = loopgain.bandwidth(**NOMINAL)
    assert abs(loopgain.open_loop([fc], **NOMINAL)[0]) == pytest.approx(1, abs=1e-9)


def test_phase_agrees_with_the_complex_gain():
    f = np.logspace(5, 8.5, 50)
    direct = np.degrees(np.unwrap(np.angle(loopgain.open_loop(f, **NOMINAL))))
    direct -= 360 * np.round((direct[0] - loopgain.phase_deg(f[:1], **NOMINAL)[0]) / 360)
    assert np.allclose(direct, loopgain.phase_deg(f, **NOMINAL), atol=1e-6)


# ------------------------------------------------------------------------------
# Slips the figures must show
# ------------------------------------------------------------------------------

def test_double_pump_current_moves_the_bandwidth():
    fc = loopgain.bandwidth(**varied(icp=80e-6))
    assert fc > 1.6 * loopgain.bandwidth(**NOMINAL)
    assert fc == pytest.approx(18.48e6, rel=2e-3)
    assert loopgain.phase_margin(**varied(icp=80e-6)) == pytest.approx(56.40, abs=0.1)


def test_delay_sign_lowers_the_margin():
    # The delay costs 360 fc Tref/2, about 4.3 degrees at the nominal crossing.
    fc = loopgain.bandwidth(**NOMINAL)
    delay = 360 * fc * NOMINAL["t_ref"] / 2
    without = loopgain.phase_margin(**varied(t_ref=1e-15))
    assert without - loopgain.phase_margin(**NOMINAL) == pytest.approx(delay, abs=0.05)
    assert delay == pytest.approx(4.34, abs=0.05)


def test_ilfd_pole_lowers_the_margin():
    assert loopgain.phase_margin(**varied(pole=91e6)) == pytest.approx(59.20, abs=0.1)
    assert loopgain.phase_margin(**varied(pole=1e12)) == pytest.approx(
        63.02 + math.degrees(math.atan(9.645e6 / 250e6)), abs=0.15)


def test_small_resistor_breaks_the_margin():
    assert loopgain.bandwidth(**varied(r1=820)) == pytest.approx(4.624e6, rel=2e-3)
    assert loopgain.phase_margin(**varied(r1=820)) == pytest.approx(8.34, abs=0.1)


# ------------------------------------------------------------------------------
# Adler pole
# ------------------------------------------------------------------------------

def test_adler_pole_at_the_centre():
    # 16 % at 6.4 GHz: the output's half range is 6.4e9 * 0.16 / 4
    assert loopgain.adler_pole(5.888e9, 6.912e9, 6.4e9) == pytest.approx(256e6, rel=1e-9)


def test_adler_pole_off_centre_both_sides():
    # The review's case: 8 % range, 2.8 % offset at the output, 91 MHz
    centre = 6.4e9
    low, high = centre * 0.96, centre * 1.04
    above = loopgain.adler_pole(low, high, centre * 1.028)
    below = loopgain.adler_pole(low, high, centre * 0.972)
    assert above == pytest.approx(below, rel=1e-9)
    assert above == pytest.approx(91.4e6, rel=2e-3)


def test_adler_pole_outside_range_fails():
    with pytest.raises(ValueError, match="outside"):
        loopgain.adler_pole(6.0e9, 6.8e9, 6.9e9)
    with pytest.raises(ValueError, match="order"):
        loopgain.adler_pole(6.8e9, 6.0e9, 6.4e9)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("key, value", [("icp", 0), ("kvco", -3e9), ("c2", float("nan")),
                                        ("pole", "fast"), ("r1", None)])
def test_garbled_parameter_fails(key, value):
    with pytest.raises(ValueError):
        loopgain.bandwidth(**varied(**{key: value}))


def test_missing_or_unknown_parameter_fails():
    values = dict(NOMINAL)
    del values["t_ref"]
    with pytest.raises(ValueError, match="missing"):
        loopgain.phase_margin(**values)
    with pytest.raises(ValueError, match="unknown"):
        loopgain.phase_margin(**varied(n=16))


def test_no_crossing_fails():
    # A gain so small that G never reaches unity above the grid's low end
    with pytest.raises(ValueError, match="crosses unity 0 times"):
        loopgain.bandwidth(**varied(icp=1e-30))
