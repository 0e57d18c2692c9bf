# DC sweeps forget the comparator's latch state

## 1. Failure

The first comp and dnl benches found trip points from upward and downward DC
sweeps. Under signoff's ngspice set-up (compatibility mode hsa), each sweep
point restarted from gmin stepping, so the cross-coupled load lost its state.
Hysteresis came out negative, a comp run took 68 s, and the 64-code dnl run
did not finish in 10 minutes.

## 2. Fix

All trip points now come from slow transient ramps. The comp bench ramps at
0.4 mV/us and the dnl bench at 10 mV/us, each starting from an operating point
below the falling trip point. The comparator delay moves every trip point by a
near-constant amount, which cancels in the offset and in DNL but adds to the
measured hysteresis.
