# ==============================================================================
# test_dwell.py : window sizes of the ring and ILFD stepped runs
# ==============================================================================

import pytest

from kabloc import blocks

CODE = {"trim": 40, "cal_vctrl": 0.35}
NEXT = {"trim": 41, "cal_vctrl": 0.35}
BAND = {"band": 12, "vctrl": 0.35}


def test_ilfd_default_dwell_is_the_prior():
    length, settle = blocks._ilfd_plan(NEXT, CODE, False, None)
    assert settle == pytest.approx(blocks.code_settle(40, 41))
    assert length - settle == pytest.approx(blocks.ILFD_PERIODS / blocks.ilfd_prior_hz(41))


def test_ilfd_dwell_counted_in_periods_of_the_expected_rate():
    length, settle = blocks._ilfd_plan(NEXT, CODE, False, None, expected=lambda code: 3.2e9,
                                       periods=5)
    assert length - settle == pytest.approx(5 / 3.2e9)


def test_ilfd_first_window_waits_out_the_start():
    _, settle = blocks._ilfd_plan(CODE, None, True, None, expected=lambda code: 3.2e9)
    assert settle == blocks.ILFD_STARTUP


def test_ilfd_rerun_is_sized_from_the_count_seen():
    length, settle = blocks._ilfd_plan(NEXT, CODE, False, (3, 1e-9),
                                       expected=lambda code: 3.2e9, periods=5)
    assert length - settle == pytest.approx(1.5 * 5 * 1e-9 / 3)


def test_ring_default_and_fewer_periods():
    default, settle = blocks._ring_plan(BAND, BAND, False, None)
    fewer, _ = blocks._ring_plan(BAND, BAND, False, None, periods=3)
    prior = blocks.ring_prior_hz(12)
    assert default - settle == pytest.approx(blocks.RING_PERIODS / prior)
    assert fewer - settle == pytest.approx(3 / prior)
