# Mirror gate line with a cancelled keep-alive

## 1. Design

The mirror devices get four times the gate area at the same W/L (four 9/10
lvt fingers a side in place of 4.5/5), so the ratio sigma halves. The
keep-alive leg of lt_ladder is raised from 0.2 LSB to 8 LSB (about 1 uA into
IO1), which keeps the gate line fast at every code. Its copy at the output is
cancelled by a sink at the output cascode's source (a2), a quarter-width copy
of the ladder unit stack at VG, drawn beside the keep-alive leg. The sink is
made 6 % narrower than the keep-alive leg on purpose. A sink larger than the
keep-alive's copy would pull a2 down and collapse the output cascode at code
0, so a residual of about 0.5 LSB is left at every code. That residual is an
offset and does not enter the endpoint-fit gain.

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
