# Supply detector and slow supply ramps

## 1. Failure

READY is the hold timer of lt_start, started when the bias detector det_b
falls, and it never looks at VDD or at the threshold. The powerup bench now
runs the three cases at code 32 on a 200 us ramp as well as on a 10 us ramp,
and the case 20 mV below the threshold once more on a 10 us ramp with a dip
to 1.0 V at 40 us (1 us fall, 10 us low, 1 us rise). With lt_start as on
main, the bench fails at every corner (schematic, `signoff sim ... powerup`,
runs build/power/pw1_tt, pw1_ss_cold and pw1_ff_hot). This is also the run
of the changed bench on a case that must fail.

The highest TRIP level in the cases that must stay low is listed below.

| Case, code 32                          | tt      | ss_cold | ff_hot  |
|----------------------------------------|---------|---------|---------|
| 200 us ramp, SENSE 20 mV below         | 1.59 V  | 1.42 V  | 1.74 V  |
| 200 us ramp, SENSE at the threshold    | ends high | ends high | ends high |
| 10 us ramp and dip, SENSE 20 mV below  | 1.80 V  | 1.28 V  | 1.98 V  |

At tt on the 200 us ramp TRIP is high from 142 to 176 us, as in the design
review (third review, R15). In the dip READY stays at VDD, so the hold is
never re-armed. The 10 us cases still pass, with start-up figures of
14.68 us (tt), 14.24 us (ss_cold) and 12.93 us (ff_hot) and at most 0.06 V
on TRIP where it must stay low. The whole bench took 127 to 140 s of CPU a
corner, and 190 s in a repeat at tt on a loaded machine.

## 2. Attempt 1, detector fed from VTAIL (dropped)

The first detector put a VTAIL copy (xsp, pfet 0.5/2) into a diode of two
nfet_01v8 0.42/20 in series (xsn). The supply counts as valid while it
exceeds V_GS of xsn plus the saturation voltage of xsp. A mirror of xsn
(xcn) sinks against half of xsp's current (xcp) into the node low, and a
third copy (xhn) joins while the output is high, for hysteresis. low
discharges the timer capacitor.

Two faults were found in scratch decks (schematic).

1. With the 0.42/20 nfets, ngspice stops at the first time point at ss_cold
   ("Timestep too small; initial timepoint"), in the powerup bench as well.
   L = 20 um is a bin edge of the nfet_01v8 models, and the cause was not
   traced further. With 0.42/16 or 0.42/10 segments the same decks run.
2. The detector never trips while the reference follows VDD. With 0.42/16
   segments, V_GS of xsn was 1.435 V at tt and 1.377 V at ss_cold at full
   supply, and on a slow fall from 1.8 to 0.9 V it followed VDD down to
   0.65 V, 0.2 to 0.4 V below VDD all the way, with the output still high.
   Its current is a copy of IREF, which falls with VDD, and so does V_GS.

A series res_high_po of about 680 kOhm (eight 0.35/90 segments) at 1 uA was
tried to raise the trip point. The hand estimate took V_GS as about 0.9 V,
from a first scratch run whose trip near 1.0 V was in fact read while the
bias was still forming, and put 0.45 V on the resistor for a trip point near
1.45 V. The run gave V_GS of 1.31 V at 1 uA, so the drop put the trip point
above 1.8 V at tt and the detector reported the supply invalid at full
supply. Both versions were taken out of lt_start.

## 3. Attempt 2, shorter diode under a held reference (dropped)

