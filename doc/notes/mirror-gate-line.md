# Mirror gate line with a cancelled keep-alive

## 1. Design

The mirror devices are four lvt 6/10 fingers a side in place of 4.5/5. In
strong inversion the ratio sigma at a fixed current goes as 1/L, while the
gate line's settling goes as sqrt(W) at a fixed L, so L is doubled and W/L
is kept low. The keep-alive leg of lt_ladder is raised from 0.2 LSB to
16 LSB (about 2 uA into IO1 at tt), a ladder unit stack at half the width,
which keeps the gate line fast at every code. Its copy at the output is
cancelled by a sink at the output cascode's source (a2), the same stack at
0.94 of its width, drawn beside the keep-alive leg in the steering row.

The sink is made 6 % narrower than the keep-alive leg on purpose. A sink
larger than the keep-alive's copy would pull a2 down and collapse the output
cascode at code 0, so a residual of about 0.8 LSB is left at every code.
That residual is an offset. It does not enter the endpoint-fit gain, but it
moves both trip points up and takes part of the function rows' 2 LSB.

The design was reached in three attempts (section 3). The first two used
9/10 with 8 LSB and 7/10 with 12 LSB, and the hand estimate of section 2
belongs to the first.

The degeneration means was not taken, because lt_core's layout script draws
MOS devices only and kit resistors in the mirror would need a new device
kind in the drawn core.

## 2. Hand estimate

The estimate below was written before the first run. The settling time is
t = (C n UT / I_k) ln(1 + I_k / 0.25 LSB), with n UT about 48 mV at ff_hot
and 0.25 LSB = 31 nA at tt. I_k and the LSB both scale with IREF, so the
logarithm stays near ln 33 = 3.5 at every corner.

| Item | Estimate |
|---|---|
| Gate area on the gate line | 8 x 9 x 10 = 720 um2 (180 um2 today) |
| Gate line capacitance | 4 x 0.7 pF of gate, plus wiring and the input cascode, about 3.0 pF (about 1 pF extracted today) |
| Keep-alive I_k | a 12/1.5 x 8 stack at VG, a quarter of a unit copy (4.0 uA), 1.0 uA at tt, 1.14 uA at ff_hot |
| Cancel sink I_s | 11.3/1.5 x 8, 0.94 I_k, 0.94 uA at tt |
| Residual at every code | 0.06 I_k = 60 nA, 0.48 LSB (0.2 LSB today) |
| Settling into code 0, ff_hot | 3.0 pF x 48 mV / 1.14 uA x 3.5 = 0.44 us, about 0.55 us with the strong-inversion start |
| Settling into code 0, ff_rc_high (I_k about 0.9 uA) | about 0.6 us |
| Search step into code 1 from 2, ff_hot | tau = 3.0 pF x 48 mV / 1.1 uA = 0.13 us, 2.75 tau to 1/16 LSB is 0.36 us, plus about 0.25 us of comparator, about 0.6 us |
| Supply current at tt | 53.8 + 1.0 (mirror input) + 1.0 (copy) = 55.8 uA |

The ratio sigma follows from the kit's threshold shift of 10.9 mV um over
the square root of the area, so sigma(dVT) = 10.9 / sqrt(360) = 0.57 mV a
device and 0.81 mV for the pair. The 40-seed gain sigma of 1.15 % today
holds a mirror part of about 1.13 % (after the ladder's 0.17 % and R_th's
0.15 %), which is gm/I = 1.13 % / 1.62 mV = 7.0 /V at ss_cold. The
keep-alive raises the full-scale current from 7.9 to 8.9 uA, so gm/I falls
to about 6.6 /V, and the mirror's ratio sigma at full scale becomes
0.81 mV x 6.6 /V = 0.53 %. The endpoint fit takes the slope between codes 0
and 63, where the mirror carries 1.0 and 8.9 uA. Both ends see the same
threshold shift with gm/I about 2.8 times larger at 1 uA, so the slope's
error is (8.9 - 2.8 x 1.0) / 7.9 = 0.78 of the full-scale ratio error. The
gain sigma is then about sqrt(0.41^2 + 0.17^2 + 0.15^2) = 0.47 % against
0.6 %.

