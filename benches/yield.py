#!/usr/bin/env python3
# ==============================================================================
# yield.py  model yield of 10,000 parts
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip import blocks, law
from laddertrip.linearity import SweepError, linearity
from laddertrip.model import Mismatch, ModelError, draw_parts, ideal_errors_lsb, yield_pct
from laddertrip.runfolder import fail
from laddertrip.spice import ROOT, Run, SpiceError

SCRIPT     = "yield"
PARTS      = 10000
PART_SEED  = 20261224
BLOCK_SEED = 7


def main():
    try:
        run = Run()
        model = blocks.fit(run, with_delay=False)
        mismatch = Mismatch(unit=blocks.unit_sigma(run, BLOCK_SEED),
                            mirror=blocks.mirror_sigma(run, BLOCK_SEED + 1, model.generator.full_scale),
                            resistor=blocks.resistor_sigma(run, BLOCK_SEED + 2),
                            offset=blocks.offset_sigma(run, BLOCK_SEED + 3))
        devices = law.read_ladder(ROOT / "cells" / "lt_ladder.spice")
        thresholds = draw_parts(model, mismatch, devices, PARTS, PART_SEED)
        errors = ideal_errors_lsb(thresholds)
        percent = yield_pct(thresholds)
    except (SpiceError, ModelError, law.LawError) as error:
        fail(SCRIPT, str(error))

    worst = np.max(np.abs(errors), axis=1)
    print(f"yield_pct = {percent:.3f}")
    print(f"unit_sigma_pct = {100 * mismatch.unit:.4f}")
    print(f"mirror_sigma_pct = {100 * mismatch.mirror:.4f}")
    print(f"resistor_sigma_pct = {100 * mismatch.resistor:.4f}")
    print(f"offset_sigma_mv = {1e3 * mismatch.offset:.3f}")
    print(f"{PARTS} parts: worst threshold error median {np.median(worst):.3f} LSB, "
          f"99.7th percentile {np.percentile(worst, 99.7):.3f} LSB, largest {worst.max():.3f} LSB",
          file=sys.stderr)

    record = {"corner": run.corner, "parts": PARTS, "yield_pct": percent,
              "mismatch": mismatch.__dict__, "worst_error_lsb": [round(value, 4) for value in worst]}

    # full linearity of every part
    try:
        results = [linearity(part) for part in thresholds]
    except SweepError as error:
        fail(SCRIPT, f"linearity of a model part: {error}")
    for name in ("dnl_max", "dnl_min", "inl_max", "inl_min"):
        values = np.array([getattr(result, name) for result in results])
        record[name] = [float(values.min()), float(np.median(values)), float(values.max())]
        print(f"{name} over parts: least {values.min():.3f}, median {np.median(values):.3f}, "
              f"largest {values.max():.3f} LSB", file=sys.stderr)
    inside = np.mean([abs(result.dnl_max) <= 0.5 and abs(result.dnl_min) <= 0.5 and result.step_min >= 0
                      and abs(result.inl_max) <= 1 and abs(result.inl_min) <= 1 for result in results])
    record["linear_pct"] = 100.0 * float(inside)
    print(f"parts within the DNL, monotonicity and INL limits: {100 * inside:.2f} %", file=sys.stderr)
    (run.folder / "yield.json").write_text(json.dumps(record))


if __name__ == "__main__":
    main()
