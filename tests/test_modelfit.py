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


def test_offset_fit_known_step_and_sign():
    codes = np.array(modelfit.FIT_CODES)
    params, rig_mid, residual = modelfit.fit_offset(codes, 0.2e-3 + 1.01e-3 * (codes - 16), 0.05e-3)
    assert params["step"] == pytest.approx(1.01e-3)
    assert params["offset"] == pytest.approx(0.05e-3)
    assert rig_mid == pytest.approx(0.2e-3)
    assert residual < 1e-12
    with pytest.raises(modelfit.RunError, match="wrong way"):
        modelfit.fit_offset(codes, -1.01e-3 * (codes - 16), 0.0)


def run_model(tmp_path, params):
    """The Verilog-A model's temperature sweep in ngspice, with these parameters."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: run make model first")
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi '{OSDI}'\n")
    modelfit.write_params(params, str(tmp_path / "model_params.spice"))
    deck = modelfit.deck_text("model_va", None, None, [".param vdd=3.3", ".param vlogic=1.2", ".temp 27"])
    modelfit.run_ngspice(deck, str(tmp_path), "model_va", {"SPICE_USERINIT_DIR": str(tmp_path)})
    temps, vref, _ = modelfit.temperature_sweep(str(tmp_path), "model_va_temp.txt")
    return temps, vref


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


def test_search_cases_land_where_placed():
    params = {"offset": 0.05e-3, "step": 1.0e-3, "half": 0.5e-3, "trip": -0.03e-3}
    for code in range(32):
        assert logicbench.search(params, logicbench.null_mismatch(params, code))[1] == code
    for code in range(1, 32):
        edge = logicbench.threshold_mismatch(params, code)
        assert logicbench.search(params, edge + 0.05e-3)[1] == code - 1
        assert logicbench.search(params, edge - 0.05e-3)[1] == code
    assert logicbench.search(params, logicbench.null_mismatch(params, 5))[0] == [16, 8, 4, 6, 5]


def test_largest_difference_in_either_order():
    temps = np.array([-40.0, 27.0, 125.0])
    model = np.array([1.2, 1.2, 1.2])
    assert modelfit.largest_difference(temps, [1.2003, 1.2, 1.1999], temps, model) == pytest.approx(3e-4)
    assert modelfit.largest_difference(temps, [1.1999, 1.2, 1.2003], temps, model) == pytest.approx(3e-4)
    with pytest.raises(modelfit.RunError, match="grid"):
        modelfit.largest_difference(temps, model, temps[:2], model[:2])


PARAMS = {"offset": 0.05e-3, "step": 1.0e-3, "half": 0.5e-3, "trip": -0.03e-3}


def search_waves(trials, final, vlogic=1.2):
    """Lines as the controller drives them: each trial's code from its eq pulse on, then the
    result with ready."""
    time = np.arange(0.0, 200e-6, 0.1e-6)
    code = np.full(time.shape, 16)
    eq = np.zeros(time.shape)
    for number, trial in enumerate(trials):
        start = 80e-6 + 6e-6 * number
        code[time >= start] = trial
        eq[(time >= start) & (time < start + 1e-6)] = vlogic
    code[time >= 80e-6 + 6e-6 * len(trials)] = final
    waves = {"time": time, "eqline": eq, "cal": 0 * time, "hold": 0 * time,
             "ready": np.where(time > 150e-6, vlogic, 0.0)}
    waves["trim4"] = np.where(code < 16, vlogic, 0.0)
    for bit in range(4):
        waves[f"trim{bit}"] = np.where((code >> bit) & 1, vlogic, 0.0)
    return waves


def test_judge_reads_each_trial_and_the_result():
    case = logicbench.Case("null_5", logicbench.null_mismatch(PARAMS, 5))
    assert logicbench.judge(case, PARAMS, search_waves([16, 8, 4, 6, 5], 5), 1.2) == []

    reasons = logicbench.judge(case, PARAMS, search_waves([16, 8, 12, 10, 9], 9), 1.2)
    assert any("tried [16, 8, 12, 10, 9]" in reason for reason in reasons)
    assert any("ended on code 9, expected 5" in reason for reason in reasons)


def test_waves_missing_or_garbled_fail(tmp_path):
    with pytest.raises(modelfit.RunError, match="missing"):
        logicbench.read_waves(str(tmp_path / "logic_case.txt"))
    (tmp_path / "logic_case.txt").write_text("time v(ready)\n0 0\n1e-6 x\n")
    with pytest.raises(modelfit.RunError):
        logicbench.read_waves(str(tmp_path / "logic_case.txt"))
