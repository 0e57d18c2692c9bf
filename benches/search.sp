search bench: test-mode search of the whole circuit through d_cosim
* ==============================================================================
* search.sp  test-mode search and the part's own trip code
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp
.include include/ctrl.sp

.param vdd=1.8
.param vsense=0.25

* ------------------------------------------------------------------------------
* Timing
* ------------------------------------------------------------------------------
* Clock edges at 0.5 us + n x 1 us. The early start is sampled 4.5 us after
* the supply ramp, while lt_start still holds READY low. The search's start
* leaves room for READY as late as the start-up limit allows (20 us after
* VDD passes 90 %) and its two synchroniser cycles. One edge earlier would
* still do, but ngspice takes no time point at the end of the 31.5 us edge, so
* done_us would read 2 ns long there. The held-code phase begins at t_held
* with one slot a candidate code.

.param t_early  = 14.5u
.param t_search = 32.5u
.param t_held   = 41.5u
.param slot     = 7u
.param t_stop   = {t_held + 5*slot - 0.5u}
.param vlow     = {vsense - 0.06}
.csparam vdd_c    = {vdd}
.csparam t_early  = {t_early}
.csparam t_search = {t_search}
.csparam t_held   = {t_held}
.csparam slot     = {slot}
.csparam t_stop   = {t_stop}

* ------------------------------------------------------------------------------
* Supply, reference, tester
* ------------------------------------------------------------------------------

vdd   vdd 0 pwl(0 0 10u {vdd})
xiref vdd iref refok bench_iref

* The clock stops as test mode ends. lt_ctrl passes the code straight through
* in normal mode, and each clock edge costs about 20 time steps.
vclk    clk     0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u {floor(t_held/1u)})
vrst    rst_n   0 pwl(0 0 1.2u 0 1.203u {vdd})
vstart  start   0 pwl(0 0 {t_early-0.5u} 0 {t_early-0.497u} {vdd} {t_early+0.5u} {vdd} {t_early+0.503u} 0
+                     {t_search-0.5u} 0 {t_search-0.497u} {vdd} {t_search+0.5u} {vdd} {t_search+0.503u} 0)

* test mode, HYST_DIS and atb_req high until the held-code phase
vtest   test_en 0 pwl(0 {vdd} {t_held-0.5u} {vdd} {t_held-0.497u} 0)
vhys    hys_in  0 pwl(0 {vdd} {t_held-0.5u} {vdd} {t_held-0.497u} 0)
vatbreq atb_req 0 pwl(0 {vdd} {t_held-0.5u} {vdd} {t_held-0.497u} 0)
xhy     hys_in hyst vdd bench_drive

* tester channel on ATB
catb atb 0 30p
ratb atb 0 10Meg

* ------------------------------------------------------------------------------
* Held candidate codes
* ------------------------------------------------------------------------------
* Slot k holds the search result + 2 - k, clipped to 0 to 63, from 0.5 us
* after its start. SENSE is first 60 mV below the test value, where TRIP must
* be low at 2.4 us, then ramps up to it from 2.5 to 4 us and is held, and TRIP
* is read at 6.4 us. The 2.4 us after the ramp set the smallest overdrive that
* counts as a trip, against 1 us a step in the search itself. cand is a bench
* number in volts (one volt a code).

.func slot_of(t) {floor((t - t_held - 0.5u)/slot)}
.func bit_of(c, n) {floor(c/2^n) - 2*floor(c/2^(n+1))}

bcand cand 0 v = (time > {t_held + 0.5u}) * max(0, min(63,
+   32*(v(r5) > {vdd/2}) + 16*(v(r4) > {vdd/2}) + 8*(v(r3) > {vdd/2})
+   + 4*(v(r2) > {vdd/2}) + 2*(v(r1) > {vdd/2}) + (v(r0) > {vdd/2}) + 2 - slot_of(time)))

bci0 ci0 0 v = {vdd} * bit_of(v(cand), 0)
bci1 ci1 0 v = {vdd} * bit_of(v(cand), 1)
bci2 ci2 0 v = {vdd} * bit_of(v(cand), 2)
bci3 ci3 0 v = {vdd} * bit_of(v(cand), 3)
bci4 ci4 0 v = {vdd} * bit_of(v(cand), 4)
bci5 ci5 0 v = {vdd} * bit_of(v(cand), 5)

.param s0 = {t_held}
.param s1 = {t_held + slot}
.param s2 = {t_held + 2*slot}
.param s3 = {t_held + 3*slot}
.param s4 = {t_held + 4*slot}

