#!/usr/bin/env python3
# ==============================================================================
# ledger.py : CPU minutes of every deck and tool run, by bench
# ==============================================================================
#
# Every ngspice run of the benches writes its own CPU time (user and system,
# read by wait4 when the run ends) beside its log, in NAME.cpu. A bench that
# runs other tools, such as the flow, writes one such record of its own with
# no deck beside it. This sums both for each bench and corner of a run
# folder, and for each fault's copy, and prints the README's ledger as a
# Markdown table. A deck without its time, or a time that does not parse,
# stops the ledger.
#
#   python3 tools/ledger.py build/signoff/kabloc

import argparse
import collections
import pathlib
import sys

from kabloc import spice


def record_minutes(record):
    """CPU minutes of one record, as spice.write_cpu left it."""
    try:
        return spice.read_cpu(record) / 60
    except ValueError as error:
        raise SystemExit("ledger: %s" % error)


def deck_minutes(deck):
    """CPU minutes of one ngspice run, from the record that spice.run wrote beside it."""
    record = deck.with_suffix(spice.CPU_SUFFIX)
    if not record.is_file():
        raise SystemExit("ledger: %s has no CPU time, so the run did not finish" % deck)
    return record_minutes(record)


# Benches that write one tool record in each of their folders
TOOL_RECORDS = {"flow": "flow" + spice.CPU_SUFFIX}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="build/signoff/NAME of a whole run")
    run = parser.parse_args().run
    if not (run / "spec").is_dir():
        raise SystemExit("ledger: %s/spec is missing" % run)

    minutes = collections.defaultdict(float)
    decks = collections.Counter()
    tools = collections.Counter()
    for deck in sorted(run.glob("spec/*/*/**/*.sp")):
        bench, where = deck.relative_to(run / "spec").parts[:2]
        minutes[(bench, where)] += deck_minutes(deck)
        decks[(bench, where)] += 1
    for deck in sorted(run.glob("faults/*/run/spec/*/*/**/*.sp")):
        fault = deck.relative_to(run / "faults").parts[0]
        bench = deck.relative_to(run / "faults" / fault / "run" / "spec").parts[0]
        minutes[("fault " + fault, bench)] += deck_minutes(deck)
        decks[("fault " + fault, bench)] += 1

    # Tool records of benches that run no deck of their own
    for bench, name in TOOL_RECORDS.items():
        for folder in sorted(run.glob("spec/%s/*/" % bench)) + sorted(
                run.glob("faults/*/run/spec/%s/*/" % bench)):
            if not (folder / name).is_file():
                raise SystemExit("ledger: %s has no %s, so the run did not finish" % (folder, name))
    for record in sorted(run.glob("spec/*/*/**/*" + spice.CPU_SUFFIX)):
        if record.with_suffix(".sp").is_file():
            continue
        bench, where = record.relative_to(run / "spec").parts[:2]
        minutes[(bench, where)] += record_minutes(record)
        tools[(bench, where)] += 1
    for record in sorted(run.glob("faults/*/run/spec/*/*/**/*" + spice.CPU_SUFFIX)):
        if record.with_suffix(".sp").is_file():
            continue
        fault = record.relative_to(run / "faults").parts[0]
        bench = record.relative_to(run / "faults" / fault / "run" / "spec").parts[0]
        minutes[("fault " + fault, bench)] += record_minutes(record)
        tools[("fault " + fault, bench)] += 1
    if not minutes:
        raise SystemExit("ledger: no ngspice deck or tool record under %s" % run)

    print("| Bench | Where | Decks | Tool runs | CPU minutes |")
    print("|---|---|---|---|---|")
    for key in sorted(minutes):
        print("| `%s` | %s | %d | %d | %.1f |" % (key[0], key[1], decks[key], tools[key],
                                                minutes[key]))
    print("| all | | %d | %d | %.1f |" % (sum(decks.values()), sum(tools.values()),
                                         sum(minutes.values())))
    return 0


if __name__ == "__main__":
    sys.exit(main())
