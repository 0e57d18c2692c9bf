# ==============================================================================
# model.py  behavioural model of the threshold and comparator
# ==============================================================================

from dataclasses import dataclass, replace
from functools import cached_property

import numpy as np

from laddertrip import law
from laddertrip.linearity import CODES, LSB

BITS       = 6
ITERATIONS = 40
LIMIT_LSB  = 2.0          # yield window about code x LSB


class ModelError(ValueError):
    """Block results that the model cannot be fitted to."""


def _finite(name, *arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise ModelError(f"{name}: values that are not finite")


def code_bits(codes=None):
    codes = np.arange(CODES) if codes is None else np.asarray(codes)
    return (codes[:, None] >> np.arange(BITS)) & 1


# ------------------------------------------------------------------------------
# Threshold generator
# ------------------------------------------------------------------------------
# The ladder divides its current per bit, so the current steered to I_o1 is
# S(code) = I_0 + sum(b_i w_i). The rail cascodes and the mirror pass it with a
# small loss that grows with S, so the output at VTH held is
# I = S (1 + a s + b s^2), s = S / S(63). The mirror's output conductance
# scales that by c(VTH), fitted at code 63 and code 8 and equal to 1 at the
# held VTH.

FIT_CODES  = [0, 1, 2, 4, 8, 16, 32, 3, 7, 15, 31, 63, 62, 60, 56, 48, 24, 12]
FIT_ROUNDS = 30


@dataclass(frozen=True)
class Conductance:
    coefficients: tuple     # polynomial of I(V)/I(hold) in (V - hold), highest power first
    hold:         float

    def __call__(self, volts):
        return np.polyval(self.coefficients, np.asarray(volts) - self.hold)


def fit_conductance(volts, currents, hold, degree=3):
    volts, currents = np.asarray(volts, dtype=float), np.asarray(currents, dtype=float)
    _finite("mirror sweep", volts, currents)
    if len(volts) != len(currents) or len(volts) <= degree:
        raise ModelError(f"mirror sweep: {len(volts)} voltages and {len(currents)} currents")
    if not np.all(currents > 0):
        raise ModelError("mirror sweep: the output current is not positive")
    at_hold = np.interp(hold, volts, currents)
    return Conductance(tuple(np.polyfit(volts - hold, currents / at_hold, degree)), hold)


def transfer(steered, full_scale, loss):
    share = np.asarray(steered) / full_scale
    return steered * (1 + loss[0] * share + loss[1] * share ** 2)


@dataclass(frozen=True)
class Generator:
    base:            float         # A, steered current at code 0 (keep-alive)
    weights:         np.ndarray    # A, steered current of each bit, bit 0 first
    hold:            float         # V, VTH held while the currents were taken
    conductance:     Conductance   # at code 63
    conductance_low: Conductance   # at code 8
    loss:            tuple = (0.0, 0.0)   # a and b of the transfer

    def __post_init__(self):
        _finite("generator", self.weights, [self.base], self.loss)
        if np.shape(self.weights) != (BITS,) or not np.all(np.asarray(self.weights) > 0):
            raise ModelError(f"generator: bit weights {self.weights} are not {BITS} positive currents")

    @property
    def full_scale(self):
        return self.base + float(np.sum(self.weights))

    def current(self, codes=None, weights=None, base=None):
        """Output current at VTH held."""
        weights = self.weights if weights is None else np.asarray(weights)
        base = self.base if base is None else base
        if weights.ndim == 1:
            steered = base + code_bits(codes) @ weights
        else:
            steered = np.asarray(base)[:, None] + weights @ code_bits(codes).T
        return transfer(steered, self.full_scale, self.loss)

    @cached_property
    def _scale_span(self):
        """Output currents of code 8 and code 63, where the two c(V) fits were taken."""
        return self.current([8])[0], self.current([63])[0]

    def scale(self, current, volts):
        """c(V), between the fits at code 8 and code 63 by current."""
        low, high = self._scale_span
        share = np.clip((np.asarray(current) - low) / (high - low), 0.0, 1.0)
        return share * self.conductance(volts) + (1 - share) * self.conductance_low(volts)


def fit_generator(codes, currents):
    """Base, bit weights and transfer loss from output currents at VTH held."""
    codes, currents = np.asarray(codes), np.asarray(currents, dtype=float)
    _finite("generator", currents)
    needed = {0, 63} | {1 << bit for bit in range(BITS)}
    if len(codes) != len(currents) or not needed <= set(codes.tolist()) or len(codes) < BITS + 4:
        raise ModelError(f"generator: codes {codes.tolist()} lack code 0, 63 or a single bit")
    if not np.all(currents > 0):
        raise ModelError("generator: an output current that is not positive")

    measured = dict(zip(codes.tolist(), currents))
    base = measured[0]
    start = [measured[1 << bit] - base for bit in range(BITS)] + [base, 0.0, 0.0]
    bits = code_bits(codes)
    scale = measured[63]

    def predict(parameters):
        weights, offset, loss = parameters[:BITS], parameters[BITS], parameters[BITS + 1:]
        steered = offset + bits @ weights
        return transfer(steered, offset + weights.sum(), loss)

    parameters = np.array(start, dtype=float)
    for _ in range(FIT_ROUNDS):
        residual = (predict(parameters) - currents) / scale
        jacobian = np.empty((len(codes), len(parameters)))
        for index in range(len(parameters)):
            step = 1e-6 * (abs(parameters[index]) if index <= BITS else 1.0) + 1e-15
            moved = parameters.copy()
            moved[index] += step
            jacobian[:, index] = ((predict(moved) - currents) / scale - residual) / step
        parameters = parameters - np.linalg.lstsq(jacobian, residual, rcond=None)[0]
    residual = np.max(np.abs(predict(parameters) - currents)) / scale
    return parameters[:BITS], parameters[BITS], tuple(parameters[BITS + 1:]), residual


# ------------------------------------------------------------------------------
# Threshold resistor, R(V) = V / I
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Resistor:
    coefficients: tuple     # polynomial of R in V, highest power first

    def __call__(self, volts):
        return np.polyval(self.coefficients, np.asarray(volts))


def fit_resistor(currents, volts, degree=2):
    currents, volts = np.asarray(currents, dtype=float), np.asarray(volts, dtype=float)
    _finite("resistor", currents, volts)
    if len(currents) != len(volts) or len(currents) <= degree or not np.all(currents > 0):
        raise ModelError("resistor: too few points or a current that is not positive")
    if not np.all(volts > 0):
        raise ModelError("resistor: a voltage that is not positive")
    return Resistor(tuple(np.polyfit(volts, volts / currents, degree)))


# ------------------------------------------------------------------------------
# Comparator: trip points less VTH, over VTH
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Comparator:
    rise: tuple     # polynomial of the rising trip point less VTH, in VTH
    fall: tuple     # the same for the falling trip point

    def rise_offset(self, vth):
        return np.polyval(self.rise, np.asarray(vth))

    def fall_offset(self, vth):
        return np.polyval(self.fall, np.asarray(vth))

    def offset(self, vth):
        """Midpoint of the two trip points less VTH."""
        return (self.rise_offset(vth) + self.fall_offset(vth)) / 2

    def hysteresis(self, vth):
        return self.rise_offset(vth) - self.fall_offset(vth)


def fit_comparator(vth, rise, fall, degree=2):
    vth, rise, fall = (np.asarray(values, dtype=float) for values in (vth, rise, fall))
    _finite("comparator", vth, rise, fall)
    if not len(vth) == len(rise) == len(fall) or len(vth) <= degree:
        raise ModelError("comparator: too few trip points")
    if not np.all(rise > fall):
        raise ModelError("comparator: a rising trip point at or below its falling one")
    return Comparator(tuple(np.polyfit(vth, rise, degree)), tuple(np.polyfit(vth, fall, degree)))


# ------------------------------------------------------------------------------
# Delay against overdrive, t = t0 + q / Vod
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Delay:
    rise: tuple     # (t0, q)
    fall: tuple

    def at(self, overdrive, edge):
        t0, q = self.rise if edge == "rise" else self.fall
        return t0 + q / np.asarray(overdrive)


def fit_delay(overdrives, rise, fall):
    overdrives = np.asarray(overdrives, dtype=float)
    _finite("delay", overdrives, rise, fall)
    if not np.all(overdrives > 0) or not np.all(np.asarray(rise) > 0) or not np.all(np.asarray(fall) > 0):
        raise ModelError("delay: an overdrive or a delay that is not positive")
    basis = np.column_stack([np.ones_like(overdrives), 1 / overdrives])
    fits = [tuple(np.linalg.lstsq(basis, np.asarray(times, dtype=float), rcond=None)[0]) for times in (rise, fall)]
    return Delay(*fits)


# ------------------------------------------------------------------------------
# Whole model
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Model:
    generator:  Generator
    resistor:   Resistor
    comparator: Comparator
    delay:      Delay = None
    static:     tuple = None   # rising and falling trip points less VTH at 0.25 V, slow ramp

    def vth(self, codes=None, weights=None, base=None, ratio=1.0):
        """VTH solving V = I(code) c(V) R(V) x ratio, where ratio is R_th / R_ref's error."""
        current = self.generator.current(codes, weights, base)
        volts = current * self.resistor(self.generator.hold) * ratio
        for _ in range(ITERATIONS):
            volts = current * self.generator.scale(current, volts) * self.resistor(volts) * ratio
        return volts

    def rising(self, codes=None):
        volts = self.vth(codes)
        return volts + self.comparator.rise_offset(volts)

    def threshold(self, codes=None):
        """Midpoint of the two trip points."""
        volts = self.vth(codes)
        return volts + self.comparator.offset(volts)

    def bit_weights_lsb(self):
        """Each bit's step of VTH in LSB of the model's own endpoint line."""
        volts = self.vth()
        lsb = (volts[-1] - volts[0]) / (CODES - 1)
        singles = self.vth(1 << np.arange(BITS))
        return (singles - volts[0]) / lsb


# ------------------------------------------------------------------------------
# Mismatch and yield
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Mismatch:
    unit:     float   # relative sigma of one ladder unit's current
    mirror:   float   # relative sigma of the mirror's ratio
    resistor: float   # relative sigma of one lt_rth
    offset:   float   # V, sigma of the comparator's midpoint

    def __post_init__(self):
        values = [self.unit, self.mirror, self.resistor, self.offset]
        if not all(np.isfinite(value) and value >= 0 for value in values):
            raise ModelError(f"mismatch sigmas {values} are not finite and non-negative")


def division(devices, errors):
    """Leg currents of the ladder with each device's W/L scaled by 1 + error."""
    scaled = {name: replace(device, conductance=device.conductance * (1 + errors[index]))
              for index, (name, device) in enumerate(sorted(devices.items()))}
    return law.leg_levels(scaled)[0]


def draw_parts(model, mismatch, devices, count, seed):
    """Thresholds (midpoints) of count parts, shape (count, 64)."""
    rng = np.random.default_rng(seed)
    names = sorted(devices)
    nominal = division(devices, np.zeros(len(names)))

    legs = np.array([division(devices, mismatch.unit * rng.standard_normal(len(names)))
                     for _ in range(count)])
    replica = 1 + mismatch.unit * rng.standard_normal(count)
    gain = (1 + mismatch.mirror * rng.standard_normal(count)) / replica
    ratio = (1 + mismatch.resistor * rng.standard_normal(count)) / (1 + mismatch.resistor * rng.standard_normal(count))
    offset = mismatch.offset * rng.standard_normal(count)

    weights = model.generator.weights[None, :] * legs / nominal[None, :] * gain[:, None]
    base = model.generator.base * gain
    volts = model.vth(weights=weights, base=base, ratio=ratio[:, None])
    return volts + model.comparator.offset(volts) + offset[:, None]


def worst_difference(model_volts, transistor_volts):
    """Code and signed value of the largest model less transistor difference."""
    model_volts = np.asarray(model_volts, dtype=float)
    transistor_volts = np.asarray(transistor_volts, dtype=float)
    if model_volts.shape != (CODES,) or transistor_volts.shape != (CODES,):
        raise ModelError(f"expected {CODES} trip points from each, got {model_volts.shape} and {transistor_volts.shape}")
    _finite("trip points", model_volts, transistor_volts)
    difference = model_volts - transistor_volts
    code = int(np.argmax(np.abs(difference)))
    return code, float(difference[code])


def ideal_errors_lsb(thresholds, lsb=LSB):
    thresholds = np.atleast_2d(np.asarray(thresholds, dtype=float))
    if thresholds.shape[-1] != CODES:
        raise ModelError(f"expected {CODES} thresholds a part, got {thresholds.shape[-1]}")
    _finite("thresholds", thresholds)
    return thresholds / lsb - np.arange(CODES)[None, :]


def yield_pct(thresholds, lsb=LSB, limit=LIMIT_LSB):
    """Percent of parts whose threshold lies within limit LSB of code x LSB at every code."""
    errors = ideal_errors_lsb(thresholds, lsb)
    return 100.0 * np.mean(np.all(np.abs(errors) <= limit, axis=1))
