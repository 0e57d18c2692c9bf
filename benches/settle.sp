settle bench: threshold settling after normal-mode code changes
* ==============================================================================
* settle.sp  threshold settling to 0.25 LSB after a code change
* ==============================================================================

.include ../cells/lt_bias.spice
.include ../cells/lt_ladder.spice
.include ../cells/lt_cascode.spice
.include ../cells/lt_mirror.spice
.include ../cells/lt_rth.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param from=0 to=1

vdd   vdd 0 {vdd}
xiref vdd iref bench_iref

* Each code pin steps 20 us into the run, after the start-up of the bias
vd0 e0 0 pwl(0 {vdd*(from-2*floor(from/2))} 20u {vdd*(from-2*floor(from/2))} 20.003u {vdd*(to-2*floor(to/2))})
vd1 e1 0 pwl(0 {vdd*(floor(from/2)-2*floor(from/4))} 20u {vdd*(floor(from/2)-2*floor(from/4))} 20.003u {vdd*(floor(to/2)-2*floor(to/4))})
vd2 e2 0 pwl(0 {vdd*(floor(from/4)-2*floor(from/8))} 20u {vdd*(floor(from/4)-2*floor(from/8))} 20.003u {vdd*(floor(to/4)-2*floor(to/8))})
vd3 e3 0 pwl(0 {vdd*(floor(from/8)-2*floor(from/16))} 20u {vdd*(floor(from/8)-2*floor(from/16))} 20.003u {vdd*(floor(to/8)-2*floor(to/16))})
vd4 e4 0 pwl(0 {vdd*(floor(from/16)-2*floor(from/32))} 20u {vdd*(floor(from/16)-2*floor(from/32))} 20.003u {vdd*(floor(to/16)-2*floor(to/32))})
vd5 e5 0 pwl(0 {vdd*floor(from/32)} 20u {vdd*floor(from/32)} 20.003u {vdd*floor(to/32)})
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

xbias vdd 0 iref iref vcn vbp vtail           lt_bias
xlad  vdd 0 iref d0 d1 d2 d3 d4 d5 io1 io2    lt_ladder
xcas  0 vcn io1 io2 x1 x2                     lt_cascode
xmir  vdd vbp x1 x1 x2 vth                    lt_mirror
xrth  vth 0                                   lt_rth

* comparator input and wiring on the threshold node
cvth vth 0 100f

* ------------------------------------------------------------------------------
* Last exit from a 0.25 LSB band around the final threshold
* ------------------------------------------------------------------------------
* The changes into and out of the low codes are the slow ones, because the
* mirror gate line then moves on a few hundred nA.

.control
set num_threads=1
let worst = 0
* Each change is written as 100 x from + to
foreach change 1 4 8 32 63 6300 3132 3231 800 100 102 201
  let from = floor($change/100)
  let to = $change - 100*from
  alterparam from=$&from
  alterparam to=$&to
  reset
  save vth
  tran 10n 40u 0 20n
  let final = v(vth)[length(v(vth)) - 1]
  let error = abs(v(vth) - final)
  meas tran t_band when error=1.953125m fall=LAST
  let settle_us = (t_band - 20u)*1e6
  echo "code $&from to $&to: $&settle_us us"
  if settle_us > worst
    let worst = settle_us
  end
  destroy tran1
end
echo "settle_max_us = $&worst"
.endc
.end
