#!/usr/bin/env python3
"""The datasheet's plots, from the runs of a signoff folder.

    python3 tools/datasheet_plots.py [--only NAME ...] RUN [RUN ...] OUT

RUN is the folder that `signoff run` or `signoff sim` leaves (build/signoff/empref); each bench's
runs are taken from the one RUN that holds RUN/spec/BENCH. A missing run, file or figure is an error.
--only makes the named plots alone (trimmed_tc, say), and leaves the others' files as they are.

The trimmed curves (trimmed_tc) come from the power-up record's bench tcpowerup (make
tc-trim-record, build/records/tc_trim_record) where a RUN holds it, else from bench offset.
"""

import io
import math
import os
import re
import sys
import tomllib

import numpy as np
import matplotlib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import boxtc  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# the specification's rows, then the project's own (trimmed_tc, say)
LIMITS = (os.path.join(ROOT, "signoff", "empref.limits.toml"), os.path.join(ROOT, "signoff", "empref.toml"))

CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SIZE = (6.4, 4.0)
DPI = 100

# "name = value", and a measure's "at=" or "from= to=" after it
NAME = re.compile(r"^(\w+)\s*=")
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+\w+\s*=.*)?$")
SAMPLE = re.compile(r"^tt_sample_(\d+)$")


class PlotError(Exception):
    pass


class Runs:
    def __init__(self, folders):
        self.folders = folders
        for folder in folders:
            if not os.path.isdir(os.path.join(folder, "spec")):
                raise PlotError(f"{folder}: no spec folder, not a signoff run")

    def bench(self, name):
        found = [os.path.join(folder, "spec", name) for folder in self.folders
                 if os.path.isdir(os.path.join(folder, "spec", name))]
        if not found:
            raise PlotError(f"no runs of bench {name} in {', '.join(self.folders)}")
        if len(found) > 1:
            raise PlotError(f"bench {name} has runs in more than one folder: {', '.join(found)}")
        return found[0]

    def has(self, name):
        return any(os.path.isdir(os.path.join(folder, "spec", name)) for folder in self.folders)

    def run(self, bench, corner):
        path = os.path.join(self.bench(bench), corner)
        if not os.path.isdir(path):
            raise PlotError(f"{path}: no such run")
        return path


def need(path):
    if not os.path.isfile(path):
        raise PlotError(f"{path}: no such file")
    return path


def read_text(path):
    with open(need(path)) as text:
        return text.read()


def finite(where, word):
    try:
        value = float(word)
    except ValueError:
        raise PlotError(f"{where}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {word}")
    return value


def read_columns(path, columns, header=False):
    """A wrdata file as an array of rows; with header, also the names of its wr_vecnames line."""
    names = None
    rows = []
    with open(need(path)) as text:
        for number, line in enumerate(text, 1):
            words = line.split()
            if not words:
                continue
            if header and names is None:
                names = words
                continue
            if len(words) != columns:
                raise PlotError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            rows.append([finite(f"{path}:{number}", word) for word in words])
    if len(rows) < 3:
        raise PlotError(f"{path}: {len(rows)} rows")
    data = np.array(rows)
    return (names, data) if header else data


def read_figures(path, names):
    """Figures printed as "name = number" in a run's log, each exactly once."""
    figures = {}
    with open(need(path)) as text:
        for number, line in enumerate(text, 1):
            named = NAME.match(line)
            if not named or named.group(1) not in names:
                continue
            match = FIGURE.match(line)
            if not match:
                raise PlotError(f"{path}:{number}: does not parse: {line.strip()!r}")
            name = match.group(1)
            if name in figures:
                raise PlotError(f"{path}:{number}: {name} printed twice")
            figures[name] = finite(f"{path}:{number}", match.group(2))
    for name in names:
        if name not in figures:
            raise PlotError(f"{path}: no {name}")
    return figures


