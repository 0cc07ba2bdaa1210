# ==============================================================================
# plots.py : datasheet plots from a sign-off run
# ==============================================================================

import argparse
import csv
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt_0v70_25c", "ss_0v665_125c", "ff_0v735_m40c")
WINDOW = (0.20, 0.35, 0.50)
FIGURE = re.compile(r"^f_(low|mid|high)_ghz_b(\d\d) = ([-+0-9.eE]+)$")


def tuning(runs, out):
    figure, axes = plt.subplots(1, len(CORNERS), figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, CORNERS):
        log = runs / "osc" / corner / "command.log"
        bands = {}
        for line in log.read_text().splitlines():
            match = FIGURE.match(line.strip())
            if match:
                point = ("low", "mid", "high").index(match.group(1))
                bands.setdefault(int(match.group(2)), [None] * 3)[point] = float(match.group(3))
        if len(bands) != 32 or any(None in value for value in bands.values()):
            raise SystemExit("plots: %s lacks band figures" % log)
        for band in sorted(bands):
            axis.plot(WINDOW, bands[band], color="C0" if band % 2 else "C1", linewidth=0.8)
        axis.axhspan(6.0, 6.8, color="0.85", zorder=0)
        axis.set_title(corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
    axes[0].set_ylabel("ring frequency (GHz)")
    figure.suptitle("Band tuning curves, osc bench (schematic)", fontsize=10)
    figure.tight_layout()
    figure.savefig(out / "tuning_curves.png", dpi=90)


def lock(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in CORNERS:
        table = runs / "loop" / corner / "loop_phase_error.csv"
        if not table.is_file():
            continue
        with open(table) as handle:
            rows = list(csv.DictReader(handle))
        start = float(rows[0]["ref_ns"])
        axis.plot([float(row["ref_ns"]) - start for row in rows],
                  [float(row["error_ps"]) for row in rows], label=corner, linewidth=1)
    if not axis.lines:
        raise SystemExit("plots: no loop phase-error table under %s" % runs)
    axis.axhline(0, color="0.5", linewidth=0.5)
    axis.set_xlabel("time from pump enable (ns)")
    axis.set_ylabel("phase error, fb_clk - ref_clk (ps)")
    axis.set_title("Lock transient, loop bench (schematic)", fontsize=10)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out / "lock_transient.png", dpi=90)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/kabloc/spec")
    parser.add_argument("--out", default="doc/img")
    args = parser.parse_args()
    runs, out = pathlib.Path(args.runs), pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    tuning(runs, out)
    lock(runs, out)


if __name__ == "__main__":
    sys.exit(main())
