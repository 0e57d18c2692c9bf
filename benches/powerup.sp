powerup bench: threshold and TRIP settling after a supply ramp
* ==============================================================================
* powerup.sp  start-up of the whole circuit at codes 1 and 32
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param code=32
.param lsb=7.8125m

* ------------------------------------------------------------------------------
* Supply ramp, pins and SENSE
* ------------------------------------------------------------------------------
* VDD ramps from 0 to full in 10 us, so it passes 90 % at 9 us. Code pins follow
* the supply through kit buffers. SENSE sits 20 mV above the threshold, so
* TRIP must end high.

vdd   vdd 0 pwl(0 0 10u {vdd})
xiref vdd iref bench_iref

vsense sin 0 {code*lsb + 20m}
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

xdut vdd 0 iref sense d0 d1 d2 d3 d4 d5 hyst atben atb trip laddertrip
xload trip vdd bench_load

* ------------------------------------------------------------------------------
* Last time the threshold was out of a 0.5 LSB band or TRIP was low
* ------------------------------------------------------------------------------

.control
set num_threads=1
let worst = 0
foreach c 1 32
  alterparam code=$c
  reset
  save xdut.vth trip vdd
  tran 20n 40u 0 50n uic
  let final = v(xdut.vth)[length(v(xdut.vth)) - 1]
  let outside = abs(v(xdut.vth) - final) gt 0.5*0.0078125
  let wrong = v(trip) lt 0.5*v(vdd)[length(v(vdd)) - 1]
  meas tran t_vth  when outside=0.5 fall=LAST
  meas tran t_trip when wrong=0.5 fall=LAST
  let settle = t_vth
  if t_trip > settle
    let settle = t_trip
  end
  let settle_us = (settle - 9u)*1e6
  echo "code $c: threshold settles at $&t_vth s, TRIP at $&t_trip s, $&settle_us us after 90 % VDD"
  if settle_us > worst
    let worst = settle_us
  end
  destroy tran1
end
echo "settle_us = $&worst"
.endc
.end
