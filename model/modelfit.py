"""Bench model: the Verilog-A model fitted from a few transistor runs, then judged against them."""

import argparse
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
T0 = 300.15

FIT_TEMPS = (-40.0, 0.0, 27.0, 85.0, 125.0)
FIT_FREQS = (100.0, 316.2, 1000.0, 3162.3, 10000.0)
# codes count half steps, {five-bit code, half bit}, with mid code at 32
MID_CODE = 32
FIT_CODES = (0, 32, 33, 63)
CHECK_CODES = (16, 49)
IP_CODES = (30, 32, 34)
PSRR_BAND = (10.0, 1e5)

# the curvature pair's beta fits at hbt typ (doc/betafit.md): Qc on 2 I_P, Qd on 2 I_Z, r = 3
CURVATURE = {"k": 2.0, "r": 2.9991, "ap": 0.8128, "ep": 2.6249, "af": 0.8625, "ef": 2.7377}

# TC trim: the transistors' codes, each swept from 125 C down to -40 C in 5 C steps. The fit takes
# codes +-32 and +-63 at 25 C, the grid's nearest point to 27 C, and the full-scale codes at -40
# and 125 C, with the core's drop on R1 at code 0 over the grid; codes +-16 and +-48 judge it.
TC_CODES = (-63, -48, -32, -16, 0, 16, 32, 48, 63)
TC_TEMPS = np.arange(-40.0, 126.0, 5.0)
TC_FIT_TEMP = 25.0
TC_FIT_POINTS = tuple((code, TC_FIT_TEMP) for code in (-63, -32, 32, 63)) \
    + tuple((code, temp) for code in (-63, 63) for temp in (-40.0, 125.0))
TC_CHECK_CODES = (-48, -16, 16, 48)
# the core's unit counts: R2 + 2 R0 over R1 (17 units over 2), and 1 + (R2 + 2 R0) / R3 (17/111)
TC_DESIGN = {"tc_gain": 8.5, "tc_vbe": 1.0 + 17.0 / 111.0}
# fixed-point steps on the branch equation, as in model/empref.va
TC_STEPS = 12
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

TRANSISTOR_DECKS = ("model_temp", "model_ip", "model_offset", "model_trip", "model_tctrim")


class RunError(Exception):
    """A run that failed, or a run file that is missing or does not parse."""


# ---- run files ----