To see the detector apart from the bench reference, a scratch deck held the
reference at its value above 0.6 V and took VDD from full down to 0.9 V and
back over 800 us (code 63, SENSE 0.27 V). xsn, xcn and xhn were made of two
0.42/4 segments. The hand estimate scaled the overdrive with the square root
of L, so a quarter of the length would lower V_GS from 1.435 V by about
0.25 V and put the trip point near 1.35 V at tt. The run gave V_GS of
0.986 V at tt and 1.013 V at ss_cold at full supply, close to the
zero-temperature-coefficient point as intended.
The detector still never tripped, and TRIP rose to 0.98 V (tt) and 1.14 V
(ss_cold) once the threshold had collapsed. Below about 1.35 V the bias of
lt_bias loses headroom and every VTAIL copy shrinks together, so xsp, xcp
and xcn keep their ratio and xsp never leaves saturation. Any detector whose
reference comes from IREF has the same fault, because that reference
collapses with the bias in a dip and the comparison then reads valid or
stays undecided. A detector needs a reference of its own that holds down to
about 1 V with a spread small enough for the window of section 4 (a
bandgap-like cell), or a ready output of the chip's reference. Neither was
built.

## 4. Window for the trip point

With the reference held at its value (scratch decks of attempts 1 and 2,
code 63, schematic),
the threshold leaves its final value by 0.5 LSB as VDD falls below 1.246 V
at ss_cold, 1.151 V at tt and 1.08 V at ff_hot. This is the floor of the
falling trip point.

The bench reference is different. It is zero below half the corner's supply
and reaches 0.5 V only at 90 % of the corner's own supply, so the threshold
is valid only above 1.458 V (ss_cold), 1.62 V (tt) and 1.782 V (ff_hot), and
VDD passes 90 % exactly when the reference completes. The case with SENSE at
the threshold stays low only if the threshold is within about half the
hysteresis (9.3 to 10.9 mV) of its final value when READY rises, which is
2 % at code 32. On a ramp of length T the reference reaches 98 % at
t90 - 0.008 T. READY follows the detector by 13 to 14.5 us, and the startup
row allows 20 us after t90. The detector must therefore pass its rising trip
point between t90 - 0.008 T - 13 us and t90 + 5.5 us.

The window of the rising trip point is listed below for the two slow ramps.

| Ramp   | ss_cold          | tt               | ff_hot           |
|--------|------------------|------------------|------------------|
| 200 us | 1.340 to 1.503 V | 1.489 to 1.669 V | 1.637 to 1.836 V |
| 2 ms   | 1.435 to 1.462 V | 1.594 to 1.625 V | 1.753 to 1.787 V |

The windows move up by 320 mV from ss_cold to ff_hot, while a trip point set
by V_GS moves down, and at tt and ff_hot they lie at or above 1.62 V, below
which every trip point must lie. No supply detector can meet the bench with
its present reference. A reference that reaches its value at a fixed supply
below the detector (for example at 1.458 V, which ss_cold sees today), or a
ready output of the reference itself joined into READY, would open the
window. Both change a shared bench source or the block's ports, and are left
open.

## 5. Slow ramp outside CI

`make powerup_slow` runs the three cases at code 32 on a 2 ms ramp at tt,
ss_cold and ff_hot (`--at slow=1`, time step up to 5 us), about 37 s of CPU
a corner. With lt_start as on main it fails at every corner (schematic, runs
build/powerup_slow). The case at the threshold ends high, and the case
20 mV below reaches the levels listed below.

| Corner  | TRIP, SENSE 20 mV below | TRIP released |
|---------|-------------------------|---------------|
| tt      | 1.58 V                  | 1.126 ms      |
| ss_cold | 1.42 V                  | 1.310 ms      |
| ff_hot  | 1.73 V                  | 1.089 ms      |

The released time is that of the case 20 mV above the threshold, against
t90 = 1.8 ms, so READY rises more than 0.45 ms before the reference has
formed.

## 6. Way forward

While the reference rises with VDD, every comparison that the block can
make between VDD and a copy of IREF is a ratio, and a ratio cannot tell a
reference that is still rising from one that has formed: a test of k VDD
against IREF R_ref that reads valid above 1.54 V with the reference formed
also reads valid below about 1.40 V, where the reference is still low. The
block alone can therefore qualify the supply only against a reference of its
own, and a MOS threshold spreads by well over the 160 mV that the window at
ss_cold leaves. The plan is a reference-good input from the chip's
reference, joined into READY with the hold timer, and a supply detector of
V_GS type with hysteresis for dips only, whose trip point must lie between
the threshold's floor (1.246 V at ss_cold) and 1.62 V less its hysteresis.
That adds a pin to the block and a ready output to the bench reference, and
it is not built.

