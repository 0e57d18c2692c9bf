settling  threshold and TRIP after one normal-mode code change
* ==============================================================================
* settling.sp  threshold waveform after one code change
* ==============================================================================

.include ../cells/laddertrip.spice
.include ../benches/include/iref.sp
.include ../benches/include/pins.sp

.param vdd=1.8
.param change=3132
.param from={floor(change/100)} to={change - 100*floor(change/100)}
.func bit(k, i) {floor(k/pow(2, i)) - 2*floor(k/pow(2, i + 1))}
.csparam vdd_c={vdd}
.csparam from_c={from}
.csparam to_c={to}

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The change is written as 100 x from + to. The run starts from the operating
* point at the from code, and the code edges (3 ns) are at 10 us.

vd0 e0 0 pwl(0 {vdd*bit(from,0)} 10u {vdd*bit(from,0)} 10.003u {vdd*bit(to,0)})
vd1 e1 0 pwl(0 {vdd*bit(from,1)} 10u {vdd*bit(from,1)} 10.003u {vdd*bit(to,1)})
vd2 e2 0 pwl(0 {vdd*bit(from,2)} 10u {vdd*bit(from,2)} 10.003u {vdd*bit(to,2)})
vd3 e3 0 pwl(0 {vdd*bit(from,3)} 10u {vdd*bit(from,3)} 10.003u {vdd*bit(to,3)})
vd4 e4 0 pwl(0 {vdd*bit(from,4)} 10u {vdd*bit(from,4)} 10.003u {vdd*bit(to,4)})
vd5 e5 0 pwl(0 {vdd*bit(from,5)} 10u {vdd*bit(from,5)} 10.003u {vdd*bit(to,5)})
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

* ------------------------------------------------------------------------------
* SENSE, HYST_DIS high, ATB off
* ------------------------------------------------------------------------------
* SENSE sits through the pin's 10 kOhm halfway between the two codes' nominal
* thresholds, so TRIP changes state with the change and shows when the
* comparator sees the new threshold.

vsense sin 0 {(from + to)/2*7.8125m}
rsense sin sense 10k

xhy vdd hyst vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

.control
set num_threads=1
set ok = 1
let half = vdd_c/2

save xdut.vth trip
tran 10n 20u 0 20n

* 0.25 LSB band around the final threshold
let final = v(xdut.vth)[length(v(xdut.vth)) - 1]
let error = abs(v(xdut.vth) - final)
let t_band = -1
meas tran t_band when error=1.953125m fall=LAST
if t_band < 10u
  echo "error: no exit from the band after the change"
  set ok = 0
end

* TRIP must end on the new side, high when the threshold falls
let rising = to_c lt from_c
let trip_end = v(trip)[length(v(trip)) - 1]
let t_trip = -1
meas tran t_trip when v(trip)=$&half cross=LAST from=10u
if t_trip < 10u
  echo "error: TRIP does not change state after the change"
  set ok = 0
end
if (trip_end gt half) ne rising
  echo "error: TRIP ends on the wrong side"
  set ok = 0
end

wrdata settling.txt v(xdut.vth) v(trip)

if $ok = 1
  let settle_us = (t_band - 10u)*1e6
  let decide_us = (t_trip - 10u)*1e6
  let vth_final_mv = 1e3*final
  echo "settle_us = $&settle_us"
  echo "decide_us = $&decide_us"
  echo "vth_final_mv = $&vth_final_mv"
end
.endc
.end
