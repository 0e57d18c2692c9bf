* ==============================================================================
* lt_start.spice  start-up helper and power-up hold of TRIP
* ==============================================================================

.subckt lt_start VDD VSS VG VTAIL REF_OK READY

* ------------------------------------------------------------------------------
* Bias detectors
* ------------------------------------------------------------------------------
* Each detector is an nfet_01v8 20/5 at VG against pfet_01v8 0.42/20 in
* series with their gates at VSS, four for det_a and two for det_b. The
* pull-ups need no bias, so both stay high with IREF absent. Once the bias has
* formed they carry 80 to 210 nA (det_a) and 160 to 420 nA (det_b) from
* ss_cold to ff_hot, so det_b, with twice the pull-up, falls later than det_a
* as VG rises.

xna  det_a   VG      VSS  VSS sky130_fd_pr__nfet_01v8     w=20     l=5      ad=5.8   as=5.8   pd=40.6  ps=40.6
xpa1 det_a   VSS     pa1  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42
xpa2 pa1     VSS     pa2  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42
xpa3 pa2     VSS     pa3  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42
xpa4 pa3     VSS     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42

xnb  det_b   VG      VSS  VSS sky130_fd_pr__nfet_01v8     w=20     l=5      ad=5.8   as=5.8   pd=40.6  ps=40.6
xpb1 det_b   VSS     pb1  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42
xpb2 pb1     VSS     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=20     ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Injector
* ------------------------------------------------------------------------------
* A follower from VDD charges the VG line while det_a is high. It backs off as
* VG reaches det_a's threshold, well below the final VG, and is off once IREF
* carries VG on. With IREF absent it holds VG near det_a's threshold, where
* det_b stays high.

xinj VDD     det_a   VG   VSS sky130_fd_pr__nfet_01v8     w=4      l=1      ad=1.16  as=1.16  pd=8.58  ps=8.58

* ------------------------------------------------------------------------------
* Supply detector
* ------------------------------------------------------------------------------
* A 1/4 diode in series with 800 kOhm copies its current into o against a VG
* unit of width 3 (0.25 uA at tt), so the supply reads low below V_SG + 0.2 V
* at that current: 1.361 V (ss_cold), 1.281 V (tt) and 1.213 V (ff_hot) in a
* run with the reference held, 86 mV or more above the supply at which the
* threshold at code 63 leaves its value. The 1/4 diode's V_SG spreads over
* the corners as that floor does. I_c R is a ratio of poly resistors, so only
* V_SG moves with the corner. The width 0.75 unit joins while the supply reads
* low, for 52 to 85 mV of hysteresis. The large R keeps the branch at 0.4 to
* 1.0 uA at full supply (0.6 to 1.3 uA with the copy), which the supply peak
* at ff_hot needs.

xdp  dg      dg      VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=4      ad=0.29  as=0.29  pd=2.58  ps=2.58
xrd1 dg      rd1     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd2 rd1     rd2     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd3 rd2     rd3     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd4 rd3     rd4     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd5 rd4     rd5     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd6 rd5     rd6     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd7 rd6     rd7     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xrd8 rd7     VSS     VSS      sky130_fd_pr__res_high_po   w=0.35   l=100
xmp  o       dg      VDD  VDD sky130_fd_pr__pfet_01v8     w=1      l=4      ad=0.29  as=0.29  pd=2.58  ps=2.58
xcs  o       VG      VSS  VSS lt_start_unit               w=3
xhs  o       vbad    hs   VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42
xhu  hs      VG      VSS  VSS lt_start_unit               w=0.75

xv1p vbad    o       VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=1      ad=0.12  as=0.12  pd=1.42  ps=1.42
xv1n vbad    o       VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=1      ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Reference good
* ------------------------------------------------------------------------------
* REF_OK comes from the chip's reference, high once it is within 1 %. The
* block cannot tell a reference still rising with VDD from a formed one, so
* the timer waits for this input. Minimum inverter, the input is static.

xr1p refbad  REF_OK  VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42
xr1n refbad  REF_OK  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Hold timer
* ------------------------------------------------------------------------------
* Once det_b, vbad and refbad are all low, a VTAIL copy charges 2.1 pF, so
* READY rises 13 to 14.5 us later. The threshold needs up to 11.6 us after
* VDD passes 90 % to settle to 0.5 LSB (ss_cold, codes 1 and 63), because
* IREF alone supplies the ladder's channel charge once det_a has fallen. The
* feedback device snaps the timer node to VDD at the inverter's threshold,
* and any of the three high empties it at once.

xit  tm      VTAIL   VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=16     ad=0.12  as=0.12  pd=1.42  ps=1.42
xdis tm      det_b   VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42
xdsv tm      vbad    VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42
xdsr tm      refbad  VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.5    ad=0.12  as=0.12  pd=1.42  ps=1.42
xct1 tm      VSS     sky130_fd_pr__cap_mim_m3_1           w=16     l=16
xct2 tm      VSS     sky130_fd_pr__cap_mim_m3_1           w=16     l=16
xct3 tm      VSS     sky130_fd_pr__cap_mim_m3_1           w=16     l=16
xct4 tm      VSS     sky130_fd_pr__cap_mim_m3_1           w=16     l=16
xfb  tm      tmb     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=2      ad=0.12  as=0.12  pd=1.42  ps=1.42

* ------------------------------------------------------------------------------
* Output
* ------------------------------------------------------------------------------

xi1p tmb     tm      VDD  VDD sky130_fd_pr__pfet_01v8     w=0.42   l=1      ad=0.12  as=0.12  pd=1.42  ps=1.42
xi1n tmb     tm      VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=1      ad=0.12  as=0.12  pd=1.42  ps=1.42
xi2p READY   tmb     VDD  VDD sky130_fd_pr__pfet_01v8     w=0.84   l=0.15   ad=0.24  as=0.24  pd=2.26  ps=2.26
xi2n READY   tmb     VSS  VSS sky130_fd_pr__nfet_01v8     w=0.42   l=0.15   ad=0.12  as=0.12  pd=1.42  ps=1.42

.ends lt_start

* ------------------------------------------------------------------------------
* Detector unit
* ------------------------------------------------------------------------------
* The replica's unit of eight 48/1.5 segments, so that a copy at VG carries a
* fixed share of IREF. w narrows every segment.
.subckt lt_start_unit D G S B w=48
xu1 D  G u1 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu2 u1 G u2 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu3 u2 G u3 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu4 u3 G u4 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu5 u4 G u5 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu6 u5 G u6 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu7 u6 G u7 B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
xu8 u7 G S  B sky130_fd_pr__nfet_01v8 w={w} l=1.5 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58}
.ends lt_start_unit
