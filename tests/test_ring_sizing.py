# ==============================================================================
# test_ring_sizing.py : ring windows sized from an expected rate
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

BAND = {"band": 12, "vctrl": 0.35}
STEP = {"band": 12, "vctrl": 0.50}


# ------------------------------------------------------------------------------
# Dwell of one ring setting
# ------------------------------------------------------------------------------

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
