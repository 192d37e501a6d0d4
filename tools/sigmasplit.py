"""V_REF spread after calibration, split into the residual offset's share and the core's.

Reads what `signoff sim ... offset` printed (one line a mismatch sample) for one or more runs.
"""
import re
import sys

import numpy as np

FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+)")


def samples(path):
    rows = []
    with open(path) as text:
        for line in text:
            if not line.startswith("offset ") or ":" not in line:
                continue
            head, tail = line.split(":", 1)
            figures = dict((name, float(value)) for name, value in FIGURE.findall(tail))
            if all(name in figures for name in ("residual_mv", "vref_v", "vref_precal_v", "precal_mv")):
                rows.append((head.strip(), figures))
    if not rows:
        raise SystemExit("sigmasplit: no offset samples with residual_mv, vref_v, vref_precal_v and precal_mv in %s" % path)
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
