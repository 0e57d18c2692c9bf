* ==============================================================================
* lt_comp.spice  continuous-time comparator with switchable hysteresis
* ==============================================================================

.subckt lt_comp VDD VSS INP INN VTAIL HYST_DIS READY OUT

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* Tail 3x the VTAIL reference (about 10 uA). The pair is lvt with its well at
* VDD, four 16/1.5 fingers a side: 96 um2 a side puts the pair near 1.6 mV of
* offset sigma, and the wide short shape keeps it near weak inversion, where
* gm/I is highest although the body effect adds about 0.3 V to V_SG.

xt   tail    VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=12     l=2      ad=3.48 as=3.48 pd=24.58 ps=24.58
xpa0 xa      INP      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa1 xa      INP      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa2 xa      INP      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpa3 xa      INP      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb0 xb      INN      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb1 xb      INN      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb2 xb      INN      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58
xpb3 xb      INN      tail VDD sky130_fd_pr__pfet_01v8_lvt w=16     l=1.5    ad=4.64 as=4.64 pd=32.58 ps=32.58

* ------------------------------------------------------------------------------
* Folded load
* ------------------------------------------------------------------------------
* The pair drains xa and xb are the sources of the cascodes, held near 0.2 V,
* so the pair keeps its V_SD at a 0 V threshold at ff_hot. Each side folds a
* small current (about 1.3 uA) down through its cascode into the load, whose
* gates ya and yb are the high-impedance nodes. The fold current is kept small
* because its mismatch goes straight to the input.

xfa  ya      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.5    l=2      ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb  yb      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.5    l=2      ad=0.435 as=0.435 pd=3.58 ps=3.58
xca  ya      vc       xa   VSS sky130_fd_pr__nfet_01v8     w=5      l=1      ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb  yb      vc       xb   VSS sky130_fd_pr__nfet_01v8     w=5      l=1      ad=1.45 as=1.45 pd=10.58 ps=10.58

* Diodes through the cascodes, plus the cross-coupled pair at 1.085 times
* their width, which sets about 10 mV of hysteresis. The load runs at a high
* overdrive (W/L = 1/3), which lowers its gm against the pair and so its share
* of the offset, and its small gates keep ya and yb fast.

xda  xa      ya       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=3      ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb  xb      yb       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=3      ad=0.29 as=0.29 pd=2.58 ps=2.58
xxa  xa      yb       sa   VSS sky130_fd_pr__nfet_01v8     w=1.085  l=3      ad=0.315 as=0.315 pd=2.75 ps=2.75
xxb  xb      ya       sb   VSS sky130_fd_pr__nfet_01v8     w=1.085  l=3      ad=0.315 as=0.315 pd=2.75 ps=2.75

* hysteresis switches, opened by HYST_DIS

xsa  sa      hyst_en  VSS  VSS sky130_fd_pr__nfet_01v8     w=4      l=0.5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb  sb      hyst_en  VSS  VSS sky130_fd_pr__nfet_01v8     w=4      l=0.5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp  hyst_en HYST_DIS VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn  hyst_en HYST_DIS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=0.15   ad=0.145 as=0.145 pd=1.58 ps=1.58

* A long device across each switch keeps the cross-coupled pair working in
* test mode through about 15 kOhm of source degeneration. At some 0.65 of the
* diodes' gm it adds no hysteresis, but it raises the first stage's gain,
* which cuts the second stage's share of the offset with HYST_DIS high (from
* -3.7 to -0.25 mV at ss_cold).

xea  sa      VDD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=2      ad=0.12 as=0.12 pd=1.42 ps=1.42
xeb  sb      VDD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=2      ad=0.12 as=0.12 pd=1.42 ps=1.42

* Cascode bias. A diode at the cascodes' current density on top of a long
* triode device puts the cascode sources near 0.2 V over corners.

xvp  vc      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=2      ad=0.29 as=0.29 pd=2.58 ps=2.58
xvd  vc      vc       vt   VSS sky130_fd_pr__nfet_01v8     w=2.5    l=1      ad=0.725 as=0.725 pd=5.58 ps=5.58
xvt  vt      vc       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=8      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Second stage and output
* ------------------------------------------------------------------------------
* ya and yb drive a quarter-scale copy of the diodes into a PMOS mirror, so the
* stage current tracks the load (about 1 uA at balance, 3 uA when latched).

xma  za      ya       VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=6      ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb  z       yb       VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=6      ad=0.145 as=0.145 pd=1.58 ps=1.58
xla  za      za       VDD  VDD sky130_fd_pr__pfet_01v8     w=2      l=2      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb  z       za       VDD  VDD sky130_fd_pr__pfet_01v8     w=2      l=2      ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output inverter. Long devices keep the crossing current under 2 uA at every
* corner, because z rests mid-rail when SENSE sits at the threshold with
* HYST_DIS high.

xop  OUT     z        VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=1      ad=0.12 as=0.12 pd=1.42 ps=1.42
xon  OUT     z        VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=4      ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Power-up hold
* ------------------------------------------------------------------------------
* While READY is low, yb is held at VSS, which sets the latch on its untripped
* side, and z is pulled to VDD, so OUT stays low even with no bias at all.

xrp  hold    READY    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84   l=0.15   ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn  hold    READY    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
xhy  yb      hold     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12 as=0.12 pd=1.42 ps=1.42
xhz  z       READY    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=0.5    ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lt_comp
