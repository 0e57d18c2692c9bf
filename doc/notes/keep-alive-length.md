# Keep-alive leg without a model bin

## 1. Failure

With the ladder on units of W/L 4, the single 0.42/16.8 keep-alive device sat
at a VG about 0.11 V higher than before and sank 38 nA at tt, 0.30 LSB in
place of 0.05 LSB (ladder bench, samples 0). Scaled to the new unit it needs
W/L 0.42/67.2, and ngspice stopped at every corner with "could not find a
valid modelname" for that device.

## 2. Cause

The kit's nfet_01v8 bins end well short of L 67 um.

## 3. Fix

xk is lt_ladder_keep, six 0.42/16.8 segments in series. The ladder bench gave
5.9 nA at tt, 5.4 nA at ss_cold and 7.1 nA at ff_hot, 0.043 to 0.057 of the
125 nA LSB current.
