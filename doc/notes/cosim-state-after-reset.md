# Controller outputs lost between transients

## 1. Failure

The trip bench ran codes 13, 32 and 51 as three transients in one ngspice
session, with `alterparam` and `reset` between them. Code 51 gave a TRIP that
never fell: the circuit saw code 19, because D5 stayed low although the
controller's code output held bit 5 high.

## 2. Cause

After `reset`, d_cosim keeps the Verilator model and its last outputs, and it
sends only changes. Bit 5 was already 1 at the end of the code 32 run, so the
code 51 run sent no event for it, and its fresh node kept its initial 0.

## 3. Fix

Every run of a d_cosim bench now holds code_in at 0 for its first
microsecond, under reset, so each bit that must be 1 changes and is sent. The
search bench, which runs a search and then a trip-code scan, does the same.
