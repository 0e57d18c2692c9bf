#!/usr/bin/env python3
# ==============================================================================
# dnl_post.py  DNL, INL and least step of the threshold
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip.linearity import CODES, SweepError, linearity, read_sweep, trip_point
from laddertrip.runfolder import fail, sweep_files


def main():
    paths, vdd = sweep_files("dnl_post", "DNL and INL from dnl_00.txt to dnl_63.txt",
                             {code: f"dnl_{code:02d}.txt" for code in range(CODES)})

    # rising trip points
    rising = []
    for code, path in paths.items():
        try:
            sense, trip = read_sweep(path)
            rising.append(trip_point(sense, trip, vdd / 2, "rising"))
        except SweepError as error:
            fail("dnl_post", f"code {code}: {error}")

    try:
        result = linearity(rising)
    except SweepError as error:
        fail("dnl_post", str(error))

    # figures
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"inl_min_lsb = {result.inl_min:.4f}")
    print(f"step_min_lsb = {result.step_min:.4f}")
    print(f"gain_error_pct = {result.gain_error_pct:.4f}")

    print(f"code 0 trips at {rising[0] * 1e3:.3f} mV and code 63 at {rising[-1] * 1e3:.3f} mV, "
          f"fitted LSB {result.lsb_fit * 1e3:.4f} mV (gain {result.gain:.4f})", file=sys.stderr)
    print(f"DNL max at code {result.dnl_max_code}, min at code {result.dnl_min_code}; "
          f"INL max at code {result.inl_max_code}, min at code {result.inl_min_code}; "
          f"least step at code {result.step_min_code}", file=sys.stderr)


if __name__ == "__main__":
    main()
