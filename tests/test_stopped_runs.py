# ==============================================================================
# test_stopped_runs.py : ngspice runs that stop, alter and resume themselves
# ==============================================================================

import importlib.util
import pathlib
import shutil

import numpy as np
import pytest

from kabloc import blocks, measure, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

NS = 1e-9
LEVEL = 0.35
PI = 3.14159265358979


def run_deck(folder, name, circuit, control, vectors):
    """(data, log text) of a deck of ideal sources run with its own control lines."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    lines = ["* %s" % name] + circuit + [".control", "set wr_singlescale", "set wr_vecnames",
                                          control, "wrdata %s.dat %s" % (name, " ".join(vectors)),
                                          "quit", ".endc", ".end", ""]
    (folder / (name + ".sp")).write_text("\n".join(lines))
    with open(folder / (name + ".log"), "w") as handle:
        code, _ = spice.run_counted(["ngspice", "-b", "-n", name + ".sp"], folder, handle, 120,
                                    name)
    assert code == 0
    return spice.read_wrdata(folder / (name + ".dat")), (folder / (name + ".log")).read_text()


# ------------------------------------------------------------------------------
# Swept runs that end on a slip
# ------------------------------------------------------------------------------

def divider(leave=None, f_after=3.0e9):
    """6.4 GHz drive on inj, and an output at half of it that runs at f_after from leave."""
    locked = "0.3*sin(%.9g*time + 0.3)" % (PI * 6.4e9)
    if leave is None:
        output = locked
    else:
        output = ("time < %gn ? %s : 0.3*sin(%.9g + 0.3 + %.9g*(time - %gn))"
                  % (leave * 1e9, locked, PI * 6.4e9 * leave, 2 * PI * f_after, leave * 1e9))
    return ["Binj inj 0 V = %g + 0.3*sin(%.9g*time)" % (LEVEL, 2 * PI * 6.4e9),
            "Bout ilfd_p 0 V = %s" % output,
            "Rinj inj 0 1k", "Rout ilfd_p 0 1k", "Rn ilfd_n 0 1k"]


def slip_run(tmp_path, circuit, stop=40 * NS, ratio=2):
    control = blocks.slip_control("2p", stop, 5 * NS, LEVEL, ratio=ratio)
    return run_deck(tmp_path, "slip", circuit, control, blocks.SWEEP_VECTORS)


def test_locked_output_runs_to_the_end(tmp_path):
    data, log = slip_run(tmp_path, divider())
    assert data["time"][-1] == pytest.approx(40 * NS, abs=1e-15)
    assert blocks.SLIP_MARK not in log


def test_slipping_output_ends_after_its_first_slip(tmp_path):
    data, log = slip_run(tmp_path, divider(leave=20 * NS))
    assert blocks.SLIP_MARK in log

    # A 200 MHz beat moves the count by 0.4 drive edges a ns, so 4 edges take 10 ns,
    # then the next check and the run-on follow.
    end = data["time"][-1]
    assert 30 * NS + blocks.SLIP_AFTER < end < 30 * NS + blocks.SLIP_CHECK + blocks.SLIP_AFTER
    drive = measure.crossings(data["time"], data["v(inj)"], LEVEL, "rise")
    output = measure.crossings(data["time"], data["v(ilfd_p)"] - data["v(ilfd_n)"], 0, "rise")
    slip, rate = blocks.first_slip(drive, output, 5 * NS)
    assert slip == pytest.approx(20 * NS + 0.25 / 0.2e9, abs=0.4 * NS)
    assert rate == pytest.approx(6.4e9, rel=1e-4)
    assert end - slip > 8 / 6.4e9


def test_slip_count_uses_the_ratio(tmp_path):
    data, log = slip_run(tmp_path, divider(), ratio=1)
    assert blocks.SLIP_MARK in log
    assert data["time"][-1] < 10 * NS + blocks.SLIP_AFTER


@pytest.mark.parametrize("start, stop, ratio", [(40 * NS, 40 * NS, 2), (-1 * NS, 40 * NS, 2),
                                                (5 * NS, 40 * NS, 0)])
def test_slip_control_refuses_a_bad_window(start, stop, ratio):
    with pytest.raises(blocks.BlockError):
        blocks.slip_control("2p", stop, start, LEVEL, ratio=ratio)


def short_results(monkeypatch, tmp_path, log_text):
    (tmp_path / "sweep").mkdir()
    (tmp_path / "sweep" / "sweep.log").write_text(log_text)
    monkeypatch.setattr(spice, "run_many", lambda jobs, folder: [{"time": np.array([0, 30 * NS])}])


@pytest.mark.parametrize("pauses, text, accepted", [
    (True, "%s by 4 edges at 2.8e-08 s\n" % blocks.SLIP_MARK, True),
    (True, "simulation interrupted\n", False),
    (False, "%s by 4 edges at 2.8e-08 s\n" % blocks.SLIP_MARK, False)])
def test_run_jobs_accepts_a_short_run_only_on_a_marked_slip(monkeypatch, tmp_path, pauses, text,
                                                            accepted):
    short_results(monkeypatch, tmp_path, text)
    entry = {"name": "sweep", "stop": 90 * NS, "pauses": pauses}
    if accepted:
        data, = blocks.run_jobs([entry], tmp_path)
        assert data["time"][-1] == 30 * NS
    else:
        with pytest.raises(blocks.BlockError, match="stopped at"):
            blocks.run_jobs([entry], tmp_path)


# ------------------------------------------------------------------------------
# Loop run placed by its own lead-in
# ------------------------------------------------------------------------------

LATENCY = 0.2345e-9
FB_PERIOD = 2.50071e-9


def lead_circuit():
    """Reference and fb_clk as the core would give them, and the pump enable held off."""
    at = loop.lead_in_bound()
    return ["Vref ref_clk 0 pulse(0 0.7 %.9g 18p 18p %.9g %.9g)"
            % (loop.REF_FIRST, loop.T_REF / 2 - loop.EDGE, loop.T_REF),
            "Vfb fb_clk 0 pulse(0 0.7 %.9g 18p 18p 1.2n %.9g)"
            % (loop.release_time() + LATENCY, FB_PERIOD),
            "Vpump_en pump_en_drive 0 pwl(0 0 %.9g 0 %.9g 0.7)" % (at, at + loop.EDGE),
            "Rpump pump_en_drive pump_en 1k", "Cpump pump_en 0 1f",
            "Rref ref_clk 0 1k", "Rfb fb_clk 0 1k"]


def lead_run(tmp_path):
    loop._CORNER["vdd"] = 0.7
    data, _ = run_deck(tmp_path, "lead", lead_circuit(), loop.lead_in_control("2p", 0.7),
                       ["v(ref_clk)", "v(fb_clk)", "v(pump_en)"])
    return data, loop.lead_in_values(tmp_path / "lead.log")


def test_lead_in_places_reference_and_pump_enable(tmp_path):
    data, (delay, pump_at, end) = lead_run(tmp_path)

    # Every edge crosses mid-supply halfway up its 18 ps ramp
    first_fb = loop.release_time() + LATENCY + 9e-12
    wanted = first_fb + loop.TARGET_EDGE * FB_PERIOD - loop.PHASE_STEP
    assert delay == pytest.approx((wanted - loop.REF_FIRST - 9e-12) % loop.T_REF, abs=1e-16)
    assert pump_at == pytest.approx(wanted - loop.T_REF / 2, abs=1e-16)
    assert end == pytest.approx(pump_at + loop.SETTLE_RUN, abs=1e-16)
    assert end - 1e-16 <= data["time"][-1] <= end + 2e-12

    # The reference edges before the pump enable are the delayed ones
    ref = measure.crossings(data["time"], data["v(ref_clk)"], LEVEL, "rise")
    assert ref[0] == pytest.approx(loop.REF_FIRST + 9e-12, abs=1e-15)
    last = ref[ref < pump_at][-1]
    assert last == pytest.approx(wanted - loop.T_REF, abs=1e-15)
    enable, = measure.crossings(data["time"], data["v(pump_en)"], LEVEL, "rise")
    assert pump_at < enable < pump_at + 2 * loop.EDGE

    # The bench's own fit of the same edges agrees
    found, edge, _ = measure.placement(loop.rising(data, "ref_clk"), loop.rising(data, "fb_clk"),
                                       loop.release_time(), loop.PRE_CYCLES, loop.TARGET_EDGE,
                                       loop.PHASE_STEP, loop.F_REF)
    assert found == pytest.approx(delay, abs=loop.LEAD_TOL)
    assert edge - loop.T_REF / 2 == pytest.approx(pump_at, abs=loop.LEAD_TOL)


def test_lead_in_too_late_for_its_target_places_nothing(tmp_path, monkeypatch):
    monkeypatch.setattr(loop, "TARGET_EDGE", loop.PRE_CYCLES + 1)
    with pytest.raises(loop.BenchError, match="placed no reference"):
        lead_run(tmp_path)


@pytest.mark.parametrize("text, message", [
    ("kb_delay = 1e-10\nkb_at = 4e-08\nkb_end = 2.4e-07\n", "placed no reference"),
    ("%s\nkb_delay = 1e-10\nkb_end = 2.4e-07\n" % loop.LEAD_MARK, "kb_at"),
    ("%s\nkb_delay = 1e-10\nkb_at = x\nkb_end = 2.4e-07\n" % loop.LEAD_MARK,
     "not a SPICE number")])
def test_lead_in_values_refuse_a_garbled_log(tmp_path, text, message):
    (tmp_path / "loop.log").write_text(text)
    with pytest.raises((loop.BenchError, ValueError), match=message):
        loop.lead_in_values(tmp_path / "loop.log")


def test_lead_in_values_of_a_missing_log(tmp_path):
    with pytest.raises(loop.BenchError):
        loop.lead_in_values(tmp_path / "loop.log")


@pytest.mark.parametrize("which, shift, passes", [
    ("delay", 0.5e-15, True), ("delay", 2e-15, False), ("pump", -2e-15, False),
    ("end", 2e-15, False), ("delay", loop.T_REF, False)])
def test_lead_in_check_holds_ngspice_to_the_bench_fit(tmp_path, which, shift, passes):
    data, printed = lead_run(tmp_path)
    index = {"delay": 0, "pump": 1, "end": 2}[which]
    moved = list(printed)
    moved[index] += shift
    if passes:
        pump_at, stop = loop.lead_in_check(data, moved)
        assert pump_at == pytest.approx(printed[1], abs=loop.LEAD_TOL)
        assert stop == data["time"][-1]
    else:
        with pytest.raises(loop.BenchError, match="ngspice placed"):
            loop.lead_in_check(data, moved)


@pytest.mark.parametrize("cut, passes", [(0, True), (3, False)])
def test_lead_in_check_wants_the_run_to_its_end(tmp_path, cut, passes):
    data, printed = lead_run(tmp_path)
    if cut:
        data = {name: values[:-cut] for name, values in data.items()}
    if passes:
        loop.lead_in_check(data, printed)
    else:
        with pytest.raises(loop.BenchError, match="stopped at"):
            loop.lead_in_check(data, printed)
