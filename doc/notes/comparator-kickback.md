# Comparator kickback on VTH above its target

## 1. Finding

The delay bench prints kick_mv, the largest excursion of the threshold node
(INN, with the real lt_rth) during its input steps: 4.4 mV at tt, 2.6 mV at
ss_cold and 6.5 mV at ff_hot. The block target for kickback is 1 mV. No row
of the specification holds kickback.

## 2. Cause

The steps in that bench are 110 mV at SENSE through 10 kOhm, and they couple
through the gate capacitance of the large lvt input pair (96 um2 a side) as
well as through the decision itself. The figure does not separate the two.

## 3. Status

Open as a block target. The whole-circuit trip, dnl and search benches carry
the kickback in their own figures, and those rows are met. A bench that holds
SENSE still across a decision would separate the decision's part.