def conditions(run):
    """Supply, temperature and logic rail of a run, from its deck."""
    path = os.path.join(run, "run.sp")
    patterns = {"vdd": r"^\.param\s+vdd\s*=\s*(\S+)", "vlogic": r"^\.param\s+vlogic\s*=\s*(\S+)",
                "temp": r"^\.temp\s+(\S+)"}
    text = read_text(path)
    found = {}
    for name, pattern in patterns.items():
        match = re.search(pattern, text, re.MULTILINE)
        if not match:
            raise PlotError(f"{path}: no {name}")
        found[name] = finite(path, match.group(1))
    return found


def netlist(runs):
    """How the runs' cells were netlisted, from the header of each cell in cells.spice."""
    described = set()
    for run in runs:
        text = read_text(os.path.join(run, "cells.spice"))
        extracted = set(re.findall(r"^\* (\w+), extracted by", text, re.MULTILINE))
        described.add(frozenset(extracted))
    if len(described) > 1:
        raise PlotError(f"runs {', '.join(runs)} differ in which cells are extracted")
    extracted = described.pop()
    if extracted == {"core", "ota_pair"}:
        return "extracted core and OTA pair"
    if not extracted:
        return "schematic"
    return "extracted " + " and ".join(sorted(extracted))


def corner_label(corner, run, temperature=True):
    found = conditions(run)
    label = f"{corner}, {found['vdd']:.1f} V"
    return label + f", {found['temp']:g} C" if temperature else label


def limit(row, bound):
    for path in LIMITS:
        with open(path, "rb") as text:
            rows = tomllib.load(text).get("spec", [])
        for entry in rows:
            if entry["name"] == row:
                return entry[bound]
    raise PlotError(f"{', '.join(LIMITS)}: no row {row}")


def title(axes, what, source):
    axes.set_title(f"{what}\n{source}", fontsize=10)


def grid(axes):
    axes.grid(True, which="major", alpha=0.35)
    axes.grid(True, which="minor", alpha=0.1)


def save(figure, path):
    # a palette of 256 colours keeps the lines' edges and a third of the size
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    image = Image.open(buffer).convert("RGB").quantize(colors=256, method=Image.Quantize.MEDIANCUT)
    image.save(path, optimize=True)
    print(f"wrote {path}")


def vref_temperature(runs, path):
    corner_runs = {corner: runs.run("tc", corner) for corner in CORNERS}
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, run in corner_runs.items():
        data = read_columns(os.path.join(run, "tc.txt"), 2)
        data = data[np.argsort(data[:, 0], kind="stable")]

        # the two sweeps both start at 27 C
        keep = np.concatenate(([True], np.diff(data[:, 0]) > 1e-6))
        temps, vref = data[keep, 0], data[keep, 1]
        tc_ppm = read_figures(os.path.join(run, "post.log"), ("tc_ppm",))["tc_ppm"]
        axes.plot(temps, vref, color=COLOURS[corner],
                  label=f"{corner_label(corner, run, temperature=False)}: {tc_ppm:.1f} ppm/C")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_REF (V)")
    axes.set_xlim(-40, 125)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.3f"))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    title(axes, "V_REF against temperature, mid code",
          f"bench tc, {', '.join(CORNERS)}, {netlist(corner_runs.values())}")
    save(figure, path)


def psrr(runs, path):
    corner_runs = {corner: runs.run("psrr", corner) for corner in CORNERS}
    least = limit("psrr", "min")
    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    for corner, run in corner_runs.items():
        data = read_columns(os.path.join(run, "psrr.txt"), 2)
        frequency, rejection = data[:, 0], data[:, 1]
        at_1k = read_figures(os.path.join(run, "run.log"), ("psrr_1k_db",))["psrr_1k_db"]
        axes.semilogx(frequency, rejection, color=COLOURS[corner],
                      label=f"{corner_label(corner, run)}: {at_1k:.1f} dB at 1 kHz")
        axes.plot([1e3], [at_1k], "o", color=COLOURS[corner], markersize=6, markeredgecolor="white")
    axes.axhline(least, color="black", linestyle="--", linewidth=1, label=f"limit at 1 kHz, {least:g} dB")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("PSRR (dB)")
    axes.set_ylim(bottom=0)
    grid(axes)
    axes.legend(fontsize=8, loc="lower left")
    title(axes, "PSRR of V_REF, 10 pF at V_REF",
          f"bench psrr, {', '.join(CORNERS)}, {netlist(corner_runs.values())}")
    save(figure, path)


