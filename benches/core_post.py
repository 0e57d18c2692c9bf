#!/usr/bin/env python3
# ==============================================================================
# core_post.py  DNL of the core's output current
# ==============================================================================

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip.linearity import CODES, SweepError, linearity
from laddertrip.runfolder import fail

R_TH = 62.5e3   # Ohm, turns the current into the threshold it sets

LINE = re.compile(r"^code (\S+) current (\S+) A$")


def read_currents(path):
    """Output current of codes 0 to 63 from the core bench's log lines."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing file")
    currents = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.startswith("code "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise SweepError(f"{path}: cannot read line {number}: {line}")
        try:
            code, current = int(match[1]), float(match[2])
        except ValueError:
            raise SweepError(f"{path}: cannot read line {number}: {line}") from None
        if not 0 <= code < CODES or code in currents:
            raise SweepError(f"{path}: line {number} repeats or leaves the codes: {line}")
        currents[code] = current
    if sorted(currents) != list(range(CODES)):
        raise SweepError(f"{path}: {len(currents)} of {CODES} codes")
    return [currents[code] for code in range(CODES)]


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("core_post", "no run folder: give DIR or set SIGNOFF_DIR")
    try:
        currents = read_currents(Path(folder) / "run.log")
        result = linearity([current * R_TH for current in currents])
    except SweepError as error:
        fail("core_post", str(error))
    print(f"dnl_max_lsb = {result.dnl_max:.4f}")
    print(f"dnl_min_lsb = {result.dnl_min:.4f}")
    print(f"inl_max_lsb = {result.inl_max:.4f}")
    print(f"inl_min_lsb = {result.inl_min:.4f}")
    print(f"code 63 draws {currents[-1] * 1e6:.4f} uA; DNL max at code {result.dnl_max_code}, "
          f"min at code {result.dnl_min_code}", file=sys.stderr)


if __name__ == "__main__":
    main()
