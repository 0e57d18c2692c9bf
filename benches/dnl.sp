dnl bench: rising trip point of every code, whole analog circuit
* ==============================================================================
* dnl.sp  rising-edge trip points of all 64 codes
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8

* Skip the first Newton attempt, which always falls back to gmin stepping
* on the whole circuit.
.option noopiter

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* One run holds all 64 codes, because an operating point of the whole circuit
* costs as much as a ramp. Code 0 ramps from 18 mV under its threshold to
* 22 mV over it until t_zero. Code c then has a period of t_code from
* t_zero + (c-1) t_code. SENSE drops far under its expected trip point, the
* threshold plus code 0's own trip offset, so that TRIP falls within t_hold.
* The code changes at the end of t_hold, and SENSE moves to w_start under and
* ramps at 10 mV/us to w_high over the expected trip point. At 10 mV/us the
* comparator delay shifts every trip point by about the same 1 mV, which DNL
* and the endpoint gain do not see. The control block sets the depth and
* widths of each pass and writes the ramp.

.param t_zero  = 4.3u
.param t_fall  = 50n
.param t_hold  = 0.25u
.param t_move  = 0.1u
.param w_start = 15m
.param w_high  = 4m
.param w_hold  = 10m
.param t_slow  = {(w_start + w_high)/10k}
.param t_code  = {t_fall + t_hold + t_move + t_slow}
.csparam t_zero = {t_zero}
.csparam t_fall = {t_fall}
.csparam t_hold = {t_hold}
.csparam t_move = {t_move}
.csparam vdd_c  = {vdd}

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------
* The code counts up once a period, so bit i is a square wave of period
* 2^(i+1) t_code. Edges are 20 ns into kit buffers.

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

.func first(i) {t_zero + t_fall + t_hold + (pow(2, i) - 1)*t_code}
vd0 e0 0 pulse(0 {vdd} {first(0)} 20n 20n {1*t_code - 20n}  {2*t_code})
vd1 e1 0 pulse(0 {vdd} {first(1)} 20n 20n {2*t_code - 20n}  {4*t_code})
vd2 e2 0 pulse(0 {vdd} {first(2)} 20n 20n {4*t_code - 20n}  {8*t_code})
vd3 e3 0 pulse(0 {vdd} {first(3)} 20n 20n {8*t_code - 20n}  {16*t_code})
vd4 e4 0 pulse(0 {vdd} {first(4)} 20n 20n {16*t_code - 20n} {32*t_code})
vd5 e5 0 pulse(0 {vdd} {first(5)} 20n 20n {32*t_code - 20n} {64*t_code})
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive
xhy 0 hyst vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

* ------------------------------------------------------------------------------
* SENSE, relative to the sampled threshold
* ------------------------------------------------------------------------------
* hold samples VTH through an ideal buffer for the first 0.25 us and while
* SENSE is more than w_hold under its expected trip point, so it keeps the
* settled threshold through each window. off follows the ramp through code
* 0's window until TRIP rises, and then keeps that trip offset for the later
* windows. SENSE is recorded at the source, ahead of the pin's 10 kOhm, so
* that comparator kickback on the pin does not fold the sweep back on itself.
* The control block writes the ramp's PWL, because a PWL repeated with r=
* read 0 at the exact start of each repeat in ngspice 45.

vfirst first 0 pwl(0 1 0.25u 1 0.26u 0)
bhold  0 hold i = 1m*(v(xdut.vth) - v(hold))*min(1, v(first) + 0.5*(1 - tanh((v(ramp) + w_hold)/0.2m)))
chold hold 0 1p

vuse  use 0 pwl(0 0 {t_zero} 0 {t_zero + 1n} 1)
boff  0 off i = 1m*(v(ramp) - v(off))*(1 - v(use))*0.5*(1 - tanh((v(trip) - {vdd/2})/50m))
coff  off 0 1p

vramp ramp 0 pwl(0 -18m 1 -18m)

bsense sense 0 v = v(hold) + v(off)*v(use) + v(ramp)
rsense sense pin 10k

xdut vdd 0 iref refok pin d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Run, then one sweep file a code
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let half = vdd_c/2

* ------------------------------------------------------------------------------
* Narrow windows first, wide ones on a miss
* ------------------------------------------------------------------------------
* A window misses when TRIP is high at its start or never rises in it. The
* wide pass opens 30 mV under the expected trip point. The loop's vectors
* live in the const plot, so that each pass's plot can be destroyed.

let pass = 1
let misses = 1
while pass < 3 and misses > 0
  let deep = 30m
  let start = 15m
  let high = 4m
  let open = 8m
  if pass = 2
    let deep = 50m
    let start = 35m
    let high = 20m
    let open = 30m
  end
  let slow = (start + high)/10k
  let period = t_fall + t_hold + t_move + slow
  let stop = t_zero + 63*period
  let hold = open + 2m
  alterparam w_start=$&start
  alterparam w_high=$&high
  alterparam w_hold=$&hold
  reset

  * ramp of every code
  let wave = vector(2*(3 + 4*63))
  let wave[1] = -18m
  let wave[2] = 0.3u
  let wave[3] = -18m
  let wave[4] = t_zero
  let wave[5] = 22m
  let k = 1
  while k < 64
    let base = t_zero + (k - 1)*period
    let j = 6 + 8*(k - 1)
    let wave[j] = base + t_fall
    let wave[j + 1] = -deep
    let wave[j + 2] = base + t_fall + t_hold
    let wave[j + 3] = -deep
    let wave[j + 4] = base + t_fall + t_hold + t_move
    let wave[j + 5] = -start
    let wave[j + 6] = base + period
    let wave[j + 7] = high
    let k = k + 1
  end
  alter @vramp[pwl] = wave
  save sense trip
  tran 20n $&stop 0 50n
  rusage totiter traniter tranpoints
  setplot const

  * one sweep file a code, from SENSE at open under the expected trip point
  let n = length(tran1.time)
  let i = 0
  let misses = 0
  let code = 0
  let t_begin = 0.3u + max(0, 18m - open)/10k
  let t_end = t_zero
  while code < 64
    if code > 0
      let t_begin = t_zero + (code - 1)*period + t_fall + t_hold + t_move + (start - open)/10k
      let t_end = t_zero + code*period
    end
    while tran1.time[i] < t_begin
      let i = i + 1
    end
    let first = i
    while i < n - 1 and tran1.time[i] < t_end
      let i = i + 1
    end
    let last = i
    let level = tran1.v(trip)[first,last]
    if level[0] > half or vecmax(level) < half
      echo "pass $&pass: code $&code misses its window"
      let misses = misses + 1
    end
    setplot new
    set slice = $curplot
    let t = tran1.time[const.first,const.last]
    let sense = tran1.v(sense)[const.first,const.last]
    let trip = tran1.v(trip)[const.first,const.last]
    setscale t
    set name = "$&const.code"
    if const.code < 10
      wrdata dnl_0{$name}.txt sense trip
    else
      wrdata dnl_{$name}.txt sense trip
    end
    setplot const
    destroy $slice
    let code = code + 1
  end
  destroy tran1
  let pass = pass + 1
end
.endc
.end
