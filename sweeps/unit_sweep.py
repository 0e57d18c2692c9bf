#!/usr/bin/env python3
# ==============================================================================
# unit_sweep.py  division error and linearity over ladder unit sizes
# ==============================================================================

import argparse
import re
import subprocess
import sys
from itertools import product
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip.law import BITS, thresholds
from laddertrip.linearity import SweepError, linearity

CONFIG  = "sweeps/unit.toml"
BENCH   = "unit"
FIGURES = [f"err{bit}_pct" for bit in range(BITS)] + ["errt_pct", "unit_err_pct", "pinch_max_v", "vg_v"]
IDEAL   = np.array([2.0 ** bit for bit in range(BITS)]) / 64
LINE    = re.compile(r"^unit (\S+)((?: \S+=\S+)*): (.*)$")
FIGURE  = re.compile(r"^(\w+) = (\S+)$")
SAMPLE  = re.compile(r"_wl_([0-9.]+)_sample_(\d+)$")

MINIMUM_SEGMENT = 0.5   # um, shortest segment swept

# Mid-code rail voltages of the core at each corner (ladder bench, code 32)
RAILS   = {"tt": 0.47, "ss_cold": 0.39, "ff_hot": 0.56}


def numbers(text):
    return [float(word) for word in text.split(",")]


def figures_of(text):
    """Figures of one sample's log, or None if any is missing or not a number."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    try:
        return {name: float(found[name]) for name in FIGURES}
    except (KeyError, ValueError):
        return None


def parse_stdout(text, corner):
    """Figures of signoff sim's summary lines at one corner, keyed by W/L."""
    rows = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) != corner:
            continue
        at = dict(word.split("=") for word in match.group(2).split())
        pairs = [pair.split("=", 1) for pair in match.group(3).replace(" ", "").split(",")]
        text = "\n".join(f"{pair[0]} = {pair[1]}" for pair in pairs if len(pair) == 2)
        rows[float(at["wl"])] = {0: figures_of(text)}
    return rows


def read_samples(folder, corner):
    """Figures of every seed's log under a signoff sim folder, keyed by W/L, then seed."""
    rows = {}
    for log in sorted(Path(folder, "spec", BENCH).glob(f"{corner}_*_sample_*/run.log")):
        match = SAMPLE.search(log.parent.name)
        if match:
            rows.setdefault(float(match.group(1)), {})[int(match.group(2))] = figures_of(log.read_text())
    return rows


def simulate(corner, length, ratios, stack, rail, out, jobs, samples):
    """Figures keyed by W/L, then by sample (0 without mismatch)."""
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", str(out),
               "--at", f"l={length}", "--at", f"wl={','.join(str(r) for r in ratios)}",
               "--at", f"stack={stack}", "--at", f"rail={rail}"]
    finished = subprocess.run(command, capture_output=True, text=True)
    rows = {ratio: {} for ratio in ratios}
    rows.update(parse_stdout(finished.stdout, corner) if samples == 0 else read_samples(out, corner))
    if finished.returncode != 0 and not any(rows.values()):
        sys.exit(f"unit_sweep: signoff sim failed at {corner}, L {length}, stack {stack}:\n{finished.stderr}")
    return rows


def worst(results):
    """Largest DNL and INL maxima and smallest minima over seeds' Linearity results."""
    if not results:
        raise SweepError("no seeds")
    return (max(r.dnl_max for r in results), min(r.dnl_min for r in results),
            max(r.inl_max for r in results), min(r.inl_min for r in results))


