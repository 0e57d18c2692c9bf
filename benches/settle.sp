settle bench: threshold settling and TRIP's decision after code changes
* ==============================================================================
* settle.sp  threshold settling and test-mode decision time
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp

.param vdd=1.8
.func bit(k, i) {floor(k/pow(2, i)) - 2*floor(k/pow(2, i + 1))}
.csparam vdd_c={vdd}

* A run holds one case when change (settling) or code (decision) is given,
* and every case when both stay 0. The parameters are rounded and compared
* within 0.5, because ngspice 45 reads a parameter of 201 as 201 - 3e-14.
.param change=0 code=0
.csparam change_c={change}
.csparam code_c={code}

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

* ------------------------------------------------------------------------------
* Case and code pins
* ------------------------------------------------------------------------------
* The netlist is built for the case given by change and code, so that a run
* needs no reset. The code is k(0) at the operating point and k(n) after the
* n-th change at t(n). Every run starts from the operating point, so the
* first change needs no wait and comes at 0.1 us. A settling run has this one
* change. In a decision run the odd changes start a hold at the old code and
* the even ones a window of one period, with the codes below (c is the code
* entered). Edges are 3 ns, through kit buffers.
*
*   code       k(0)  k(1)  k(2)  k(3)  k(4)  k(5)  k(6)  k(7) to k(12)
*   1, 2, 8    c     2c    c     0     c     2c    c     k(1) to k(6)
*   3, 6, 12   c     2c/3  c     2c/3  c     -     -     -

.param lead=0.1u hold=4u period=2u od1=1m od2=4m
.param whole_change={floor(change + 0.5)} whole_code={floor(code + 0.5)}
.param from={floor(whole_change/100)} to={whole_change - 100*from}
.param rising={abs(whole_code - 3) < 0.5 || abs(whole_code - 6) < 0.5 || abs(whole_code - 12) < 0.5}

.func t(n)      {lead + floor(n/2)*hold + floor((n - 1)/2)*period}
.func odd(n)    {n - 2*floor(n/2)}
.func search(n) {odd(n) < 0.5 ? whole_code : (abs(n - 3) < 0.5 || abs(n - 9) < 0.5 ? 0 : 2*whole_code)}
.func k(n)      {whole_change > 0.5 ? (n < 0.5 ? from : to) : (rising ? (odd(n) > 0.5 ? 2*whole_code/3 : whole_code) : search(n))}

.csparam lead_c={lead}
.csparam hold_c={hold}
.csparam period_c={period}

.subckt bench_code OUT VDD pin=0
vcode in 0 pwl(0 {vdd*bit(k(0),pin)}
+ {t(1)}  {vdd*bit(k(0),pin)}  {t(1)+3n}  {vdd*bit(k(1),pin)}
+ {t(2)}  {vdd*bit(k(1),pin)}  {t(2)+3n}  {vdd*bit(k(2),pin)}
+ {t(3)}  {vdd*bit(k(2),pin)}  {t(3)+3n}  {vdd*bit(k(3),pin)}
+ {t(4)}  {vdd*bit(k(3),pin)}  {t(4)+3n}  {vdd*bit(k(4),pin)}
+ {t(5)}  {vdd*bit(k(4),pin)}  {t(5)+3n}  {vdd*bit(k(5),pin)}
+ {t(6)}  {vdd*bit(k(5),pin)}  {t(6)+3n}  {vdd*bit(k(6),pin)}
+ {t(7)}  {vdd*bit(k(6),pin)}  {t(7)+3n}  {vdd*bit(k(7),pin)}
+ {t(8)}  {vdd*bit(k(7),pin)}  {t(8)+3n}  {vdd*bit(k(8),pin)}
+ {t(9)}  {vdd*bit(k(8),pin)}  {t(9)+3n}  {vdd*bit(k(9),pin)}
+ {t(10)} {vdd*bit(k(9),pin)}  {t(10)+3n} {vdd*bit(k(10),pin)}
+ {t(11)} {vdd*bit(k(10),pin)} {t(11)+3n} {vdd*bit(k(11),pin)}
+ {t(12)} {vdd*bit(k(11),pin)} {t(12)+3n} {vdd*bit(k(12),pin)})
xdrive in OUT VDD bench_drive
.ends bench_code

xd0 d0 vdd bench_code pin=0
xd1 d1 vdd bench_code pin=1
xd2 d2 vdd bench_code pin=2
xd3 d3 vdd bench_code pin=3
xd4 d4 vdd bench_code pin=4
xd5 d5 vdd bench_code pin=5

* ------------------------------------------------------------------------------
* SENSE, HYST_DIS high, ATB off
* ------------------------------------------------------------------------------
* SENSE reaches the pin through its 10 kOhm. It stays at 0 V in a settling
* run. In a decision run vtrim sets it for the trip point search and then
* holds it at the trip point plus o(0), and vsense steps it by 10 ns edges to
* the trip point plus o(n) halfway through the holds after changes 3, 7 and 9.
*
*   code       o(0) to o(2)  o(3) to o(6)  o(7), o(8)  o(9) to o(12)
*   1, 2, 8    +1 mV         -1 mV         +4 mV       -4 mV
*   3, 6, 12   -1 mV         -4 mV         -4 mV       -4 mV