def loop(runs, path):
    corner_runs = {corner: runs.run("loop", corner) for corner in CORNERS}
    figure, (gain_axes, phase_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    for corner, run in corner_runs.items():
        source = os.path.join(run, "loop.txt")
        data = read_columns(source, 4)
        if not np.allclose(data[:, 0], data[:, 2], rtol=1e-9):
            raise PlotError(f"{source}: the gain and phase columns have different frequencies")
        frequency, gain_db, phase_deg = data[:, 0], data[:, 1], data[:, 3]
        figures = read_figures(os.path.join(run, "run.log"), ("f_unity", "phase_unity", "pm_deg"))
        unity, phase_unity = figures["f_unity"], figures["phase_unity"]
        colour = COLOURS[corner]
        gain_axes.semilogx(frequency, gain_db, color=colour,
                           label=f"{corner_label(corner, run)}: unity {unity / 1e3:.0f} kHz, "
                                 f"margin {figures['pm_deg']:.0f} deg")
        gain_axes.plot([unity], [0], "o", color=colour, markersize=6, markeredgecolor="white")
        phase_axes.semilogx(frequency, phase_deg, color=colour)
        phase_axes.plot([unity], [phase_unity], "o", color=colour, markersize=6, markeredgecolor="white")
    gain_axes.axhline(0, color="black", linewidth=0.8)
    gain_axes.set_ylabel("gain (dB)")
    grid(gain_axes)
    gain_axes.legend(fontsize=7, loc="lower left")
    phase_axes.set_ylabel("phase (deg)")
    phase_axes.set_xlabel("frequency (Hz)")
    grid(phase_axes)
    title(gain_axes, "Reference loop gain, 10 pF at V_REF",
          f"bench loop, {', '.join(CORNERS)}, {netlist(corner_runs.values())}")
    save(figure, path)


LANE = 0.7
CODE_BAND = 2.4
STARTUP_NAMES = ["time", "v(vdd)", "v(vref)", "v(hold)", "v(cal)", "v(ready)",
                 "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)", "v(trimh)"]


def powerup(runs, path):
    run = runs.run("startup", "tt")
    source = os.path.join(run, "startup_wave.txt")
    names, data = read_columns(source, len(STARTUP_NAMES), header=True)
    if names != STARTUP_NAMES:
        raise PlotError(f"{source}: header {' '.join(names)}, expected {' '.join(STARTUP_NAMES)}")
    wave = dict(zip(STARTUP_NAMES, data.T))
    found = conditions(run)
    half = found["vlogic"] / 2
    time_us = wave["time"] * 1e6

    # as the decks count it, in half steps: trim4 low is 32, so the reset state is mid code
    code = 32 * (wave["v(trim4)"] < half)
    for bit, weight in (("v(trim3)", 16), ("v(trim2)", 8), ("v(trim1)", 4), ("v(trim0)", 2), ("v(trimh)", 1)):
        code = code + weight * (wave[bit] > half)

    figure, (supply_axes, logic_axes) = plt.subplots(2, 1, figsize=SIZE, sharex=True, layout="constrained")
    supply_axes.plot(time_us, wave["v(vdd)"], color="tab:gray", label="vdd")
    figures = read_figures(os.path.join(run, "run.log"), ("vref_v", "t_start_us"))
    supply_axes.plot(time_us, wave["v(vref)"], color="tab:blue",
                     label=f"V_REF: {figures['vref_v']:.4f} V, start-up {figures['t_start_us']:.0f} us")
    supply_axes.set_ylabel("V")
    supply_axes.grid(True, alpha=0.3)
    supply_axes.legend(fontsize=8, loc="center right", bbox_to_anchor=(1.0, 0.64))

    # the logic lines in lanes of their own, each scaled to its rail, and the code in a band above
    lanes = (("ready", "tab:purple"), ("cal", "tab:green"), ("hold", "tab:orange"))
    for lane, (name, colour) in enumerate(lanes):
        logic_axes.plot(time_us, lane + LANE * wave[f"v({name})"] / found["vlogic"], color=colour)
    band = len(lanes) + 0.1
    logic_axes.step(time_us, band + CODE_BAND * code / 63, where="post", color="black", linewidth=1)
    logic_axes.set_yticks([lane + LANE / 2 for lane in range(len(lanes))], [name for name, _ in lanes])
    logic_axes.set_ylim(-0.2, band + CODE_BAND + 0.2)
    logic_axes.set_xlabel("time (us)")
    logic_axes.grid(True, axis="x", alpha=0.3)
    code_axes = logic_axes.secondary_yaxis(
        "right", functions=(lambda y: (y - band) * 63 / CODE_BAND, lambda c: band + CODE_BAND * c / 63))
    code_axes.set_yticks([0, 16, 32, 48, 63])
    code_axes.set_ylabel("trim code", fontsize=9)
    supply_axes.set_xlim(time_us[0], time_us[-1])
    title(supply_axes, "Power-up with calibration",
          f"bench startup, tt ({found['vdd']:.1f} V, {found['temp']:g} C), {netlist([run])} with logic")
    save(figure, path)


def sample_runs(bench):
    """(number, folder) of each mismatch sample's run of a bench, in order."""
    samples = []
    for name in os.listdir(bench):
        match = SAMPLE.match(name)
        if match:
            samples.append((int(match.group(1)), os.path.join(bench, name)))
    if not samples:
        raise PlotError(f"{bench}: no runs tt_sample_N")
    return sorted(samples)


def offset_calibration(runs, path):
    bench = runs.bench("offset")
    samples = sample_runs(bench)
    numbers = [number for number, _ in samples]
    figures = [read_figures(os.path.join(run, "run.log"), ("precal_mv", "residual_mv")) for _, run in samples]
    precal = [entry["precal_mv"] for entry in figures]
    residual = [entry["residual_mv"] for entry in figures]
    most = limit("offset_cal", "max")

    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    axes.plot(numbers, precal, "o", color="tab:gray", label="before calibration")
    axes.plot(numbers, residual, "o", color="tab:blue", label="after calibration")
    axes.axhline(most, color="black", linestyle="--", linewidth=1,
                 label=f"limit after calibration, \u00b1{most:g} mV")
    axes.axhline(-most, color="black", linestyle="--", linewidth=1)
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("mismatch sample")
    axes.set_ylabel("input-referred offset (mV)")
    if len(numbers) <= 20:
        axes.set_xticks(numbers)
    else:
        axes.xaxis.set_major_locator(matplotlib.ticker.MaxNLocator(integer=True))
    axes.set_xlim(min(numbers) - 0.5, max(numbers) + 0.5)

    # room above the points for the legend
    reach = max(np.max(np.abs(precal)), np.max(np.abs(residual)), most)
    axes.set_ylim(-1.15 * reach, 1.45 * reach)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="upper center", ncols=3)
    title(axes, "OTA offset before and after calibration",
          f"bench offset, tt, {len(samples)} samples, {netlist([run for _, run in samples])} with logic")
    save(figure, path)


