# Core layout: split units, stacked dummies and own-well cascodes

## 1. Units split into two stacks

The first two-row ladder drew every unit as two stacks of 24/1.5 segments side
by side, so that each unit could sit on both rows, mirrored. The schematic
followed, and the replica in lt_bias kept one stack of 48/1.5 segments. The
endpoint gain then fell from +0.11 % to -0.51 % at ss_cold (dnl bench,
schematic and extracted alike), because the kit's model gives a 24 um device
a slightly different current density from a 48 um one, and the ladder no
longer matched its replica. A real device shows the same kind of width edge
effect. Each unit is again one stack of 48/1.5 segments, as in the replica.
The two units of every series element sit at slots mirrored through the
middle of the array. The single-unit legs and the termination cannot be
common-centroid, so they take the middle columns, with the MSB leg in the
centre.


## 2. Dummies of the stacked units

The first drawing of the stacked ladder failed LVS with 16 transistors more
in the layout than in the schematic. The end dummies were drawn as the same
stacks as the units, with the inner diffusions left bare, so their inner
nodes floated and netgen could not drop them as shorted devices. A dummy is
now drawn with every source and drain contacted and tied to VSS, so each of
its fingers is shorted and ignored. Its poly and diffusion are those of a unit,
which is all that the end units need from it.

## 3. Cascodes in their own wells

With the mirror cascodes' bodies on their sources, each cascode needs a well
of its own. The first try tapped each ring through its own pin into the
routing channel, and the pin's via stack landed within 0.3 um of the source
stripe's, which broke the metal 2, via 2 and metal 3 spacing rules (Magic and
KLayout decks both). The ring is now joined to the source stripe by a short
metal 1 strap under the device, and the devices of such a row sit 1.5 um
apart, so their wells stay separate.
