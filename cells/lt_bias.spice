* ==============================================================================
* lt_bias.spice  replica ladder, rail and PMOS bias voltages
* ==============================================================================

.subckt lt_bias VDD VSS IREF VG VCN VBP VTAIL

* ------------------------------------------------------------------------------
* Replica ladder
* ------------------------------------------------------------------------------
* Same 17 units as lt_ladder with every leg on the replica rail R, each through
* an always-on switch like the ladder's, so the ladder total equals IREF.

xl5  l5 VG VSS VSS sky130_fd_pr__nfet_01v8 w=168 l=10 ad=48.7 as=48.7 pd=336.6 ps=336.6
xl4  l4 VG n2  VSS sky130_fd_pr__nfet_01v8 w=162 l=10 ad=47.0 as=47.0 pd=324.6 ps=324.6
xl3  l3 VG n3  VSS sky130_fd_pr__nfet_01v8 w=145 l=10 ad=42.0 as=42.0 pd=290.6 ps=290.6
xl2  l2 VG n4  VSS sky130_fd_pr__nfet_01v8 w=117 l=10 ad=33.9 as=33.9 pd=234.6 ps=234.6
xl1  l1 VG n5  VSS sky130_fd_pr__nfet_01v8 w=83.5 l=10 ad=24.2 as=24.2 pd=167.6 ps=167.6
xl0  l0 VG n6  VSS sky130_fd_pr__nfet_01v8 w=53 l=10 ad=15.4 as=15.4 pd=106.6 ps=106.6
xs1a n2 VG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs1b n2 VG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs2a n3 VG n2  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs2b n3 VG n2  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs3a n4 VG n3  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs3b n4 VG n3  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs4a n5 VG n4  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs4b n5 VG n4  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs5a n6 VG n5  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xs5b n6 VG n5  VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xt   R  VG n6  VSS sky130_fd_pr__nfet_01v8 w=53 l=10 ad=15.4 as=15.4 pd=106.6 ps=106.6

xa5 R VDD l5 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4 R VDD l4 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3 R VDD l3 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2 R VDD l2 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1 R VDD l1 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0 R VDD l0 VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica cascode, both rail cascodes' width for the full IREF
xrc1 IREF VCN R VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrc2 IREF VCN R VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* IREF (the cascode drain) and VG (the gates) are joined by the level above,
* which closes the replica's diode connection there, so that a bench can break
* the loop. The gates of both ladders on VG are its dominant pole.

* ------------------------------------------------------------------------------
* Rail bias VCN from a pinch-off replica
* ------------------------------------------------------------------------------
* A unit at VG fed 3/4 of a unit copy's current sits in triode a few UT above
* VSS, as the ladder's own lower nodes do over corners. The small lvt diode
* above it sets VCN near 0.84 V at every corner, which puts the rails at 0.24
* to 0.44 V, at least 0.14 V above the legs' saturation voltage.

xpu  p   VG  VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xpq  VCN VCN p   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp  VCN VTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=2 ad=0.87 as=0.87 pd=7.58 ps=7.58

* ------------------------------------------------------------------------------
* PMOS references
* ------------------------------------------------------------------------------
* Unit copies at VG sink about 3.4 uA each at tt (saturated drain). VTAIL is
* the gate of a pfet_01v8 4/2 diode on one copy, so a W/2 device at VTAIL gives
* W/4 of that current. VBP is a small lvt diode on half a copy, so the mirror
* devices keep 0.15 V or more of source-drain voltage.

xn1  VTAIL VG VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=10 ad=46.4 as=46.4 pd=320.6 ps=320.6
xd1  VTAIL VTAIL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2  VBP VG VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=10 ad=23.2 as=23.2 pd=160.6 ps=160.6
xd2  VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lt_bias
