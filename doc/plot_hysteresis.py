#!/usr/bin/env python3
# ==============================================================================
# plot_hysteresis.py  comparator hysteresis over temperature
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from curves import CurveError, expect_values, sweep_figures

CORNERS      = {"tt": "tt, 1.8 V", "ss_cold": "ss, 1.62 V, R and C high", "ff_hot": "ff, 1.98 V, R and C low"}
TEMPERATURES = [-40, -10, 27, 55, 85]


def main(run_dir, output):
    sweep = sweep_figures(run_dir, "hysteresis", "temp", CORNERS, ["hyst_mv"])
    expect_values(sweep, TEMPERATURES)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    for corner, label in CORNERS.items():
        axis.plot([temp for temp, _ in sweep[corner]],
                  [figures["hyst_mv"] for _, figures in sweep[corner]],
                  marker="o", linewidth=1, label=label)

    axis.set_xticks(TEMPERATURES)
    axis.set_ylim(0, 15)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("rising less falling trip point (mV)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title("lt_comp hysteresis, HYST_DIS low, VTH 0.25 V, 0.4 mV/us ramp", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    run_dir = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/curves/hysteresis"
    try:
        main(run_dir, ROOT / "doc/hysteresis.png")
    except CurveError as error:
        sys.exit(f"plot_hysteresis: {error}")
