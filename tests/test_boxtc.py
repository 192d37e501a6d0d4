import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import boxtc  # noqa: E402

TOOL = Path(__file__).resolve().parents[1] / "tools" / "boxtc.py"
TEMPS = [-40 + 5 * step for step in range(34)]


def write(tmp_path, temps, volts, name="tc.txt"):
    path = tmp_path / name
    path.write_text("".join(f" {t:.6e}  {v:.12e}\n" for t, v in zip(temps, volts)))
    return path


def run(path):
    return subprocess.run([sys.executable, str(TOOL), str(path)], capture_output=True, text=True)


# V = 1.2 - 1e-6 (T - 42.5)^2 on a 5 C grid: the top is at 40 and 45 C (1.2 - 6.25e-6), the
# bottom at both ends (1.2 - 6.80625e-3), so the box is 6.8e-3 V high, centred at
# 1.196593750 V, and TC = 6.8e-3 / (1.19659375 * 165) * 1e6 = 34.4412 ppm/C.
PARABOLA_TC = 34.4412


def parabola(curvature):
    return [1.2 - curvature * (t - 42.5) ** 2 for t in TEMPS]


def test_parabola_known_answer(tmp_path):
    result = run(write(tmp_path, TEMPS, parabola(1e-6)))
    assert result.returncode == 0
    assert result.stdout.strip().startswith("tc_ppm = ")
    assert float(result.stdout.split("=")[1]) == pytest.approx(PARABOLA_TC, rel=1e-4)


def test_factor_of_two_is_seen():
    tc = boxtc.box_tc(TEMPS, parabola(2e-6))
    # box 13.6 mV centred at 1.19318750 V: 69.0790 ppm/C
    assert tc == pytest.approx(13.6e-3 / (1.1931875 * 165) * 1e6, rel=1e-4)
    assert tc > 1.9 * PARABOLA_TC


def test_swapped_sign_is_positive_and_distinct():
    volts = [1.2 + 1e-6 * (t - 42.5) ** 2 for t in TEMPS]
    tc = boxtc.box_tc(TEMPS, volts)
    # box 6.8 mV centred at 1.20340625 V: 34.2463 ppm/C
    assert tc == pytest.approx(6.8e-3 / (1.20340625 * 165) * 1e6, rel=1e-4)
    assert tc != pytest.approx(PARABOLA_TC, rel=1e-4)


@pytest.mark.parametrize("slope", [+20e-6, -20e-6])
def test_extremes_in_both_orders(slope):
    # 20 uV/C over 165 C is 3.3 mV around 1.2 V: 3.3e-3 / (1.2 * 165) * 1e6 = 16.6667 ppm/C
    volts = [1.2 + slope * (t - 42.5) for t in TEMPS]
    assert boxtc.box_tc(TEMPS, volts) == pytest.approx(16.6667, rel=1e-4)


def test_unequal_extremes_reversed_sweep():
    volts = parabola(1e-6)
    assert boxtc.box_tc(TEMPS[::-1], volts[::-1]) == pytest.approx(PARABOLA_TC, rel=1e-4)


@pytest.mark.parametrize("cut", [slice(1, None), slice(None, -1)])
def test_truncated_sweep_fails(tmp_path, cut):
    result = run(write(tmp_path, TEMPS[cut], parabola(1e-6)[cut]))
    assert result.returncode != 0
    assert "sweep covers" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "tc_ppm" not in result.stdout


def test_garbled_line_fails(tmp_path):
    path = write(tmp_path, TEMPS, parabola(1e-6))
    lines = path.read_text().splitlines()
    lines[7] = " 5.000000e+00  1.19x9e+00"
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "tc.txt"
    path.write_text("".join(f"{t} {v} {v}\n" for t, v in zip(TEMPS, parabola(1e-6))))
    assert run(path).returncode != 0


# ---- the range judged and the sweep's density ----

GRID = [-40 + step for step in range(166)]


def bowl(temps):
    return [1.2 - 1e-6 * (t - 42.5) ** 2 for t in temps]


