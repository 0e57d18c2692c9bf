.. ==============================================================================
.. design_review.rst  review findings of laddertrip and their runs
.. ==============================================================================

Design review
=============

1. Findings
-----------

The architecture was reviewed against the specification before design work,
and a second reading of the architecture found two more cases, in the search and in the
settling of the threshold. The first whole circuit was then reviewed again
(R8 to R14). Each finding is listed below with its
failing case, its severity, the fix taken and the run that covers it. Outcomes
of R1 to S2 are from the schematic runs of ``signoff sim
signoff/laddertrip.toml`` at tt, ss_cold and ff_hot, without mismatch unless a
row says so. Outcomes of R8 to R14 are from one ``signoff run
signoff/laddertrip.toml`` with lt_core extracted (section 4), unless a row
says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Outcome
   * - R1
     - Ladder legs leave saturation at ff_hot (pinch-off rises to 0.35 to
       0.39 V against a 0.38 V leg drain), and the rails split by up to
       0.18 V at codes 1 and 63.
     - Blocks the specification
     - Units moved into weak inversion (W/L 160/10), so pinch-off is about
       0.1 V at every corner. VCN comes from a unit at VG held in triode, so
       the rails follow the ladder. The same run showed a division error in
       the kit's models, which fixed leg widths null (section 2).
     - ladder bench (rows leg_saturation and rail_split), dnl rows at every
       corner
     - Met. Least leg margin 0.148 V (ss_cold), largest rail split 0.166 V
       (ff_hot). DNL within -0.11 to +0.14 LSB.
   * - R2
     - The lvt input pair is in triode at a 0 V threshold at ff_hot, so the
       cross-coupled load cannot latch and hysteresis grows to 24 to 50 mV.
     - Blocks the specification
     - Pair well at VDD. The pair drains are the sources of folded NMOS
       cascodes held near 0.2 V.
     - comp bench at vth = 0, 0.25 and 0.49 (row pair_headroom)
     - Met. Least pair V_SD at SENSE = -0.1 V is 0.244 V (ff_hot, vth 0).
   * - R3
     - Mirror headroom, matching and settling do not close together at
       ss_cold with a 5 pF gate node.
     - Costs margin
     - Four lvt 5/4 fingers a side, about 1.3 pF on the gate line. X1 stays
       at 0.73 V or more at ss_cold, and the heavy rail cascode keeps 0.43 V
       above its saturation voltage.
     - ladder bench (cascode margin), settle and loops benches, search rows
     - Settling to 0.25 LSB within 0.81 us for every change run (settle
       bench, row code_change_settling). Phase margin at least 79.6 deg
       (loops bench, mirror loop at code 63).
   * - R4
     - A test mux left on during a search adds 30 pF to VTH and corrupts the
       first decisions.
     - Blocks the production read
     - lt_ctrl holds ATB_EN low from the start edge until done.
     - search bench with atb_req high into 30 pF and 10 MOhm; ctrl_tb
     - Met. Search error 0 at tt and ff_hot, +1 code at ss_cold.
   * - R5
     - A broken controller or a dead HYST_DIS still lands within one code of
       the search rows.
     - Minor for the rows
     - ctrl_tb checks the exact code at all 64 levels, a restart and a reset
       during a search. Project row hysteresis_off holds HYST_DIS.
     - logic_bench row, hysteresis_off row, planted faults
       ctrl_result_bit0 and comp_hyst_polarity
     - Met. ctrl_tb reports 0 failures. Hysteresis with HYST_DIS high is at
       most 0.03 mV.
   * - R6
     - The mismatch budget misses the yield stretch row.
     - Costs margin on a stretch row
     - Yield judged on the threshold midpoint.
     - yield_stretch row from the model
     - Not run. The model is not built yet.
   * - R7
     - Hysteresis scales with absolute temperature beyond an 8 to 12 mV
       window.
     - Minor
     - Target 10 mV at tt, 7 to 14 mV at every corner.
     - hysteresis row at every corner and vth
     - Met. 8.8 to 10.6 mV.
   * - S1
     - From power-up at code 0 at ss_cold, the mirror gate starts far from
       conduction, so the first decision of a search comes too early and
       keeps the MSB.
     - Blocks the production read
     - The first trial code is held for three clock cycles, so done rises 8
       cycles after start.
     - search bench from code 0, start after 19 us at code 0
     - Met. done after 8.0 us, search error within one code at every
       corner.
   * - S2
     - At low codes the threshold settles slower than the 1 us stated for a
       normal-mode code change, and power-up at code 1 may miss 20 us.
     - Costs a datasheet figure
     - The mirror gate line is 1.3 pF, not 5 pF, so changes into code 4
       settle in 0.56 us. Changes into code 1 took 1.42 us, so a keep-alive
       leg of 0.05 LSB now holds the gate line near conduction at code 0.
       Power-up is run at codes 1 and 32.
     - settle bench (row code_change_settling), powerup bench
     - Met. Settling 0.81 us worst (ff_hot), start-up 12.3 us worst
       (ss_cold).
   * - R8
     - The ladder's leg widths (53 to 168 um against a 160 um unit) null an
       error of the kit's model, not of the device. Solved as a network of
       W/L conductances they give DNL +1.87 LSB at code 32 and INL -1.05 to
       +1.05 LSB.
     - Blocks rows 1 and 2 in silicon
     - A unit of eight nfet_01v8 segments of 48/1.5 in series (W/L 4,
       576 um2), where only the top segment pinches off and the model keeps
       the difference form. Every leg, series element and the termination is
       a whole unit, with no width correction. The gate area on VG fell from
       about 51,600 to 21,066 um2.
     - ladder_law bench (rows law_dnl_max to law_inl_min), dnl rows at every
       corner and over 40 seeds, ``make unit_sweep``
     - Met. ladder_law gives DNL and INL of 0.000 LSB. DNL -0.073 to +0.135
       LSB over the corners, -0.232 to +0.140 LSB over 40 seeds at ss_cold,
       INL -0.072 to +0.129 LSB. Before the fix ladder_law missed all four
       law rows on the first netlist.
   * - R9
     - Start-up misses 20 us once the reference arrives with the supply
       (21.8 us at ss_cold, code 32).
     - Blocks the start-up row
     - The bench reference follows VDD and is fed from it. The lighter VG
       line (R8) and lt_start's injector, which charges VG until the bias has
       formed and then turns off, bring start-up back.
     - powerup bench, codes 1 and 32; supply bench (row injector_off)
     - Met. Start-up 12.9 to 14.7 us (worst tt), injector off to 6e-11 nA.
       The crossing ff_rc_high gives 20.4 us and is open (doc/crossings.rst).
   * - R10
     - The powerup bench cannot fail on TRIP's level.
     - Makes the start-up row unfalsifiable
     - Every case must end on its expected side, or the bench gives no
       figure. Cases above the threshold, 20 mV below it and inside the
       hysteresis band, at codes 1 and 32.
     - powerup bench
     - Met. Every case ends on its side at the three corners. With READY tied
       high the in-band cases ended high and the bench gave no figure.
   * - R11
     - TRIP powers up tripped and holds there, and is high with IREF absent.
     - False trip at power-up
     - lt_start releases READY only after the bias detectors have seen VG
       form and a timer has run. Until then lt_comp's latch is held on its
       untripped side and TRIP low, with no bias needed.
     - powerup bench (row powerup_hold), with a case with IREF absent
     - Met. TRIP stays at or below 0.060 V (ss_cold) wherever it must stay
       low, including the case with IREF absent.
   * - R12
     - With HYST_DIS high and SENSE at DC, TRIP can rest mid-rail and the
       minimum-length output inverter draws crowbar current, 77 to 81 uA for
       the whole circuit.
     - Blocks the supply row at the worst input
     - Output inverter of 0.42/1 and 0.42/4 devices.
     - supply bench, SENSE ramped slowly through the threshold with HYST_DIS
       high at codes 32 and 63 (row supply_sweep_peak)
     - Met. Peak 61.1 uA at ff_hot, supply current 53.8 uA at tt. With the
       old inverter the same bench gave 80.3 uA.
   * - R13
     - The 1 us search step was never run with the comparator.
     - Costs the search margin
     - The settle bench carries the whole circuit and times TRIP's decision
       into codes 1, 2 and 8 at 1 and 4 mV with HYST_DIS high. A long device
       across each hysteresis switch keeps the test-mode trip point within
       0.25 mV of the threshold.
     - settle bench (row search_step_decision)
     - Missed with lt_core extracted: 1.14 us at ff_hot and 1.07 us at tt,
       0.85 us at ss_cold (0.73 us on the schematic with the first mirror). In
       signoff/pending, with code_change_settling (1.31 us at ff_hot), note
       "Settling on the extracted core".
   * - R14
     - Systematic gain of +0.4 to +1.5 % and a gain sigma of 1.1 % (40 seeds,
       ss_cold) miss the yield stretch row.
     - Misses a stretch row
     - Mirror cascodes in their own wells with the body on the source, at
       45/0.5, so the mirror devices stay saturated at code 63. Mirror
       devices of 4.5/5, and a keep-alive leg of about 0.2 LSB for settling.
     - dnl bench (rows gain_error at every corner, gain_sigma over 40 seeds
       at ss_cold)
     - gain_error met, +0.11 to +0.29 %. gain_sigma missed, 1.15 % over 40
       seeds at ss_cold after three recorded attempts (note "Gain sigma
       against code-change settling"), in signoff/pending.

The third review read the netlists and waveforms of the whole circuit with
lt_core drawn (R15 to R20), and a reading of the plan's section on modes,
qualification and drawing added R21 to R25. Their outcomes are from single
bench runs of ``signoff sim signoff/laddertrip.toml`` with lt_core extracted
and the other cells on the schematic, unless a row says otherwise, and from
the CI run that the README names.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Outcome
   * - R15
     - TRIP goes high on a slow supply ramp. At tt, code 32, SENSE 20 mV
       below the threshold and a 200 us ramp with the reference following
       VDD, READY rose at 142 us (VDD 1.28 V) and TRIP was high from 142 to
       176 us.
     - False trip
     - lt_start gains the input REF_OK from the chip's reference, high once
       the reference is within 1 %, since a detector fed from IREF cannot
       qualify a reference that rises with VDD (note "Supply detector and
       slow supply ramps", section 6). A V_SG detector (pfet 1/4 diode and
       800 kOhm against a copy of IREF, 52 to 85 mV of hysteresis) catches
       dips with the reference held. REF_OK low, the bias not formed or the
       supply below the detector each empty the hold timer at once.
     - powerup bench with 10 us and 200 us ramps, a dip to 1.0 V with the
       reference following VDD and one with it held, and no reference (rows
       powerup_hold, startup, dip_rearm); ``make powerup_slow`` for 2 ms;
       planted fault start_detector_polarity
     - Met at tt, ss_cold and ff_hot (single runs): TRIP at most 0.060 V
       where it must stay low, 0.043 V on the 2 ms ramp; READY at most
       5.3 mV over the dips' last 6 us; start-up at most 14.81 us. A copy
       with the detector disabled fails the held-reference dip (TRIP
       1.21 V). Before the fix TRIP reached 1.59 V (tt), 1.42 V (ss_cold)
       and 1.74 V (ff_hot) on the 200 us ramp.
   * - R16
     - The fix held in view for the settling and gain-sigma rows gives about
       2.2 us by hand.
     - Blocks three project rows
     - Mirror of four lvt 6/10 fingers a side, and a keep-alive leg of
       16 LSB whose copy at the mirror output is cancelled by a sink at 0.94
       of its width, leaving about 0.8 LSB (note "Mirror gate line with a
       cancelled keep-alive").
     - settle bench at every corner and at the ff crossings, dnl bench over
       40 seeds at ss_cold
     - Met in the CI run that the README names: code_change_settling at
       most 0.65 us and search_step_decision at most 0.73 us (ff_hot),
       gain_sigma 0.50 % over 40 seeds at ss_cold, lt_core extracted. At
       ff_rc_high, before the rail amplifier, 0.87 and 0.93 us.
   * - R17
     - The model's block sigmas understate the transistors' gain spread.
     - Optimistic stretch figure
     - Not built in this part.
     - yield bench
     - Not run. The yield stretch row stays in signoff/pending.
   * - R18
     - A code change trips the part falsely: 62 to 61 pulled VTH 28 mV below
       its final value, and the hysteresis held TRIP high.
     - False trip
     - The dump rail is held at IO1 by an amplifier with a PMOS follower on
       the dump rail cascode's gate, so the make-before-break overlap joins
       two nodes at one potential (note "False trip on a code change").
     - glitch bench, twelve changes with bits flipping both ways, TRIP low
       before a falling and high before a rising change (rows
       code_change_trip, code_change_trip_mismatch)
     - Met at tt, ss_cold and ff_hot for all twelve changes; largest
       excursion 2.98 mV (32 to 31, ss_cold), 28.7 mV before. In the CI
       run that the README names, all twelve changes at the three corners
       and eight seeds at tt on 62 to 61 keep TRIP right. Until this
       revision the change written 201 ran as 2 to 0, because ngspice read
       201 as 201 - 3e-14 (note "False trip on a code change"); it now runs
       as 2 to 1.
   * - R19
     - The search bench gave no figure at SENSE 4 mV, and only falling
       decisions were timed.
     - Half the decision timing unmeasured
     - The own code is taken at held codes, -1 when none trips. The settle
       bench times falling and rising decisions.
     - search bench (rows search, search_low), settle bench (row
       search_step_decision)
     - search_low met at the three corners (result 0, own code -1). Falling decisions into 3, 6 and 12 took at most 0.76 us
       (ff_rc_high), within the row.
   * - R20
     - Centroid and gradient faults of the drawn core; rail rows without
       code 0; comparator benches without the mirror's output on INN.
     - Margin under gradients; rows that leave out a code
     - Rail rows at code 0 too. The delay bench runs the whole circuit with
       lt_core extracted, and the comp bench adds the 22.5 fF that the
       extraction gives at VTH (note "Comparator benches without the
       mirror's output"). The centroid and replica moves are not built.
     - ladder bench (rows rail_split, leg_saturation), comp and delay
       benches
     - Rail split at code 0 0.177 V (ff_hot, schematic ladder bench) and
       leg margin within their rows. Delay at ff_hot, vth 0.49 V, 118.6 / 114.9 ns rise / fall.
       No gradient run exists.
   * - R21
     - Standby that sinks IREF turns on the start-up injector.
     - Fails the standby row
     - Not built. Standby is not part of the block yet.
     - none
     - Not run.
   * - R22
     - The first glitch rule fails a good circuit inside the hysteresis band.
     - Check cannot separate glitch from hysteresis
     - The expected state comes from the part's own trip points at the
       held code, with TRIP low before falling and high before rising
       changes.
     - glitch bench
     - Met, as R18.
   * - R23
     - A gate-line driver does not close stability, ratio and settling
       together.
     - The plan's option would fail two rows
     - No driver on the gate line. The loops bench shows every loop,
       including the dump rail amplifier's, at codes 1 and 63.
     - loops bench
     - Met at tt with lt_core extracted: least phase margin at codes 1 and 63
       of 92.1 deg (replica bias), 80.2 deg (mirror input) and 75.2 deg
       (dump rail).
   * - R24
     - A search returns a wrong code marked valid while READY is low.
     - Wrong valid code in production
     - READY enters lt_ctrl through two flops. start is refused and done
       held low until READY is high, and READY falling aborts a search.
     - ctrl_tb, search bench with a start while READY is low (row
       search_refused)
     - Met. ctrl_tb 0 failures (119 with READY ignored on a copy), no
       search before READY at three SENSE levels.
   * - R25
     - A gradient run on a mirrored placement cannot catch a misplacement.
     - The planned check cannot fail
     - Not built. No gradient bench exists yet.
     - none
     - Not run.

The fourth review read the signed-off part, its notes and the cost of its
CI (R26 to R32). R27 and R32, on the cost of CI, are closed here. R26 and R28
to R31 concern the threshold's placement at the code and the hold timer,
which are not built yet, so they are not listed. The outcomes are from the CI run that the
README names, with lt_core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 28 10 24 16 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covering run
     - Outcome
   * - R27
     - CI at its time limit. The clean-clone run took 1,818 s on 8 cores,
       its simulations about 11,100 CPU-s (dnl 4,395, settle 2,370, comp
       1,727, glitch 811, delay 577, search 518), and the same run held to
       two cores 92.4 minutes, against the 120 minutes of a landing.
     - A landing can fail on time alone
     - Every row, corner, code and seed kept, each run made cheaper: the dnl
       bench's 64 codes in one transient with windows on the sampled
       threshold, the settle bench's case built into its netlist with the
       trip point by bisection in place of a DC sweep, coarse runs and fine
       windows at the old ramp rates in the comp and delay benches, no
       reset in the glitch bench, shorter held slots and a stopped clock in
       the search bench, and the trip bench's three codes in one run (note
       "Cost of CI").
     - ``/usr/bin/time`` of ``.ci/run`` on a clean clone, 8 cores
     - Met. 963.7 s wall and 5,372 CPU-s, both configurations SIGNOFF
       PASS, 5 of 5 planted faults caught (786.5 s and 4,538 CPU-s at the
       bench change before, with the same figures). Each bench's CPU is in the
       README, section 2.1.
   * - R32
     - The budget was inconsistent: 7,000 CPU-s in 15 minutes needs 97 % of
       8 cores busy for the whole run, against about 76 % in the last run,
       and R27 asked for 6,000 CPU-s.
     - A run within the plan could fail its covering check
     - One pair of figures, 7,000 CPU-s and 20 minutes on 8 cores. Each
       changed bench's CPU measured before and after on the same machine,
       the dnl window opened only after SENSE has dropped 30 mV under the
       expected trip point, and the settling run kept at 2 us after each
       change with the final threshold from an operating point.
     - ``/usr/bin/time`` of ``.ci/run`` on a clean clone, 8 cores
     - Met. 963.7 s (16.1 minutes) and 5,372 CPU-s, against 1,200 s and
       7,000 CPU-s.

2. Division error of the kit's models
-------------------------------------

Division is exact only when every unit carries f(VS) - f(VD) of one
function. The kit's nfet_01v8 model departs from that form near pinch-off,
so a single long device a unit leaves errors of several percent on the upper
bits and 10 to 30 % on bit 0 at nominal ratios, and no single-device L and
W/L met the DNL rows at the three corners together (``make unit_sweep``, note
"Ladder unit sweep"). The first circuit hid the error with leg widths of 53
to 168 um, which the charge-sheet law shows would fail in silicon (R8).

In a stack of equal segments only the top segment pinches off, and the
model's error falls about in proportion to the number of segments. Under the
charge-sheet law a stack is the same as one long device, so the nominal
ratios hold on the device law and on the model alike. The unit of eight
48/1.5 segments was sized for the mismatch rows, 40 seeds at ss_cold, with
about a quarter LSB left for the extracted core. The replica in lt_bias
uses the same stack. A unit split into two 24 um stacks, drawn on two rows,
moved the endpoint gain by 0.6 % against the replica's 48 um stack in the
model (note "Core layout"), so every unit is one 48 um stack.

3. Changes to the architecture
------------------------------

The changes below were made to the architecture after the first review. The first
two open the two bias loops to a bench and leave the circuit's function as it
was. The first three were part of the second review. The last three come
from its fixes and have not been through a review of their own, and the
last four come from the third review's fixes (R16, R18, R24, R15), which no
review has read yet. They are listed below with their reason.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Change
     - Reason
     - Covering run
   * - lt_bias no longer joins IREF and VG inside. The level above ties them,
       which closes the replica's diode connection.
     - The replica-bias loop can then be broken in a bench. The short poly
       link that joined them inside is gone.
     - loops bench, every whole-circuit bench
   * - lt_mirror has a sixth port, XG, for its gate line. The level above
       ties it to X1.
     - The mirror-input loop can then be broken in a bench.
     - loops bench, every whole-circuit bench
   * - lt_ladder has a keep-alive leg at VG, sinking current from IO1 at
       every code. It is now six nfet_01v8 segments of 1.68/16.8 in series,
       about 0.2 LSB.
     - Case S2: changes into code 1 took 1.42 us to settle. The larger
       current holds settling with the mirror of R14.
     - settle bench, dnl bench
   * - lt_comp has a seventh port, READY, and the new cell lt_start drives
       it from VG and VTAIL.
     - R11: TRIP held low until the bias and VTH are valid.
     - powerup bench, every whole-circuit bench
   * - The ladder, its steering and drivers, the cascode pair and the mirror
       form one drawn cell, lt_core. The replica stays in lt_bias.
     - The core is simulated as extracted in every whole-circuit bench. The
       replica outside the core is an open risk for the gain against the
       ladder under gradients, which no run covers.
     - every whole-circuit bench, signoff/lt_core.toml
   * - The mirror cascodes sit in their own n-wells, tied to their sources.
     - R14: headroom of the mirror devices at code 63.
     - dnl bench, ladder bench
   * - lt_cascode holds the dump rail at IO1 with an amplifier (lvt PMOS pair
       3/20 in wells at VDD, NMOS mirror load, compensation on its output)
       and a PMOS follower onto the dump rail cascode's gate. It gains the
       ports VDD, VBP, RA and RG, and the level above ties RA to RG.
     - R18: the make-before-break overlap shorted two rails up to 0.2 V
       apart. The dump rail amplifier's loop can be broken in a bench.
     - glitch bench, loops bench, every whole-circuit bench
   * - lt_mirror has four lvt 6/10 fingers a side and a cancel sink at the
       output cascode's source, with the ports VSS and VG. The keep-alive leg
       of lt_ladder is 16 LSB.
     - R16: settling and gain sigma together.
     - settle, ladder and dnl benches
   * - READY is the last port of the top level and enters lt_ctrl through
       two flops.
     - R24: no search on a held TRIP.
     - ctrl_tb, search bench
   * - The top level and lt_start gain the input REF_OK. lt_start holds a
       supply detector with hysteresis, and REF_OK, the bias detector and
       the supply detector each empty the hold timer.
     - R15: a READY that never looked at VDD or the reference let TRIP go
       high on slow ramps and missed dips.
     - powerup bench, ``make powerup_slow``

4. Drawn core
-------------

lt_core holds the ladder with its steering switches and drivers, the cascode
pair and the mirror. layout/lt_core.py draws it with Magic's device
generators from the cell netlists, in rows, and wires each row through its
own channel of metal 3 tracks to metal 4 spines on the left. It is shown in
doc/lt_core.png, drawn from the GDS by layout/plot_core.py (``make
core_png``).

The rows are placed for matching as follows.

========================  ========================================================
Row                       Placement
========================  ========================================================
Ladder, two rows          17 units and dummies in two rows of nine slots. The two
                          units of each series element sit at slots mirrored
                          through the middle of the array; the legs and the
                          termination take the middle columns, the MSB leg in the
                          centre. Dummies close both ends of each row.
Steering                  Switches, keep-alive leg and the rail cascode pair, the
                          pair split in halves as ABBA.
Drivers                   NMOS and PMOS rows of the six code drivers.
Mirror                    Input, output and dummy-input sides as ABCCBA by finger,
                          dummies at both ends.
Mirror cascodes           Split in halves as ABCCBA, each half in its own n-well
                          strapped to its source.
Rail amplifier            Load and pair rows, each pair split in halves as ABBA
                          between dummies; the follower in its own n-well.
========================  ========================================================

In the steering channel the rail and leg tracks lie lowest, then VSS, VG and
a VDD shield track, and the switch drive tracks on top. The drive spines lie
outermost, beyond the VSS and VDD spines. Without this order the switch
gates' edges coupled into the leg drains and the mirror and amplifier nets and
gave the false trip of note "False trip on a code change".

The single-unit legs cannot be common-centroid without splitting a unit,
and a split unit no longer matched the replica in the model (section 2).
Their gradient error is not covered by any run, because the kit's mismatch
model has no gradient term. The planted layout fault
(tests/faults/layout_mirror_well.patch) ties the mirror row's well strap to
VSS, which LVS catches.
