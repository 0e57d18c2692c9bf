# False trip on a code change

## 1. Failure

The glitch bench (one normal-mode code change, hysteresis enabled, SENSE 1 mV
inside the new trip point) gave a false trip at tt with lt_core extracted:
the change from code 62 to 61, SENSE at 482.76 mV against a rising trip point
of 483.76 mV at code 61. The threshold fell from 486.4 mV to 450.7 mV, 28.7 mV
below its final 478.5 mV, for about 0.1 us, TRIP rose at about 10.07 us, and
the hysteresis held it high after the threshold had settled. The changes 61
to 62 and 32 to 31 kept TRIP right in the same run (excursions of 0.12 mV and
below 0.01 mV).

## 2. Cause

The drivers are make-before-break, so for a few ns both switches of a leg
are on and the two rails are joined. The rails sit n UT ln(I_1 / I_2) apart
because both cascodes share VCN (0.12 V at code 62, tt). Joined, the two
cascodes see one source voltage and one gate voltage and split the legs'
current about equally, so IO1 loses about 4 uA while the overlap lasts.

In the extracted core the overlap is longer than on the schematic. A scratch
run of the same change (tt, extracted) showed all four gates of bits 0 and 1
above 1.6 V for about 6 ns, and the rising G line kicking its H neighbour to
1.96 V through the channel wiring. On the schematic the same change gave no
excursion, but a copy with the drivers' pull-downs at L 5 instead of 2 (a
longer overlap) gave 6.6 mV of excursion and the same false trip, so the
schematic's pass rests on a short overlap, not on the topology.

A charge Q taken from IO1 reaches VTH as about Q R_th of overdrive-time area,
because the gate line (about 14 ns at code 61) is faster than the threshold
node (62.5 kOhm with about 0.65 pF, 40 ns). The comparator needs about
1 mV us beyond SENSE to flip (110 ns at 10 mV), so with 1 mV of margin Q must
stay below about 5 fC, and 4 uA may flow for about 1 ns only. Shortening the
overlap cannot hold that over corners and layout.

## 3. Fix and hand estimate

The dump rail IO2 is held at the potential of IO1 by an amplifier that drives
the gate of its cascode, so the overlap joins two nodes at one potential.
While they are joined, both cascode gates are held (VCN, and the amplifier's
compensation capacitor), so the split stays at the old I_1 / I_2 and no
current moves between the rails. Only the amplifier's offset d remains: at
mid-scale, where I_1 = I_2 = 4 uA, the joined node moves by d / 2 and IO1
changes by about I d / (2 n UT), so d = 5 mV gives 0.29 uA, or 2.3 fC over an
8 ns overlap. The offset must therefore stay near 2 mV sigma.

A behavioural amplifier (6 uS into 1 pF) on the schematic with the long
overlap of the L 5 copy removed the excursion: the threshold fell
monotonically to 478.57 mV and TRIP stayed low.

## 4. Attempts

### 4.1 Attempt 1: five-transistor amplifier driving the cascode gate

An lvt PMOS pair (W/L 3/20, wells at VDD) with an nfet_01v8 2/10 mirror load
and a 0.5/5 tail at VBP drove the dump rail cascode's gate directly, with
1.7 pF of lvt MOS capacitance there. The estimate was an offset near 2 mV.
Operating points on the schematic (tt, ss_cold, ff_hot, codes 0 to 63) gave
an IO2 to IO1 difference of -7.8 mV at code 0, tt, and up to 22 mV at code
0, ff_hot, with 1.5 to 4 mV at codes 32 to 63.

The estimate missed the output's range. The cascode's gate must sit at
IO2 plus its V_GS, 0.79 to 1.20 V, which left the output device of the pair
0.23 to 0.27 V of source-drain voltage at code 0 against about 0.2 V of
saturation voltage (the 0.4 uA tail puts the 3/20 pair in moderate
inversion). Its gain fell to 12 to 15 at code 0, and the two sides of the
pair and of the load sat at drain voltages 0.7 V apart, which is a
systematic offset.

