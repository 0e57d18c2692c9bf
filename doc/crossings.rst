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
code_change_settling (us)   <= 1       0.76         (1.31)      (1.65)      0.61
search_step_decision (us)   <= 1       0.86         (1.12)      (1.45)      0.67
hysteresis (mV)             4 to 20    10.7         8.30        9.90        9.53
hysteresis_off (mV)         <= 1       0.31         0.28        0.46        0.25
pair_headroom (V)           >= 0.1     0.629        0.195       0.254       0.572
function (LSB)              <= 2       1.07         1.01        1.10        0.97
startup (us)                <= 20      15.1         12.1        (20.4)      9.75
powerup_hold (V)            <= 0.2     0.061        0.045       0.047       0.060
supply_current (uA)         <= 70      49.6         59.4        47.1        62.7
supply_sweep_peak (uA)      <= 70      48.0         59.2        46.5        62.3
injector_off (nA)           <= 1       9.5e-22      5.5e-11     1.2e-10     3.9e-22
==========================  =========  ===========  ==========  ==========  ==========

Three rows miss at the fast crossings. The settling into code 0 is slow at
ff_hot already (note "Settling on the extracted core"), and with res and cap
high it grows to 1.65 us. Start-up at ff_rc_high takes 20.4 us. The reference current falls with the
high resistors while lt_start's hold timer runs on MIM capacitors at their
high corner, which is the likely cause, but no run has separated the two. Both are listed in signoff/pending
(crossing_settling and crossing_startup) and were not mended. Every other row
holds at every crossing, and no block stopped working.
