# Test-mode decision after a code change

## 1. Design

In test mode the controller changes the code on a clock edge and samples
TRIP on the next one, 1 us later, with HYST_DIS high. The settle bench runs
the whole circuit from its operating point and times TRIP's decision for the
changes that the search makes into codes 1, 2 and 8, all from code 2c. SENSE
sits 1 or 4 mV above or below the trip point, which a DC sweep finds at the
code itself. A decision is the last time TRIP is on the wrong side of
mid-rail after the code edge.

## 2. Offset with HYST_DIS high

The comp bench first showed the trip point with HYST_DIS high 3.7 mV below
the threshold at ss_cold (0.6 mV at tt), while the hysteresis band stayed
centred on it. With the cross-coupled pair switched off the first stage has
a gain of only about 3.5, so the second stage's systematic offset reaches the
input. The search compares the part's own rising trip point, 5 mV above the
threshold, with a test-mode trip point 3.7 mV below it, which is more than
1 LSB apart.

A long nfet_01v8 (0.42/2, gate at VDD) across each hysteresis switch keeps
the cross-coupled pair working through about 15 kOhm of source degeneration
in test mode. The trip point with HYST_DIS high then lies within 0.25 mV of
the threshold at every corner (comp bench, samples 0, schematic). Hysteresis
with HYST_DIS low stayed at 9.0 to 10.6 mV and hysteresis_off at 0.115 mV or
less, and the planted hysteresis fault still fails hysteresis_off.

## 3. Decision times

The following figures are from the settle bench on the schematic with the
ladder's new unit, samples 0. The first column is the row's figure.

| Corner  | From 2c, worst | From 0, TRIP falling | Threshold settling |
|---------|----------------|----------------------|--------------------|
| tt      | 0.69 us        | 1.02 us              | 0.76 us            |
| ss_cold | 0.66 us        | 0.93 us              | 0.67 us            |
| ff_hot  | 0.73 us        | 1.13 us              | 0.87 us            |

Every worst case is code 1 at 1 mV. The change from code 0 into code 1 with
TRIP falling is printed as decide_from_zero_us and held by no row, because
the search never makes it: its first trial is code 32, and it enters codes
1, 2 and 8 only from 2c. That change takes longer than 1 us at tt and ff_hot
because the threshold must come within about 1 mV (0.13 LSB) of its final
value, while the mirror gate line moves on 125 nA. The degeneration in
lt_comp did not shorten it (1.06 us before, 1.10 us after at ff_hot with the
previous ladder), so the time is the threshold's and not the comparator's.
A code change from 0 in normal mode is covered by the 1 us settling figure
to 0.25 LSB, which holds.
