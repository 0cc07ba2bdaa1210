# ==============================================================================
# test_loop_sweep.py : ring sweep points up past the model's lock point
# ==============================================================================

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)


@pytest.mark.parametrize("estimate, top", [
    (0.376, 0.40),
    (0.352, 0.40),
    (0.335, 0.35),
    (0.345, 0.40),
    (0.385, 0.40),
    (0.395, 0.45),
    (0.225, 0.25),
    (0.120, 0.25),
    (0.445, 0.50),
    (0.497, 0.50),
    (0.600, 0.50),
])
def test_sweep_ends_past_estimate(estimate, top):
    points = loop.sweep_points(estimate)
    assert loop.SWEEP[0] == pytest.approx(0.20)
    assert loop.SWEEP[points - 1] == pytest.approx(top)


def test_lock_point_of_part_sweep():
    # 6.4 GHz lies a third of the way from 0.35 to 0.40 V
    table = [5.9e9, 6.0e9, 6.1e9, 6.3e9, 6.6e9]
    vctrl, slope = loop.lock_point(table)
    assert vctrl == pytest.approx(0.35 + 0.05 / 3)
    assert slope == pytest.approx(6e9)


def test_lock_point_outside_part_sweep_fails():
    with pytest.raises(loop.BenchError, match="outside"):
        loop.lock_point([5.9e9, 6.0e9, 6.1e9])
