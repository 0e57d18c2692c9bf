# ==============================================================================
# test_linearity.py  tests of trip points, DNL, INL and post scripts
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from laddertrip.linearity import (LSB, SweepError, linearity, read_sweep, trip_point,
                                  worst_error)

CASES = Path(__file__).resolve().parent / "cases"
ROOT  = CASES.parents[1]
VDD   = 1.8
MV    = 1e-3


def sweep(name):
    return read_sweep(CASES / name)


def csv(name):
    return np.loadtxt(CASES / name, delimiter=",", comments="#")


def post(script, folder, through_environment=True):
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD))
    arguments = [sys.executable, str(ROOT / "benches" / script)]
    if through_environment:
        environment["SIGNOFF_DIR"] = str(CASES / folder)
    else:
        environment.pop("SIGNOFF_DIR", None)
        arguments.append(str(CASES / folder))
    return subprocess.run(arguments, cwd=ROOT, env=environment, capture_output=True, text=True)


def figures(output):
    pairs = [line.split(" = ") for line in output.splitlines()]
    return {name: float(value) for name, value in pairs}


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def test_up_down_sweep_gives_offset_and_hysteresis():
    sense, trip = sweep("sweep_up_down.txt")
    rising = trip_point(sense, trip, VDD / 2, "rising")
    falling = trip_point(sense, trip, VDD / 2, "falling")
    assert rising == pytest.approx(258 * MV, abs=0.1 * MV)
    assert falling == pytest.approx(248 * MV, abs=0.1 * MV)
    assert (rising + falling) / 2 - 250 * MV == pytest.approx(3 * MV, abs=0.1 * MV)
    assert rising - falling == pytest.approx(10 * MV, abs=0.1 * MV)


def test_upward_sweep_has_rising_edge_only():
    sense, trip = sweep("sweep_up.txt")
    assert trip_point(sense, trip, VDD / 2) == pytest.approx(13 * LSB + 1.2 * MV, abs=0.1 * MV)
    with pytest.raises(SweepError, match="no falling crossing"):
        trip_point(sense, trip, VDD / 2, "falling")


def test_edge_late_in_top_hold_counts_as_rising():
    sense, trip = sweep("sweep_late_edge.txt")
    assert trip_point(sense, trip, VDD / 2, "rising") == pytest.approx(256.3 * MV, abs=0.1 * MV)
    assert trip_point(sense, trip, VDD / 2, "falling") == pytest.approx(248 * MV, abs=0.1 * MV)


def test_missing_falling_edge_fails():
    sense, trip = sweep("sweep_stuck_high.txt")
    assert trip_point(sense, trip, VDD / 2) == pytest.approx(258 * MV, abs=0.1 * MV)
    with pytest.raises(SweepError, match="no falling crossing"):
        trip_point(sense, trip, VDD / 2, "falling")


@pytest.mark.parametrize("edge", ["rising", "falling"])
@pytest.mark.parametrize("name, message", [
    ("sweep_swapped.txt", "swapped edge"),
    ("sweep_chatter.txt", "chatters"),
    ("sweep_garbled.txt", "never near both rails"),
    ("sweep_nan.txt", "NaN"),
    ("sweep_backstep.txt", "SENSE falls within the rising leg"),
])
def test_bad_sweep_fails(name, message, edge):
    sense, trip = sweep(name)
    with pytest.raises(SweepError, match=message):
        trip_point(sense, trip, VDD / 2, edge)


def test_rising_sense_on_falling_leg_fails():
    sense, trip = sweep("sweep_up_down.txt")
    sense = sense.copy()
    sense[-10] += 5 * MV
    with pytest.raises(SweepError, match="SENSE rises within the falling leg"):
        trip_point(sense, trip, VDD / 2, "falling")


def test_kickback_within_tolerance():
    sense, trip = sweep("sweep_kickback.txt")
    with pytest.raises(SweepError, match="SENSE falls"):
        trip_point(sense, trip, VDD / 2)
    assert trip_point(sense, trip, VDD / 2, "rising", 0.2 * MV) == pytest.approx(258 * MV, abs=0.1 * MV)
    assert trip_point(sense, trip, VDD / 2, "falling", 0.2 * MV) == pytest.approx(248 * MV, abs=0.1 * MV)