# the test program's trim target at 27 C (tc_target in benches/offset.sp)
TC_TARGET_V = 1.20029

# the power-ups of the record, drawn on the trimmed curves where the run is the record's
POWERUPS = ((-40, "m40"), (125, "125"))


def trimmed_tc(runs, path):
    name = "tcpowerup" if runs.has("tcpowerup") else "offset"
    samples = sample_runs(runs.bench(name))
    curves = []
    for number, run in samples:
        source = os.path.join(run, "tc_trimmed.txt")
        try:
            temps, volts = boxtc.read_sweep(need(source))
            tc_ppm = boxtc.box_tc(temps, volts)
        except boxtc.SweepError as error:
            raise PlotError(str(error)) from None
        data = np.array(sorted(zip(temps, volts)))
        # the two sweeps both start at 27 C
        keep = np.concatenate(([True], np.diff(data[:, 0]) > 1e-6))
        curves.append((number, run, data[keep, 0], data[keep, 1], tc_ppm))
    most = limit("trimmed_tc", "max")

    figure, axes = plt.subplots(figsize=SIZE, layout="constrained")
    colours = matplotlib.colormaps["viridis"]
    worst = max(curves, key=lambda curve: curve[4])
    above = sum(tc_ppm > most for *_, tc_ppm in curves)
    drawn = {temp: 0 for temp, _ in POWERUPS}
    for index, (number, run, temps, vref, tc_ppm) in enumerate(curves):
        colour = "tab:red" if number == worst[0] else colours(index / max(len(curves) - 1, 1) * 0.85)
        label = f"sample {number}: {tc_ppm:.1f} ppm/C" if number == worst[0] else None
        axes.plot(temps, vref, color=colour, linewidth=1.6 if number == worst[0] else 0.9, label=label)
        if name == "tcpowerup":
            # a power-up that stopped in the simulator has no point, and the legend counts those drawn
            for temp, tag in POWERUPS:
                try:
                    vref = read_figures(os.path.join(run, "run.log"), (f"vref_pu_{tag}",))[f"vref_pu_{tag}"]
                except PlotError:
                    continue
                drawn[temp] += 1
                axes.plot([temp], [vref], "o", markersize=4, markerfacecolor="none",
                          markeredgecolor=colour, markeredgewidth=0.9)
    spread = [tc_ppm for *_, tc_ppm in curves]
    axes.plot([], [], color="gray", linewidth=0.9,
              label=f"the other {len(curves) - 1}: {min(spread):.1f} to "
                    f"{sorted(spread)[-2]:.1f} ppm/C" if len(curves) > 1 else None)
    axes.plot([27], [TC_TARGET_V], "x", color="black", markersize=7, label=f"trim target at 27 C, {TC_TARGET_V:.5f} V")
    if name == "tcpowerup":
        axes.plot([], [], "o", markersize=4, markerfacecolor="none", markeredgecolor="gray",
                  label="V_REF after a power-up at its 27 C TC code: "
                        + ", ".join(f"{count} at {temp} C" for temp, count in drawn.items()))
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("V_REF (V)")
    axes.set_xlim(-45, 130)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.4f"))
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="lower center")
    title(axes, f"V_REF against temperature, {len(curves)} samples trimmed at 27 C "
                f"({above} above {most:g} ppm/C)",
          f"bench {name}, tt, {netlist([run for _, run, *_ in curves])} with logic")
    save(figure, path)


PLOTS = ((vref_temperature, "vref_temperature.png"), (psrr, "psrr.png"), (loop, "loop.png"),
         (powerup, "powerup.png"), (offset_calibration, "offset_calibration.png"),
         (trimmed_tc, "trimmed_tc.png"))


def main(argv):
    args, only = argv[1:], []
    while args[:1] == ["--only"] and len(args) > 1:
        only.append(args[1])
        args = args[2:]
    known = [name.removesuffix(".png") for _, name in PLOTS]
    if len(args) < 2 or any(name not in known for name in only):
        print(f"usage: datasheet_plots.py [--only NAME ...] RUN [RUN ...] OUT, NAME one of {', '.join(known)}",
              file=sys.stderr)
        return 2
    out = args[-1]
    try:
        runs = Runs(args[:-1])
        os.makedirs(out, exist_ok=True)
    except (PlotError, OSError) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    # A plot that fails leaves no file behind, so that no stale one stands in for it.
    failed = 0
    for plot, name in PLOTS:
        if only and name.removesuffix(".png") not in only:
            continue
        path = os.path.join(out, name)
        if os.path.exists(path):
            os.remove(path)
        try:
            plot(runs, path)
        except (PlotError, OSError) as error:
            print(f"datasheet_plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