The cancel error is the keep-alive's copy less the sink. The ladder unit's
sigma is 0.29 % (model block Monte Carlo), so a quarter-width stack has
0.58 % and the pair 0.82 %, 8 nA. The mirror's ratio error at 1 uA is about
2.8 x 0.53 % = 1.5 %, 15 nA. Their sum has a sigma near 17 nA, so the 60 nA
residual sits about 3.5 sigma above zero. The sink's drain (a2, about
1.4 V) sits 1 V above the keep-alive's (IO1), which gives the sink a little
more current through the stack's output conductance. That is part of what
the residual covers.

Headroom at ss_cold is the mirror devices' own source-drain voltage at code
63 less their saturation voltage, 0.17 V today. VBP and the cascode set that
voltage, not the mirror's own V_SG, so the change is the rise of VDSAT with
the 13 % more current (about 6 % of 0.20 V) and of the cascode's V_SG
(n UT ln 1.13, about 3 mV). The margin becomes about 0.155 V, and X1 falls
by about 15 mV.

The gain error stays as today or falls, because L = 10 lowers the output
side's drain-induced lowering, and the sink's current moves by well under
1 nA over the output range of a2.

## 3. Attempts

The runs are listed in the order they were made.

### 3.1 Attempt 1: 9/10 mirror, 8 LSB keep-alive, sink 0.94

Extracted core, settle bench as it stood (rising and staying-low decisions
only), samples 0. The ladder bench is on the schematic, and its span
VTH(63) - VTH(0) over 40 seeds stands in for the gain sigma before the long
dnl run. The same span on the previous mirror gave 1.16 % (against 1.15 %
and 1.17 % from the dnl bench), so the two agree.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Settling, worst change (63 to 0) | 0.91 us | | 1.06 us |
| Decision, worst (into 1 from 2, 1 mV) | 0.92 us | | 0.99 us |
| Keep-alive I_k | 0.99 uA | 0.89 uA | 1.13 uA |
| Residual VTH at code 0 | 3.39 mV | 3.18 mV | 3.82 mV |
| Mirror devices' margin at code 63 | 0.180 V | 0.162 V | 0.182 V |
| X1 at code 63 | 1.00 V | 0.68 V | 1.29 V |
| Span sigma, 40 seeds | | 0.51 % | |
| Residual at code 0, 40 seeds | | 0.85 to 4.42 mV, sigma 0.83 mV | |

The gain sigma and the headroom came out as estimated, and the residual
stays positive over the seeds. The settling did not. The estimate took the
mirror in weak inversion at I_k, but a W/L of 0.9 at 1 uA is in moderate
inversion (inversion coefficient about 6 at ff_hot), where gm/I is about a
third of 1 / (n UT). The decay onto I_k is therefore about twice as slow as
the formula says, and 63 to 0 misses at ff_hot.

### 3.2 Attempt 2: 7/10 mirror, 12 LSB keep-alive, sink 0.94

In strong and moderate inversion the ratio sigma at full scale depends on L
and the current only, while the settling goes as C / gm(I_k), which is
proportional to sqrt(W) at a fixed L. Hand estimate before the run:

| Change | Effect |
|---|---|
| W 9 to 7 at L 10 | gate line 0.78 of attempt 1, gm(I_k) 0.88, time 0.88 |
| I_k 8 to 12 LSB | gm about I^0.7, 1.33 times, log term ln 49 / ln 33 = 1.12, time 0.84 |
| Settling 63 to 0, ff_hot | 1.06 x 0.88 x 0.84 = 0.79 us |
| Decision into 1, ff_hot | 0.25 us of comparator plus 0.74 x 0.73 us, about 0.8 us |
| Ratio sigma | unchanged at full scale; the larger current at code 0 lowers the slope's share to 0.72, span sigma about 0.48 % |
| Mirror margin at code 63, ss_cold | VDSAT up by sqrt(9.4 / 8.9 x 9 / 7) = 1.17, margin 0.162 - 0.035 = 0.13 V |
| Residual | 1.5 times attempt 1, about 4.8 mV at ss_cold with a sigma of 1.25 mV |
| Supply current at tt | 53.8 + 3.0 = 56.8 uA |

