settle bench: threshold settling and TRIP's decision after code changes
* ==============================================================================
* settle.sp  threshold settling and test-mode decision time
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.param k0=0 k1=1 k2=1 k3=1 k4=1 k5=1
.param s1=0 s2=0
.func bit(k, i) {floor(k/pow(2, i)) - 2*floor(k/pow(2, i + 1))}
.csparam vdd_c={vdd}

* A run holds one case when change (settling) or code (decision) is given,
* and every case when both stay 0. The parameters are compared within 0.5,
* because a .csparam of 201 did not compare equal to 201 in ngspice 45.
.param change=0 code=0
.csparam change_c={change}
.csparam code_c={code}

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* ------------------------------------------------------------------------------
* Code pins
* ------------------------------------------------------------------------------
* The run starts from the operating point, where the bias has formed and
* READY is high. The code is k0 until 10 us and then k1 to k5 for 6 us each.
* Edges are 3 ns.

vd0 e0 0 pwl(0 {vdd*bit(k0,0)} 10u {vdd*bit(k0,0)} 10.003u {vdd*bit(k1,0)} 16u {vdd*bit(k1,0)} 16.003u {vdd*bit(k2,0)} 22u {vdd*bit(k2,0)} 22.003u {vdd*bit(k3,0)} 28u {vdd*bit(k3,0)} 28.003u {vdd*bit(k4,0)} 34u {vdd*bit(k4,0)} 34.003u {vdd*bit(k5,0)})
vd1 e1 0 pwl(0 {vdd*bit(k0,1)} 10u {vdd*bit(k0,1)} 10.003u {vdd*bit(k1,1)} 16u {vdd*bit(k1,1)} 16.003u {vdd*bit(k2,1)} 22u {vdd*bit(k2,1)} 22.003u {vdd*bit(k3,1)} 28u {vdd*bit(k3,1)} 28.003u {vdd*bit(k4,1)} 34u {vdd*bit(k4,1)} 34.003u {vdd*bit(k5,1)})
vd2 e2 0 pwl(0 {vdd*bit(k0,2)} 10u {vdd*bit(k0,2)} 10.003u {vdd*bit(k1,2)} 16u {vdd*bit(k1,2)} 16.003u {vdd*bit(k2,2)} 22u {vdd*bit(k2,2)} 22.003u {vdd*bit(k3,2)} 28u {vdd*bit(k3,2)} 28.003u {vdd*bit(k4,2)} 34u {vdd*bit(k4,2)} 34.003u {vdd*bit(k5,2)})
vd3 e3 0 pwl(0 {vdd*bit(k0,3)} 10u {vdd*bit(k0,3)} 10.003u {vdd*bit(k1,3)} 16u {vdd*bit(k1,3)} 16.003u {vdd*bit(k2,3)} 22u {vdd*bit(k2,3)} 22.003u {vdd*bit(k3,3)} 28u {vdd*bit(k3,3)} 28.003u {vdd*bit(k4,3)} 34u {vdd*bit(k4,3)} 34.003u {vdd*bit(k5,3)})
vd4 e4 0 pwl(0 {vdd*bit(k0,4)} 10u {vdd*bit(k0,4)} 10.003u {vdd*bit(k1,4)} 16u {vdd*bit(k1,4)} 16.003u {vdd*bit(k2,4)} 22u {vdd*bit(k2,4)} 22.003u {vdd*bit(k3,4)} 28u {vdd*bit(k3,4)} 28.003u {vdd*bit(k4,4)} 34u {vdd*bit(k4,4)} 34.003u {vdd*bit(k5,4)})
vd5 e5 0 pwl(0 {vdd*bit(k0,5)} 10u {vdd*bit(k0,5)} 10.003u {vdd*bit(k1,5)} 16u {vdd*bit(k1,5)} 16.003u {vdd*bit(k2,5)} 22u {vdd*bit(k2,5)} 22.003u {vdd*bit(k3,5)} 28u {vdd*bit(k3,5)} 28.003u {vdd*bit(k4,5)} 34u {vdd*bit(k4,5)} 34.003u {vdd*bit(k5,5)})
xd0 e0 d0 vdd bench_drive
xd1 e1 d1 vdd bench_drive
xd2 e2 d2 vdd bench_drive
xd3 e3 d3 vdd bench_drive
xd4 e4 d4 vdd bench_drive
xd5 e5 d5 vdd bench_drive

