"""Prints the datasheet's table of rows: limit and value at each corner, from a signoff run."""

import argparse
import csv
import os
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ("tt", "slow_cold", "fast_hot")

# what each bench simulates, beyond the core and OTA pair extracted from their layout
NETLISTS = {
    "tc": "extracted", "tcstep": "extracted", "psrr": "extracted", "loop": "extracted", "biasloop": "extracted",
    "startup": "extracted, with logic", "offset": "extracted, with logic",
    "calnom": "extracted, with logic", "vlloss": "extracted, with logic",
    "trimstep": "extracted pair", "cmpdecide": "extracted pair",
    "model": "model against extracted", "logic": "RTL around the model", "ctrl": "RTL",
    "flow": "routed netlist", "rules": "GDS",
}


def rows(config):
    """Every row of a configuration and the files it includes, in order."""
    with open(os.path.join(ROOT, config), "rb") as handle:
        data = tomllib.load(handle)
    found = []
    if "include" in data:
        found += rows(data["include"])
    return found + data.get("spec", [])


def limit(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']} {unit}"
    if "max" in row:
        return f"<= {row['max']} {unit}"
    if "min" in row:
        return f">= {row['min']} {unit}"
    return "reported"


def number(text):
    value = float(text)
    return f"{value:.4g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff output folder, e.g. build/signoff/empref")
    parser.add_argument("--config", default="signoff/empref.toml")
    args = parser.parse_args(argv)

    path = os.path.join(args.run, "spec", "values.csv")
    if not os.path.isfile(path):
        print(f"{path}: missing", file=sys.stderr)
        return 2
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)

    print("| row | limit | tt | slow_cold | fast_hot | bench | netlist |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(args.config):
        records = values.get(row["name"])
        bench = row["figure"].split(".")[0]
        if not records:
            print(f"| {row['name']} | {limit(row)} | not measured | | | {bench} | |")
            continue
        cells = []
        for corner in CORNERS:
            here = [record for record in records if record["where"].split()[0].rstrip(",") == corner]
            if not here:
                cells.append("")
                continue
            numbers = sorted(float(record["value"]) for record in here)
            if row.get("statistic") or len(here) == 1:
                cells.append(number(here[0]["value"]))
            else:
                cells.append(f"{numbers[0]:.4g} to {numbers[-1]:.4g}")
        unit = records[0]["unit"]
        stretch = " (stretch)" if row.get("stretch") else ""
        print(f"| {row['name']}{stretch} | {limit(row)} | " + " | ".join(cells)
              + f" | {bench} | {NETLISTS.get(bench, '')} |")
        if unit != row.get("unit", unit):
            print(f"{row['name']}: values in {unit}, limit in {row.get('unit')}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
