# ==============================================================================
# test_jitter.py : known answers of the random-jitter budget
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import jitter, measure

PS = 1e-12
FF = 1e-15

NOMINAL = {"icp":   40e-6,
           "kvco":  3e9,
           "r1":    8.2e3,
           "c1":    8.8e-12,
           "c2":    8.8e-12 / 32,
           "ratio": 16,
           "t_ref": 2.5e-9,
           "pole":  250e6}


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

# Relaxation oscillator: a node of CAP charged by CURRENT from 0 to THRESHOLD,
# then reset. A kick of charge q during the ramp lifts the node by q/CAP, so
# every later crossing comes q/CURRENT early, a phase step of 2 pi q/(CAP THRESHOLD).
CAP       = 10 * FF
THRESHOLD = 0.5
CURRENT   = 32e-6
PERIOD    = CAP * THRESHOLD / CURRENT


def ramp(kicks, charges, cycles=40, step=0.05 * PS):
    time = np.arange(0, cycles * PERIOD, step)
    advance = np.zeros_like(time)
    for at, charge in zip(kicks, charges):
        advance += np.where(time > at, charge / CURRENT, 0.0)
    return time, THRESHOLD * ((time + advance) / PERIOD % 1.0)


def ramp_edges(kicks, charges, **options):
    time, volts = ramp(kicks, charges, **options)
    return measure.crossings(time, volts, THRESHOLD / 2, "rise")


def write(path, text):
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Impulse sensitivity
# ------------------------------------------------------------------------------

def test_kick_on_a_known_capacitance_gives_its_phase_step():
    charge = 0.2 * FF
    kicks = [6.1 * PERIOD, 16.3 * PERIOD, 26.2 * PERIOD]
    edges = ramp_edges(kicks, [charge] * 3)
    phases, steps = jitter.phase_steps(edges, kicks, PERIOD)
    assert steps == pytest.approx([2 * math.pi * charge / (CAP * THRESHOLD)] * 3, rel=1e-3)

    # Phase from the crossing at half the ramp, each kick advancing the later ones
    advance = charge / (CAP * THRESHOLD)
    assert phases == pytest.approx(2 * math.pi * np.array([0.6, 0.8 + advance, 0.7 + 2 * advance]),
                                   abs=1e-3)


def test_charge_out_of_the_node_is_a_negative_step():
    charge = 0.2 * FF
    kicks = [6.1 * PERIOD, 16.3 * PERIOD]
    _, out = jitter.phase_steps(ramp_edges(kicks, [-charge] * 2), kicks, PERIOD)
    _, twice = jitter.phase_steps(ramp_edges(kicks, [2 * charge] * 2), kicks, PERIOD)
    step = 2 * math.pi * charge / (CAP * THRESHOLD)
    assert out == pytest.approx([-step] * 2, rel=1e-3)
    assert twice == pytest.approx([2 * step] * 2, rel=1e-3)


def test_a_creeping_period_leaves_the_step_alone():
    # The period falls by 0.2 % over 60 cycles, as the ring's did at the slow corner
    count = np.arange(60)
    edges = PERIOD * (count - 0.001 * count ** 2 / 60)
    kicks = [10.3 * PERIOD, 30.3 * PERIOD, 50.3 * PERIOD]
    shift = 0.01 * PERIOD
    for kick in kicks:
        edges = np.where(edges > kick, edges - shift, edges)
    _, steps = jitter.phase_steps(edges, kicks, PERIOD)
    assert steps == pytest.approx([2 * math.pi * 0.01] * 3, rel=0.02)


def test_a_kick_back_across_mid_rail_is_one_edge():
    time = np.arange(0, 10e-9, 0.1 * PS)
    volts = 0.35 - 0.35 * np.cos(2 * math.pi * time / 1e-9)
    glitch = (time > 4.2505e-9) & (time < 4.253e-9)
    volts[glitch] -= 0.05
    assert np.count_nonzero(np.diff(volts[time > 4.2e-9][:1000] > 0.35)) == 3
    edges = jitter.rising_edges(time, volts, 0.7)
    expected = 0.25e-9 + 1e-9 * np.arange(10)
    expected[4] = 4.253e-9
    assert edges == pytest.approx(expected, abs=0.2 * PS)


def test_period_of_even_edges_and_a_missing_edge():
    edges = 1e-9 + PERIOD * np.arange(12)
    assert jitter.period_of(edges) == pytest.approx(PERIOD, rel=1e-9)
    with pytest.raises(jitter.BudgetError):
        jitter.period_of(np.delete(edges, 5))
    with pytest.raises(jitter.BudgetError):
        jitter.period_of(edges[:2])


def test_a_missing_edge_near_a_kick_fails():
    kicks = [6.1 * PERIOD, 16.3 * PERIOD]
    edges = ramp_edges(kicks, [0.2 * FF] * 2)
    after = np.flatnonzero(edges > kicks[0] + 2.5 * PERIOD)[0]
    with pytest.raises(jitter.BudgetError):
        jitter.phase_steps(np.delete(edges, after), kicks, PERIOD)