def line(temps):
    return [1.2 + 20e-6 * (t - 42.5) for t in temps]


def assert_rejected(tmp_path, temps, volts, words):
    result = run(write(tmp_path, temps, volts))
    assert result.returncode != 0
    assert "tc_ppm" not in result.stdout
    assert words in result.stderr


def test_wide_sweep_judged_over_range_only():
    # 1 C grid from -60 to 145: the top at 42 and 43 C (1.2 - 0.25e-6), the bottom at -40 and
    # 125 C (1.2 - 6.80625e-3), so the box is 6.806e-3 V high, centred at 1.19659675 V, and
    # TC = 6.806e-3 / (1.19659675 * 165) * 1e6 = 34.4715 ppm/C. Over the whole sweep it would
    # read 42.895 ppm/C.
    temps = [-60 + step for step in range(206)]
    assert boxtc.box_tc(temps, bowl(temps)) == pytest.approx(34.4715, rel=1e-4)


def test_steep_ends_past_range_ignored():
    temps = [-60.0, -50.0] + GRID + [135.0, 145.0]
    volts = [0.9, 1.0] + bowl(GRID) + [1.0, 0.9]
    assert boxtc.box_tc(temps, volts) == pytest.approx(34.4715, rel=1e-4)


@pytest.mark.parametrize("low, high", [(-40.1, 125.0), (-40.0, 125.1), (-40.1, 125.1)])
def test_just_past_each_end_accepted(tmp_path, low, high):
    # V_REF is a line, so its value interpolated at -40 and 125 C is exact: 3.3 mV over
    # 165 C, centred at 1.2 V, 16.6667 ppm/C
    temps = [low] + GRID[1:-1] + [high]
    result = run(write(tmp_path, temps, line(temps)))
    assert result.returncode == 0
    assert float(result.stdout.split("=")[1]) == pytest.approx(16.6667, rel=1e-4)


@pytest.mark.parametrize("low, high", [(-39.9, 125.0), (-40.0, 124.9)])
def test_just_short_of_an_end_rejected(tmp_path, low, high):
    temps = [low] + GRID[1:-1] + [high]
    assert_rejected(tmp_path, temps, line(temps), "sweep covers")


def test_step_of_five_accepted():
    # TEMPS steps by 5 C exactly
    assert boxtc.box_tc(TEMPS, parabola(1e-6)) == pytest.approx(PARABOLA_TC, rel=1e-4)


def test_step_past_five_rejected(tmp_path):
    # 30 steps of 5.5 C span -40 to 125 exactly, so only the step is wrong
    temps = [-40 + 5.5 * step for step in range(31)]
    assert_rejected(tmp_path, temps, bowl(temps), "step of 5.5 C")


def test_one_gap_of_five_accepted():
    temps = [t for t in GRID if not 60 < t < 65]
    assert boxtc.box_tc(temps, bowl(temps)) == pytest.approx(34.4715, rel=1e-4)


def test_one_gap_just_over_five_rejected(tmp_path):
    temps = [t for t in GRID if not 59 < t < 65] + [59.9]
    assert_rejected(tmp_path, temps, bowl(temps), "step of 5.1 C from 59.9 C")


def test_gap_across_an_end_counts(tmp_path):
    # -42 to -37 C is a step of 5 across -40; -42 to -36.9 C is 5.1
    inside = [t for t in GRID if t >= -36]
    accepted = [-42.0, -37.0] + inside
    assert boxtc.box_tc(accepted, line(accepted)) == pytest.approx(16.6667, rel=1e-4)
    rejected = [-42.0, -36.9] + inside
    assert_rejected(tmp_path, rejected, line(rejected), "step of 5.1 C from -42 C")


def test_gap_past_an_end_ignored():
    temps = [-80.0, -60.0] + GRID + [150.0]
    assert boxtc.box_tc(temps, bowl(temps)) == pytest.approx(34.4715, rel=1e-4)


# ---- pairs FILE FIGURE, each file in $SIGNOFF_DIR ----

