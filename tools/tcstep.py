#!/usr/bin/env python3
"""Figures of bench tcstep from the files that its deck writes in $SIGNOFF_DIR.

tcstep_codes.txt  V_REF at 27 C for every TC code from -63 to +63 (operating points)
tcstep_temps.txt  V_REF at -40 and 125 C for codes -63, 0 and +63 (temperature sweeps from 125
                  down to -40 C), with the sweep's own 27 C point

Each file holds ngspice's 'name = value' lines, one record after another.

Figures:
  tc_trim_step_min_mv   least step of V_REF between neighbouring codes, -63 to +63, signed so that
                        a step against the code's direction is negative
  tc_trim_step_max_mv   largest step
  tc_trim_range_mv      the lesser of V_REF(+63) - V_REF(0) and V_REF(0) - V_REF(-63)
  tc_trim_shape_pct     worst error of the full-scale shift (V_REF at +-63 less V_REF at 0) at
                        -40 and 125 C against its 27 C value times T / 300.15 K, in per cent
  tc_trim_sweep_error_mv worst difference between a temperature sweep's 27 C point and the
                        operating point at the same code: either may land in a false state
"""

import os
import sys

CODES = range(-63, 64)
T_ZERO = 273.15
T_TRIM = 27.0
TEMPS = (-40.0, 125.0)
FULL_SCALE = (-63, 63)
T_SLACK = 1e-6


class RecordError(Exception):
    pass


def read_records(path, names):
    """Records of the given names, in order, from 'name = value' lines."""
    try:
        text = open(path).read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    records, current = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        # ngspice names a value after its plot when printed from another one (const.tccode)
        name = words[0].split(".")[-1] if len(words) == 3 else None
        if name not in names or words[1] != "=":
            raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
        try:
            value = float(words[2])
        except ValueError as error:
            raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from error
        if value != value:
            raise RecordError(f"{path}:{number}: nan")
        if name in current:
            raise RecordError(f"{path}:{number}: {name} again before the record ends")
        current[name] = value
        if len(current) == len(names):
            records.append(current)
            current = {}
    if current:
        raise RecordError(f"{path}: a record ends early: {current}")
    return records


def code_of(value, path):
    code = round(value)
    if abs(code - value) > 1e-6:
        raise RecordError(f"{path}: code {value} is not an integer")
    return code


def figures(folder):
    path = os.path.join(folder, "tcstep_codes.txt")
    warm = {}
    for record in read_records(path, ("tccode", "vref")):
        warm[code_of(record["tccode"], path)] = record["vref"]
    missing = [code for code in CODES if code not in warm]
    if missing or len(warm) != len(CODES):
        raise RecordError(f"{path}: codes {missing[:5]} missing, or codes outside -63 to 63")

    steps = [warm[code + 1] - warm[code] for code in CODES[:-1]]
    result = {
        "tc_trim_step_min_mv": min(steps) * 1e3,
        "tc_trim_step_max_mv": max(steps) * 1e3,
        "tc_trim_range_mv": min(warm[63] - warm[0], warm[0] - warm[-63]) * 1e3,
    }

    path = os.path.join(folder, "tcstep_temps.txt")
    swept = {}
    sweep_error = 0.0
    for record in read_records(path, ("tccode", "temp", "vref", "from27")):
        temp = record["temp"]
        nominal = [t for t in TEMPS if abs(t - temp) < 0.01]
        if not nominal:
            raise RecordError(f"{path}: a sweep ended at {temp:g} C, not at -40 or 125 C")
        code = code_of(record["tccode"], path)
        if code not in warm:
            raise RecordError(f"{path}: code {code} outside -63 to 63")
        swept[(code, nominal[0])] = record["vref"]
        sweep_error = max(sweep_error, abs(record["from27"] - warm[code]) * 1e3)
    shape = 0.0
    for code in FULL_SCALE:
        shift_warm = warm[code] - warm[0]
        for temp in TEMPS:
            if (code, temp) not in swept or (0, temp) not in swept:
                raise RecordError(f"{path}: no V_REF at code {code} or 0 at {temp:g} C")
            shift = swept[(code, temp)] - swept[(0, temp)]
            expected = shift_warm * (temp + T_ZERO) / (T_TRIM + T_ZERO)
            shape = max(shape, abs(shift / expected - 1) * 100)
    result["tc_trim_shape_pct"] = shape
    result["tc_trim_sweep_error_mv"] = sweep_error

    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        result = figures(folder)
    except RecordError as error:
        print(f"tcstep: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
