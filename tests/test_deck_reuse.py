# ==============================================================================
# test_deck_reuse.py : reuse of identical decks within one sign-off run
# ==============================================================================

import os
import sys
import threading

import numpy as np
import pytest

from kabloc import spice

# Stand-in for ngspice. Each call appends a line to the counter and writes the
# wrdata file of the deck with its call number, so a rerun gives other data.
# A 'fail_once' file beside the counter makes the next call fail.
FAKE_NGSPICE = """#!{python}
import pathlib
import sys
import time

home = pathlib.Path({home!r})
counter = home / "calls"
with open(counter, "a") as handle:
    handle.write(str(pathlib.Path.cwd()) + "\\n")
calls = len(counter.read_text().splitlines())
time.sleep(0.3)

failure = home / "fail_once"
if failure.exists():
    failure.unlink()
    print("Error: fake failure")
    sys.exit(1)

deck = pathlib.Path(sys.argv[-1]).read_text().splitlines()
words = next(line for line in deck if line.startswith("wrdata")).split()
rows = ["%g %d" % (k * 1e-12, calls) for k in range(5)]
pathlib.Path(words[1]).write_text("time v(out)\\n" + "\\n".join(rows) + "\\n")
pathlib.Path("extra.txt").write_text("side file %d\\n" % calls)
print("fake run %d" % calls)
"""

BODY = "vin out 0 1\nr1 out 0 1k"
CORNER = "tt_0v70_25c"


@pytest.fixture
def fake(tmp_path, monkeypatch):
    home = tmp_path / "fake"
    home.mkdir()
    script = home / "ngspice"
    script.write_text(FAKE_NGSPICE.format(python=sys.executable, home=str(home)))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", "%s:%s" % (home, os.environ["PATH"]))

    pdk = tmp_path / "pdk"
    (pdk / "asap7" / "models" / "osdi").mkdir(parents=True)
    (pdk / "asap7" / "models" / "osdi" / "bsimcmg.osdi").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    return home


def calls(home):
    counter = home / "calls"
    return len(counter.read_text().splitlines()) if counter.exists() else 0


def bench(root, name, cells="mn d g s b nmos_rvt\n"):
    """Bench folder under root/spec with its own header and cells files."""
    where = root / "spec" / name / CORNER
    where.mkdir(parents=True)
    (where / "models.pm").write_text(".model nmos_rvt nmos level=1\n")
    (where / "header.spice").write_text("* %s\n.include models.pm\n.param vdd=0.7\n" % CORNER)
    (where / "cells.spice").write_text("* The cells of bench %s\n%s" % (name, cells))
    return where


def run_in(where, monkeypatch, folder=None, signoff=True):
    if signoff:
        monkeypatch.setenv("SIGNOFF_DIR", str(where))
    return spice.run("ring", BODY, folder or where / "ring", ["v(out)"], tstop="4p",
                     header=where / "header.spice", netlist=where / "cells.spice")


# ------------------------------------------------------------------------------
# Reuse across benches
# ------------------------------------------------------------------------------