### 4.2 Attempt 2: PMOS follower between the amplifier and the cascode gate

A PMOS follower (lvt 4/1 in its own well, fed by a 0.5/5 VBP copy) lifts the
cascode gate one V_SG (about 0.45 V) above the amplifier's output, and the
compensation moves to the amplifier's output, the high-impedance node. The
estimate before the run was an output near the load's diode (0.3 to 0.75 V
against 0.6 V), a source-drain voltage on the pair's output side of about
0.7 V, a gain near 100 at every code, an offset below 3 mV, and a follower
pole near 2 MHz, far above a unity-gain frequency of a few hundred kHz.

The runs agree. Schematic operating points at tt, ss_cold and ff_hot, codes
0, 1, 32, 62 and 63 (build/diag, scratch decks) give an amplifier output of
0.30 to 0.77 V against a diode at 0.60 to 0.63 V, a pair source-drain margin
of 0.61 to 0.99 V, a gain of 111 to 139, and an IO2 to IO1 difference of
-1.3 to +2.5 mV, largest at code 63, ss_cold. The loops bench at tt with the
core extracted gives the dump rail loop 40.8 dB and 81.6 deg at code 1 and
39.7 dB and 75.6 deg at code 63, and leaves the other two loops as before.
The glitch bench at tt with the core extracted, change 62 to 61, gives an
excursion of 1.87 mV (28.7 mV before) and TRIP stays low.

### 4.3 Result over the change set and over mismatch

The glitch bench with the core extracted, twelve changes (falling 62 to 61,
48 to 47, 32 to 31, 16 to 15, 42 to 21 and 2 to 1, rising 61 to 62, 47 to
48, 31 to 32, 15 to 16, 21 to 42 and 1 to 2), kept TRIP right in all 36
cases at tt, ss_cold and ff_hot (`signoff sim signoff/laddertrip.toml glitch`
at each corner). The largest excursions were 1.87 mV (62 to 61, tt), 2.98 mV
(32 to 31, ss_cold) and 1.57 mV (62 to 61, ff_hot).

Eight mismatch seeds at tt on 62 to 61 (`--samples 8`) gave excursions of
0.62 to 3.15 mV, and seeds 2 and 8 (2.95 and 3.15 mV) tripped falsely. The
bench sets SENSE 1 mV inside a trip point that its 0.2 mV/us ramp reads about
0.5 mV late, so the margin in these cases is nearer 0.5 mV than 1 mV. The
row code_change_trip_mismatch holds this case. It was met by attempt 6
(section 4.6).

### 4.4 Cause of the remaining excursion

On seed 2 an ideal amplifier in place of the drawn one (a VCVS of gain 1e5
from IO1 less IO2, scratch deck) still gave 2.76 mV, and an imposed offset
moved the excursion by about 0.8 mV per mV, so the amplifier's offset is not
the main part. The schematic gives 0.10 mV on the same change. Removing the
extracted capacitors from the scratch netlist by group (tt, nominal) gave the
excursion below, so the remaining part comes from the wiring of the leg
drains and of the switch gates.

| Capacitors removed | Excursion | Rail kick |
|---|---|---|
| none | 1.56 mV | 31 mV |
| all wiring | 0.02 mV | 11 mV |
| gate-line couplings only | 3.1 mV | |
| IO1 and IO2 | 2.2 mV | 33 mV |
| X1 and XG | 1.0 mV | |
| X2 to X1 and XG | 1.56 mV | |

The rising switch gates lift the two rails by about 30 mV for some 10 ns
through the switches and the channel wiring, which cuts the heavy rail
cascode's current while it lasts, and the leg drains' wiring (33 fF between
l0 and l1 alone) must be recharged from the rails once the leg has moved.

### 4.5 Attempts on the switch drivers and their wiring

Each attempt below is the extracted glitch bench, tt, 62 to 61, nominal and
eight seeds. Attempts 3 to 5 were not kept, and the drivers stay as drawn
before. Attempt 6 is kept.

