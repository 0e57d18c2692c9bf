.. ==============================================================================
.. datasheet.rst  laddertrip programmable trip comparator
.. ==============================================================================

laddertrip datasheet
====================

1. Description
--------------

laddertrip compares SENSE against a threshold of code x 7.8125 mV, set by a
6-bit code from 0 to 492.2 mV, and drives TRIP high when SENSE is above it.
The threshold is made by binary current division of an 8 uA reference in a
grounded-source ladder of nfet_01v8 units, copied by a cascoded lvt PMOS
mirror into a 62.5 kOhm res_high_po resistor. The reference is defined as
0.5 V across a matched copy of that resistor, so the threshold does not depend
on the sheet resistance. A test controller finds the trip code by a six-step
search.

All figures in this datasheet are from the schematic with junction areas and
estimated wire loads, from one ``signoff run signoff/laddertrip.toml`` at tt,
ss_cold and ff_hot. No layout is drawn yet.

2. Operating conditions
-----------------------

The block is specified over the conditions below.

======================  ==================  ============
Parameter               Range               Unit
======================  ==================  ============
VDD                     1.62 to 1.98        V
Temperature             -40 to 85           C
IREF                    8 (0.5 V / R_ref)   uA
SENSE                   -0.1 to 0.6         V
SENSE source impedance  10                  kOhm
ATB load                30 pF, 10 MOhm      (test only)
======================  ==================  ============

3. Characteristics
------------------

The worst values over the three corners are listed below. Mismatch values
are over signoff's 40 fixed seeds.

=================================================  ===================  =============
Characteristic                                     Worst                Limit
=================================================  ===================  =============
DNL                                                -0.096 to +0.147     +-0.5 LSB
DNL, 40 seeds at ss_cold                           -0.284 to +0.126     +-0.5 LSB
INL after endpoint fit                             -0.336 to +0.108     +-1 LSB
Comparator offset sigma                            1.86 mV              4 mV
Hysteresis, HYST_DIS low                           8.8 to 10.6 mV       4 to 20 mV
Hysteresis, HYST_DIS high                          0.03 mV              1 mV
Delay at 10 mV overdrive                           106.2 ns             250 ns
Trip point error, codes 13, 32, 51                 1.39 LSB             2 LSB
Search error                                       +1 code              +-1 code
Search time                                        8.0 us               10 us
Supply current at 1.8 V, 27 C                      52.6 uA              70 uA
Start-up after a 10 us supply ramp                 12.3 us              20 us
Phase margin of the bias and mirror loops          79.6 deg             60 deg
Threshold settling after a code change             0.81 us              1 us
=================================================  ===================  =============

The trip points of the whole circuit sit half the hysteresis (about 5 mV)
above and below the threshold, plus a gain error of 0.4 to 1.4 % at the three
corners and a gain sigma near 1.2 % from the mirror (40 samples at ss_cold).
A keep-alive leg adds 0.05 LSB to every threshold.

4. Normal mode
--------------

CODE follows code_in. After a code change TRIP may be wrong until the
threshold has settled, at most 0.81 us in the settle bench (twelve changes
into and out of codes 0, 1, 2, 4 and 8, across the MSB, and between 0 and
63). A system that blanks TRIP for 1 us after every code change sees no false
trip.

5. Test mode
------------

The tester holds SENSE at DC and HYST_DIS high, sets test_en and pulses
start. The controller applies 100000 for three cycles of the 1 MHz clock,
then decides one bit a cycle, and raises done 8 cycles after the edge that
samples start. result holds until the next start. ATB_EN is held low from
start to done, so a tester channel on ATB cannot load VTH during the search.
The search result is the largest code whose threshold lies below SENSE,
which can be one code above the rising trip code of normal mode, since the
rising trip point carries half the hysteresis.
