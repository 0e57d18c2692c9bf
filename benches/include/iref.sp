* ==============================================================================
* iref.sp  bench reference current, 0.5 V across lt_rth
* ==============================================================================

* Bench only, modelled on the chip's bandgap. The reference voltage stays at
* zero until VDD passes half the corner's supply and rises with VDD to 0.5 V at
* 90 %. Its current through a copy of the threshold resistor is fed from VDD
* into the IREF pin through an output with about 0.2 V of compliance, so no
* current flows before the supply is above the pin. In steady state the pin
* takes exactly 0.5 V / R_ref, so the threshold keeps 0.5 V x R_th / R_ref over
* the res corners. iref_on=0 leaves the reference absent. ref_hold=1 holds the
* reference voltage at 0.5 V whatever VDD does, as a reference on another
* supply would.
*
* REFOK is the reference's good flag, high once the reference voltage is
* within 1 % of 0.5 V, driven through a kit buffer from VDD.

.param iref_on=1
.param ref_hold=0

.subckt bench_iref VDD IREF REFOK

* reference voltage
bvref  top 0   v = {iref_on*0.5} * ({ref_hold} + (1 - {ref_hold}) * min(1, max(0, v(VDD) - ({0.5*vdd})) / ({0.4*vdd})))
vprobe top rin 0
xrref  rin 0   lt_rth

* output from VDD with its compliance
bout   VDD IREF i = i(vprobe) * max(0, tanh((v(VDD) - v(IREF)) / 0.1))

* good flag
bgood  good 0  v = v(VDD) * 0.5 * (1 + tanh((v(top) - 0.495) / 1m))
xgood  good 0 0 VDD VDD REFOK sky130_fd_sc_hd__buf_2

.ends bench_iref
