"""The controller as built for d_cosim, driven alone in ngspice."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "build" / "ctrl" / "empref_ctrl_cosim.so"

# the deck's TC codes on tc[6:0]: 1010011 until 175 us, then its complement 0101100
TC_FIRST = 0b1010011
TC_STEPPED = 0b0101100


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


def test_tc_code_forwarded_after_settle():
    values = measures(ROOT / "tests" / "cases" / "ctrl_ok_cycle.sp")
    # low in reset and in the last half cycle of each settle: the loop's zero state
    assert values["tcl_reset"] < 0.5
    assert values["tcl_settle"] < 0.5
    assert values["tcl_settle_again"] < 0.5
    # tc itself from the end of settle, and stepped live with the clock stopped
    assert values["tcl_held"] == pytest.approx(TC_FIRST, abs=0.5)
    assert values["tcl_ready"] == pytest.approx(TC_FIRST, abs=0.5)
    assert values["tcl_stepped"] == pytest.approx(TC_STEPPED, abs=0.5)
    assert values["tcl_held_again"] == pytest.approx(TC_STEPPED, abs=0.5)
    assert values["tcl_ready_again"] == pytest.approx(TC_STEPPED, abs=0.5)
    # ok low clears the lines at once, with no clock edge, and they stay low until the next settle ends
    assert values["tcl_stopped"] < 0.5
    assert values["tcl_back"] < 0.5


def test_ok_cycle_count_follows_its_conditions():
    # The deck counts its seven conditions for bench ctrl. Here the count is rebuilt from the
    # printed values, so a count that forgot or misread a condition is caught.
    values = measures(ROOT / "tests" / "cases" / "ctrl_ok_cycle.sp")
    expected = sum([
        values["ready_first"] < 1.1,
        values["ready_stopped"] > 0.1 or values["t4_stopped"] > 0.1 or values["ready_back"] > 0.1,
        not 270e-6 <= values["hold_again"] <= 280e-6,
        not 372e-6 <= values["ready_again"] <= 379e-6,
        max(values["tcl_reset"], values["tcl_settle"], values["tcl_settle_again"]) > 0.5,
        any(abs(values[name] - code) > 0.5 for name, code in (
            ("tcl_held", TC_FIRST), ("tcl_ready", TC_FIRST), ("tcl_stepped", TC_STEPPED),
            ("tcl_held_again", TC_STEPPED), ("tcl_ready_again", TC_STEPPED))),
        max(values["tcl_stopped"], values["tcl_back"]) > 0.5,
    ])
    assert values["ok_cycle_failures"] == expected
