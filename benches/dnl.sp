dnl bench: rising trip point of every code, whole analog circuit
* ==============================================================================
* dnl.sp  rising-edge trip points of all 64 codes
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, reference and pins
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xiref vdd iref bench_iref

vsense sin 0 0
rsense sin sense 10k

vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
ed0 e0 0 b0 0 {vdd}
ed1 e1 0 b1 0 {vdd}
ed2 e2 0 b2 0 {vdd}
ed3 e3 0 b3 0 {vdd}
ed4 e4 0 b4 0 {vdd}
ed5 e5 0 b5 0 {vdd}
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
* Sweep each code upward through its rising trip point
* ------------------------------------------------------------------------------
* Each sweep starts 20 mV under the ideal threshold, below the falling trip
* point, so its first operating point is the low state of the latch.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let code = 0
while code < 64
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit5 = floor(code/32)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  let start = code*0.0078125 - 0.020
  let stop  = code*0.0078125 + 0.025
  dc vsense $&start $&stop 0.1m
  if code < 10
    wrdata dnl_0$&code.txt v(sense) v(trip)
  else
    wrdata dnl_$&code.txt v(sense) v(trip)
  end
  destroy dc1
  let code = code + 1
end
.endc
.end
