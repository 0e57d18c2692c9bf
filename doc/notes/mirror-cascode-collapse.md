# Mirror input cascode out of saturation at low codes

## 1. Failure

In the first whole-core DC runs (scratch decks, not kept in the project), the input cascode of lt_mirror had 2 to 30 mV
of source-drain voltage at code 1 (tt and ff_hot), because VBP is fixed while
the mirror gate X1 rises towards VDD as I_o1 falls 64 times. The input device
then sees a different drain voltage from the output device.

## 2. Effect

The ratio error is a gain change that grows at low currents. In the core DC
runs it gave INL of -0.16 LSB at tt and -0.32 LSB at ff_hot after the
endpoint fit, inside the limit of 1 LSB. DNL stayed within 0.15 LSB.

## 3. Status

Left as it is in the first cut. A VBP that follows the input current is the
fix to try when the mirror is polished.

The cascodes now have their bodies on their sources and W/L 45/0.5, which
cures the mirror devices' headroom at code 63 but not the collapse at low
codes. In the scratch DC deck the mirror ratio at code 8 is still +1.3 % at
ff_hot and +0.4 % at tt, about 0.1 LSB at that code.
