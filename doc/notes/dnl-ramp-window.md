# DNL ramp too narrow for the mirror's mismatch

## 1. Failure

In the first full sign-off run, sample 38 of the 40 mismatch seeds at
ss_cold gave no DNL figure: at code 52 TRIP never rose inside the dnl ramp,
which then spanned 20 mV either side of the ideal threshold.

## 2. Cause

The mirror's gain sigma is near 1.2 % (40 samples at ss_cold), so at high
codes a 3-sigma part moves its threshold by 15 mV or more. With half the
hysteresis and the comparator's offset on top, the rising trip point left
the window.

## 3. Fix

Each code's ramp now runs from 25 mV plus 6 % of the ideal threshold below it
to as far above, at a fixed 5 mV/us, so every code sees the same comparator
delay. The next 40-sample run at ss_cold (another draw of seeds) and the CI
run both gave a figure for every sample.

## 4. Later change

With the stacked ladder units the whole circuit holds about ten times as many
transistors, and the dnl bench took 4 to 5 minutes a run at tt in place of
55 s. Each code's ramp now runs from 18 mV under that code's own VTH to
22 mV over it at 10 mV/us, so the window no longer grows with the gain error.
VTH is guessed from the codes already run, and a ramp whose VTH lands more
than 4 mV from the guess is run again around the VTH it found. A first
version took VTH from an extra operating point at every code. At tt
(`signoff sim signoff/laddertrip.toml dnl --corner tt --samples 0`, extracted
core) the narrow window gave the same DNL within 0.03 LSB as the wide one.
An operating point and its gmin stepping now take over half of each code's
Newton iterations, so the deck skips the first Newton attempt
(`.option noopiter`), which left every figure unchanged at tt and cut the run
to about 1.8 minutes on an idle core. A maximum step of 100 ns in place of
50 ns moved single trip points by up to 0.7 mV, so it stays at 50 ns. The
bench still fails a ladder whose MSB leg has two units: DNL +21.2 LSB at tt on
the schematic, where the retry finds code 32.
