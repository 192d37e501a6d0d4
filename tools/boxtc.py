#!/usr/bin/env python3
"""Box-method temperature coefficient of V_REF over -40 to 125 C, from a temperature sweep.

TC = (Vmax - Vmin) / (Vcentre * 165 C) * 1e6 in ppm/C, where Vcentre = (Vmax + Vmin) / 2.

    boxtc.py                      $SIGNOFF_DIR/tc.txt, printed as tc_ppm
    boxtc.py FILE                 FILE as given, printed as tc_ppm
    boxtc.py FILE FIGURE ...      each FILE in $SIGNOFF_DIR, printed as its FIGURE

Any file missing or unreadable, or any sweep that does not cover the range, exits non-zero.
"""

import os
import re
import sys

T_LOW = -40.0
T_HIGH = 125.0
STEP_MAX = 5.0

# rounding in the sweep's printed temperatures
T_SLACK = 1e-6


class SweepError(Exception):
    pass


def read_sweep(path):
    """Temperature and V_REF columns of an ngspice wrdata file (temp, v)."""
    temps, volts = [], []
    try:
        text = open(path).read()
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}") from error
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise SweepError(f"{path}:{number}: expected two columns, got {len(words)}")
        try:
            temp, volt = float(words[0]), float(words[1])
        except ValueError as error:
            raise SweepError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if volt != volt or temp != temp:
            raise SweepError(f"{path}:{number}: nan")
        temps.append(temp)
        volts.append(volt)
    if len(temps) < 3:
        raise SweepError(f"{path}: {len(temps)} points, need at least 3")
    return temps, volts


def at(point, other, temp):
    (t0, v0), (t1, v1) = point, other
    return v0 + (v1 - v0) * (temp - t0) / (t1 - t0)


def box_tc(temps, volts):
    points = sorted(zip(temps, volts))
    lowest, highest = points[0][0], points[-1][0]
    if lowest > T_LOW + T_SLACK or highest < T_HIGH - T_SLACK:
        raise SweepError(f"sweep covers {lowest:g} to {highest:g} C, not {T_LOW:g} to {T_HIGH:g} C")

    # the points inside the range and the nearest one at or beyond each end
    first = max(index for index, (temp, _) in enumerate(points) if temp <= T_LOW + T_SLACK)
    last = min(index for index, (temp, _) in enumerate(points) if temp >= T_HIGH - T_SLACK)
    span = points[first:last + 1]

    # Coarser steps could pass over V_REF's top or bottom.
    for (t0, _), (t1, _) in zip(span, span[1:]):
        if t1 - t0 > STEP_MAX + T_SLACK:
            raise SweepError(f"step of {t1 - t0:g} C from {t0:g} C, more than {STEP_MAX:g} C")

    # A sweep that runs past an end is cut there, V_REF interpolated at the end itself.
    range_volts = [at(span[0], span[1], T_LOW)]
    range_volts += [volt for _, volt in span[1:-1]]
    range_volts.append(at(span[-2], span[-1], T_HIGH))
    if min(range_volts) <= 0:
        raise SweepError("V_REF is not positive over the sweep")
    top, bottom = max(range_volts), min(range_volts)
    centre = (top + bottom) / 2
    return (top - bottom) / (centre * (T_HIGH - T_LOW)) * 1e6


FIGURE_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*\Z")


def jobs(args):
    """(path, figure) for each sweep the arguments name."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not args:
        return [(os.path.join(folder, "tc.txt"), "tc_ppm")]
    if len(args) == 1:
        return [(args[0], "tc_ppm")]
    if len(args) % 2:
        raise SweepError("arguments are pairs FILE FIGURE, got an odd number")
    pairs = [(os.path.join(folder, path), figure) for path, figure in zip(args[::2], args[1::2])]
    figures = [figure for _, figure in pairs]
    for figure in figures:
        if not FIGURE_NAME.match(figure):
            raise SweepError(f"not a figure's name: {figure!r}")
    if len(set(figures)) != len(figures):
        raise SweepError("a figure is named twice")
    return pairs


def main(argv):
    try:
        todo = jobs(argv[1:])
    except SweepError as error:
        print(f"boxtc: {error}", file=sys.stderr)
        return 2
    # a pair's message names its figure; a lone sweep's reads as it always has
    named = len(argv) > 2
    failed = False
    for path, figure in todo:
        try:
            temps, volts = read_sweep(path)
            tc = box_tc(temps, volts)
        except SweepError as error:
            print(f"boxtc: {figure + ': ' if named else ''}{error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {tc:.4f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
