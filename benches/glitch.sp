glitch bench: TRIP keeps its state across a normal-mode code change
* ==============================================================================
* glitch.sp  TRIP across one code change, hysteresis enabled
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param change=6261
.param k0=0 k1=0 tc=10u
.param sa=0 sm=0 sb=0 ta=2u tb=4u
.func bit(k, i) {floor(k/pow(2, i)) - 2*floor(k/pow(2, i + 1))}
.csparam vdd_c={vdd}
.csparam change_c={change}

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The code is k0 until tc and k1 after, with 3 ns edges through kit buffers.

vd0 e0 0 pwl(0 {vdd*bit(k0,0)} {tc} {vdd*bit(k0,0)} {tc+3n} {vdd*bit(k1,0)})
vd1 e1 0 pwl(0 {vdd*bit(k0,1)} {tc} {vdd*bit(k0,1)} {tc+3n} {vdd*bit(k1,1)})
vd2 e2 0 pwl(0 {vdd*bit(k0,2)} {tc} {vdd*bit(k0,2)} {tc+3n} {vdd*bit(k1,2)})
vd3 e3 0 pwl(0 {vdd*bit(k0,3)} {tc} {vdd*bit(k0,3)} {tc+3n} {vdd*bit(k1,3)})
vd4 e4 0 pwl(0 {vdd*bit(k0,4)} {tc} {vdd*bit(k0,4)} {tc+3n} {vdd*bit(k1,4)})
vd5 e5 0 pwl(0 {vdd*bit(k0,5)} {tc} {vdd*bit(k0,5)} {tc+3n} {vdd*bit(k1,5)})
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

* ------------------------------------------------------------------------------
* SENSE, hysteresis enabled, ATB off
* ------------------------------------------------------------------------------
* SENSE is sa until ta, moves to sm in 0.5 us and then linearly to sb at tb,
* through the pin's 10 kOhm.

vsense sin 0 pwl(0 {sa} {ta} {sa} {ta+0.5u} {sm} {tb} {sb})
rsense sin sense 10k

xhy 0 hyst vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Trip point at the new code, then the change
* ------------------------------------------------------------------------------
* The change is written as 100 x from + to. A change that lowers the threshold
* starts with TRIP low and SENSE 1 mV below the rising trip point of the new
* code, and one that raises it starts with TRIP high and SENSE 1 mV above the
* new falling trip point. Either way TRIP must keep its state once the
* threshold has settled. The trip point is found at the new code held, by a
* coarse ramp at 2 mV/us and a fine one at 0.2 mV/us, which leaves about
* 0.5 mV of comparator delay in it, on the side that lowers the margin.

.control
set num_threads=1
set ok = 1
let half = vdd_c/2
* change_c is rounded first: ngspice 45 reads a parameter of 201 as
* 201 - 3e-14, which would make the new code 0.
let whole = floor(change_c + 0.5)
let from = floor(whole/100)
let to = whole - 100*from
let up = 1
if to < from
  let up = 0
end

* threshold at the new code
alterparam k0=$&to
alterparam k1=$&to
alterparam sa=0
alterparam sb=0
reset
save xdut.vth
op
let vth_op = v(xdut.vth)
set vth_found = "$&vth_op"
destroy all
let vth_to = $vth_found

* coarse and fine ramps towards the trip point that the change could flip
let sign = 1
if up = 1
  let sign = -1
end
let start = vth_to - sign*0.004
let stop = vth_to + sign*0.014
let t_end = 1.5u + 9u
foreach pass 1 2
  let before_ramp = start - sign*0.02
  alterparam sa=$&before_ramp
  alterparam sm=$&start
  alterparam sb=$&stop
  alterparam ta=1u
  alterparam tb=$&t_end
  reset
  save sense trip
  tran 20n $&t_end 0 50n
  let t_cross = -1
  if up = 1
    meas tran t_cross when v(trip)=$&half fall=1 from=1.5u
  else
    meas tran t_cross when v(trip)=$&half rise=1 from=1.5u
  end
  if t_cross < 0
    echo "error: change $&from to $&to, pass $pass: no trip in the ramp"
    set ok = 0
    let guess = $vth_found
  else
    meas tran sense_cross find v(sense) at=$&t_cross
    let guess = sense_cross
  end
  set guess_found = "$&guess"
  destroy all
  let guess = $guess_found
  let start = guess - sign*0.0025
  let stop = guess + sign*0.0005
  let t_end = 1.5u + 15u
end
let trip_point = guess

* the change at 10 us from a state on the right side
let vs = trip_point - sign*0.001
let vs_start = vs - sign*0.03
alterparam k0=$&from
alterparam k1=$&to
alterparam sa=$&vs_start
alterparam sm=$&vs_start
alterparam sb=$&vs
alterparam ta=2u
alterparam tb=4u
reset
save xdut.vth trip
tran 10n 20u 0 20n
let high = v(trip) gt half
meas tran before find high at=9.9u
meas tran after  find high at=19.9u
let final = v(xdut.vth)[length(v(xdut.vth)) - 1]
meas tran vth_19 find v(xdut.vth) at=19u
if abs(final - vth_19) > 0.0005
  echo "error: change $&from to $&to: threshold not settled at the end"
  set ok = 0
end
let expected = up
if before ne expected
  echo "error: change $&from to $&to: TRIP on the wrong side before the change"
  set ok = 0
end

* the threshold's excursion beyond its final value, towards SENSE
if up = 1
  meas tran vth_peak max v(xdut.vth) from=10u to=19.9u
  let glitch_mv = 1e3*(vth_peak - final)
else
  meas tran vth_low min v(xdut.vth) from=10u to=19.9u
  let glitch_mv = 1e3*(final - vth_low)
end
let wrong_side = abs(high - expected)
meas tran wrong_during max wrong_side from=10u to=19.9u

let trip_wrong = 0
if after ne expected
  let trip_wrong = 1
end
let trip_mv = 1e3*trip_point
let vs_mv = 1e3*vs
let final_mv = 1e3*final
echo "change $&from to $&to: trip point $&trip_mv mV, SENSE $&vs_mv mV, threshold $&final_mv mV, excursion $&glitch_mv mV, TRIP before $&before after $&after, wrong during $&wrong_during"
if $ok = 1
  echo "trip_wrong = $&trip_wrong"
  echo "glitch_mv = $&glitch_mv"
end
.endc
.end
