# ==============================================================================
# blocks.py  block simulations that the model is fitted to
# ==============================================================================

import os
import re
from pathlib import Path

import numpy as np

from laddertrip.model import (BITS, FIT_CODES, Generator, Model, fit_comparator, fit_conductance,
                              fit_delay, fit_generator, fit_resistor)
from laddertrip.spice import ROOT, SpiceError, bench_include, need

CELLS       = ["sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1"]
HOLD_V      = 0.25                                 # VTH held while the bit currents are taken
SWEEP_V     = [0.0, 0.1, 0.2, 0.25, 0.3, 0.4, 0.5, 0.6]
COMP_VTH    = [0.0, 0.0625, 0.125, 0.25, 0.375, 0.5]
RAMP_RATE   = 10e3                                 # V/s, the whole-circuit check's own ramp
RAMP_SPAN   = 0.040
OVERDRIVES  = [0.002, 0.005, 0.010, 0.030]


def kit_cells():
    """The kit's buffer and inverter that the bench pins and the reference's good flag use, from the PDK."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    if not library.is_file():
        raise SpiceError(f"{library}: missing")
    text = library.read_text()
    blocks = []
    for name in CELLS:
        match = re.search(rf"(?ms)^\.subckt {name} .*?^\.ends", text)
        if not match:
            raise SpiceError(f"{library}: no {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks)


def code_sources(code, vdd):
    return "\n".join(f"vd{bit} d{bit} 0 dc {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


def alter_code(code, vdd):
    return "\n".join(f"alter vd{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(BITS))


# ------------------------------------------------------------------------------
# Threshold generator: bias, drawn core, VTH held
# ------------------------------------------------------------------------------

def generator(run):
    """Output current of code 0 and of each single bit at VTH held, and its sweep."""
    codes = FIT_CODES
    steps = []
    for code in codes:
        steps.append(f"{alter_code(code, run.vdd)}\nop\necho \"@ code{code} $&i(vhold)\"")
    steps.append("echo \"@ vg $&v(iref)\"")
    for code in (8, 63):
        steps.append(alter_code(code, run.vdd))
        for volts in SWEEP_V:
            steps.append(f"alter vhold dc = {volts}\nop\necho \"@ sweep{code}_{volts:g} $&i(vhold)\"")
    deck = f"""{run.preamble("model generator: bias and drawn core with VTH held")}
{bench_include("iref.sp")}
{kit_cells()}
.option noopiter
vdd   vdd 0 {run.vdd}
xiref vdd iref refok bench_iref
xbias vdd 0 iref iref vcn vbp vtail lt_bias
xst   vdd 0 iref vtail refok ready lt_start
{code_sources(0, run.vdd)}
xcore vdd 0 iref vcn vbp d0 d1 d2 d3 d4 d5 x1 x1 vth rg rg lt_core
vhold vth 0 dc {HOLD_V}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    found = run.simulate("generator", deck)
    currents = [need(found, f"code{code}") for code in codes]
    weights, base, loss, _ = fit_generator(codes, currents)
    sweeps = {code: np.array([need(found, f"sweep{code}_{volts:g}") for volts in SWEEP_V]) for code in (8, 63)}
    run.gate = need(found, "vg")
    return Generator(base=base, weights=weights, hold=HOLD_V, loss=loss,
                     conductance=fit_conductance(np.array(SWEEP_V), sweeps[63], HOLD_V),
                     conductance_low=fit_conductance(np.array(SWEEP_V), sweeps[8], HOLD_V))


# ------------------------------------------------------------------------------
# Threshold resistor
# ------------------------------------------------------------------------------

def resistor(run):
    """lt_rth's voltage against the current that the mirror drives into it."""
    currents = np.linspace(0.5e-6, 9e-6, 18)
    steps = "\n".join(f"alter irth dc = {current:.4e}\nop\necho \"@ r{index} $&v(vth)\""
                      for index, current in enumerate(currents))
    deck = f"""{run.preamble("model resistor: lt_rth against its current")}
irth 0 vth dc 1u
xrth vth 0 lt_rth
.control
set num_threads=1
{steps}
.endc
.end
"""
    found = run.simulate("resistor", deck)
    volts = np.array([need(found, f"r{index}") for index in range(len(currents))])
    return fit_resistor(currents, volts)


