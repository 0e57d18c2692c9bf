# ==============================================================================
# curves.py  run-folder readers for the datasheet curves
# ==============================================================================

import re
from pathlib import Path

LSB = 7.8125e-3

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")


class CurveError(Exception):
    pass


# ------------------------------------------------------------------------------
# Figures of one run
# ------------------------------------------------------------------------------

def read_figures(log, names):
    log = Path(log)
    if not log.is_file():
        raise CurveError(f"{log}: no run log")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise CurveError(f"{log}: {match.group(1)} is not a number: {match.group(2)}")
        if match.group(1) in figures:
            raise CurveError(f"{log}: {match.group(1)} printed twice")
        figures[match.group(1)] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise CurveError(f"{log}: no {', '.join(missing)}")
    return figures


# ------------------------------------------------------------------------------
# Runs of one bench over a swept parameter
# ------------------------------------------------------------------------------
# signoff sim names each run folder CORNER_PARAMETER_VALUE under spec/BENCH.

def sweep_runs(run_dir, bench, parameter, corners):
    folder = Path(run_dir) / "spec" / bench
    if not folder.is_dir():
        raise CurveError(f"{folder}: no runs of {bench}")
    pattern = re.compile(rf"^(.+)_{re.escape(parameter)}_(-?[0-9.eE+-]+)$")
    runs = {corner: [] for corner in corners}
    for path in folder.iterdir():
        match = pattern.match(path.name)
        if not match:
            raise CurveError(f"{path}: not a run of {parameter}")
        if match.group(1) in runs:
            runs[match.group(1)].append((float(match.group(2)), path))
    for corner, points in runs.items():
        if not points:
            raise CurveError(f"{folder}: no runs at {corner}")
        points.sort(key=lambda point: point[0])
    return runs


def sweep_figures(run_dir, bench, parameter, corners, names):
    return {corner: [(value, read_figures(path / "run.log", names))
                     for value, path in points]
            for corner, points in sweep_runs(run_dir, bench, parameter, corners).items()}


def expect_values(sweep, values):
    for corner, points in sweep.items():
        found = [value for value, _ in points]
        if len(found) != len(values) or any(abs(a - b) > 1e-9 for a, b in zip(found, values)):
            raise CurveError(f"{corner}: swept {found}, expected {list(values)}")


# ------------------------------------------------------------------------------
# Settling waveforms
# ------------------------------------------------------------------------------
# wrdata writes a time column before each vector: time, VTH, time, TRIP.

def read_settling(path):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path}: no waveform")
    time, vth, trip = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}:{number}: not a number")
        if len(values) != 4 or values[0] != values[2]:
            raise CurveError(f"{path}:{number}: expected time, VTH, time, TRIP")
        time.append(values[0])
        vth.append(values[1])
        trip.append(values[3])
    if len(time) < 2:
        raise CurveError(f"{path}: no samples")
    return time, vth, trip


def error_lsb(vth):
    final = vth[-1]
    return [(value - final) / LSB for value in vth]
