* ==============================================================================
* lt_ladder.spice  binary current-division ladder with steering
* ==============================================================================

.subckt lt_ladder VDD VSS VG D0 D1 D2 D3 D4 D5 IO1 IO2

* ------------------------------------------------------------------------------
* Ladder units
* ------------------------------------------------------------------------------

* legs, MSB on VSS
xl5  l5  VG VSS VSS lt_ladder_unit
xl4  l4  VG n2  VSS lt_ladder_unit
xl3  l3  VG n3  VSS lt_ladder_unit
xl2  l2  VG n4  VSS lt_ladder_unit
xl1  l1  VG n5  VSS lt_ladder_unit
xl0  l0  VG n6  VSS lt_ladder_unit

* series elements, two units each
xs1a n2  VG VSS VSS lt_ladder_unit
xs1b n2  VG VSS VSS lt_ladder_unit
xs2a n3  VG n2  VSS lt_ladder_unit
xs2b n3  VG n2  VSS lt_ladder_unit
xs3a n4  VG n3  VSS lt_ladder_unit
xs3b n4  VG n3  VSS lt_ladder_unit
xs4a n5  VG n4  VSS lt_ladder_unit
xs4b n5  VG n4  VSS lt_ladder_unit
xs5a n6  VG n5  VSS lt_ladder_unit
xs5b n6  VG n5  VSS lt_ladder_unit

* keep-alive leg, 16 LSB into IO1
* It holds the mirror gate line on about 2 uA at every code, so a change into
* code 0 settles within 1 us. lt_mirror cancels its copy at the output.
xk   IO1 VG VSS VSS lt_ladder_keep

* termination, always to IO2
xt   IO2 VG n6  VSS lt_ladder_unit

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* L is 0.5 rather than the minimum to keep the idle switch's leakage far below
* 0.03 LSB at ff_hot.

xa5  IO1 g5 l5  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5  IO2 h5 l5  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4  IO1 g4 l4  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4  IO2 h4 l4  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3  IO1 g3 l3  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3  IO2 h3 l3  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2  IO1 g2 l2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2  IO2 h2 l2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1  IO1 g1 l1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1  IO2 h1 l1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0  IO1 g0 l0  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0  IO2 h0 l0  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Make-before-break drivers
* ------------------------------------------------------------------------------

xd5  D5  g5 h5  VDD VSS lt_ladder_drive
xd4  D4  g4 h4  VDD VSS lt_ladder_drive
xd3  D3  g3 h3  VDD VSS lt_ladder_drive
xd2  D2  g2 h2  VDD VSS lt_ladder_drive
xd1  D1  g1 h1  VDD VSS lt_ladder_drive
xd0  D0  g0 h0  VDD VSS lt_ladder_drive

.ends lt_ladder

* ------------------------------------------------------------------------------
* Switch driver of one leg
* ------------------------------------------------------------------------------
* The long pull-downs make both outputs fall slowly, so the two switches of a
* leg overlap at every change and the leg drain never floats.

.subckt lt_ladder_drive D G H VDD VSS
xpc C D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc C D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg G C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xng G C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xph H D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnh H D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lt_ladder_drive

* ------------------------------------------------------------------------------
* Ladder unit
* ------------------------------------------------------------------------------
* The unit is a stack because the kit's model departs from the difference form
* near pinch-off, and in a stack only the top segment pinches off. This cuts the
* division error about eightfold. lt_bias_unit must keep the same stack.

.subckt lt_ladder_unit D G S B
xu1 D  G u1 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu2 u1 G u2 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu3 u2 G u3 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu4 u3 G u4 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu5 u4 G u5 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu6 u5 G u6 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu7 u6 G u7 B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
xu8 u7 G S  B sky130_fd_pr__nfet_01v8 w=48 l=1.5 ad=13.9 as=13.9 pd=96.6 ps=96.6
.ends lt_ladder_unit

* ------------------------------------------------------------------------------
* Keep-alive device
* ------------------------------------------------------------------------------
* A ladder unit stack at half the width, half a unit copy's current.
* lt_mirror_sink must keep the same stack.

.subckt lt_ladder_keep D G S B
xk1 D  G k1 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk2 k1 G k2 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk3 k2 G k3 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk4 k3 G k4 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk5 k4 G k5 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk6 k5 G k6 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk7 k6 G k7 B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
xk8 k7 G S  B sky130_fd_pr__nfet_01v8 w=24 l=1.5 ad=6.96 as=6.96 pd=48.6 ps=48.6
.ends lt_ladder_keep
