delay  lt_comp delay at 10 mV overdrive
* ==============================================================================
* delay.sp  comparator step response in the whole circuit
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vth=0.25
.param lsb=7.8125m
.param ramp=400u on=1 r1=0 r2=0 f1=0 f2=0
.func code(v) {floor(v/lsb + 0.5)}
.func bit(c, n) {floor(c/2^n) - 2*floor(c/2^(n+1))}
.csparam level_c={code(vth)*lsb}
.csparam vdd_c={vdd}

* ------------------------------------------------------------------------------
* Supply, reference, pins
* ------------------------------------------------------------------------------
* INN is the chip's own VTH node: the extracted lt_core at the code nearest
* vth, lt_rth, lt_tmux switched off and the top level's wire estimate. An
* ideal current source into lt_rth would leave out the mirror's output
* capacitance. The run starts from the operating point, where READY is high.

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

vd0 e0 0 {vdd*bit(code(vth), 0)}
vd1 e1 0 {vdd*bit(code(vth), 1)}
vd2 e2 0 {vdd*bit(code(vth), 2)}
vd3 e3 0 {vdd*bit(code(vth), 3)}
vd4 e4 0 {vdd*bit(code(vth), 4)}
vd5 e5 0 {vdd*bit(code(vth), 5)}
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive
xhy 0 hyst  vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

* ------------------------------------------------------------------------------
* SENSE
* ------------------------------------------------------------------------------
* The trip points come from a slow ramp around the code's ideal threshold (a
* DC sweep loses the latch state under hsa mode). The ramp is then switched
* off and the steps of 2 ns are placed, the rising one at 1 us and the
* falling one at 5 us. The level between them lies above the falling trip
* point.

vstep  sense ramp  pwl(0 {r1} 1u {r1} 1.002u {r2} 3u {r2} 3.002u {f1} 5u {f1} 5.002u {f2})
vramp  ramp  0     pwl(0 {on*(code(vth)*lsb-0.02)} {ramp} {on*(code(vth)*lsb+0.02)} {2*ramp} {on*(code(vth)*lsb-0.02)})
rsense sense inp   10k

xdut   vdd 0 iref refok inp d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload  trip  vdd bench_load
xloadr ready vdd bench_load

.control
set num_threads=1
let half = vdd_c/2
save v(trip) v(xdut.vth) v(inp) v(sense)
set ok = 1

* trip points from the slow ramp
tran 200n 800u
let up = 1e9
let dn = 1e9
meas tran up find v(inp) when v(trip)=$&half rise=1
meas tran dn find v(inp) when v(trip)=$&half fall=1
set up_val = $&up
set dn_val = $&dn
if abs($up_val - level_c) > 0.02
  set ok = 0
end
if abs($dn_val - level_c) > 0.02
  set ok = 0
end

* steps around each edge's own trip point, timed at the source pin
let r1 = $up_val - 0.1
let r2 = $up_val + 0.01
let f1 = $dn_val + 0.1
let f2 = $dn_val - 0.01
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
tran 1n 7u

* INN disturbance over the run, the input steps' own coupling through the pair
* included
let inn0 = v(xdut.vth)[0]
let kick = vecmax(abs(v(xdut.vth) - inn0))

* A failed meas keeps the -1 placed before it.
let rise_t = -1
let fall_t = -1
meas tran rise_t trig v(sense) val=$rmid_val rise=1 targ v(trip) val=$&half rise=1
meas tran fall_t trig v(sense) val=$fmid_val fall=1 targ v(trip) val=$&half fall=1
if rise_t <= 0
  set ok = 0
end
if fall_t <= 0
  set ok = 0
end

if $ok = 1
  let rise_ns = 1e9*rise_t
  let fall_ns = 1e9*fall_t
  let kick_mv = 1e3*kick
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "kick_mv = $&kick_mv"
else
  echo "error: a trip point or an edge was not found"
end
.endc
.end
