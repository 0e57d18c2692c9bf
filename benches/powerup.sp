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

* ------------------------------------------------------------------------------
* Supply ramp, pins and SENSE
* ------------------------------------------------------------------------------
* VDD ramps from 0 to full in 10 us, so it passes 90 % at 9 us. The reference
* comes up with VDD. Code pins follow the supply through kit buffers.

vdd   vdd 0 pwl(0 0 10u {vdd})
xiref vdd iref bench_iref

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

xdut vdd 0 iref sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Cases
* ------------------------------------------------------------------------------
* At each code SENSE is first 20 mV above the ideal threshold, where TRIP must
* end high. The final threshold of that run then places two more cases, 20 mV
* below it and at it, inside the hysteresis band, and both must end low
* because TRIP is held untripped until the threshold is valid. Each case
* settles when the threshold has stayed within 0.5 LSB of its final value and
* TRIP on its expected side. A last run at code 32 has no reference, and TRIP
* must end low. hold_trip_max_v is the highest TRIP level of every case that
* must stay low, over the whole run.

.control
set num_threads=1
let vdd_final = 0
let worst = 0
let false_max = 0
let vth_above = 0
set ok = 1

foreach c 1 32
  foreach case 0 1 2
    alterparam code=$c
    if $case = 0
      let vs = $c*0.0078125 + 0.02
    end
    if $case = 1
      let vs = $&vth_above - 0.02
    end
    if $case = 2
      let vs = $&vth_above
    end
    alterparam vsense=$&vs
    reset
    save xdut.vth trip vdd
    tran 20n 40u 0 50n uic

    let last = length(v(vdd)) - 1
    let vdd_final = v(vdd)[last]
    let final = v(xdut.vth)[last]
    if $case = 0
      let vth_above = final
      let wrong = v(trip) lt 0.5*vdd_final
    else
      let wrong = v(trip) gt 0.5*vdd_final
      let peak = vecmax(v(trip))
      if peak > false_max
        let false_max = peak
      end
    end

    * TRIP must end on its side. A case that is never wrong settles at 0.
    if wrong[last] > 0
      echo "error: code $c, case $case: TRIP ends on the wrong side"
      set ok = 0
    end
    let t_trip = 0
    if vecmax(wrong) > 0
      let t_trip = -1
      meas tran t_trip when wrong=0.5 fall=LAST
    end

    let outside = abs(v(xdut.vth) - final) gt 0.5*0.0078125
    let t_vth = -1
    meas tran t_vth when outside=0.5 fall=LAST
    if t_vth < 0
      echo "error: code $c, case $case: no settling of the threshold found"
      set ok = 0
    end
    if t_trip < 0
      echo "error: code $c, case $case: no TRIP edge found"
      set ok = 0
    end

    let settle = t_vth
    if t_trip > settle
      let settle = t_trip
    end
    let settle_us = (settle - 9u)*1e6
    let final_mv = 1e3*final
    let vs_mv = 1e3*vs
    echo "code $c, case $case: SENSE $&vs_mv mV, threshold $&final_mv mV, threshold at $&t_vth s, TRIP at $&t_trip s, $&settle_us us after 90 % VDD"
    if settle_us > worst
      let worst = settle_us
    end
    destroy tran1
  end
end

* no reference
alterparam iref_on=0
alterparam code=32
alterparam vsense=0.27
reset
save trip vdd
tran 20n 40u 0 50n uic
let noref_max = vecmax(v(trip))
let noref_last = v(trip)[length(v(trip)) - 1]
echo "no reference: TRIP at most $&noref_max V, $&noref_last V at the end"
if noref_last > 0.5*v(vdd)[length(v(vdd)) - 1]
  echo "error: no reference: TRIP ends high"
  set ok = 0
end
if noref_max > false_max
  let false_max = noref_max
end
destroy tran1

if $ok = 1
  echo "settle_us = $&worst"
  echo "hold_trip_max_v = $&false_max"
end
.endc
.end
