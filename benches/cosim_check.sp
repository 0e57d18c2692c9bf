laddertrip controller search through d_cosim
* ==============================================================================
* cosim_check.sp  controller search through d_cosim and Verilator
* ==============================================================================

* The library comes from `make cosim`. This deck runs from the project root,
* so the path is relative. A deck run by signoff names it from $ROOT instead.
.model lt_ctrl_model d_cosim (simulation="build/cosim/lt_ctrl_cosim.so" delay=3n)

* ------------------------------------------------------------------------------
* Bridges
* ------------------------------------------------------------------------------

.param vdig = 1.8

.model to_digital adc_bridge (in_low=0.6 in_high=1.2 rise_delay=2n fall_delay=2n)
.model to_analog  dac_bridge (out_low=0 out_high={vdig} out_undef={vdig/2}
+                             input_load=1p t_rise=3n t_fall=3n)

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

* 1 MHz clock, rising edges at 0.5 us + n x 1 us
vclk     clk     0  pulse(0 {vdig} 0.5u 3n 3n 497n 1u)
vrst_n   rst_n   0  pwl(0 0 1.2u 0 1.203u {vdig})
vtest_en test_en 0  pwl(0 0 1.7u 0 1.703u {vdig})
vatb_req atb_req 0  pwl(0 0 1.7u 0 1.703u {vdig})
vready   ready   0  pwl(0 0 1.2u 0 1.203u {vdig})
vcode_in code_in 0  0

* start is sampled by the edge at 3.5 us only
vstart   start   0  pwl(0 0 3.2u 0 3.203u {vdig} 4.2u {vdig} 4.203u 0)

* SENSE at 200 mV through 10 kOhm, between thresholds 25 and 26
vsense   sense_src 0 pwl(0 0 1u 0.2 20u 0.2)
rsense   sense_src sense 10k
csense   sense     0     1p

* ------------------------------------------------------------------------------
* Controller
* ------------------------------------------------------------------------------

abridge_in [clk rst_n test_en start code_in code_in code_in code_in code_in code_in atb_req trip ready]
+          [d_clk d_rst_n d_test_en d_start d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_atb_req d_trip d_ready]
+          to_digital

actrl [d_clk d_rst_n d_test_en d_start d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_atb_req d_trip d_ready]
+     [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_atb_en d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_done]
+     lt_ctrl_model

abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_atb_en d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_done]
+           [c5 c4 c3 c2 c1 c0 atb_en r5 r4 r3 r2 r1 r0 done]
+           to_analog

* ------------------------------------------------------------------------------
* Threshold and comparator, behavioural
* ------------------------------------------------------------------------------

* Stands in for the analog core in this demonstration only.
bthreshold vth_ideal 0 v = 7.8125m / {vdig} * (32*v(c5) + 16*v(c4) + 8*v(c3)
+                                              + 4*v(c2) + 2*v(c1) + v(c0))
rthreshold vth_ideal vth 10k
cthreshold vth       0   10p
btrip      trip      0 v = {vdig/2} * (1 + tanh(1000 * (v(sense) - v(vth))))

* ------------------------------------------------------------------------------
* Run and measure
* ------------------------------------------------------------------------------

.control
set num_threads=1
save clk start done atb_en sense vth r5 r4 r3 r2 r1 r0
tran 2n 14u

let t_start = -1
let t_done  = -1
meas tran t_start when v(start)=0.9 rise=1
meas tran t_done  when v(done)=0.9  rise=1
if t_start < 0 | t_done < 0
  echo "cosim_check: start or done edge not found"
  quit 1
end

let last   = length(v(done)) - 1
let code   = 32*v(r5)[last] + 16*v(r4)[last] + 8*v(r3)[last] + 4*v(r2)[last] + 2*v(r1)[last] + v(r0)[last]
let result = floor(code / 1.8 + 0.5)
let done_us = (t_done - t_start) * 1e6
echo "cosim_result = $&result"
echo "cosim_done_us = $&done_us"
quit 0
.endc

.end