The runs below are on the extracted core (settle) and on the schematic
(ladder), samples 0 unless a seed count is given. The settle bench now holds
the falling decisions into 3, 6 and 12 as well.

| Figure | Run | tt | ss_cold | ff_hot | ff_rc_high |
|---|---|---|---|---|---|
| Settling, worst change (63 to 0) | settle | 0.73 us | | 0.84 us | 1.005 us |
| Decision, worst (into 1 from 2, 1 mV) | settle | 0.78 us | | 0.83 us | 1.03 us |
| Decision, falling (into 12 from 8, 1 mV) | settle | 0.57 us | | | 0.76 us |
| Mirror devices' margin at code 63 | ladder | | 0.133 V | | |
| Residual VTH at code 0 | ladder | | 4.91 mV | | |
| Span sigma, 40 seeds | ladder | | 0.484 % | | |
| Residual at code 0, 40 seeds | ladder | | 1.66 to 6.56 mV, sigma 1.14 mV | | |

The margin, the residual and the span sigma came out as estimated, and the
settling at ff_hot within 0.05 us of it. The crossing ff_rc_high misses both
rows by 0.5 % and 3 %. Its high resistors lower IREF, and with it I_k, by
about 10 %, and its high capacitance loads the gate line and IO1 more, so
every time grows by 1.2 over ff_hot.

At ff_lv_hot the same run gave 0.84 us for both rows.

### 3.3 Attempt 3: 6/10 mirror, 16 LSB keep-alive, sink 0.94

The hand estimate was written before the run. From attempt 1 to 2 the
settling shrank by 0.79 against 0.74 estimated, because part of each time
does not depend on the gate line. The VTH node (62.5 kOhm on about 0.6 pF
with the filter capacitor) takes about 0.1 us of the decision into code 1,
and the comparator about 0.25 us at 1 mV. The rest, about 0.7 us at
ff_rc_high, is the gate line and IO1 settling onto I_k, and only that part
is scaled below, with 0.8 of the formula's gain as in attempt 2.

| Change | Effect |
|---|---|
| W 7 to 6 at L 10 | gate area 0.86, gm(I_k) 0.93, gate-line time 0.93 |
| I_k 12 to 16 LSB | gm 1.22 times, log term ln 65 / ln 49 = 1.07, time 0.88 |
| Both, derated | 0.82 on the formula, about 0.86 on the gate-line part |
| Decision into 1, ff_rc_high | 0.35 + 0.68 x 0.86 = 0.94 us |
| Settling 63 to 0, ff_rc_high | 0.28 + 0.72 x 0.86 = 0.90 us |
| Settling and decision at tt, ff_hot, ff_lv_hot | about 0.7 to 0.75 us |
| Span sigma, 40 seeds | full-scale part unchanged in strong inversion, about 0.48 % |
| Mirror margin at code 63, ss_cold | VDSAT up by sqrt(1.053 x 7 / 6) = 1.11, 0.229 to 0.254 V, margin about 0.105 V |
| Residual at code 0, ss_cold | 16 / 12 of attempt 2, 6.5 mV with a sigma of 1.5 mV |
| Supply current at tt | 57.8 uA against 60 uA |

The larger residual moves every trip point up by about 0.8 LSB at ss_cold,
which the function rows (either trip point within 2 LSB of the ideal) must
absorb with half the hysteresis.

The runs below are on the extracted core (settle, dnl) and on the schematic
(ladder, trip, loops), samples 0 unless a seed count is given.

