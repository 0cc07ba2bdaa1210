# ==============================================================================
# test_fit.py : known answers of the model bench's block fit
# ==============================================================================

import math

import numpy as np
import pytest

from kabloc import fit

PS = 1e-12
NS = 1e-9

FILTER = """
* loop filter under test
.subckt loop_filter vctrl hold preset vdd vss
R1      vctrl  r1_c1  {8.2k*res_scale}
C1      c1_top vss    {8.8p*cap_scale}    $ main capacitor
C2      vctrl  vss    0.28p
Nhold   r1_c1 hold c1_top vss nmos_lvt l=20n
+       nfin=24
.ends loop_filter
.subckt other a b
R1 a b 1k
.ends other
"""

SCALES = {"res_scale": 1.1, "cap_scale": 0.9}


# ------------------------------------------------------------------------------
# Signal builders
# ------------------------------------------------------------------------------

def clock(rates, dwell, step=1 * PS, duty=0.5):
    """Square wave at each rate for one dwell, phase continuous."""
    time = np.arange(0, len(rates) * dwell, step)
    rate = np.asarray(rates)[np.minimum((time / dwell).astype(int), len(rates) - 1)]
    phase = np.cumsum(rate) * step
    fraction = phase % 1.0
    return time, np.where(fraction < duty, 0.7, 0.0) + 0.0 * fraction