# ------------------------------------------------------------------------------
# Comparator: trip points on the check's ramp, delay against overdrive
# ------------------------------------------------------------------------------

COMPARATOR_BENCH = """{preamble}
{iref}
.param vth=0.25 start=0.23 rate=10k dir=1 step_to=0 stepped=0
.option noopiter
vdd    vdd   0     {vdd}
xiref  vdd   iref  refok bench_iref
xbias  vdd   0     iref iref vcn vbp vtail lt_bias
* threshold node: lt_rth driven by a copy of vth across a second lt_rth
vthr   thr   0     {{vth}}
vthm   thr   thm   0
xrthr  thm   0     lt_rth
fth    0     inn   vthm 1
xrth   inn   0     lt_rth
cw_vth inn   0     40f
* SENSE through the 10 kOhm of the whole-circuit check
bsense sense 0     v = {{stepped}} > 0.5 ? {{start}} + ({{step_to}} - {{start}})*min(1, max(0, (time - 0.2u)/1n)) : {{start}} + {{dir*rate}}*max(0, time - 0.3u)
rsense sense inp   10k
vhd    hyst  0     0
vrdy   rdy   0     {vdd}
xdut   vdd 0 inp inn vtail hyst rdy out lt_comp
xload  out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1
{cells}
.control
set num_threads=1
save v(out) v(inn) v(sense)
{steps}
.endc
.end
"""


def _ramp_step(run, label, vth, direction, rate, span_time, step, max_step):
    """One ramp through an edge's trip point, echoing the trip point and INN."""
    edge = "rise" if direction > 0 else "fall"
    return f"""alterparam vth = {vth}
alterparam rate = {rate}
alterparam start = {vth - direction * 0.018}
alterparam dir = {direction}
reset
tran {step} {span_time:.4e} 0 {max_step}
meas tran trip find v(sense) when v(out) = {run.vdd / 2} {edge}=1
let inn_end = v(inn)[length(v(inn)) - 1]
echo "@ {label} $&trip $&inn_end"
destroy all"""


def _comparator_run(run, name, title, steps):
    deck = COMPARATOR_BENCH.format(preamble=run.preamble(title), iref=bench_include("iref.sp"),
                                   vdd=run.vdd, cells=kit_cells(), steps="\n".join(steps))
    return run.simulate(name, deck)


def comparator(run):
    """Rising and falling trip points, less VTH, over the threshold range."""
    span_time = 0.3e-6 + RAMP_SPAN / RAMP_RATE
    steps = [_ramp_step(run, f"{edge}{index}", vth, direction, RAMP_RATE, span_time, "20n", "50n")
             for index, vth in enumerate(COMP_VTH) for edge, direction in (("rise", 1), ("fall", -1))]
    found = _comparator_run(run, "comparator", "model comparator: trip points on a 10 mV/us ramp", steps)
    vth, rise, fall = [], [], []
    for index in range(len(COMP_VTH)):
        up, inn_up = need(found, f"rise{index}", 2)
        down, inn_down = need(found, f"fall{index}", 2)
        vth.append((inn_up + inn_down) / 2)
        rise.append(up - inn_up)
        fall.append(down - inn_down)
    return fit_comparator(np.array(vth), np.array(rise), np.array(fall))


def static_trips(run, vth=0.25, rate=400.0):
    """Rising and falling trip points less VTH on a slow 0.4 mV/us ramp."""
    span_time = 0.3e-6 + 0.036 / rate
    steps = [_ramp_step(run, edge, vth, direction, rate, span_time, "200n", "500n")
             for edge, direction in (("rise", 1), ("fall", -1))]
    found = _comparator_run(run, "static", "model comparator: trip points on a slow ramp", steps)
    up, inn_up = need(found, "rise", 2)
    down, inn_down = need(found, "fall", 2)
    return up - inn_up, down - inn_down


