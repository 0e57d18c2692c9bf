#!/usr/bin/env python3
# ==============================================================================
# plot_settling.py  threshold and TRIP after a code change
# ==============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

from curves import CurveError, error_lsb, expect_values, read_figures, read_settling, sweep_runs

CHANGES = [1, 63, 3132, 6300]
EDGE    = 10e-6
SPAN    = 3e-6


def main(run_dir, output):
    runs = sweep_runs(run_dir, "settling", "change", ["tt"])["tt"]
    expect_values({"tt": runs}, CHANGES)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 3.5), sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    for (change, path), color in zip(runs, ["C0", "C1", "C2", "C3"]):
        figures = read_figures(path / "run.log", ["settle_us", "decide_us"])
        time, vth, trip = read_settling(path / "settling.txt")
        after = [1e6 * (t - EDGE) for t in time]
        label = f"{int(change) // 100} to {int(change) % 100}, {figures['settle_us']:.2f} us"
        top.plot(after, error_lsb(vth), color=color, linewidth=1, label=label)
        top.axvline(figures["settle_us"], color=color, linewidth=0.6, linestyle=":")
        bottom.plot(after, trip, color=color, linewidth=1)

    top.axhspan(-0.25, 0.25, color="grey", alpha=0.25, linewidth=0)
    top.set_ylim(-3, 3)
    top.set_ylabel("VTH less final (LSB)")
    top.legend(fontsize=7, loc="lower right", title="code change, last band exit", title_fontsize=7)
    top.set_title("VTH after a normal-mode code change, tt, lt_core extracted", fontsize=9)
    bottom.set_ylabel("TRIP (V)")
    bottom.set_xlabel("time after the code edge (us)")
    bottom.set_xlim(-0.2, 1e6 * SPAN)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


if __name__ == "__main__":
    run_dir = sys.argv[1] if len(sys.argv) > 1 else ROOT / "build/curves/settling"
    try:
        main(run_dir, ROOT / "doc/settling.png")
    except CurveError as error:
        sys.exit(f"plot_settling: {error}")
