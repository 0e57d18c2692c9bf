trip bench: whole circuit in normal mode at codes 13, 32 and 51
* ==============================================================================
* trip.sp  rising and falling trip points, whole circuit
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp
.include include/ctrl.sp

.param vdd=1.8
.param lsb=7.8125m

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------
* One run holds codes 13, 32 and 51, a slot of t_slot each from t_first. The
* code changes at the start of a slot, SENSE moves to w_ramp under the new
* ideal threshold 1 us later, and from t_wait it ramps at 2 mV/us to w_ramp
* over it and back, so the comparator delay moves a trip point by about
* 0.2 mV.

.param t_first = 1u
.param t_wait  = 4u
.param w_ramp  = 20m
.param t_ramp  = {w_ramp/1k}
.param t_slot  = {t_wait + 2*t_ramp}
.param c1 = 13 c2 = 32 c3 = 51
.func start(k) {t_first + (k - 1)*t_slot}
.func low(c)   {c*lsb - w_ramp}
.func high(c)  {c*lsb + w_ramp}
.func bit(c, n) {(floor(c/2^n) - 2*floor(c/2^(n+1)))*vdd}
.csparam t_first = {t_first}
.csparam t_wait  = {t_wait}
.csparam t_ramp  = {t_ramp}
.csparam t_slot  = {t_slot}
.csparam t_stop  = {t_first + 3*t_slot}
.csparam code1   = {c1}
.csparam code2   = {c2}
.csparam code3   = {c3}

* ------------------------------------------------------------------------------
* Supply, reference, controller inputs
* ------------------------------------------------------------------------------
* In normal mode the controller passes code_in straight to the code, so its
* clock only runs through the reset. code_in starts at 0 for 1 us: d_cosim
* keeps the controller's outputs from an earlier run after a reset and only
* sends changes, so a bit that stayed 1 would otherwise stay 0 on its fresh
* node.

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

vclk    clk     0 pwl(0 0 0.5u 0 0.503u {vdd} 1u {vdd} 1.003u 0 1.5u 0 1.503u {vdd} 2u {vdd}
+                     2.003u 0 2.5u 0 2.503u {vdd} 3u {vdd} 3.003u 0)
vrst    rst_n   0 pwl(0 0 1.2u 0 1.203u {vdd})
vtest   test_en 0 0
vstart  start   0 0
vatbreq atb_req 0 0
vci0 ci0 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,0)} {start(2)} {bit(c1,0)} {start(2)+3n} {bit(c2,0)} {start(3)} {bit(c2,0)} {start(3)+3n} {bit(c3,0)})
vci1 ci1 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,1)} {start(2)} {bit(c1,1)} {start(2)+3n} {bit(c2,1)} {start(3)} {bit(c2,1)} {start(3)+3n} {bit(c3,1)})
vci2 ci2 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,2)} {start(2)} {bit(c1,2)} {start(2)+3n} {bit(c2,2)} {start(3)} {bit(c2,2)} {start(3)+3n} {bit(c3,2)})
vci3 ci3 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,3)} {start(2)} {bit(c1,3)} {start(2)+3n} {bit(c2,3)} {start(3)} {bit(c2,3)} {start(3)+3n} {bit(c3,3)})
vci4 ci4 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,4)} {start(2)} {bit(c1,4)} {start(2)+3n} {bit(c2,4)} {start(3)} {bit(c2,4)} {start(3)+3n} {bit(c3,4)})
vci5 ci5 0 pwl(0 0 {start(1)} 0 {start(1)+3n} {bit(c1,5)} {start(2)} {bit(c1,5)} {start(2)+3n} {bit(c2,5)} {start(3)} {bit(c2,5)} {start(3)+3n} {bit(c3,5)})

* ------------------------------------------------------------------------------
* SENSE through the pin's 10 kOhm
* ------------------------------------------------------------------------------

vsense sin 0 pwl(0 {low(c1)}
+   {start(1)+t_wait} {low(c1)} {start(1)+t_wait+t_ramp} {high(c1)} {start(2)+1u} {low(c1)}
+   {start(2)+2u} {low(c2)}
+   {start(2)+t_wait} {low(c2)} {start(2)+t_wait+t_ramp} {high(c2)} {start(3)+1u} {low(c2)}
+   {start(3)+2u} {low(c3)}
+   {start(3)+t_wait} {low(c3)} {start(3)+t_wait+t_ramp} {high(c3)} {start(3)+t_slot} {low(c3)})
rsense sin sense 10k

xhy 0 hyst vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* One run, then one sweep file a code
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sense trip
tran 20n $&t_stop 0 50n
rusage totiter traniter tranpoints
setplot const
let n = length(tran1.time)
let i = 0
let codes = vector(3)
let codes[0] = code1
let codes[1] = code2
let codes[2] = code3
let k = 0
while k < 3
  let t_begin = t_first + k*t_slot + t_wait
  let t_end = t_begin + 2*t_ramp
  while tran1.time[i] < t_begin
    let i = i + 1
  end
  let first = i
  while i < n - 1 and tran1.time[i] < t_end
    let i = i + 1
  end
  let last = i
  let code = codes[k]
  setplot new
  set slice = $curplot
  let t = tran1.time[const.first,const.last]
  let sense = tran1.v(sense)[const.first,const.last]
  let trip = tran1.v(trip)[const.first,const.last]
  setscale t
  set name = "$&const.code"
  wrdata trip_{$name}.txt sense trip
  setplot const
  destroy $slice
  let k = k + 1
end
.endc
.end
