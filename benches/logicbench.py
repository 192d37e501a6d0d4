"""Bench logic: the controller in d_cosim around the fitted model, case by case, and the reset test.

The fit is bench model's, from the same short transistor runs made again here, since benches
share no results. --dir with --cases reruns some cases on the fit of an earlier run.
"""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import modelfit  # noqa: E402

ROOT = modelfit.ROOT
DECKS = ("model_ip", "model_offset", "model_trip")
NEAR = 0.05        # a threshold case's distance from it, in steps
READY_BY_US = 160  # ok rises near 7 us; the sequence is 146 cycles
STOP_US = 200      # a plain case's run, with the code held for about 45 us after ready
CODES = 64
MID_CODE = modelfit.MID_CODE


class Case:
    def __init__(self, name, mismatch, times=None, checks=()):
        self.name = name
        self.mismatch = mismatch
        self.times = dict(times or {"tstop_us": STOP_US})
        self.checks = checks

    def plain(self):
        """No supply dip, reset pulse or stopped clock."""
        return not {"dip_us", "rst_us", "stop_us"} & set(self.times)


def offset_at(params, mismatch, codes):
    """x at half-step codes, the fitted step on the five-bit code and the half bit."""
    return modelfit.offset_model(dict(params, mismatch=mismatch), codes)


def threshold(params):
    return params["quarter"] + params["trip"]


def decisions(params, mismatch):
    """cmp of each code during cal: the code overshoots the null."""
    return offset_at(params, mismatch, np.arange(CODES)) > threshold(params)


def search(params, mismatch):
    """The trial codes of a successive-approximation search from mid code, and its result."""
    high = decisions(params, mismatch)
    code, trials = MID_CODE, []
    for bit in range(5, -1, -1):
        trials.append(code)
        if high[code]:
            code &= ~(1 << bit)
        if bit:
            code |= 1 << (bit - 1)
    return trials, code


def null_mismatch(params, code):
    """The mismatch that puts a code's offset halfway from the threshold to the next code's
    offset under it; the half bit and the step less it take turns as that gap."""
    below, above = offset_at(params, 0.0, [code, code + 1])
    return threshold(params) - 0.5 * (above - below) - below


def threshold_mismatch(params, code):
    """The mismatch at which the decision at this code turns."""
    return threshold(params) - offset_at(params, 0.0, code)


def plan(params):
    step = params["step"]
    cases = []
    for code in range(CODES):
        cases.append(Case(f"null_{code}", null_mismatch(params, code)))
    for code in range(1, CODES):
        edge = threshold_mismatch(params, code)
        cases.append(Case(f"below_threshold_{code}", edge - NEAR * step))
        cases.append(Case(f"above_threshold_{code}", edge + NEAR * step))
    cases.append(Case("beyond_range_low", threshold_mismatch(params, CODES - 1) - 5 * step))
    cases.append(Case("beyond_range_high", threshold_mismatch(params, 0) + 5 * step))

    # design review S1: the supply cycled while the clock is stopped, after ready
    cases.append(Case("ok_cycle_clock_stopped", null_mismatch(params, 43),
                      {"stop_us": 170, "stop_len_us": 60, "dip_us": 180, "dip_len_us": 10,
                       "tstop_us": 420},
                      (("cleared", 186), ("held", 228))))
    # reset and ok falling in the middle of a search, during the third trial
    cases.append(Case("rst_mid_search", null_mismatch(params, 19),
                      {"rst_us": 90, "rst_len_us": 2, "tstop_us": 320},
                      (("cleared", 91),)))
    cases.append(Case("ok_falls_mid_search", null_mismatch(params, 52),
                      {"dip_us": 90, "dip_len_us": 5, "tstop_us": 330},
                      (("cleared", 93),)))
    # a new search after a code far from mid has been held
    cases.append(Case("search_after_held_code", null_mismatch(params, 7),
                      {"rst_us": 200, "rst_len_us": 2, "tstop_us": 420},
                      (("ready_held", 195), ("cleared", 201))))
    return cases


