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

The amplifier is a five-transistor stage with an lvt PMOS pair whose wells
are at VDD, because the body effect raises the tail to about V_IO1 + 0.85 V
and gives the output the room it needs, up to V_IO1 + V_GS(8 uA) of the
cascode, about 0.9 V at ss_cold. Its estimate is as follows.

| Item | Value |
|---|---|
| Tail, a VBP copy | 0.4 uA |
| Pair, W/L 10/6 | sigma V_T 1.4 mV each, about 2 mV for the pair |
| Load, nfet_01v8 W/L 2/10 | its share of the offset below 1 mV |
| gm of the pair, weak inversion | about 6 uS |
| Compensation at the cascode gate | 2 pF of lvt MOS capacitance |
| Unity-gain frequency | 6 uS / 2 pF, 3e6 rad/s |
| Follower pole at code 63, I_2 = 0.125 uA | 3.7 uS / 0.38 pF, about 1e7 rad/s |
| Phase margin | about 73 deg |
| Slew for code 63 to 0 (0.17 V) | 0.85 us, IO2 below IO1 meanwhile as today |

A behavioural amplifier (6 uS into 1 pF) on the schematic with the long
overlap of the L 5 copy removed the excursion: the threshold fell
monotonically to 478.57 mV and TRIP stayed low.