.func o(n) {whole_change > 0.5 ? 0 : (rising ? 0 - (n < 2.5 ? od1 : od2) : (n < 2.5 ? od1 : (n < 6.5 ? 0 - od1 : (n < 8.5 ? od2 : 0 - od2))))}
.func s(n) {o(n) - o(0)}
.csparam offset_c={o(0)}

vsense sin 0 pwl(0 0
+ {t(3)+hold/2} 0      {t(3)+hold/2+10n} {s(3)}
+ {t(7)+hold/2} {s(3)} {t(7)+hold/2+10n} {s(7)}
+ {t(9)+hold/2} {s(7)} {t(9)+hold/2+10n} {s(9)})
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
let run_change = floor(change_c + 0.5)
let run_code = floor(code_c + 0.5)
let lead = lead_c
let hold = hold_c
let period = period_c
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
* mirror gate line then moves on a few hundred nA. SENSE stays at 0 V. The
* run starts from the operating point at the old code, with the bias formed
* and READY high, and ends one period after the change, so that a threshold
* still moving after 1 us gives a figure above 1 us. The final threshold is
* taken from the operating point at the new code, because one period after a
* change into code 0 the threshold is still up to 0.3 mV from it.

* Each change is written as 100 x from + to
foreach change 1 4 8 32 63 6300 3132 3231 800 100 102 201
  if run_code < 0.5 and (run_change < 0.5 or abs(run_change - $change) < 0.5)
    let ran_settle = 1
    if run_change < 0.5
      alterparam change=$change
      alterparam code=0
      reset
    end
    let from = floor($change/100)
    let to = $change - 100*from
    let t_change = lead
    let t_stop = lead + period
    save xdut.vth
    tran 10n $&t_stop 0 20n
    set tran_plot = $curplot

    * code pins held at the new code
    foreach pin 0 1 2 3 4 5
      let level = vdd_c*(floor(to/2^$pin) - 2*floor(to/2^($pin + 1)))
      alter @v.xd{$pin}.vcode[pwl] = [ 0 $&level ]
    end
    op
    let final = -1
    if length(v(xdut.vth)) = 1
      let final = v(xdut.vth)
    else
      echo "error: code $&from to $&to: no operating point at the new code"
      set ok = 0
    end
    set op_plot = $curplot
    setplot $tran_plot

    let error = abs(v(xdut.vth) - {$op_plot}.final)
    let t_band = -1
    meas tran t_band when error=1.953125m fall=LAST
    if t_band < t_change
      echo "error: code $&from to $&to: no exit from the band after the change"
      set ok = 0
    end
    let settle_us = (t_band - t_change)*1e6
    echo "code $&from to $&to: $&settle_us us"
    if settle_us > worst
      let worst = settle_us
    end
    destroy all
  end
end

* ------------------------------------------------------------------------------
* TRIP's decision in test mode
* ------------------------------------------------------------------------------
* The trip point is found at the code itself with HYST_DIS high, where the
* comparator has one trip point for both edges. The decision time is the last
* time TRIP was on the wrong side of mid-rail within one period of a code
* edge. A window where TRIP starts on its final side (when it must change) or
* ends on the wrong one gives no figure. Each window follows a 4 us hold at
* the old code, because after a 2 us hold the threshold's tail still moved
* the decision times by up to 2 ns.
*
* Codes 1, 2 and 8: SENSE sits 1 mV and then 4 mV above the trip point for
* the change from 2c into c (TRIP rises), and below it for the change from 0
* into c (TRIP falls) and from 2c into c (TRIP stays low). The search enters
* these codes only from 2c, so decide_max_us holds those changes, and the
* change from 0 is printed on its own.
*
* Codes 3, 6 and 12: a step whose bit was kept raises the code by the next
* bit, here from 2, 4 and 8. SENSE sits 1 mV and then 4 mV below the trip
* point, so TRIP is high before the change and must fall.

