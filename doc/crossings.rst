.. ==============================================================================
.. crossings.rst  corner crossings of laddertrip
.. ==============================================================================

Corner crossings
================

1. Corners
----------

The sign-off corners move process, supply, temperature and the passives
together. Four crossings pull them apart and are run outside CI, from
crossings/crossings.toml, which adds them to signoff/laddertrip.toml. sky130
moves res and cap together.

============  =======  ======  ===========  ============
Corner        Process  VDD     Temperature  Res and cap
============  =======  ======  ===========  ============
ss_hv_cold    ss       1.98 V  -40 C        high
ff_lv_hot     ff       1.62 V  85 C         low
ff_rc_high    ff       1.98 V  85 C         high
ss_rc_low     ss       1.62 V  -40 C        low
============  =======  ======  ===========  ============

Each block's shortest bench was run once at each crossing, without mismatch,
with lt_core extracted:

.. code-block:: sh

   make crossings JOBS=4

The make target runs ``signoff sim crossings/crossings.toml BENCH --corner
CORNER --samples 0`` for every pair and collects the rows' tables in
build/crossings/tables.md. The benches and the blocks they stand for are
listed below.

=========  ====================================================================
Bench      Blocks
=========  ====================================================================
ladder     lt_bias, lt_ladder, lt_cascode, lt_mirror, as schematic (leg and rail
           margins)
loops      lt_bias and lt_core (phase margin of both loops)
settle     whole circuit (threshold settling and test-mode decision)
comp       lt_comp with lt_bias (offset, hysteresis, pair headroom)
trip       whole circuit with lt_tmux (trip points at codes 13, 32 and 51)
powerup    whole circuit with lt_start (start-up and hold)
supply     whole circuit (supply current, sweep peak, injector)
=========  ====================================================================

The dnl and search benches were not run at the crossings, because of their
run time, and neither were the mismatch samples.

2. Results
----------

The worst figure of every row at each crossing is listed below, from one
``make crossings JOBS=4`` with lt_core extracted and the other cells on the
schematic. A figure in brackets misses its row.

==========================  =========  ===========  ==========  ==========  ==========
Row                         Limit      ss_hv_cold   ff_lv_hot   ff_rc_high  ss_rc_low
==========================  =========  ===========  ==========  ==========  ==========
leg_saturation (V)          >= 0.1     0.177        0.232       0.193       0.206
rail_split (V)              <= 0.2     0.121        0.166       0.162       0.125
stability (deg)             >= 60      79.2         80.4        80.3        79.4
code_change_settling (us)   <= 1       0.56         0.72        0.87        0.61
search_step_decision (us)   <= 1       0.69         0.75        0.93        0.67
hysteresis (mV)             4 to 20    10.7         8.30        9.90        9.53
hysteresis_off (mV)         <= 1       0.31         0.28        0.46        0.25
pair_headroom (V)           >= 0.1     0.629        0.195       0.254       0.572
function (LSB)              <= 2       1.07         1.01        1.10        0.97
startup (us)                <= 20      15.1         12.1        (20.5)      9.75
powerup_hold (V)            <= 0.2     0.061        0.045       0.047       0.060
supply_current (uA)         <= 70      49.6         59.4        47.1        62.7
supply_sweep_peak (uA)      <= 70      48.0         59.2        46.5        62.3
injector_off (nA)           <= 1       9.5e-22      5.5e-11     1.2e-10     3.9e-22
==========================  =========  ===========  ==========  ==========  ==========

The settling rows at ss_hv_cold, ff_lv_hot and ff_rc_high and the start-up
at ff_rc_high come from single runs after the mirror change of section 3,
and every other figure from the ``make crossings`` run before it. The
settling rows at ss_rc_low were not run again. The cancel residual of
the new mirror moves every trip point up by about 0.6 LSB more than before,
so the function row was run again at ff_rc_high only (section 3).

Start-up at ff_rc_high takes 20.5 us and misses its row. The reference
current falls with the high resistors while lt_start's hold timer runs on
MIM capacitors at their high corner, which is the likely cause, but no run
has separated the two. It is listed in signoff/pending (crossing_startup)
and was not mended. Every other row held at every crossing in the runs
listed, and no block stopped working.

3. Mirror gate line
-------------------

The fast crossings missed both settling rows with the 4.5/5 mirror and its
0.2 LSB keep-alive (1.65 and 1.45 us at ff_rc_high, 1.31 and 1.12 us at
ff_lv_hot). The mirror now has 6/10 devices and a 16 LSB keep-alive whose
copy is cancelled at the output (note "Mirror gate line with a cancelled
keep-alive"). The rows below were run at the two fast crossings with that
circuit, lt_core extracted, samples 0, and the settle bench at ss_hv_cold
as well.

==========================  ============  ===========  ===========  ===========
Row                         Limit         ss_hv_cold   ff_lv_hot    ff_rc_high
==========================  ============  ===========  ===========  ===========
code_change_settling (us)   <= 1          0.56         0.72         0.87
search_step_decision (us)   <= 1          0.69         0.75         0.93
gain_error (%)              -0.3 to 0.3                0.061        0.179
startup (us)                <= 20                                   (20.5)
function (LSB)              <= 2                                    1.61
==========================  ============  ===========  ===========  ===========

The commands were:

.. code-block:: sh

   signoff sim crossings/crossings.toml settle --corner ss_hv_cold --samples 0 -j 1
   signoff sim crossings/crossings.toml settle --corner ff_lv_hot --samples 0 -j 1
   signoff sim crossings/crossings.toml settle --corner ff_rc_high --samples 0 -j 1
   signoff sim crossings/crossings.toml dnl --corner ff_lv_hot --samples 0 -j 1
   signoff sim crossings/crossings.toml dnl --corner ff_rc_high --samples 0 -j 1
   signoff sim crossings/crossings.toml powerup --corner ff_rc_high --samples 0 -j 1
   signoff sim crossings/crossings.toml trip --corner ff_rc_high --samples 0 -j 1

4. Start-up with REF_OK and the supply detector
-----------------------------------------------

After lt_start gained REF_OK and the supply detector, the powerup bench was
run once more at ff_rc_high (lt_core extracted, samples 0, ``signoff sim
crossings/crossings.toml powerup --corner ff_rc_high --samples 0 -j 1``).
Start-up takes 20.61 us and still misses its row. The run separates the two
causes of section 2: the threshold has settled 9.6 us after VDD passes
90 %, and TRIP rises with READY 20.6 us after REF_OK, so the hold timer sets
it. Its charge current is a VTAIL copy, which falls with the reference
current at high resistance, into MIM capacitors at their high corner. The
200 us ramp gives 18.0 us, TRIP stays below 0.048 V where it must stay low,
and READY falls in both dips. The row stays in signoff/pending
(crossing_startup).