def pulses(starts, width, stop, step=0.5 * PS):
    time = np.arange(0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        value[(time >= start) & (time < start + width)] = 0.7
    return time, value


# ------------------------------------------------------------------------------
# segment_frequencies
# ------------------------------------------------------------------------------

def test_segment_frequencies_of_steps():
    time, value = clock([6.4e9, 3.2e9, 9e9], 2 * NS)
    found = fit.segment_frequencies(time, value, 0.35, [0, 2 * NS, 4 * NS, 6 * NS], 0.2 * NS)
    assert found == pytest.approx([6.4e9, 3.2e9, 9e9], rel=2e-3)


def test_segment_frequencies_both_edges_ignore_duty():
    time, value = clock([5e9, 4e9], 2 * NS, duty=0.3)
    found = fit.segment_frequencies(time, value, 0.35, [0, 2 * NS, 4 * NS], 0.1 * NS, edge="both")
    assert found == pytest.approx([5e9, 4e9], rel=2e-3)


def test_segment_frequencies_too_few_edges_fail():
    time, value = clock([1e9], 2 * NS)
    with pytest.raises(ValueError, match="segment 0"):
        fit.segment_frequencies(time, value, 0.35, [0, 1.2 * NS], 0.1 * NS)


def test_segment_frequencies_garbled_bounds_fail():
    time, value = clock([5e9], 2 * NS)
    with pytest.raises(ValueError):
        fit.segment_frequencies(time, value, 0.35, [0, 1 * NS, 0.5 * NS], 0.1 * NS)
    with pytest.raises(ValueError):
        fit.segment_frequencies(time, value, 0.35, [0, 0.05 * NS], 0.1 * NS)
    with pytest.raises(ValueError):
        fit.segment_frequencies(time, value, 0.35, [0, 1 * NS], 0.1 * NS, edge="fall")


# ------------------------------------------------------------------------------
# sweep_lock_edge
# ------------------------------------------------------------------------------

def swept(edge_rate, start_rate, slope, stop=8 * NS, ratio=2):
    """Drive edges of a linear sweep, and an output locked to half of it below edge_rate.

    Beyond the edge the output keeps the rate it had there, so it slips.
    """
    time = np.arange(0, stop, 0.1 * PS)
    rate = start_rate + slope * time
    phase = np.cumsum(rate) * 0.1 * PS
    drive = time[np.flatnonzero(np.diff(np.floor(phase)) > 0) + 1]
    held = (np.minimum(rate, edge_rate) if slope > 0 else np.maximum(rate, edge_rate)) / ratio
    output_phase = np.cumsum(held) * 0.1 * PS
    output = time[np.flatnonzero(np.diff(np.floor(output_phase)) > 0) + 1]
    return drive, output


@pytest.mark.parametrize("slope", [0.2e9 / NS, -0.2e9 / NS])
def test_sweep_lock_edge_both_directions(slope):
    edge = 7.0e9 if slope > 0 else 5.8e9
    drive, output = swept(edge, 6.4e9, slope)
    found = fit.sweep_lock_edge(drive, output, (0.5 * NS, 1.5 * NS), 0.25)

    # Past the edge the phase runs off as slope t^2 / 4 output cycles, so a
    # quarter cycle is reached sqrt(1 / slope) later.
    late = math.sqrt(1 / abs(slope))
    assert found == pytest.approx(edge + slope * late, rel=0.015)


def test_sweep_lock_edge_without_slip_fails():
    drive, output = swept(9e9, 6.4e9, 0.2e9 / NS)
    with pytest.raises(ValueError, match="no slip"):
        fit.sweep_lock_edge(drive, output, (0.5 * NS, 1.5 * NS), 0.25)


def test_sweep_lock_edge_garbled_fails():
    drive, output = swept(7e9, 6.4e9, 0.2e9 / NS)
    with pytest.raises(ValueError):
        fit.sweep_lock_edge(drive[::-1], output, (0.5 * NS, 1.5 * NS), 0.25)
    with pytest.raises(ValueError):
        fit.sweep_lock_edge(drive, output, (1.5 * NS, 0.5 * NS), 0.25)
    with pytest.raises(ValueError):
        fit.sweep_lock_edge(drive, output, (0.5 * NS, 1.5 * NS), 0.6)


# ------------------------------------------------------------------------------
# Pulses, delays and drift
# ------------------------------------------------------------------------------

def test_pulse_width_known():
    time, value = pulses([1 * NS, 3.5 * NS, 6 * NS], 42 * PS, 8 * NS)
    assert fit.pulse_width(time, value, 0.35, start=2 * NS) == pytest.approx(42 * PS, abs=1 * PS)


def test_pulse_width_too_few_fails():
    time, value = pulses([1 * NS, 3.5 * NS], 42 * PS, 8 * NS)
    with pytest.raises(ValueError, match="complete pulses"):
        fit.pulse_width(time, value, 0.35, start=2 * NS)


def test_chain_delay_known():
    source = np.arange(10) * 156 * PS
    middle = source + 40 * PS
    output = middle[::4] + 60 * PS
    assert fit.chain_delay([source, middle, output]) == pytest.approx(100 * PS, abs=1e-3 * PS)


def test_chain_delay_walks_back_within_one_period():
    # The middle stage fires 10 ps before the next source edge, so it is read
    # as the latest source edge before it, 146 ps back.
    source = np.arange(10) * 156 * PS
    middle = source[1:] - 10 * PS
    assert fit.chain_delay([source, middle]) == pytest.approx(146 * PS, abs=1e-3 * PS)


def test_chain_delay_garbled_fails():
    with pytest.raises(ValueError):
        fit.chain_delay([np.array([1.0, 2.0])])
    with pytest.raises(ValueError):
        fit.chain_delay([np.array([2.0, 1.0]), np.array([3.0])])
    with pytest.raises(ValueError, match="traced"):
        fit.chain_delay([np.array([5.0]), np.array([1.0, 2.0])])


def test_drift_rate_known_and_signed():
    time = np.linspace(0, 20e-6, 101)
    assert fit.drift_rate(time, 0.35 - 5.0 * time, 1e-9) == pytest.approx(-5.0, rel=1e-9)
    assert fit.drift_rate(time, 0.35 + 2.5 * time, 1e-9) == pytest.approx(2.5, rel=1e-9)


def test_drift_rate_garbled_fails():
    time = np.linspace(0, 20e-6, 101)
    with pytest.raises(ValueError, match="outside"):
        fit.drift_rate(time, time, 30e-6)
    with pytest.raises(ValueError):
        fit.drift_rate(time, np.full(101, np.nan), 0)
    with pytest.raises(ValueError):
        fit.drift_rate(time, time[:50], 0)


@pytest.mark.parametrize("values", [[-5.0, 2.0, 0.1], [0.1, 2.0, -5.0]])
def test_worst_magnitude_both_orders(values):
    assert fit.worst_magnitude(values) == -5.0


@pytest.mark.parametrize("values", [[3.0, -1.0], [-1.0, 3.0]])
def test_worst_magnitude_positive_both_orders(values):
    assert fit.worst_magnitude(values) == 3.0


def test_worst_magnitude_garbled_fails():
    with pytest.raises(ValueError):
        fit.worst_magnitude([])
    with pytest.raises(ValueError):
        fit.worst_magnitude([1.0, float("nan")])


# ------------------------------------------------------------------------------
# Netlist values
# ------------------------------------------------------------------------------

def test_filter_values_follow_the_scales():
    r1, nodes = fit.element_value(FILTER, "loop_filter", "R1", SCALES)
    assert r1 == pytest.approx(8.2e3 * 1.1)
    assert nodes == ["vctrl", "r1_c1"]
    c1, nodes = fit.element_value(FILTER, "loop_filter", "C1", SCALES)
    assert c1 == pytest.approx(8.8e-12 * 0.9)
    assert nodes == ["c1_top", "vss"]
    assert fit.element_value(FILTER, "loop_filter", "C2", SCALES)[0] == pytest.approx(0.28e-12)


def test_a_slipped_resistor_moves_the_value():
    slipped = FILTER.replace("{8.2k*res_scale}", "{820*res_scale}")
    assert fit.element_value(slipped, "loop_filter", "R1", SCALES)[0] == pytest.approx(902)


def test_ports_and_continuation():
    assert fit.subckt_ports(FILTER, "loop_filter") == ["vctrl", "hold", "preset", "vdd", "vss"]
    lines = fit.subckt_lines(FILTER, "loop_filter")
    assert lines[-1].endswith("nfin=24")


def test_netlist_garbled_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        fit.subckt_ports(FILTER, "nokit_filter")
    with pytest.raises(ValueError, match="unknown parameter"):
        fit.element_value(FILTER, "loop_filter", "R1", {"cap_scale": 1})
    with pytest.raises(ValueError, match="0 lines"):
        fit.element_value(FILTER, "loop_filter", "R9", SCALES)
    with pytest.raises(ValueError, match="no .ends"):
        fit.subckt_ports(FILTER.replace(".ends loop_filter", ""), "loop_filter")
    with pytest.raises(ValueError):
        fit.element_value(FILTER.replace("0.28p", "tiny"), "loop_filter", "C2", SCALES)


# ------------------------------------------------------------------------------
# Loop quantities at the lock point
# ------------------------------------------------------------------------------

VOLTS = (0.20, 0.35, 0.50)
ROW = (5.9e9, 6.35e9, 6.9e9)


def test_ring_slope_picks_the_segment():
    assert fit.ring_slope(VOLTS, ROW, 0.30) == pytest.approx(3.0e9)
    assert fit.ring_slope(VOLTS, ROW, 0.40) == pytest.approx(0.55e9 / 0.15)
    assert fit.ring_slope(VOLTS, ROW, 0.10) == pytest.approx(3.0e9)
    assert fit.ring_slope(VOLTS, ROW, 0.60) == pytest.approx(0.55e9 / 0.15)


def test_ring_slope_garbled_fails():
    with pytest.raises(ValueError, match="falls"):
        fit.ring_slope(VOLTS, (6.9e9, 6.35e9, 5.9e9), 0.3)
    with pytest.raises(ValueError):
        fit.ring_slope(VOLTS, ROW[:2], 0.3)
    with pytest.raises(ValueError):
        fit.ring_slope(VOLTS, ROW, "mid")


def test_ilfd_free_interpolates():
    assert fit.ilfd_free([0, 16, 32], [2e9, 2.5e9, 3.0e9], 24) == pytest.approx(2.75e9)
    with pytest.raises(ValueError, match="outside"):
        fit.ilfd_free([0, 16, 32], [2e9, 2.5e9, 3.0e9], 40)


def test_lock_figures_known():
    width, shift = fit.lock_figures(5.6e9, 7.2e9, 3.2e9)
    assert width == pytest.approx(0.25)
    assert shift == pytest.approx(0.0)
    width, shift = fit.lock_figures(5.6e9, 7.2e9, 3.3e9)
    assert shift == pytest.approx(6.4 / 6.6 - 1)


def test_lock_figures_swapped_edges_fail():
    with pytest.raises(ValueError, match="not a range"):
        fit.lock_figures(7.2e9, 5.6e9, 3.2e9)


def test_ilfd_pole_at_the_centre_and_off_it():
    # 16 % at 6.4 GHz: half range 256 MHz at the output
    assert fit.ilfd_pole(3.2e9, 1.0, 0.0, 0.16, 0.35, 0.35, 6.4e9) == pytest.approx(256e6)

    # Tracking moves the free-running rate 3 % up, so the drive sits 96 MHz
    # below the centre at the output
    vctrl = 0.35 + math.log(1.03) / 1.0
    centre = 6.4e9 * 1.03
    half = centre * 0.16 / 4
    expected = math.sqrt(half ** 2 - ((6.4e9 - centre) / 2) ** 2)
    assert fit.ilfd_pole(3.2e9, 1.0, 0.0, 0.16, vctrl, 0.35, 6.4e9) == pytest.approx(expected)
    assert expected < 256e6


def test_ilfd_pole_outside_the_range_fails():
    with pytest.raises(ValueError, match="outside"):
        fit.ilfd_pole(3.2e9, 0.0, 0.1, 0.16, 0.35, 0.35, 6.4e9)
