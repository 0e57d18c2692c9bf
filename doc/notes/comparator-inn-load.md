# Comparator benches without the mirror's output

## 1. Failure

The comp and delay benches fed INN from an ideal copy of the vth current
into lt_rth. On the chip VTH also carries the output of lt_mirror inside
lt_core, the top level's 40 fF wire estimate and lt_tmux, so both benches
left part of INN's load out.

## 2. Capacitance of the core at VTH

sweeps/vth_load.sp holds VTH of the extracted lt_core at the code's ideal
threshold and takes the capacitance from the AC current into the pin. The
figures below are from `signoff sim sweeps/curves.toml vth_load --corner C
--samples 0` (lt_core extracted, lt_bias on the schematic), at 1 MHz.

| Corner  | Code 0   | Code 32  | Code 63  |
|---------|----------|----------|----------|
| tt      | 22.49 fF | 20.69 fF | 21.84 fF |
| ss_cold | 21.63 fF | 20.67 fF | 21.82 fF |
| ff_hot  | 22.35 fF | 20.87 fF | 21.87 fF |

At 10 MHz the same runs give 16.6 to 27.8 fF, so the pin is not a plain
capacitor above a few MHz. Against the 0.5 pF of lt_rth the difference is
about 2 % of INN's load.

## 3. Fix

The delay bench now runs the whole circuit from its operating point with
lt_core extracted, at the code nearest vth (codes 0, 32 and 63, so
vth = 0.49 is code 63 at 492.2 mV). INN is then the chip's own VTH node, and
the steps are placed around the trip points of that run as before. A run
takes about 2.1 min against 35 s before.

The comp bench keeps the ideal source, so INN sits at vth at every res
corner, and adds 22.5 fF (the largest figure above), the 40 fF wire and an
lt_tmux switched off. SENSE ramps there at 0.4 mV/us, so the node's
dynamics do not enter, and the whole circuit would multiply the time of the
360 runs of the offset sigma row.

## 4. Results

The following figures are from `signoff sim signoff/laddertrip.toml BENCH
--corner C --samples 0`, lt_core extracted where the bench holds it and the
other cells on the schematic. "Before" is the same command on the previous
benches.

| Bench, corner, vth       | Before                | After                 |
|--------------------------|-----------------------|-----------------------|
| delay, tt, 0.25          | 109.9 / 104.3 ns      | 112.8 / 108.5 ns      |
| delay, tt, 0             |                       | 111.7 / 106.8 ns      |
| delay, tt, 0.49          |                       | 114.1 / 110.1 ns      |
| delay, ff_hot, 0         |                       | 117.0 / 112.8 ns      |
| delay, ff_hot, 0.25      |                       | 117.5 / 113.6 ns      |
| delay, ff_hot, 0.49      |                       | 118.6 / 114.9 ns      |
| delay, ss_cold, 0.25     |                       | 102.0 / 96.6 ns       |
| delay, ss_cold, 0.49     |                       | 103.8 / 98.6 ns       |
| kick_mv, tt, 0.25        | 4.47 mV               | 4.00 mV               |
| comp hyst_mv, tt         | 10.22 to 10.64 mV     | 10.22 to 10.54 mV     |
| comp hyst_off_mv, tt     | 0.359 to 0.372 mV     | 0.358 to 0.372 mV     |
| comp offset_mv, tt       | -0.009 to +0.040 mV   | -0.009 mV             |
| comp hyst_mv, ss_cold    |                       | 10.22 to 10.86 mV     |
| comp hyst_mv, ff_hot     |                       | 9.26 to 9.58 mV       |
| comp hyst_off_mv, ff_hot |                       | 0.374 to 0.375 mV     |
| comp pair_vsd_v, ff_hot  |                       | 0.242 V               |

Delay figures are rise / fall. The delay grows by 3 to 4 ns with the real
VTH node, and at ff_hot and vth = 0.49 the rise delay is 1.4 ns inside the
120 ns stretch limit.

## 5. Cases that must fail

Each bench was run on a copy of the project with a deliberate test bug, at
tt with the same commands.

| Bench | Patch                                  | Result                                           |
|-------|----------------------------------------|--------------------------------------------------|
| comp  | tests/faults/comp_hyst_polarity.patch  | vth 0.25: hyst_mv 0.366, hyst_off_mv 10.38, both rows missed |
| delay | tests/faults/comp_tail_starved.patch   | vth 0.25: 277.7 / 267.0 ns, delay_rise and delay_fall missed |
| vth_load | core's VTH pin left open (1 MOhm to ground), patched deck | no capacitance at codes 0, 32 and 63, run failed |

With the tail at 1.2 um the delay bench gave 250.07 / 239.96 ns, a miss
by 0.07 ns, and at 0.6 um the comparator no longer tripped in the ramp and
the bench gave no figure, which also fails the rows.
