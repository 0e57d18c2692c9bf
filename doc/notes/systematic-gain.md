# Systematic gain of the threshold

## 1. Failure

The dnl bench (samples 0, schematic) gave an endpoint-fit gain error of
+0.96 % at tt, +0.44 % at ss_cold and +1.47 % at ff_hot on the first whole
circuit, against the gain_error row of -0.3 to +0.3 %. Those runs are the
failing case of that row.

## 2. Sources

Each stage was measured alone in a scratch DC deck of the core (lt_bias,
lt_ladder, lt_cascode, lt_mirror and lt_rth with the bench reference), with
zero-volt probes in IO1, IO2 and the mirror output, at codes 0 and 63. The
decks are not kept in the project. Each figure is an endpoint gain error in
percent (tt / ss_cold / ff_hot), on the schematic.

| Source | First cut | Stacked ladder, mirror below |
|---|---|---|
| Ladder, I_o1(63) - I_o1(0) against 63/64 of IREF | -0.15 / -0.19 / -0.13 | -0.06 / -0.07 / -0.05 |
| of which ladder total against IREF (replica), keep-alive removed | -0.13 / -0.18 / -0.10 | -0.03 / -0.05 / -0.02 |
| Mirror, output against input current | +1.09 / +0.56 / +1.59 | +0.17 / +0.10 / +0.26 |
| R_th against the reference copy | 0.00 / 0.00 / 0.00 | 0.00 / 0.00 / 0.00 |
| Comparator and ramp (dnl bench less the DC deck) | +0.02 / +0.07 / +0.01 | +0.04 / +0.07 / +0.04 |

The resistor term is zero because the kit's res_high_po has no voltage
coefficient in ngspice and the reference is a copy of lt_rth. Its mismatch
is not zero (0.145 % sigma over 40 seeds at ss_cold).

## 3. Cause in the mirror

At code 63 the mirror devices of the first cut had 0.20 V of source-drain
voltage at tt against 0.24 V of VDSAT, so they were in triode with a gds/Id
near 2 /V. The output cascode sees 0.9 to 1.1 V more drain voltage than the
input cascode, and its drain-induced lowering puts its source about 6 mV
lower, which gave about +1 % alone. The input cascode's collapse at low codes
(note "Mirror input cascode out of saturation at low codes") only moves codes
1 to 8, by a few hundredths of an LSB, and hardly touches the endpoints.

## 4. Fix

VBP is fixed by lt_bias, so the headroom was found in the cascodes. Each
cascode has its body tied to its source in its own n-well, and W/L 45/0.5.
That lowers VSG by about 0.1 V, and the mirror devices keep 0.37 V against
0.20 V of VDSAT at ss_cold and 0.53 V against 0.33 V at ff_hot. Wider and
longer cascodes cut the gain further (+0.13 % at ff_hot with 60/1) but add
their channel charge to the gate line when the input cascode collapses at
code 0, and settling into code 0 grew to 1.7 us at ff_hot.

The dnl bench then gave +0.15 % (tt), +0.10 % (ss_cold) and +0.25 % (ff_hot)
on the merged stacked ladder, samples 0, schematic. The +0.25 % at ff_hot is
the output cascode's drain-induced lowering acting on the mirror devices'
output conductance.
