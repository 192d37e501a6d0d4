#!/usr/bin/env python3
"""The TC trim's power-up record: bench tcpowerup's runs (benches/tcpowerup.sp).

    tcpowerup.py            after one run (signoff's post): that run's figures from $SIGNOFF_DIR
    tcpowerup.py BENCH      the record of every run BENCH/tt_sample_N: a line a sample, then a summary

Each run is one mismatch sample: bench offset's power-up at 27 C (TC code 0), the offset code it
found, the TC code of the test program's search at 27 C and the trimmed curve from -40 to 125 C
(tc_trimmed.txt), then two more power-ups with the controller at -40 and at 125 C with that TC code
at the pins. V_REF at the end of each of those is compared with the sample's own trimmed curve at
the same temperature.

After one run, a figure missing exits non-zero. The record prints what each run has, names what it
lacks and why (the log's own messages), and exits non-zero if any run is incomplete.
"""

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boxtc  # noqa: E402

TEMPS = ((-40, "m40"), (125, "125"))
SAMPLE = re.compile(r"^tt_sample_(\d+)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)\s*=\s*({NUMBER})(?:\s|,|$)")
TEMP_LINE = re.compile(rf"^Doing analysis at TEMP = ({NUMBER})")
# what a run's log says when it went wrong: ngspice's own errors and the decks' echoes
TROUBLE = re.compile(r"(?i)timestep too small|error|no convergence|^offset: |^tcpowerup: |failed")

# A control line further than this from its rail at the end of a power-up was left between levels.
OFF_RAIL_V = 0.05

# The temperature of a sweep's end against a power-up's: the sweep lands on -40 and 125 C exactly.
T_MATCH = 1e-6


class RecordError(Exception):
    pass


def read_log(path):
    """Figures printed as "name = number", each name's values in order; the temperatures analysed;
    the lines that say what went wrong."""
    figures, temps, trouble = {}, [], []
    try:
        text = open(path, errors="replace").read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from error
    for line in text.splitlines():
        line = line.strip()
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match.group(1).lower(), []).append(float(match.group(2)))
        match = TEMP_LINE.match(line)
        if match:
            temps.append(float(match.group(1)))
        if TROUBLE.search(line) and not FIGURE.match(line):
            trouble.append(line)
    return figures, temps, trouble


def one(figures, name):
    """A figure printed once; None if absent."""
    values = figures.get(name)
    if not values:
        return None
    if len(values) > 1:
        raise RecordError(f"{name} printed {len(values)} times")
    return values[0]


def curve_at(temps, volts, temp):
    for t, v in zip(temps, volts):
        if abs(t - temp) < T_MATCH:
            return v
    return None


def sample_record(folder):
    """Everything the record says of one run, as a dict; "missing" lists what the run lacks."""
    record = {"missing": [], "trouble": []}
    figures, temps, trouble = read_log(os.path.join(folder, "run.log"))
    record["trouble"] = trouble
    for key, name in (("code27", "trim_code"), ("vref27_v", "vref_v"), ("tc_code", "tc_code"),
                      ("vref_trimmed_v", "vref_trimmed_v"), ("op_error_mv", "trim_op_error_mv")):
        record[key] = one(figures, name)
        if record[key] is None:
            record["missing"].append(name)
    drifts = figures.get("vref_drift_mv", [])
    record["drift27_mv"] = drifts[0] if drifts else None

    try:
        sweep_t, sweep_v = boxtc.read_sweep(os.path.join(folder, "tc_trimmed.txt"))
        record["tc_ppm"] = boxtc.box_tc(sweep_t, sweep_v)
    except boxtc.SweepError as error:
        sweep_t, sweep_v = [], []
        record["tc_ppm"] = None
        record["missing"].append(f"trimmed curve ({error})")

    for temp, label in TEMPS:
        entry = {"code": one(figures, f"offset_code_{label}"), "tc_pins": one(figures, f"tc_code_pins_{label}"),
                 "vref_v": one(figures, f"vref_pu_{label}"), "ready_us": one(figures, f"ready_us_{label}"),
                 "off_rail_v": one(figures, f"lines_off_rail_v_{label}"),
                 "curve_v": curve_at(sweep_t, sweep_v, temp)}
        entry["drift_mv"] = one(figures, f"drift_mv_{label}")
        # ngspice says at which temperature each analysis ran; a power-up that ran elsewhere is void
        entry["ran_at"] = any(abs(t - temp) < T_MATCH for t in temps)
        if entry["code"] is None or entry["vref_v"] is None:
            # a power-up that stopped leaves the figures of its partial waveform: none of them counts
            record["missing"].append(f"power-up at {temp} C")
            entry.update(code=None, tc_pins=None, vref_v=None, ready_us=None, off_rail_v=None, drift_mv=None)
        elif not entry["ran_at"]:
            record["missing"].append(f"power-up at {temp} C ran at another temperature")
        if entry["off_rail_v"] is not None and entry["off_rail_v"] > OFF_RAIL_V:
            record["missing"].append(f"a control line {entry['off_rail_v']:.3f} V from its rail at {temp} C")
        if entry["tc_pins"] is not None and record["tc_code"] is not None and entry["tc_pins"] != record["tc_code"]:
            record["missing"].append(f"TC code {entry['tc_pins']:+.0f} at the pins at {temp} C, not {record['tc_code']:+.0f}")
        if entry["vref_v"] is not None and entry["curve_v"] is not None:
            entry["error_mv"] = (entry["vref_v"] - entry["curve_v"]) * 1e3
        else:
            entry["error_mv"] = None
        record[label] = entry
    return record


