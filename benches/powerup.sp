powerup bench: threshold and TRIP after a supply ramp, reference following VDD
* ==============================================================================
* powerup.sp  whole-circuit start-up at codes 1 and 32
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param code=32
.param lsb=7.8125m
.param vsense=0.27
.param ramp=10u
.param tdip=1
.param vdip=1.0
.param slow=0
.csparam slow_c={slow}

* ------------------------------------------------------------------------------
* Supply ramp, pins and SENSE
* ------------------------------------------------------------------------------
* VDD ramps from 0 to full in the time ramp. A dip falls to vdip in 1 us at
* tdip, stays there for 10 us and returns in 1 us. The reference comes up and
* goes down with VDD, or holds at 0.5 V with ref_hold=1, and REF_OK comes from
* the bench reference's good flag. Code pins follow the supply through kit
* buffers.

vdd   vdd 0 pwl(0 0 {ramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+11u} {vdip} {tdip+12u} {vdd})
xiref vdd iref refok bench_iref

vsense sin 0 {vsense}
rsense sin sense 10k

eb0 e0 0 vdd 0 {floor(code/1)  - 2*floor(code/2)}
eb1 e1 0 vdd 0 {floor(code/2)  - 2*floor(code/4)}
eb2 e2 0 vdd 0 {floor(code/4)  - 2*floor(code/8)}
eb3 e3 0 vdd 0 {floor(code/8)  - 2*floor(code/16)}
eb4 e4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
eb5 e5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive
xhy 0 hyst vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* At each code of a 10 us ramp, SENSE is first 20 mV above the ideal
* threshold, where TRIP must end high. The final threshold of that run then
* places two more cases, 20 mV below it and at it, inside the hysteresis band,
* and both must end low because TRIP is held untripped until the threshold is
* valid. The three cases are repeated at code 32 on a 200 us ramp. The case
* 20 mV below runs twice more on a 10 us ramp with a dip to vdip 30 us after
* the ramp, once with the reference following VDD, so that REF_OK falls, and
* once with the reference held, so that only the supply detector sees the
* dip. In both, READY must fall and rise again, and settling is then timed
* from the return through 90 % VDD. A last run at code 32 has no reference,
* and TRIP must end low. hold_trip_max_v is the highest TRIP level of every
* case that must stay low, over the whole run, and dip_ready_max_v the
* highest READY level over the last 6 us of either dip. slow=1 runs only the three cases at code 32 on
* a 2 ms ramp, and the held-reference dip 30 us after such a ramp, which is
* too long for CI.

.control
set num_threads=1
let worst = 0
let false_max = 0
let vth_above = 0
let dip_low = -100
set ok = 1
set ok_dip = 1

if slow_c > 0
  compose codes values 32 32 32 32
  compose kinds values 0 1 2 1
  compose ramps values 2e-3 2e-3 2e-3 2e-3
  compose dips values 0 0 0 2
else
  compose codes values 1 1 1 32 32 32 32 32 32 32 32
  compose kinds values 0 1 2 0 1 2 0 1 2 1 1
  compose ramps values 10e-6 10e-6 10e-6 10e-6 10e-6 10e-6 200e-6 200e-6 200e-6 10e-6 10e-6
  compose dips values 0 0 0 0 0 0 0 0 0 1 2
end

