# ==============================================================================
# linearity.py  trip points, DNL and INL of the threshold
# ==============================================================================

from dataclasses import dataclass
from pathlib import Path

import numpy as np

LSB            = 0.5 / 64   # V, ideal threshold step
CODES          = 64
MINIMUM_POINTS = 4
RAIL_MARGIN    = 0.1        # fraction of VDD that TRIP must reach at each rail


class SweepError(ValueError):
    """A sweep or a set of trip points that cannot be measured."""


# ------------------------------------------------------------------------------
# Sweep files
# ------------------------------------------------------------------------------

def _is_number(word):
    try:
        float(word)
    except ValueError:
        return False
    return True


def _net(name):
    return name.lower().removeprefix("v(").removesuffix(")").split(".")[-1]


def read_sweep(path):
    """SENSE and TRIP from an ngspice wrdata file (wr_singlescale, wr_vecnames).

    The columns must be the scale, v(sense) and v(trip). Leading lines that
    start with '#' are comments.
    """
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: missing file")
    lines = enumerate(path.read_text().splitlines(), start=1)
    lines = [(number, line.split()) for number, line in lines if line.strip()]
    while lines and lines[0][1][0].startswith("#"):
        lines.pop(0)
    if not lines:
        raise SweepError(f"{path}: empty file")

    names = lines[0][1]
    if any(_is_number(word) for word in names):
        raise SweepError(f"{path}: no header line of vector names")
    if len(names) != 3 or _net(names[1]) != "sense" or _net(names[2]) != "trip":
        raise SweepError(f"{path}: columns {' '.join(names)}, expected scale, v(sense), v(trip)")

    rows = []
    for number, words in lines[1:]:
        if len(words) != 3 or not all(_is_number(word) for word in words):
            raise SweepError(f"{path}: cannot read line {number}: {' '.join(words)}")
        rows.append([float(word) for word in words])
    if not rows:
        raise SweepError(f"{path}: no data")

    data = np.array(rows)
    return data[:, 1], data[:, 2]


# ------------------------------------------------------------------------------
# Trip points
# ------------------------------------------------------------------------------

def trip_point(sense, trip, threshold, edge="rising", tolerance=0.0):
    """SENSE at which TRIP crosses threshold (VDD/2) on the given edge.

    The sweep rises to its peak and may then fall. A rising trip point is an
    upward crossing of TRIP while SENSE rises, a falling one a downward
    crossing while SENSE falls, interpolated linearly in SENSE. SENSE may step
    back by up to tolerance (V) within a leg.
    """
    if edge not in ("rising", "falling"):
        raise ValueError(f"edge must be rising or falling, not {edge!r}")
    sense = np.asarray(sense, dtype=float)
    trip = np.asarray(trip, dtype=float)

    # input checks
    if sense.ndim != 1 or trip.ndim != 1 or sense.size != trip.size:
        raise SweepError(f"SENSE has {sense.size} points and TRIP {trip.size}")
    if sense.size < MINIMUM_POINTS:
        raise SweepError(f"sweep has {sense.size} points, fewer than {MINIMUM_POINTS}")
    if not (np.all(np.isfinite(sense)) and np.all(np.isfinite(trip))):
        raise SweepError("sweep holds NaN or infinite values")
    if not (np.isfinite(threshold) and threshold > 0):
        raise SweepError(f"logic threshold {threshold} V is not a positive number")
    if np.ptp(sense) <= tolerance:
        raise SweepError("SENSE does not move")

    # garbled output
    vdd = 2 * threshold
    if trip.min() > RAIL_MARGIN * vdd or trip.max() < (1 - RAIL_MARGIN) * vdd:
        raise SweepError(f"TRIP spans {trip.min():.3f} to {trip.max():.3f} V, "
                         f"never near both rails of {vdd:.3f} V")

    # A flat top belongs to the rising leg, so that a rising edge delayed past
    # the end of the ramp is still counted as rising.
    peak = np.flatnonzero(sense >= sense.max() - tolerance)[-1]
    step = np.diff(sense)
    if np.any(step[:peak] < -tolerance):
        index = np.flatnonzero(step[:peak] < -tolerance)[0]
        raise SweepError(f"SENSE falls within the rising leg at {sense[index] * 1e3:.3f} mV")
    if np.any(step[peak:] > tolerance):
        index = peak + np.flatnonzero(step[peak:] > tolerance)[0]
        raise SweepError(f"SENSE rises within the falling leg at {sense[index] * 1e3:.3f} mV")

    # crossings
    below = trip < threshold
    upward = below[:-1] & ~below[1:]
    downward = ~below[:-1] & below[1:]
    legs = {"rising": (slice(0, peak), upward), "falling": (slice(peak, None), downward)}
    found = {}
    for name, (pairs, right) in legs.items():
        crossings = pairs.start + np.flatnonzero((upward | downward)[pairs])
        if crossings.size > 1:
            where = ", ".join(f"{sense[i] * 1e3:.3f}" for i in crossings)
            raise SweepError(f"TRIP chatters: {crossings.size} crossings on the {name} leg "
                             f"(SENSE {where} mV)")
        if crossings.size == 1 and not right[crossings[0]]:
            raise SweepError(f"swapped edge: TRIP moves against SENSE on the {name} leg "
                             f"at {sense[crossings[0]] * 1e3:.3f} mV")
        found[name] = crossings

    if found[edge].size == 0:
        raise SweepError(f"no {edge} crossing of TRIP through {threshold:.3f} V")

    # interpolation
    i = found[edge][0]
    fraction = (threshold - trip[i]) / (trip[i + 1] - trip[i])
    return float(sense[i] + fraction * (sense[i + 1] - sense[i]))


