import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
import logicbench  # noqa: E402
import modelfit  # noqa: E402
import modelsweep  # noqa: E402

# threshold 0.27 mV and an offset that keeps every residual off the grid's tenths
PARAMS = {"offset": 0.03e-3, "step": 1e-3, "half": 0.5e-3, "quarter": 0.25e-3, "trip": 0.02e-3,
          "gain": 16.0}


def ideal_rows(params):
    rows = []
    for mismatch_mv in modelsweep.MISMATCH_MV:
        code = logicbench.search(params, 1e-3 * mismatch_mv)[1]
        residual_mv = 1e3 * modelsweep.residual(params, 1e-3 * mismatch_mv, code)
        rows.append((mismatch_mv, code, residual_mv, 1.2 + params["gain"] * 1e-3 * residual_mv))
    return rows


def test_read_params(tmp_path):
    card = (".model empref_fit empref_va\n+ gain=15.9\n+ half=0.0005\n+ offset=5e-05\n+ quarter=0.00025\n"
            "+ step=0.001\n+ trip=-2e-05\n")
    (tmp_path / "model_params.spice").write_text("* fit\n" + card)
    params = modelsweep.read_params(tmp_path)
    assert params["step"] == 1e-3 and params["trip"] == -2e-5 and params["quarter"] == 2.5e-4

    (tmp_path / "model_params.spice").write_text(card.replace("+ step=0.001\n", ""))
    with pytest.raises(modelfit.RunError, match="no step"):
        modelsweep.read_params(tmp_path)
    (tmp_path / "model_params.spice").write_text(card.replace("+ quarter=0.00025\n", ""))
    with pytest.raises(modelfit.RunError, match="no quarter"):
        modelsweep.read_params(tmp_path)
    (tmp_path / "model_params.spice").write_text(card.replace("0.001", "1e-3x"))
    with pytest.raises(modelfit.RunError, match="not a number"):
        modelsweep.read_params(tmp_path)
    with pytest.raises(modelfit.RunError, match="missing"):
        modelsweep.read_params(tmp_path / "none")


def test_sweep_figures_of_the_ideal_search():
    figures = modelsweep.sweep_figures(PARAMS, ideal_rows(PARAMS))
    assert figures["codes"] == list(range(64))
    assert figures["agree"] == 361
    # code 63 is 15.5 mV above mid code, and the code above it would turn 0.5 mV higher
    assert figures["low_mv"] == pytest.approx(0.27 - 0.03 - 16)
    assert figures["high_mv"] == pytest.approx(0.27 - 0.03 + 16)
    assert figures["worst"][0] == pytest.approx(0.23)
    assert figures["band_mv"] == pytest.approx((-15.7, 16.2))
    assert figures["beyond_below"] and figures["beyond_above"]
    assert figures["between_mv"] == []
    assert figures["vref_all"][0] == pytest.approx(1.2 + 16e-3 * (0.03 - 18 + 15.5))


def test_residual_counts_the_half_bit():
    assert modelsweep.residual(PARAMS, 0.0, 33) == pytest.approx(0.53e-3)
    assert modelsweep.residual(PARAMS, 1e-3, 30) == pytest.approx(0.03e-3)
    assert modelsweep.residual(PARAMS, 0.0, 63) == pytest.approx(15.53e-3)


@pytest.mark.parametrize("larger", [0, 1])
def test_largest_residual_and_points_beyond_a_quarter_step(larger):
    rows = ideal_rows(PARAMS)
    first, second = 100, 250
    sizes = [0.24, -0.245] if larger else [0.245, -0.24]
    for index, size in zip((first, second), sizes):
        mismatch_mv, code, _, vref = rows[index]
        rows[index] = (mismatch_mv, code, size, vref)
    mismatch_mv, code, _, vref = rows[180]
    rows[180] = (mismatch_mv, code, 0.26, vref)

    figures = modelsweep.sweep_figures(PARAMS, rows)
    assert figures["worst"][:2] == pytest.approx((0.26, rows[180][0]))
    rows[180] = (mismatch_mv, code, 0.0, vref)
    figures = modelsweep.sweep_figures(PARAMS, rows)
    assert figures["worst"][:2] == pytest.approx((0.245, rows[(first, second)[larger]][0]))
    assert figures["between_mv"] == []


def test_points_beyond_a_quarter_step_inside_the_band():
    rows = ideal_rows(PARAMS)
    mismatch_mv, code, _, vref = rows[180]
    rows[180] = (mismatch_mv, code, -0.26, vref)
    figures = modelsweep.sweep_figures(PARAMS, rows)
    assert figures["between_mv"] == pytest.approx([mismatch_mv])
    assert figures["between_largest_mv"] == pytest.approx(0.26)


def supply_table(line_v_per_v, bow):
    rows = []
    for temp in modelsweep.TEMPS:
        for supply in np.linspace(3.0, 3.6, modelsweep.SUPPLY_GRID):
            rows.append((temp, supply, 1.2 + line_v_per_v * (supply - 3.3) + bow * (temp - 27) ** 2))
    return np.array(rows)


@pytest.mark.parametrize("line", [0.5e-3, -0.25e-3])
def test_supply_figures_known_answer(line):
    figures = modelsweep.supply_figures(supply_table(line, 1e-7))
    assert figures["line_mv_per_v"] == pytest.approx(1e3 * line, rel=1e-6)
    nominal, low, high, tc = figures["supplies"][3.3]
    assert (nominal, low) == pytest.approx((1.2, 1.2))
    assert high == pytest.approx(1.2 + 1e-7 * 98 ** 2)
    # 0.96 mV over 165 C at 1.2005 V
    assert tc == pytest.approx(4.8486, rel=1e-4)


def test_supply_figures_reject_a_truncated_sweep():
    table = supply_table(0.5e-3, 1e-7)
    with pytest.raises(modelfit.RunError, match="points"):
        modelsweep.supply_figures(table[table[:, 0] < 125])
    table[table[:, 1] > 3.55, 1] = 3.7
    with pytest.raises(modelfit.RunError, match="3.6 V"):
        modelsweep.supply_figures(table)
