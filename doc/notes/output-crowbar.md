# Crossing current of the comparator's output inverter

## Failure

In test mode SENSE is held at DC with HYST_DIS high, and the comparator can
rest its output mid-rail. With the minimum-length output inverter
(pfet_01v8 2/0.15, nfet_01v8 1/0.15) the supply bench's sweep (HYST_DIS high,
SENSE ramped 12 mV through the threshold in 120 us) peaked at 77.8 uA at
code 32 and 81.7 uA at code 63 (tt, schematic), against 49.4 and 53.2 uA
before the sweep and the specification's 70 uA.

## Cause

The second stage drives z with about 1 uA, so its output crosses the
inverter's threshold slowly and rests there when SENSE sits within a fraction
of a mV of the trip point. The short devices then conduct some 28 uA from VDD
to VSS.

## Fix

The inverter was made long and narrow, pfet_01v8 0.42/1 and nfet_01v8 0.42/4.
The same sweep peaked at 53.7 uA (tt), 47.4 uA (ss_cold) and 63.1 uA
(ff_hot), of which at most 1.5 uA is crossing current (ff_hot). TRIP drives
one kit inverter input and 20 fF of wire, so the slower edge stays well
inside the delay rows.