* ------------------------------------------------------------------------------
* SENSE, HYST_DIS high, ATB off
* ------------------------------------------------------------------------------
* SENSE is s1 until 19 us and s2 after, through the pin's 10 kOhm. vtrim is
* swept alone for the trip point.

vsense sin  0    pwl(0 {s1} 19u {s1} 19.01u {s2})
vtrim  sin2 sin  0
rsense sin2 sense 10k

xhy vdd hyst vdd bench_drive
xab 0 atben vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

.control
set num_threads=1
set ok = 1
let half = vdd_c/2
let worst = 0
let decide = 0
let from_zero = 0
let ran_settle = 0
let ran_decide = 0
let ran_zero = 0

* ------------------------------------------------------------------------------
* Last exit from a 0.25 LSB band around the final threshold
* ------------------------------------------------------------------------------
* The changes into and out of the low codes are the slow ones, because the
* mirror gate line then moves on a few hundred nA. SENSE stays at 0 V.

* Each change is written as 100 x from + to
foreach change 1 4 8 32 63 6300 3132 3231 800 100 102 201
  if code_c < 0.5 and (change_c < 0.5 or abs(change_c - $change) < 0.5)
    let ran_settle = 1
    let from = floor($change/100)
    let to = $change - 100*from
    alterparam k0=$&from
    alterparam k1=$&to
    alterparam k2=$&to
    alterparam k3=$&to
    alterparam k4=$&to
    alterparam k5=$&to
    alterparam s1=0
    alterparam s2=0
    reset
    save xdut.vth
    tran 10n 30u 0 20n
    let final = v(xdut.vth)[length(v(xdut.vth)) - 1]
    let error = abs(v(xdut.vth) - final)
    let t_band = -1
    meas tran t_band when error=1.953125m fall=LAST
    if t_band < 10u
      echo "error: code $&from to $&to: no exit from the band after the change"
      set ok = 0
    end
    let settle_us = (t_band - 10u)*1e6
    echo "code $&from to $&to: $&settle_us us"
    if settle_us > worst
      let worst = settle_us
    end
    destroy all
  end
end

* ------------------------------------------------------------------------------
* TRIP's decision in test mode, codes 1, 2 and 8
* ------------------------------------------------------------------------------
* The trip point comes from a DC sweep at the code itself with HYST_DIS high,
* where the comparator has one trip point for both edges. SENSE then sits
* 1 or 4 mV above it for the change from 2c into c at 10 us (TRIP rises), and
* below it for the change from 0 into c at 22 us (TRIP falls) and from 2c into
* c at 34 us (TRIP stays low). The decision time is the last time TRIP was on
* the wrong side of mid-rail, from the code edge. A window where TRIP starts on
* its final side (the first two) or ends on the wrong one gives no figure.
* The search enters codes 1, 2 and 8 only from 2c, so decide_max_us holds
* those changes, and the change from 0 is printed on its own.

