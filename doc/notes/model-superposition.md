# Model trip voltage off by 2.75 mV at ff_hot

## 1. Failure

The first model summed the output current of each bit alone, measured with
VTH held at 0.25 V, and scaled the sum by the mirror's output conductance
against VTH. The model bench (`signoff sim signoff/laddertrip.toml model`,
lt_core extracted) gave a worst difference from the transistors' rising trip
points of 0.62 mV at tt, 0.42 mV at ss_cold and 2.75 mV at ff_hot, against
the specification's 2 mV. The difference grew with the number of bits set,
not with VTH: code 31 read 1.7 mV high at ff_hot and code 32 on the same
threshold read 0.0 mV.

## 2. Cause

At VTH held, code 63 at ff_hot gave 0.54 % less output current than the sum
of its six bits alone. The current steered to I_o1 moves the rail under its
cascode, and the rails differ by up to 0.17 V (rail_split at ff_hot), so the
legs on the heavier rail carry slightly less. The loss depends on the
steered current, not on which bits carry it.

## 3. Fix

The generator is fitted as ladder division followed by a transfer
I = S (1 + a s + b s^2), with S the steered current and s = S / S(63), from
18 codes at VTH held (every single bit, the runs of ones from below and
above, and codes 12 and 24). The fit is a Gauss-Newton on nine parameters
in laddertrip/model.py. The model bench then gave 0.416 mV at tt, 0.230 mV at
ss_cold and 0.428 mV at ff_hot.

## 4. Bench on a case that must fail

On a scratch copy whose model took the falling trip point for the rising
one, the model bench at tt gave 16.37 mV and the model_agreement row was
missed. The yield bench's own figure, 99.41 %, misses its stretch limit as
it stands.
