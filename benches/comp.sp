comp  offset, hysteresis and pair headroom of lt_comp
* ==============================================================================
* comp.sp  lt_comp trip points from slow input ramps
* ==============================================================================

.include include/iref.sp
.include ../cells/lt_bias.spice
.include ../cells/lt_rth.spice
.include ../cells/lt_comp.spice
.include ../cells/lt_tmux.spice

.param vth=0.25
.param hd=0 ramp=100u
.csparam vth_c={vth}
.csparam vdd_c={vdd}

* ------------------------------------------------------------------------------
* Bias and threshold
* ------------------------------------------------------------------------------
* INN is an lt_rth fed the current of vth across a second lt_rth, so it sits
* at vth at every res corner behind the real source impedance. The rest of
* the chip's VTH node is added as capacitance taken from the extraction: the
* extracted lt_core gives 20.7 to 22.5 fF at 1 MHz over codes 0, 32 and 63 and
* the three corners (sweeps/vth_load.sp), and the largest is placed. The top
* level adds its 40 fF wire estimate and lt_tmux switched off. A capacitor is
* enough here because SENSE ramps at 0.4 mV/us, and the delay bench, where
* INN moves fast, holds the extracted core itself.

vdd    vdd   0     {vdd}
xiref  vdd   iref refok bench_iref
xbias  vdd   0     iref iref vcn vbp vtail lt_bias

vthr   thr   0     {vth}
vthm   thr   thm   0
xrthr  thm   0     lt_rth
fth    0     inn   vthm 1
xrth   inn   0     lt_rth
ccore  inn   0     22.5f
cwire  inn   0     40f
xmux   vdd   0     inn atb 0 lt_tmux
ratb   atb   0     10Meg

* ------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------
* SENSE ramps 40 mV up and back at 0.4 mV/us, because a DC sweep would lose
* the latch state under the hsa compatibility mode. The comparator delay adds
* about 0.4 mV to the hysteresis (0.25 mV with HYST_DIS high), on the safe
* side of the hysteresis_off row.

vbase  sense ramp  0
vramp  ramp  0     pwl(0 {vth-0.02} {ramp} {vth+0.02} {2*ramp} {vth-0.02})
rsense sense inp   10k

vhd    hdin  0     {hd*vdd}
xhd    hdin  0 0 vdd vdd hyst sky130_fd_sc_hd__buf_2
xrdy   vdd   0 0 vdd vdd rdy  sky130_fd_sc_hd__buf_2

xdut   vdd 0 inp inn vtail hyst rdy out lt_comp
xload  out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
let half = vdd_c/2
save v(out) v(inn) v(inp) v(xdut.tail) v(xdut.xa) v(xdut.xb)
set ok = 1

* pair headroom at the bottom of the input range
let shift = -0.1 - (vth_c - 0.02)
alter vbase dc=$&shift
op
let vsd = min(v(xdut.tail) - v(xdut.xa), v(xdut.tail) - v(xdut.xb))
let vinn = v(inn)
set vinn_val = $&vinn
set vsd_val = $&vsd
alter vbase dc=0

* trip points, hysteresis enabled
* A failed meas keeps the 1e9 placed before it, which fails the window check.
tran 200n 200u
let up = 1e9
let dn = 1e9
meas tran up find v(inp) when v(out)=$&half rise=1
meas tran dn find v(inp) when v(out)=$&half fall=1
set up_val = $&up
set dn_val = $&dn

* trip points, hysteresis disabled
alterparam hd=1
reset
tran 200n 200u
let up = 1e9
let dn = 1e9
meas tran up find v(inp) when v(out)=$&half rise=1
meas tran dn find v(inp) when v(out)=$&half fall=1
set up_off_val = $&up
set dn_off_val = $&dn

let trips = vector(4)
let trips[0] = $up_val
let trips[1] = $dn_val
let trips[2] = $up_off_val
let trips[3] = $dn_off_val
if vecmax(abs(trips - vth_c)) > 0.02
  echo "error: a trip point was not found in the ramp"
  set ok = 0
end

if $ok = 1
  let offset_mv = 1e3*(($up_val + $dn_val)/2 - $vinn_val)
  let hyst_mv = 1e3*($up_val - $dn_val)
  let hyst_off_mv = 1e3*($up_off_val - $dn_off_val)
  let pair_vsd_v = $vsd_val
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
  echo "hyst_off_mv = $&hyst_off_mv"
  echo "pair_vsd_v = $&pair_vsd_v"
end
.endc
.end
