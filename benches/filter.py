# ==============================================================================
# filter.py : loop filter impedance, zero, ripple pole and C1/C2
# ==============================================================================

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

from kabloc import loopfilter, loopgain, spice  # noqa: E402

WINDOW    = (0.20, 0.35, 0.50)
START_HZ  = 100e3
STOP_HZ   = 1e9
PER_DEC   = 20
R_PIN     = 500


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Admittance at vctrl, hold and preset off
# ------------------------------------------------------------------------------

def admittances(folder):
    """Frequency and the admittance into vctrl of the filter at each window point.

    A source on vctrl sets the operating point of the hold switch and carries
    the unit AC voltage. One filter a deck, because three in one deck found
    no operating point at ff_0v735_m40c.
    """
    points = int(round(PER_DEC * np.log10(STOP_HZ / START_HZ))) + 1
    control = "\n".join(["ac dec %d %.9g %.9g" % (PER_DEC, START_HZ, STOP_HZ),
                         "let y_re = -real(i(vdrive))",
                         "let y_im = -imag(i(vdrive))"])
    jobs = []
    for level in WINDOW:
        lines = ["vdd vdd 0 {vdd}",
                 "Rs_lo lo 0 %d" % R_PIN,
                 "Xlf vctrl lo lo vdd 0 loop_filter",
                 "Vdrive vctrl 0 dc %.3f ac 1" % level]
        jobs.append({"name": "filter_%03d" % (level * 1000), "body": "\n".join(lines),
                     "vectors": ["y_re", "y_im"], "extra_control": control})
    results = spice.run_many(jobs, folder)

    found = []
    for level, job, data in zip(WINDOW, jobs, results):
        frequency = data.get("frequency")
        if frequency is None or frequency.size != points:
            raise BenchError("%s: expected %d AC points" % (job["name"], points))
        if abs(frequency[0] / START_HZ - 1) > 1e-6 or abs(frequency[-1] / STOP_HZ - 1) > 1e-6:
            raise BenchError("%s: AC points from %g to %g Hz"
                             % (job["name"], frequency[0], frequency[-1]))
        current = data["y_re"] + 1j * data["y_im"]
        if not np.all(np.isfinite(current)):
            raise BenchError("%s: admittance is not finite" % job["name"])
        with open(pathlib.Path(folder) / job["name"] / "admittance.csv", "w") as handle:
            handle.write("hz,re,im\n")
            handle.writelines("%.6e,%.6e,%.6e\n" % (hz, value.real, value.imag)
                              for hz, value in zip(frequency, current))
        found.append((frequency, current))
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def main():
    values = spice.corner()
    folder = pathlib.Path(values["dir"])
    found = admittances(folder / "filter_ac")

    # One line a window point, in the order 0.20, 0.35, 0.50 V
    figures = []
    for level, (frequency, current) in zip(WINDOW, found):
        try:
            r1, c1, c2, error = loopfilter.fit(frequency, current)
        except ValueError as failure:
            raise BenchError("vctrl %.2f V: %s" % (level, failure))
        print("filter: vctrl %.2f V, R1 %.4g kOhm, C1 %.5g pF, C2 %.5g pF, fit within %.3f %%"
              % (level, r1 / 1e3, c1 * 1e12, c2 * 1e12, 100 * error), file=sys.stderr)
        figures += [("c1_over_c2", c1 / c2), ("zero_mhz", loopgain.zero_hz(r1, c1) / 1e6),
                    ("ripple_pole_mhz", loopgain.ripple_pole_hz(r1, c1, c2) / 1e6),
                    ("r1_kohm", r1 / 1e3),
                    ("c1_pf", c1 * 1e12), ("c2_pf", c2 * 1e12)]
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main(main, "filter")
