# Slow threshold settling into code 1

## 1. Failure

The settle bench (core with the bench reference, twelve normal-mode code
changes) gave 1.42 us at tt for a change from code 0 to code 1, against the
1 us that a code change may disturb TRIP. Every other change settled to
0.25 LSB within 0.76 us.

## 2. Cause

At code 0 nothing flows into the mirror input, so the 1.3 pF gate line rests
near VDD at whatever the leakage allows. Code 1 then moves it by several
n UT ln(I_1 / I_leak) on only 125 nA.

## 3. Attempt 1 (kept)

A keep-alive leg in lt_ladder, nfet_01v8 W/L 0.42/16.8 with its gate on VG,
sinks about 0.05 LSB from the IO1 rail at every code. It scales with IREF
over corners like the ladder itself. The settle bench then gave 0.71 us (tt),
0.62 us (ss_cold) and 0.81 us (ff_hot) for the worst change. DNL at the three
corners did not move by more than 0.02 LSB, and every threshold moves up by
the same 0.05 LSB, which the endpoint fit removes from INL.

The keep-alive was rebuilt as six 0.42/16.8 segments in series when the
ladder moved to stacked units (note "Keep-alive leg without a model bin").

## 4. Attempt 2 (kept)

The mirror for the gain rows (note "Systematic gain of the threshold") has
wider cascodes, and the collapsed input cascode adds its channel charge to
the gate line at code 0. With the keep-alive at 0.05 LSB the change from code
63 to code 0 took 1.01 us at ff_hot. The keep-alive segments are now 1.68/16.8
(about 0.19 LSB), and the settle bench gave 0.80 us (tt) and 0.95 us (ff_hot),
samples 0, schematic. Every threshold moves up by that 0.19 LSB (1.5 mV).
