* ==============================================================================
* lt_cascode.spice  common-gate pair holding both ladder rails
* ==============================================================================

.subckt lt_cascode VSS VCN IO1 IO2 X1 X2

* lvt W/L 20/1 stays in weak inversion up to 9.4 uA, so the rails split by at
* most n UT ln 63 between codes 1 and 63 and the heavy rail keeps its margin.
xc1 X1 VCN IO1 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
xc2 X2 VCN IO2 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

.ends lt_cascode
