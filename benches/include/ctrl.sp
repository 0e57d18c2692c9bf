* ==============================================================================
* ctrl.sp  d_cosim test controller with bridges and buffers
* ==============================================================================

* controller library from make cosim
.model lt_ctrl_model d_cosim (simulation="$ROOT/build/cosim/lt_ctrl_cosim.so" delay=3n)
.model to_digital adc_bridge (in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=2n fall_delay=2n)
.model to_analog  dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+                             input_load=1p t_rise=3n t_fall=3n)

abridge_in  [clk rst_n test_en start ci5 ci4 ci3 ci2 ci1 ci0 atb_req trip ready]
+           [d_clk d_rst_n d_test_en d_start d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_atb_req d_trip d_ready]
+           to_digital

actrl       [d_clk d_rst_n d_test_en d_start d_ci5 d_ci4 d_ci3 d_ci2 d_ci1 d_ci0 d_atb_req d_trip d_ready]
+           [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_atb_en d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_done]
+           lt_ctrl_model

abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_atb_en d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_done]
+           [c5 c4 c3 c2 c1 c0 atb_req_en r5 r4 r3 r2 r1 r0 done]
+           to_analog

* code and test mux enable into the circuit through kit buffers
xdr0 c0 d0 vdd bench_drive
xdr1 c1 d1 vdd bench_drive
xdr2 c2 d2 vdd bench_drive
xdr3 c3 d3 vdd bench_drive
xdr4 c4 d4 vdd bench_drive
xdr5 c5 d5 vdd bench_drive
xdra atb_req_en atben vdd bench_drive
