# ==============================================================================
# test_model.py  model, yield count and block result parsing
# ==============================================================================

from pathlib import Path

import numpy as np
import pytest

from laddertrip import law
from laddertrip.linearity import CODES, LSB
from laddertrip.model import (Comparator, Conductance, Generator, Mismatch, Model, ModelError, Resistor,
                              draw_parts, fit_comparator, fit_conductance, fit_delay, fit_resistor,
                              worst_difference, yield_pct)
from laddertrip.spice import Run, SpiceError, need, results

CASES  = Path(__file__).parent / "cases"
ROOT   = Path(__file__).resolve().parents[1]
R_TH   = 62.5e3
I_LSB  = LSB / R_TH


def flat(volts):
    return Conductance((0.0, 0.0, 0.0, 1.0), 0.25)


def ideal_model(rise=0.0, fall=0.0, base=0.0):
    """Binary weights into a constant 62.5 kOhm, comparator offsets constant."""
    generator = Generator(base=base, weights=I_LSB * 2.0 ** np.arange(6), hold=0.25,
                          conductance=flat(0), conductance_low=flat(0))
    return Model(generator=generator, resistor=Resistor((0.0, 0.0, R_TH)),
                 comparator=Comparator(rise=(0.0, 0.0, rise), fall=(0.0, 0.0, fall)))


# ------------------------------------------------------------------------------
# Thresholds
# ------------------------------------------------------------------------------

def test_ideal_model_gives_code_times_lsb():
    assert np.allclose(ideal_model().vth(), np.arange(CODES) * LSB, atol=1e-12)


def test_known_offset_moves_every_threshold():
    # rising +6 mV, falling -2 mV: midpoint +2 mV, rising trip +6 mV
    model = ideal_model(rise=0.006, fall=-0.002)
    assert np.allclose(model.threshold() - np.arange(CODES) * LSB, 0.002, atol=1e-9)
    assert np.allclose(model.rising() - np.arange(CODES) * LSB, 0.006, atol=1e-9)


def test_known_gain_scales_every_threshold():
    # R_th 1 % above R_ref: code 63 at 492.1875 mV x 1.01 = 497.109 mV
    volts = ideal_model().vth(ratio=1.01)
    assert volts[63] == pytest.approx(0.4971094, abs=1e-6)
    assert np.allclose(volts, 1.01 * np.arange(CODES) * LSB, atol=1e-12)


def test_keep_alive_base_adds_once():
    # 0.2 LSB of base current lifts every code by 1.5625 mV
    volts = ideal_model(base=0.2 * I_LSB).vth()
    assert np.allclose(volts - np.arange(CODES) * LSB, 0.0015625, atol=1e-9)


def test_output_conductance_lowers_high_codes():
    # c(V) = 1 - 0.1 (V - 0.25): at code 32 (0.25 V nominal) no change
    slope = Conductance((0.0, 0.0, -0.1, 1.0), 0.25)
    model = ideal_model()
    model = Model(Generator(0.0, model.generator.weights, 0.25, slope, slope), model.resistor, model.comparator)
    volts = model.vth()
    assert volts[32] == pytest.approx(0.25, abs=1e-9)
    assert volts[63] < 63 * LSB and volts[8] > 8 * LSB


def test_bit_weights_of_ideal_model():
    assert np.allclose(ideal_model().bit_weights_lsb(), 2.0 ** np.arange(6), atol=1e-9)


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def test_resistor_fit_recovers_value():
    currents = np.linspace(1e-6, 8e-6, 8)
    resistor = fit_resistor(currents, currents * R_TH)
    assert resistor(0.3) == pytest.approx(R_TH, rel=1e-9)


def test_comparator_fit_rejects_swapped_edges():
    vth = [0.0, 0.1, 0.25, 0.4]
    with pytest.raises(ModelError):
        fit_comparator(vth, [-0.005] * 4, [0.005] * 4)


def test_comparator_fit_reads_offset_and_hysteresis():
    comparator = fit_comparator([0.0, 0.1, 0.25, 0.4], [0.007] * 4, [-0.003] * 4)
    assert comparator.offset(0.2) == pytest.approx(0.002)
    assert comparator.hysteresis(0.2) == pytest.approx(0.010)


def test_delay_fit_recovers_law():
    overdrives = np.array([0.002, 0.005, 0.01, 0.03])
    delay = fit_delay(overdrives, 50e-9 + 2e-10 / overdrives, 40e-9 + 4e-10 / overdrives)
    assert delay.at(0.010, "rise") == pytest.approx(70e-9)
    assert delay.at(0.010, "fall") == pytest.approx(80e-9)


