# ==============================================================================
# test_law.py  ladder division under the charge-sheet law
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from laddertrip.law import LawError, leg_currents, read_ladder, solve

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]


def run(netlist):
    return subprocess.run([sys.executable, "-m", "laddertrip.law", str(netlist)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Exact division
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", ["law_uniform.spice", "law_stacked.spice", "law_mixed.spice"])
def test_nominal_ratios_divide_exactly(case):
    legs, termination, result = solve(CASES / case)
    assert legs * 64 == pytest.approx([1, 2, 4, 8, 16, 32], abs=1e-9)
    assert termination * 64 == pytest.approx(1, abs=1e-9)
    assert max(abs(result.dnl_max), abs(result.dnl_min)) < 1e-9
    assert max(abs(result.inl_max), abs(result.inl_min)) < 1e-9


def test_stacked_unit_is_its_series_conductance():
    devices = read_ladder(CASES / "law_stacked.spice")
    assert devices["xl5"].conductance == pytest.approx(4.0)
    assert devices["xs3a"].source == "n3" and devices["xs3a"].drain == "n4"


def test_the_ladder_cell_divides_within_the_limits():
    _, _, result = solve(ROOT / "cells" / "lt_ladder.spice")
    assert -0.5 <= result.dnl_min <= result.dnl_max <= 0.5
    assert -1.0 <= result.inl_min <= result.inl_max <= 1.0


# ------------------------------------------------------------------------------
# Known errors
# ------------------------------------------------------------------------------
# Leg 5 sits on VSS beside the rest of the ladder, whose conductance is one
# unit. Doubled, it takes 2/3 of the total and legs 4 to 0 take 16, 8, 4, 2
# and 1 parts of 96. Code 63 is then 95 parts, the fitted LSB 95/63 parts and
# every step 1 part except 64 - 31 = 33 parts at code 32, so DNL is
# 33 x 63/95 - 1 = +20.884 there and 63/95 - 1 = -0.3368 elsewhere. INL is
# 31 x 63/95 - 31 = -10.442 LSB at code 31 and +10.442 LSB at code 32.
# Halved, leg 5 takes 1/3 and the rest 16, 8, 4, 2, 1 parts of 48: the step at
# code 32 is 16 - 31 = -15 parts of 47/63, a DNL of -21.106 and +0.3404 at the
# other codes.

def test_doubled_msb_leg_gives_the_hand_figure():
    legs, _, result = solve(CASES / "law_msb_double.spice")
    assert legs * 96 == pytest.approx([1, 2, 4, 8, 16, 64], abs=1e-9)
    assert result.dnl_max == pytest.approx(33 * 63 / 95 - 1, abs=1e-6)
    assert result.dnl_max_code == 32
    assert result.dnl_min == pytest.approx(63 / 95 - 1, abs=1e-6)
    assert result.inl_max == pytest.approx(10.442, abs=1e-3)
    assert result.inl_min == pytest.approx(-10.442, abs=1e-3)
    assert result.inl_max_code == 32 and result.inl_min_code == 31


def test_halved_msb_leg_turns_the_error_over():
    _, _, result = solve(CASES / "law_msb_half.spice")
    assert result.dnl_min == pytest.approx(-15 * 63 / 47 - 1, abs=1e-6)
    assert result.dnl_min_code == 32
    assert result.dnl_max == pytest.approx(63 / 47 - 1, abs=1e-6)
    assert result.step_min < 0


def test_command_prints_the_four_figures():
    finished = run(CASES / "law_msb_double.spice")
    assert finished.returncode == 0
    figures = dict(line.split(" = ") for line in finished.stdout.splitlines())
    assert set(figures) == {"dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"}
    assert float(figures["dnl_max_lsb"]) == pytest.approx(20.884, abs=1e-3)
    assert float(figures["dnl_min_lsb"]) == pytest.approx(-0.3368, abs=1e-3)


# ------------------------------------------------------------------------------
# Netlists that cannot be solved
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, message", [
    ("law_garbled.spice",        "not a number"),
    ("law_no_termination.spice", "missing xt"),
    ("law_unit_gate.spice",      "gate on b"),
    ("law_truncated.spice",      "without .ends"),
    ("no_such_ladder.spice",     "missing file"),
])
def test_bad_netlist_fails(case, message):
    with pytest.raises(LawError, match=message):
        solve(CASES / case)
    finished = run(CASES / case)
    assert finished.returncode != 0
    assert finished.stdout == ""
    assert message in finished.stderr


def test_cut_ladder_fails():
    devices = read_ladder(CASES / "law_uniform.spice")
    devices = {name: device for name, device in devices.items() if not name.startswith("xs5")}
    with pytest.raises(LawError, match="leg 0 carries no current"):
        leg_currents(devices)
