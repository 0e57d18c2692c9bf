# Gain sigma against code-change settling

## 1. Failure

The gain_sigma row holds the spread of the endpoint-fit gain over 40 seeds
at ss_cold to 0.6 %. A scratch DC deck of the core (not kept in the project)
over 40 seeds at ss_cold split the first cut's 1.28 % as follows.

| Source | Sigma |
|---|---|
| Mirror ratio | 1.24 % |
| Ladder total against the replica | 0.17 % |
| R_th against the reference copy | 0.15 % |

The kit draws only a threshold shift for pfet_01v8_lvt (10.9 mV um over the
square root of the area), so in strong inversion the ratio sigma goes as
(gm/Id) / sqrt(W L), which at a fixed current and W/L is 1/L. Area alone
does not help unless L grows with it, and the gate line's capacitance then
grows as L squared.

## 2. Cause of the conflict

Settling into code 0 ends on the keep-alive current I_k alone. In weak
inversion the gate line needs about (n UT C / I_k) ln(1 + I_k / 0.25 LSB)
to bring the threshold within 0.25 LSB, so the time is set by C over I_k.
Every uncancelled I_k moves every threshold up by the same amount.

## 3. Attempt 1: four times the gate area

Mirror devices 10/8, four a side, cascodes 80/2 with the body on the source.
Mirror sigma 0.58 %, total 0.62 % (scratch, 40 seeds, ss_cold). The settle
bench gave 3.19 us at tt for the change from code 63 to code 0.

## 4. Attempt 2: same L, wider devices

Mirror devices 20/8, four a side, eight times the first cut's area. Mirror
sigma 0.54 %, total 0.59 %, no better than attempt 1 as the 1/L law says.
With 15/12 devices the settle bench gave 5.8 us at tt.

## 5. Attempt 3: same gate area, longer L, larger keep-alive

Devices 3.3/6 and 4/6 kept the first cut's area and gave a mirror sigma of
0.78 % (total 0.81 %), but 1.09 to 1.20 us at ff_hot. The committed mirror
uses 4.5/5 with the keep-alive raised from 0.05 to 0.2 LSB, which holds
settling at ff_hot to 0.95 us. The 40-seed dnl run at ss_cold then gave a
gain sigma of 1.17 % (schematic), against 1.1 % for the first cut. The scratch
DC deck had given 0.95 % for 3.6/5 devices on the first ladder. The difference was not traced: the stacked
ladder's smaller units and the comparator are both in the dnl figure and not
in the DC deck.

## 6. Status

Open. Meeting 0.6 % needs about L 8 at the present W/L, so four times the
gate line's capacitance, and a keep-alive near 1 LSB to keep settling. That
keep-alive must be cancelled, which needs a matched NMOS sink at the output.
A sink on VTH cannot work at code 0, where VTH is near 0 V and leaves it no
drain voltage. Matched sinks at the cascode sources (a1 and a2) work at every
code, but lt_mirror has neither VSS nor an NMOS bias among its ports.
