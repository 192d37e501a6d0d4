"""V_REF spread after calibration, split into the residual offset's share and the core's.

Reads the run logs of `signoff sim ... offset --out FOLDER`, one folder a mismatch sample.
"""
import glob
import os
import re
import sys

import numpy as np

FIGURE = re.compile(r"^(\w+)\s*=\s*([-+0-9.eE]+)")
NAMES = ("residual_mv", "vref_v", "vref_precal_v", "precal_mv")


def samples(path):
    rows = []
    logs = sorted(glob.glob(os.path.join(path, "spec", "offset", "*sample_*", "run.log")))
    for log in logs:
        figures = {}
        with open(log) as text:
            for line in text:
                match = FIGURE.match(line)
                if match:
                    figures[match.group(1)] = float(match.group(2))
        if all(name in figures for name in NAMES):
            rows.append((log, figures))
        else:
            print("sigmasplit: %s lacks a figure, left out" % log)
    if len(rows) < 3:
        raise SystemExit("sigmasplit: fewer than three samples with %s under %s" % (", ".join(NAMES), path))
    return rows


def split(path):
    rows = samples(path)
    vref = np.array([figures["vref_v"] for _, figures in rows]) * 1e3
    residual = np.array([figures["residual_mv"] for _, figures in rows])
    precal = np.array([figures["vref_precal_v"] for _, figures in rows]) * 1e3
    offset = np.array([figures["precal_mv"] for _, figures in rows])

    # the loop's gain from the inputs' difference to V_REF, from each sample's move by its own
    # calibration (the core is the same before and after)
    moved = np.abs(residual - offset) > 0.5
    if moved.sum() < 3:
        raise SystemExit("sigmasplit: fewer than three samples moved by calibration in %s" % path)
    gain = np.median((vref - precal)[moved] / (residual - offset)[moved])
    share = gain * residual
    core = vref - share

    print("%s: %d samples, loop gain %.2f mV/mV from %d samples" % (path, len(rows), gain, moved.sum()))
    print("  V_REF before calibration     sigma %.2f mV" % precal.std(ddof=1))
    print("  V_REF after calibration      sigma %.2f mV" % vref.std(ddof=1))
    print("  residual offset              sigma %.3f mV, its share of V_REF %.2f mV" % (residual.std(ddof=1), share.std(ddof=1)))
    print("  core (V_REF less that share) sigma %.2f mV" % core.std(ddof=1))


for name in sys.argv[1:]:
    split(name)
