# Core layout: stacked dummies and own-well cascodes

## Dummies of the stacked units

The first drawing of the two-row ladder failed LVS with 16 transistors more
in the layout than in the schematic. The end dummies were drawn as the same
stacks as the units, with the inner diffusions left bare, so their inner
nodes floated and netgen could not drop them as shorted devices. A dummy is
now drawn with every source and drain contacted and tied to VSS, so each of
its fingers is shorted and ignored. Its poly and diffusion are those of a unit,
which is all that the end units need from it.

## Cascodes in their own wells

With the mirror cascodes' bodies on their sources, each cascode needs a well
of its own. The first try tapped each ring through its own pin into the
routing channel, and the pin's via stack landed within 0.3 um of the source
stripe's, which broke the metal 2, via 2 and metal 3 spacing rules (Magic and
KLayout decks both). The ring is now joined to the source stripe by a short
metal 1 strap under the device, and the devices of such a row sit 1.5 um
apart, so their wells stay separate.