| Figure | Run | tt | ss_cold | ff_hot | ff_lv_hot | ff_rc_high |
|---|---|---|---|---|---|---|
| Settling, worst change | settle | 0.64 us | 0.56 us | 0.72 us | 0.72 us | 0.87 us |
| Decision, worst | settle | 0.72 us | 0.68 us | 0.76 us | 0.75 us | 0.93 us |
| Gain error | dnl | 0.147 % | 0.004 % | 0.193 % | 0.061 % | 0.179 % |
| Mirror devices' margin at code 63 | ladder | | 0.107 V | 0.102 V | | |
| Residual VTH at code 0 | ladder | | 6.12 mV | 6.92 mV | | |
| Rail split, codes 0 to 63 | ladder | | 0.130 V | 0.177 V | | |
| Span sigma, 40 seeds | ladder | | 0.455 % | | | |
| Residual at code 0, 40 seeds | ladder | | 2.19 to 8.09 mV, sigma 1.37 mV | | | |
| Worst trip point from code x 7.8125 mV | trip | | | 1.63 LSB | | 1.61 LSB |
| Supply current | supply | 57.8 uA | | | | |

The worst decision is the change into code 1 from 2 with SENSE 1 mV from
the trip point, and the worst settling the change from 63 into 0, at every
corner. The falling decisions into 3, 6 and 12 took at most 0.76 us at
ff_rc_high. The crossing's figures came out within 0.03 us of the
estimate, the margin and the residual within 0.01 V and 0.4 mV, and tt ran
0.06 us faster than estimated. The trip bench at ff_hot gave 1.43 LSB in attempt 2 and 1.63 LSB
here, so the larger residual took 0.2 LSB of the function rows' margin.

The loops bench at tt gave the phase margins below. The cancel sink is
driven from VG and adds no loop, and the keep-alive leg sits inside the
mirror-input loop, so the two loops of the bench are still every loop of the
core.

| Loop | Code 1 | Code 63 |
|---|---|---|
| Replica bias | 92.2 deg | 92.2 deg |
| Mirror input | 83.1 deg | 80.3 deg |

The 40-seed dnl run at ss_cold was started but stopped, because each seed
took about 3 minutes on this machine, so the run would have taken about
two hours. Its nominal run had finished and gives the gain error at ss_cold
in the table above. The gain_sigma row therefore rests on the ladder span
alone, which is not the row's figure, and stays open.

## 4. Benches on cases that must fail

Each bench changed here was run once on a copy of the project with a
deliberate test bug from tests/faults.

| Bench | Test bug | Corner | Result |
|---|---|---|---|
| ladder (code 0 added) | ladder_keepalive_minimum.patch, keep-alive stack at minimum width | ff_hot | rail_split 0.209 V against 0.2 V, missed |
| settle (falling decisions added) | settle_gate_line_load.patch, 3 pF on X1 | tt | code_change_settling 1.34 us and search_step_decision 1.25 us against 1 us, both missed |

With the 3 pF load the falling decision into 12 from 8 grew from 0.57 to
0.97 us at tt, so the new window moves with the gate line as intended,
although the rows were missed on the older cases first. The settle copy
carried the same extracted core as the tt run of attempt 3 (its trip points
agree with that run to the printed 1 uV).

## 5. Status

code_change_settling and search_step_decision are met with lt_core extracted
at tt, ss_cold and ff_hot and at the crossings ff_lv_hot and ff_rc_high, and
gain_error is met at every corner run (tt, ss_cold, ff_hot, ff_lv_hot,
ff_rc_high). Both settling rows and crossing_settling were taken out of
signoff/pending. gain_sigma stays open until the 40-seed dnl run at ss_cold
is made. crossing_startup stays open at 20.51 us, which the mirror does not
set. The figures will move when lt_cascode's rail amplifier lands, so the
settle bench must be run again at ff_rc_high after that merge.