# ------------------------------------------------------------------------------
# DNL and INL
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Linearity:
    lsb_fit:        float        # V
    gain:           float        # fitted over ideal LSB
    gain_error_pct: float        # (gain - 1) x 100
    dnl:            np.ndarray   # LSB, codes 1 to 63
    inl:            np.ndarray   # LSB, codes 0 to 63
    dnl_max:        float
    dnl_max_code:   int
    dnl_min:        float
    dnl_min_code:   int
    inl_max:        float
    inl_max_code:   int
    inl_min:        float
    inl_min_code:   int
    step_min:       float        # LSB, monotonic when >= 0
    step_min_code:  int


def linearity(rising, lsb=LSB):
    """Endpoint-fit DNL and INL of the rising trip points of codes 0 to 63 (V)."""
    levels = np.asarray(rising, dtype=float)
    if levels.shape != (CODES,):
        raise SweepError(f"expected {CODES} trip points, got shape {levels.shape}")
    if not np.all(np.isfinite(levels)):
        raise SweepError("trip points hold NaN or infinite values")
    if levels[-1] <= levels[0]:
        raise SweepError(f"code 63 trips at {levels[-1] * 1e3:.3f} mV, "
                         f"not above code 0 at {levels[0] * 1e3:.3f} mV")

    codes = np.arange(CODES)
    lsb_fit = (levels[-1] - levels[0]) / (CODES - 1)
    steps = np.diff(levels) / lsb_fit
    dnl = steps - 1
    inl = (levels - (levels[0] + codes * lsb_fit)) / lsb_fit

    return Linearity(
        lsb_fit=float(lsb_fit), gain=float(lsb_fit / lsb),
        gain_error_pct=float((lsb_fit / lsb - 1) * 100), dnl=dnl, inl=inl,
        dnl_max=float(dnl.max()), dnl_max_code=int(dnl.argmax()) + 1,
        dnl_min=float(dnl.min()), dnl_min_code=int(dnl.argmin()) + 1,
        inl_max=float(inl.max()), inl_max_code=int(inl.argmax()),
        inl_min=float(inl.min()), inl_min_code=int(inl.argmin()),
        step_min=float(steps.min()), step_min_code=int(steps.argmin()) + 1)


# ------------------------------------------------------------------------------
# Distance from the ideal threshold
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class WorstError:
    error_max_lsb: float
    code:          int
    edge:          str


def worst_error(trips, lsb=LSB):
    """Worst |trip - code x LSB| in LSB over (code, rising, falling) triples."""
    worst = None
    for code, rising, falling in trips:
        if code != int(code) or not 0 <= code < CODES:
            raise SweepError(f"code {code} is not one of 0 to {CODES - 1}")
        for edge, level in (("rising", rising), ("falling", falling)):
            if not np.isfinite(level):
                raise SweepError(f"code {int(code)} {edge} trip point is {level}")
            error = abs(level - code * lsb) / lsb
            if worst is None or error > worst.error_max_lsb:
                worst = WorstError(float(error), int(code), edge)
    if worst is None:
        raise SweepError("no trip points")
    return worst
