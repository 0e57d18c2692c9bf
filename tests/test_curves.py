# ==============================================================================
# test_curves.py  run-folder readers of the datasheet curves
# ==============================================================================

import importlib.util
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases" / "curves"
ROOT  = CASES.parents[2]

spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)

DELAY = ["od_mv", "rise_ns", "fall_ns"]


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_delay_figures_keep_each_edge():
    sweep = curves.sweep_figures(CASES / "delay", "delay_od", "od", ["tt"], DELAY)
    (od_small, small), (od_large, large) = sweep["tt"]
    assert (od_small, od_large) == (0.002, 0.05)
    assert small == {"od_mv": 2, "rise_ns": 310, "fall_ns": 299}
    assert large == {"od_mv": 50, "rise_ns": 42.7, "fall_ns": 44.1}


# Folder names sort -10 before -40 as text, so only a numeric sort passes.
def test_temperatures_sorted_by_value():
    sweep = curves.sweep_figures(CASES / "hysteresis", "hysteresis", "temp",
                                 ["tt", "ss_cold"], ["hyst_mv"])
    assert [temp for temp, _ in sweep["tt"]] == [-40, -10, 27]
    assert [figures["hyst_mv"] for _, figures in sweep["tt"]] == [9.9, 10.2, 10.4]
    assert [figures["hyst_mv"] for _, figures in sweep["ss_cold"]] == [10.5, 10.9, 11.0]


def test_expected_values_in_either_order():
    sweep = curves.sweep_figures(CASES / "hysteresis", "hysteresis", "temp", ["tt"], ["hyst_mv"])
    curves.expect_values(sweep, [-40, -10, 27])
    with pytest.raises(curves.CurveError):
        curves.expect_values(sweep, [-10, -40, 27])
    with pytest.raises(curves.CurveError):
        curves.expect_values(sweep, [-40, -10, 27, 55])


def test_settling_columns_and_error_sign():
    time, vth, trip = curves.read_settling(CASES / "settling_good.txt")
    assert time == [0.0, 1e-6, 2e-6]
    assert trip == [0.0, 1.8, 1.8]
    assert curves.error_lsb(vth) == pytest.approx([-2, -1, 0])
    assert curves.error_lsb(list(reversed(vth))) == pytest.approx([2, 1, 0])


# ------------------------------------------------------------------------------
# Missing and garbled inputs
# ------------------------------------------------------------------------------

def test_run_without_figures_fails():
    with pytest.raises(curves.CurveError, match="no od_mv"):
        curves.sweep_figures(CASES / "bad", "delay_od", "od", ["tt"], DELAY)


def test_garbled_figure_fails():
    with pytest.raises(curves.CurveError, match="not a number"):
        curves.sweep_figures(CASES / "garbled", "delay_od", "od", ["tt"], DELAY)


def test_figure_printed_twice_fails():
    with pytest.raises(curves.CurveError, match="twice"):
        curves.sweep_figures(CASES / "twice", "delay_od", "od", ["tt"], DELAY)


def test_missing_corner_fails():
    with pytest.raises(curves.CurveError, match="ff_hot"):
        curves.sweep_runs(CASES / "delay", "delay_od", "od", ["tt", "ff_hot"])


def test_missing_run_folder_fails():
    with pytest.raises(curves.CurveError):
        curves.sweep_runs(CASES / "absent", "delay_od", "od", ["tt"])


def test_missing_log_fails():
    with pytest.raises(curves.CurveError, match="no run log"):
        curves.read_figures(CASES / "absent" / "run.log", DELAY)


@pytest.mark.parametrize("name", ["settling_short.txt", "settling_garbled.txt", "settling_absent.txt"])
def test_bad_waveform_fails(name):
    with pytest.raises(curves.CurveError):
        curves.read_settling(CASES / name)
