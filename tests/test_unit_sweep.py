# ==============================================================================
# test_unit_sweep.py  parsing and linearity of the ladder unit sweep
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

from laddertrip.linearity import SweepError, linearity

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]

spec = importlib.util.spec_from_file_location("unit_sweep", ROOT / "sweeps" / "unit_sweep.py")
unit_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit_sweep)


def stdout_rows(corner):
    return unit_sweep.parse_stdout((CASES / "unit_stdout.txt").read_text(), corner)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
# Bit 5 at +1 % and every other bit exact: code 63 sits at 63.32 parts, the
# step at code 32 is 32.32 - 31 = 1.32 parts, so DNL there is
# 1.32 x 63/63.32 - 1 = +0.3134 and 63/63.32 - 1 = -0.0051 at the other codes.
# At -1 % the step is 0.68 parts of 62.68/63, a DNL of -0.3165.

def test_msb_error_gives_the_hand_dnl():
    errors, result = unit_sweep.evaluate(stdout_rows("tt")[4.0][0])
    assert errors[5] == 1
    assert result.dnl_max == pytest.approx(1.32 * 63 / 63.32 - 1, abs=1e-6)
    assert result.dnl_max_code == 32
    assert result.dnl_min == pytest.approx(63 / 63.32 - 1, abs=1e-6)


def test_msb_error_of_the_other_sign_turns_the_dnl_over():
    _, result = unit_sweep.evaluate(stdout_rows("tt")[6.0][0])
    assert result.dnl_min == pytest.approx(0.68 * 63 / 62.68 - 1, abs=1e-6)
    assert result.dnl_min_code == 32


def test_rows_of_another_corner_are_kept_apart():
    assert set(stdout_rows("ss_cold")) == {4.0}
    assert stdout_rows("ss_cold")[4.0][0]["err5_pct"] == 5


# ------------------------------------------------------------------------------
# Worst of seeds
# ------------------------------------------------------------------------------

def test_worst_picks_each_extreme_in_either_order():
    rising = linearity([0.0] + [(code + 0.3 * (code >= 32)) * 1e-3 for code in range(1, 64)])
    falling = linearity([0.0] + [(code - 0.2 * (code >= 16)) * 1e-3 for code in range(1, 64)])
    for results in ([rising, falling], [falling, rising]):
        dnl_max, dnl_min, inl_max, inl_min = unit_sweep.worst(results)
        assert dnl_max == rising.dnl_max > 0.2
        assert dnl_min == falling.dnl_min < -0.1
        assert inl_max == max(rising.inl_max, falling.inl_max)
        assert inl_min == min(rising.inl_min, falling.inl_min)


def test_worst_of_no_seeds_fails():
    with pytest.raises(SweepError):
        unit_sweep.worst([])


def test_seed_logs_are_read_by_ratio_and_seed():
    rows = unit_sweep.read_samples(CASES / "unit_samples", "tt")
    assert sorted(rows[4.0]) == [1, 2]
    assert rows[4.0][1]["err5_pct"] == 0.5 and rows[4.0][2]["err5_pct"] == -0.5


# ------------------------------------------------------------------------------
# Broken input
# ------------------------------------------------------------------------------

def test_failed_simulation_gives_no_figures():
    assert stdout_rows("tt")[8.0][0] is None


def test_garbled_figure_gives_no_figures():
    assert stdout_rows("tt")[12.0][0] is None


def test_seed_log_missing_a_figure_gives_no_figures():
    assert unit_sweep.read_samples(CASES / "unit_samples", "tt")[6.0][3] is None


def test_no_output_gives_no_rows():
    assert unit_sweep.parse_stdout("", "tt") == {}
    assert unit_sweep.read_samples(CASES / "no_such_folder", "tt") == {}
