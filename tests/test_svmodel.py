# ==============================================================================
# test_svmodel.py : tests of the model runner and its output parser
# ==============================================================================

import shutil

import numpy as np
import pytest

from kabloc import svmodel
from kabloc.spice import SimulationError

CORNERS = ("tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c")


def summary_lines(**changes):
    values = {key: 0 for key in svmodel.SUMMARY_KEYS}
    values.update(changes)
    return ["SUMMARY %s %s" % (key, value) for key, value in values.items()]


def output(*lines, end=True):
    text = list(lines) + summary_lines(lock=1, band=13, trim=80)
    if end:
        text.append("END 11010.001")
    return "\n".join(text) + "\n"


# ------------------------------------------------------------------------------
# Output parser
# ------------------------------------------------------------------------------

def test_parse_reads_events_summary_and_edges():
    out = svmodel.parse_output(output("EVENT 9010.001 lock 1", "EVENT 50.001 codes 0 128 8",
                                      "REF 100.5", "FB 100.6", "MONITOR 9.5 false_lock x"))
    assert out["summary"]["band"] == 13 and out["summary"]["trim"] == 80
    assert svmodel.events_of(out, "codes") == [(50.001, [0.0, 128.0, 8.0])]
    assert svmodel.level_at(out, "lock", 9010.0) == 0
    assert svmodel.level_at(out, "lock", 9011.0) == 1
    assert out["ref"] == [pytest.approx(100.5e-9)] and out["fb"] == [pytest.approx(100.6e-9)]
    assert out["monitors"][0][1] == "false_lock"
    assert out["end_ns"] == pytest.approx(11010.001)


@pytest.mark.parametrize("text", [
    output("EVENT 9010.001 lock 1", end=False),
    output("SUMMARY lock one"),
    output("EVENT 12.0 lock"),
    output("FATAL: model/kabloc_analog.sv:180: params: vdd missing"),
    output("%Error: tb_pll.sv:10: Assertion failed"),
    "EVENT 1.0 lock 1\nEND 5.0\n",
])
def test_parse_refuses_failed_garbled_or_cut_output(text):
    with pytest.raises(SimulationError):
        svmodel.parse_output(text)


# ------------------------------------------------------------------------------
# Parameter files and the ring table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner", CORNERS)
def test_corner_params_are_complete(cases, corner):
    params = svmodel.read_params(cases / ("params_%s.txt" % corner))
    # The model bench's staircase: every 16th code and both ends (17 points), plus the
    # codes around the chosen one that the fit added.
    points = int(params["ilfd_points"])
    codes = [params["ilfd_code_i%02d" % index] for index in range(points)]
    assert points >= 17
    assert codes[0] == 0 and codes[-1] == 255
    assert all(low < high for low, high in zip(codes, codes[1:]))
    assert set(range(0, 256, 16)) <= set(codes)
    assert params["ring_hz_b00_v2"] > params["ring_hz_b31_v0"]


def test_params_missing_duplicate_or_garbled_fail(cases, tmp_path):
    lines = (cases / "params_tt_0v70_25c.txt").read_text().splitlines()
    broken = {
        "missing": [line for line in lines if not line.startswith("c2_f")],
        "duplicate": lines + ["r1_ohm 8200"],
        "garbled": [line.replace("8200", "8k2") if line.startswith("r1_ohm") else line
                    for line in lines],
        "unknown": lines + ["r2_ohm 100"],
    }
    for name, text in broken.items():
        path = tmp_path / name
        path.write_text("\n".join(text) + "\n")
        with pytest.raises(SimulationError):
            svmodel.read_params(path)


