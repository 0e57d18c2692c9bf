.. ==============================================================================
.. design_review.rst  review findings of laddertrip and their runs
.. ==============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed against the specification before design work, and a
second reading of the plan found two more cases, in the search and in the
settling of the threshold. Each finding is listed below with its
failing case, its severity, the fix taken and the run that covers it. Outcomes
are from the schematic runs of ``signoff sim signoff/laddertrip.toml`` at tt,
ss_cold and ff_hot, without mismatch unless a row says so.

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

2. Division error of the kit's models
-------------------------------------

In moderate inversion the kit's source-referenced models split the current
unequally at every ladder node, so the MSB leg took 33.3 of 64 parts with
units of W/L 10/15. In weak inversion the error has the other sign and almost
the same size at every corner. The legs and the termination therefore take
widths that null it at tt: 53, 83.5, 117, 145, 162 and 168 um from the LSB
end, with 53 um for the termination and two 160 um units in each series
element, all at L = 10 um.

3. Changes to the plan
----------------------

Three changes were made to the plan after the review. The first two open the
two bias loops to a bench and leave the circuit's function as it was; the
third adds a device. They have not been through a separate review. They are
listed below with their reason.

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
   * - lt_ladder has a keep-alive leg, nfet_01v8 0.42/16.8 at VG, sinking
       about 0.05 LSB from IO1 at every code.
     - Case S2: changes into code 1 took 1.42 us to settle.
     - settle bench, dnl bench
