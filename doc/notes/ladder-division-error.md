# Ladder division error in moderate inversion

## Failure

The first cut of lt_ladder used units of W/L 10/15 at about 4 uA each, in
moderate inversion. The runs below are scratch DC decks of the ladder and core
with the kit's corner models, which are not kept in the project. A DC run of
the ladder alone at tt, with both rails forced to 0.4 V, gave 33.3 LSB at code
32 instead of 32, a DNL near +1.6 LSB at the MSB transition. Forcing the rails
to 0.2 V and 0.9 V moved the error by less than 0.5 LSB, so channel-length
modulation was not the cause.

## Cause

Current division is exact only when each device's current is a difference
f(VG, VS) - f(VG, VD) of one function. The kit's BSIM4 cards are referenced to
the source: the body effect and the mobility reduction both change with the
source voltage of the upper ladder nodes, so the split at every node drifts.
Wider units (weak inversion) reversed the sign of the error at the MSB and
left the LSB end up to 30 % high (leg 0 at 1.29 units in place of 1 with W/L
16), with the same pattern at tt, ss_cold and ff_hot.

## Fix

Units of W/L 160/10 keep the whole ladder in weak inversion, where the error
is nearly the same at every corner. The series elements stay two 160/10
units, and the legs and the termination take widths that null the error at
tt (from the LSB end: 53, 83.5, 117, 145, 162, 168, termination 53). The
widths came from four fixed-point passes of a DC run (each leg width scaled by
its ideal over its measured share). With the cascodes at a fixed 1.0 V drain,
DNL of the ladder current was then within -0.11 to +0.14 LSB at tt, ss_cold
and ff_hot. The replica in lt_bias carries the same widths.