def test_params_need_a_whole_chain_code_in_range(cases, tmp_path):
    lines = (cases / "params_tt_0v70_25c.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("ilfd_chain_code")]
    assert len(kept) == len(lines) - 1
    for value, good in (("0", True), ("256", True), ("-1", False), ("257", False),
                        ("105.5", False), ("1e2x", False), ("nan", False)):
        path = tmp_path / ("chain_%s" % value)
        path.write_text("\n".join(kept + ["ilfd_chain_code %s" % value]) + "\n")
        if good:
            assert svmodel.read_params(path)["ilfd_chain_code"] == int(value)
        else:
            with pytest.raises(SimulationError):
                svmodel.read_params(path)
    (tmp_path / "missing").write_text("\n".join(kept) + "\n")
    with pytest.raises(SimulationError, match="ilfd_chain_code"):
        svmodel.read_params(tmp_path / "missing")


def test_chain_code_range_follows_the_trim_width(cases, tmp_path):
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    params["ilfd_chain_code"] = 512
    with pytest.raises(SimulationError):
        svmodel.write_params(params, tmp_path / "p8.txt")
    svmodel.write_params(params, tmp_path / "p9.txt", trim_bits=9)
    assert "ilfd_chain_code    512\n" in (tmp_path / "p9.txt").read_text()
    assert svmodel.read_params(tmp_path / "p9.txt", trim_bits=9)["ilfd_chain_code"] == 512
    params["ilfd_chain_code"] = 513
    with pytest.raises(SimulationError):
        svmodel.write_params(params, tmp_path / "p9.txt", trim_bits=9)


def test_params_round_trip(cases, tmp_path):
    params = svmodel.read_params(cases / "params_ss_0v665_125c.txt")
    svmodel.write_params(params, tmp_path / "p.txt")
    assert svmodel.read_params(tmp_path / "p.txt") == pytest.approx(params)


def test_lock_point_inverts_the_table(cases):
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    for band, f in ((13, 6.4e9), (0, 9.5e9), (31, 3.7e9)):
        v = svmodel.lock_point(params, band, f)
        assert svmodel.ring_hz(params, band, v) == pytest.approx(f, rel=1e-9)
    below = svmodel.ring_hz(params, 12, 0.30)
    above = svmodel.ring_hz(params, 12, 0.40)
    assert below < svmodel.ring_hz(params, 12, 0.35) < above
    with pytest.raises(SimulationError):
        svmodel.lock_point(params, 31, 9e9)


def test_settle_time_picks_the_last_excursion():
    times = np.arange(6) * 1e-9
    errors = np.array([50e-12, -12e-12, 4e-12, 11e-12, 3e-12, -1e-12])
    assert svmodel.settle_time(times, errors, 0.0) == pytest.approx(4e-9)
    assert svmodel.settle_time(times, errors[::-1] * 0 + 1e-12, 0.0) == 0.0
    with pytest.raises(SimulationError):
        svmodel.settle_time(times, errors[::-1], 0.0)


# ------------------------------------------------------------------------------
# Short runs on Icarus, controls forced through an idle controller
# ------------------------------------------------------------------------------

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="no Icarus")


def trim_for(params, vctrl, f_ilfd=3.2e9):
    """Trim code whose free-running ILFD at vctrl lies nearest f_ilfd, on the model's staircase."""
    bench = logic_bench()
    scale = np.exp(params["ilfd_track"] * (vctrl - params["vdd"] / 2))
    return min(range(256), key=lambda code: abs(np.log(bench.staircase_hz(params, code) * scale
                                                       / f_ilfd)))


def step_run(cases, tmp_path, icp, ratio, cycles):
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    svmodel.write_params(params, tmp_path / "params.txt")
    command = svmodel.build(tmp_path, "icarus", [cases / "logic_stub_ctrl.sv"])
    vctrl = svmodel.lock_point(params, 13, 6.4e9 * ratio)
    trim = trim_for(params, vctrl)
    out = svmodel.simulate(command, ["params=%s" % (tmp_path / "params.txt"), "ref_mhz=400",
                                     "step", "band=13", "trim=%d" % trim, "icp=%d" % icp,
                                     "vctrl0=%.9g" % vctrl, "stop_ns=%g" % (2.5 * (60 + cycles)),
                                     "edges_from_ns=0"], tmp_path, "step")
    start = svmodel.events_of(out, "step_start_error_ps")[0][0]
    return svmodel.errors_after(out, start)[1]


