.. ==============================================================================
.. datasheet.rst  laddertrip programmable trip comparator
.. ==============================================================================

laddertrip datasheet
====================

1. Description
--------------

laddertrip compares SENSE against a threshold of code x 7.8125 mV, set by a
6-bit code from 0 to 492.2 mV, and drives TRIP high when SENSE rises above
it. The threshold is made by binary current division of an 8 uA reference in
a grounded-source ladder of nfet_01v8 units, copied by a cascoded lvt PMOS
mirror into a 62.5 kOhm res_high_po resistor. The reference is 0.5 V across
a matched copy of that resistor, so the threshold does not depend on the
sheet resistance. A PMOS-input comparator with switchable hysteresis makes
the decision, and a test controller finds the trip code by a six-step
search.

Each figure below names its source. "CI" is the run of ``signoff run
signoff/laddertrip.toml`` that `.ci/run` makes, at tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and
cap low), with lt_core (ladder, steering, cascodes and mirror) extracted
from its layout with parasitic capacitance and the other cells on the
schematic with estimated wire loads. "Model" figures come from the Python
model of section 6, fitted by the same run's model and yield benches.
"Curves" figures come from ``make curves`` (sweeps/curves.toml).

2. Pins
-------

The analog top level is cells/laddertrip.spice. Its pins are listed below.

==========  ============  =================================================================
Pin         Direction     Description
==========  ============  =================================================================
VDD, VSS    supply        1.62 to 1.98 V
IREF        input         8 uA from the system reference (0.5 V over an lt_rth copy)
REF_OK      input         1 once the system reference is within 1 % of its value, from VDD
SENSE       analog input  -0.1 to 0.6 V, from a source of up to 10 kOhm
D0 to D5    input         threshold code, from lt_ctrl's code output
HYST_DIS    input         1 disables the hysteresis
ATB_EN      input         1 connects VTH to ATB
ATB         analog out    threshold test pin, for a tester only
TRIP        output        1 while SENSE is above the threshold
READY       output        1 once REF_OK is high, the bias has formed and VDD is above the
                          supply detector, and the hold timer has run since
==========  ============  =================================================================

The controller rtl/lt_ctrl.sv drives D0 to D5 and ATB_EN. Its ports are
listed below.

============  =========  ===============================================================
Port          Direction  Description
============  =========  ===============================================================
clk           input      1 MHz test clock
rst_n         input      asynchronous reset, active low
test_en       input      1 selects test mode
start         input      starts a search while test_en is high
code_in[5:0]  input      code passed to the ladder in normal mode
atb_req       input      request for the ATB test mux
trip          input      TRIP of the comparator
ready         input      READY of the top level, taken in through two flops
code[5:0]     output     ladder code, code_in in normal mode and the trial code in test mode
atb_en        output     atb_req, held low while a search runs
result[5:0]   output     trip code found by the last search
done          output     1 from the end of a search until the next start, low while READY is low
============  =========  ===============================================================

3. Operating conditions
-----------------------

The block is specified over the conditions below.

======================  ==================  ============
Parameter               Range               Unit
======================  ==================  ============
VDD                     1.62 to 1.98        V
Temperature             -40 to 85           C
IREF                    8 (0.5 V / R_ref)   uA
REF_OK                  high only with      IREF within 1 %
SENSE                   -0.1 to 0.6         V
SENSE source impedance  up to 10            kOhm
ATB load                30 pF, 10 MOhm      (test only)
======================  ==================  ============

4. Characteristics
------------------

The table below gives the typical value (tt) and the worst value over the
three corners, bench parameters and signoff's fixed mismatch seeds, with
lt_core extracted and the other cells on the schematic. "CI" is the run of
this revision that the README names (section 2.1); the other sources are
named in the table. Every threshold figure is untrimmed.

=================================================  ==========  ===================  =============  ===================
Characteristic                                     Typical     Worst                Limit          Source
=================================================  ==========  ===================  =============  ===================
DNL (LSB)                                          -0.048 to   -0.085 to +0.109     +-0.5          CI, dnl
                                                   +0.080
