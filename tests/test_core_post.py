# ==============================================================================
# test_core_post.py  DNL of the core bench's output currents
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(CASES / folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "core_post.py")],
                          cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(folder):
    finished = post(folder)
    assert finished.returncode == 0, finished.stderr
    pairs = [line.split(" = ") for line in finished.stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_ideal_core_has_no_dnl():
    result = figures("core_ideal")
    for name in ("dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb", "inl_min_lsb"):
        assert result[name] == pytest.approx(0, abs=1e-4)


# A 0.3 LSB step at code 32 stretches the endpoint LSB by 0.3 / 63, so code 32
# reads 1.3 / (1 + 0.3 / 63) - 1 = +0.2938 and every other code -0.0047. The
# low step gives 0.7 / (1 - 0.3 / 63) - 1 = -0.2967 and +0.0048.
def test_high_step_at_code_32():
    result = figures("core_step32")
    assert result["dnl_max_lsb"] == pytest.approx(0.2938, abs=1e-3)
    assert result["dnl_min_lsb"] == pytest.approx(-0.0047, abs=2e-4)


def test_low_step_at_code_32():
    result = figures("core_dip32")
    assert result["dnl_min_lsb"] == pytest.approx(-0.2967, abs=1e-3)
    assert result["dnl_max_lsb"] == pytest.approx(0.0048, abs=2e-4)


# The worst step is picked whichever of two unequal steps comes first.
@pytest.mark.parametrize("folder", ["core_high16", "core_high48"])
def test_largest_step_wins_in_either_order(folder):
    result = figures(folder)
    stretch = 1 + 0.55 / 63
    assert result["dnl_max_lsb"] == pytest.approx(1.35 / stretch - 1, abs=1e-3)


# ------------------------------------------------------------------------------
# Bad logs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("folder, message", [("core_missing", "63 of 64 codes"),
                                             ("core_garbled", "cannot read line"),
                                             ("core_absent", "missing file")])
def test_bad_log_fails(folder, message):
    finished = post(folder)
    assert finished.returncode != 0
    assert message in finished.stderr
