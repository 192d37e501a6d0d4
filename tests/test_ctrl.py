"""The controller as built for d_cosim, driven alone in ngspice."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ctrl" / "empref_ctrl_cosim.so"


def measures(deck):
    if not LIBRARY.exists():
        pytest.fail(f"{LIBRARY} is not built: run make ctrl")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=ROOT / "tests", timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    found = dict(re.findall(r"(?m)^(\w+)\s*=\s+(\S+)", result.stdout))
    return {name: float(value) for name, value in found.items()}


def test_ok_cycle_with_clock_stopped():
    values = measures(ROOT / "tests" / "cases" / "ctrl_ok_cycle.sp")
    assert values["ready_first"] > 1.1
    # ok low clears the controller at once, with no clock edge
    assert values["ready_stopped"] < 0.1
    assert values["t4_stopped"] < 0.1
    # ok is back but nothing runs until the clock does
    assert values["ready_back"] < 0.1
    # the clock resumes at 230 us: a new search, hold raised again, ready 146 cycles later (six trials)
    assert 270e-6 < values["hold_again"] < 280e-6
    assert 372e-6 < values["ready_again"] < 379e-6

def test_ok_cycle_count_follows_its_conditions():
    # The deck counts its four conditions for bench ctrl. Here the count is rebuilt from the
    # printed values, so a count that forgot or misread a condition is caught.
    values = measures(ROOT / "tests" / "cases" / "ctrl_ok_cycle.sp")
    expected = sum([
        values["ready_first"] < 1.1,
        values["ready_stopped"] > 0.1 or values["t4_stopped"] > 0.1 or values["ready_back"] > 0.1,
        not 270e-6 <= values["hold_again"] <= 280e-6,
        not 372e-6 <= values["ready_again"] <= 379e-6,
    ])
    assert values["ok_cycle_failures"] == expected