def test_same_deck_in_two_benches_runs_once(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model")
    loop = bench(tmp_path, "loop")
    first = run_in(model, monkeypatch)
    second = run_in(loop, monkeypatch, loop / "model" / "ring")

    assert calls(fake) == 1
    assert np.array_equal(first["v(out)"], second["v(out)"])
    assert np.array_equal(first["time"], second["time"])

    reused = loop / "model" / "ring"
    assert spice.read_cpu(reused / "ring.cpu") == 0.0
    assert spice.read_cpu(model / "ring" / "ring.cpu") >= 0.0
    assert (reused / "ring.reused").read_text().strip() == str((model / "ring").resolve())
    assert not (model / "ring" / "ring.reused").exists()
    assert (reused / "ring.log").read_text() == (model / "ring" / "ring.log").read_text()
    assert (reused / "extra.txt").read_text() == "side file 1\n"
    assert str(model / "header.spice") not in (reused / "ring.sp").read_text()
    assert str(loop / "header.spice") in (reused / "ring.sp").read_text()
    assert (tmp_path / "spec" / spice.REUSE_FOLDER).is_dir()


def test_store_of_a_fault_run_is_its_own(tmp_path, fake, monkeypatch):
    run_in(bench(tmp_path, "model"), monkeypatch)
    fault = bench(tmp_path / "faults" / "model_c2_decade" / "run", "model")
    run_in(fault, monkeypatch)

    assert calls(fake) == 2
    assert (tmp_path / "faults" / "model_c2_decade" / "run" / "spec" / spice.REUSE_FOLDER).is_dir()


def test_store_only_inside_a_signoff_run(tmp_path, fake, monkeypatch):
    outside = tmp_path / "build" / "behavioural" / CORNER
    seed = tmp_path / "spec" / "mismatch" / CORNER / "seed1"
    for where in (outside, seed):
        monkeypatch.setenv("SIGNOFF_DIR", str(where))
        assert spice.reuse_store() is None

    # Two runs of one deck outside spec both run
    where = bench(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(outside))
    for folder in ("ring", "again"):
        spice.run("ring", BODY, outside / folder, ["v(out)"], tstop="4p",
                  header=where / "header.spice", netlist=where / "cells.spice")
    assert calls(fake) == 2
    assert not (tmp_path / "build" / spice.REUSE_FOLDER).exists()
    assert not (outside / "again" / "ring.reused").exists()


# ------------------------------------------------------------------------------
# Stored runs kept apart from later writes
# ------------------------------------------------------------------------------

def run_body(where, folder, body):
    return spice.run("ring", body, folder, ["v(out)"], tstop="4p",
                     header=where / "header.spice", netlist=where / "cells.spice")


def stored(tmp_path, text):
    """Stored outputs of the entry whose log reads text."""
    for entry in (tmp_path / "spec" / spice.REUSE_FOLDER).iterdir():
        if entry.is_dir() and (entry / spice.OUTPUTS / "ring.log").read_text() == text:
            return entry / spice.OUTPUTS
    raise AssertionError("no stored run logs %r" % text)


def test_reuse_into_an_origin_folder_leaves_its_store_intact(tmp_path, fake, monkeypatch):
    where = bench(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(where))
    other = BODY + "\nr2 out 0 2k"
    run_body(where, where / "origin", BODY)
    run_body(where, where / "second", other)

    # The origin folder now takes the second deck from the store
    run_body(where, where / "origin", other)
    assert (where / "origin" / "ring.reused").is_file()
    first = stored(tmp_path, "fake run 1\n")
    assert (first / "extra.txt").read_text() == "side file 1\n"

    again = run_body(where, where / "again", BODY)
    assert calls(fake) == 2
    assert (where / "again" / "ring.log").read_text() == "fake run 1\n"
    assert (where / "again" / "extra.txt").read_text() == "side file 1\n"
    assert set(again["v(out)"]) == {1}


def test_fresh_run_in_an_origin_folder_leaves_its_store_intact(tmp_path, fake, monkeypatch):
    where = bench(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(where))
    run_body(where, where / "origin", BODY)

    # Another deck in the same folder rewrites the side file in place
    run_body(where, where / "origin", BODY + "\nr2 out 0 2k")
    assert (where / "origin" / "extra.txt").read_text() == "side file 2\n"
    assert (stored(tmp_path, "fake run 1\n") / "extra.txt").read_text() == "side file 1\n"

    run_body(where, where / "again", BODY)
    assert calls(fake) == 2
    assert (where / "again" / "extra.txt").read_text() == "side file 1\n"


def test_store_links_only_the_log_and_data(tmp_path, fake, monkeypatch):
    where = bench(tmp_path, "model")
    run_in(where, monkeypatch)
    outputs = stored(tmp_path, "fake run 1\n")
    links = {path.name for path in outputs.iterdir() if path.stat().st_nlink > 1}
    assert links == {"ring.log", "ring.dat"}
    assert (outputs / "extra.txt").stat().st_ino != (where / "ring" / "extra.txt").stat().st_ino


# ------------------------------------------------------------------------------
# Included files by content
# ------------------------------------------------------------------------------

def test_include_differing_in_a_comment_line_reuses(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model", "* drawn cells\nmn d g s b nmos_rvt\n")
    loop = bench(tmp_path, "loop", "* extracted cells\nmn d g s b nmos_rvt\n")
    run_in(model, monkeypatch)
    run_in(loop, monkeypatch)
    assert calls(fake) == 1


def test_include_differing_in_a_device_line_runs_again(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model", "mn d g s b nmos_rvt\n")
    loop = bench(tmp_path, "loop", "mn d g s b nmos_rvt l=8n\n")
    first = run_in(model, monkeypatch)
    second = run_in(loop, monkeypatch)

    assert calls(fake) == 2
    assert not np.array_equal(first["v(out)"], second["v(out)"])
    assert not (loop / "ring" / "ring.reused").exists()


def test_nested_include_differing_in_a_device_line_runs_again(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model")
    loop = bench(tmp_path, "loop")
    (loop / "models.pm").write_text(".model nmos_rvt nmos level=1 vto=0.3\n")
    run_in(model, monkeypatch)
    run_in(loop, monkeypatch)
    assert calls(fake) == 2


def test_other_deck_text_gives_another_key(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model")
    loop = bench(tmp_path, "loop")
    run_in(model, monkeypatch)
    monkeypatch.setenv("SIGNOFF_DIR", str(loop))
    spice.run("ring", BODY + "\nr2 out 0 2k", loop / "ring", ["v(out)"], tstop="4p",
              header=loop / "header.spice", netlist=loop / "cells.spice")
    assert calls(fake) == 2


def test_key_of_a_lib_line_holds_its_section(tmp_path):
    (tmp_path / "corners.lib").write_text(".lib tt\n.param v=1\n.endl\n")
    first = spice.deck_key(".lib corners.lib tt\n", tmp_path, "")
    second = spice.deck_key(".lib corners.lib ss\n", tmp_path, "")
    assert first != second


# ------------------------------------------------------------------------------
# Failures and concurrency
# ------------------------------------------------------------------------------

def test_failed_first_run_is_not_kept(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model")
    loop = bench(tmp_path, "loop")
    (fake / "fail_once").write_text("")
    with pytest.raises(spice.SimulationError, match="exit 1"):
        run_in(model, monkeypatch)
    assert spice.read_cpu(model / "ring" / "ring.cpu") >= 0.0

    run_in(loop, monkeypatch)
    assert calls(fake) == 2
    assert not (loop / "ring" / "ring.reused").exists()


def test_checks_apply_to_a_reused_run(tmp_path, fake, monkeypatch):
    model = bench(tmp_path, "model")
    loop = bench(tmp_path, "loop")
    run_in(model, monkeypatch)
    entry = next(path for path in (tmp_path / "spec" / spice.REUSE_FOLDER).iterdir()
                 if path.is_dir())
    (entry / spice.OUTPUTS / "ring.log").write_text("Error: stored log\n")
    with pytest.raises(spice.SimulationError, match="stored log"):
        run_in(loop, monkeypatch)
    assert calls(fake) == 1


def test_two_threads_of_one_key_run_once(tmp_path, fake, monkeypatch):
    where = bench(tmp_path, "model")
    monkeypatch.setenv("SIGNOFF_DIR", str(where))
    start = threading.Barrier(2)
    results = [None, None]

    def worker(index):
        start.wait()
        results[index] = run_in(where, monkeypatch, where / ("ring_%d" % index), signoff=False)

    threads = [threading.Thread(target=worker, args=(index,)) for index in range(2)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    assert calls(fake) == 1
    assert all(result is not None for result in results)
    assert np.array_equal(results[0]["v(out)"], results[1]["v(out)"])
    assert sum((where / ("ring_%d" % k) / "ring.reused").exists() for k in range(2)) == 1


def test_no_signoff_dir_means_no_reuse(tmp_path, fake, monkeypatch):
    where = bench(tmp_path, "model")
    run_in(where, monkeypatch, signoff=False)
    run_in(where, monkeypatch, where / "again", signoff=False)
    assert calls(fake) == 2
    assert not (tmp_path / "spec" / spice.REUSE_FOLDER).exists()
    assert not (where / "again" / "ring.reused").exists()