def evaluate(row):
    errors = np.array([row[f"err{bit}_pct"] for bit in range(BITS)])
    return errors, linearity(thresholds(IDEAL * (1 + errors / 100)))


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def nominal(arguments):
    print("| Corner | Segments | L (um) | W/L | Rail (V) | Unit test (%) | Bit 5 | Bit 4 | Bit 3 | Bit 2 "
          "| Bit 1 | Bit 0 | DNL max | DNL min | INL max | INL min | Pinch-off (V) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for corner in arguments.corners.split(","):
        rail = arguments.rail if arguments.rail else RAILS[corner]
        for stack, length in product(arguments.stacks, arguments.lengths):
            ratios = [ratio for ratio in arguments.ratios if ratio * length >= 0.42]
            if length / stack < MINIMUM_SEGMENT:
                continue
            rows = simulate(corner, length, ratios, stack, rail, Path(arguments.out) / corner, arguments.jobs, 0)
            for ratio in ratios:
                row = rows.get(ratio, {}).get(0)
                try:
                    if row is None:
                        raise SweepError("no figures")
                    errors, result = evaluate(row)
                except SweepError as error:
                    print(f"| {corner} | {stack} | {length:g} | {ratio:g} | {rail:g} | failed: {error} |" + " |" * 11)
                    failed += 1
                    continue
                bits = " | ".join(f"{error:+.2f}" for error in errors[::-1])
                print(f"| {corner} | {stack} | {length:g} | {ratio:g} | {rail:g} | {row['unit_err_pct']:+.2f} | {bits} "
                      f"| {result.dnl_max:+.3f} | {result.dnl_min:+.3f} | {result.inl_max:+.3f} "
                      f"| {result.inl_min:+.3f} | {row['pinch_max_v']:.3f} |", flush=True)
    return failed


def mismatch(arguments):
    print("| Corner | Segments | L (um) | W/L | Rail (V) | Seeds | Bit 5 sigma (%) | Bit 4 sigma (%) "
          "| DNL max, worst | DNL min, worst | INL max, worst | INL min, worst |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    failed = 0
    for corner in arguments.corners.split(","):
        rail = arguments.rail if arguments.rail else RAILS[corner]
        for stack, length in product(arguments.stacks, arguments.lengths):
            ratios = [ratio for ratio in arguments.ratios if ratio * length >= 0.42]
            if length / stack < MINIMUM_SEGMENT:
                continue
            rows = simulate(corner, length, ratios, stack, rail, Path(arguments.out) / f"{corner}_s{stack}_l{length:g}",
                            arguments.jobs, arguments.samples)
            for ratio in ratios:
                samples = rows.get(ratio, {})
                try:
                    if len(samples) != arguments.samples or any(row is None for row in samples.values()):
                        raise SweepError(f"{len(samples)} of {arguments.samples} seeds read")
                    results = [evaluate(row) for row in samples.values()]
                except SweepError as error:
                    print(f"| {corner} | {stack} | {length:g} | {ratio:g} | {rail:g} | failed: {error} |" + " |" * 6)
                    failed += 1
                    continue
                errors = np.array([errors for errors, _ in results])
                dnl_max, dnl_min, inl_max, inl_min = worst([result for _, result in results])
                print(f"| {corner} | {stack} | {length:g} | {ratio:g} | {rail:g} | {len(results)} "
                      f"| {errors[:, 5].std(ddof=1):.3f} | {errors[:, 4].std(ddof=1):.3f} "
                      f"| {dnl_max:+.3f} | {dnl_min:+.3f} | {inl_max:+.3f} | {inl_min:+.3f} |", flush=True)
    return failed


def main():
    parser = argparse.ArgumentParser(description="ladder unit sweep over L and W/L at nominal ratios")
    parser.add_argument("--corners", default="tt,ss_cold,ff_hot")
    parser.add_argument("--stacks", type=lambda text: [int(word) for word in text.split(",")], default=[1, 4, 8],
                        help="segments in series in a unit, 1 to 8")
    parser.add_argument("--lengths", type=numbers, default=[4, 8, 12, 16], help="unit length, all segments (um)")
    parser.add_argument("--ratios", type=numbers, default=[2, 4, 6, 8, 12, 16])
    parser.add_argument("--rail", type=float, default=0.0, help="one rail voltage at every corner (V)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch seeds, 0 for nominal")
    parser.add_argument("--out", default="build/sweeps/unit")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    arguments = parser.parse_args()

    failed = mismatch(arguments) if arguments.samples else nominal(arguments)
    if failed:
        sys.exit(f"unit_sweep: {failed} points failed")


if __name__ == "__main__":
    main()
