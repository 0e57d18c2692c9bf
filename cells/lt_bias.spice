* ==============================================================================
* lt_bias.spice  replica ladder, rail and PMOS bias voltages
* ==============================================================================

.subckt lt_bias VDD VSS IREF VG VCN VBP VTAIL

* ------------------------------------------------------------------------------
* Replica ladder
* ------------------------------------------------------------------------------
* Same 17 units as lt_ladder with every leg on the replica rail R, each through
* an always-on switch like the ladder's, so the ladder total equals IREF.

xl5  l5    VG    VSS VSS lt_bias_unit
xl4  l4    VG    n2  VSS lt_bias_unit
xl3  l3    VG    n3  VSS lt_bias_unit
xl2  l2    VG    n4  VSS lt_bias_unit
xl1  l1    VG    n5  VSS lt_bias_unit
xl0  l0    VG    n6  VSS lt_bias_unit
xs1a n2    VG    VSS VSS lt_bias_unit
xs1b n2    VG    VSS VSS lt_bias_unit
xs2a n3    VG    n2  VSS lt_bias_unit
xs2b n3    VG    n2  VSS lt_bias_unit
xs3a n4    VG    n3  VSS lt_bias_unit
xs3b n4    VG    n3  VSS lt_bias_unit
xs4a n5    VG    n4  VSS lt_bias_unit
xs4b n5    VG    n4  VSS lt_bias_unit
xs5a n6    VG    n5  VSS lt_bias_unit
xs5b n6    VG    n5  VSS lt_bias_unit
xt   R     VG    n6  VSS lt_bias_unit

xa5  R     VDD   l5  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa4  R     VDD   l4  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa3  R     VDD   l3  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa2  R     VDD   l2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa1  R     VDD   l1  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xa0  R     VDD   l0  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* replica cascode, both rail cascodes' width for the full IREF
xrc1 IREF  VCN   R   VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrc2 IREF  VCN   R   VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* IREF (the cascode drain) and VG (the gates) are joined by the level above,
* which closes the replica's diode connection there, so that a bench can break
* the loop. The gates of both ladders on VG are its dominant pole.

* ------------------------------------------------------------------------------
* Rail bias VCN from a pinch-off replica
* ------------------------------------------------------------------------------
* A unit at VG fed 3/4 of a unit copy's current sits in triode a few UT above
* VSS, as the ladder's own lower nodes do over corners. The lvt diode of W/L
* 1/8 above it sets VCN at 0.98 to 1.05 V, which puts the rails at 0.36 to
* 0.69 V. Only the top segment of a stacked unit pinches off and its source
* sits several UT above the leg's, so the legs keep 0.17 V or more over the
* saturation voltage there.

xpu  p     VG    VSS VSS lt_bias_unit
xpq  VCN   VCN   p   VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp  VCN   VTAIL VDD VDD sky130_fd_pr__pfet_01v8     w=3 l=2 ad=0.87 as=0.87 pd=7.58 ps=7.58

* ------------------------------------------------------------------------------
* PMOS references
* ------------------------------------------------------------------------------
* Unit copies at VG sink about 4.0 uA each at tt (saturated drain). VTAIL is
* the gate of a pfet_01v8 4/2 diode on one copy, so a W/2 device at VTAIL gives
* W/4 of that current. VBP is a small lvt diode on half a copy, so the mirror
* devices keep 0.15 V or more of source-drain voltage.

xn1  VTAIL VG    VSS VSS lt_bias_unit
xd1  VTAIL VTAIL VDD VDD sky130_fd_pr__pfet_01v8     w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2  VBP   VG    VSS VSS lt_bias_unit                w=24
xd2  VBP   VBP   VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lt_bias

* ------------------------------------------------------------------------------
* Replica unit
* ------------------------------------------------------------------------------
* Equal to lt_ladder_unit, eight 48/1.5 segments in series, so that the replica
* and the ladder share one unit. w narrows every segment for the half copy.

.subckt lt_bias_unit D G S B w=48
xu1 D  G u1 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu2 u1 G u2 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu3 u2 G u3 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu4 u3 G u4 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu5 u4 G u5 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu6 u5 G u6 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu7 u6 G u7 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu8 u7 G S  B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends lt_bias_unit
