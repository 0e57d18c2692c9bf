# Settling on the extracted core

## 1. Failure

With lt_core extracted (parasitic capacitance), the settle bench of one
`signoff run signoff/laddertrip.toml` gave code_change_settling 1.31 us at
ff_hot and 1.14 us at tt, and search_step_decision 1.14 us at ff_hot and
1.07 us at tt, against 1 us. ss_cold met both (0.77 and 0.85 us). On the
schematic the same circuit gave 0.95 us at ff_hot. The worst change is from
code 63 into code 0, then 8 into 0. The crossings ff_rc_high and ff_lv_hot
gave 1.65 and 1.31 us (doc/crossings.rst).

## 2. Cause

A change into code 0 ends on the keep-alive current alone, which has to
carry the mirror gate line and the collapsed input cascode back into
conduction. The extracted core adds capacitance on those nets (the cascode
wells, the steering switches' drains on IO1 and the gate line's wiring), and
the settling time grows with it. Which of them weighs most was not
separated by a run. The time goes roughly as
(C / I_k) ln(1 + I_k / 0.25 LSB), so raising an uncancelled keep-alive from
0.2 to 0.5 LSB would save only about a quarter, while moving every threshold
up by another 0.3 LSB.

## 3. Attempts

1. Keep-alive 0.05 LSB, mirror 5/4 (first cut): 1.42 us into code 1 on the
   schematic (note "Slow threshold settling into code 1").
2. Keep-alive raised to 0.2 LSB with the 4.5/5 mirror (note "Gain sigma
   against code-change settling"): 0.95 us at ff_hot on the schematic,
   1.31 us extracted.
3. Larger mirrors for the gain sigma (the same note, attempts 1 and 2):
   3.2 to 5.8 us, dropped.

## 4. Status

Open, in signoff/pending. The fix in view is a keep-alive near 1 LSB whose
copy is cancelled by matched sinks at the mirror's cascode sources, which
needs VSS and an NMOS bias among lt_mirror's ports. It would also serve the
gain sigma row.
