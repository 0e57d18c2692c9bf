# TRIP released before the threshold was valid

## 1. Failure

With the bench reference following VDD and lt_comp's latch held by READY,
the powerup bench failed at tt, ss_cold and ff_hot. The cases with SENSE at
the final threshold, inside the hysteresis band, ended with TRIP high at codes
1 and 32, and at code 32 the case 20 mV below the threshold went high for
about 3.5 us (tt, schematic, `signoff sim ... powerup --corner tt`).

## 2. Cause

The hold timer of lt_start released READY 3.8 to 5.5 us after VDD passed
90 %, while the threshold needed 12 to 17 us to come within 0.5 LSB. Scratch
decks of the whole circuit at codes 1, 32 and 63 gave these times after 90 %
VDD (schematic):

| Corner  | Code 1  | Code 32 | Code 63 |
|---------|---------|---------|---------|
| tt      | 12.1 us | 13.7 us | 15.9 us |
| ss_cold | 14.2 us | 14.8 us | 17.0 us |
| ff_hot  | 10.5 us | 12.2 us | 14.5 us |

Once the injector has stopped, IREF alone supplies the channel charge of the
ladder and its replica, so VG approaches its final value with a time constant
of about 4 us. At code 1 the mirror gate line also waits near VDD until the
ladder current has formed.

## 3. Attempt 1 (dropped)

The injector was removed, on the view that it only served the first part of
the rise. READY then came 19.3 to 19.9 us after 90 % VDD and the threshold at
code 63 settled in 20.1 us (tt) and 21.4 us (ss_cold), so the injector saves
about 4.5 us and stays.

## 4. Attempt 2 (kept)

The timer capacitor grew from 0.5 pF to five MIM units of 16 by 16 um
(2.6 pF), with the injector back in place. READY then rises 17.5 us (ss_cold),
18.6 us (tt) and 16.5 us (ff_hot) after 90 % VDD, after the threshold at every
code has settled. The powerup bench gave start-up figures of 18.68 us (tt),
17.62 us (ss_cold) and 16.63 us (ff_hot) against 20 us, each set by the
release of TRIP in the case above the threshold. The highest TRIP level in
the cases that must stay low, including IREF absent, was 0.06 V.

The margin was small at both ends: 0.7 us between the threshold at code 63
and READY at ss_cold, and 1.3 us below the 20 us limit at tt.

## 5. Attempt 3 (kept)

The ladder's new unit cut the gate area on VG from about 51,600 to
21,066 um2. The threshold then settled within 0.5 LSB 7.0 to 11.6 us after
90 % VDD over codes 1, 32 and 63 and the three corners (scratch decks,
schematic), with code 1 or 63 the slowest at each corner. The timer went back
to four MIM units (2.1 pF), so READY rises 14.1 us (ss_cold), 14.6 us (tt) and
12.8 us (ff_hot) after 90 % VDD. The powerup bench gave start-up figures of
14.65 us (tt), 14.18 us (ss_cold) and 12.88 us (ff_hot), and at most 0.06 V on
TRIP where it must stay low. The margins are now 2.6 us above the threshold's
settling at ss_cold and 5.3 us below the limit at tt.
