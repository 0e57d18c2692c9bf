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

All figures in this datasheet are from one ``signoff run
signoff/laddertrip.toml`` at tt, ss_cold and ff_hot, with lt_core (ladder,
steering, cascodes and mirror) extracted from its layout with parasitic
capacitance and the other cells on the schematic with estimated wire loads.
The comparator figures come from ``signoff sim signoff/laddertrip.toml comp``
on the same circuit.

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
DNL                                                -0.073 to +0.135     +-0.5 LSB
DNL, 40 seeds at ss_cold                           -0.232 to +0.140     +-0.5 LSB
INL after endpoint fit                             -0.072 to +0.129     +-1 LSB
Endpoint gain error                                +0.11 to +0.29 %
Gain sigma, 40 seeds at ss_cold                    1.15 %
Comparator offset sigma                            1.93 mV              4 mV
Hysteresis, HYST_DIS low                           9.3 to 10.9 mV       4 to 20 mV
Hysteresis, HYST_DIS high                          0.38 mV              1 mV
Delay at 10 mV overdrive                           116.0 ns             250 ns
Trip point error, codes 13, 32, 51                 1.09 LSB             2 LSB
Search error                                       +1 code              +-1 code
Search time                                        8.0 us               10 us
Supply current at 1.8 V, 27 C                      53.8 uA              70 uA
Supply peak, HYST_DIS high, SENSE at threshold     61.1 uA              70 uA
Start-up after a 10 us supply ramp                 14.7 us              20 us
Phase margin of the bias and mirror loops          79.2 deg             60 deg
Threshold settling after a code change             1.31 us              1 us (open)
=================================================  ===================  =============

The trip points of the whole circuit sit half the hysteresis (about 5 mV)
above and below the threshold. A keep-alive leg adds about 0.2 LSB to every
threshold. The gain sigma leaves fewer parts within 2 LSB at code 63 than
the yield stretch row asks; it is open in signoff/pending, as is the
settling after a change into code 0 (1.31 us at ff_hot, 1.14 us at tt).
TRIP is held low after power-up until lt_start has seen the bias form and
its timer has run, and stays low with no reference.

4. Normal mode
--------------

CODE follows code_in. After a code change TRIP may be wrong until the
threshold has settled. In the settle bench (twelve changes into and out of
codes 0, 1, 2, 4 and 8, across the MSB, and between 0 and 63) this takes at
most 0.77 us at ss_cold, 1.14 us at tt and 1.31 us at ff_hot, the slowest
changes being those into code 0. Until that row is closed, a system should
blank TRIP for 1.5 us after a code change.

5. Test mode
------------

The tester holds SENSE at DC and HYST_DIS high, sets test_en and pulses
start. The controller applies 100000 for three cycles of the 1 MHz clock,
then decides one bit a cycle, and raises done 8 cycles after the edge that
samples start. result holds until the next start. ATB_EN is held low from
start to done, so a tester channel on ATB cannot load VTH during the search.
TRIP's decision after a search step, with SENSE 1 mV from the trip point,
takes up to 0.85 us at ss_cold, 1.07 us at tt and 1.14 us at ff_hot against
the 1 us clock period, so a step into a low code can be decided late at the
fast corner; this row is open. The search result is the largest code whose
threshold lies below SENSE,
which can be one code above the rising trip code of normal mode, since the
rising trip point carries half the hysteresis.

6. Layout
---------

The core is drawn by layout/lt_core.py with Magic's device generators and is
shown below, rendered from the GDS by layout/plot_core.py (``make
core_png``). It measures 46,914 um2 and is DRC clean in Magic's and KLayout's
decks and matches its schematic in Netgen (``signoff run
signoff/lt_core.toml``). Its output current has a DNL of -0.071 to +0.118 LSB
over the three corners, from operating points of the extracted cell.

.. image:: lt_core.png
   :width: 100%