@needs_icarus
def test_open_loop_fast_ring_pulls_fb_earlier(cases, tmp_path):
    errors = step_run(cases, tmp_path, icp=0, ratio=1 + 1e-4, cycles=40)
    slope = np.polyfit(np.arange(errors.size), errors, 1)[0]
    assert errors[0] == pytest.approx(100e-12, abs=5e-12)
    assert slope == pytest.approx(-2.5e-9 * 1e-4, rel=0.02)


@needs_icarus
def test_closed_loop_step_settles(cases, tmp_path):
    errors = step_run(cases, tmp_path, icp=8, ratio=1.0, cycles=100)
    assert errors[0] == pytest.approx(100e-12, abs=5e-12)
    crossing = np.flatnonzero(errors < 0)[0]
    assert 8 <= crossing <= 14
    assert -20e-12 < errors.min() < -5e-12
    assert abs(errors[-1]) < 2e-12


@needs_icarus
@pytest.mark.parametrize("error", [60e-12, -35e-12])
def test_step_starts_from_the_given_error(cases, tmp_path, error):
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    trim = trim_for(params, svmodel.lock_point(params, 13, 6.4e9))
    result = svmodel.run(params, "step", 400e6, tmp_path, rtl=[cases / "logic_stub_ctrl.sv"],
                         band=13, trim=trim, icp=0, error_s=error, cycles=12)
    assert result["start_error_s"] == pytest.approx(error, abs=1e-12)
    assert result["errors_s"] == pytest.approx(np.full(12, error), abs=1e-12)


def test_step_refuses_an_error_beyond_the_period(cases, tmp_path):
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    for error in (1.2e-9, float("nan")):
        with pytest.raises(SimulationError):
            svmodel.run(params, "step", 400e6, tmp_path, rtl=[cases / "logic_stub_ctrl.sv"],
                        band=13, trim=80, icp=0, error_s=error)


def stub_run(cases, tmp_path, text):
    (tmp_path / "params.txt").write_text(text)
    command = svmodel.build(tmp_path, "icarus", [cases / "logic_stub_ctrl.sv"])
    return svmodel.simulate(command, ["params=%s" % (tmp_path / "params.txt"), "stop_ns=100"],
                            tmp_path, "stub")


