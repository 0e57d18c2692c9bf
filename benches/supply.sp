supply bench: idle current at codes 0 and 63, TRIP high and low
* ==============================================================================
* supply.sp  VDD pin plus reference current, from a transient
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8

* The IP and the reference copy draw from vdd; bench drivers and the load have
* their own supply so that only the IP is counted.
vdd   vdd  0 {vdd}
vddb  vddb 0 {vdd}
xiref vdd iref bench_iref

vsense sin 0 0
rsense sin sense 10k

vcode cb 0 0
ecode code 0 cb 0 {vdd}
xd0 code d0 vddb bench_drive
xd1 code d1 vddb bench_drive
xd2 code d2 vddb bench_drive
xd3 code d3 vddb bench_drive
xd4 code d4 vddb bench_drive
xd5 code d5 vddb bench_drive
xhy 0 hyst vddb bench_drive
xab 0 atben vddb bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref sense d0 d1 d2 d3 d4 d5 hyst atben atb trip laddertrip
xload trip vddb bench_load

* ------------------------------------------------------------------------------
* Four idle states, averaged over the last 5 us of 30 us each
* ------------------------------------------------------------------------------

.control
set num_threads=1
let worst = 0
let case = 0
while case < 4
  if case < 2
    alter vcode dc = 0
  else
    alter vcode dc = 1
  end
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
  save vdd#branch trip
  tran 50n 30u 0 100n
  meas tran idd avg vdd#branch from=25u to=30u
  meas tran tripv avg v(trip) from=25u to=30u
  let ua = -idd*1e6
  echo "case $&case: $&ua uA, TRIP $&tripv V"
  if ua > worst
    let worst = ua
  end
  destroy tran1
  let case = case + 1
end
echo "idd_ua = $&worst"
.endc
.end
