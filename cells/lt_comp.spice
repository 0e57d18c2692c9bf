* ==============================================================================
* lt_comp.spice  continuous-time comparator with switchable hysteresis
* ==============================================================================

.subckt lt_comp VDD VSS INP INN VTAIL HYST_DIS READY OUT

* ------------------------------------------------------------------------------
* Input stage
* ------------------------------------------------------------------------------
* tail and lvt input pair
* The pair's well is at VDD, so the body effect adds about 0.3 V to V_SG.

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
* fold sources and cascodes
* The fold current is kept near 1.3 uA because its mismatch goes straight to
* the input.

xfa  ya      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.5    l=2      ad=0.435 as=0.435 pd=3.58 ps=3.58
xfb  yb      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1.5    l=2      ad=0.435 as=0.435 pd=3.58 ps=3.58
xca  ya      vc       xa   VSS sky130_fd_pr__nfet_01v8     w=5      l=1      ad=1.45 as=1.45 pd=10.58 ps=10.58
xcb  yb      vc       xb   VSS sky130_fd_pr__nfet_01v8     w=5      l=1      ad=1.45 as=1.45 pd=10.58 ps=10.58

* diode loads and cross-coupled pair
* The cross-coupled pair at 1.085 times the diodes' width sets about 10 mV of
* hysteresis. The loads run at W/L 1/3 to lower their share of the offset.

xda  xa      ya       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=3      ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb  xb      yb       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=3      ad=0.29 as=0.29 pd=2.58 ps=2.58
xxa  xa      yb       sa   VSS sky130_fd_pr__nfet_01v8     w=1.085  l=3      ad=0.315 as=0.315 pd=2.75 ps=2.75
xxb  xb      ya       sb   VSS sky130_fd_pr__nfet_01v8     w=1.085  l=3      ad=0.315 as=0.315 pd=2.75 ps=2.75

* hysteresis switches, opened by HYST_DIS

xsa  sa      hyst_en  VSS  VSS sky130_fd_pr__nfet_01v8     w=4      l=0.5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb  sb      hyst_en  VSS  VSS sky130_fd_pr__nfet_01v8     w=4      l=0.5    ad=1.16 as=1.16 pd=8.58 ps=8.58
xhp  hyst_en HYST_DIS VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=0.15   ad=0.29 as=0.29 pd=2.58 ps=2.58
xhn  hyst_en HYST_DIS VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=0.15   ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch bypass
* A long device across each switch keeps the cross-coupled pair working in
* test mode. It adds no hysteresis but raises the first stage's gain, which
* cuts the second stage's share of the offset with HYST_DIS high.

xea  sa      VDD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=2      ad=0.12 as=0.12 pd=1.42 ps=1.42
xeb  sb      VDD      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=2      ad=0.12 as=0.12 pd=1.42 ps=1.42

* cascode bias, sources near 0.2 V

xvp  vc      VTAIL    VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=2      ad=0.29 as=0.29 pd=2.58 ps=2.58
xvd  vc      vc       vt   VSS sky130_fd_pr__nfet_01v8     w=2.5    l=1      ad=0.725 as=0.725 pd=5.58 ps=5.58
xvt  vt      vc       VSS  VSS sky130_fd_pr__nfet_01v8     w=1      l=8      ad=0.29 as=0.29 pd=2.58 ps=2.58

* ------------------------------------------------------------------------------
* Second stage and output
* ------------------------------------------------------------------------------
* quarter-scale copy of the diodes into a PMOS mirror

xma  za      ya       VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=6      ad=0.145 as=0.145 pd=1.58 ps=1.58
xmb  z       yb       VSS  VSS sky130_fd_pr__nfet_01v8     w=0.5    l=6      ad=0.145 as=0.145 pd=1.58 ps=1.58
xla  za      za       VDD  VDD sky130_fd_pr__pfet_01v8     w=2      l=2      ad=0.58 as=0.58 pd=4.58 ps=4.58
xlb  z       za       VDD  VDD sky130_fd_pr__pfet_01v8     w=2      l=2      ad=0.58 as=0.58 pd=4.58 ps=4.58

* output inverter
* Long devices keep the crossing current under 2 uA, because z rests mid-rail
* when SENSE sits at the threshold with HYST_DIS high.

xop  OUT     z        VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=1      ad=0.12 as=0.12 pd=1.42 ps=1.42
xon  OUT     z        VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=4      ad=0.12 as=0.12 pd=1.42 ps=1.42

* ------------------------------------------------------------------------------
* Power-up hold
* ------------------------------------------------------------------------------
* While READY is low, yb is held at VSS and z at VDD, so OUT stays low even
* without bias.

xrp  hold    READY    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84   l=0.15   ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn  hold    READY    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.15   ad=0.12 as=0.12 pd=1.42 ps=1.42
xhy  yb      hold     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12 as=0.12 pd=1.42 ps=1.42
xhz  z       READY    VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=0.5    ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends lt_comp
