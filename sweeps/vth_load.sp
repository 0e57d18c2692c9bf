vth_load  capacitance of the mirror output at VTH
* ==============================================================================
* vth_load.sp  lt_core's capacitance at VTH from an AC run
* ==============================================================================

.include ../benches/include/iref.sp
.include ../cells/lt_bias.spice
.include ../cells/lt_core.spice

.param code=32
.param lsb=7.8125m

* ------------------------------------------------------------------------------
* Bias and core
* ------------------------------------------------------------------------------
* The top level's loop closures and wire loads on the bias nets. VTH is held
* at the ideal threshold of the code with 1 V of AC, and the AC current into
* the core's VTH pin gives its capacitance. The current of the core flows into
* the source at DC.

vdd    vdd   0     {vdd}
xiref  vdd   iref  refok bench_iref
xbias  vdd   0     iref iref vcn vbp vtail lt_bias
cw_vg  iref  0     60f
cw_vcn vcn   0     20f
cw_vbp vbp   0     20f

vd0 d0 0 {vdd*(floor(code/1)  - 2*floor(code/2))}
vd1 d1 0 {vdd*(floor(code/2)  - 2*floor(code/4))}
vd2 d2 0 {vdd*(floor(code/4)  - 2*floor(code/8))}
vd3 d3 0 {vdd*(floor(code/8)  - 2*floor(code/16))}
vd4 d4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vd5 d5 0 {vdd*(floor(code/32) - 2*floor(code/64))}

xcore  vdd 0 iref vcn vbp d0 d1 d2 d3 d4 d5 x1 x1 vth lt_core

vforce vsrc  0     dc {code*lsb} ac 1
vmeas  vsrc  vth   0

* ------------------------------------------------------------------------------
* Codes 0, 32 and 63
* ------------------------------------------------------------------------------

.control
set num_threads=1
set ok = 1
let largest = 0
foreach c 0 32 63
  alterparam code=$c
  reset
  ac dec 1 1meg 10meg
  let c_ff = 1e15*imag(i(vmeas))/(2*pi*real(frequency))
  let c_1meg = real(c_ff[0])
  let c_10meg = real(c_ff[1])
  echo "code $c: $&c_1meg fF at 1 MHz, $&c_10meg fF at 10 MHz"
  if c_1meg > 0 & c_1meg < 1000
    if c_1meg > largest
      let largest = c_1meg
    end
  else
    echo "error: no capacitance at code $c"
    set ok = 0
  end
  set load_$c = "$&c_1meg"
end
if $ok = 1
  echo "load_code0_ff = $load_0"
  echo "load_code32_ff = $load_32"
  echo "load_code63_ff = $load_63"
  echo "load_max_ff = $&largest"
else
  quit 1
end
.endc
.end