@needs_icarus
def test_model_reader_requires_the_chain_code(cases, tmp_path):
    lines = (cases / "params_tt_0v70_25c.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("ilfd_chain_code")]
    assert stub_run(cases, tmp_path, "\n".join(kept + ["ilfd_chain_code 256"]) + "\n")["end_ns"]
    for value in ("missing", "257", "-1", "105.5", "1e2x"):
        text = kept if value == "missing" else kept + ["ilfd_chain_code %s" % value]
        with pytest.raises(SimulationError):
            stub_run(cases, tmp_path, "\n".join(text) + "\n")
        assert "params: " in (tmp_path / "stub.log").read_text()


@needs_icarus
@pytest.mark.parametrize("below, locks", [(None, True), (-40, True), (40, False), (256, False)])
def test_cold_start_stalls_below_the_chain_code(cases, tmp_path, below, locks):
    # The chain code is set 40 codes under or over the trim of 400 MHz at the preset
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    trim = trim_for(params, params["preset_v"])
    chain = {None: 0, 256: 256}.get(below, trim + (below or 0))
    params["ilfd_chain_code"] = chain
    if locks:
        result = svmodel.run(params, "coldstart", 400e6, tmp_path)
        assert result["trim_code"] >= chain and result["coldstart_us"] < 10
    else:
        with pytest.raises(svmodel.CalibrationFault, match="cal_fault"):
            svmodel.run(params, "coldstart", 400e6, tmp_path)


# ------------------------------------------------------------------------------
# Tables of the logic bench placed on and between codes
# ------------------------------------------------------------------------------

def logic_bench():
    import importlib.util
    path = svmodel.ROOT / "benches" / "logic.py"
    spec = importlib.util.spec_from_file_location("logic_bench", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_placed_and_between_tables(cases):
    bench = logic_bench()
    params = svmodel.read_params(cases / "params_tt_0v70_25c.txt")
    preset = params["preset_v"]

    on = bench.placed(params, 16, 90, 400e6)
    assert svmodel.ring_hz(on, 16, preset) == pytest.approx(6.4e9, rel=1e-9)
    assert bench.ilfd_preset_hz(on, 90) == pytest.approx(3.2e9, rel=1e-9)
    assert bench.trim_offset(on, 16, 90) == pytest.approx(0.0, abs=1e-3)
    assert bench.trim_offset(on, 16, 91) > 0.002 > -0.002 > bench.trim_offset(on, 16, 89)

    mid = bench.between(params, 8, 170, 400e6)
    fast, slow = svmodel.ring_hz(mid, 8, preset), svmodel.ring_hz(mid, 9, preset)
    assert fast > 6.4e9 > slow
    assert fast / 6.4e9 == pytest.approx(6.4e9 / slow, rel=1e-9)
    low, high = bench.ilfd_preset_hz(mid, 170), bench.ilfd_preset_hz(mid, 171)
    assert low < 3.2e9 < high
    assert high / 3.2e9 == pytest.approx(3.2e9 / low, rel=1e-9)


# ------------------------------------------------------------------------------
# Cold start by count
# ------------------------------------------------------------------------------

def test_cold_start_bound_by_hand():
    constants = {"SETTLE": 4, "LAST_BIT": 1, "ALIGN_CYCLES": 8, "STEP_CYCLES": 2,
                 "TRIM_SHIFT": 6, "BAND_SHIFT": 6, "COUNT_SHIFT": 8, "LOCK_SHIFT": 7,
                 "BAND_TOP": 4, "RETRIM_TOP": 5, "LOCK_WINDOWS": 4}
    eight, nine = (svmodel.cold_start_cycles(constants, bits) for bits in (8, 9))
    # trim steps down to bit 1 of 64 cycles, four band steps and two counted candidates
    # of 64, the band over 256, five retrim steps and two candidates of 256, each window
    # with 4 settling and 3 handshake cycles; then four lock windows of 128
    assert eight["trim"] == 2 + 7 * 71
    assert nine["trim"] == 2 + 8 * 71
    assert eight["band"] == 6 + 4 * 71 + 2 * 70
    assert eight["band_count"] == 263
    assert eight["retrim"] == 6 + 5 * 263 + 2 * 262
    assert eight["lock"] == 4 + 512 + 4
    assert eight["total"] == 7 + 499 + 430 + 263 + 1845 + 8 + 520
    assert nine["total"] - eight["total"] == 71


def test_cold_start_bound_is_within_the_row_at_both_widths():
    bench = logic_bench()
    for bits in bench.TRIM_BITS:
        assert svmodel.cold_start_us(bench.COLD_REF_HZ, trim_bits=bits) * 1000 < bench.COLD_LIMIT_NS


def test_cold_start_bound_follows_the_rtl(tmp_path):
    for source in (svmodel.ROOT / "rtl").glob("*.sv"):
        text = source.read_text()
        if source.name == "count_window.sv":
            assert "parameter int SETTLE = 4" in text
            text = text.replace("parameter int SETTLE = 4", "parameter int SETTLE = 6")
        (tmp_path / source.name).write_text(text)
    base = svmodel.cold_start_cycles(svmodel.rtl_constants())["total"]
    moved = svmodel.cold_start_cycles(svmodel.rtl_constants(tmp_path))["total"]
    # 21 search windows at 8 bits and the first sample of the lock windows
    assert moved - base == 2 * 22


def test_cold_start_bound_refuses_a_missing_constant_or_state(tmp_path):
    for change in (("COUNT_SHIFT  =", "COUNT_WIDTH  ="), ("BAND_COUNT,", "BAND_TALLY,")):
        for source in (svmodel.ROOT / "rtl").glob("*.sv"):
            text = source.read_text()
            if source.name == "sequencer.sv":
                assert change[0] in text
                text = text.replace(*change)
            (tmp_path / source.name).write_text(text)
        with pytest.raises(SimulationError):
            svmodel.rtl_constants(tmp_path)


@needs_icarus
@pytest.mark.parametrize("bits", (8, 9))
def test_traced_cold_start_agrees_with_the_count(cases, tmp_path, bits):
    bench = logic_bench()
    params = bench.widened(svmodel.read_params(cases / "params_tt_0v70_25c.txt"), bits)
    svmodel.write_params(params, tmp_path / "params.txt")
    command = svmodel.build(tmp_path, "icarus", trim_bits=bits)
    out = svmodel.simulate(command, ["params=%s" % (tmp_path / "params.txt"), "ref_mhz=375",
                                     "rst_ns=%g" % svmodel.RESET_NS, "stop_ns=20000",
                                     "after_lock_ns=100"], tmp_path, "cold")
    out["name"] = "cold"
    constants = svmodel.rtl_constants()
    traced = svmodel.traced_cold_start(out, 375e6, constants)
    bound = svmodel.cold_start_cycles(constants, bits)
    for phase in svmodel.PHASES:
        cycles, windows = traced[phase]
        assert cycles == svmodel.phase_cycles(phase, windows, constants)
        assert cycles <= bound[phase]
    assert traced["boot"][0] == bound["boot"] and traced["lock"][0] == bound["lock"]
    assert out["summary"]["lock"] == 1


# ------------------------------------------------------------------------------
# Calibration reach of the logic bench with the chain's lowest counting code
# ------------------------------------------------------------------------------

def with_chain(params, code):
    moved = dict(params)
    moved["ilfd_chain_code"] = code
    return moved


def test_reach_starts_at_the_chain_code(cases):
    bench = logic_bench()
    params = svmodel.read_params(cases / "params_ss_0v665_125c.txt")
    preset = params["preset_v"]
    ring_low = svmodel.ring_hz(params, 31, preset) / 16
    low, high = bench.reach(with_chain(params, 0))
    assert low == pytest.approx(max(ring_low, bench.ilfd_preset_hz(params, 0) / 8), rel=1e-12)
    assert high == pytest.approx(min(svmodel.ring_hz(params, 0, preset) / 16,
                                     bench.ilfd_preset_hz(params, 255) / 8), rel=1e-12)
    moved_low, moved_high = bench.reach(with_chain(params, 106))
    assert moved_low == pytest.approx(bench.ilfd_preset_hz(params, 106) / 8, rel=1e-12)
    assert moved_low > low and moved_high == high
    assert bench.reach(with_chain(params, 256)) is None


def test_best_trim_is_a_code_the_chain_counts(cases):
    bench = logic_bench()
    params = bench.placed(svmodel.read_params(cases / "params_tt_0v70_25c.txt"), 16, 90, 400e6)
    assert bench.best_trim(with_chain(params, 0), 16) == 90
    assert bench.best_trim(with_chain(params, 90), 16) == 90
    assert bench.best_trim(with_chain(params, 91), 16) == 91
    assert bench.best_trim(with_chain(params, 200), 16) == 200
    assert bench.best_trim(with_chain(params, 256), 16) is None


def test_widened_set_scales_the_chain_code(cases):
    bench = logic_bench()
    params = with_chain(svmodel.read_params(cases / "params_tt_0v70_25c.txt"), 106)
    wide = bench.widened(params, 9)
    assert wide["ilfd_chain_code"] == 212
    assert bench.staircase_hz(wide, 212) == pytest.approx(bench.staircase_hz(params, 106))
    assert bench.widened(with_chain(params, 256), 9)["ilfd_chain_code"] == 512
    assert bench.best_trim(wide, 16, 9) >= 212
