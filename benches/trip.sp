trip bench: whole circuit in normal mode at codes 13, 32 and 51
* ==============================================================================
* trip.sp  rising and falling trip points, whole circuit
* ==============================================================================

.include ../cells/laddertrip.spice
.include include/iref.sp
.include include/pins.sp
.include include/ctrl.sp

.param vdd=1.8
.param code=13
.param lsb=7.8125m

* ------------------------------------------------------------------------------
* Supply, reference, controller inputs
* ------------------------------------------------------------------------------

vdd   vdd 0 {vdd}
xiref vdd iref refok bench_iref

vclk    clk     0 pulse(0 {vdd} 0.5u 3n 3n 497n 1u)
vrst    rst_n   0 pwl(0 0 1.2u 0 1.203u {vdd})
vtest   test_en 0 0
vstart  start   0 0
vatbreq atb_req 0 0
* code_in starts at 0 for 1 us in every run. d_cosim keeps the controller's
* outputs from the previous run after a reset and only sends changes, so a
* bit that stayed 1 would otherwise stay 0 on its fresh node.
vci0 ci0 0 pwl(0 0 1u 0 1.003u {(floor(code/1)  - 2*floor(code/2))  * vdd})
vci1 ci1 0 pwl(0 0 1u 0 1.003u {(floor(code/2)  - 2*floor(code/4))  * vdd})
vci2 ci2 0 pwl(0 0 1u 0 1.003u {(floor(code/4)  - 2*floor(code/8))  * vdd})
vci3 ci3 0 pwl(0 0 1u 0 1.003u {(floor(code/8)  - 2*floor(code/16)) * vdd})
vci4 ci4 0 pwl(0 0 1u 0 1.003u {(floor(code/16) - 2*floor(code/32)) * vdd})
vci5 ci5 0 pwl(0 0 1u 0 1.003u {(floor(code/32) - 2*floor(code/64)) * vdd})

* SENSE ramps 30 mV either side of the ideal threshold at 2 mV/us, so the
* comparator delay moves a trip point by about 0.2 mV
vsense sin 0 pwl(0 {code*lsb-30m} 15u {code*lsb-30m} 45u {code*lsb+30m} 75u {code*lsb-30m})
rsense sin sense 10k

xhy 0 hyst vdd bench_drive
ratb atb 0 10Meg

xdut vdd 0 iref refok sense d0 d1 d2 d3 d4 d5 hyst atben atb trip ready laddertrip
xload trip vdd bench_load
xloadr ready vdd bench_load

* ------------------------------------------------------------------------------
* One ramp a code, recorded after the threshold has settled
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 13 32 51
  alterparam code=$c
  reset
  save sense trip
  tran 20n 76u 15u 50n
  wrdata trip_{$c}.txt v(sense) v(trip)
  destroy tran1
end
.endc
.end
