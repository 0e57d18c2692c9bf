* ==============================================================================
* lt_mirror.spice  wide-swing cascoded PMOS mirror, I_o1 to VTH
* ==============================================================================

.subckt lt_mirror VDD VSS VG VBP X1 XG X2 VTH

* ------------------------------------------------------------------------------
* Input side, X1
* ------------------------------------------------------------------------------
* The gate line XG is tied to the input drain X1 by the level above, which
* closes the diode connection there, so that a bench can break the loop.
* Four lvt 6/10 fingers a side. At a fixed current the ratio sigma at full
* scale goes as 1/L, while the gate line's settling goes as sqrt(W), so L is
* doubled from the first cut and W/L is kept low. The gate line stays fast
* because the ladder's keep-alive leg holds 16 LSB in the mirror at every code.
*
* Each cascode sits in its own n-well tied to its source. Without the body
* effect and at W/L 90 its VSG is low enough that the mirror devices stay
* saturated at code 63 (0.37 V against 0.20 V of VDSAT at ss_cold), which
* removes most of the systematic gain of the first cut. The short L keeps
* small the channel charge that the collapsed input cascode hangs on the gate
* line at low codes, at the cost of drain-induced lowering on the output side,
* which leaves about +0.2 % of gain at ff_hot.

xm1a a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm1b a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm1c a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm1d a1  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc1  X1  VBP a1  a1  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

* ------------------------------------------------------------------------------
* Output side, VTH
* ------------------------------------------------------------------------------

xm2a a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm2b a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm2c a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm2d a2  XG  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc2  VTH VBP a2  a2  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

* keep-alive cancel
* The sink is the keep-alive leg's stack at 0.94 of its width, drawn beside
* it. It must stay below the keep-alive's copy at every corner and seed,
* because a larger sink pulls a2 down and collapses the output cascode at
* code 0, so about 0.9 LSB of the keep-alive is left in every threshold.
xs   a2  VG  VSS VSS lt_mirror_sink

* ------------------------------------------------------------------------------
* Dummy input, X2
* ------------------------------------------------------------------------------
* A copy of the input side takes I_o2, so both rail cascodes see the same drain.

xm3a a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3b a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3c a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xm3d a3  X2  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6   l=10  ad=1.74 as=1.74 pd=12.6 ps=12.6
xc3  X2  VBP a3  a3  sky130_fd_pr__pfet_01v8_lvt w=45  l=0.5 ad=13.1 as=13.1 pd=90.6 ps=90.6

.ends lt_mirror

* ------------------------------------------------------------------------------
* Keep-alive cancel sink
* ------------------------------------------------------------------------------

.subckt lt_mirror_sink D G S B
xs1 D  G s1 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs2 s1 G s2 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs3 s2 G s3 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs4 s3 G s4 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs5 s4 G s5 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs6 s5 G s6 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs7 s6 G s7 B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
xs8 s7 G S  B sky130_fd_pr__nfet_01v8 w=22.6 l=1.5 ad=6.55 as=6.55 pd=45.8 ps=45.8
.ends lt_mirror_sink
