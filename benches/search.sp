search bench: test-mode search of the whole circuit through d_cosim
* ==============================================================================
* search.sp  test-mode trip code search and its duration
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp
.include include/ctrl.sp

.param vdd=1.8
.param vsense=0.25
.param base=40

* ------------------------------------------------------------------------------
* Supply, reference, tester
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xiref vdd iref bench_iref

vclk   clk   0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
vrst   rst_n 0 pwl(0 0 1.2u 0 1.203u {vdd})
vsin   sin   0 {vsense}
rsense sin sense 10k

* Tester channel on ATB with atb_req held high throughout
vatbreq atb_req 0 {vdd}
catb    atb     0 30p
ratb    atb     0 10Meg

* Search phase: test mode and HYST_DIS high from reset, code_in 0, start
* sampled by the clock edge at 20.5 us after 19 us at code 0.
* Trip code phase: normal mode, hysteresis on, code_in steps down one code
* every 3 us from base, starting at 10 us.
vtest  test_en 0 pwl(0 {vdd*search} 1u {vdd*search})
vstart start   0 pwl(0 0 20u 0 20.003u {vdd*search} 21u {vdd*search} 21.003u 0)
vhys   hys_in  0 {vdd*search}
xhy    hys_in hyst vdd bench_drive
.param search=1

* code_in starts at 0 for 1 us in every run. d_cosim keeps the controller's
* outputs from the previous run after a reset and only sends changes, so a
* bit that stayed 1 would otherwise stay 0 on its fresh node.
bci0 ci0 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/1) - 2*floor(cin(time)/2))
bci1 ci1 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/2) - 2*floor(cin(time)/4))
bci2 ci2 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/4) - 2*floor(cin(time)/8))
bci3 ci3 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/8) - 2*floor(cin(time)/16))
bci4 ci4 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/16) - 2*floor(cin(time)/32))
bci5 ci5 0 v = {(1-search)*vdd} * (time > 1u) * (floor(cin(time)/32) - 2*floor(cin(time)/64))
.func cin(t) {max(0, base - max(0, floor((t - 10u)/3u)))}

xdut vdd 0 iref sense d0 d1 d2 d3 d4 d5 hyst atben atb trip laddertrip
xload trip vdd bench_load

* ------------------------------------------------------------------------------
* Search, then the part's own rising trip code around the result
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk done trip r5 r4 r3 r2 r1 r0 atben
tran 20n 32u 0 50n
meas tran t_start when v(clk)=0.9 rise=21
meas tran t_done  when v(done)=0.9 rise=1
let last = length(v(done)) - 1
let vlogic = vecmax(v(done))
let bits = vector(6)
let bits[5] = v(r5)[last]
let bits[4] = v(r4)[last]
let bits[3] = v(r3)[last]
let bits[2] = v(r2)[last]
let bits[1] = v(r1)[last]
let bits[0] = v(r0)[last]
let result = 0
let k = 0
while k < 6
  if bits[k] > vlogic/2
    let result = result + 2^k
  end
  let k = k + 1
end
let done_us = (t_done - t_start)*1e6
echo "search result $&result, done after $&done_us us"
set result_found = "$&result"
set done_found = "$&done_us"
destroy tran1

* Descend from result + 4: every step lowers the threshold by one code, and
* TRIP first rises at the highest code whose rising trip point lies below
* SENSE. A window that holds no rising edge gives no figure.
let top = $result_found + 4
if top > 63
  let top = 63
end
alterparam search=0
alterparam base=$&top
reset
save trip
tran 20n 40u 0 50n
let own = -1
let step = 0
while step < 9
  let tsample = 12.9u + step*3u
  meas tran level find v(trip) at=$&tsample
  if own < 0 & level > 0.9
    let own = top - step
    if step = 0
      echo "trip already high at the top of the window"
      let own = -1
      let step = 9
    end
  end
  let step = step + 1
end
if own < 0
  echo "no rising trip code found between $&top and 8 codes below"
  quit 1
end
let code_error = $result_found - own
echo "own rising trip code $&own"
echo "result = $result_found"
echo "own_code = $&own"
echo "code_error = $&code_error"
echo "done_us = $done_found"
.endc
.end