foreach c 1 2 8 3 6 12
  if run_change < 0.5 and (run_code < 0.5 or abs(run_code - $c) < 0.5)
    let ran_decide = 1
    if run_code < 0.5
      alterparam change=0
      alterparam code=$c
      reset
    end
    let double = 2*$c
    let kept = 2*$c/3
    let rising = 0
    if kept = floor(kept)
      let rising = 1
    end

    * trip point
    * SENSE steps from 6 mV below to 3 mV above the threshold on a 0.1 mV grid,
    * and the trip point is interpolated between the last point with TRIP low
    * and the first with TRIP high. The grid is halved with single operating
    * points instead of swept, because signoff runs ngspice in HSPICE mode,
    * where a DC sweep solves every point from the start (about 1 s each). The
    * grid starts at six digits, as the sweep's limits were given, so that the
    * trip points stay the same.
    let lo = 0
    let k = 0
    let k_low = 0
    let k_high = 90
    let y_low = 0
    let y_high = 0
    let seen_low = 0
    let seen_high = 0
    let trip_pt = -1
    save xdut.vth trip
    op
    let vth_dc = v(xdut.vth)
    let vth_mv = 1e3*vth_dc
    set vth_found = "$&vth_mv"
    let lo = vth_dc - 0.006
    set lo_found = "$&lo"
    let lo = $lo_found

    while k_high - k_low > 1.5
      let k = floor((k_low + k_high)/2)
      alter vtrim dc = lo + k*0.1m
      op
      if v(trip) > half
        let k_high = k
        let y_high = v(trip)
        let seen_high = 1
      else
        let k_low = k
        let y_low = v(trip)
        let seen_low = 1
      end
    end
    if seen_low = 0
      alter vtrim dc = lo
      op
      let y_low = v(trip)
    end
    if seen_high = 0
      alter vtrim dc = lo + 90*0.1m
      op
      let y_high = v(trip)
    end
    if y_low < half and y_high > half
      let trip_pt = lo + (k_low + (half - y_low)/(y_high - y_low))*0.1m
    else
      echo "error: code $c: no trip point within the sweep"
      set ok = 0
    end
    let trip_mv = 1e3*trip_pt
    echo "code $c: threshold $vth_found mV, trip point $&trip_mv mV with HYST_DIS high"
    set trip_found = "$&trip_pt"
    destroy all

    * changes
    let start = $trip_found + offset_c
    alter vtrim dc = start
    if rising = 0
      let t_stop = lead + 6*hold + 6*period
    else
      let t_stop = lead + 2*hold + 2*period
    end
    save trip
    tran 10n $&t_stop 0 20n
    let high = v(trip) gt half

    let window = 0
    foreach od 0.001 0.004
      if rising = 0
        let ran_zero = 1

        * from 2c, TRIP rises
        let slot = 2 + 6*window
        let t_edge = lead + slot/2*hold + (slot/2 - 1)*period
        let t_before = t_edge - 0.1u
        let t_after = t_edge + period - 0.1u
        let t_end = t_edge + period
        let h_start = -1
        let h_end = -1
        meas tran h_start find high at=$&t_before
        meas tran h_end   find high at=$&t_after
        let t_rise = -1
        meas tran t_rise when v(trip)=$&half cross=LAST from=$&t_edge to=$&t_end
        if h_start < 0 or h_start > 0.5 or h_end < 0.5 or t_rise < 0
          echo "error: code $c, $od V: TRIP does not rise after the change from $&double"
          set ok = 0
        end
        let d_rise = (t_rise - t_edge)*1e6

        * from 0, TRIP falls
        let slot = 4 + 6*window
        let t_edge = lead + slot/2*hold + (slot/2 - 1)*period
        let t_before = t_edge - 0.1u
        let t_after = t_edge + period - 0.1u
        let t_end = t_edge + period
        let h_start = -1
        let h_end = -1
        meas tran h_start find high at=$&t_before
        meas tran h_end   find high at=$&t_after
        let t_fall = -1
        meas tran t_fall when v(trip)=$&half cross=LAST from=$&t_edge to=$&t_end
        if h_start < 0.5 or h_end < 0 or h_end > 0.5 or t_fall < 0
          echo "error: code $c, $od V: TRIP does not fall after the change from 0"
          set ok = 0
        end
        let d_fall = (t_fall - t_edge)*1e6

        * from 2c, TRIP stays low
        let slot = 6 + 6*window
        let t_edge = lead + slot/2*hold + (slot/2 - 1)*period
        let t_after = t_edge + period - 0.1u
        let t_end = t_edge + period
        let h_end = -1
        let h_peak = -1
        meas tran h_end  find high at=$&t_after
        meas tran h_peak max high from=$&t_edge to=$&t_end
        let t_stay = t_edge
        if h_peak > 0.5
          let t_stay = -1
          meas tran t_stay when v(trip)=$&half cross=LAST from=$&t_edge to=$&t_end
        end
        if h_end < 0 or h_end > 0.5 or h_peak < 0 or t_stay < 0
          echo "error: code $c, $od V: TRIP ends high after the change from $&double"
          set ok = 0
        end
        let d_stay = (t_stay - t_edge)*1e6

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
      else

        * from 2c/3, TRIP falls
        let slot = 2 + 2*window
        let t_edge = lead + slot/2*hold + (slot/2 - 1)*period
        let t_before = t_edge - 0.1u
        let t_after = t_edge + period - 0.1u
        let t_end = t_edge + period
        let h_start = -1
        let h_end = -1
        meas tran h_start find high at=$&t_before
        meas tran h_end   find high at=$&t_after
        let t_fall = -1
        meas tran t_fall when v(trip)=$&half cross=LAST from=$&t_edge to=$&t_end
        if h_start < 0.5 or h_end < 0 or h_end > 0.5 or t_fall < 0
          echo "error: code $c, $od V: TRIP does not fall after the change from $&kept"
          set ok = 0
        end
        let d_fall = (t_fall - t_edge)*1e6
        echo "code $c, $od V: $&d_fall us falling from $&kept"
        if d_fall > decide
          let decide = d_fall
        end
      end
      let window = window + 1
    end
    destroy all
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
