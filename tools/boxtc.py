#!/usr/bin/env python3
"""Box-method temperature coefficient of V_REF from a temperature sweep.

TC = (Vmax - Vmin) / (Vcentre * (Tmax - Tmin)) * 1e6 in ppm/C, where Vcentre = (Vmax + Vmin) / 2
is the centre of the box. The sweep must reach both ends of the range (-40 and 125 C).
"""

import os
import sys

T_LOW = -40.0
T_HIGH = 125.0
T_SLACK = 0.01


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


def box_tc(temps, volts):
    if min(temps) > T_LOW + T_SLACK or max(temps) < T_HIGH - T_SLACK:
        raise SweepError(f"sweep covers {min(temps)} to {max(temps)} C, not {T_LOW} to {T_HIGH} C")
    if min(volts) <= 0:
        raise SweepError("V_REF is not positive over the sweep")
    top, bottom = max(volts), min(volts)
    centre = (top + bottom) / 2
    return (top - bottom) / (centre * (max(temps) - min(temps))) * 1e6


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "tc.txt")
    try:
        temps, volts = read_sweep(path)
        tc = box_tc(temps, volts)
    except SweepError as error:
        print(f"boxtc: {error}", file=sys.stderr)
        return 1
    print(f"tc_ppm = {tc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