def delay(run, static, vth=0.25):
    """Delay from a 100 mV step to an overdrive past each edge's own slow-ramp trip point."""
    rise_trip = vth + static[0]
    fall_trip = vth + static[1]
    steps = []
    for index, overdrive in enumerate(OVERDRIVES):
        for edge, start, end in (("rise", rise_trip - 0.1, rise_trip + overdrive),
                                 ("fall", fall_trip + 0.1, fall_trip - overdrive)):
            steps.append(f"""alterparam vth = {vth}
alterparam stepped = 1
alterparam start = {start}
alterparam step_to = {end}
reset
tran 2n 3u 0 5n
meas tran cross when v(sense) = {(start + end) / 2} {edge}=1
meas tran out when v(out) = {run.vdd / 2} {edge}=1
let td = out - cross
echo "@ {edge}{index} $&td"
destroy all""")
    found = _comparator_run(run, "delay", "model delay: steps to an overdrive", steps)
    rise = np.array([need(found, f"rise{index}") for index in range(len(OVERDRIVES))])
    fall = np.array([need(found, f"fall{index}") for index in range(len(OVERDRIVES))])
    return fit_delay(np.array(OVERDRIVES), rise, fall)


# ------------------------------------------------------------------------------
# Noise, from .noise (transient devices are silent in ngspice)
# ------------------------------------------------------------------------------

def noise(run, comparator_fit, vth=0.25):
    """Threshold noise at code 63 and the comparator's input noise, 1 Hz to 10 MHz."""
    offset = comparator_fit.offset(vth)
    deck = f"""{run.preamble("model noise: threshold and comparator input")}
{bench_include("iref.sp")}
{kit_cells()}
.option noopiter
vdd   vdd 0 dc {run.vdd} ac 1
xiref vdd iref refok bench_iref
xbias vdd 0 iref iref vcn vbp vtail lt_bias
xst   vdd 0 iref vtail refok ready lt_start
{code_sources(63, run.vdd)}
xcore vdd 0 iref vcn vbp d0 d1 d2 d3 d4 d5 x1 x1 vth rg rg lt_core
xrth  vth 0 lt_rth
vthr  thr 0 {vth}
vthm  thr thm 0
xrthr thm 0 lt_rth
fth   0 inn vthm 1
xrthc inn 0 lt_rth
vin   inp 0 dc {vth + offset} ac 1
vhd   hyst 0 {run.vdd}
xdut  vdd 0 inp inn vtail hyst vdd out lt_comp
.control
set num_threads=1
noise v(vth) vdd dec 10 1 10Meg
setplot noise2
echo "@ vth_noise $&onoise_total"
noise v(xdut.ya, xdut.yb) vin dec 10 1 10Meg
setplot noise4
echo "@ input_noise $&inoise_total"
.endc
.end
"""
    found = run.simulate("noise", deck)
    return need(found, "vth_noise"), need(found, "input_noise")


def fit(run, with_delay=True):
    """The model of this corner from its own block simulations."""
    generator_fit = generator(run)
    resistor_fit = resistor(run)
    comparator_fit = comparator(run)
    if not with_delay:
        return Model(generator=generator_fit, resistor=resistor_fit, comparator=comparator_fit)
    static = static_trips(run)
    return Model(generator=generator_fit, resistor=resistor_fit, comparator=comparator_fit,
                 delay=delay(run, static), static=static)


# ------------------------------------------------------------------------------
# Block Monte Carlo: many instances in one run, each with its own mismatch
# ------------------------------------------------------------------------------
# The kit draws mismatch per device instance, so one run of N copies gives N
# samples. Units, mirrors and comparators are the schematic cells of the same
# sizes as the drawn core's.

def _spread(values, name):
    values = np.asarray(values, dtype=float)
    _finite_or_fail(values, name)
    return np.std(values, ddof=1) / abs(np.mean(values))


def _finite_or_fail(values, name):
    if len(values) < 8 or not np.all(np.isfinite(values)):
        raise SpiceError(f"{name}: {len(values)} samples, or samples that are not finite")


def unit_sigma(run, seed, count=40, rail=0.4):
    """Relative sigma of one ladder unit's current at VG, drain on the rail."""
    devices = "\n".join(f"vr{i} r{i} 0 {rail}\nxu{i} r{i} vg 0 0 lt_ladder_unit" for i in range(count))
    prints = "\n".join(f"echo \"@ unit{i} $&i(vr{i})\"" for i in range(count))
    deck = f"""{run.preamble("yield units: ladder units at VG", mismatch_seed=seed)}
.include {ROOT / "cells" / "lt_ladder.spice"}
vg vg 0 {run.gate}
{devices}
.control
set num_threads=1
op
{prints}
.endc
.end
"""
    found = run.simulate("mc_units", deck)
    return _spread([need(found, f"unit{i}") for i in range(count)], "units")


