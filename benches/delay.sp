delay  lt_comp delay at 10 mV overdrive
* ==============================================================================
* delay.sp  comparator step response in the whole circuit
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vth=0.25
.param lsb=7.8125m
.param ramp=400u
.func code(v) {floor(v/lsb + 0.5)}
.func bit(c, n) {floor(c/2^n) - 2*floor(c/2^(n+1))}
.csparam level_c={code(vth)*lsb}
.csparam vdd_c={vdd}
.csparam end_c={2*ramp}

* ------------------------------------------------------------------------------
* Supply, reference, pins
* ------------------------------------------------------------------------------
* INN is the chip's own VTH node: the extracted lt_core at the code nearest
* vth, lt_rth, lt_tmux switched off and the top level's wire estimate. An
* ideal current source into lt_rth would leave out the mirror's output
* capacitance. Every run starts from the operating point, where READY is
* high.

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

vd0 e0 0 {vdd*bit(code(vth), 0)}
vd1 e1 0 {vdd*bit(code(vth), 1)}
vd2 e2 0 {vdd*bit(code(vth), 2)}
vd3 e3 0 {vdd*bit(code(vth), 3)}
vd4 e4 0 {vdd*bit(code(vth), 4)}
vd5 e5 0 {vdd*bit(code(vth), 5)}
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive
xhy 0 hyst  vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

* ------------------------------------------------------------------------------
* SENSE
* ------------------------------------------------------------------------------
* The trip points come from a slow ramp around the code's ideal threshold (a
* DC sweep loses the latch state under hsa mode). The control block then
* replaces the ramp by fine windows and at last by the steps.

vstep  sense ramp  pwl(0 0 1 0)
vramp  ramp  0     pwl(0 {code(vth)*lsb-0.02} {ramp} {code(vth)*lsb+0.02} {2*ramp} {code(vth)*lsb-0.02})
rsense sense inp   10k

xdut   vdd 0 iref refok inp d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload  trip  vdd bench_load
xloadr ready vdd bench_load

.control
set num_threads=1
save v(trip) v(xdut.vth) v(inp) v(sense)
set ok = 1

* Vectors made before the first analysis stay visible after every later one.
let half = vdd_c/2
let width = 1e-3
let tries = 0
let found = 0
let coarse = vector(2)*0
let trips = vector(2)*0
let lead = vector(2)*0
let lo = vector(2)*0
let hi = vector(2)*0
let wave = vector(10)*0
let wave[1] = level_c - 0.02
let flat = vector(4)*0
let flat[2] = 1
let steps = vector(16)*0
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let finish = 0

* ------------------------------------------------------------------------------
* Coarse ramp
* ------------------------------------------------------------------------------
* Steps of up to 5 us (0.5 mV of SENSE) can flip the latch early or late by
* about as much, because a long step near the end of a stable branch can land
* on the other one. These trip points only place the fine windows.

tran 5u $&end_c
let up = 1e9
let dn = 1e9
meas tran up find v(inp) when v(trip)=$&half rise=1
meas tran dn find v(inp) when v(trip)=$&half fall=1
let coarse[0] = up
let coarse[1] = dn
if vecmax(abs(coarse - level_c)) > 0.02
  set ok = 0
end

* ------------------------------------------------------------------------------
* Fine windows
* ------------------------------------------------------------------------------
* A second run starts from the operating point at the ramp's start, moves at
* 10 mV/us to each coarse trip point less the window width and ramps at
* 0.1 mV/us with 200 ns steps to the point plus the width. Each trip point
* must lie at least 0.5 mV into its slow ramp, so that the fast move has
* settled. Otherwise the windows are doubled and the run repeated, twice at
* most. A truncation error tolerance of 1 in place of 7 places the trip points
* within about 0.001 mV wherever the windows fall. With the default, the latch
* can still flip up to 0.04 mV early, which shortens a delay by 0.3 ns.

