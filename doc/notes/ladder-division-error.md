# Ladder division error and the stacked unit

## Design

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

## Failure

The first cut used units of W/L 10/15 in moderate inversion and gave DNL near
+1.6 LSB at code 32 (scratch DC decks with the kit's corner models, not kept).
The second cut moved to single 160/10 units and narrowed the legs and the
termination to 53, 83.5, 117, 145, 162, 168 and 53 um from the LSB end, which
nulled the error at tt in the kit's model (dnl bench at tt, samples 0: +0.058
and -0.037 LSB). Those sizes cancel an error of the model, not of the device.
Solved under the charge-sheet law they give DNL +1.87 LSB at code 32 and INL
-1.05 to +1.05 LSB (`python3 -m laddertrip.law` on lt_ladder.spice of commit
3a4c8d8).

## Cause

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
segments, a unit of L 8 um and W/L 6 at tt shows 6.3, 3.0 and 0.8 % in the
same test against 11.0 % for one device, and the bit errors fall in
proportion (bit 0 from +17 % to +1.1 %).

## Fix

Each unit is a stack of eight segments. Under the charge-sheet law a stack of
equal segments is exactly one device of the summed length, so the ratios that
the law sets hold for the silicon either way. The stack only confines the
model's pinch-off error to the top eighth of the channel. The DNL and INL
figures above are the model's; the law figure needs no model.

The gate area was sized on the 40-seed rows at ss_cold with the ladder alone
(`make unit_mismatch`). Of the stacks swept, W/L 4 at L 12 um gave a worst
DNL of -0.30 LSB, L 8 um gave -0.41 LSB, which leaves too little for the rest
of the circuit, and L 16 um gained 0.04 LSB for 78 % more gate. The VG line
now carries 21,066 um2 of gate (ladder 9,792, replica 9,792, bias copies
1,440, keep-alive 42) against about 51,600 um2 before.
