#!/usr/bin/env python3
# ==============================================================================
# plot_delay.py  comparator delay against overdrive
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from curves import CurveError, expect_values, sweep_figures

CORNERS    = {"tt": "tt, 1.8 V, 27 C", "ss_cold": "ss, 1.62 V, -40 C", "ff_hot": "ff, 1.98 V, 85 C"}
OVERDRIVES = [0.002, 0.005, 0.01, 0.02, 0.05]


def main(run_dir, output):
    sweep = sweep_figures(run_dir, "delay_od", "od", CORNERS, ["od_mv", "rise_ns", "fall_ns"])
    expect_values(sweep, OVERDRIVES)

    figure, axis = plt.subplots(figsize=(6, 3.5))
    for (corner, label), color in zip(CORNERS.items(), ["C0", "C1", "C2"]):
        overdrive = [figures["od_mv"] for _, figures in sweep[corner]]
        axis.plot(overdrive, [figures["rise_ns"] for _, figures in sweep[corner]],
                  marker="o", color=color, linewidth=1, label=f"{label}, rising")
        axis.plot(overdrive, [figures["fall_ns"] for _, figures in sweep[corner]],
                  marker="s", color=color, linewidth=1, linestyle="--", label=f"{label}, falling")

    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xticks([2, 5, 10, 20, 50], ["2", "5", "10", "20", "50"])
    axis.set_yticks([40, 60, 100, 200, 300], ["40", "60", "100", "200", "300"])
    axis.minorticks_off()
    axis.set_xlabel("overdrive past the trip point (mV)")
    axis.set_ylabel("delay, 50 % to 50 % (ns)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=1)
    axis.set_title("lt_comp step from 100 mV beyond, VTH 0.25 V, hysteresis on", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    run_dir = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/curves/delay"
    try:
        main(run_dir, ROOT / "doc/delay.png")
    except CurveError as error:
        sys.exit(f"plot_delay: {error}")
