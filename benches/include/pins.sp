* ==============================================================================
* pins.sp  bench drivers and loads of the pins
* ==============================================================================

* Digital input through a kit buffer, as the chip's logic would drive it
.subckt bench_drive IN OUT VDD
xbuf IN 0 0 VDD VDD OUT sky130_fd_sc_hd__buf_2
.ends bench_drive

* TRIP load, one kit inverter input
.subckt bench_load IN VDD
xinv IN 0 0 VDD VDD out sky130_fd_sc_hd__inv_1
.ends bench_load