def mirror_sigma(run, seed, full_scale, count=40):
    """Relative sigma of the mirror's ratio at full scale, VTH held at 0.49 V.
    Each input carries the ladder's keep-alive leg too, as in the core."""
    devices = "\n".join(f"ii{i} x{i} 0 {full_scale:.4e}\nid{i} y{i} 0 {full_scale / 64:.4e}\n"
                        f"xk{i} x{i} iref 0 0 lt_ladder_keep\n"
                        f"vo{i} o{i} 0 0.49\nxm{i} vdd 0 iref vbp x{i} x{i} y{i} o{i} lt_mirror" for i in range(count))
    prints = "\n".join(f"echo \"@ mirror{i} $&i(vo{i})\"" for i in range(count))
    deck = f"""{run.preamble("yield mirrors: ratio at full scale", mismatch_seed=seed)}
{bench_include("iref.sp")}
{kit_cells()}
.include {ROOT / "cells" / "lt_ladder.spice"}
.include {ROOT / "cells" / "lt_mirror.spice"}
.option noopiter
vdd   vdd 0 {run.vdd}
xiref vdd iref refok bench_iref
xbias vdd 0 iref iref vcn vbp vtail lt_bias
{devices}
.control
set num_threads=1
op
{prints}
.endc
.end
"""
    found = run.simulate("mc_mirrors", deck)
    return _spread([need(found, f"mirror{i}") for i in range(count)], "mirrors")


def resistor_sigma(run, seed, count=40):
    """Relative sigma of one lt_rth."""
    devices = "\n".join(f"vr{i} r{i} 0 0.5\nxr{i} r{i} 0 lt_rth" for i in range(count))
    prints = "\n".join(f"echo \"@ res{i} $&i(vr{i})\"" for i in range(count))
    deck = f"""{run.preamble("yield resistors: lt_rth at 0.5 V", mismatch_seed=seed)}
{devices}
.control
set num_threads=1
op
{prints}
.endc
.end
"""
    found = run.simulate("mc_resistors", deck)
    return _spread([need(found, f"res{i}") for i in range(count)], "resistors")


def offset_sigma(run, seed, count=40, vth=0.25):
    """Sigma of the comparator's midpoint, from one ramp up and down."""
    devices = "\n".join(f"""fth{i} 0 inn{i} vthm 1
xrth{i} inn{i} 0 lt_rth
rs{i} sense inp{i} 10k
xc{i} vdd 0 inp{i} inn{i} vtail 0 vdd out{i} lt_comp
xl{i} out{i} 0 0 vdd vdd y{i} sky130_fd_sc_hd__inv_1""" for i in range(count))
    span = 0.025
    measures = "\n".join(f"""meas tran up{i} find v(sense) when v(out{i}) = {run.vdd / 2} rise=1
meas tran dn{i} find v(sense) when v(out{i}) = {run.vdd / 2} fall=1
let mid{i} = (up{i} + dn{i})/2 - v(inn{i})[0]
echo "@ offset{i} $&mid{i}"
""" for i in range(count))
    ramp = 2 * span / RAMP_RATE
    deck = f"""{run.preamble("yield comparators: midpoints on one ramp", mismatch_seed=seed)}
{bench_include("iref.sp")}
.option noopiter
vdd   vdd 0 {run.vdd}
xiref vdd iref refok bench_iref
xbias vdd 0 iref iref vcn vbp vtail lt_bias
vthr  thr 0 {vth}
vthm  thr thm 0
xrthr thm 0 lt_rth
vsense sense 0 pwl(0 {vth - span} 0.3u {vth - span} {0.3e-6 + ramp:.4e} {vth + span} {0.3e-6 + 2 * ramp:.4e} {vth - span})
{devices}
{kit_cells()}
.control
set num_threads=1
tran 20n {0.3e-6 + 2 * ramp:.4e} 0 50n
{measures}
.endc
.end
"""
    found = run.simulate("mc_comparators", deck)
    values = [need(found, f"offset{i}") for i in range(count)]
    _finite_or_fail(values, "comparators")
    return float(np.std(values, ddof=1))
