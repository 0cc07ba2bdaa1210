#!/usr/bin/env python3
# ==============================================================================
# loop_standins.py : loop bench procedure on the behavioural stand-ins
# ==============================================================================

import argparse
import cmath
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]

# ------------------------------------------------------------------------------
# Corners, as in the sign-off limits
# ------------------------------------------------------------------------------

CORNERS = {
    "tt_0v70_25c":   {"process": "tt", "vdd": 0.70,  "temp": 25,  "scale": 1.00},
    "ss_0v665_125c": {"process": "ss", "vdd": 0.665, "temp": 125, "scale": 1.15},
    "ff_0v735_m40c": {"process": "ff", "vdd": 0.735, "temp": -40, "scale": 0.85},
}

# ------------------------------------------------------------------------------
# Loop equation with the stand-in values
# ------------------------------------------------------------------------------

ICP, KVCO, RATIO, T_REF = 40e-6, 3e9, 16, 2.5e-9
R1, C1, C2 = 8.2e3, 8.8e-12, 0.28e-12


def open_loop(f, scale):
    s = 2j * math.pi * f
    r1, c1, c2 = R1 * scale, C1 * scale, C2 * scale
    z = (1 + s * r1 * c1) / (s * (c1 + c2) * (1 + s * r1 * c1 * c2 / (c1 + c2)))
    return ICP / (2 * math.pi) * z * 2 * math.pi * KVCO / s / RATIO * cmath.exp(-s * T_REF / 2)


def margins(scale):
    f = np.geomspace(1e5, 1e9, 20001)
    gain = np.array([abs(open_loop(x, scale)) for x in f])
    crossing = f[np.argmin(np.abs(np.log(gain)))]
    phase = math.degrees(cmath.phase(open_loop(crossing, scale)))
    return crossing, 180 + phase


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt_0v70_25c", choices=sorted(CORNERS))
    parser.add_argument("--ns", default="300", help="run length after pump enable")
    args = parser.parse_args()
    corner = CORNERS[args.corner]

    folder = ROOT / "build" / "behavioural" / args.corner
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(".temp %g\n.param vdd=%g\n.param res_scale=%g\n.param cap_scale=%g\n"
                      ".param wire_scale=1\n"
                      % (corner["temp"], corner["vdd"], corner["scale"], corner["scale"]))

    fc, pm = margins(corner["scale"])
    print("standin_fc_mhz = %.3f" % (fc / 1e6))
    print("standin_pm_deg = %.2f" % pm, flush=True)

    environment = dict(os.environ)
    environment.update({
        "SIGNOFF_CORNER": args.corner,
        "SIGNOFF_PROCESS": corner["process"],
        "SIGNOFF_VDD": str(corner["vdd"]),
        "SIGNOFF_TEMP": str(corner["temp"]),
        "SIGNOFF_RES_SCALE": str(corner["scale"]),
        "SIGNOFF_CAP_SCALE": str(corner["scale"]),
        "SIGNOFF_WIRE_SCALE": "1",
        "SIGNOFF_HEADER": str(header),
        "SIGNOFF_NETLIST": str(ROOT / "benches" / "behavioural" / "standins.sp"),
        "SIGNOFF_DIR": str(folder),
        "KABLOC_LOOP_NS": args.ns,
    })
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop.py")], cwd=ROOT,
                          env=environment).returncode


if __name__ == "__main__":
    sys.exit(main())