## 7. Reference-good input and a V_SG detector, hand estimate

The block gains an input REF_OK, high once the chip's reference is within
1 % of its value. READY's hold timer is emptied while REF_OK is low, while
the bias has not formed (det_b) and while the supply detector reads low, and
runs its 13 to 14.5 us once all three have cleared. The bench reference
raises REF_OK through a kit buffer when its voltage passes 0.495 V, which is
at 89.6 % of the corner's supply on a ramp. The supply detector only has to
catch dips, so its falling trip point F must lie above the threshold's floor
(section 4: 1.246 V ss_cold, 1.151 V tt, 1.08 V ff_hot) and its rising trip
point below 1.62 V less the mismatch spread.

The detector is a pfet_01v8 1/4 diode (xdp) from VDD in series with a
res_high_po R to VSS. A second 1/4 pfet (xmp) copies its current I_R into the
node o, against a unit copy at VG of width 6 (I_c, 0.5 uA at tt), and a unit
of width 1.5 (0.125 uA) joins while the output reads low. VG is the IREF pin,
held by the chip's reference, so I_c stays put in a dip whose reference holds.
The trip point is F = V_SG(I_c) + I_c R. Because I_c is 0.5 V / R_ref scaled
by a unit ratio and R is the same poly, I_c R is a fixed voltage K over the
res corners, and only V_SG spreads.

A scratch deck (build/scratch/vsg.sp, pfet diodes driven by ideal current
sinks, schematic) gave V_SG of the 1/4 diode at 0.5 uA as 1.294 V (ss_cold),
1.199 V (tt) and 1.109 V (ff_hot), and about 0.32 V/uA of slope at 0.5 uA.
Its spread of 185 mV from ss_cold to ff_hot is close to the floor's 166 mV,
which a 4/1 diode (230 mV) or an lvt diode (284 mV) do not match.

The estimate with K = 0.1 V (R = 200 kOhm, two 0.35/100 segments) is listed
below. The hysteresis is 0.125 uA across R plus the diode's slope, about
0.125 uA x 520 kOhm = 65 mV.

| Corner  | Floor   | F (falling) | Margin | Rising   | Below 1.62 V |
|---------|---------|-------------|--------|----------|--------------|
| ss_cold | 1.246 V | 1.394 V     | 148 mV | 1.459 V  | 161 mV       |
| tt      | 1.151 V | 1.299 V     | 148 mV | 1.364 V  | 256 mV       |
| ff_hot  | 1.080 V | 1.209 V     | 129 mV | 1.274 V  | 346 mV       |

At full supply the branch carries about 1.9 uA (tt) to 2.5 uA (ff_hot), and
xmp is held in triode by the 0.5 uA sink, so the detector adds about 2.5 to
3 uA to the supply current.

## 8. Attempt 3, REF_OK and the V_SG detector: the runs

The circuit of section 7 was built into lt_start as estimated, with no change
of size after the first run.

A scratch deck (not committed) held the reference at 0.5 V (ref_hold=1) at
code 63, ramped VDD to the corner's supply in 10 us, lowered it to 0.9 V over
200 us and raised it again over 200 us. The detector's trip points are the
supply at which its inverted output crosses VDD/2, and the floor is the
supply at which the threshold leaves its value by 0.5 LSB (schematic, lt_core
extracted, `signoff sim` at each corner).

| Corner  | Floor   | F, estimate | F, run  | Margin  | Rising, estimate | Rising, run | Below 1.62 V |
|---------|---------|-------------|---------|---------|------------------|-------------|--------------|
| ss_cold | 1.269 V | 1.394 V     | 1.365 V | 96 mV   | 1.459 V          | 1.409 V     | 211 mV       |
| tt      | 1.179 V | 1.299 V     | 1.288 V | 109 mV  | 1.364 V          | 1.343 V     | 277 mV       |
| ff_hot  | 1.127 V | 1.209 V     | 1.224 V | 97 mV   | 1.274 V          | 1.286 V     | 334 mV       |