def test_sweep_shape_checks():
    sense, trip = sweep("sweep_up.txt")
    with pytest.raises(SweepError, match="points"):
        trip_point(sense, trip[:-1], VDD / 2)
    with pytest.raises(SweepError, match="fewer than"):
        trip_point(sense[:3], trip[:3], VDD / 2)
    with pytest.raises(SweepError, match="NaN"):
        trip_point(np.where(sense > 0.1, np.inf, sense), trip, VDD / 2)


def test_missing_or_headless_file_fails(tmp_path):
    with pytest.raises(SweepError, match="missing file"):
        sweep("sweep_absent.txt")
    with pytest.raises(SweepError, match="no header"):
        read_sweep(CASES / "trip_no_header" / "trip_32.txt")
    text = (CASES / "sweep_up.txt").read_text().splitlines()
    swapped = tmp_path / "swapped_columns.txt"
    swapped.write_text("\n".join([text[0], " v-sweep v(trip) v(sense)"] + text[2:]))
    with pytest.raises(SweepError, match="columns"):
        read_sweep(swapped)
    short = tmp_path / "short_line.txt"
    short.write_text("\n".join(text[:10] + [" 1.0e-01  1.0e-01"] + text[10:]))
    with pytest.raises(SweepError, match="cannot read line 11"):
        read_sweep(short)


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

def test_planted_dnl_largest_first():
    result = linearity(csv("ladder_steps.csv")[:, 1])
    assert result.lsb_fit == pytest.approx(7.9 * MV, rel=1e-6)
    assert result.gain == pytest.approx(7.9 / 7.8125, rel=1e-6)
    assert (result.dnl_max, result.dnl_max_code) == (pytest.approx(0.30, abs=0.01), 1)
    assert (result.dnl_min, result.dnl_min_code) == (pytest.approx(-0.35, abs=0.01), 50)
    assert (result.step_min, result.step_min_code) == (pytest.approx(0.65, abs=0.01), 50)
    assert (result.inl_max, result.inl_max_code) == (pytest.approx(0.35, abs=0.01), 40)
    assert result.inl[24] == pytest.approx(0.30, abs=0.01)
    assert result.inl[25] == pytest.approx(0.15, abs=0.01)
    assert result.dnl[24] == pytest.approx(-0.15, abs=0.01)


def test_planted_dnl_largest_last():
    result = linearity(csv("ladder_steps_reversed.csv")[:, 1])
    assert (result.dnl_max, result.dnl_max_code) == (pytest.approx(0.30, abs=0.01), 63)
    assert (result.dnl_min, result.dnl_min_code) == (pytest.approx(-0.35, abs=0.01), 14)
    assert (result.step_min, result.step_min_code) == (pytest.approx(0.65, abs=0.01), 14)
    assert (result.inl_min, result.inl_min_code) == (pytest.approx(-0.35, abs=0.01), 14)
    assert result.inl_max == pytest.approx(0.0, abs=1e-9)


def test_bowed_line_has_positive_inl():
    result = linearity(csv("ladder_bow.csv")[:, 1])
    assert result.lsb_fit == pytest.approx(7.7 * MV, rel=1e-6)
    assert result.inl_max == pytest.approx(0.60, abs=0.01)
    assert result.inl_max_code in (31, 32)
    assert result.inl_min == pytest.approx(0.0, abs=1e-9)
    assert result.inl[16] > 0.4
    assert result.dnl_max_code == 1 and result.dnl_min_code == 63


@pytest.mark.parametrize("name, lsb_mv, percent", [
    ("ladder_steps.csv", 7.9, 1.12),
    ("ladder_bow.csv", 7.7, -1.44),
])
def test_gain_error(name, lsb_mv, percent):
    result = linearity(csv(name)[:, 1])
    assert result.gain_error_pct == pytest.approx(percent, abs=0.001)
    assert result.gain_error_pct == pytest.approx((lsb_mv / 7.8125 - 1) * 100, rel=1e-6)