| Attempt | Hand estimate | Nominal | Eight seeds |
|---|---|---|---|
| 3. G and H with equal fast edges (pull-downs 0.42/0.15), so the kicks of opposite edges cancel | rail kick below 10 mV, excursion below 0.5 mV | 2.31 mV; rail kick 7.7 mV | 1.65 to 2.85 mV, no false trip |
| 4. Switches on at once and off after two long inverters (NAND drivers), so both are fully on for a few ns and the leg drain stays at the rails | excursion below 0.3 mV | 17.4 mV, false trip | every seed 15.7 to 18.2 mV |
| 5. As 3, pull-downs 0.42/0.5 so the gates cross above 1.2 V | excursion 0.5 to 1 mV | 3.55 mV, false trip | 2.67 to 4.36 mV |
| 6. Drive tracks and spines behind rail shields (section 4.6) | nominal below 0.5 mV, seeds below 1.5 mV | 0.21 mV | 0.20 to 0.22 mV, no false trip |

Attempt 4 failed because its off edges came some 50 to 120 ns late, and for
that long the rising edges' kick was left uncancelled: the joined rails
stayed 20 mV high and the threshold fell 26 mV. Attempt 3 cancelled the kick
but moved the excursion to the leg drains, which dip while both gates are
half on; removing the leg drains' capacitors from its netlist gave 0.19 mV.
A driver that both cancels the kick and keeps the leg drain at the rails
needs the opposite edges matched to well under 1 ns at a crossing above
1.2 V; attempt 5 aimed at that and missed, so the kick and the drain charge
are not yet predicted well enough by hand to size it.

### 4.6 With the 16 LSB keep-alive of the mirror

The mirror's gate line was then made fast and matched with a cancelled
keep-alive of 16 LSB (note "Mirror gate line with a cancelled keep-alive"),
so IO1 carries at least 2 uA at every code and its cascode holds the rail
with about ten times the conductance it had at the low codes. The same
glitch runs on the merged circuit (lt_core extracted, drivers as drawn
before) gave the excursions below, and TRIP kept its state in every case.

| Run | Largest excursion | False trips |
|---|---|---|
| tt, twelve changes | 1.14 mV (62 to 61) | 0 of 12 |
| ss_cold, twelve changes | 1.25 mV (62 to 61) | 0 of 12 |
| ff_hot, twelve changes | 1.07 mV (62 to 61) | 0 of 12 |
| tt, 62 to 61, eight seeds | 0.76 to 1.64 mV | 0 of 8 |

The row code_change_trip_mismatch is therefore met and left signoff/pending.
The leg drain and gate wiring of section 4.4 still set most of what was
left, which attempt 6 below removed.

### 4.7 Attempt 6: channel and spine order of the drive nets

