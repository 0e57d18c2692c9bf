* ==============================================================================
* lt_cascode.spice  rail cascodes with the dump rail held at IO1
* ==============================================================================

.subckt lt_cascode VDD VSS VCN VBP IO1 IO2 X1 X2 RA RG

* ------------------------------------------------------------------------------
* Rail cascodes
* ------------------------------------------------------------------------------
* lvt W/L 20/1 stays in weak inversion up to 9.4 uA, so the heavy rail keeps
* its margin. The dump rail's gate RG comes from the amplifier below; the
* level above joins RA to RG, so that a bench can break that loop.

xc1 X1  VCN IO1 VSS sky130_fd_pr__nfet_01v8_lvt w=20  l=1   ad=5.8  as=5.8  pd=40.6 ps=40.6
xc2 X2  RG  IO2 VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1   ad=29   as=29   pd=200.6 ps=200.6

* ------------------------------------------------------------------------------
* Dump rail amplifier
* ------------------------------------------------------------------------------
* IO2 follows IO1, so the make-before-break overlap of a code change joins two
* rails at one potential and moves no current out of IO1. Offset is what is
* left, so the pair is long. Its wells sit at VDD, because the body effect
* lifts the tail and keeps the pair saturated over the output's range.

xat tl  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5   ad=0.15 as=0.15 pd=1.58 ps=1.58
xpa da  IO1 tl  VDD sky130_fd_pr__pfet_01v8_lvt w=3   l=20  ad=0.87 as=0.87 pd=6.58 ps=6.58
xpb ao  IO2 tl  VDD sky130_fd_pr__pfet_01v8_lvt w=3   l=20  ad=0.87 as=0.87 pd=6.58 ps=6.58
xna da  da  VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=10  ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb ao  da  VSS VSS sky130_fd_pr__nfet_01v8     w=2   l=10  ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation, about 1.7 pF of lvt gate on the high-impedance output
xcm VSS ao  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10  l=10  ad=2.9  as=2.9  pd=20.6 ps=20.6
xcn VSS ao  VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10  l=10  ad=2.9  as=2.9  pd=20.6 ps=20.6

* level shift
* The cascode gate sits up to 1.2 V (code 0, ss), which would leave the
* output side of the pair near triode and the load's drains 0.7 V apart. A
* PMOS follower in its own well lifts RA one V_SG above the amplifier's
* output ao, so ao sits near the load's diode.

xfs RA  VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=5   ad=0.15 as=0.15 pd=1.58 ps=1.58
xfo VSS ao  RA  RA  sky130_fd_pr__pfet_01v8_lvt w=4   l=1   ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends lt_cascode