def test_bad_trip_points_fail():
    levels = csv("ladder_steps.csv")[:, 1]
    with pytest.raises(SweepError, match="expected 64"):
        linearity(levels[:-1])
    broken = levels.copy()
    broken[20] = np.nan
    with pytest.raises(SweepError, match="NaN"):
        linearity(broken)
    with pytest.raises(SweepError, match="not above code 0"):
        linearity(levels[::-1])


# ------------------------------------------------------------------------------
# Distance from the ideal threshold
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, code, edge", [
    ("errors_first.csv", 13, "rising"),
    ("errors_last.csv", 51, "falling"),
])
def test_worst_error(name, code, edge):
    worst = worst_error(csv(name))
    assert worst.error_max_lsb == pytest.approx(1.5, abs=0.001)
    assert (worst.code, worst.edge) == (code, edge)


def test_worst_error_rejects_bad_input():
    with pytest.raises(SweepError, match="no trip points"):
        worst_error([])
    with pytest.raises(SweepError, match="code 64"):
        worst_error([(64, 0.5, 0.49)])
    with pytest.raises(SweepError, match="falling"):
        worst_error([(13, 0.1, np.nan)])


# ------------------------------------------------------------------------------
# Bench post scripts
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("through_environment", [True, False])
def test_dnl_post_good(through_environment):
    run = post("dnl_post.py", "dnl_good", through_environment)
    assert run.returncode == 0, run.stderr
    assert list(figures(run.stdout)) == ["dnl_max_lsb", "dnl_min_lsb", "inl_max_lsb",
                                         "inl_min_lsb", "step_min_lsb", "gain_error_pct"]
    assert figures(run.stdout) == {
        "dnl_max_lsb": pytest.approx(0.25, abs=0.01),
        "dnl_min_lsb": pytest.approx(-0.40, abs=0.01),
        "inl_max_lsb": pytest.approx(0.25, abs=0.01),
        "inl_min_lsb": pytest.approx(-0.15, abs=0.01),
        "step_min_lsb": pytest.approx(0.60, abs=0.01),
        "gain_error_pct": pytest.approx(0.0, abs=0.005),
    }


def test_dnl_post_low_gain():
    run = post("dnl_post.py", "dnl_low_gain")
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["gain_error_pct"] == pytest.approx(-1.2, abs=0.005)
    assert figures(run.stdout)["dnl_max_lsb"] == pytest.approx(0.10, abs=0.01)


def test_dnl_post_garbled_code_fails(tmp_path):
    folder = tmp_path / "dnl_garbled"
    shutil.copytree(CASES / "dnl_good", folder)
    lines = (folder / "dnl_40.txt").read_text().splitlines()
    lines[5] = " 3.1e-01  3.1e-01  high"
    (folder / "dnl_40.txt").write_text("\n".join(lines) + "\n")
    environment = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=str(folder))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "dnl_post.py")], cwd=ROOT,
                         env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert run.stdout == ""
    assert "code 40" in run.stderr and "cannot read line" in run.stderr


def test_dnl_post_missing_code_fails():
    run = post("dnl_post.py", "dnl_missing")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "missing dnl_63.txt" in run.stderr


@pytest.mark.parametrize("through_environment", [True, False])
def test_trip_post_good(through_environment):
    run = post("trip_post.py", "trip_good", through_environment)
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout) == {"error_max_lsb": pytest.approx(10 / 7.8125, abs=0.001)}
    assert "code 51, falling" in run.stderr


def test_trip_post_missing_header_fails():
    run = post("trip_post.py", "trip_no_header")
    assert run.returncode != 0
    assert run.stdout == ""
    assert "trip_32.txt: no header" in run.stderr


def test_trip_post_missing_files_fail():
    run = post("trip_post.py", "dnl_good")
    assert run.returncode != 0
    assert "missing trip_13.txt, trip_32.txt, trip_51.txt" in run.stderr
