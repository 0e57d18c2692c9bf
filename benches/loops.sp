loops bench: phase margin of the replica-bias, mirror-input and dump-rail loops
* ==============================================================================
* loops.sp  double-injection loop gain at codes 1 and 63
* ==============================================================================

.include ../cells/lt_bias.spice
.include ../cells/lt_core.spice
.include ../cells/lt_rth.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param code=1

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

eb0 e0 0 vdd 0 {floor(code/1)  - 2*floor(code/2)}
eb1 e1 0 vdd 0 {floor(code/2)  - 2*floor(code/4)}
eb2 e2 0 vdd 0 {floor(code/4)  - 2*floor(code/8)}
eb3 e3 0 vdd 0 {floor(code/8)  - 2*floor(code/16)}
eb4 e4 0 vdd 0 {floor(code/16) - 2*floor(code/32)}
eb5 e5 0 vdd 0 {floor(code/32) - 2*floor(code/64)}
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

* ------------------------------------------------------------------------------
* Core with its three loops opened for injection
* ------------------------------------------------------------------------------
* Each loop is closed through a 0 V source from its driving side (a cascode
* drain, or the dump rail amplifier's output) to its gate line, with a current source into the driving side. The
* AC amplitudes select the injection of each run.

.param bias_v=0 bias_i=0 mirror_v=0 mirror_i=0 dump_v=0 dump_i=0
xbias vdd 0 iref vg vcn vbp vtail             lt_bias
vzb   vg iref dc 0 ac {bias_v}
izb   0  iref dc 0 ac {bias_i}
xcore vdd 0 vg vcn vbp d0 d1 d2 d3 d4 d5 x1 xg vth ra rg lt_core
vzm   xg x1 dc 0 ac {mirror_v}
izm   0  x1 dc 0 ac {mirror_i}
vzr   rg ra dc 0 ac {dump_v}
izr   0  ra dc 0 ac {dump_i}
xrth  vth 0                                   lt_rth
cvth  vth 0 100f

* ------------------------------------------------------------------------------
* Loop gain and phase margin
* ------------------------------------------------------------------------------
* Voltage run: Tv = -v(drive)/v(gate). Current run: Ti = -(1 + i(vz))/i(vz),
* the driving side's share over the gate side's. T = (Tv Ti - 1)/(Tv + Ti + 2).
* The phase margin is 180 degrees plus the phase of T where |T| falls to 1.

.control
set num_threads=1
let worst = 999
foreach c 1 63
  foreach loop 1 2 3
    alterparam code=$c
    if $loop = 1
      alterparam bias_v=1
    end
    if $loop = 2
      alterparam mirror_v=1
    end
    if $loop = 3
      alterparam dump_v=1
    end
    reset
    ac dec 20 10 10g
    if $loop = 1
      let tv = -v(iref)/v(vg)
    end
    if $loop = 2
      let tv = -v(x1)/v(xg)
    end
    if $loop = 3
      let tv = -v(ra)/v(rg)
    end
    set voltage_run = $curplot
    alterparam bias_v=0
    alterparam mirror_v=0
    alterparam dump_v=0
    if $loop = 1
      alterparam bias_i=1
    end
    if $loop = 2
      alterparam mirror_i=1
    end
    if $loop = 3
      alterparam dump_i=1
    end
    reset
    ac dec 20 10 10g
    if $loop = 1
      let iz = i(vzb)
    end
    if $loop = 2
      let iz = i(vzm)
    end
    if $loop = 3
      let iz = i(vzr)
    end
    let ti = -(1 + iz)/iz
    let tv = {$voltage_run}.tv
    let loop_gain = (tv*ti - 1)/(tv + ti + 2)
    let gain_db = db(loop_gain)
    let phase = 180/pi*cph(loop_gain)
    meas ac f_unity when gain_db=0 fall=1
    meas ac phase_unity find phase at=f_unity
    meas ac gain_low find gain_db at=10
    let margin = 180 + phase_unity
    echo "code $c, loop $loop (1 replica bias, 2 mirror input, 3 dump rail): low-frequency gain $&gain_low dB, unity at $&f_unity Hz, phase margin $&margin deg"
    if margin < worst
      let worst = margin
    end
    alterparam bias_i=0
    alterparam mirror_i=0
    alterparam dump_i=0
  end
end
echo "phase_margin_min_deg = $&worst"
.endc
.end