if $ok = 1
  while tries < 3
    let lo = coarse - width
    let hi = coarse + width
    let t1 = abs(lo[0] - wave[1])/1e4
    let t2 = t1 + 2*width/100
    let t3 = t2 + abs(hi[1] - hi[0])/1e4
    let t4 = t3 + 2*width/100
    let finish = t4 + 0.1e-6
    let wave[2] = t1
    let wave[3] = lo[0]
    let wave[4] = t2
    let wave[5] = hi[0]
    let wave[6] = t3
    let wave[7] = hi[1]
    let wave[8] = t4
    let wave[9] = lo[1]
    alter @vramp[pwl] = wave
    option trtol=1
    tran 200n $&finish

    meas tran up_start find v(trip) at=$&t1
    meas tran up_end find v(trip) at=$&t2
    meas tran dn_start find v(trip) at=$&t3
    meas tran dn_end find v(trip) at=$&t4
    let edges = (up_start lt half) + (up_end gt half) + (dn_start gt half) + (dn_end lt half)
    if edges > 3.5
      let up = 1e9
      let dn = 1e9
      meas tran up find v(inp) when v(trip)=$&half rise=1 from=$&t1 to=$&t2
      meas tran dn find v(inp) when v(trip)=$&half fall=1 from=$&t3 to=$&t4
      let trips[0] = up
      let trips[1] = dn
      let lead[0] = up - lo[0]
      let lead[1] = hi[1] - dn
      if vecmin(lead) >= 0.5e-3
        let found = 1
        break
      end
    end
    let width = 2*width
    let tries = tries + 1
  end
  if found < 0.5
    set ok = 0
  end
  if vecmax(abs(trips - level_c)) > 0.02
    set ok = 0
  end
end

* ------------------------------------------------------------------------------
* Steps
* ------------------------------------------------------------------------------
* The ramp is switched off and steps of 2 ns are placed around each edge's
* own trip point, timed at the source pin: the rising one at 50 ns and the
* falling one at 2.05 us. The level between them lies above the falling trip
* point. The rising step and the step to that level are each held 1 us. The
* falling delay still depends on the holds, because the second stage's mirror
* node (xdut.xcmp.za) creeps for microseconds: holds of 2 us read 0.04 ns
* more at tt, and a start from rest 0.4 ns more.

if $ok = 1
  let r1 = trips[0] - 0.1
  let r2 = trips[0] + 0.01
  let f1 = trips[1] + 0.1
  let f2 = trips[1] - 0.01
  let rmid = (r1 + r2)/2
  let fmid = (f1 + f2)/2
  let steps[1] = r1
  let steps[2] = 0.05e-6
  let steps[3] = r1
  let steps[4] = 0.052e-6
  let steps[5] = r2
  let steps[6] = 1.05e-6
  let steps[7] = r2
  let steps[8] = 1.052e-6
  let steps[9] = f1
  let steps[10] = 2.05e-6
  let steps[11] = f1
  let steps[12] = 2.052e-6
  let steps[13] = f2
  let steps[14] = 2.45e-6
  let steps[15] = f2
  set rmid_val = $&rmid
  set fmid_val = $&fmid
  alter @vramp[pwl] = flat
  alter @vstep[pwl] = steps
  option trtol=7
  tran 1n 2.45u

  * INN disturbance over the run, the input steps' own coupling through the
  * pair included
  let inn0 = v(xdut.vth)[0]
  let kick = vecmax(abs(v(xdut.vth) - inn0))

  * A failed meas keeps the -1 placed before it.
  let rise_t = -1
  let fall_t = -1
  meas tran rise_t trig v(sense) val=$rmid_val rise=1 targ v(trip) val=$&half rise=1
  meas tran fall_t trig v(sense) val=$fmid_val fall=1 targ v(trip) val=$&half fall=1
  if rise_t <= 0
    set ok = 0
  end
  if fall_t <= 0
    set ok = 0
  end
end

if $ok = 1
  let rise_ns = 1e9*rise_t
  let fall_ns = 1e9*fall_t
  let kick_mv = 1e3*kick
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "kick_mv = $&kick_mv"
else
  echo "error: a trip point or an edge was not found"
end
.endc
.end
