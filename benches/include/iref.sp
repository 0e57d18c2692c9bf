* ==============================================================================
* iref.sp  bench reference current, 0.5 V across an lt_rth copy
* ==============================================================================
* Bench only: the current through a copy of the threshold resistor is mirrored
* ideally into the IREF pin, so the threshold keeps IREF x R_th = 0.5 V x
* R_th / R_ref over the res corners.

.subckt bench_iref VDD IREF
vref   top 0   0.5
vprobe top rin 0
xrref  rin 0   lt_rth
fcopy  VDD IREF vprobe 1
.ends bench_iref
