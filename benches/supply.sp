supply bench: idle current at codes 0 and 63, and its peak through the threshold
* ==============================================================================
* supply.sp  VDD pin plus reference current, from a transient
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.csparam vdd_c={vdd}

* The IP and the reference copy draw from vdd; bench drivers and the load have
* their own supply so that only the IP is counted.
vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}
xiref vdd iref refok bench_iref

* SENSE is a DC level. The sweeps add a 12 mV ramp from 30 us to 150 us, after
* the idle states have ended.
vsense sin   0     0
vsweep sweep sin   pwl(0 0 30u 0 150u 12m)
rsense sweep sense 10k

* ------------------------------------------------------------------------------
* Code and HYST_DIS pins, each a 0 or 1 scaled to the supply
* ------------------------------------------------------------------------------

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
vbh bh 0 0
eb0 e0 0 b0 0 {vdd}
eb1 e1 0 b1 0 {vdd}
eb2 e2 0 b2 0 {vdd}
eb3 e3 0 b3 0 {vdd}
eb4 e4 0 b4 0 {vdd}
eb5 e5 0 b5 0 {vdd}
ebh eh 0 bh 0 {vdd}
xd0 e0 d0 vddb bench_drive
xd1 e1 d1 vddb bench_drive
xd2 e2 d2 vddb bench_drive
xd3 e3 d3 vddb bench_drive
xd4 e4 d4 vddb bench_drive
xd5 e5 d5 vddb bench_drive
xhy eh hyst vddb bench_drive
xab 0 atben vddb bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vddb bench_load
xloadr ready vddb bench_load

.control
set num_threads=1
set ok = 1
let half = vdd_c/2
let worst = 0
let inject_max = 0
let peak = 0

* ------------------------------------------------------------------------------
* Four idle states, averaged over the last 5 us of 30 us each
* ------------------------------------------------------------------------------
* The injector current of lt_start is taken over the same window.

let case = 0
while case < 4
  let bit = 0
  if case > 1
    let bit = 1
  end
  alter vb0 dc = $&bit
  alter vb1 dc = $&bit
  alter vb2 dc = $&bit
  alter vb3 dc = $&bit
  alter vb4 dc = $&bit
  alter vb5 dc = $&bit
  if case = 0
    alter vsense dc = 0.1
  end
  if case = 1
    alter vsense dc = -0.05
  end
  if case = 2
    alter vsense dc = 0.6
  end
  if case = 3
    alter vsense dc = 0.3
  end
  save vdd#branch trip @m.xdut.xst.xinj.msky130_fd_pr__nfet_01v8[id]
  tran 50n 30u 0 100n
  let inject = @m.xdut.xst.xinj.msky130_fd_pr__nfet_01v8[id]
  meas tran idd avg vdd#branch from=25u to=30u
  meas tran tripv avg v(trip) from=25u to=30u
  meas tran inj avg inject from=25u to=30u
  let ua = -idd*1e6
  let na = inj*1e9
  echo "case $&case: $&ua uA, TRIP $&tripv V, injector $&na nA"
  if ua > worst
    let worst = ua
  end
  if abs(na) > inject_max
    let inject_max = abs(na)
  end
  destroy tran1
  let case = case + 1
end

* ------------------------------------------------------------------------------
* HYST_DIS high, SENSE swept through the threshold at codes 32 and 63
* ------------------------------------------------------------------------------
* With HYST_DIS high and SENSE at DC, TRIP can rest mid-rail. SENSE therefore
* ramps from 6 mV below to 6 mV above the threshold of an operating point at
* the same code, in 120 us. The peak is taken over the ramp, and TRIP must
* cross mid-rail there, or the peak was missed. The 50 ns step holds the ramp
* to 5 uV a point.

alter vbh dc = 1
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 1
foreach c 32 63
  if $c = 63
    alter vb0 dc = 1
    alter vb1 dc = 1
    alter vb2 dc = 1
    alter vb3 dc = 1
    alter vb4 dc = 1
  end
  save xdut.vth
  op
  let base = v(xdut.vth) - 0.006
  set base_found = "$&base"
  destroy all
  alter vsense dc = $base_found
  save vdd#branch trip
  tran 50n 150u 0 50n
  let idd = -vdd#branch*1e6
  meas tran sweep_rest avg idd from=25u to=30u
  meas tran sweep_peak max idd from=30u to=150u
  let crossed = -1
  meas tran crossed when v(trip)=$&half cross=1 from=30u to=150u
  if crossed < 0
    echo "error: code $c: TRIP never crosses mid-rail in the sweep"
    set ok = 0
  end
  let sense_mv = 1e3*($base_found + 0.012*(crossed - 30u)/120u)
  echo "code $c, HYST_DIS high: $&sweep_rest uA before the sweep, peak $&sweep_peak uA, TRIP at mid-rail with SENSE $&sense_mv mV"
  if sweep_peak > peak
    let peak = sweep_peak
  end
  destroy all
end
if peak > worst
  let worst = peak
end

if $ok = 1
  echo "idd_ua = $&worst"
  echo "sweep_peak_ua = $&peak"
  echo "inject_na = $&inject_max"
end
.endc
.end