The falling trip points lie within 30 mV of the estimate. The hysteresis is
44 to 62 mV against about 65 mV by hand: the diode's slope at the smaller
current is lower than its slope at 0.5 uA, which the estimate took. The
floor at code 63 lies 20 to 47 mV above section 4's figure, which was taken
at code 32, and the margin is still 96 mV or more at every corner. At full
supply the branch carries 1.1 uA (ss_cold), 1.8 uA (tt) and 2.5 uA (ff_hot),
from its node dg (0.22, 0.37 and 0.50 V across 200 kOhm).

The powerup bench gained a second dip with the reference held (ref_hold=1),
so that REF_OK stays high and only the detector sees the dip, and its READY
figure is now the highest READY level over the last 6 us of either dip (the
lowest level was -10 mV from the inverter's undershoot at the dip's edge,
which the bench's sentinel took for a missing measurement). With the circuit
above, all its cases hold at tt, ss_cold and ff_hot (schematic, lt_core
extracted, `signoff sim signoff/laddertrip.toml powerup --corner C`):

| Figure                                    | tt       | ss_cold  | ff_hot   |
|-------------------------------------------|----------|----------|----------|
| start-up, worst case, after 90 % VDD      | 14.82 us | 14.30 us | 13.16 us |
| highest TRIP where it must stay low       | 0.051 V  | 0.060 V  | 0.047 V  |
| highest READY in the dips' last 6 us      | 0.10 mV  | 0.19 mV  | 0.20 mV  |
| 200 us ramp, SENSE 20 mV below: TRIP peak | 33 mV    | 44 mV    | 26 mV    |

On the 200 us ramp the threshold has settled 0.3 to 0.7 us before VDD passes
90 %, and READY follows REF_OK by the hold time.

Two copies of the project, each with lt_start changed, were run at tt as
cases that must fail. With the timer's discharge by the detector taken from
its output o in place of the inverted vbad (the planted fault
start_detector_polarity), READY never rises and the bench prints no figure.
With that discharge device's gate tied to VSS, so that the detector does
nothing, the held-reference dip leaves READY at 1.0 V and TRIP reaches
1.21 V, and powerup_hold and dip_rearm fail.

## 9. Supply current at ff_hot, and attempt 4 by hand

The supply bench at ff_hot (`signoff sim signoff/laddertrip.toml supply
--corner ff_hot`, lt_core extracted) gave a sweep peak of 69.92 uA against
the project row's 70 uA, and a copy of the bench that printed the device
currents gave 2.75 uA in the diode branch and 0.57 uA in xmp, 3.32 uA for the
detector. The peak was 61.1 uA at ff_hot in the CI run before the mirror
and rail amplifier changes, which took about 5.5 uA of the margin, and the
detector took most of the rest.

The branch current at full supply is (VDD - V_SG) / R, so a larger R with a
smaller sink keeps the trip point and cuts the current. A scratch deck
(pfet 1/4 diodes on ideal sinks, schematic) gave V_SG as below, and
0.35/100 res_high_po segments of 100.5 kOhm (tt), 107.5 kOhm (ss_cold) and
91.6 kOhm (ff_hot).

| Corner  | 0.1 uA  | 0.25 uA | 0.5 uA  | 1 uA    |
|---------|---------|---------|---------|---------|
| ss_cold | 1.156 V | 1.224 V | 1.294 V | 1.391 V |
| tt      | 1.042 V | 1.120 V | 1.199 V | 1.305 V |
| ff_hot  | 0.939 V | 1.025 V | 1.109 V | 1.223 V |

Estimate for a sink of width 3 (I_c 0.25 uA at tt) and eight segments
(R = 800 kOhm, K = I_c R = 0.2 V), hysteresis unit of width 0.75
(0.0625 uA across R and the diode's 1/gm, about 70 mV):

| Corner  | F = V_SG + K | Floor, code 63 | Margin | Rising  | Below 1.62 V |
|---------|--------------|----------------|--------|---------|--------------|
| ss_cold | 1.424 V      | 1.269 V        | 155 mV | 1.494 V | 126 mV       |
| tt      | 1.320 V      | 1.179 V        | 141 mV | 1.390 V | 230 mV       |
| ff_hot  | 1.225 V      | 1.127 V        | 98 mV  | 1.295 V | 325 mV       |

The run of section 8 came out 29 mV under the estimate at ss_cold, 11 mV
under at tt and 15 mV over at ff_hot; with the same deviations the margins
stay above 110 mV. At full supply the branch carries (1.98 - 1.23) V /
733 kOhm = 1.0 uA at ff_hot and xmp the sink's 0.28 uA, so the detector
should take about 1.3 uA in place of 3.3 uA, and the sweep peak at ff_hot
should fall to about 67.9 uA.

## 10. Attempt 4: the runs

With xcs of width 3, xhu of width 0.75 and eight segments, the scratch deck
of section 8 gave the trip points below (schematic, lt_core extracted).

| Corner  | Floor   | F, estimate | F, run  | Margin | Rising, run | Hysteresis | Below 1.62 V |
|---------|---------|-------------|---------|--------|-------------|------------|--------------|
| ss_cold | 1.268 V | 1.424 V     | 1.361 V | 92 mV  | 1.413 V     | 52 mV      | 207 mV       |
| tt      | 1.179 V | 1.320 V     | 1.281 V | 102 mV | 1.350 V     | 69 mV      | 270 mV       |
| ff_hot  | 1.127 V | 1.225 V     | 1.213 V | 86 mV  | 1.298 V     | 85 mV      | 332 mV       |

The falling trip points came out 63 mV (ss_cold), 39 mV (tt) and 12 mV
(ff_hot) under the estimate, a larger error than in attempt 3 at the cold
corner: at 0.25 uA the diode sits nearer weak inversion, where the copy's
drain voltage and the sink's own ratio move I_c more than at 0.5 uA. The
margins above the floor stay at 86 mV or more, some 30 sigma of the two
1/4 pfets' threshold mismatch. The debug copy of the supply bench gave the
detector's currents at full supply as 0.41 + 0.19 uA (ss_cold), 0.69 +
0.22 uA (tt) and 1.03 + 0.26 uA (ff_hot), in line with the estimate of
1.3 uA at ff_hot. The supply bench gave a sweep peak of 67.89 uA at ff_hot
(estimate 67.9 uA) and a supply current of 59.53 uA at tt.

The powerup bench held at tt, ss_cold and ff_hot with the same figures as in
section 8 to within 0.02 us and 1 mV, except READY over the held-reference
dip's last 6 us at ff_hot, now 5.3 mV.

## 11. The planted fault in the first CI run

The first `.ci/run` with the detector (clean clone, 25.6 minutes to this
point) met all 45 spec items, and failed the faults check: with
start_detector_polarity READY never rose, the powerup bench printed errors
and no figure, and a row with no value does not count as a row that went
from pass to fail. The bench now takes a case whose TRIP is still wrong at
the end of the run as settled at the end, a lower bound of at least 30 us
after 90 % VDD that fails the start-up row, and withholds only the dip
figure when READY is not high before a dip. With the fault applied to a
copy, the bench at tt now gives a start-up of 50 us (missed) and no dip
figure, and without it 14.81 us as before. The fault is listed against the
startup row.

The new REF_OK port also broke the model's own decks (laddertrip/blocks.py)
at first: the model and yield benches at tt stopped with "unknown subckt"
on the reference's good-flag buffer, because those decks did not include the
kit cells, and the comparator deck still had the old port list. Both were
mended, and the model bench at tt then gave model_agreement 0.449 mV.
