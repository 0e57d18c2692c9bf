* ==============================================================================
* lt_mirror.spice  wide-swing cascoded PMOS mirror, I_o1 to VTH
* ==============================================================================

.subckt lt_mirror VDD VBP X1 XG X2 VTH

* ------------------------------------------------------------------------------
* Input side, X1
* ------------------------------------------------------------------------------
* The gate line XG is tied to the input drain X1 by the level above, which
* closes the diode connection there, so that a bench can break the loop.
* Four lvt 4.5/5 fingers a side. The gate area is held near that of the first
* cut (about 1.3 pF on the gate line), because a change into code 0 settles
* on the keep-alive current alone. L 5 gives that area more overdrive and
* less ratio mismatch than L 4.
*
* Each cascode sits in its own n-well tied to its source. Without the body
* effect and at W/L 90 its VSG is low enough that the mirror devices stay
* saturated at code 63 (0.37 V against 0.20 V of VDSAT at ss_cold), which
* removes most of the systematic gain of the first cut. The short L keeps
* small the channel charge that the collapsed input cascode hangs on the gate
* line at low codes, at the cost of drain-induced lowering on the output side,
* which leaves about +0.2 % of gain at ff_hot.

xm1a a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm1b a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm1c a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm1d a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xc1  X1  VBP a1  a1  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

* ------------------------------------------------------------------------------
* Output side, VTH
* ------------------------------------------------------------------------------

xm2a a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm2b a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm2c a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm2d a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xc2  VTH VBP a2  a2  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

* ------------------------------------------------------------------------------
* Dummy input, X2
* ------------------------------------------------------------------------------
* A copy of the input side takes I_o2, so both rail cascodes see the same drain.

xm3a a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm3b a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm3c a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xm3d a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=5   ad=1.31 as=1.31 pd=9.6  ps=9.6
xc3  X2  VBP a3  a3  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

.ends lt_mirror
