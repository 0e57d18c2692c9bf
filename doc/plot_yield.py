#!/usr/bin/env python3
# ==============================================================================
# plot_yield.py  threshold error of the model parts
# ==============================================================================

import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# yield bench record at ss_cold
RECORD = ROOT / "build/signoff/laddertrip/spec/yield/ss_cold/yield.json"


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else RECORD
    if not path.is_file():
        sys.exit(f"plot_yield: error: {path}: missing")
    record = json.loads(path.read_text())
    worst = np.array(record["worst_error_lsb"])

    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.hist(worst, bins=60, color="tab:blue")
    axes.axvline(2.0, color="tab:red", linestyle="--", label="limit, 2 LSB")
    axes.set_xlabel("largest |threshold - code x 7.8125 mV| of a part (LSB)")
    axes.set_ylabel("parts")
    axes.set_title(f"{record['parts']} model parts at {record['corner']}: "
                   f"{record['yield_pct']:.2f} % within 2 LSB", fontsize=10)
    axes.legend()
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "yield.png")


if __name__ == "__main__":
    main()