def run_pairs(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(TOOL), *args], capture_output=True, text=True,
                          env=env, cwd=folder.parent)


def figures(stdout):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in stdout.splitlines())}


def test_no_arguments_reads_tc_txt_in_signoff_dir(tmp_path):
    write(tmp_path, TEMPS, parabola(1e-6))
    result = run_pairs(tmp_path)
    assert result.returncode == 0
    assert result.stdout.startswith("tc_ppm = ")
    assert figures(result.stdout) == {"tc_ppm": pytest.approx(PARABOLA_TC, rel=1e-4)}


def test_pairs_each_figure_from_its_file(tmp_path):
    # the parabola's 34.4412 ppm/C and the line's 16.6667 ppm/C, in the order given
    write(tmp_path, TEMPS, parabola(1e-6), name="tc_trimmed.txt")
    write(tmp_path, GRID, line(GRID), name="tc.txt")
    result = run_pairs(tmp_path, "tc_trimmed.txt", "tc_trimmed_ppm", "tc.txt", "tc_ppm")
    assert result.returncode == 0
    assert [entry.split("=")[0].strip() for entry in result.stdout.splitlines()] == \
        ["tc_trimmed_ppm", "tc_ppm"]
    assert figures(result.stdout) == {"tc_trimmed_ppm": pytest.approx(PARABOLA_TC, rel=1e-4),
                                      "tc_ppm": pytest.approx(16.6667, rel=1e-4)}


def test_pair_files_are_relative_to_signoff_dir(tmp_path):
    # a file of the same name where the tool starts is not read
    (tmp_path / "run").mkdir()
    write(tmp_path / "run", TEMPS, parabola(1e-6), name="tc_trimmed.txt")
    write(tmp_path, GRID, line(GRID), name="tc_trimmed.txt")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(TOOL), "tc_trimmed.txt", "tc_trimmed_ppm"],
                            capture_output=True, text=True, env=env, cwd=tmp_path)
    assert result.returncode == 0
    assert figures(result.stdout) == {"tc_trimmed_ppm": pytest.approx(PARABOLA_TC, rel=1e-4)}


def test_pair_missing_file_fails(tmp_path):
    write(tmp_path, TEMPS, parabola(1e-6), name="tc.txt")
    result = run_pairs(tmp_path, "tc.txt", "tc_ppm", "tc_trimmed.txt", "tc_trimmed_ppm")
    assert result.returncode != 0
    assert "tc_trimmed_ppm" not in result.stdout
    assert "tc_trimmed_ppm" in result.stderr and "tc_trimmed.txt" in result.stderr


def test_pair_bad_file_fails(tmp_path):
    write(tmp_path, TEMPS[1:], parabola(1e-6)[1:], name="tc_trimmed.txt")
    result = run_pairs(tmp_path, "tc_trimmed.txt", "tc_trimmed_ppm")
    assert result.returncode != 0
    assert "tc_trimmed_ppm" not in result.stdout
    assert "sweep covers" in result.stderr


def test_pair_garbled_file_fails(tmp_path):
    path = write(tmp_path, TEMPS, parabola(1e-6), name="tc_trimmed.txt")
    path.write_text(path.read_text().replace("e+00", "e+0x", 1))
    result = run_pairs(tmp_path, "tc_trimmed.txt", "tc_trimmed_ppm")
    assert result.returncode != 0
    assert "not a number" in result.stderr


@pytest.mark.parametrize("args", [
    ("tc_trimmed.txt", "tc_trimmed_ppm", "tc.txt"),
    ("tc_trimmed.txt", "tc ppm"),
    ("tc_trimmed.txt", "1ppm"),
    ("tc_trimmed.txt", "tc_ppm", "tc.txt", "tc_ppm"),
])
def test_malformed_pairs_fail(tmp_path, args):
    write(tmp_path, TEMPS, parabola(1e-6), name="tc_trimmed.txt")
    write(tmp_path, TEMPS, parabola(1e-6), name="tc.txt")
    result = run_pairs(tmp_path, *args)
    assert result.returncode != 0
    assert result.stdout == ""
