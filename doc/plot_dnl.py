#!/usr/bin/env python3
# ==============================================================================
# plot_dnl.py  DNL and INL plot of the dnl bench
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from laddertrip.linearity import CODES, linearity, read_sweep, trip_point

# corners and sweeps of the last signoff run
CORNERS = {"tt": 1.8, "ss_cold": 1.62, "ff_hot": 1.98}
RUN     = ROOT / "build/signoff/laddertrip/spec/dnl"


def corner_linearity(corner, vdd):
    rising = []
    for code in range(CODES):
        sense, trip = read_sweep(RUN / corner / f"dnl_{code:02d}.txt")
        rising.append(trip_point(sense, trip, vdd / 2, "rising"))
    return linearity(rising)


def main():
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner, vdd in CORNERS.items():
        result = corner_linearity(corner, vdd)
        top.plot(range(1, CODES), result.dnl, marker=".", linewidth=0.8, label=corner)
        bottom.plot(range(CODES), result.inl, marker=".", linewidth=0.8, label=corner)

    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    for axis in (top, bottom):
        axis.axhline(0, color="grey", linewidth=0.5)
        axis.grid(alpha=0.3)
    top.legend(fontsize=8, ncol=3)
    top.set_title("Rising trip points, lt_core extracted, signoff run dnl bench", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/dnl.png", dpi=90)


if __name__ == "__main__":
    main()
