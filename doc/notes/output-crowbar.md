# Crossing current of the comparator's output inverter

## 1. Failure

In test mode SENSE is held at DC with HYST_DIS high, and the comparator can
rest its output mid-rail. With the minimum-length output inverter
(pfet_01v8 2/0.15, nfet_01v8 1/0.15) the supply bench's sweep (HYST_DIS high,
SENSE ramped from 6 mV below to 6 mV above the threshold in 120 us) peaked at
76.5 uA at code 32 and 80.3 uA at code 63 (tt, schematic), against 48.0 and
51.9 uA before the sweep and the specification's 70 uA.

## 2. Cause

The second stage drives z with about 1 uA, so its output crosses the
inverter's threshold slowly and rests there when SENSE sits within a fraction
of a mV of the trip point. The short devices then conduct some 28 uA from VDD
to VSS.

## 3. Fix

The inverter was made long and narrow, pfet_01v8 0.42/1 and nfet_01v8 0.42/4.
The same sweep peaked at 52.4 uA (tt), 46.8 uA (ss_cold) and 61.2 uA
(ff_hot), of which at most 1.6 uA is crossing current (ff_hot). The worst
idle state, code 63 with TRIP low, draws 53.9 uA at tt. The delay bench gave
at most 111.7 ns (tt) and 100.0 ns (ss_cold) at 10 mV of overdrive with the
long inverter.