def run_case(case, params, run_dir):
    folder = os.path.join(run_dir, case.name)
    os.makedirs(folder, exist_ok=True)
    conditions = modelfit.model_conditions() + modelfit.model_card(dict(params, mismatch=case.mismatch))
    settings = [f".param {key}={value}" for key, value in case.times.items()]
    deck = modelfit.deck_text("logic_case", None, None, conditions, settings).replace("$ROOT", ROOT)
    modelfit.run_ngspice(deck, folder, "logic_case")
    return read_waves(os.path.join(folder, "logic_case.txt"))


def read_waves(path):
    if not os.path.isfile(path):
        raise modelfit.RunError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
    try:
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise modelfit.RunError(f"{path}: {error}")
    if table.shape[1] != len(names) or "time" not in names:
        raise modelfit.RunError(f"{path}: {table.shape} values under {len(names)} names")
    return {name.replace("v(", "").replace(")", ""): table[:, index] for index, name in enumerate(names)}


def level(waves, name, time, vlogic):
    return np.interp(time, waves["time"], waves[name]) > 0.5 * vlogic


def code_at(waves, time, vlogic):
    """The half-step code on the lines: {~trim4, trim3..trim0, trimh}."""
    lines = [level(waves, f"trim{bit}", time, vlogic) for bit in range(5)]
    coarse = (0 if lines[4] else 16) + 8 * lines[3] + 4 * lines[2] + 2 * lines[1] + lines[0]
    return int(2 * coarse + level(waves, "trimh", time, vlogic))


def judge(case, params, waves, vlogic):
    """Reasons that the case failed, empty when it passed."""
    failures = []
    time = waves["time"]
    end = time[-1] - 0.5e-6
    trials_expected, final_expected = search(params, case.mismatch)

    # trial codes, read as eq falls at the end of each trial's first cycle
    eq = waves["eqline"] > 0.5 * vlogic
    falls = time[1:][eq[:-1] & ~eq[1:]]
    trials = [code_at(waves, fall + 0.2e-6, vlogic) for fall in falls]
    count = len(trials_expected)
    if len(trials) < count:
        failures.append(f"{len(trials)} trials, expected at least {count}")
    elif trials[-count:] != trials_expected:
        failures.append(f"last search tried {trials[-count:]}, expected {trials_expected}")

    final = code_at(waves, end, vlogic)
    if final != final_expected:
        failures.append(f"ended on code {final}, expected {final_expected}")
    if not level(waves, "ready", end, vlogic):
        failures.append("ready low at the end")
    for line in ("cal", "hold", "eqline"):
        if level(waves, line, end, vlogic):
            failures.append(f"{line} high at the end")

    for check, at_us in case.checks:
        at = at_us * 1e-6
        if check == "cleared":
            high = [line for line in ("ready", "cal", "hold", "eqline") if level(waves, line, at, vlogic)]
            if high or code_at(waves, at, vlogic) != MID_CODE:
                failures.append(f"not cleared at {at_us} us: {', '.join(high) or 'code'} "
                                f"{code_at(waves, at, vlogic)}")
        elif check == "held":
            if level(waves, "ready", at, vlogic) or code_at(waves, at, vlogic) != MID_CODE:
                failures.append(f"with the clock stopped, ready or the code came back by {at_us} us")
        elif check == "ready_held":
            if not level(waves, "ready", at, vlogic) or code_at(waves, at, vlogic) != final_expected:
                failures.append(f"code {final_expected} not held with ready at {at_us} us")

    ready_times = time[waves["ready"] > 0.5 * vlogic]
    if case.plain() and (not len(ready_times) or ready_times[0] > READY_BY_US * 1e-6):
        failures.append(f"ready not up by {READY_BY_US} us")
    return failures


