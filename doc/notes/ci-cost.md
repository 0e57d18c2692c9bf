# Cost of CI

## 1. Budget

The clean-clone CI run of the fourth review took 1,818 s on 8 cores, and
its simulations spent about 11,100 CPU-s: dnl 4,395 over 43 runs, settle
2,370 over 54, comp 1,727 over 369, glitch 811 over 44, delay 577 over 9
and search 518 over 12 (design review R27). The same run held to two cores
took 92.4 minutes. The budget is 7,000 CPU-s of user and system time for
the whole of `.ci/run` and 20 minutes on 8 cores (R32). Every row keeps its
corners, codes, `at` values and seeds, so each run was made cheaper instead.

A run of the unchanged project on a clean clone, timed by /usr/bin/time
while other work shared the machine, took 13,166 CPU-s (12,949 s user,
217 s system) and ended SIGNOFF PASS for both configurations. Its figures
are the "old" figures below. The "new" figures of the dnl, trip and model
benches and of the rows are those of the CI runs that section 9 names. The old and new CPU of
single runs were taken on the same machine and load, by /usr/bin/time
around `signoff sim ... -j 1` or around ngspice alone on the same run deck,
and iteration counts come from ngspice's `rusage`.

## 2. dnl bench

Each code ran its own transient, so it paid an operating point with gmin
stepping (about 280 Newton iterations at tt) before a 4.3 us ramp of 40 mV
(about 255 iterations at a 50 ns maximum step). The operating point was
more than half of the cost, so a narrower ramp alone would have saved only
about a third.

The bench now runs all 64 codes in one transient from one operating point,
with the code counting up through the kit buffers once a period of 2.3 us.
In each period SENSE drops 30 mV under the expected trip point, far below
the falling trip point, for 0.25 us, the code changes, and SENSE moves to
15 mV under and ramps at the same 10 mV/us to 4 mV over the expected trip
point. The sweep file of a code starts 8 mV under it. The expected trip
point is VTH, sampled by an ideal sample-and-hold while SENSE lies 10 mV or
more under it, plus code 0's own distance from its trip point to VTH, taken
during code 0's ramp, which is the old 40 mV ramp. Because VTH is sampled,
the window follows the part's own DNL and gain, and a ladder fault does not
leave it. A window that TRIP misses makes the run repeat with a 50 mV drop
and windows 30 mV under and 20 mV over. The deck still writes one sweep file
a code, so dnl_post.py and the model bench, which runs the same deck, are
unchanged.

A first version ramped straight up from 16 mV under the expected trip point.
In the CI run of that version, 8 of the 40 seeds at ss_cold missed windows in
the narrow pass and repeated with the wide windows, at about 2.5 times the
cost. Their trip points in the wide pass all lay within 0.75 mV of the
expected ones, so the windows were placed well, and the misses were TRIP
still high at a window's start: SENSE stayed under the falling trip point for
only about 0.7 us, with a few mV of overdrive where the hysteresis reaches
11.7 mV. With the 30 mV drop none of the 41 runs at ss_cold repeated, in a
separate run and in the CI run. The ramp's PWL is written by the control
block, because a PWL repeated with `r=` read 0 at the exact start of each
repeat in ngspice 45, a 4 mV dip at the end of every window.

| Run at tt, lt_core extracted | Old | New |
|---|---|---|
| CPU | 89.3 s | 37.9 s (first waveform), 37.4 s (CI run, deck to last file) |
| Newton iterations | about 35,500 | 19,550 (first waveform), 21,745 (CI run) |
| model bench, CPU | 139.7 s | 92.8 s |

The figures moved by more than their printed precision, and the cause is
the trip point's numerical error at a 50 ns maximum step, which both decks
share. With a 10 ns maximum step, the old deck and the first waveform of
the new one agree within 0.029 mV at codes 0 to 15 (0.017 mV rms; the old
deck was run at 10 ns on those codes only). Against the new deck at 10 ns,
the old deck at 50 ns lies from 0.41 mV under to 0.02 mV over it across the
64 codes (0.25 mV rms), and the new deck of the CI run at 50 ns from 0.40 mV
under to 0.03 mV over (0.11 mV rms).
The error depends on the time steps taken
before each trip and not on where the window starts: the old deck with its
window moved by 1 mV gave the same figures within 0.0002 LSB. A DNL figure
is the difference of two such errors over the LSB, so it can move by up to
about 0.1 LSB and typically 0.03 LSB. `.option trtol=1` cut the error to
0.045 mV rms, at 2.3 times the iterations of the new deck, which is more
than the old deck cost, so the 50 ns step stays.

