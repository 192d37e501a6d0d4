"""Records of the fitted model: calibration over a dense mismatch sweep, and V_REF against supply
and temperature.

FIT_DIR holds the model_params.spice of a bench model run. SPICE_USERINIT_DIR must name a folder
whose .spiceinit loads build/osdi/empref.osdi (the spice/ folder of that signoff run does).
"""

import argparse
import csv
import os
import re
import sys
import time

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))
import boxtc  # noqa: E402
import logicbench  # noqa: E402
import modelfit  # noqa: E402

MISMATCH_MV = np.round(np.arange(-180, 181) * 0.1, 1)
# V_REF is read at the end of each run, long after ready
RUN_US = 400
# the search rounds to the nearest half step
BOUND = 0.25
SUPPLIES = (3.0, 3.3, 3.6)
TEMPS = np.arange(-40.0, 126.0)
SUPPLY_GRID = 13
LINE_TEMP = 27.0


def read_params(fit_dir):
    path = os.path.join(fit_dir, "model_params.spice")
    if not os.path.isfile(path):
        raise modelfit.RunError(f"{path}: missing")
    text = open(path).read()
    if not re.search(r"^\.model\s+empref_fit\s+empref_va\b", text, re.M):
        raise modelfit.RunError(f"{path}: no .model empref_fit empref_va card")
    params = {}
    for key, value in re.findall(r"^\+\s*(\w+)\s*=\s*(\S+)", text, re.M):
        try:
            params[key] = float(value)
        except ValueError:
            raise modelfit.RunError(f"{path}: {key} is not a number: {value}")
    missing = {"offset", "step", "half", "quarter", "trip", "gain"} - set(params)
    if missing:
        raise modelfit.RunError(f"{path}: no {', '.join(sorted(missing))}")
    return params


def check_spiceinit():
    folder = os.environ.get("SPICE_USERINIT_DIR")
    if not folder:
        raise modelfit.RunError("SPICE_USERINIT_DIR is not set")
    path = os.path.join(folder, ".spiceinit")
    if not os.path.isfile(path) or "empref.osdi" not in open(path).read():
        raise modelfit.RunError(f"{path}: missing, or it does not load empref.osdi")


def residual(params, mismatch, code):
    return float(modelfit.offset_model(dict(params, mismatch=mismatch), code))


# ---- calibration over the mismatch sweep ----

def calibrate(params, mismatch, run_dir, vlogic):
    case = logicbench.Case(f"mismatch_{mismatch * 1e3:+.1f}mV", mismatch, {"tstop_us": RUN_US})
    waves = logicbench.run_case(case, params, run_dir)

    end = waves["time"][-1] - 0.5e-6
    if not logicbench.level(waves, "ready", end, vlogic):
        raise modelfit.RunError(f"{case.name}: ready low at the end of the run")
    for line in ("cal", "hold", "eqline"):
        if logicbench.level(waves, line, end, vlogic):
            raise modelfit.RunError(f"{case.name}: {line} high at the end of the run")
    code = logicbench.code_at(waves, end, vlogic)
    vref = float(np.interp(end, waves["time"], waves["vref"]))

    # 2.7 MB of waves a case; the CSV keeps what is read from them
    os.remove(os.path.join(run_dir, case.name, "logic_case.txt"))
    return code, vref


