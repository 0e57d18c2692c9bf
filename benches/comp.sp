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
.param ramp=100u settle=10u
.csparam vth_c={vth}
.csparam vdd_c={vdd}
.csparam on_c={settle}
.csparam off_c={settle+2*ramp}
.csparam end_c={2*settle+4*ramp}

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
* SENSE starts at -0.1 V for the pair headroom, moves to vth - 20 mV and ramps
* 40 mV up and back at 0.4 mV/us, first with hysteresis enabled and then with
* HYST_DIS high. A DC sweep would lose the latch state under the hsa
* compatibility mode. The comparator delay adds about 0.4 mV to the
* hysteresis (0.25 mV with HYST_DIS high), on the safe side of the
* hysteresis_off row. The control block replaces both sources for the fine
* windows.

vramp  sense 0     pwl(0 -0.1 2u {vth-0.02} {settle} {vth-0.02}
+                      {settle+ramp} {vth+0.02} {settle+2*ramp} {vth-0.02}
+                      {2*settle+2*ramp} {vth-0.02} {2*settle+3*ramp} {vth+0.02}
+                      {2*settle+4*ramp} {vth-0.02})
rsense sense inp   10k

vhd    hdin  0     pwl(0 0 {settle+2*ramp+1u} 0 {settle+2*ramp+1.01u} {vdd})
xhd    hdin  0 0 vdd vdd hyst sky130_fd_sc_hd__buf_2
xrdy   vdd   0 0 vdd vdd rdy  sky130_fd_sc_hd__buf_2

xdut   vdd 0 inp inn vtail hyst rdy out lt_comp
xload  out 0 0 vdd vdd y sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(out) v(inn) v(inp) v(xdut.tail) v(xdut.xa) v(xdut.xb)
set ok = 1

* Vectors made before the first analysis stay visible after every later one.
let half = vdd_c/2
let width = 2e-3
let tries = 0
let found = 0
let coarse = vector(4)*0
let trips = vector(4)*0
let lead = vector(4)*0
let lo = vector(4)*0
let hi = vector(4)*0
let wave = vector(20)*0
let wave[1] = vth_c - 0.02
let hyst_dis = vector(6)*0
let hyst_dis[5] = vdd_c
let t1 = 0
let t2 = 0
let t3 = 0
let t4 = 0
let t5 = 0
let t6 = 0
let t7 = 0
let t8 = 0
let t9 = 0
let finish = 0

* ------------------------------------------------------------------------------
* Coarse ramps
* ------------------------------------------------------------------------------
* Steps of up to 5 us (2 mV of SENSE) can flip the latch up to about 2 mV
* before or 1 mV after its trip point, because a long step near the end of a
* stable branch can land on the other one. These trip points only place the
* fine windows.

tran 5u $&end_c

* pair headroom at the bottom of the input range
let vsd = min(v(xdut.tail)[0] - v(xdut.xa)[0], v(xdut.tail)[0] - v(xdut.xb)[0])
let vinn = v(inn)[0]
set vinn_val = $&vinn
set vsd_val = $&vsd

* A failed meas keeps the 1e9 placed before it, which fails the range check.
let up = 1e9
let dn = 1e9
let up_off = 1e9
let dn_off = 1e9
meas tran up find v(inp) when v(out)=$&half rise=1 from=$&on_c to=$&off_c
meas tran dn find v(inp) when v(out)=$&half fall=1 from=$&on_c to=$&off_c
meas tran up_off find v(inp) when v(out)=$&half rise=1 from=$&off_c to=$&end_c
meas tran dn_off find v(inp) when v(out)=$&half fall=1 from=$&off_c to=$&end_c
let coarse[0] = up
let coarse[1] = dn
let coarse[2] = up_off
let coarse[3] = dn_off
if vecmax(abs(coarse - vth_c)) > 0.02
  echo "error: a trip point was not found in the ramp"
  set ok = 0
end

