# Planted ladder fault and the model's bit weights

## 1. Fault

tests/faults/ladder_leg_node.patch ties leg 2's source to n3, the node of
leg 3, in place of n4. The layout script draws the core from the cell
netlists, so the fault's build redraws lt_core with the slip, as a designer's
netlist error would reach the layout.

## 2. Rows that see it

The [[fault]] entry names law_dnl_max, whose bench solves the netlist's own
sizes in a fraction of a second and needs no corner. With the patch the law
gives DNL -4.26 to +2.26 LSB and INL -2.78 to +2.78 LSB.

## 3. Model figure

The model bench was run once on a patched copy at tt (`signoff sim
signoff/laddertrip.toml model --corner tt`, lt_core redrawn and extracted,
model before the transfer fit of note "Model trip voltage off by 2.75 mV at
ff_hot"). Bit 2's weight moved from 4.02 to 6.53 LSB and bit 3's from 7.99
to 6.53 LSB, and division_error_max_lsb from 0.04 to 2.53 LSB. The model
still agreed with the faulty transistors (0.67 mV), since it is fitted to
them, so model_agreement alone can never catch a ladder slip.
