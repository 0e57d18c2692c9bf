glitch bench: TRIP keeps its state across a normal-mode code change
* ==============================================================================
* glitch.sp  TRIP across one code change, hysteresis enabled
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param change=6261
.csparam vdd_c={vdd}
.csparam change_c={change}

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The control block writes each pin's PWL, one level until the change and the
* other 3 ns after, into kit buffers.

vd0 e0 0 pwl(0 0 1u 0 1.003u 0)
vd1 e1 0 pwl(0 0 1u 0 1.003u 0)
vd2 e2 0 pwl(0 0 1u 0 1.003u 0)
vd3 e3 0 pwl(0 0 1u 0 1.003u 0)
vd4 e4 0 pwl(0 0 1u 0 1.003u 0)
vd5 e5 0 pwl(0 0 1u 0 1.003u 0)
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

* ------------------------------------------------------------------------------
* SENSE, hysteresis enabled, ATB off
* ------------------------------------------------------------------------------
* SENSE is vsense on top of base, through the pin's 10 kOhm. With hold_on at 1,
* base holds the threshold of the transient's own operating point (sampled at
* time 0 and kept on chold), so the first ramp needs no separate operating
* point.

vhold   hold_on 0 0
bsample 0 held i = (time <= 0)*1m*(v(hold_on)*v(xdut.vth) - v(held))
chold   held 0 1p
ebase   base 0 held 0 1
vsense  sin base pwl(0 0 1u 0 1.5u 0 2u 0)
rsense  sin sense 10k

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
* 0.5 mV of comparator delay in it, on the side that lowers the margin. The
* fine ramp ends at the coarse crossing, because the slower ramp overshoots
* less and so always trips first, 0.6 to 0.9 mV earlier.
* Sources are changed with alter rather than alterparam, because the reset
* that alterparam needs expands the kit models again (about 3 s each time).

.control
set num_threads=1
set ok = 1
let half = vdd_c/2
let vth_new = 0
* change_c is rounded first: ngspice 45 reads a parameter of 201 as
* 201 - 3e-14, which would make the new code 0.
let whole = floor(change_c + 0.5)
let from = floor(whole/100)
let to = whole - 100*from
let up = 1
if to < from
  let up = 0
end

* new code held through both ramps
foreach pin 0 1 2 3 4 5
  let level = vdd_c*(floor(to/2^$pin) - 2*floor(to/2^($pin + 1)))
  alter vd$pin pwl = [ 0 $&level 1 $&level 2 $&level ]
end

* coarse and fine ramps towards the trip point that the change could flip
* The coarse ramp runs relative to the held threshold, the fine one in volts.
* The coarse ramp only places the fine one, so it runs at a 100 ns step.
let sign = 1
if up = 1
  let sign = -1
end
let start = -sign*0.004
let stop = sign*0.014
let t_end = 1.5u + 9u
let max_step = 100n
alter vhold dc = 1
foreach pass 1 2
  let before_ramp = start - sign*0.02
  alter vsense pwl = [ 0 $&before_ramp 1u $&before_ramp 1.5u $&start $&t_end $&stop ]
  save sense trip held
  tran 20n $&t_end 0 $&max_step
  if $pass = 1
    let vth_new = v(held)[0]
  end
  let t_cross = -1
  if up = 1
    meas tran t_cross when v(trip)=$&half fall=1 from=1.5u
  else
    meas tran t_cross when v(trip)=$&half rise=1 from=1.5u
  end
  if t_cross < 0
    echo "error: change $&from to $&to, pass $pass: no trip in the ramp"
    set ok = 0
    let guess = vth_new
  else
    meas tran sense_cross find v(sense) at=$&t_cross
    let guess = sense_cross
  end
  set guess_found = "$&guess"
  destroy all
  alter vhold dc = 0
  let guess = $guess_found
  let start = guess - sign*0.0025
  let stop = guess
  let t_end = 1.5u + 12.5u
  let max_step = 50n
end
let trip_point = guess

* the change from a state on the right side
* SENSE reaches its level 1.3 us before the change. TRIP is read 2.9 us after
* it, about three times the threshold's settling time.
let vs = trip_point - sign*0.001
let vs_start = vs - sign*0.03
let t_change = 2u
let t_edge = t_change + 3n
let t_before = t_change - 0.1u
let t_stop = t_change + 3u
let t_settled = t_stop - 1u
let t_last = t_stop - 0.1u
foreach pin 0 1 2 3 4 5
  let level_from = vdd_c*(floor(from/2^$pin) - 2*floor(from/2^($pin + 1)))
  let level_to = vdd_c*(floor(to/2^$pin) - 2*floor(to/2^($pin + 1)))
  alter vd$pin pwl = [ 0 $&level_from $&t_change $&level_from $&t_edge $&level_to ]
end
alter vsense pwl = [ 0 $&vs_start 0.2u $&vs_start 0.7u $&vs 1u $&vs ]
save xdut.vth trip
tran 10n $&t_stop 0 20n
let high = v(trip) gt half
let before = -1
let after = -1
let vth_settled = -1
meas tran before find high at=$&t_before
meas tran after  find high at=$&t_last
meas tran vth_settled find v(xdut.vth) at=$&t_settled
if before < 0 | after < 0 | vth_settled < -0.5
  echo "error: change $&from to $&to: TRIP or the threshold not read"
  set ok = 0
end
let vth_end = v(xdut.vth)[length(v(xdut.vth)) - 1]
if abs(vth_end - vth_settled) > 0.0005
  echo "error: change $&from to $&to: threshold not settled at the end"
  set ok = 0
end
let expected = up
if before ne expected
  echo "error: change $&from to $&to: TRIP on the wrong side before the change"
  set ok = 0
end

* the threshold's excursion beyond its settled value, towards SENSE
* The settled value is the first ramp's operating point at the new code,
* because 3 us after the change the threshold can still creep by 0.02 mV.
let vth_far = -1
let wrong_during = -1
if up = 1
  meas tran vth_far max v(xdut.vth) from=$&t_change to=$&t_last
  let glitch_mv = 1e3*(vth_far - vth_new)
else
  meas tran vth_far min v(xdut.vth) from=$&t_change to=$&t_last
  let glitch_mv = 1e3*(vth_new - vth_far)
end
let wrong_side = abs(high - expected)
meas tran wrong_during max wrong_side from=$&t_change to=$&t_last
if vth_far < -0.5 | wrong_during < 0
  echo "error: change $&from to $&to: excursion not measured"
  set ok = 0
end

let trip_wrong = 0
if after ne expected
  let trip_wrong = 1
end
let trip_mv = 1e3*trip_point
let vs_mv = 1e3*vs
let vth_mv = 1e3*vth_new
echo "change $&from to $&to: trip point $&trip_mv mV, SENSE $&vs_mv mV, threshold $&vth_mv mV, excursion $&glitch_mv mV, TRIP before $&before after $&after, wrong during $&wrong_during"
if $ok = 1
  echo "trip_wrong = $&trip_wrong"
  echo "glitch_mv = $&glitch_mv"
end
.endc
.end
