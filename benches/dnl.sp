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
* Supply, reference and pins
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* SENSE is recorded at the source, ahead of the 10 kOhm, so that comparator
* kickback on the pin does not fold the sweep back on itself.
vbase  base  0     0
vwin   win   0     20m
bramp  sense base  v = -v(win) + 10k*max(0, time - 0.3u)
rsense sense pin   10k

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

xdut vdd 0 iref refok pin d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* Ramp each code upward through its rising trip point
* ------------------------------------------------------------------------------
* Each ramp starts 18 mV under the guessed VTH, below the falling trip point
* at four sigma of offset, so the latch starts low. A DC sweep would lose the
* latch state, because in the kit's compatibility mode every point restarts
* from gmin stepping. At 10 mV/us the comparator delay shifts every trip point
* by about the same 1 mV, which DNL and the endpoint gain do not see.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sense trip xdut.vth
let code = 0
let vth_last = 0
let vth_zero = 0
let tstop = 0.3u + 0.04/10k
while code < 64
  setplot const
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
  let guess = 0
  if code = 1
    let guess = vth_last + 0.0078125
  end
  if code > 1
    let guess = vth_last + (vth_last - vth_zero)/(code - 1)
  end
  let base = guess + 0.002
  alter vbase dc = $&base
  tran 20n $&tstop 0.3u 50n
  let vth_tran = v(xdut.vth)[length(v(xdut.vth)) - 1]
  setplot const
  let vth_last = tran1.vth_tran
  if abs(vth_last - guess) > 0.004
    destroy tran1
    let base = vth_last + 0.002
    alter vbase dc = $&base
    tran 20n $&tstop 0.3u 50n
    setplot const
  end
  if code = 0
    let vth_zero = vth_last
  end
  setplot tran1
  set name = "$&code"
  if code < 10
    wrdata dnl_0{$name}.txt v(sense) v(trip)
  else
    wrdata dnl_{$name}.txt v(sense) v(trip)
  end
  destroy tran1
  let code = code + 1
end
.endc
.end