DNL, 40 seeds at ss_cold (LSB)                                 -0.214 to +0.172     +-0.5          CI, dnl
INL after endpoint fit (LSB)                       -0.092 to   -0.175 to +0.053     +-1            CI, dnl
                                                   +0.040
Endpoint gain error (%)                            +0.19       +0.19                +-0.3          CI, dnl
Gain sigma, 40 seeds at ss_cold (%)                            0.49                 0.6            CI, dnl
Comparator offset sigma (mV)                                   1.65                 4              CI, comp
Hysteresis, HYST_DIS low (mV)                      10.4        9.3 to 10.9          4 to 20        CI, comp
Hysteresis, HYST_DIS high (mV)                     0.35        0.39                 1              CI, comp
Delay at 10 mV overdrive, rise / fall (ns)         112 / 108   118 / 115            250            CI, delay
Whole-circuit trip point error (LSB)               1.63        1.64                 2              CI, trip
Search result less rising trip code (codes)        +1          +1                   +-1            CI, search
Search time, start to done (us)                    8.0         8.0                  10             CI, search
Supply current, VDD plus IREF (uA)                 59.5        69.2 (ff_hot)        70 (tt)        CI, supply
Supply peak, HYST_DIS high (uA)                    58.1        67.9                 70             CI, supply
Start-up after a 10 us supply ramp (us)            14.8        14.8                 20             CI, powerup
Phase margin of the core's three loops (deg)       75.2        65.9                 60             CI, loops
Threshold settling after a code change (us)                    0.65                 1              CI, settle
Test-mode decision after a search step (us)                    0.73                 1              CI, settle
Threshold noise, code 63, 1 Hz to 10 MHz (uV rms)  292                                             CI, model (.noise)
Comparator input noise, 1 Hz to 10 MHz (uV rms)    131                                             CI, model (.noise)
Model yield, 10,000 parts at ss_cold (%)                       99.14                99.7 (stretch) CI, yield
=================================================  ==========  ===================  =============  ===================

The trip points sit about half the hysteresis above and below the threshold.
The cancelled keep-alive leg adds about 0.8 LSB to every threshold. The noise figures
are estimates from ``.noise`` at the operating point (ngspice's devices are
silent in transient), integrated over 1 Hz to 10 MHz. The threshold's
bandwidth is set by the 0.5 pF across R_th, and the comparator's by its
first stage.