def post():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        record = sample_record(folder)
    except RecordError as error:
        print(f"tcpowerup: {error}", file=sys.stderr)
        return 1
    if record["tc_ppm"] is not None:
        print(f"tc_trimmed_ppm = {record['tc_ppm']:.4f}")
    for temp, label in TEMPS:
        entry = record[label]
        if entry["curve_v"] is not None:
            print(f"curve_{label}_v = {entry['curve_v']:.7f}")
        if entry["error_mv"] is not None:
            print(f"vref_error_{label}_mv = {entry['error_mv']:.4f}")
        if entry["code"] is not None and record["code27"] is not None:
            print(f"offset_code_moved_{label} = {int(entry['code'] != record['code27'])}")
    for what in record["missing"]:
        print(f"tcpowerup: missing {what}", file=sys.stderr)
    return 1 if record["missing"] else 0


def show(value, form):
    return "-" if value is None else format(value, form)


def record_of(bench):
    runs = []
    for name in os.listdir(bench):
        match = SAMPLE.match(name)
        if match:
            runs.append((int(match.group(1)), os.path.join(bench, name)))
    if not runs:
        raise RecordError(f"{bench}: no runs tt_sample_N")
    runs.sort()

    print("sample | offset code 27 / -40 / 125 C | TC code | TC ppm/C | V_REF error -40 C mV (drift) | "
          "V_REF error 125 C mV (drift)")
    records = []
    for number, folder in runs:
        record = sample_record(folder)
        records.append((number, record))
        cold, hot = record["m40"], record["125"]
        print(f"{number:6d} | {show(record['code27'], '.0f'):>4} / {show(cold['code'], '.0f'):>4} / "
              f"{show(hot['code'], '.0f'):>4} | {show(record['tc_code'], '+.0f'):>5} | "
              f"{show(record['tc_ppm'], '.2f'):>6} | {show(cold['error_mv'], '+.3f'):>8} "
              f"({show(cold['drift_mv'], '.4f')}) | {show(hot['error_mv'], '+.3f'):>8} ({show(hot['drift_mv'], '.4f')})")
        for what in record["missing"]:
            print(f"       sample {number}: missing {what}")
        for line in record["trouble"][:3] if record["missing"] else []:
            print(f"       sample {number}: log: {line[:150]}")

    print()
    complete = [(number, record) for number, record in records if not record["missing"]]
    print(f"complete runs: {len(complete)} of {len(records)}")
    errors = []
    for temp, label in TEMPS:
        have = [(number, record) for number, record in records
                if record[label]["code"] is not None and record["code27"] is not None]
        moved = [number for number, record in have if record[label]["code"] != record["code27"]]
        print(f"{temp:4d} C: {len(moved)} of {len(have)} samples end on another offset code than at 27 C"
              + (f" (sample{'s' * (len(moved) > 1)} {', '.join(map(str, moved))})" if moved else ""))
        same = [(abs(record[label]["error_mv"]), number) for number, record in have
                if record[label]["error_mv"] is not None and number not in moved]
        if same:
            size, number = max(same)
            print(f"        where the codes agree, V_REF within {size:.3f} mV of the trimmed curve "
                  f"(sample {number}, {len(same)} samples)")
        errors += [(abs(record[label]["error_mv"]), record[label]["error_mv"], number, temp)
                   for number, record in have if record[label]["error_mv"] is not None]
    if errors:
        _, error, number, temp = max(errors)
        print(f"worst V_REF error against the sample's own trimmed curve: {error:+.3f} mV "
              f"(sample {number} at {temp} C)")
    rails = [(record[label]["off_rail_v"], number, temp) for number, record in records for temp, label in TEMPS
             if record[label]["off_rail_v"] is not None]
    if rails:
        off, number, temp = max(rails)
        print(f"control lines at the end of a power-up at -40 or 125 C: within {off * 1e3:.3f} mV of their rails "
              f"(worst sample {number} at {temp} C)")
    drifts = [(record[label]["drift_mv"], number, temp) for number, record in records for temp, label in TEMPS
              if record[label]["drift_mv"] is not None]
    if drifts:
        drift, number, temp = max(drifts)
        print(f"largest drift over the last 100 us of a power-up at -40 or 125 C: {drift:.4f} mV "
              f"(sample {number} at {temp} C)")
    return 0 if len(complete) == len(records) else 1


def main(argv):
    if len(argv) == 1:
        return post()
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        return record_of(argv[1])
    except (RecordError, OSError) as error:
        print(f"tcpowerup: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
