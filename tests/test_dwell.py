# ==============================================================================
# test_dwell.py : window sizes of the ring and ILFD stepped runs
# ==============================================================================

import importlib.util
import pathlib

import numpy as np
import pytest

from kabloc import blocks

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("osc_bench", ROOT / "benches" / "osc.py")
osc = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(osc)

CODE = {"trim": 40, "cal_vctrl": 0.35}
NEXT = {"trim": 41, "cal_vctrl": 0.35}
BAND = {"band": 12, "vctrl": 0.35}
STEP = {"band": 12, "vctrl": 0.50}


# ------------------------------------------------------------------------------
# Dwell of one ILFD setting
# ------------------------------------------------------------------------------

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


def test_ilfd_dwell_in_a_fraction_of_periods():
    # The mismatch bench's local codes dwell 5 / 0.9 periods of their expected rate
    length, settle = blocks._ilfd_plan(NEXT, CODE, False, None, expected=lambda code: 3.2e9,
                                       periods=5 / 0.9)
    assert length - settle == pytest.approx(5 / (0.9 * 3.2e9), rel=1e-12)


# ------------------------------------------------------------------------------
# Dwell of one ring setting
# ------------------------------------------------------------------------------

def test_ring_default_and_fewer_periods():
    default, settle = blocks._ring_plan(BAND, BAND, False, None)
    fewer, _ = blocks._ring_plan(BAND, BAND, False, None, periods=3)
    prior = blocks.ring_prior_hz(12)
    assert default - settle == pytest.approx(blocks.RING_PERIODS / prior)
    assert fewer - settle == pytest.approx(3 / prior)


def test_ring_dwell_counted_in_periods_of_the_expected_rate():
    length, settle = blocks._ring_plan(STEP, BAND, False, None, periods=4,
                                       expected=lambda setting: 5e9)
    assert settle == blocks.RING_SETTLE_VCTRL
    assert length - settle == pytest.approx(4 / 5e9)


def test_ring_expected_rate_sees_the_setting():
    seen = []
    blocks._ring_plan(STEP, BAND, False, None, expected=lambda setting: seen.append(setting) or 5e9)
    assert seen == [STEP]


def test_ring_rerun_is_sized_from_the_count_seen_not_the_expected_rate():
    length, settle = blocks._ring_plan(BAND, BAND, False, (2, 0.6e-9), periods=4,
                                       expected=lambda setting: 5e9)
    assert length - settle == pytest.approx(1.5 * 4 * 0.6e-9 / 2)


# ------------------------------------------------------------------------------
# Rates of the oscillator bench's windows from its probe
# ------------------------------------------------------------------------------

def test_osc_expected_rates_from_the_end_bands(monkeypatch, tmp_path):
    asked = []

    def probe(folder, settings, **options):
        asked.extend(settings)
        return np.array([8e9, 4e9]), None

    monkeypatch.setattr(blocks, "ring_frequencies", probe)
    rates = osc.expected_rates(tmp_path)
    assert asked == [{"band": 0, "vctrl": 0.20}, {"band": 31, "vctrl": 0.20}]
    assert rates.size == 32
    assert rates[0] == pytest.approx(osc.PROBE_MARGIN * 8e9)
    assert rates[31] == pytest.approx(osc.PROBE_MARGIN * 4e9)

    # Periods of 125 ps and 250 ps, so band 15 lies at 125 + 15 / 31 * 125 ps
    assert rates[15] == pytest.approx(osc.PROBE_MARGIN / (125e-12 * (1 + 15 / 31)))
