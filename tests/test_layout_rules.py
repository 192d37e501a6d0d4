import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rules_layouts as cases  # noqa: E402

TOOL = ROOT / "layout" / "layout_rules.py"
FIGURES = ["lu_b_worst_um", "lu_b_violations", "space_worst_margin_um", "space_violations"]


def run(*paths):
    return subprocess.run([sys.executable, str(TOOL), *map(str, paths)], capture_output=True, text=True)


def figures(*paths):
    result = run(*paths)
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name] = float(number)
    assert sorted(values) == sorted(FIGURES), result.stdout
    return values


# LU.b

@pytest.mark.parametrize("far, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_straight(tmp_path, far, violations):
    values = figures(cases.lu_b_straight(tmp_path, far))
    assert values["lu_b_worst_um"] == pytest.approx(far, abs=0.005)
    assert values["lu_b_violations"] == violations


@pytest.mark.parametrize("far, violations", [(19.9, 0), (20.1, 1)])
def test_lu_b_diagonal_is_euclidean(tmp_path, far, violations):
    values = figures(cases.lu_b_diagonal(tmp_path, far))
    assert values["lu_b_worst_um"] == pytest.approx(far, abs=0.005)
    assert values["lu_b_violations"] == violations


@pytest.mark.parametrize("first, second", [(19.9, 12.0), (12.0, 19.9)])
def test_lu_b_worst_of_two_areas(tmp_path, first, second):
    values = figures(cases.lu_b_two_areas(tmp_path, first, second))
    assert values["lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)
    assert values["lu_b_violations"] == 0


@pytest.mark.parametrize("first, second", [(20.5, 30.0), (30.0, 20.5)])
def test_lu_b_two_violations_counted(tmp_path, first, second):
    values = figures(cases.lu_b_two_areas(tmp_path, first, second))
    assert values["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)
    assert values["lu_b_violations"] == 2


@pytest.mark.parametrize("order", [1, -1])
def test_lu_b_worst_over_files(tmp_path, order):
    far = cases.lu_b_two_areas(tmp_path, 25.0, 10.0, name="far")
    near = cases.lu_b_two_areas(tmp_path, 8.0, 12.0, name="near")
    values = figures(*[far, near][::order])
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.005)
    assert values["lu_b_violations"] == 1


# an Activ without pSD is N+; p+ inside NWell ties the well, not the substrate; N+ inside
# NWell is no substrate diffusion and needs no tie
@pytest.mark.parametrize("build, worst, violations", [
    (cases.lu_b_butted, 29.0, 1),
    (cases.lu_b_well_tie, 25.0, 1),
    (cases.lu_b_well_n_plus, 5.0, 0),
], ids=["unpadded_activ_is_n_plus", "p_plus_in_nwell_is_no_tie", "n_plus_in_nwell_needs_no_tie"])
def test_lu_b_diffusion_kinds(tmp_path, build, worst, violations):
    values = figures(build(tmp_path))
    assert values["lu_b_worst_um"] == pytest.approx(worst, abs=0.005)
    assert values["lu_b_violations"] == violations


def test_lu_b_without_any_tie(tmp_path):
    result = run(cases.lu_b_no_tie(tmp_path))
    assert result.returncode == 0
    assert "lu_b_worst_um = inf" in result.stdout
    assert "lu_b_violations = 1" in result.stdout


# wide-metal spacing

@pytest.mark.parametrize("layer, width, space, run, margin, violations", [
    (cases.METAL1, 1.0, 0.21, 5.0, -0.01, 1),
    (cases.METAL1, 1.0, 0.23, 5.0, 0.01, 0),
    (cases.METAL1, 1.0, 0.21, 0.9, 1.0, 0),
    (cases.METAL1, 1.0, 0.21, 1.0, 1.0, 0),
    (cases.METAL1, 1.0, 0.21, 1.01, -0.01, 1),
    (cases.METAL1, 0.3, 0.21, 5.0, 1.0, 0),
    (cases.METAL1, 0.31, 0.21, 5.0, -0.01, 1),
    (cases.METAL2, 1.0, 0.23, 5.0, -0.01, 1),
    (cases.METAL2, 1.0, 0.25, 5.0, 0.01, 0),
    (cases.METAL2, 1.0, 0.23, 0.9, 1.0, 0),
    (cases.METAL2, 0.39, 0.23, 5.0, 1.0, 0),
    (cases.METAL2, 0.40, 0.23, 5.0, -0.01, 1),
    (cases.METAL5, 1.0, 0.23, 5.0, -0.01, 1),
])
def test_wide_line_spacing(tmp_path, layer, width, space, run, margin, violations):
    values = figures(cases.spacing(tmp_path, "spacing", layer, width, space, run))
    assert values["space_worst_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert values["space_violations"] == violations


@pytest.mark.parametrize("layer", [cases.METAL1, cases.METAL3])
@pytest.mark.parametrize("space, margin, violations", [(0.59, -0.01, 1), (0.61, 0.01, 0)])
def test_ten_micron_spacing(tmp_path, layer, space, margin, violations):
    values = figures(cases.spacing(tmp_path, "spacing_ten", layer, 12.0, space, 12.0))
    assert values["space_worst_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert values["space_violations"] == violations


@pytest.mark.parametrize("layer, narrow_space", [(cases.METAL1, 0.22), (cases.METAL3, 0.24)])
def test_ten_micron_line_short_run(tmp_path, layer, narrow_space):
    # a 9.9 um run leaves only the narrower rule
    values = figures(cases.spacing(tmp_path, "spacing_ten", layer, 12.0, 0.59, 9.9))
    assert values["space_worst_margin_um"] == pytest.approx(0.59 - narrow_space, abs=0.0005)
    assert values["space_violations"] == 0


@pytest.mark.parametrize("width, space, run, margin, violations", [
    (6.0, 4.9, 55.0, -0.1, 1),
    (6.0, 5.1, 55.0, 0.1, 0),
    (6.0, 4.9, 45.0, 1.0, 0),
    (5.0, 4.9, 55.0, 1.0, 0),
])
def test_topmetal2_spacing(tmp_path, width, space, run, margin, violations):
    path = cases.spacing(tmp_path, "spacing_tm2", cases.TOPMETAL2, width, space, run, neighbour_width=2.0)
    values = figures(path)
    assert values["space_worst_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert values["space_violations"] == violations


@pytest.mark.parametrize("left, right", [(0.23, 0.26), (0.26, 0.23)])
def test_least_space_on_either_side(tmp_path, left, right):
    values = figures(cases.spacing_both_sides(tmp_path, "sides", left, right))
    assert values["space_worst_margin_um"] == pytest.approx(0.01, abs=0.0005)
    assert values["space_violations"] == 0


@pytest.mark.parametrize("metal1_space, metal2_space, margin", [(0.25, 0.26, 0.02), (0.23, 0.27, 0.01)])
def test_least_margin_across_layers(tmp_path, metal1_space, metal2_space, margin):
    values = figures(cases.spacing_two_layers(tmp_path, "layers", metal1_space, metal2_space))
    assert values["space_worst_margin_um"] == pytest.approx(margin, abs=0.0005)
    assert values["space_violations"] == 0


@pytest.mark.parametrize("left, right", [(0.21, 0.20), (0.20, 0.21)])
def test_two_violations_counted(tmp_path, left, right):
    values = figures(cases.spacing_both_sides(tmp_path, "sides", left, right))
    assert values["space_worst_margin_um"] == pytest.approx(-0.02, abs=0.0005)
    assert values["space_violations"] == 2


def test_two_wide_lines_see_each_other(tmp_path):
    values = figures(cases.spacing_two_wide_lines(tmp_path, 0.21))
    assert values["space_worst_margin_um"] == pytest.approx(-0.01, abs=0.0005)
    assert values["space_violations"] == 1


@pytest.mark.parametrize("order", [1, -1])
def test_spacing_worst_over_files(tmp_path, order):
    close = cases.spacing(tmp_path, "close", cases.METAL2, 1.0, 0.23, 5.0)
    clear = cases.spacing(tmp_path, "clear", cases.METAL1, 1.0, 0.30, 5.0)
    values = figures(*[close, clear][::order])
    assert values["space_worst_margin_um"] == pytest.approx(-0.01, abs=0.0005)
    assert values["space_violations"] == 1


# inputs that must fail

@pytest.mark.parametrize("make", [cases.garbled, cases.truncated, cases.empty_top, cases.two_tops])
def test_bad_layout_fails(tmp_path, make):
    result = run(make(tmp_path))
    assert result.returncode != 0
    assert "layout_rules:" in result.stderr
    assert " = " not in result.stdout


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "No such file" in result.stderr
    assert " = " not in result.stdout


def test_one_missing_file_of_two_fails(tmp_path):
    result = run(cases.lu_b_straight(tmp_path, 5), tmp_path / "absent.gds")
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_no_argument_fails():
    assert run().returncode != 0
