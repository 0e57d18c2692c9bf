#!/usr/bin/env python3
# ==============================================================================
# trip_post.py  worst trip-point error of the whole-circuit trip bench
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip.linearity import SweepError, read_sweep, trip_point, worst_error
from laddertrip.runfolder import fail, sweep_files

CODES = (13, 32, 51)

# Kickback from the comparator can pull SENSE back through its source
# resistance when TRIP switches, so small reversals within a leg are allowed.
KICKBACK = 0.2e-3   # V


def main():
    paths, vdd = sweep_files("trip_post", "worst trip-point error from trip_NN.txt",
                             {code: f"trip_{code}.txt" for code in CODES})

    # trip points of both edges
    trips = []
    for code, path in paths.items():
        try:
            sense, trip = read_sweep(path)
            edges = [trip_point(sense, trip, vdd / 2, edge, KICKBACK)
                     for edge in ("rising", "falling")]
        except SweepError as error:
            fail("trip_post", f"code {code}: {error}")
        trips.append((code, *edges))
        print(f"code {code}: rising {edges[0] * 1e3:.3f} mV, falling {edges[1] * 1e3:.3f} mV",
              file=sys.stderr)

    worst = worst_error(trips)
    print(f"error_max_lsb = {worst.error_max_lsb:.4f}")
    print(f"worst at code {worst.code}, {worst.edge} edge", file=sys.stderr)


if __name__ == "__main__":
    main()
