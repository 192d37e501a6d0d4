import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import logicbench  # noqa: E402
import modelfit  # noqa: E402

OSDI = ROOT / "build" / "osdi" / "empref.osdi"
GRID = np.arange(-40.0, 126.0)

# near the fit at tt: V_REF moves by about 1 mV over the range
KNOWN_VREF = {"v0": 1.2285, "slope": -7.45e-6, "bow": 8.33e-4, "curv": 2.92e-2}
KNOWN_PSRR = {"tau": 1.0 / (2.0 * np.pi * 1e3), "b0": -2e-4, "b1": -1.5e-5, "b2": 1.8e-5,
              "a1": 0.05, "a2": 7e-4}


def sweep_file(path, temps, vref, supply_ua):
    path.write_text("".join(f" {t:.6e}  {v:.12e}  {t:.6e}  {i:.9e}\n"
                            for t, v, i in zip(temps, vref, supply_ua)))


def test_vref_fit_recovers_known_parameters():
    points = modelfit.vref_model(KNOWN_VREF, modelfit.FIT_TEMPS)
    fitted, residual = modelfit.fit_vref(np.array(modelfit.FIT_TEMPS), points)
    for name, value in KNOWN_VREF.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6, abs=1e-12)
    assert residual < 1e-12
    grid_error = np.max(np.abs(modelfit.vref_model(fitted, GRID) - modelfit.vref_model(KNOWN_VREF, GRID)))
    assert grid_error < 1e-9


def test_psrr_fit_recovers_known_response():
    response = modelfit.psrr_model(KNOWN_PSRR, modelfit.FIT_FREQS)
    fitted = modelfit.fit_psrr(np.array(modelfit.FIT_FREQS), response)
    for name, value in KNOWN_PSRR.items():
        assert fitted[name] == pytest.approx(value, rel=1e-6)


def test_psrr_fit_rejects_an_unstable_response():
    unstable = dict(KNOWN_PSRR, a1=-0.05)
    with pytest.raises(modelfit.RunError, match="unstable"):
        modelfit.fit_psrr(np.array(modelfit.FIT_FREQS), modelfit.psrr_model(unstable, modelfit.FIT_FREQS))