On the core before the mirror change, two scratch runs of the extracted deck
(tt, nominal, 62 to 61, excursion 1.56 mV as drawn) split the wiring's share. Removing every capacitor between
the drive nets (D, the drivers' inner nodes, G and H) and the legs or rails
(l0 to l5, IO1, IO2) gave 0.13 mV and halved the rail kick to 15 mV.
Removing those between the drive nets and the mirror and amplifier nets
(XG, X1, X2, VCN, RG, the amplifier's nodes) gave 0.83 mV. In the drawn core
every G track lies next to its own leg drain's track, and the G0 spine next
to the amplifier's diode node.

The steering channel is reordered so that the legs and rails lie below, then
VSS and VG, then a pinless VDD shield track, and the drive tracks on top.
The rail tracks of a channel with drive nets span the channel. The drive
spines lie outermost, beyond the VSS and VDD spines. The estimate before the
run was a nominal excursion below 0.5 mV and the eight seeds below 1.5 mV,
because the amplifier offset's share (about 0.8 mV per mV) is left.

The run (`signoff sim signoff/laddertrip.toml glitch --corner tt --at
change=6261`, core extracted, build/g2) gave 0.21 mV nominal and 0.20 to
0.22 mV over the eight seeds, and TRIP stayed low in all nine cases. The
seeds spread far less than the estimate allowed. With the drive edges no
longer kicking the rails, the joined rails stay at one potential during the
overlap, so the amplifier's offset moves almost no charge.

## 5. Result

With attempt 6, on the core before the mirror change, the glitch bench kept TRIP right in all 36 cases of the
twelve changes at tt, ss_cold and ff_hot (`signoff sim
signoff/laddertrip.toml glitch --corner C --samples 0 --at change=...`,
core extracted, build/g12_tt, build/g12_ss_cold and build/g12_ff_hot). The
excursions in mV are listed below.

| Change | tt | ss_cold | ff_hot |
|---|---|---|---|
| 62 to 61 | 0.21 | 0.40 | 0.16 |
| 48 to 47 | 0.03 | 0.05 | 0.02 |
| 32 to 31 | 0.02 | 0.33 | 0.02 |
| 16 to 15 | 0.02 | 0.03 | 0.03 |
| 42 to 21 | 0.68 | 0.85 | 0.73 |
| 2 to 1 | 0.07 | 0.10 | 0.07 |
| 61 to 62 | 0.16 | 0.28 | 0.13 |
| 47 to 48 | 0.04 | 0.05 | 0.03 |
| 31 to 32 | 0.03 | 0.04 | 0.03 |
| 15 to 16 | 0.03 | 0.04 | 0.03 |
| 21 to 42 | 0.59 | 0.75 | 0.63 |
| 1 to 2 | 0.12 | 0.16 | 0.11 |

The largest excursion is now the change 42 to 21, where every bit flips.
Eight mismatch seeds at tt on that change (`--samples 8 --at change=4221`,
build/g4221_mc) gave 0.66 to 0.69 mV, and TRIP stayed low in all eight.

The settle bench at tt with the reordered core (`signoff sim
signoff/laddertrip.toml settle --corner tt`, build/settle_tt) gave
code_change_settling 1.12 us and search_step_decision 0.94 us, against
1.14 us and 1.07 us recorded for the core before. No other corner of the
settle bench was run.

On the merged core (attempt 6 with the 6/10 mirror and its 16 LSB
keep-alive) the glitch bench at tt (`signoff sim signoff/laddertrip.toml
glitch --corner tt`, core extracted) kept TRIP right in all twelve changes,
with excursions of 0.46 mV at most (21 to 42) and 0.44 mV on 42 to 21, and
the eight seeds on 62 to 61 gave 0.18 to 0.20 mV. The loops bench at tt gave
a least phase margin of 75.2 deg (dump rail loop, code 63). The other
corners of the merged core come from the CI run that the README names.

## Bench failure: the change 201 ran as 2 to 0

ngspice 45 reads a parameter given as 201 as 201 - 2.8e-14 (a scratch deck
printed the difference; 1615 came out 2.3e-13 high, the other changes
exact). The glitch bench split the change with floor(), so the new code was
floor(0.99999...) = 0, and every earlier run of its change 201 held the
change from 2 to 0 in place of 2 to 1. The settle bench, split into one case
a run, likewise refused its change 201 as selecting no case. Both benches now
round the parameter before they use it. The glitch bench at tt with
change=201 now prints "change 2 to 1": trip point 19.25 mV, SENSE
18.25 mV, excursion 0.013 mV, TRIP stays low, and the eight seeds of the
mismatch row hold (schematic with lt_core extracted, `signoff sim
signoff/laddertrip.toml glitch --corner tt --at change=201`). The other
corners run in CI.

Both changed benches were run once on a case that must fail, each on a copy
of the project at tt (schematic with lt_core extracted). The glitch bench
with SENSE placed 1 mV beyond the new trip point in place of 1 mV inside it
(change 201) gave code_change_trip 1, missed. The settle bench, now one
case a run, with 3 pF added on the mirror gate line X1 gave 1.25 us for the
change 63 to 0, which misses the 1 us row; the CI run gives 0.65 us at
ff_hot without it.
