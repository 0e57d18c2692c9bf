# Model yield below the stretch limit

## 1. Failure

The yield bench (`signoff sim signoff/laddertrip.toml yield --corner
ss_cold`) gives 99.41 % of 10,000 model parts within 2 LSB at every code,
against the stretch limit of 99.7 % and the aim of 99.99 %. Every part meets
the DNL, monotonicity and INL limits. The failing parts lie at the top codes.

## 2. Cause

The block Monte Carlo (40 instances each, one fixed seed) gives a mirror
ratio sigma of 0.95 %, against 0.29 % for a ladder unit, 0.11 % for one
lt_rth and 1.91 mV for the comparator's midpoint. At code 63 the mirror alone
gives 0.60 LSB of sigma, and with the offset and the +0.2 LSB keep-alive
shift a part is out at about 3.2 sigma. This is the gain sigma row's cause
(note "Gain sigma against code-change settling").

## 3. Attempts

1. First cut of the bench, 16 instances a block: 99.69 %. Its mirror sigma
   of 0.83 % was an estimate from too few samples, so the bench was moved to
   40 instances a block, which gave 99.41 %. No circuit changed.
2. to 4. The three mirror attempts of note "Gain sigma against code-change
   settling" (four times the gate area, wider devices at the same L, longer
   L with a larger keep-alive) are the attempts on this row's cause. Each
   lowered the ratio sigma to 0.54 to 0.78 % but broke the settling row
   (3.2 to 5.8 us, or 1.09 to 1.20 us at ff_hot), so none is committed.

No new circuit attempt was made for the yield itself. The fix named there, a
larger mirror whose gate line is kept fast by a keep-alive near 1 LSB that is
cancelled at VTH, needs a port change of lt_mirror and stays open.