| Figure, at tt | Old (50 ns) | New, CI run (50 ns) | New (10 ns) |
|---|---|---|---|
| dnl_max_lsb | 0.1131 | 0.0798 | 0.0789 |
| dnl_min_lsb | -0.0524 | -0.0481 | -0.0418 |
| inl_max_lsb | 0.0222 | 0.0395 | 0.0061 |
| inl_min_lsb | -0.1381 | -0.0915 | -0.1182 |
| step_min_lsb | 0.9476 | 0.9519 | 0.9582 |
| gain_error_pct | 0.1516 | 0.1898 | 0.1350 |
| model trip_error_max_mv | 0.4490 | 0.4340 | |

At ss_cold the nominal part, seeds 1 to 3 and seed 22, the worst seed of
the DNL rows in both runs, gave these figures.

| Figure, ss_cold | Nominal old / new | Seed 1 old / new | Seed 2 old / new | Seed 3 old / new | Seed 22 old / new |
|---|---|---|---|---|---|
| dnl_max_lsb | 0.0597 / 0.0579 | 0.0589 / 0.0411 | 0.0533 / 0.0525 | 0.0498 / 0.0440 | 0.0719 / 0.0489 |
| dnl_min_lsb | -0.1061 / -0.0850 | -0.1149 / -0.1078 | -0.0552 / -0.1109 | -0.0543 / -0.0515 | -0.1868 / -0.2142 |
| inl_max_lsb | 0.0268 / 0.0531 | 0.0828 / 0.0446 | 0.0068 / 0.0489 | 0.0341 / 0.0160 | 0.1211 / 0.1436 |
| inl_min_lsb | -0.1029 / -0.0752 | -0.0484 / -0.0855 | -0.0928 / -0.0705 | -0.0429 / -0.0553 | -0.1149 / -0.1153 |
| gain_error_pct | 0.0078 / -0.0032 | 0.0739 / 0.0314 | 0.3430 / 0.3675 | 0.1658 / 0.1396 | -0.0107 / 0.0400 |
| largest trip point change | 0.374 mV | 0.324 mV | 0.362 mV | 0.356 mV | 0.327 mV |

Over all 43 runs the largest change of a trip point is 0.392 mV and the mean
rms change 0.18 mV. The rows' figures move as follows.

| Row | Old | New |
|---|---|---|
| dnl_max | 0.1131 (tt) | 0.1088 (ff_hot) |
| dnl_min | -0.1061 (ss_cold) | -0.0850 (ss_cold) |
| dnl_max_mismatch | 0.1409 | 0.1724 |
| dnl_min_mismatch | -0.1868 (seed 22) | -0.2142 (seed 22) |
| monotonic_mismatch | 0.8132 | 0.7858 |
| inl_max / inl_min | 0.0268 / -0.1819 | 0.0531 / -0.1749 |
| gain_error | 0.1969 (ff_hot) | 0.1898 (tt) |
| gain_sigma | 0.4995 % | 0.4941 % |
| model_agreement | 0.449 mV | 0.462 mV |

Two runs were made to see the bench fail. With the window's top set 3 mV
under the expected trip point, on a copy of the first waveform, every code
from 1 to 63 missed its window, the wide pass ran, and its figures lay within 0.36 mV of the 10 ns
reference. With the deliberate test bug tests/faults/ladder_leg_node.patch
applied to a clone (leg 2 on the node of leg 3, core redrawn), the final
deck gave DNL +2.26 and -4.31 LSB, INL +2.78 and -2.84 LSB, a least step of
-3.31 LSB and a gain error of 1.80 % at tt, and every row of the bench missed.

## 3. trip bench

The three codes ran as three transients of 76 us, each with its own
operating point and the controller's clock running throughout. In normal
mode lt_ctrl passes code_in straight to the code, so the clock now runs only
through the reset, and one 133 us run holds the three codes, a slot each.
SENSE ramps at the same 2 mV/us, 20 mV either side of the ideal threshold in
place of 30 mV, which still holds every trip point of either edge within
2.5 LSB of the code.

| Run | Old | New |
|---|---|---|
| CPU at tt | 50.6 s | 24.3 s |
| error_max_lsb, tt | 1.6315 | 1.6312 |
| error_max_lsb, ss_cold | 1.5244 | 1.5251 |
| error_max_lsb, ff_hot | 1.6396 | 1.6397 |
| largest trip point change, three corners | | 0.039 mV |

