import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

TOOL = Path(__file__).resolve().parents[1] / "tools" / "betafit.py"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("betafit", TOOL)
betafit = importlib.util.module_from_spec(spec)
spec.loader.exec_module(betafit)

FLAT = (625.0, 0.86, 2.74)
PTAT = (625.0, 0.81, 2.62)


def synthetic_beta(temp, b0, a, e):
    x = (temp + 273.15) / betafit.T0
    return b0 * x**a * np.exp(e * (1 / x - 1))


def write_table(path, scale=1.0, low=-40.0, high=125.0):
    temp = np.arange(low, high + 0.5, 1.0)
    beta_flat = scale * synthetic_beta(temp, *FLAT)
    beta_ptat = scale * synthetic_beta(temp, *PTAT)
    lines = [" temp-sweep beta_flat beta_ptat ic_flat ic_ptat"]
    for row in zip(temp, beta_flat, beta_ptat):
        lines.append(" ".join(f"{v:.8e}" for v in row) + " 2.5e-07 2.5e-07")
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def ratios(output):
    line = next(l for l in output.splitlines() if l.startswith("typ ") and len(l.split()) == 5)
    return [float(v) for v in line.split()[1:]]


def test_known_parameters_come_back(tmp_path):
    temp, flat, ptat = betafit.read_table(write_table(tmp_path / "beta.txt"))
    for fit, (b0, a, e) in ((betafit.BetaFit(temp, flat), FLAT), (betafit.BetaFit(temp, ptat), PTAT)):
        assert fit.beta0 == pytest.approx(b0, rel=0.01)
        assert fit.a == pytest.approx(a, rel=0.01)
        assert fit.e == pytest.approx(e, rel=0.01)


def test_factor_two_in_beta_is_seen(tmp_path):
    nominal = run("--typ", write_table(tmp_path / "nominal.txt"))
    doubled = run("--typ", write_table(tmp_path / "doubled.txt", scale=2.0))
    assert nominal.returncode == 0 and doubled.returncode == 0
    km_nominal, r_nominal, _, _ = ratios(nominal.stdout)
    km_doubled, r_doubled, _, _ = ratios(doubled.stdout)
    assert km_doubled == pytest.approx(2 * km_nominal, rel=0.01)
    assert r_doubled == pytest.approx(r_nominal, rel=0.01)


def test_missing_file_fails(tmp_path):
    result = run("--typ", tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_line_fails():
    result = run("--typ", CASES / "beta_garbled.txt")
    assert result.returncode != 0
    assert "line 4" in result.stderr


def test_short_sweep_fails(tmp_path):
    result = run("--typ", write_table(tmp_path / "short.txt", low=-20.0))
    assert result.returncode != 0
    assert "needs -40 to 125 C" in result.stderr
