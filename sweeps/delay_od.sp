delay_od  lt_comp delay against overdrive
* ==============================================================================
* delay_od.sp  lt_comp step response at a set overdrive
* ==============================================================================

.include ../benches/include/iref.sp
.include ../cells/lt_bias.spice
.include ../cells/lt_rth.spice
.include ../cells/lt_comp.spice

.param vth=0.25 od=0.01
.param ramp=400u on=1 r1=0 r2=0 f1=0 f2=0
.csparam vth_c={vth}
.csparam vdd_c={vdd}
.csparam od_c={od}

* ------------------------------------------------------------------------------
* Bias and threshold
* ------------------------------------------------------------------------------
* The threshold node is an lt_rth driven by a current copied from vth across a
* second lt_rth, so INN sits at vth at every res corner and sees the real
* 62.5 kOhm and 0.5 pF.

vdd    vdd   0     {vdd}
xiref  vdd   iref  refok bench_iref
xbias  vdd   0     iref iref vcn vbp vtail lt_bias

vthr   thr   0     {vth}
vthm   thr   thm   0
xrthr  thm   0     lt_rth
fth    0     inn   vthm 1
xrth   inn   0     lt_rth

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* The trip points come from a slow ramp as in the delay bench. The ramp is
* then switched off and the steps of 2 ns are placed from 100 mV beyond each
* trip point to od past it, the rising one at 1 us and the falling one at
* 11 us. Each edge gets 8 us because the delay grows to microseconds at the
* smallest overdrives. The level between them lies above the falling trip
* point. An od at or below zero never crosses and gives no figure.

vstep  sense ramp  pwl(0 {r1} 1u {r1} 1.002u {r2} 9u {r2} 9.002u {f1} 11u {f1} 11.002u {f2})
vramp  ramp  0     pwl(0 {on*(vth-0.02)} {ramp} {on*(vth+0.02)} {2*ramp} {on*(vth-0.02)})
rsense sense inp   10k

vhd    hdin  0     0
xhd    hdin  0 0 vdd vdd hyst sky130_fd_sc_hd__buf_2
xrdy   vdd   0 0 vdd vdd rdy  sky130_fd_sc_hd__buf_2

xdut   vdd 0 inp inn vtail hyst rdy out lt_comp
xload  out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let half = vdd_c/2
save v(out) v(inn) v(inp) v(sense)
set ok = 1

* trip points from the slow ramp
tran 200n 800u
let up = 1e9
let dn = 1e9
meas tran up find v(inp) when v(out)=$&half rise=1
meas tran dn find v(inp) when v(out)=$&half fall=1
set up_val = $&up
set dn_val = $&dn
if abs($up_val - vth_c) > 0.02
  set ok = 0
end
if abs($dn_val - vth_c) > 0.02
  set ok = 0
end

* steps around each edge's own trip point, timed at the source pin
let r1 = $up_val - 0.1
let r2 = $up_val + od_c
let f1 = $dn_val + 0.1
let f2 = $dn_val - od_c
let rmid = (r1 + r2)/2
let fmid = (f1 + f2)/2
set rmid_val = $&rmid
set fmid_val = $&fmid
alterparam on=0
alterparam r1=$&r1
alterparam r2=$&r2
alterparam f1=$&f1
alterparam f2=$&f2
reset
tran 1n 19u

* A failed meas keeps the -1 placed before it.
let rise_t = -1
let fall_t = -1
meas tran rise_t trig v(sense) val=$rmid_val rise=1 targ v(out) val=$&half rise=1
meas tran fall_t trig v(sense) val=$fmid_val fall=1 targ v(out) val=$&half fall=1
* An edge later than 7.9 us belongs to the next step, not to this one.
if rise_t <= 0 or rise_t > 7.9u
  set ok = 0
end
if fall_t <= 0 or fall_t > 7.9u
  set ok = 0
end

if $ok = 1
  let od_mv = 1e3*od_c
  echo "od_mv = $&od_mv"
  let rise_ns = 1e9*rise_t
  let fall_ns = 1e9*fall_t
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
else
  echo "error: a trip point or an edge was not found"
end
.endc
.end