def reset_test(run_dir):
    """Unknown output bits, their lines, the reasons that the test's own search failed, and those
    that its checks of the TC code lines failed."""
    folder = os.path.join(run_dir, "reset")
    result = subprocess.run(["bash", os.path.join(ROOT, "benches", "logic_reset.sh"), folder],
                            capture_output=True, text=True)
    with open(os.path.join(run_dir, "reset.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    return read_reset(result.returncode, result.stdout + result.stderr)


# the script's own words when it exits 1 for failed checks of the TC code lines alone
TC_FAILED = re.compile(r"^logic_reset: (\d+) checks of the TC code lines failed$", re.M)


def read_reset(returncode, text):
    keys = ("reset_ready_ns", "reset_code", "reset_null", "reset_tc_failures", "reset_unknowns")
    figures = {}
    for key in keys:
        found = re.findall(rf"^{key} = (\d+)$", text, re.M)
        if len(found) != 1:
            break
        figures[key] = int(found[0])
    # The script exits 1 when a check of the TC code lines failed: that is a failed case, and any
    # other exit, or a figure missing, is a failed run.
    complete = len(figures) == len(keys)
    tc_failed = TC_FAILED.findall(text)
    tc_exit = (returncode == 1 and complete and figures["reset_tc_failures"] > 0
               and tc_failed == [str(figures["reset_tc_failures"])])
    if not complete or (returncode != 0 and not tc_exit) or (returncode == 0 and figures["reset_tc_failures"]):
        raise modelfit.RunError(f"the Icarus reset test failed (exit {returncode}):\n" + text[-2000:])

    reasons = []
    if figures["reset_ready_ns"] == 0:
        reasons.append("ready not reached")
    if figures["reset_code"] != figures["reset_null"]:
        reasons.append(f"ended on code {figures['reset_code']}, expected {figures['reset_null']}")
    tc_reasons = [line for line in text.splitlines() if line.startswith("tc forwarding")]
    if len(tc_reasons) > 5:
        tc_reasons = tc_reasons[:5] + [f"and {len(tc_reasons) - 5} more"]
    if figures["reset_tc_failures"] and not tc_reasons:
        tc_reasons = [f"{figures['reset_tc_failures']} checks of the TC code lines failed"]
    unknown_lines = [line for line in text.splitlines() if line.startswith("unknown output")]
    return figures["reset_unknowns"], unknown_lines, reasons, tc_reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="the run folder (default: SIGNOFF_DIR)")
    parser.add_argument("--cases", help="comma-separated case names; refits the runs in --dir")
    args = parser.parse_args(argv)
    run_dir = args.dir or os.environ.get("SIGNOFF_DIR")
    vlogic = float(os.environ.get("SIGNOFF_VLOGIC", "1.2"))
    try:
        if not run_dir:
            raise modelfit.RunError("SIGNOFF_DIR is not set: run from signoff, or give --dir")
        if not args.cases:
            modelfit.transistor_runs(run_dir, DECKS)
        params, _ = modelfit.fit_run(run_dir, with_vref=False)
        modelfit.write_params(params, os.path.join(run_dir, "model_params.spice"))

        cases = plan(params)
        if args.cases:
            wanted = args.cases.split(",")
            cases = [case for case in cases if case.name in wanted]
        failed = []
        for case in cases:
            reasons = judge(case, params, run_case(case, params, run_dir), vlogic)
            if reasons:
                failed.append((case.name, reasons))

        unknowns, unknown_lines = 0, []
        if not args.cases:
            unknowns, unknown_lines, reasons, tc_reasons = reset_test(run_dir)
            if reasons:
                failed.append(("reset_search", reasons))
            if tc_reasons:
                failed.append(("reset_tc", tc_reasons))
    except modelfit.RunError as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 2

    print(f"step_mv = {1e3 * params['step']:.5g}")
    print(f"half_mv = {1e3 * params['half']:.5g}")
    print(f"threshold_mv = {1e3 * threshold(params):.5g}")
    # the reset test counts twice: its own search, and its checks of the TC code lines
    print(f"cases = {len(cases) + (0 if args.cases else 2)}")
    for name, reasons in failed:
        print(f"failed case {name}: {'; '.join(reasons)}")
    print(f"failures = {len(failed)}")
    for line in unknown_lines:
        print(line)
    if not args.cases:
        print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
