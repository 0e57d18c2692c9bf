#!/usr/bin/env python3
# ==============================================================================
# trip_post.py  worst trip-point error of the whole-circuit trip bench
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip.linearity import SweepError, read_sweep, trip_point, worst_error

CODES = (13, 32, 51)

# Kickback from the comparator can pull SENSE back through its source
# resistance when TRIP switches, so small reversals within a leg are allowed.
KICKBACK = 0.2e-3   # V


def fail(message):
    print(f"trip_post: error: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    parser = argparse.ArgumentParser(description="worst trip-point error from trip_NN.txt")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in V, default $SIGNOFF_VDD")
    arguments = parser.parse_args()
    if arguments.folder is None:
        fail("no run folder: give DIR or set SIGNOFF_DIR")
    if arguments.vdd is None or not arguments.vdd > 0:
        fail("no supply: give --vdd or set SIGNOFF_VDD")

    # sweep files
    folder = Path(arguments.folder)
    if not folder.is_dir():
        fail(f"{folder}: no such folder")
    paths = {code: folder / f"trip_{code}.txt" for code in CODES}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        fail(f"{folder}: missing {', '.join(missing)}")

    # trip points of both edges
    trips = []
    for code, path in paths.items():
        try:
            sense, trip = read_sweep(path)
            edges = [trip_point(sense, trip, arguments.vdd / 2, edge, KICKBACK)
                     for edge in ("rising", "falling")]
        except SweepError as error:
            fail(f"code {code}: {error}")
        trips.append((code, *edges))
        print(f"code {code}: rising {edges[0] * 1e3:.3f} mV, falling {edges[1] * 1e3:.3f} mV",
              file=sys.stderr)

    worst = worst_error(trips)
    print(f"error_max_lsb = {worst.error_max_lsb:.4f}")
    print(f"worst at code {worst.code}, {worst.edge} edge", file=sys.stderr)


if __name__ == "__main__":
    main()
