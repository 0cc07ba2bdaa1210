#!/usr/bin/env python3
# ==============================================================================
# crossings.py : block benches at the corner crossings, recorded
# ==============================================================================

import argparse
import csv
import datetime
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from kabloc import spice  # noqa: E402

CONFIG = "signoff/kabloc.toml"
BENCHES = ("osc", "ilfd", "divider", "pump")

# Each crossing is a CI corner's models with some of its conditions moved.
CROSSINGS = {
    "slow_cold":          ("ss_0v665_125c", ("temp=-40",)),
    "fast_hot_low":       ("ff_0v735_m40c", ("temp=125", "vdd=0.665")),
    "slow_rc_fast_fets":  ("ff_0v735_m40c", ("res_scale=1.15", "cap_scale=1.15")),
    "fast_rc_slow_fets":  ("ss_0v665_125c", ("res_scale=0.85", "cap_scale=0.85")),
}

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
FAILURE = re.compile(r"failed|error|stopped|timed out|Traceback", re.I)


# ------------------------------------------------------------------------------
# One bench at one crossing
# ------------------------------------------------------------------------------

def run_bench(crossing, bench, out):
    corner, settings = CROSSINGS[crossing]
    folder = out / crossing / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder),
               "-j", str(spice.workers())]
    for setting in settings:
        command += ["--at", setting]
    done = subprocess.run(command, capture_output=True, text=True)
    return command, done, folder


def bench_logs(folder, bench):
    logs = sorted(folder.glob("spec/%s/*/command.log" % bench))
    return "\n".join(log.read_text(errors="replace") for log in logs), len(logs)


def cpu_minutes(folder):
    total, decks, missing = 0.0, 0, 0
    for deck in folder.rglob("*.sp"):
        record = deck.with_suffix(spice.CPU_SUFFIX)
        if record.is_file():
            total += spice.read_cpu(record) / 60
            decks += 1
        elif (deck.with_suffix(".log")).is_file():
            missing += 1
    return total, decks, missing


def record(crossing, bench, command, done, folder):
    """Rows of (bench, kind, name, value) for one run."""
    rows = [(bench, "command", "signoff", " ".join(command[1:])),
            (bench, "exit", "signoff", str(done.returncode))]
    text, count = bench_logs(folder, bench)
    if count == 0:
        rows.append((bench, "failure", "signoff", "no bench log under %s" % folder))
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            rows.append((bench, "figure", match.group(1), match.group(2)))
        elif FAILURE.search(line):
            rows.append((bench, "failure", "bench", line.strip()))
        elif line.strip():
            rows.append((bench, "note", "bench", line.strip()))
    for line in (done.stdout + done.stderr).splitlines():
        if FAILURE.search(line) and line.strip() not in text:
            rows.append((bench, "failure", "signoff", line.strip()))
    table = folder / "spec" / "table.md"
    if table.is_file():
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) >= 8:
                rows.append((bench, "row", cells[0], "%s, worst %s %s, %s"
                             % (cells[7], cells[2], cells[3], cells[1])))
    minutes, decks, missing = cpu_minutes(folder)
    rows.append((bench, "cpu", "minutes", "%.2f" % minutes))
    rows.append((bench, "cpu", "decks", str(decks)))
    if missing:
        rows.append((bench, "failure", "ngspice", "%d decks without a CPU record" % missing))
    return rows


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Run block benches at the corner crossings.")
    parser.add_argument("--crossing", action="append", choices=sorted(CROSSINGS))
    parser.add_argument("--bench", action="append", choices=BENCHES)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("build/crossings"))
    parser.add_argument("--doc", type=pathlib.Path, default=pathlib.Path("doc/crossings"))
    args = parser.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()
    args.doc.mkdir(parents=True, exist_ok=True)
    failed = 0
    for crossing in args.crossing or list(CROSSINGS):
        corner, settings = CROSSINGS[crossing]
        path = args.doc / ("%s.csv" % crossing)
        kept = []
        if path.is_file():
            with open(path) as handle:
                lines = [line for line in handle if not line.startswith("#")]
            kept = [row for row in csv.reader(lines)][1:]
        for bench in args.bench or BENCHES:
            print("crossings: %s %s" % (crossing, bench), flush=True)
            command, done, folder = run_bench(crossing, bench, args.out)
            rows = record(crossing, bench, command, done, folder)
            failed += done.returncode != 0
            stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")
            rows = [row + ("%s%s" % (commit, "+" if dirty else ""), stamp) for row in rows]
            kept = [row for row in kept if row[0] != bench] + rows
        kept.sort(key=lambda row: BENCHES.index(row[0]) if row[0] in BENCHES else len(BENCHES))
        with open(path, "w", newline="") as handle:
            handle.write("# written by tools/crossings.py: %s corner with %s (schematic)\n"
                         % (corner, ", ".join(settings)))
            writer = csv.writer(handle)
            writer.writerow(("bench", "kind", "name", "value", "commit", "utc"))
            writer.writerows(kept)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