A copy that applied code 34 in the middle slot, while the post expected 32,
gave 3.62 LSB and missed the function row. The codes are now given once in
the deck, which names each sweep file after its own code, so such a copy
fails on the missing trip_32.txt instead. With the deliberate test bug
tests/faults/ladder_leg_node.patch applied to a clone, code 13's trip point
lies more than 20 mV from the ideal threshold, TRIP never rises in its ramp,
and both function rows are not measured, so they fail.

## 4. settle bench

Each settling case reset the circuit, took its operating point at the old
code, changed the code at 10 us and ran to 30 us. Each decision case took an
operating point, a DC sweep of 91 points for the trip point with HYST_DIS
high, and one or two transients of 16 to 40 us, each with its own operating
point. signoff runs ngspice in its HSPICE compatibility mode, where a DC
sweep solves every point from the start, so the sweep alone cost about 1 s a
point, near 100 s of each decision run.

The case is now built into the netlist from `change` and `code`, so a run
parses once and holds one operating point and one transient (both at 0 still
run every case, through `alterparam` and `reset`). A settling run changes the
code 0.1 us after its operating point and ends 2 us after the change, at the
20 ns step. The final threshold comes from an operating point at the new
code, because 2 us after a change into code 0 the threshold is still up to
0.3 mV from it: the end of the run would have moved 63 to 0 at tt by 12 ns.
A threshold still moving after 1 us still gives a figure above 1 us, or no
exit from the band. A decision run holds every change of both overdrives in
one transient, each 2 us window after a 4 us hold at the old code, and finds
the trip point by halving the same 0.1 mV grid with seven operating points,
which gives the same trip points as the sweep. With 2 us holds the
threshold's tail moved decision times by up to 2.1 ns (code 8, tt).