vsin sin 0 pwl(0 {vsense}
+   {s0-0.5u} {vsense} {s0+0.5u} {vlow} {s0+2.5u} {vlow} {s0+4u} {vsense}
+   {s1-0.5u} {vsense} {s1+0.5u} {vlow} {s1+2.5u} {vlow} {s1+4u} {vsense}
+   {s2-0.5u} {vsense} {s2+0.5u} {vlow} {s2+2.5u} {vlow} {s2+4u} {vsense}
+   {s3-0.5u} {vsense} {s3+0.5u} {vlow} {s3+2.5u} {vlow} {s3+4u} {vsense}
+   {s4-0.5u} {vsense} {s4+0.5u} {vlow} {s4+2.5u} {vlow} {s4+4u} {vsense})
rsense sin sense 10k

* ------------------------------------------------------------------------------
* Part
* ------------------------------------------------------------------------------

xdut   vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload  trip  vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk start done ready trip cand c5 r5 r4 r3 r2 r1 r0
tran 20n $&t_stop 0 50n

let half = vdd_c/2
set ok = 1

* READY low through the early start, high before the search, and high after
let ready_early = 1e9
let t_ready = -1
let ready_low = -1
meas tran ready_early max v(ready) from=0 to=$&t_early
meas tran t_ready when v(ready)=$&half rise=1
if ready_early > half
  echo "error: READY was already high when the early start was sampled"
  set ok = 0
end
if t_ready < 0 | t_ready > t_search - 2.2u
  echo "error: READY did not rise in time for the search's start"
  set ok = 0
end
if $ok = 1
  let t_after = t_ready + 0.1u
  meas tran ready_low min v(ready) from=$&t_after to=$&t_stop
  if ready_low < half
    echo "error: READY fell after it had risen"
    set ok = 0
  end
end

* no search and done low from the refused start until the search's own start
* A search would leave code 0 for its first trial, code 32.
let t_start = -1
let t_done = -1
let done_early = 1e9
let code_early = 1e9
let t_from = t_search - 0.2u
meas tran t_start when v(clk)=$&half rise=1 td=$&t_from
if t_start > 0
  meas tran done_early max v(done) from=0 to=$&t_start
  meas tran code_early max v(c5) from=0 to=$&t_start
  meas tran t_done when v(done)=$&half rise=1 td=$&t_start
end
if t_start < 0 | t_done < 0 | done_early > 1e8 | code_early > 1e8
  echo "error: start or done edge of the search not found"
  set ok = 0
end
let early_search = (done_early gt half) | (code_early gt half)

* result, read after done and before the held-code phase
let result = 0
let k = 0
let t_read = t_held - 0.6u
foreach bit r0 r1 r2 r3 r4 r5
  let level = -1
  meas tran level find v($bit) at=$&t_read
  if level < 0
    echo "error: $bit not read"
    set ok = 0
  end
  if level > half
    let result = result + 2^k
  end
  let k = k + 1
end

* candidate codes, each from TRIP low
* TRIP can still sit a fraction of a millivolt below ground when it is read
* low, so a failed read is told by its -1 alone.
let codes = vector(5)
let tripped = vector(5)
let n = 0
while n < 5
  let t_low = t_held + n*slot + 2.4u
  let t_end = t_held + n*slot + 6.4u
  let low_level = -1
  let end_level = -1
  let code_level = -1
  meas tran low_level find v(trip) at=$&t_low
  meas tran end_level find v(trip) at=$&t_end
  meas tran code_level find v(cand) at=$&t_end
  if low_level < -0.5 | end_level < -0.5 | code_level < -0.5
    echo "error: slot $&n not read"
    set ok = 0
  end
  if low_level > half
    echo "error: TRIP high before the ramp in slot $&n"
    set ok = 0
  end
  let held = floor(code_level + 0.5)
  let rose = end_level gt half
  let codes[n] = held
  let tripped[n] = rose
  echo "held code $&held, TRIP rose $&rose"
  let n = n + 1
end

* own code: highest code that tripped, -1 with none from code 0 up
* Every lower code must trip too, and the codes held must bracket it.
let own = -1
let lowest_held = 63
let highest_held = 0
let n = 0
while n < 5
  if tripped[n] = 1 & codes[n] > own
    let own = codes[n]
  end
  if codes[n] < lowest_held
    let lowest_held = codes[n]
  end
  if codes[n] > highest_held
    let highest_held = codes[n]
  end
  let n = n + 1
end
let n = 0
while n < 5
  if tripped[n] = 0 & codes[n] < own
    echo "error: a code held below a code that tripped did not trip"
    set ok = 0
  end
  let n = n + 1
end
if own = highest_held & own < 63
  echo "error: the highest code held tripped, so the own code lies above the window"
  set ok = 0
end
if own < 0 & lowest_held > 0
  echo "error: no code held tripped and code 0 was not held"
  set ok = 0
end

if $ok = 1
  let code_error = result - own
  let done_us = (t_done - t_start)*1e6
  let ready_us = t_ready*1e6
  echo "result = $&result"
  echo "own_code = $&own"
  echo "code_error = $&code_error"
  echo "done_us = $&done_us"
  echo "early_search = $&early_search"
  echo "ready_us = $&ready_us"
else
  quit 1
end
.endc
.end