def mismatch_sweep(params, out_dir, vlogic):
    run_dir = os.path.join(out_dir, "cases")
    rows = []
    for mismatch_mv in MISMATCH_MV:
        mismatch = 1e-3 * mismatch_mv
        code, vref = calibrate(params, mismatch, run_dir, vlogic)
        rows.append((mismatch_mv, code, 1e3 * residual(params, mismatch, code), vref))

    with open(os.path.join(out_dir, "mismatch_sweep.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("mismatch_mv", "code", "residual_mv", "vref_v"))
        for mismatch_mv, code, residual_mv, vref in rows:
            writer.writerow((f"{mismatch_mv:.1f}", code, f"{residual_mv:.5f}", f"{vref:.6f}"))
    return rows


def code_list(codes):
    spans, start = [], codes[0]
    for previous, code in zip(codes, codes[1:] + [None]):
        if code != previous + 1:
            spans.append(f"{start}" if start == previous else f"{start} to {previous}")
            start = code
    return ", ".join(spans)


def sweep_figures(params, rows):
    mismatch_mv = np.array([row[0] for row in rows])
    codes = np.array([row[1] for row in rows])
    residual_mv = np.array([row[2] for row in rows])
    vref = np.array([row[3] for row in rows])
    step_mv = 1e3 * params["step"]
    figures = {"cases": len(rows), "step_mv": step_mv, "codes": sorted(set(int(code) for code in codes))}

    expected = [logicbench.search(params, 1e-3 * value)[1] for value in mismatch_mv]
    figures["agree"] = int(np.sum(codes == np.array(expected)))

    # Code 0 nulls up to its threshold, the top code down to where a code above it would turn.
    figures["low_mv"] = 1e3 * logicbench.threshold_mismatch(params, logicbench.CODES)
    figures["high_mv"] = 1e3 * logicbench.threshold_mismatch(params, 0)
    inside = (mismatch_mv > figures["low_mv"]) & (mismatch_mv <= figures["high_mv"])
    if not inside.any():
        raise modelfit.RunError("no case inside the mismatch range that the trim covers")
    worst = int(np.flatnonzero(inside)[np.argmax(np.abs(residual_mv[inside]))])
    figures["worst"] = (abs(residual_mv[worst]), mismatch_mv[worst], int(codes[worst]))

    # the runs beyond a quarter step at either end of the sweep, then any point between them
    beyond = np.abs(residual_mv) > BOUND * step_mv
    if beyond.all():
        raise modelfit.RunError("the residual is beyond a quarter step in every case")
    first = int(np.argmin(beyond))
    last = len(rows) - 1 - int(np.argmin(beyond[::-1]))
    between = np.flatnonzero(beyond[first:last + 1]) + first
    figures["band_mv"] = (mismatch_mv[first], mismatch_mv[last])
    figures["beyond_below"], figures["beyond_above"] = first > 0, last < len(rows) - 1
    figures["between_mv"] = [mismatch_mv[index] for index in between]
    figures["between_largest_mv"] = float(np.max(np.abs(residual_mv[between]))) if len(between) else 0.0

    figures["vref_inside"] = (float(np.min(vref[inside])), float(np.max(vref[inside])))
    figures["vref_all"] = (float(np.min(vref)), float(np.max(vref)))
    return figures


def summarise_sweep(figures):
    step_mv = figures["step_mv"]
    worst, worst_mv, worst_code = figures["worst"]
    lines = [
        f"codes reached: {code_list(figures['codes'])} ({len(figures['codes'])} codes)",
        f"final code as the fitted thresholds give it: {figures['agree']} of {figures['cases']} cases",
        f"trim covers mismatch from {figures['low_mv']:+.3f} to {figures['high_mv']:+.3f} mV",
        f"largest |residual| inside: {worst:.4f} mV ({worst / step_mv:.3f} step), "
        f"at mismatch {worst_mv:+.1f} mV, code {worst_code}",
        f"|residual| within {BOUND} step ({BOUND * step_mv:.4f} mV) from mismatch {figures['band_mv'][0]:+.1f} "
        f"to {figures['band_mv'][1]:+.1f} mV; beyond it "
        + ("below" if figures["beyond_below"] else "nowhere below") + " and "
        + ("above" if figures["beyond_above"] else "nowhere above"),
    ]
    if figures["between_mv"]:
        lines.append(f"  and at {len(figures['between_mv'])} points between, up to "
                     f"{figures['between_largest_mv']:.4f} mV (at mismatch "
                     f"{', '.join(f'{value:+.1f}' for value in figures['between_mv'])} mV)")
    else:
        lines.append("  and at no point between")
    lines.append(f"V_REF after calibration inside the trim range: {figures['vref_inside'][0]:.5f} to "
                 f"{figures['vref_inside'][1]:.5f} V; over the sweep: {figures['vref_all'][0]:.5f} to "
                 f"{figures['vref_all'][1]:.5f} V")
    return lines


# ---- V_REF against supply and temperature ----

def supply_temperature(params, out_dir):
    run_dir = os.path.join(out_dir, "supply_temp")
    os.makedirs(run_dir, exist_ok=True)
    conditions = modelfit.model_conditions() + modelfit.model_card(dict(params, mismatch=0.0))
    modelfit.run_ngspice(modelfit.deck_text("model_sweep", None, None, conditions), run_dir, "model_sweep")
    table = modelfit.read_table(os.path.join(run_dir, "model_sweep.txt"), 3)
    figures = supply_figures(table)

    with open(os.path.join(out_dir, "supply_temp.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("temp_c", "vdd_v", "vref_v"))
        for temp, supply, volts in table:
            writer.writerow((f"{temp:.0f}", f"{supply:.3f}", f"{volts:.7f}"))
    return figures


def supply_figures(table):
    """Line regulation at 27 C and, at each of SUPPLIES, V_REF at 27 C, its range and box TC."""
    temps, supplies, vref = table[:, 0], table[:, 1], table[:, 2]
    if len(table) != len(TEMPS) * SUPPLY_GRID or not np.allclose(np.unique(temps), TEMPS):
        raise modelfit.RunError(f"model_sweep.txt: {len(table)} points, expected -40 to 125 C in 1 C steps "
                                f"at {SUPPLY_GRID} supplies")

    figures = {}
    for supply in SUPPLIES:
        chosen = np.abs(supplies - supply) < 1e-6
        if np.sum(chosen) != len(TEMPS):
            raise modelfit.RunError(f"model_sweep.txt: no full temperature sweep at {supply} V")
        order = np.argsort(temps[chosen])
        sweep_temps, volts = temps[chosen][order], vref[chosen][order]
        try:
            tc = boxtc.box_tc(sweep_temps, volts)
        except boxtc.SweepError as error:
            raise modelfit.RunError(f"model_sweep.txt at {supply} V: {error}")
        nominal = float(volts[np.argmin(np.abs(sweep_temps - LINE_TEMP))])
        figures[supply] = (nominal, float(np.min(volts)), float(np.max(volts)), tc)
    line = 1e3 * (figures[SUPPLIES[-1]][0] - figures[SUPPLIES[0]][0]) / (SUPPLIES[-1] - SUPPLIES[0])
    return {"line_mv_per_v": line, "supplies": figures}


def summarise_supply(figures):
    lines = [f"line regulation at {LINE_TEMP:.0f} C, {SUPPLIES[0]} to {SUPPLIES[-1]} V: "
             f"{figures['line_mv_per_v']:+.4f} mV/V"]
    for supply, (nominal, low, high, tc) in figures["supplies"].items():
        lines.append(f"at {supply} V: V_REF {nominal:.6f} V at {LINE_TEMP:.0f} C, {low:.6f} to {high:.6f} V "
                     f"over -40 to 125 C, box TC {tc:.3f} ppm/C")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("fit_dir", help="folder of a bench model run, with its model_params.spice")
    parser.add_argument("out_dir")
    args = parser.parse_args(argv)
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    try:
        check_spiceinit()
        params = read_params(args.fit_dir)
        os.makedirs(args.out_dir, exist_ok=True)
        print(f"fit from {os.path.join(args.fit_dir, 'model_params.spice')}: step {1e3 * params['step']:.5g} mV, "
              f"half {1e3 * params['half']:.5g} mV, quarter {1e3 * params['quarter']:.5g} mV, "
              f"trip {1e3 * params['trip']:.5g} mV, "
              f"offset {1e3 * params['offset']:.5g} mV, gain {params['gain']:.5g}")

        started = time.monotonic()
        rows = mismatch_sweep(params, args.out_dir, vlogic)
        print(f"== calibration, mismatch {MISMATCH_MV[0]:+.1f} to {MISMATCH_MV[-1]:+.1f} mV in 0.1 mV steps: "
              f"{len(rows)} runs, {time.monotonic() - started:.0f} s")
        for line in summarise_sweep(sweep_figures(params, rows)):
            print(line)

        started = time.monotonic()
        figures = supply_temperature(params, args.out_dir)
        print(f"== V_REF at code {logicbench.MID_CODE}, {SUPPLIES[0]} to {SUPPLIES[-1]} V and -40 to 125 C: "
              f"{time.monotonic() - started:.1f} s")
        for line in summarise_supply(figures):
            print(line)
    except modelfit.RunError as error:
        print(f"model sweep failed: {error}", file=sys.stderr)
        return 2
    print(f"CSV: {os.path.join(args.out_dir, 'mismatch_sweep.csv')}, {os.path.join(args.out_dir, 'supply_temp.csv')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