foreach c 1 2 8
  if change_c < 0.5 and (code_c < 0.5 or abs(code_c - $c) < 0.5)
    let ran_decide = 1
    let ran_zero = 1
    alterparam k0=$c
    alterparam k1=$c
    alterparam k2=$c
    alterparam k3=$c
    alterparam k4=$c
    alterparam k5=$c
    alterparam s1=0
    alterparam s2=0
    reset
    save xdut.vth trip
    op
    let vth_dc = v(xdut.vth)
    let vth_mv = 1e3*vth_dc
    set vth_found = "$&vth_mv"
    let lo = vth_dc - 0.006
    let hi = vth_dc + 0.003
    dc vtrim $&lo $&hi 0.1m
    let trip_pt = -1
    meas dc trip_pt when v(trip)=$&half cross=1
    if trip_pt < 0
      echo "error: code $c: no trip point in the DC sweep"
      set ok = 0
    end
    let trip_mv = 1e3*trip_pt
    echo "code $c: threshold $vth_found mV, trip point $&trip_mv mV with HYST_DIS high"
    set trip_found = "$&trip_pt"
    destroy all

    foreach od 0.001 0.004
      let double = 2*$c
      let above = $trip_found + $od
      let below = $trip_found - $od
      alterparam k0=$&double
      alterparam k1=$c
      alterparam k2=0
      alterparam k3=$c
      alterparam k4=$&double
      alterparam k5=$c
      alterparam s1=$&above
      alterparam s2=$&below
      reset
      save trip
      tran 10n 40u 0 20n
      let high = v(trip) gt half

      * window 10 to 16 us, TRIP rises
      meas tran h_start find high at=9.9u
      meas tran h_end   find high at=15.9u
      let t_rise = -1
      meas tran t_rise when v(trip)=$&half cross=LAST from=10u to=16u
      if h_start > 0.5 or h_end < 0.5 or t_rise < 0
        echo "error: code $c, $od V: TRIP does not rise after the change from $&double"
        set ok = 0
      end

      * window 22 to 28 us, TRIP falls
      meas tran h_start find high at=21.9u
      meas tran h_end   find high at=27.9u
      let t_fall = -1
      meas tran t_fall when v(trip)=$&half cross=LAST from=22u to=28u
      if h_start < 0.5 or h_end > 0.5 or t_fall < 0
        echo "error: code $c, $od V: TRIP does not fall after the change from 0"
        set ok = 0
      end

      * window 34 to 40 us, TRIP stays low
      meas tran h_end   find high at=39.9u
      meas tran h_peak  max high from=34u to=40u
      let t_stay = 34u
      if h_peak > 0.5
        meas tran t_stay when v(trip)=$&half cross=LAST from=34u to=40u
      end
      if h_end > 0.5
        echo "error: code $c, $od V: TRIP ends high after the change from $&double"
        set ok = 0
      end

      let d_rise = (t_rise - 10u)*1e6
      let d_fall = (t_fall - 22u)*1e6
      let d_stay = (t_stay - 34u)*1e6
      echo "code $c, $od V: $&d_rise us rising from $&double, $&d_fall us falling from 0, $&d_stay us low from $&double"
      if d_rise > decide
        let decide = d_rise
      end
      if d_fall > from_zero
        let from_zero = d_fall
      end
      if d_stay > decide
        let decide = d_stay
      end
      destroy all
    end
  end
end

* ------------------------------------------------------------------------------
* TRIP's decision in test mode, threshold rising
* ------------------------------------------------------------------------------
* A step whose bit was kept raises the code by the next bit, here from 2, 4
* and 8 into 3, 6 and 12. SENSE sits 1 or 4 mV below the new code's trip
* point, so TRIP is high before the change at 10 us and must fall.

foreach c 3 6 12
  if change_c < 0.5 and (code_c < 0.5 or abs(code_c - $c) < 0.5)
    let ran_decide = 1
    alterparam k0=$c
    alterparam k1=$c
    alterparam k2=$c
    alterparam k3=$c
    alterparam k4=$c
    alterparam k5=$c
    alterparam s1=0
    alterparam s2=0
    reset
    save xdut.vth trip
    op
    let vth_dc = v(xdut.vth)
    let lo = vth_dc - 0.006
    let hi = vth_dc + 0.003
    dc vtrim $&lo $&hi 0.1m
    let trip_pt = -1
    meas dc trip_pt when v(trip)=$&half cross=1
    if trip_pt < 0
      echo "error: code $c: no trip point in the DC sweep"
      set ok = 0
    end
    set trip_found = "$&trip_pt"
    destroy all

    foreach od 0.001 0.004
      let kept = 2*$c/3
      let below = $trip_found - $od
      alterparam k0=$&kept
      alterparam s1=$&below
      alterparam s2=$&below
      reset
      save trip
      tran 10n 16u 0 20n
      let high = v(trip) gt half
      meas tran h_start find high at=9.9u
      meas tran h_end   find high at=15.9u
      let t_fall = -1
      meas tran t_fall when v(trip)=$&half cross=LAST from=10u to=16u
      if h_start < 0.5 or h_end > 0.5 or t_fall < 0
        echo "error: code $c, $od V: TRIP does not fall after the change from $&kept"
        set ok = 0
      end
      let d_fall = (t_fall - 10u)*1e6
      echo "code $c, $od V: $&d_fall us falling from $&kept"
      if d_fall > decide
        let decide = d_fall
      end
      destroy all
    end
  end
end

* ------------------------------------------------------------------------------
* Figures of the cases run
* ------------------------------------------------------------------------------

if ran_settle = 0 and ran_decide = 0
  echo "error: change $&change_c and code $&code_c select no case"
  set ok = 0
end
if $ok = 1
  if ran_settle = 1
    echo "settle_max_us = $&worst"
  end
  if ran_decide = 1
    echo "decide_max_us = $&decide"
  end
  if ran_zero = 1
    echo "decide_from_zero_us = $&from_zero"
  end
end
.endc
.end

