core bench: output current of the drawn core at every code
* ==============================================================================
* core.sp  lt_core output current at all 64 codes
* ==============================================================================

.include ../cells/lt_core.spice
.include ../cells/lt_bias.spice
.include ../cells/lt_rth.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8

* ------------------------------------------------------------------------------
* Supply, reference and code pins
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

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

* ------------------------------------------------------------------------------
* Bias, core and threshold resistor
* ------------------------------------------------------------------------------
* The replica's diode (IREF to VG) and the mirror's (X1 to XG) close here, as
* in the top level. The core's output current is read on its way into R_th.

xbias vdd 0 iref iref vcn vbp vtail                  lt_bias
xcore vdd 0 iref vcn vbp d0 d1 d2 d3 d4 d5 x1 x1 vth rg rg lt_core
vout  vth rth 0
xrth  rth 0                                          lt_rth

* ------------------------------------------------------------------------------
* Operating point of every code
* ------------------------------------------------------------------------------

.control
set num_threads=1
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
  op
  let current = i(vout)
  echo "code $&code current $&current A"
  destroy op1
  let code = code + 1
end
.endc
.end