def test_kicks_too_close_fail():
    edges = ramp_edges([], [])
    with pytest.raises(jitter.BudgetError):
        jitter.phase_steps(edges, [6.1 * PERIOD, 9.1 * PERIOD], PERIOD)


def test_cycle_interpolation_is_periodic_and_refuses_gaps():
    phases = np.linspace(0, 2 * math.pi, 24, endpoint=False) + 0.1
    grid = jitter.on_cycle(phases, np.sin(phases), points=360)
    assert np.mean(grid) == pytest.approx(0, abs=1e-3)
    assert np.sqrt(np.mean(grid ** 2)) == pytest.approx(math.sqrt(0.5), rel=1e-2)
    with pytest.raises(jitter.BudgetError):
        jitter.on_cycle(phases[:12], np.sin(phases[:12]))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_white_noise_through_a_flat_sensitivity():
    f = np.array([1e6, 1e7])
    h = np.full(360, 2e14)
    white, flicker = jitter.ring_phase_noise(f, h, np.full(360, 3e-23), np.zeros(360))
    assert white == pytest.approx(3 * 2e14 ** 2 * 3e-23 / (2 * math.pi * f) ** 2, rel=1e-9)
    assert flicker == pytest.approx([0, 0])


def test_flicker_sees_only_the_mean_sensitivity():
    f = np.array([1e6])
    x = np.arange(360) * 2 * math.pi / 360
    b = np.full(360, 1e-17)
    _, odd = jitter.ring_phase_noise(f, 2e14 * np.sin(x), np.zeros(360), b)
    _, offset = jitter.ring_phase_noise(f, 2e14 * (np.sin(x) + 0.5), np.zeros(360), b)
    assert odd[0] == pytest.approx(0, abs=1e-20)
    assert offset[0] == pytest.approx(3 * 1e14 ** 2 * 1e-17 / 1e6 / (2 * math.pi * 1e6) ** 2,
                                      rel=1e-6)


def test_white_noise_weights_the_sensitivity_where_the_noise_is():
    # Noise only where the sensitivity is zero gives nothing
    x = np.arange(360) * 2 * math.pi / 360
    h = np.where(x < math.pi, 1e14, 0.0)
    white, _ = jitter.ring_phase_noise(np.array([1e6]), h, np.where(x < math.pi, 0, 1e-22),
                                       np.zeros(360))
    assert white[0] == 0


def test_frequency_gain_of_a_slow_signal():
    h = np.full(360, 1e14)
    assert jitter.frequency_gain(h, np.full(360, -2e-3)) == pytest.approx(
        3 * 1e14 * -2e-3 / (2 * math.pi), rel=1e-9)
    assert jitter.frequency_gain(-h, np.full(360, -2e-3)) > 0


def test_common_noise_reaches_the_phase_only_at_multiples_of_the_stage_count():
    x = np.arange(360) * 2 * math.pi / 360
    h = np.full(360, 1e14)
    third = jitter.harmonic_gain(h, 1e-3 * np.cos(3 * x), 3)
    assert third == pytest.approx(3 * 1e14 * 1e-3 / 2 / (2 * math.pi), rel=1e-9)
    assert jitter.harmonic_gain(h, 1e-3 * np.cos(x), 1) == pytest.approx(0, abs=1e-6 * third)
    assert jitter.harmonic_gain(h, 1e-3 * np.cos(x), 3) == pytest.approx(0, abs=1e-6 * third)


# ------------------------------------------------------------------------------
# Integration to jitter
# ------------------------------------------------------------------------------

def test_flat_density_integrates_to_its_rms():
    grid = jitter.band_grid()
    assert grid[0] == pytest.approx(1e6) and grid[-1] == pytest.approx(100e6)
    sigma = jitter.rms_jitter(grid, np.full(grid.size, 1e-12), 6.4e9)
    assert sigma == pytest.approx(math.sqrt(1e-12 * 99e6) / (2 * math.pi * 6.4e9), rel=1e-9)
    assert jitter.rms_jitter(grid, np.full(grid.size, 4e-12), 6.4e9) == pytest.approx(2 * sigma)


def test_one_over_f_squared_integrates_to_its_rms():
    grid = jitter.band_grid()
    sigma = jitter.rms_jitter(grid, 1e3 / grid ** 2, 6.4e9)
    assert sigma == pytest.approx(math.sqrt(1e3 * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 6.4e9),
                                  rel=1e-3)


def test_negative_or_misordered_density_fails():
    grid = jitter.band_grid()
    with pytest.raises(jitter.BudgetError):
        jitter.rms_jitter(grid, -np.ones(grid.size), 6.4e9)
    with pytest.raises(jitter.BudgetError):
        jitter.rms_jitter(grid[::-1], np.ones(grid.size), 6.4e9)


# ------------------------------------------------------------------------------
# Loop shaping
# ------------------------------------------------------------------------------

