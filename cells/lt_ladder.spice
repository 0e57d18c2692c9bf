* ==============================================================================
* lt_ladder.spice  binary current-division ladder with steering
* ==============================================================================

.subckt lt_ladder VDD VSS VG D0 D1 D2 D3 D4 D5 IO1 IO2

* ------------------------------------------------------------------------------
* Ladder units, nfet_01v8 at L 10
* ------------------------------------------------------------------------------
* W/L 16 holds every unit in weak inversion at all corners, so pinch-off stays
* near 0.1 V under rails of 0.24 V or more, and 1600 um2 a unit gives a sigma
* Vt of 0.08 mV. The kit's models split the current unequally at each node in
* weak inversion, with nearly the same error at every corner. The legs and the
* termination are narrowed from the LSB end to null it at tt, while the series
* elements stay two 160/10 units. Node 1 is VSS.

* legs, MSB on VSS
xl5  l5  VG VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=10 ad=48.7 as=48.7 pd=336.6 ps=336.6
xl4  l4  VG n2  VSS sky130_fd_pr__nfet_01v8 w=162 l=10 ad=47.0 as=47.0 pd=324.6 ps=324.6
xl3  l3  VG n3  VSS sky130_fd_pr__nfet_01v8 w=145 l=10 ad=42.0 as=42.0 pd=290.6 ps=290.6
xl2  l2  VG n4  VSS sky130_fd_pr__nfet_01v8 w=117 l=10 ad=33.9 as=33.9 pd=234.6 ps=234.6
xl1  l1  VG n5  VSS sky130_fd_pr__nfet_01v8 w=83.5 l=10 ad=24.2 as=24.2 pd=167.6 ps=167.6
xl0  l0  VG n6  VSS sky130_fd_pr__nfet_01v8 w=53 l=10 ad=15.4 as=15.4 pd=106.6 ps=106.6

* series elements, two units each
xs1a n2  VG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs1b n2  VG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs2a n3  VG n2  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs2b n3  VG n2  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs3a n4  VG n3  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs3b n4  VG n3  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs4a n5  VG n4  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs4b n5  VG n4  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs5a n6  VG n5  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs5b n6  VG n5  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6

* Keep-alive leg, about 0.1 LSB into IO1 at every code. It holds the mirror
* gate line near conduction at code 0, so a change into code 1 settles within
* 1 us; the threshold moves up by the same 0.1 LSB at every code.
xk   IO1 VG VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=16.8 ad=0.37 as=0.37 pd=3.1 ps=3.1

* termination, always to IO2
xt   IO2 VG n6  VSS sky130_fd_pr__nfet_01v8 w=53 l=10 ad=15.4 as=15.4 pd=106.6 ps=106.6

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
* W/L 2/0.5 drops under 20 mV at the MSB's 4.7 uA. L 0.5 keeps the off leakage
* of the idle switch far below 0.03 LSB at ff_hot.

xa5 IO1 g5 l5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb5 IO2 h5 l5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 IO1 g4 l4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4 IO2 h4 l4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 IO1 g3 l3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3 IO2 h3 l3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 IO1 g2 l2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2 IO2 h2 l2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 IO1 g1 l1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1 IO2 h1 l1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0 IO1 g0 l0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb0 IO2 h0 l0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ------------------------------------------------------------------------------
* Make-before-break drivers
* ------------------------------------------------------------------------------

xd5 D5 g5 h5 VDD VSS lt_ladder_drive
xd4 D4 g4 h4 VDD VSS lt_ladder_drive
xd3 D3 g3 h3 VDD VSS lt_ladder_drive
xd2 D2 g2 h2 VDD VSS lt_ladder_drive
xd1 D1 g1 h1 VDD VSS lt_ladder_drive
xd0 D0 g0 h0 VDD VSS lt_ladder_drive

.ends lt_ladder

* ------------------------------------------------------------------------------
* Switch driver of one leg
* ------------------------------------------------------------------------------
* Both outputs rise fast and fall slowly (weak long pull-down), so the two
* switches of a leg overlap at every change and the leg drain is never open.

.subckt lt_ladder_drive D G H VDD VSS
xpc C D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnc C D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpg G C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xng G C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xph H D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnh H D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends lt_ladder_drive