| Case | Old figure (us) | New figure (us) | Old CPU | New CPU |
|---|---|---|---|---|
| 63 to 0, tt | 0.56632 | 0.566321 | 9.0 s | 4.8 s |
| 63 to 0, ff_hot (the row's worst) | 0.64691 | 0.646908 | 8.6 s | 3.9 s |
| 0 to 1, ss_cold | 0.30506 | 0.305063 | 9.6 s | 4.8 s |
| code 8, ff_hot (the row's worst) | 0.72554 | 0.725595 | 63.0 s | 17.3 s |
| code 1, tt | 0.63301 | 0.63297 | 106.9 s | 23.2 s |
| code 12, ss_cold | 0.52334 | 0.523235 | 96.2 s | 13.4 s |

Every settling figure of the twelve changes at the three corners agrees
within its last printed digit. The decision times move by -0.15 to
+0.06 ns, because each window now follows a 4 us hold in a shared transient
in place of a 6 us hold or its own operating point. The 54 runs took
492 CPU-s of ngspice against 2,370. With the deliberate test bug
tests/faults/settle_gate_line_load.patch applied to a copy, change 63 to 0
at tt gave 1.246 us with both decks and missed the row.

## 5. comp bench

Each run took an operating point for the pair headroom and two 200 us
transients of 40 mV ramps at 0.4 mV/us and a 200 ns step, one with
hysteresis enabled and one with HYST_DIS high, each from its own operating
point. A coarse transient now starts from the operating point at SENSE =
-0.1 V, which gives the headroom figure at its first point, and covers the
old ramps at a 5 us step to place the four trip points within about 2 mV.
A second transient ramps a window of +-2 mV around each at the old
0.4 mV/us and 200 ns step, and switches HYST_DIS through its buffer between
the windows. A trip point outside its window, or less than 0.5 mV into it,
doubles the windows and repeats the run, twice at most.

All 369 runs were run with the new deck. pair_vsd_v is the same in every
run. The largest change from the old run is 0.087 mV in offset, 0.173 mV in
hysteresis and 0.099 mV in hysteresis with HYST_DIS high. A fixed 200 ns
step moves SENSE by 0.08 mV, and the latch can flip up to about a step
early, so the old deck carries that much error too: against a 20 ns
reference at tt and vth 0.25 it read 10.38 and 0.366 mV, where the reference
gives 10.564 and 0.340 mV.

| Figure | Old | New |
|---|---|---|
| offset_sigma, worst (ss_cold, vth 0.49) | 1.6522 mV | 1.6499 mV |
| hysteresis, least (ff_hot, vth 0) | 9.260 mV | 9.294 mV |
| hysteresis_off, largest | 0.375 mV | 0.387 mV |
| pair_headroom, least | 0.2424 V | 0.2424 V |
| CPU of 54 paired runs | 248.4 s | 126.6 s |

The planted fault tests/faults/comp_hyst_polarity.patch, applied to a copy,
gave 10.41 mV with HYST_DIS high at tt and vth 0.25 and missed the row
hysteresis_off.

## 6. delay bench

The trip points came from an 800 us ramp of the whole circuit at a 200 ns
step, and the steps from a 7 us run at a 1 ns step. A coarse transient at a
5 us step now places both trip points, a second one ramps +-1 mV windows at
0.1 mV/us and a 200 ns step with `trtol=1`, and the steps run at the old
1 ns step with the rising step at 50 ns, 1 us holds and an end 0.4 us after
the falling step. Two placements of the windows at tt and vth 0.25 agreed
within 0.0002 mV, while the old ramp placed the trip points up to 0.04 mV
early, and 0.01 mV moves a delay by about 0.07 ns. The figures move by 0.08
to 0.31 ns, all lower.

| Case | Old rise / fall (ns) | New rise / fall (ns) | Old CPU | New CPU |
|---|---|---|---|---|
| tt, vth 0.25 | 112.736 / 108.474 | 112.431 / 108.263 | 44.6 s | 16.9 s |
| ss_cold, vth 0 | 100.377 / 94.877 | 100.161 / 94.630 | 49.7 s | 20.4 s |
| ff_hot, vth 0.49 (the rows' worst) | 118.585 / 114.863 | 118.350 / 114.755 | 47.2 s | 19.4 s |
| all 9 runs | | | 441.5 s | 160.8 s |

With the steps 1 mV past the trip point in place of 10 mV, on a copy, the
rising delay was 455 ns and the falling edge did not come within the run,
so the deck printed an error and every delay row was not measured. A falling
delay above about 350 ns now fails as not measured in place of a figure.

## 7. glitch bench

Each run reset the circuit four times (an operating point at the new code,
a coarse and a fine ramp, and the change), and each `alterparam` and `reset`
expanded the kit's models again, 1.7 to 3.4 s each. The sources are now
changed with `alter`, so nothing is reset. The coarse ramp is written
relative to a threshold sampled at its own operating point, at a 100 ns
step, the fine ramp keeps its 0.2 mV/us and ends at the coarse crossing, and
the change comes at 2 us with SENSE in place 1.3 us before it. The run ends
3 us after the change, TRIP is read 2.9 us after it, and the settled check
of the threshold over the last 1 us stays. The excursion is now taken
against the operating point at the new code, because 3 us after the change
the threshold can still creep by 0.018 mV.

Over all 44 runs trip_wrong is the same (0 in every case), the trip points
move by 0.008 mV at most (ff_hot, 21 to 42) and glitch_mv by 0.00011 mV at
most. The 44 runs took 324 CPU-s against 618 s for the old deck on the same
machine. With SENSE 1 mV beyond the trip point on a copy, change 2 to 1 at
tt gave trip_wrong = 1 with both decks.

## 8. search bench

The held-code slots are 7 us in place of 13 us: TRIP is read low 2.4 us
into the slot, SENSE ramps from 2.5 to 4 us, and TRIP is read at 6.4 us,
which keeps the 2.4 us after the ramp that sets the smallest overdrive
counted as a trip. The clock stops as test mode ends, because lt_ctrl passes
the code straight through in normal mode and every clock edge cost about 20
time steps. A failed read of a slot is now told by its -1 alone, because TRIP
read low can sit 0.14 mV under ground. Every figure of the 12 runs is the
same as before (code_error +1, done_us 8.0071, early_search 0), and the
runs took 287 CPU-s against 392 s. With the held SENSE 10 mV lower on a
copy, the own code fell from 30 to 29 at 250 mV and code_error was 2.

## 9. The CI run

`.ci/run` on a clean clone of the commit that last changed a bench, beside
the shared documents, with CI set and an empty HOME, took 963.7 s (16.1
minutes) and 5,372 CPU-s on 8 cores, against 20 minutes and 7,000 CPU-s.
Both configurations ended SIGNOFF PASS, with 45 of 45 spec items and 5 of 5
planted faults. The run at the bench change before it, before the trip
bench's codes were given once and the settle bench's trip point printed by
one line, gave the same figures, and the same 21,210 transient iterations
in the dnl run at tt, in 786.5 s and 4,538 CPU-s. In the later run most
benches took up to 31 % longer and comp the same, which points at the
machine's speed, not the decks. Every figure of the rows not named above is
the same as in the old run to its last printed digit. The README lists each bench's CPU in the
later run. A run held to two cores was not made; at 5,372 CPU-s it would take
at least 45 minutes.

The run before those two, with the first dnl waveform, took 827.6 s and
4,857 CPU-s, of which the eight repeated seeds took about 300 s. The planted
detector fault reruns the powerup bench at three corners, 276 to 389 s,
which is the largest share of the faults check.
