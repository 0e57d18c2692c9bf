# Ladder division error and the stacked unit

## 1. Design

Every leg, series element and the termination of lt_ladder is one
lt_ladder_unit at the nominal ratios (leg 1 unit, series 2 units in parallel,
termination 1 unit). The unit is eight nfet_01v8 segments of 48/1.5 um in
series, W/L 4 and 576 um2 of gate, with the inner diffusions shared. The
replica in lt_bias is built from an identical unit. No width is corrected.

Solved as a network of W/L conductances (the charge-sheet law, bench
`ladder_law`), the netlist divides exactly: DNL and INL are 0.0000 LSB. The
dnl bench on the schematic (`signoff sim signoff/laddertrip.toml dnl --corner
C --samples 0`, commit 48e319f) gave the figures below.

| Corner  | DNL max (LSB) | DNL min (LSB) | INL max (LSB) | INL min (LSB) | Gain   |
|---------|---------------|---------------|---------------|---------------|--------|
| tt      | +0.088        | -0.038        | +0.000        | -0.246        | 1.0106 |
| ss_cold | +0.030        | -0.065        | +0.056        | -0.068        | 1.0055 |
| ff_hot  | +0.115        | -0.075        | +0.040        | -0.354        | 1.0157 |

## 2. Failure

The first cut used units of W/L 10/15 in moderate inversion and gave DNL near
+1.6 LSB at code 32 (scratch DC decks with the kit's corner models, not kept).
The second cut moved to single 160/10 units and narrowed the legs and the
termination to 53, 83.5, 117, 145, 162, 168 and 53 um from the LSB end, which
nulled the error at tt in the kit's model (dnl bench at tt, samples 0: +0.058
and -0.037 LSB). Those sizes cancel an error of the model, not of the device.
Solved under the charge-sheet law they give DNL +1.87 LSB at code 32 and INL
-1.05 to +1.05 LSB (`python3 -m laddertrip.law` on lt_ladder.spice of commit
3a4c8d8).

## 3. Cause

In the kit's nfet_01v8 model a single device does not carry f(VS) - f(VD) of
one function near pinch-off. A unit at VS = 50 mV and VDS = 20 mV carries
between 18 % less and 24 % more than the difference of two saturated units,
depending on L and W/L. In weak inversion, at every node the series element
takes a little more than its half. The error compounds towards
the LSB end. The unit sweep (note "Ladder unit sweep") found no single-device
L and W/L at which nominal ratios meet the DNL limit at tt, ss_cold and ff_hot
together; the best worst case was about 0.5 LSB, and the sizes that came near
it either had about 10 um2 of gate or needed widths corrected by 3 to 11 %,
and a correction made at tt still left -0.55 LSB at ss_cold.

The error sits at the drain end of the channel. Split into 2, 4 and 8 equal
segments, a unit of L 8 um and W/L 6 at tt (rail 0.33 V) shows 6.3, 3.0 and
0.8 % in the same test against 11.0 % for one device, and the bit errors fall
in proportion (bit 0 from +17 % to +1.1 %).

## 4. Fix

Each unit is a stack of eight segments. Under the charge-sheet law a stack of
equal segments is exactly one device of the summed length, so the ratios that
the law sets hold for the silicon either way. The stack only confines the
model's pinch-off error to the top eighth of the channel. The DNL and INL
figures above are the model's; the law figure needs no model.

The gate area was sized on the 40-seed rows at ss_cold with the ladder alone.
The first such run, with the rails at 0.27 V before the rail bias was raised,
gave a worst DNL of -0.30 LSB for W/L 4 at L 12 um and -0.41 LSB at L 8 um.
The same run at the present mid-code rail of 0.39 V (`make unit_mismatch`)
gave the figures below. L 12 um was kept so that about a quarter of an LSB
remains for the extracted core, on which the DNL rows finally stand. L 16 um
gains 0.04 LSB for 78 % more gate.

| Segments | L (um) | W/L | Gate (um2) | Bit 5 sigma (%) | DNL max, worst | DNL min, worst |
|----------|--------|-----|------------|-----------------|----------------|----------------|
| 8        | 8      | 4   | 256        | 0.229           | +0.231         | -0.337         |
| 8        | 8      | 6   | 384        | 0.205           | +0.154         | -0.371         |
| 8        | 12     | 4   | 576        | 0.156           | +0.156         | -0.228         |
| 8        | 12     | 6   | 864        | 0.140           | +0.069         | -0.283         |
| 8        | 16     | 4   | 1024       | 0.118           | +0.102         | -0.189         |
| 8        | 16     | 6   | 1536       | 0.106           | +0.021         | -0.255         |

The VG line now carries 21,066 um2 of gate (ladder 9,792, replica 9,792,
bias copies 1,440, keep-alive 42) against about 51,600 um2 before.

## 5. Mismatch on the whole circuit

The dnl bench with 40 seeds at ss_cold (`signoff sim signoff/laddertrip.toml
dnl --corner ss_cold --samples 40 -j 3`, schematic, commit 48e319f, 41
minutes) gave the figures below.

| Figure               | Worst of 40 seeds | Seed | Limit       |
|----------------------|-------------------|------|-------------|
| DNL max              | +0.119 LSB        | 30   | +0.5 LSB    |
| DNL min              | -0.223 LSB        | 18   | -0.5 LSB    |
| Least step           | 0.777 LSB         | 18   | 0 LSB       |
| INL min, INL max     | -0.712, +0.685 LSB | 4, 28 | -1, +1 LSB |

The DNL at code 32 had a sigma of 0.079 LSB over the seeds, and the worst
DNL agrees with the ladder-only sweep (-0.223 against -0.228 LSB). The INL
spread over the seeds was not broken down by block.