The DNL and INL of the rising trip points at the three corners are plotted
below (doc/plot_dnl.py, from the CI run's dnl sweeps, lt_core extracted).

.. image:: dnl.png
   :width: 80%

The delay against overdrive on both edges (doc/plot_delay.py, curves run
delay_od at the three corners, comparator on the schematic, VTH 0.25 V) falls
from about 300 ns at 2 mV to about 105 ns at 10 mV and 43 ns at 50 mV, with
the two edges within 15 ns of each other.

.. image:: delay.png
   :width: 80%

The hysteresis over temperature (doc/plot_hysteresis.py, curves run of the
comp bench at -40 to 85 C, comparator on the schematic, VTH 0.25 V) moves by
less than 1 mV at each process and supply corner, from 9.2 mV at ff 1.98 V to
11.0 mV at ss 1.62 V.

.. image:: hysteresis.png
   :width: 80%

5. Normal mode
--------------

In normal mode lt_ctrl passes code_in to the ladder and TRIP follows SENSE
continuously. A code change never trips the part falsely: the dump rail is
held at the heavy rail's potential, so the switches' make-before-break
overlap moves no current out of the threshold. With hysteresis enabled and
SENSE 1 mV inside the new code's trip point, TRIP kept its state over twelve
changes with bits flipping both ways, near the bottom, middle and top of the
range, at tt, ss_cold and ff_hot, and over eight mismatch seeds on 62 to 61
at tt (glitch bench, lt_core extracted). At tt the threshold's excursion
beyond its final value was at most 0.46 mV (``signoff sim`` glitch bench).
No blanking of TRIP after a code change is needed.

The threshold settles within 0.25 LSB of final in at most 0.65 us after any
of the settle bench's changes at ff_hot, the slowest of the three corners,
and in 0.87 us at the ff_rc_high crossing (settle bench, lt_core extracted;
doc/crossings.rst). The plot below is the curves run of the settling deck at
tt, made before the mirror and rail amplifier changes, so it shows the older
and slower settling into code 0 (1.14 us).

.. image:: settling.png
   :width: 80%

6. Model
--------

laddertrip/model.py describes the threshold and the comparator by their
equations. The model bench fits it at each corner from block simulations of
that corner through the drawn core's extracted netlist, then compares its
rising trip voltage with the whole circuit's at all 64 codes. Its parts are
listed below.

====================  ============================================================  ==========================
Part                  Equation                                                      Fitted from
====================  ============================================================  ==========================
Ladder division       S = I_0 + sum(b_i w_i)                                        18 codes at VTH held
Rail and mirror loss  I = S (1 + a s + b s^2), s = S / S(63)                        the same 18 codes
Output conductance    I(VTH) = I c(VTH), c = 1 at 0.25 V                            VTH swept at codes 8, 63
Threshold resistor    VTH = I R(VTH), R a quadratic in VTH                          lt_rth swept to 9 uA
Comparator            rising and falling trip point less VTH, quadratic in VTH       6 VTH levels, 10 mV/us
Delay                 t = t0 + q / V_od                                             steps of 2 to 30 mV
====================  ============================================================  ==========================

The agreement with the transistors (CI, model bench, row model_agreement)
is given below.

==========  =========================  ======
Corner      Worst difference (mV)      Limit
==========  =========================  ======
tt          0.43                       2
ss_cold     0.39                       2
ff_hot      0.46                       2
==========  =========================  ======

The yield bench draws 10,000 parts at ss_cold (fixed seed) with mismatch
sigmas from its own block Monte Carlo (40 instances each of a ladder unit,
the mirror, lt_rth and the comparator). Each unit's error is solved through
the ladder network of lt_ladder's sizes, and the mirror, replica, resistor
pair and comparator offset add a gain and an offset per part. A part passes
when its threshold (the midpoint of the two trip points) lies within 2 LSB of
code x 7.8125 mV at every code. The block Monte Carlo gives sigmas of
0.29 % for a ladder unit, 0.60 % for the mirror ratio, 0.11 % for one lt_rth
and 1.97 mV for the comparator's midpoint, and 99.14 % of the parts pass,
against the stretch limit of 99.7 % (CI run of this revision). Every part
meets the DNL, monotonicity and INL limits (DNL -0.41 to +0.32 LSB, INL
-0.24 to +0.17 LSB over the parts). The distribution of each part's largest
error is plotted below
(doc/plot_yield.py, from ``signoff sim signoff/laddertrip.toml yield
--corner ss_cold``, the bench that CI runs, at an earlier revision of the
circuit; the plot was not made again for this one). The parts that fail lie at the
top codes, where the mirror's ratio error is largest in millivolts. The
result at the three corners is recorded in doc/yield_corners.rst by ``make
yield_corners``.

.. image:: yield.png
   :width: 80%

7. Test mode
------------

The tester holds SENSE at DC and HYST_DIS high, sets test_en and pulses
start. The controller applies 100000 for three cycles of the 1 MHz clock,
then decides one bit a cycle, and raises done 8 cycles after the edge that
samples start. result holds until the next start. ATB_EN is held low from
start to done, so a tester channel on ATB cannot load VTH during the search.
A start is refused until READY has passed the controller's two flops, and
READY falling aborts a search and clears done. A search therefore never
returns a code decided on the TRIP that lt_start holds low.
The search result is the largest code whose threshold lies below SENSE,
which can be one code above the rising trip code of normal mode, since the
rising trip point carries half the hysteresis.

TRIP's decision after a search step, with SENSE 1 mV from the trip point and
the step either raising or lowering the threshold, takes at most 0.73 us at
ff_hot (CI, settle bench, lt_core extracted) and 0.93 us at the ff_rc_high
crossing, against the 1 us clock period.

8. Start-up
-----------

TRIP is held low while READY is low. READY rises 13 to 14.5 us after the
last of three conditions has cleared, and falls at once when any of them
returns:

- REF_OK is high. The block cannot tell by itself a reference that is still
  rising with VDD from one that has formed (note "Supply detector and slow
  supply ramps", section 6), so the chip's reference must raise REF_OK only
  once it is within 1 % of its value.
- The bias has formed (lt_start's detector det_b has fallen).
- VDD is above the supply detector, a pfet diode in series with 800 kOhm of
  res_high_po against a copy of IREF. It reads low below 1.361 V (ss_cold),
  1.281 V (tt) and 1.213 V (ff_hot) and good again above 1.413, 1.350 and
  1.298 V, 86 to 102 mV above the supply at which the threshold at code 63
  leaves its value with the reference held (scratch deck, schematic with
  lt_core extracted, note "Supply detector and slow supply ramps",
  section 10). It takes 0.60 uA (ss_cold), 0.92 uA (tt) and 1.29 uA
  (ff_hot) of supply current.

With SENSE 20 mV above the final threshold, the threshold is within 0.5 LSB
of final and TRIP is right after VDD passes 90 % within the times below.
Where TRIP must stay low (SENSE 20 mV below the threshold or at it, in both
dips and with IREF absent), TRIP stays below the level listed. The 10 us
and 200 us ramps are the powerup bench, the 2 ms ramp the powerup bench
with slow=1, the command of ``make powerup_slow``
(single runs of ``signoff sim``, schematic with lt_core extracted; the
reference rises with VDD and forms at 90 % of the corner's supply).

===================================  ==========  ==========  ==========
Start-up                             tt          ss_cold     ff_hot
===================================  ==========  ==========  ==========
10 us ramp, codes 1 and 32 (us)      14.81       14.31       13.16
200 us ramp, code 32 (us)            11.57       9.99        10.84
2 ms ramp, code 32 (us)              1.87        0.29        2.16
TRIP where it must stay low (V)      0.051       0.060       0.047
TRIP, 2 ms ramp, must stay low (V)   0.024       0.043       0.012
===================================  ==========  ==========  ==========

A dip of VDD from full to 1.0 V for 10 us re-arms the hold, with the
reference following VDD (REF_OK falls) and with it held (only the supply
detector sees the dip): READY is below 5.3 mV over the dip's last 6 us at
every corner, and TRIP stays low. After the return through 90 % the
threshold is settled within 1.3 to 5.2 us on the 10 us ramp, and within 1.4
to 3.5 us in a held-reference dip 30 us after the 2 ms ramp. TRIP follows
SENSE only once READY has risen again, 13 to 14.5 us after the last of the
three conditions has cleared. The powerup bench's dips have SENSE 20 mV
below the threshold, so they time the threshold's settling and not TRIP
rising.

9. Known risks
--------------

READY trusts REF_OK: a reference that raises it before it has formed lets
the threshold be taken too early on a slow ramp (section 8).

The keep-alive leg of the mirror is cancelled to about 0.8 LSB, which stays
in every threshold as an offset and takes about 0.2 LSB of the whole-circuit
trip error's margin at ff_hot.

At ff_rc_high, the fast corner at 1.98 V and 85 C with resistors and
capacitors both high, start-up takes 20.5 us against 20 us (doc/crossings.rst).

The replica stays in lt_bias outside the drawn core, and the single-unit
legs are not drawn common-centroid, so a gradient across the core is not
covered by any run.

10. Layout
----------

The core is drawn by layout/lt_core.py with Magic's device generators and is
shown below, rendered from the GDS by layout/plot_core.py (``make
core_png``). Its bounding box is 214.5 um by 276.3 um, 59,258 um2 as
``signoff run signoff/lt_core.toml`` reports it. In that run it is DRC clean
in Magic's and KLayout's decks, matches its schematic in Netgen, and its
output current has a DNL of -0.075 to +0.115 LSB over the three corners,
from operating points of the extracted cell.

.. image:: lt_core.png
   :width: 100%