def read_table(path, columns):
    """Rows of a wrdata file with the given number of columns."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) != columns:
                raise RunError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise RunError(f"{path}:{number}: not a number: {line.strip()}")
    if not rows:
        raise RunError(f"{path}: empty")
    return np.array(rows)


def read_points(path, keys):
    """The 'point a = 1 b = 2' lines of a log, each with every key."""
    if not os.path.isfile(path):
        raise RunError(f"{path}: missing")
    points = []
    with open(path) as handle:
        for line in handle:
            if not line.startswith("point "):
                continue
            pairs = dict(re.findall(r"(\w+) = (\S+)", line))
            try:
                points.append({key: float(pairs[key]) for key in keys})
            except (KeyError, ValueError):
                raise RunError(f"{path}: garbled point line: {line.strip()}")
    if not points:
        raise RunError(f"{path}: no point lines")
    return points


def temperature_sweep(run_dir, name):
    """Temperature, V_REF and supply current, sorted, from a two-vector wrdata file."""
    table = read_table(os.path.join(run_dir, name), 4)
    # the transistors' two sweeps both start at 27 C
    temps, first = np.unique(table[:, 0], return_index=True)
    steps = np.diff(temps)
    if temps[0] > -40 or temps[-1] < 125 or np.any(np.abs(steps - 1.0) > 1e-6):
        raise RunError(f"{name}: the sweep does not run from -40 to 125 C in 1 C steps")
    return temps, table[first, 1], table[first, 3]


def transfer(run_dir, name):
    """Frequency and complex transfer from a wrdata file of its real and imaginary parts."""
    table = read_table(os.path.join(run_dir, name), 4)
    return table[:, 0], table[:, 1] + 1j * table[:, 3]


def at_points(values, where, wanted, what):
    found = []
    for point in wanted:
        index = int(np.argmin(np.abs(where - point)))
        if abs(where[index] - point) > 1e-3 * max(1.0, abs(point)):
            raise RunError(f"{what}: no point at {point}")
        found.append(values[index])
    return np.array(found)


# ---- the model's equations, as in model/empref.va ----

def curvature_shape(kelvin):
    x = kelvin / T0

    def base(a, e):
        return x ** -a * np.exp(-e * (1.0 / x - 1.0))

    c = CURVATURE
    return c["k"] * x * base(c["ap"], c["ep"]) - c["r"] * base(c["af"], c["ef"])


def vref_columns(temps_c):
    kelvin = np.asarray(temps_c, dtype=float) + 273.15
    return np.vstack([
        np.ones_like(kelvin),
        kelvin - T0,
        kelvin - T0 - kelvin * np.log(kelvin / T0),
        curvature_shape(kelvin),
    ]).T


VREF_NAMES = ("v0", "slope", "bow", "curv")


def vref_model(params, temps_c):
    return vref_columns(temps_c) @ np.array([params[name] for name in VREF_NAMES])


def psrr_model(params, freqs):
    s = 2j * np.pi * np.asarray(freqs) * params["tau"]
    numerator = params["b0"] + params["b1"] * s + params["b2"] * s * s
    return numerator / (1.0 + params["a1"] * s + params["a2"] * s * s)


def code_parts(codes):
    """The five-bit code less mid code, and the half bit, of half-step codes."""
    codes = np.asarray(codes, dtype=int)
    return codes // 2 - MID_CODE // 2, codes % 2


def offset_model(params, codes):
    coarse, half_bit = code_parts(codes)
    return params["offset"] + params["mismatch"] + params["step"] * coarse + params["half"] * half_bit


def thermal_voltage(temps_c):
    return BOLTZMANN * (np.asarray(temps_c, dtype=float) + 273.15) / CHARGE


def tctrim_shift(params, code, temps_c):
    """V_REF's move at a signed TC code against code 0: n unit sinks at Q8's node (code > 0) or at
    Q1's (code < 0), x the drop on R1 over VT from the branch equation, and V_REF moving by
    VT (tc_gain (x - x0) + tc_vbe ln(Q1's current / x0))."""
    kelvin_offset = np.asarray(temps_c, dtype=float) + 273.15 - T0
    x0 = params["tc_x0"] + params["tc_x0_t"] * kelvin_offset
    sign = "pos" if code > 0 else "neg"
    sinks = abs(code) * params[f"tc_unit_{sign}"] * (1.0 + params[f"tc_unit_{sign}_t"] * kelvin_offset)
    x = x0
    for _ in range(TC_STEPS):
        share = sinks / x
        if np.any(share >= 1.0):
            raise RunError(f"TC code {code}: the sinks take all of the branch current")
        x = x0 + np.sign(code) * np.log(1.0 / (1.0 - share))
    q1 = x if code > 0 else x - sinks
    return thermal_voltage(temps_c) * (params["tc_gain"] * (x - x0) + params["tc_vbe"] * np.log(q1 / x0))


# ---- fits ----

def fit_vref(temps, vref):
    """Least squares of the four V_REF terms on the fit temperatures; residual in V."""
    columns = vref_columns(temps)
    solution, *_ = np.linalg.lstsq(columns, vref, rcond=None)
    residual = float(np.max(np.abs(columns @ solution - vref)))
    return dict(zip(VREF_NAMES, (float(value) for value in solution))), residual


def fit_psrr(freqs, response, tau=1.0 / (2.0 * np.pi * 1e3)):
    """Second-order rational fit, linear in its coefficients (Levy), s normalised by tau."""
    s = 2j * np.pi * np.asarray(freqs) * tau
    response = np.asarray(response)
    rows = np.column_stack([np.ones_like(s), s, s * s, -response * s, -response * s * s])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([response.real, response.imag])
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    params = {"tau": tau}
    params.update(zip(("b0", "b1", "b2", "a1", "a2"), (float(value) for value in solution)))
    if params["a1"] <= 0 or params["a2"] <= 0:
        raise RunError(f"PSRR fit has an unstable pole pair: a1 {params['a1']:.3g}, a2 {params['a2']:.3g}")
    return params


def fit_offset(codes, offsets, mid_offset):
    """Step and half bit from the codes' offsets by least squares; the offset is the IP's own at
    mid code.

    offsets are the OTA's in its block rig, whose own mid-code offset differs from the IP's, so
    the plane is fitted through them and then moved to the IP's."""
    coarse, half_bit = code_parts(codes)
    columns = np.column_stack([np.ones(len(coarse)), coarse, half_bit])
    if np.linalg.matrix_rank(columns) < 3:
        raise RunError(f"codes {list(codes)} cannot separate the step from the half bit")
    offsets = np.asarray(offsets, dtype=float)
    (intercept, step, half), *_ = np.linalg.lstsq(columns, offsets, rcond=None)
    if step <= 0:
        raise RunError(f"offset falls with the code (step {1e3 * step:.3f} mV): the trim acts the wrong way")
    if half <= 0:
        raise RunError(f"offset falls with the half bit ({1e3 * half:.3f} mV): the half bit acts the wrong way")
    residual = float(np.max(np.abs(columns @ np.array([intercept, step, half]) - offsets)))
    params = {"step": float(step), "half": float(half), "offset": float(mid_offset), "mismatch": 0.0}
    return params, float(intercept), residual


def tctrim_table(run_dir, name, codes, columns):
    """Rows of temperature, V_REF, code and any more columns at each code over the TC grid, from
    a single-scale wrdata file."""
    table = read_table(os.path.join(run_dir, name), columns)
    if not np.all(np.isfinite(table)):
        raise RunError(f"{name}: a value is not finite")
    found = {}
    for code in sorted(set(np.round(table[:, 2]).astype(int))):
        rows = table[np.round(table[:, 2]) == code]
        rows = rows[np.argsort(rows[:, 0])]
        if len(rows) != len(TC_TEMPS) or not np.allclose(rows[:, 0], TC_TEMPS):
            raise RunError(f"{name}: code {code} does not run from -40 to 125 C in 5 C steps")
        found[code] = rows
    if set(found) != set(codes):
        raise RunError(f"{name}: codes {sorted(found)}, expected {', '.join(map(str, codes))}")
    return found


def tctrim_transistors(run_dir):
    """The transistors' V_REF shift against code 0 at each code and temperature, and the drop on
    R1 at code 0; V_REF must rise with the code at every temperature, or some code's operating
    point is not the working state."""
    table = tctrim_table(run_dir, "model_tctrim.txt", TC_CODES, 4)
    vref = np.array([table[code][:, 1] for code in TC_CODES])
    falling = np.flatnonzero(np.any(np.diff(vref, axis=0) <= 0, axis=0))
    if len(falling):
        index = falling[0]
        raise RunError(f"model_tctrim.txt: V_REF does not rise with the TC code at {TC_TEMPS[index]:g} C: "
                       + ", ".join(f"{code}: {vref[row, index]:.5f} V" for row, code in enumerate(TC_CODES)))
    shifts = {code: table[code][:, 1] - table[0][:, 1] for code in TC_CODES}
    return shifts, table[0][:, 3]


def fit_tctrim(shifts, dvbe):
    """tc_x0 and its slope from the drop on R1 at code 0, then each sign's unit and its drift by
    Gauss-Newton on V_REF's shift at the fit points; the largest misfit there, in V."""
    kelvin_offset = TC_TEMPS + 273.15 - T0
    x0_t, x0 = np.polyfit(kelvin_offset, dvbe / thermal_voltage(TC_TEMPS), 1)
    params = dict(TC_DESIGN, tc_x0=float(x0), tc_x0_t=float(x0_t))
    names = ("tc_unit_pos", "tc_unit_neg", "tc_unit_pos_t", "tc_unit_neg_t")
    targets = np.array([float(at_points(shifts[code], TC_TEMPS, [temp], "model_tctrim.txt")[0])
                        for code, temp in TC_FIT_POINTS])

    def residuals(values):
        trial = dict(params, **dict(zip(names, values)))
        return np.array([float(tctrim_shift(trial, code, temp)) for code, temp in TC_FIT_POINTS]) - targets

    # a start from the small-code slope, V_REF per unit about VT (tc_gain + tc_vbe / x0) / x0
    small = thermal_voltage(TC_FIT_TEMP) * (TC_DESIGN["tc_gain"] + TC_DESIGN["tc_vbe"] / x0) / x0
    values = np.array([shifts[32][TC_TEMPS == TC_FIT_TEMP][0] / 32 / small,
                       -shifts[-32][TC_TEMPS == TC_FIT_TEMP][0] / 32 / small, 0.0, 0.0])
    scale = np.array([values[0], values[1], 1e-3, 1e-3])
    for _ in range(30):
        base = residuals(values)
        jacobian = np.column_stack([(residuals(values + delta) - base) / delta[column]
                                    for column, delta in enumerate(np.diag(1e-6 * scale))])
        step, *_ = np.linalg.lstsq(jacobian, -base, rcond=None)
        values = values + step
        if np.all(np.abs(step) < 1e-9 * scale):
            break
    else:
        raise RunError("the TC trim fit did not converge in 30 steps")
    params.update(zip(names, (float(value) for value in values)))
    return params, float(np.max(np.abs(residuals(values))))


def fit_run(run_dir, with_vref=True):
    """Parameters and the fit's own figures from the transistor files of one run folder."""
    params, figures = {}, {}

    if with_vref:
        temps, vref, supply = temperature_sweep(run_dir, "model_temp.txt")
        fit_vref_points = at_points(vref, temps, FIT_TEMPS, "model_temp.txt")
        vref_params, residual = fit_vref(np.array(FIT_TEMPS), fit_vref_points)
        params.update(vref_params)
        figures["fit_residual_mv"] = 1e3 * residual

        supply_points = at_points(supply, temps, FIT_TEMPS, "model_temp.txt") * 1e-6
        iq2, iq1, iq0 = np.polyfit(np.array(FIT_TEMPS) + 273.15 - T0, supply_points, 2)
        params.update(iq0=float(iq0), iq1=float(iq1), iq2=float(iq2))

        freqs, response = transfer(run_dir, "model_psrr.txt")
        fit_response = at_points(response, freqs, FIT_FREQS, "model_psrr.txt")
        params.update(fit_psrr(np.array(FIT_FREQS), fit_response))

        tc_params, residual = fit_tctrim(*tctrim_transistors(run_dir))
        params.update(tc_params)
        figures["tctrim_fit_residual_mv"] = 1e3 * residual

    # the IP a step either side of mid code: its own offset and the loop's gain to V_REF
    ip = {round(point["code"]): point for point in
          read_points(os.path.join(run_dir, "model_ip.log"), ("code", "x_mv", "vref_v"))}
    if set(ip) != set(IP_CODES):
        raise RunError(f"model_ip.log: codes {sorted(ip)}, expected {', '.join(map(str, IP_CODES))}")
    low, high = IP_CODES[0], IP_CODES[-1]
    gain = (ip[high]["vref_v"] - ip[low]["vref_v"]) / (1e-3 * (ip[high]["x_mv"] - ip[low]["x_mv"]))
    if gain <= 0:
        raise RunError(f"V_REF falls as the offset rises (gain {gain:.3g}): the loop's sign is wrong")
    params["gain"] = float(gain)

    # the OTA in its block rig: offset against code, and the comparator's trip at mid code
    rig = {round(point["code"]): point for point in
           read_points(os.path.join(run_dir, "model_offset.log"), ("code", "x_mv", "drift_uv"))}
    missing = set(FIT_CODES + CHECK_CODES) - set(rig)
    if missing:
        raise RunError(f"model_offset.log: no point at codes {sorted(missing)}")
    offsets = np.array([1e-3 * rig[code]["x_mv"] for code in FIT_CODES])
    offset_params, rig_mid, residual = fit_offset(FIT_CODES, offsets, 1e-3 * ip[MID_CODE]["x_mv"])
    params.update(offset_params)
    figures["offset_fit_residual_mv"] = 1e3 * residual
    figures["offset_drift_uv"] = max(abs(rig[code]["drift_uv"]) for code in rig)
    figures["rig_points"] = {code: 1e-3 * rig[code]["x_mv"] for code in rig}
    figures["rig_mid"] = rig_mid

    # In the rig the comparator flips at an input of trip_mv, where the offset at the pair is
    # x(32) + quarter + trip. The quarter is half a DAC unit, half of the fitted half bit, and
    # what is left is the comparator's own trip (stage 2, referred to the input). Under cal the
    # two cannot be told apart, and only their sum places the search's thresholds.
    trip = read_points(os.path.join(run_dir, "model_trip.log"), ("trip_mv", "width_mv"))[0]
    threshold = 1e-3 * trip["trip_mv"] + 1e-3 * rig[MID_CODE]["x_mv"]
    params["quarter"] = 0.5 * params["half"]
    params["trip"] = threshold - params["quarter"]
    figures["trip_width_mv"] = trip["width_mv"]
    return params, figures


def model_card(params, name="empref_fit"):
    """The .model card of the Verilog-A model; params holds only parameters that it declares."""
    return [f".model {name} empref_va"] + [f"+ {key}={params[key]:.9g}" for key in sorted(params)]


def write_params(params, path):
    with open(path, "w") as handle:
        handle.write("* fitted by model/modelfit.py from the transistor runs of this folder\n")
        handle.write("\n".join(model_card(params)) + "\n")


# ---- runs ----

def deck_text(bench, header, netlist, conditions, settings=()):
    """A deck from a bench file: its title, the includes that signoff gives, and its body, with
    settings that override the bench's defaults just before its control section."""
    with open(os.path.join(ROOT, "benches", bench + ".sp")) as handle:
        title, body = handle.read().split("\n", 1)
    if settings:
        if "\n.control\n" not in body:
            raise RunError(f"benches/{bench}.sp has no control section")
        body = body.replace("\n.control\n", "\n" + "\n".join(settings) + "\n.control\n", 1)
    lines = [title]
    if header:
        lines.append(f".include {header}")
    if netlist:
        lines.append(f".include {netlist}")
    lines.extend(conditions)
    return "\n".join(lines) + "\n" + body


def run_ngspice(deck, run_dir, name, environment=None):
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    env = dict(os.environ, ROOT=ROOT)
    env.update(environment or {})
    with open(os.path.join(run_dir, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT)
    text = open(os.path.join(run_dir, name + ".log")).read()
    if result.returncode != 0 or re.search(r"^(Error|ERROR)\b", text, re.M) \
            or "simulation(s) aborted" in text or "Timestep too small" in text:
        tail = "\n".join(text.splitlines()[-15:])
        raise RunError(f"{name}: ngspice failed (exit {result.returncode})\n{tail}")
    return text


def transistor_runs(run_dir, decks):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise RunError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name signoff's header and netlist")
    for deck in decks:
        run_ngspice(deck_text(deck, header, netlist, []), run_dir, deck)


def model_conditions():
    """The corner's supply, logic rail, temperature and simulator options, without the kit."""
    vdd = os.environ.get("SIGNOFF_VDD", "3.3")
    vlogic = os.environ.get("SIGNOFF_VLOGIC", "1.2")
    temp = os.environ.get("SIGNOFF_TEMP", "27")
    lines = [f".param vdd={vdd}", f".param vlogic={vlogic}", f".temp {temp}"]
    header = os.environ.get("SIGNOFF_HEADER")
    if header:
        with open(header) as handle:
            lines += [line.strip() for line in handle if line.lower().startswith(".option")]
    return lines


def largest_difference(temps, values, model_temps, model_values):
    """The model against the transistors on one temperature grid."""
    if len(temps) != len(model_temps) or not np.allclose(temps, model_temps):
        raise RunError("the model's temperature grid differs from the transistors'")
    return float(np.max(np.abs(np.asarray(model_values) - np.asarray(values))))


def compare(run_dir, params, figures):
    """The model's runs against the transistors': V_REF over the 1 C grid, PSRR, the offset at
    codes the fit never saw, the supply current, and the TC trim at codes the fit never saw."""
    temps, vref, supply = temperature_sweep(run_dir, "model_temp.txt")
    model_temps, model_vref, model_supply = temperature_sweep(run_dir, "model_va_temp.txt")
    figures["vref_err_mv"] = 1e3 * largest_difference(temps, vref, model_temps, model_vref)
    figures["iq_err_ua"] = largest_difference(temps, supply, model_temps, model_supply)

    freqs, response = transfer(run_dir, "model_psrr.txt")
    model_freqs, model_response = transfer(run_dir, "model_va_psrr.txt")
    if not np.allclose(freqs, model_freqs):
        raise RunError("the model's frequency grid differs from the transistors'")
    band = (freqs >= PSRR_BAND[0]) & (freqs <= PSRR_BAND[1])
    error_db = 20 * np.log10(np.abs(model_response[band]) / np.abs(response[band]))
    figures["psrr_err_db"] = float(np.max(np.abs(error_db)))
    figures["psrr_1k_db"] = float(-20 * np.log10(np.abs(at_points(response, freqs, [1000.0], "psrr")[0])))
    figures["model_psrr_1k_db"] = float(-20 * np.log10(np.abs(at_points(model_response, freqs, [1000.0], "psrr")[0])))

    # the model's offset at a code acts on V_REF through its gain
    points = {round(point["code"]): point["vref_v"] for point in
              read_points(os.path.join(run_dir, "model_va.log"), ("code", "vref_v"))}
    if set(points) != set(CHECK_CODES) | {MID_CODE}:
        raise RunError(f"model_va.log: codes {sorted(points)}, expected "
                       f"{', '.join(map(str, sorted(set(CHECK_CODES) | {MID_CODE})))}")
    rig = figures.pop("rig_points")
    rig_mid = figures.pop("rig_mid")
    errors = []
    for code in CHECK_CODES:
        model_move = (points[code] - points[MID_CODE]) / params["gain"]
        rig_move = rig[code] - rig_mid
        errors.append(abs(model_move - rig_move))
        figures[f"offset_code{code}_mv"] = 1e3 * (params["offset"] + model_move)
    figures["offset_err_mv"] = 1e3 * max(errors)

    # The TC trim at codes that the fit never saw, as V_REF's shift against code 0 at the same
    # temperature, so that code 0's own V_REF, which vref_err_mv judges, does not count twice.
    shifts, _ = tctrim_transistors(run_dir)
    model = tctrim_table(run_dir, "model_va_tctrim.txt", TC_CHECK_CODES + (0,), 3)
    worst = (-1.0, None, None)
    for code in TC_CHECK_CODES:
        errors = np.abs(model[code][:, 1] - model[0][:, 1] - shifts[code])
        index = int(np.argmax(errors))
        if errors[index] > worst[0]:
            worst = (float(errors[index]), code, float(TC_TEMPS[index]))
    figures["tctrim_err_mv"] = 1e3 * worst[0]
    figures["tctrim_err_code"] = worst[1]
    figures["tctrim_err_temp_c"] = worst[2]
    return figures


def model_bench(run_dir):
    transistor_runs(run_dir, TRANSISTOR_DECKS)
    params, figures = fit_run(run_dir)
    write_params(params, os.path.join(run_dir, "model_params.spice"))
    run_ngspice(deck_text("model_va", None, None, model_conditions()), run_dir, "model_va")
    figures = compare(run_dir, params, figures)
    return params, figures


def print_figures(params, figures):
    for key in ("step", "half", "quarter", "trip", "offset"):
        print(f"{key}_mv = {1e3 * params[key]:.5g}")
    print(f"gain = {params['gain']:.5g}")
    for key, value in figures.items():
        print(f"{key} = {value:.5g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", help="refit the files of a finished run in this folder")
    args = parser.parse_args(argv)
    try:
        if args.dir:
            params, figures = fit_run(args.dir)
            write_params(params, os.path.join(args.dir, "model_params.spice"))
            figures = compare(args.dir, params, figures)
        else:
            run_dir = os.environ.get("SIGNOFF_DIR")
            if not run_dir:
                raise RunError("SIGNOFF_DIR is not set: run from signoff, or give --dir")
            params, figures = model_bench(run_dir)
    except RunError as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 2
    print_figures(params, figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