let run = 0
while run < length(codes)
  let code_now = codes[run]
  let kind = kinds[run]
  let ramp_s = ramps[run]
  let dip = dips[run]
  if kind = 0
    let vs = code_now*0.0078125 + 0.02
  end
  if kind = 1
    let vs = vth_above - 0.02
  end
  if kind = 2
    let vs = vth_above
  end

  * dip or none, and a time step that follows the ramp
  let tdip_s = 1
  let tstop = ramp_s + 30e-6
  if dip > 0
    let tdip_s = ramp_s + 30e-6
    let tstop = tdip_s + 42e-6
  end
  let tmax = ramp_s/400
  if tmax < 50e-9
    let tmax = 50e-9
  end

  let hold = 0
  if dip = 2
    let hold = 1
  end

  alterparam code=$&code_now
  alterparam vsense=$&vs
  alterparam ramp=$&ramp_s
  alterparam tdip=$&tdip_s
  alterparam ref_hold=$&hold
  reset
  save xdut.vth trip vdd ready
  tran 20n $&tstop 0 $&tmax uic

  let last = length(v(vdd)) - 1
  let vdd_final = v(vdd)[last]
  let final = v(xdut.vth)[last]
  let vdd90 = 0.9*vdd_final
  if kind = 0
    let vth_above = final
    let wrong = v(trip) lt 0.5*vdd_final
  else
    let wrong = v(trip) gt 0.5*vdd_final
    let peak = vecmax(v(trip))
    if peak > false_max
      let false_max = peak
    end
  end

  * TRIP must end on its side. A case that is never wrong settles at 0. A
  * case still wrong at the end of the run is taken as settled at the end,
  * a lower bound at least 30 us after 90 % VDD, so its start-up figure fails
  * the 20 us row; a case that must stay low and ends high also lifts
  * hold_trip_max_v above VDD/2.
  let t_trip = 0
  if vecmax(wrong) > 0
    let t_trip = -1
    if wrong[last] > 0
      let t_trip = tstop
      echo "code $&code_now, case $&kind, ramp $&ramp_s s: TRIP still on the wrong side at the end of the run"
    else
      meas tran t_trip when wrong=0.5 fall=LAST
    end
  end

  * last rise through 90 % VDD, after the dip where there is one
  let t90 = -1
  meas tran t90 when v(vdd)=$&vdd90 rise=LAST
  if t90 < 0
    echo "error: code $&code_now, case $&kind, ramp $&ramp_s s: VDD never passes 90 %"
    set ok = 0
  end

  let outside = abs(v(xdut.vth) - final) gt 0.5*0.0078125
  let t_vth = -1
  meas tran t_vth when outside=0.5 fall=LAST
  if t_vth < 0
    echo "error: code $&code_now, case $&kind, ramp $&ramp_s s: no settling of the threshold found"
    set ok = 0
  end
  if t_trip < 0
    echo "error: code $&code_now, case $&kind, ramp $&ramp_s s: no TRIP edge found"
    set ok = 0
  end

  * READY high before the dip, low over the dip's last 6 us and high at the
  * end. The sentinels lie outside any level that READY can take.
  if dip > 0
    let ready_before = -100
    let ready_in = -100
    let t_in = tdip_s + 5e-6
    let t_dip_end = tdip_s + 11e-6
    meas tran ready_before find v(ready) at=$&tdip_s
    meas tran ready_in max v(ready) from=$&t_in to=$&t_dip_end
    if ready_before < 0.5*vdd_final
      echo "dip $&dip: READY not high before the dip, so no dip figure"
      set ok_dip = 0
    end
    if ready_in < -10
      echo "dip $&dip: READY not measured in the dip, so no dip figure"
      set ok_dip = 0
    end
    if v(ready)[last] < 0.5*vdd_final
      echo "dip $&dip: READY low at the end, so no dip figure"
      set ok_dip = 0
    end
    if ready_in > dip_low
      let dip_low = ready_in
    end
    echo "dip $&dip, reference held $&hold: READY $&ready_before V before the dip and at most $&ready_in V over its last 6 us"
  end

  let settle = t_vth
  if t_trip > settle
    let settle = t_trip
  end
  let settle_us = (settle - t90)*1e6
  let final_mv = 1e3*final
  let vs_mv = 1e3*vs
  let peak_mv = 1e3*vecmax(v(trip))
  echo "code $&code_now, case $&kind, ramp $&ramp_s s, dip $&dip: SENSE $&vs_mv mV, threshold $&final_mv mV, TRIP at most $&peak_mv mV, threshold at $&t_vth s, TRIP at $&t_trip s, $&settle_us us after 90 % VDD"
  if settle_us > worst
    let worst = settle_us
  end
  destroy tran1
  let run = run + 1
end

* no reference
if slow_c = 0
  alterparam iref_on=0
  alterparam ref_hold=0
  alterparam code=32
  alterparam vsense=0.27
  alterparam ramp=10e-6
  alterparam tdip=1
  reset
  save trip vdd
  tran 20n 40u 0 50n uic
  let noref_max = vecmax(v(trip))
  let noref_last = v(trip)[length(v(trip)) - 1]
  echo "no reference: TRIP at most $&noref_max V, $&noref_last V at the end"
  if noref_last > 0.5*v(vdd)[length(v(vdd)) - 1]
    echo "no reference: TRIP ends high, which hold_trip_max_v carries"
  end
  if noref_max > false_max
    let false_max = noref_max
  end
  destroy tran1
end

if $ok = 1
  echo "settle_us = $&worst"
  echo "hold_trip_max_v = $&false_max"
  if $ok_dip = 1
    echo "dip_ready_max_v = $&dip_low"
  end
end
.endc
.end