* ------------------------------------------------------------------------------
* Fine windows
* ------------------------------------------------------------------------------
* A second run starts from the operating point at vth - 20 mV, moves at
* 10 mV/us to each coarse trip point less the window width and ramps at
* 0.4 mV/us with 200 ns steps, as a full slow ramp would, to the point plus
* the width. HYST_DIS rises after the second window. Each trip point must lie
* at least 0.5 mV into its slow ramp, so that the fast move has settled.
* Otherwise the windows are doubled and the run repeated, twice at most.

if $ok = 1
  while tries < 3
    let lo = coarse - width
    let hi = coarse + width
    let t1 = abs(lo[0] - wave[1])/1e4
    let t2 = t1 + 2*width/400
    let t3 = t2 + abs(hi[1] - hi[0])/1e4
    let t4 = t3 + 2*width/400
    let t5 = t4 + 2.5e-6
    let t6 = t5 + abs(lo[2] - lo[1])/1e4
    let t7 = t6 + 2*width/400
    let t8 = t7 + abs(hi[3] - hi[2])/1e4
    let t9 = t8 + 2*width/400
    let finish = t9 + 0.1e-6
    let wave[2] = t1
    let wave[3] = lo[0]
    let wave[4] = t2
    let wave[5] = hi[0]
    let wave[6] = t3
    let wave[7] = hi[1]
    let wave[8] = t4
    let wave[9] = lo[1]
    let wave[10] = t5
    let wave[11] = lo[1]
    let wave[12] = t6
    let wave[13] = lo[2]
    let wave[14] = t7
    let wave[15] = hi[2]
    let wave[16] = t8
    let wave[17] = hi[3]
    let wave[18] = t9
    let wave[19] = lo[3]
    let hyst_dis[2] = t4 + 0.5e-6
    let hyst_dis[4] = t4 + 0.51e-6
    alter @vramp[pwl] = wave
    alter @vhd[pwl] = hyst_dis
    tran 200n $&finish

    meas tran up_start find v(out) at=$&t1
    meas tran up_end find v(out) at=$&t2
    meas tran dn_start find v(out) at=$&t3
    meas tran dn_end find v(out) at=$&t4
    meas tran up_off_start find v(out) at=$&t6
    meas tran up_off_end find v(out) at=$&t7
    meas tran dn_off_start find v(out) at=$&t8
    meas tran dn_off_end find v(out) at=$&t9
    let edges = (up_start lt half) + (up_end gt half) + (dn_start gt half) + (dn_end lt half)
    let edges = edges + (up_off_start lt half) + (up_off_end gt half) + (dn_off_start gt half) + (dn_off_end lt half)
    if edges > 7.5
      let up = 1e9
      let dn = 1e9
      let up_off = 1e9
      let dn_off = 1e9
      meas tran up find v(inp) when v(out)=$&half rise=1 from=$&t1 to=$&t2
      meas tran dn find v(inp) when v(out)=$&half fall=1 from=$&t3 to=$&t4
      meas tran up_off find v(inp) when v(out)=$&half rise=1 from=$&t6 to=$&t7
      meas tran dn_off find v(inp) when v(out)=$&half fall=1 from=$&t8 to=$&t9
      let trips[0] = up
      let trips[1] = dn
      let trips[2] = up_off
      let trips[3] = dn_off
      let lead[0] = up - lo[0]
      let lead[1] = hi[1] - dn
      let lead[2] = up_off - lo[2]
      let lead[3] = hi[3] - dn_off
      if vecmin(lead) >= 0.5e-3
        let found = 1
        break
      end
    end
    let width = 2*width
    let tries = tries + 1
  end
  if found < 0.5
    echo "error: a trip point was not found in its window"
    set ok = 0
  end
  if vecmax(abs(trips - vth_c)) > 0.02
    echo "error: a trip point was not found in the ramp"
    set ok = 0
  end
end

if $ok = 1
  let up = trips[0]
  let dn = trips[1]
  let up_off = trips[2]
  let dn_off = trips[3]
  set up_val = $&up
  set dn_val = $&dn
  set up_off_val = $&up_off
  set dn_off_val = $&dn_off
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
