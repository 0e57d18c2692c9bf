* ==============================================================================
* iref.sp  bench reference current, 0.5 V across lt_rth
* ==============================================================================

* Bench only, modelled on the chip's bandgap. The reference voltage stays at
* zero until VDD passes half the corner's supply and rises with VDD to 0.5 V at
* 90 %. Its current through a copy of the threshold resistor is fed from VDD
* into the IREF pin through an output with about 0.2 V of compliance, so no
* current flows before the supply is above the pin. In steady state the pin
* takes exactly 0.5 V / R_ref, so the threshold keeps 0.5 V x R_th / R_ref over
* the res corners. iref_on=0 leaves the reference absent.

.param iref_on=1

.subckt bench_iref VDD IREF

* reference voltage
bvref  top 0   v = {iref_on*0.5} * min(1, max(0, v(VDD) - ({0.5*vdd})) / ({0.4*vdd}))
vprobe top rin 0
xrref  rin 0   lt_rth

* output from VDD with its compliance
bout   VDD IREF i = i(vprobe) * max(0, tanh((v(VDD) - v(IREF)) / 0.1))

.ends bench_iref
