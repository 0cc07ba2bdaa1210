# ==============================================================================
# test_loopfilter.py : filter values from a swept admittance
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import loopfilter

R1, C1, C2 = 8.2e3, 8.8e-12, 0.28e-12
SWEEP = np.logspace(5, 9, 81)


def test_fit_recovers_the_plan_filter():
    r1, c1, c2, error = loopfilter.fit(SWEEP, loopfilter.admittance(SWEEP, R1, C1, C2))
    assert r1 == pytest.approx(R1, rel=1e-9)
    assert c1 == pytest.approx(C1, rel=1e-9)
    assert c2 == pytest.approx(C2, rel=1e-9)
    assert error < 1e-9


def test_decade_large_c2_reads_a_tenth_of_the_ratio():
    _, c1, c2, _ = loopfilter.fit(SWEEP, loopfilter.admittance(SWEEP, R1, C1, 10 * C2))
    assert c1 / c2 == pytest.approx(C1 / C2 / 10, rel=1e-9)


def test_small_parasitic_pole_is_absorbed_within_tolerance():
    # 50 fF between R1 and C1 with a 300 Ohm switch, as the hold switch adds
    s = 2j * math.pi * SWEEP
    branch = R1 + 1 / (s * 50e-15 + 1 / (300 + 1 / (s * C1)))
    current = s * C2 + 1 / branch
    r1, c1, c2, error = loopfilter.fit(SWEEP, current)
    assert error < loopfilter.FIT_TOL
    assert c1 / c2 == pytest.approx(C1 / C2, rel=0.01)
    assert r1 == pytest.approx(R1 + 300, rel=0.01)


def test_an_admittance_of_another_shape_raises():
    # A plain resistor cannot be written as the filter
    current = np.full(SWEEP.size, 1 / 10e3, dtype=complex)
    with pytest.raises(ValueError):
        loopfilter.fit(SWEEP, current)


def test_a_poor_fit_raises():
    current = loopfilter.admittance(SWEEP, R1, C1, C2)
    current[40] *= 1.05
    with pytest.raises(ValueError, match="misses"):
        loopfilter.fit(SWEEP, current)


@pytest.mark.parametrize("frequency, current", [
    (SWEEP[:5], loopfilter.admittance(SWEEP[:5], R1, C1, C2)),
    (SWEEP[::-1], loopfilter.admittance(SWEEP[::-1], R1, C1, C2)),
    (SWEEP, np.where(SWEEP > 1e8, np.nan, loopfilter.admittance(SWEEP, R1, C1, C2))),
    (SWEEP, np.zeros(SWEEP.size, dtype=complex)),
])
def test_bad_input_raises(frequency, current):
    with pytest.raises(ValueError):
        loopfilter.fit(frequency, current)