def test_ring_noise_is_high_passed():
    shape = jitter.transfers(np.array([1e5, 1e9, 1e10]), NOMINAL)["ring"]
    assert shape[0] < 1e-3
    assert shape[1] == pytest.approx(1, abs=0.05)
    assert shape[2] == pytest.approx(1, abs=0.01)


def test_pump_noise_is_low_passed_from_its_gain():
    shape = jitter.transfers(np.array([1e4, 1e9]), NOMINAL)["pump"]
    assert shape[0] == pytest.approx((2 * math.pi * 16 / 40e-6) ** 2, rel=0.01)
    assert shape[1] < 1e-4 * shape[0]


def test_resistor_noise_is_band_passed():
    f = np.logspace(4, 10, 61)
    shape = jitter.transfers(f, NOMINAL)["resistor"]
    peak = f[np.argmax(shape)]
    assert 2e6 < peak < 30e6
    assert shape[0] < 1e-3 * shape.max() and shape[-1] < 1e-3 * shape.max()


def test_double_pump_current_halves_the_pump_gain():
    base = jitter.transfers(np.array([1e4]), NOMINAL)["pump"][0]
    twice = jitter.transfers(np.array([1e4]), dict(NOMINAL, icp=80e-6))["pump"][0]
    assert twice == pytest.approx(base / 4, rel=0.01)


# ------------------------------------------------------------------------------
# Noise files
# ------------------------------------------------------------------------------

SPECTRUM = """ frequency           onoise_spectrum
 1.000000000000e+06  6.0e-12
 1.000000000000e+07  5.5e-12
 1.000000000000e+08  5.4e-12
"""


def test_noise_file_reads_as_a_density(tmp_path):
    f, density = jitter.read_noise(write(tmp_path / "ring.dat", SPECTRUM))
    assert f.tolist() == [1e6, 1e7, 1e8]
    assert density[0] == pytest.approx(36e-24)


@pytest.mark.parametrize("text", [
    "",
    SPECTRUM.replace("onoise_spectrum", "inoise_spectrum"),
    SPECTRUM.replace("5.5e-12", "5.5e-12 oops"),
    SPECTRUM.replace("5.5e-12", "0"),
    SPECTRUM.replace("5.5e-12", "nan"),
    SPECTRUM.replace("1.000000000000e+07", "1.000000000000e+09"),
])
def test_garbled_noise_file_fails(tmp_path, text):
    with pytest.raises(jitter.BudgetError):
        jitter.read_noise(write(tmp_path / "ring.dat", text))


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(jitter.BudgetError):
        jitter.read_noise(tmp_path / "absent.dat")


def test_white_and_flicker_are_split():
    f = np.logspace(6, 8, 21)
    white, flicker = jitter.white_flicker(f, 3e-23 + 1e-17 / f)
    assert white == pytest.approx(3e-23, rel=1e-6)
    assert flicker == pytest.approx(1e-17, rel=1e-6)
    assert jitter.white_flicker(f, np.full(f.size, 3e-23)) == pytest.approx((3e-23, 0), abs=1e-30)


def test_density_neither_white_nor_flicker_fails():
    f = np.logspace(6, 8, 21)
    with pytest.raises(jitter.BudgetError):
        jitter.white_flicker(f, 1e-10 / f ** 2)


def test_sweep_slope_and_a_garbled_sweep(tmp_path):
    sweep = " v-sweep i(vh1)\n 0.30 -1.0e-3\n 0.31 -1.2e-3\n 0.32 -1.4e-3\n"
    assert jitter.slope(write(tmp_path / "g.dat", sweep), "i(vh1)") == pytest.approx(-0.02)
    with pytest.raises(jitter.BudgetError):
        jitter.slope(write(tmp_path / "g.dat", sweep.replace(" 0.32 -1.4e-3\n", "")), "i(vh1)")
    with pytest.raises(jitter.BudgetError):
        jitter.slope(write(tmp_path / "g.dat", sweep), "i(vh2)")


def test_small_signal_slope_and_a_false_operating_point(tmp_path):
    good = " frequency           slope\n 1.0e+06 -5.89e-04\n"
    assert jitter.small_signal(write(tmp_path / "g.dat", good)) == pytest.approx(-5.89e-4)
    with pytest.raises(jitter.BudgetError):
        jitter.small_signal(write(tmp_path / "g.dat", good.replace("-5.89e-04", "-1.66e+08")))
    with pytest.raises(jitter.BudgetError):
        jitter.small_signal(write(tmp_path / "g.dat", good.replace("slope", "other")))
    with pytest.raises(jitter.BudgetError):
        jitter.small_signal(write(tmp_path / "g.dat", good + " 2.0e+06 -5.89e-04\n"))


def test_kick_run_stop_is_written_to_the_digit_the_end_check_reads():
    for period in (105.3117e-12, 155.55553e-12, 171.23456e-12):
        job, _, _, stop = jitter.isf_job(24, 0.38, 0.735, period)
        written = float(job["extra_control"].split()[2].rstrip("n")) * 1e-9
        assert abs(written / stop - 1) < 1e-8