def rig_offsets(codes, step, half):
    codes = np.asarray(codes)
    return 0.2e-3 + step * (codes // 2 - 16) + half * (codes % 2)


def test_offset_fit_known_step_half_and_sign():
    codes = np.array(modelfit.FIT_CODES)
    params, rig_mid, residual = modelfit.fit_offset(codes, rig_offsets(codes, 1.01e-3, 0.49e-3), 0.05e-3)
    assert params["step"] == pytest.approx(1.01e-3)
    assert params["half"] == pytest.approx(0.49e-3)
    assert params["offset"] == pytest.approx(0.05e-3)
    assert rig_mid == pytest.approx(0.2e-3)
    assert residual < 1e-12
    with pytest.raises(modelfit.RunError, match="trim acts the wrong way"):
        modelfit.fit_offset(codes, rig_offsets(codes, -1.01e-3, 0.49e-3), 0.0)
    with pytest.raises(modelfit.RunError, match="half bit acts the wrong way"):
        modelfit.fit_offset(codes, rig_offsets(codes, 1.01e-3, -0.49e-3), 0.0)
    with pytest.raises(modelfit.RunError, match="cannot separate"):
        modelfit.fit_offset([0, 32, 62], rig_offsets([0, 32, 62], 1.01e-3, 0.49e-3), 0.0)


def test_offset_model_on_half_step_codes():
    params = {"offset": 0.05e-3, "mismatch": 0.0, "step": 1.0e-3, "half": 0.49e-3}
    expected = {32: 0.05e-3, 33: 0.54e-3, 31: -0.46e-3, 0: -15.95e-3, 63: 15.54e-3}
    for code, offset in expected.items():
        assert modelfit.offset_model(params, code) == pytest.approx(offset)


def spiceinit(tmp_path):
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    return {"SPICE_USERINIT_DIR": str(tmp_path)}


def run_model(tmp_path, params):
    """The Verilog-A model's temperature sweep in ngspice, with these parameters."""
    environment = spiceinit(tmp_path)
    modelfit.write_params(params, str(tmp_path / "model_params.spice"))
    deck = modelfit.deck_text("model_va", None, None, [".param vdd=3.3", ".param vlogic=1.2", ".temp 27"])
    modelfit.run_ngspice(deck, str(tmp_path), "model_va", environment)
    temps, vref, _ = modelfit.temperature_sweep(str(tmp_path), "model_va_temp.txt")
    return temps, vref


def model_points(tmp_path):
    return {round(point["code"]): point["vref_v"] for point in
            modelfit.read_points(str(tmp_path / "model_va.log"), ("code", "vref_v"))}


def test_model_follows_its_equations(tmp_path):
    # the supply sits at the model's nominal 3.3 V, so the PSRR path adds nothing at DC
    temps, vref = run_model(tmp_path, KNOWN_VREF)
    expected = modelfit.vref_model(KNOWN_VREF, temps)
    assert modelfit.largest_difference(temps, expected, temps, vref) < 2e-6


@pytest.mark.parametrize("name, factor", [("curv", 2.0), ("bow", 2.0), ("slope", -1.0)])
def test_factor_of_two_or_sign_error_is_caught(tmp_path, name, factor):
    wrong = dict(KNOWN_VREF, **{name: factor * KNOWN_VREF[name]})
    temps, vref = run_model(tmp_path, wrong)
    transistors = modelfit.vref_model(KNOWN_VREF, temps)
    assert 1e3 * modelfit.largest_difference(temps, transistors, temps, vref) > 1.0


def test_model_code_and_half_bit_move_vref(tmp_path):
    # 16 x (8 x 1 mV + 0.4 mV) above mid code at 49, 16 x 8 mV below it at 16
    run_model(tmp_path, dict(KNOWN_VREF, gain=16.0, step=1e-3, half=0.4e-3))
    points = model_points(tmp_path)
    assert points[49] - points[32] == pytest.approx(0.1344, abs=1e-6)
    assert points[16] - points[32] == pytest.approx(-0.128, abs=1e-6)


COMPARATOR_DECK = """* comparator of the model under cal
.include model_params.spice
.param half_bit=0
vsup vdd 0 3.3
vlog vlogic 0 1.2
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vth trimh 0 {1.2*half_bit}
vcal cal 0 1.2
vhold hold 0 1.2
veq eq 0 0
rcmp cmp 0 1meg
rok ok 0 1meg
ndut vdd 0 vlogic vref trim4 trim3 trim2 trim1 trim0 trimh cal hold eq cmp ok 0 0 0 0 0 0 0 empref_fit
.control
foreach bit 0 1
  alterparam half_bit = $bit
  reset
  op
  let cmp_v = v(cmp)
  echo "point bit = $bit cmp_v = $&cmp_v"
end
.endc
.end
"""


@pytest.mark.parametrize("mismatch_mv, expected", [(-0.53, (0, 0)), (0.12, (0, 1)), (0.22, (1, 1))])
def test_model_comparator_threshold(tmp_path, mismatch_mv, expected):
    # x = 0.05 mV + mismatch + 0.5 mV with the half bit against quarter + trip = 0.22 mV
    environment = spiceinit(tmp_path)
    params = {"offset": 0.05e-3, "step": 1e-3, "half": 0.5e-3, "quarter": 0.25e-3, "trip": -0.03e-3,
              "mismatch": 1e-3 * mismatch_mv}
    modelfit.write_params(params, str(tmp_path / "model_params.spice"))
    modelfit.run_ngspice(COMPARATOR_DECK, str(tmp_path), "comparator", environment)
    points = modelfit.read_points(str(tmp_path / "comparator.log"), ("bit", "cmp_v"))
    assert [round(point["cmp_v"] / 1.2) for point in points] == list(expected)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(modelfit.RunError, match="missing"):
        modelfit.fit_run(str(tmp_path))
    assert modelfit.main(["--dir", str(tmp_path)]) == 2


def test_garbled_run_file_fails(tmp_path):
    sweep_file(tmp_path / "model_temp.txt", GRID, modelfit.vref_model(KNOWN_VREF, GRID), 9 + 0 * GRID)
    with open(tmp_path / "model_temp.txt", "a") as handle:
        handle.write(" 1.260000e+02  1.2x  1.260000e+02  9.0\n")
    with pytest.raises(modelfit.RunError, match="not a number"):
        modelfit.fit_run(str(tmp_path))

    (tmp_path / "model_ip.log").write_text("point code = 15 x_mv = -0.9 vref_v = \n")
    with pytest.raises(modelfit.RunError, match="garbled"):
        modelfit.read_points(str(tmp_path / "model_ip.log"), ("code", "x_mv", "vref_v"))


def test_truncated_sweep_fails(tmp_path):
    short = GRID[GRID <= 100]
    sweep_file(tmp_path / "model_temp.txt", short, modelfit.vref_model(KNOWN_VREF, short), 9 + 0 * short)
    with pytest.raises(modelfit.RunError, match="-40 to 125"):
        modelfit.temperature_sweep(str(tmp_path), "model_temp.txt")


PARAMS = {"offset": 0.05e-3, "step": 1.0e-3, "half": 0.49e-3, "quarter": 0.245e-3, "trip": -0.03e-3}


def test_search_cases_land_where_placed():
    for code in range(64):
        assert logicbench.search(PARAMS, logicbench.null_mismatch(PARAMS, code))[1] == code
    for code in range(1, 64):
        edge = logicbench.threshold_mismatch(PARAMS, code)
        assert logicbench.search(PARAMS, edge + 0.05e-3)[1] == code - 1
        assert logicbench.search(PARAMS, edge - 0.05e-3)[1] == code
    assert logicbench.search(PARAMS, logicbench.null_mismatch(PARAMS, 11))[0] == [32, 16, 8, 12, 10, 11]
    assert logicbench.search(PARAMS, -1.0)[1] == 63
    assert logicbench.search(PARAMS, 1.0)[1] == 0


def test_thresholds_and_nulls_known_answer():
    # threshold quarter + trip = 0.215 mV; the gap above an even code is the half bit (0.49 mV),
    # above an odd one the step less it (0.51 mV)
    assert logicbench.threshold_mismatch(PARAMS, 33) == pytest.approx(0.215e-3 - 0.05e-3 - 0.49e-3)
    assert logicbench.threshold_mismatch(PARAMS, 34) == pytest.approx(0.215e-3 - 0.05e-3 - 1.0e-3)
    assert logicbench.threshold_mismatch(PARAMS, 31) == pytest.approx(0.215e-3 - 0.05e-3 + 0.51e-3)
    assert logicbench.null_mismatch(PARAMS, 32) == pytest.approx(0.215e-3 - 0.245e-3 - 0.05e-3)
    assert logicbench.null_mismatch(PARAMS, 33) == pytest.approx(0.215e-3 - 0.255e-3 - 0.05e-3 - 0.49e-3)


def test_largest_difference_in_either_order():
    temps = np.array([-40.0, 27.0, 125.0])
    model = np.array([1.2, 1.2, 1.2])
    assert modelfit.largest_difference(temps, [1.2003, 1.2, 1.1999], temps, model) == pytest.approx(3e-4)
    assert modelfit.largest_difference(temps, [1.1999, 1.2, 1.2003], temps, model) == pytest.approx(3e-4)
    with pytest.raises(modelfit.RunError, match="grid"):
        modelfit.largest_difference(temps, model, temps[:2], model[:2])


def search_waves(trials, final, vlogic=1.2):
    """Lines as the controller drives them: each trial's code from its eq pulse on, then the
    result with ready."""
    time = np.arange(0.0, 200e-6, 0.1e-6)
    code = np.full(time.shape, 32)
    eq = np.zeros(time.shape)
    for number, trial in enumerate(trials):
        start = 80e-6 + 6e-6 * number
        code[time >= start] = trial
        eq[(time >= start) & (time < start + 1e-6)] = vlogic
    code[time >= 80e-6 + 6e-6 * len(trials)] = final
    waves = {"time": time, "eqline": eq, "cal": 0 * time, "hold": 0 * time,
             "ready": np.where(time > 150e-6, vlogic, 0.0)}
    waves["trim4"] = np.where(code < 32, vlogic, 0.0)
    for bit in range(4):
        waves[f"trim{bit}"] = np.where((code >> (bit + 1)) & 1, vlogic, 0.0)
    waves["trimh"] = np.where(code & 1, vlogic, 0.0)
    return waves


def test_judge_reads_each_trial_and_the_result():
    case = logicbench.Case("null_11", logicbench.null_mismatch(PARAMS, 11))
    assert logicbench.judge(case, PARAMS, search_waves([32, 16, 8, 12, 10, 11], 11), 1.2) == []

    # the half bit alone wrong
    reasons = logicbench.judge(case, PARAMS, search_waves([32, 16, 8, 12, 10, 11], 10), 1.2)
    assert reasons == ["ended on code 10, expected 11"]

    reasons = logicbench.judge(case, PARAMS, search_waves([32, 16, 24, 20, 18, 19], 19), 1.2)
    assert any("tried [32, 16, 24, 20, 18, 19]" in reason for reason in reasons)
    assert any("ended on code 19, expected 11" in reason for reason in reasons)

    reasons = logicbench.judge(case, PARAMS, search_waves([32, 16, 8, 12, 10], 11), 1.2)
    assert any("5 trials, expected at least 6" in reason for reason in reasons)


def test_waves_missing_or_garbled_fail(tmp_path):
    with pytest.raises(modelfit.RunError, match="missing"):
        logicbench.read_waves(str(tmp_path / "logic_case.txt"))
    (tmp_path / "logic_case.txt").write_text("time v(ready)\n0 0\n1e-6 x\n")
    with pytest.raises(modelfit.RunError):
        logicbench.read_waves(str(tmp_path / "logic_case.txt"))


RESET_LOG = "ready at 153000 ns\nreset_ready_ns = 153000\nreset_code = 43\nreset_null = 43\nreset_tc_failures = 0\nreset_unknowns = 0\n"


def test_reset_test_output_read():
    assert logicbench.read_reset(0, RESET_LOG) == (0, [], [], [])

    text = "unknown output trimh: x at 2000 ns\n" + RESET_LOG.replace("reset_unknowns = 0", "reset_unknowns = 1")
    assert logicbench.read_reset(0, text) == (1, ["unknown output trimh: x at 2000 ns"], [], [])

    text = RESET_LOG.replace("reset_code = 43", "reset_code = 0").replace("= 153000", "= 0")
    assert logicbench.read_reset(0, text)[2] == ["ready not reached", "ended on code 0, expected 43"]


@pytest.mark.parametrize("returncode, text", [
    (1, RESET_LOG),
    (0, RESET_LOG.replace("reset_code = 43\n", "")),
    (0, RESET_LOG.replace("reset_unknowns = 0", "reset_unknowns = x")),
    (0, ""),
])
def test_reset_test_failed_or_garbled(returncode, text):
    with pytest.raises(modelfit.RunError, match="reset test failed"):
        logicbench.read_reset(returncode, text)
