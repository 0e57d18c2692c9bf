#!/usr/bin/env python3
# ==============================================================================
# model.py  model fit and its agreement with the transistors
# ==============================================================================

import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from laddertrip import blocks
from laddertrip.linearity import CODES, SweepError, read_sweep, trip_point
from laddertrip.model import ModelError, worst_difference
from laddertrip.runfolder import fail
from laddertrip.spice import ROOT, Run, SpiceError, bench_include, top_level, without

SCRIPT = "model"


def check_deck(run):
    """The dnl bench's 64 ramps on the whole circuit, with this run's cells."""
    body = without(ROOT / "benches" / "dnl.sp", (".include", ".param vdd"), title=True)
    return "\n".join([run.preamble("model check: rising trip points of all 64 codes"),
                      blocks.kit_cells(), top_level(), bench_include("iref.sp"),
                      bench_include("pins.sp"), body]) + "\n"


def transistor_trips(run):
    folder = run.folder / "check"
    run.simulate("check", check_deck(run), cwd=folder)
    trips = []
    for code in range(CODES):
        sense, trip = read_sweep(folder / f"dnl_{code:02d}.txt")
        trips.append(trip_point(sense, trip, run.vdd / 2, "rising"))
    return np.array(trips)


def main():
    try:
        run = Run()
        model = blocks.fit(run)
        vth_noise, input_noise = blocks.noise(run, model.comparator)
        transistor = transistor_trips(run)
    except (SpiceError, ModelError, SweepError) as error:
        fail(SCRIPT, str(error))

    predicted = model.rising()
    try:
        worst, difference = worst_difference(predicted, transistor)
    except ModelError as error:
        fail(SCRIPT, str(error))
    weights = model.bit_weights_lsb()
    division = weights - 2.0 ** np.arange(len(weights))

    # figures
    print(f"trip_error_max_mv = {1e3 * abs(difference):.4f}")
    print(f"division_error_max_lsb = {np.max(np.abs(division)):.4f}")
    for bit, weight in enumerate(weights):
        print(f"weight_bit{bit}_lsb = {weight:.4f}")
    print(f"hysteresis_mid_mv = {1e3 * (model.static[0] - model.static[1]):.3f}")
    print(f"offset_mid_mv = {1e3 * (model.static[0] + model.static[1]) / 2:.3f}")
    print(f"delay_rise_10mv_ns = {1e9 * model.delay.at(0.010, 'rise'):.2f}")
    print(f"delay_fall_10mv_ns = {1e9 * model.delay.at(0.010, 'fall'):.2f}")
    print(f"vth_noise_uv = {1e6 * vth_noise:.2f}")
    print(f"input_noise_uv = {1e6 * input_noise:.2f}")

    print(f"worst difference {1e3 * difference:+.3f} mV at code {worst} "
          f"(model {1e3 * predicted[worst]:.3f} mV, transistors {1e3 * transistor[worst]:.3f} mV)",
          file=sys.stderr)

    # parameters and both sets of trip points, for the datasheet's plots
    record = {
        "corner": run.corner,
        "generator": {"base": model.generator.base, "weights": list(model.generator.weights),
                      "hold": model.generator.hold,
                      "conductance": list(model.generator.conductance.coefficients),
                      "conductance_low": list(model.generator.conductance_low.coefficients)},
        "resistor": list(model.resistor.coefficients),
        "comparator": {"rise": list(model.comparator.rise), "fall": list(model.comparator.fall)},
        "delay": {"rise": list(model.delay.rise), "fall": list(model.delay.fall)},
        "static": list(model.static),
        "noise": {"vth": vth_noise, "input": input_noise},
        "model_rising": list(predicted),
        "transistor_rising": list(transistor),
    }
    (run.folder / "model.json").write_text(json.dumps(record, indent=1))


if __name__ == "__main__":
    main()
