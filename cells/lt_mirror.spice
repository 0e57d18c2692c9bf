* ==============================================================================
* lt_mirror.spice  wide-swing cascoded PMOS mirror, I_o1 to VTH
* ==============================================================================

.subckt lt_mirror VDD VBP X1 XG X2 VTH

* ------------------------------------------------------------------------------
* Input side, X1
* ------------------------------------------------------------------------------
* The gate line XG is tied to the input drain X1 by the level above, which
* closes the diode connection there, so that a bench can break the loop.
* Four lvt 5/4 fingers a side: about 0.17 V overdrive at 8 uA and ss_cold and
* about 1.3 pF on the gate line, which settles a search step from code 0. The
* small area leaves a gain sigma near 1.2 % (40 samples at ss_cold), which the
* endpoint fit removes from INL.

xm1a a1 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm1b a1 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm1c a1 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm1d a1 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc1  X1 VBP a1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Output side, VTH
* ------------------------------------------------------------------------------

xm2a a2 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm2b a2 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm2c a2 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm2d a2 XG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc2  VTH VBP a2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ------------------------------------------------------------------------------
* Dummy input, X2
* ------------------------------------------------------------------------------
* A copy of the input side takes I_o2, so both rail cascodes see the same drain.

xm3a a3 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm3b a3 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm3c a3 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xm3d a3 X2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.6 ps=10.6
xc3  X2 VBP a3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6

.ends lt_mirror
