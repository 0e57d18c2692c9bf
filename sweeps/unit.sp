unit sweep: division error of a nominal-ratio ladder against the unit's size
* ==============================================================================
* unit.sp  division error of a nominal-ratio ladder unit
* ==============================================================================

.include ../benches/include/iref.sp

.param vdd=1.8
.param wl=16 l=10 stack=1 finger=0 rail=0.35
.param k5=1 k4=1 k3=1 k2=1 k1=1 k0=1 kt=1
.param w={wl*l}
.param segments={stack}
.param nf={finger > 0 ? max(1, floor(w/finger + 0.5)) : 1}

* Unit geometry, fingers of about finger um (one if 0) with shared inner
* diffusions. A unit is a stack of 1 to 8 equal segments in series; the
* segments past the stack (a whole number) are shorted.
.param wf={w/nf}
.param ae={0.29*wf*(floor(nf/2)+1)} ai={0.29*wf*floor((nf+1)/2)}
.param pe={2*(0.29+wf)*(floor(nf/2)+1)-2*0.29*floor(nf/2)} pi={2*0.29*floor((nf+1)/2)+2*wf*floor((nf+1)/2)}

.subckt sweep_unit d g s k=1
xm1 d   g top 0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm2 top g n2  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm3 n2  g n3  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm4 n3  g n4  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm5 n4  g n5  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm6 n5  g n6  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm7 n6  g n7  0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
xm8 n7  g s   0 sky130_fd_pr__nfet_01v8 w={k*w} l={l/segments} nf={nf} ad={k*ai} as={k*ae} pd={pi} ps={pe}
rs2 top n2  {segments < 2 ? 1m : 1T}
rs3 n2  n3  {segments < 3 ? 1m : 1T}
rs4 n3  n4  {segments < 4 ? 1m : 1T}
rs5 n4  n5  {segments < 5 ? 1m : 1T}
rs6 n5  n6  {segments < 6 ? 1m : 1T}
rs7 n6  n7  {segments < 7 ? 1m : 1T}
rs8 n7  s   {segments < 8 ? 1m : 1T}
.ends sweep_unit

* Ladder of 17 units: leg 1, series 2 in parallel, termination 1. Leg and
* termination widths scale by k5 to kt for trim studies (1 is nominal).
.subckt sweep_ladder g r5 r4 r3 r2 r1 r0 rt n2 n3 n4 n5 n6
xl5  r5 g 0  sweep_unit k={k5}
xl4  r4 g n2 sweep_unit k={k4}
xl3  r3 g n3 sweep_unit k={k3}
xl2  r2 g n4 sweep_unit k={k2}
xl1  r1 g n5 sweep_unit k={k1}
xl0  r0 g n6 sweep_unit k={k0}
xs1a n2 g 0  sweep_unit
xs1b n2 g 0  sweep_unit
xs2a n3 g n2 sweep_unit
xs2b n3 g n2 sweep_unit
xs3a n4 g n3 sweep_unit
xs3b n4 g n3 sweep_unit
xs4a n5 g n4 sweep_unit
xs4b n5 g n4 sweep_unit
xs5a n6 g n5 sweep_unit
xs5b n6 g n5 sweep_unit
xt   rt g n6 sweep_unit k={kt}
.ends sweep_ladder

* ------------------------------------------------------------------------------
* Reference and diode replica
* ------------------------------------------------------------------------------
* The replica's drains sit on VG itself, not on a cascoded rail, which moves VG
* by the drain conductance only. The division error is a ratio, so VG only
* sets the inversion level.

vdd   vdd 0 {vdd}
xiref vdd vg refok bench_iref
xrep  vg vg vg vg vg vg vg vg p2 p3 p4 p5 p6 sweep_ladder

* ------------------------------------------------------------------------------
* Ladder under test
* ------------------------------------------------------------------------------
* Every drain is held at one rail voltage through a meter, as both cascodes
* hold the two rails when they do not split.

vrail rail 0 {rail}
vm5 rail r5 0
vm4 rail r4 0
vm3 rail r3 0
vm2 rail r2 0
vm1 rail r1 0
vm0 rail r0 0
vmt rail rt 0
xlad vg r5 r4 r3 r2 r1 r0 rt n2 n3 n4 n5 n6 sweep_ladder

* ------------------------------------------------------------------------------
* Difference-form test of one unit
* ------------------------------------------------------------------------------
* A unit at VS = 50 mV and VDS = 20 mV against the difference of two saturated
* units with their sources at 50 and 70 mV.

vs1 s1 0 0.05
vs2 s2 0 0.07
vd1 d1 0 0.07
vu1 d1 du1 0
vu2 rail du2 0
vu3 rail du3 0
xu1 du1 vg s1 sweep_unit
xu2 du2 vg s1 sweep_unit
xu3 du3 vg s2 sweep_unit

.control
set num_threads=1
op
let total = i(vm5) + i(vm4) + i(vm3) + i(vm2) + i(vm1) + i(vm0) + i(vmt)
let e5 = 100*(64*i(vm5)/total/32 - 1)
let e4 = 100*(64*i(vm4)/total/16 - 1)
let e3 = 100*(64*i(vm3)/total/8 - 1)
let e2 = 100*(64*i(vm2)/total/4 - 1)
let e1 = 100*(64*i(vm1)/total/2 - 1)
let e0 = 100*(64*i(vm0)/total - 1)
let et = 100*(64*i(vmt)/total - 1)
let unit = 100*(i(vu1)/(i(vu2) - i(vu3)) - 1)

* pinch-off of each leg: top segment's source plus its saturation voltage
let p5 = v(xlad.xl5.top) + @m.xlad.xl5.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let p4 = v(xlad.xl4.top) + @m.xlad.xl4.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let p3 = v(xlad.xl3.top) + @m.xlad.xl3.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let p2 = v(xlad.xl2.top) + @m.xlad.xl2.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let p1 = v(xlad.xl1.top) + @m.xlad.xl1.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let p0 = v(xlad.xl0.top) + @m.xlad.xl0.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pt = v(xlad.xt.top) + @m.xlad.xt.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let pinch = vector(7)
let pinch[0] = p5
let pinch[1] = p4
let pinch[2] = p3
let pinch[3] = p2
let pinch[4] = p1
let pinch[5] = p0
let pinch[6] = pt
let pinch_max = vecmax(pinch)


echo "vg_v = $&v(vg)"
echo "n6_v = $&v(n6)"
echo "total_na = $&total"
echo "err5_pct = $&e5"
echo "err4_pct = $&e4"
echo "err3_pct = $&e3"
echo "err2_pct = $&e2"
echo "err1_pct = $&e1"
echo "err0_pct = $&e0"
echo "errt_pct = $&et"
echo "unit_err_pct = $&unit"
echo "pinch_max_v = $&pinch_max"
.endc
.end