def test_conductance_fit_rejects_nan():
    with pytest.raises(ModelError):
        fit_conductance([0.0, 0.1, 0.2, 0.3, 0.4], [1e-6, 1e-6, float("nan"), 1e-6, 1e-6], 0.25)


# ------------------------------------------------------------------------------
# Worst difference and yield
# ------------------------------------------------------------------------------

def test_worst_difference_in_both_orders():
    transistor = np.arange(CODES) * LSB
    model = transistor.copy()
    model[5] += 0.0003
    model[40] -= 0.0008
    assert worst_difference(model, transistor) == (40, pytest.approx(-0.0008))
    model[5], model[40] = transistor[5] - 0.0008, transistor[40] + 0.0003
    assert worst_difference(model, transistor) == (5, pytest.approx(-0.0008))


def test_worst_difference_rejects_short_input():
    with pytest.raises(ModelError):
        worst_difference(np.zeros(63), np.zeros(64))


def test_yield_count_of_known_set():
    ideal = np.arange(CODES) * LSB
    parts = np.tile(ideal, (4, 1))
    parts[1, 10] += 2.1 * LSB        # out by 0.1 LSB
    parts[2, 63] -= 1.9 * LSB        # inside
    parts[3, 0] -= 2.5 * LSB         # out, below the line
    assert yield_pct(parts) == pytest.approx(50.0)


def test_no_mismatch_reproduces_nominal_thresholds():
    devices = law.read_ladder(ROOT / "cells" / "lt_ladder.spice")
    model = ideal_model(rise=0.005, fall=-0.004)
    parts = draw_parts(model, Mismatch(0.0, 0.0, 0.0, 0.0), devices, 3, seed=1)
    assert np.allclose(parts, model.threshold()[None, :], atol=1e-12)


def test_offset_sigma_spreads_by_its_value():
    devices = law.read_ladder(ROOT / "cells" / "lt_ladder.spice")
    parts = draw_parts(ideal_model(), Mismatch(0.0, 0.0, 0.0, 0.002), devices, 400, seed=3)
    shift = parts[:, 20] - 20 * LSB
    assert np.std(shift) == pytest.approx(0.002, rel=0.15)
    assert np.allclose(parts - parts[:, :1], np.arange(CODES) * LSB, atol=1e-12)


def test_mismatch_rejects_negative_sigma():
    with pytest.raises(ModelError):
        Mismatch(-0.001, 0.0, 0.0, 0.0)


# ------------------------------------------------------------------------------
# Simulation output
# ------------------------------------------------------------------------------

def test_results_read_known_lines():
    found = results("noise\n@ code1 1.5E-07\n@ rise0 0.257 0.25\n")
    assert need(found, "code1") == pytest.approx(1.5e-7)
    assert need(found, "rise0", 2) == [0.257, 0.25]


def test_missing_result_fails():
    with pytest.raises(SpiceError):
        need(results("@ code1 1e-7\n"), "code2")


def test_garbled_result_fails():
    with pytest.raises(SpiceError):
        results("@ code1 1.5E-07x\n")


def test_failed_measure_fails():
    # a meas that found nothing leaves ngspice's 1e30-like placeholders
    with pytest.raises(SpiceError):
        need(results("@ rise0 1e+31 0.25\n"), "rise0", 2)


def test_run_without_signoff_folder_fails():
    with pytest.raises(SpiceError):
        Run({})


def test_generator_fit_recovers_weights_and_loss():
    from laddertrip.model import FIT_CODES, code_bits, fit_generator, transfer
    weights = 1.2e-7 * 2.0 ** np.arange(6) * (1 + 0.01 * np.array([3, -1, 2, 0, -2, 1]))
    base = 2.4e-8
    steered = base + code_bits(FIT_CODES) @ weights
    currents = transfer(steered, base + weights.sum(), (-0.006, 0.001))
    found, found_base, loss, residual = fit_generator(FIT_CODES, currents)
    assert np.allclose(found, weights, rtol=1e-6)
    assert found_base == pytest.approx(base, rel=1e-5)
    assert loss == pytest.approx((-0.006, 0.001), abs=1e-6)
    assert residual < 1e-9


def test_generator_fit_needs_every_single_bit():
    from laddertrip.model import fit_generator
    with pytest.raises(ModelError):
        fit_generator([0, 1, 2, 4, 8, 16, 63, 3, 7, 15, 31], [1e-7] * 11)
