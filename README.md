# laddertrip

laddertrip is a programmable trip comparator for the 1.8 V domain of a SKY130
power-management chip. A 6-bit code sets a threshold of code x 7.8125 mV, from
0 to 492.2 mV, and TRIP goes high when SENSE rises above it. The threshold comes
from MOS-only binary current division: a grounded-source ladder of nfet_01v8
units divides an 8 uA reference, a wide-swing PMOS mirror copies the selected
sum into a 62.5 kOhm threshold resistor, and a PMOS-input comparator with
switchable hysteresis compares SENSE against it. A SystemVerilog controller
passes the code through in normal mode and finds the trip code by a six-step
search in test mode.

## 1. Block diagram

```
           IREF                 CODE[5:0] (from lt_ctrl)
            |                        |
      +-----v-----+  VG   +----------v-------------------------------------------+
      |  lt_bias  |------>| lt_core (drawn)                                      |
      | replica,  |  VCN  |  lt_ladder --I_o1/I_o2--> lt_cascode --> lt_mirror   |
      | cascode   |------>|  17 stacked units,        pair           wide-swing  |
      | biases    |  VBP  |  steering, keep-alive                    + dummy in  |
      |           |------>+---------------------------------------------+--------+
      |           | VTAIL                                               | copy
      |           |---------------+-----------------+                   v
      +-----------+               |                 |          VTH +----------+
            ^ VG                  v                 v     +--------| lt_rth   |
      +-----+-----+   READY +-----------------------------+        | 62.5 kOhm|
      | lt_start  |-------->|          lt_comp            |        +----------+
      | hold,     |         |  SENSE --> +   HYST_DIS     |----> TRIP  |
      | injector, |         +-----------------------------+      lt_tmux --> ATB
      | VDD det.  |<-- REF_OK                                  ATB_EN --^
      +-----------+
```

## 2. Results

The figures below come from the CI run of this revision (section 2.1), with
lt_core extracted (layout from layout/lt_core.py, parasitic capacitance) and
the other cells on the schematic, at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low),
except the rows marked (b), which come from single runs of `signoff sim` or
make targets outside CI, as named. The ladder bench runs on the schematic.
Mismatch rows use signoff's fixed seeds. The worst value over corners, bench
parameters and samples is given.

| Row | Limit | Worst | Where | Bench |
|---|---|---|---|---|
| DNL, largest | <= 0.5 LSB | 0.109 LSB | ff_hot | dnl |
| DNL, smallest | >= -0.5 LSB | -0.085 LSB | ss_cold | dnl |
| DNL, worst of 40 seeds | within +-0.5 LSB | +0.172 / -0.214 LSB | ss_cold | dnl |
| Least step (monotonic), worst of 40 seeds | >= 0 LSB | 0.786 LSB | ss_cold | dnl |
| INL after endpoint fit | within +-1 LSB | -0.175 to +0.053 LSB | ff_hot / ss_cold | dnl |
| Comparator offset sigma, 40 seeds | <= 4 mV | 1.65 mV | ss_cold, vth 0.49 V | comp |
| Hysteresis | 4 to 20 mV | 9.29 to 10.88 mV | ff_hot / ss_cold | comp |
| Hysteresis with HYST_DIS high | <= 1 mV | 0.387 mV | ff_hot, vth 0.49 V | comp |
| Delay at 10 mV overdrive, rise / fall | <= 250 ns (stretch 120 ns) | 118.4 / 114.8 ns | ff_hot, vth 0.49 V | delay, whole circuit |
| Search result less own rising trip code, held codes | within +-1 code | +1 code | every corner and SENSE level, 4 mV (own code -1) included | search |
| Start while READY is low moves the code or raises done (project row) | 0 | 0 | every corner, 0.1 to 0.4 V | search |
| Search time, start to done | <= 10 us | 8.0 us | every corner | search |
| Supply current, VDD pin plus IREF | <= 70 uA | 59.5 uA | tt | supply |
| Whole circuit, trip points at codes 13, 32, 51 | <= 2 LSB | 1.64 LSB | ff_hot | trip |
| Start-up after a 10 us supply ramp, reference rising with VDD | <= 20 us | 14.8 us | tt | powerup |
| Phase margin, replica-bias, mirror-input and dump rail loops | >= 60 deg | 65.9 deg | ss_cold | loops |
| Controller bench failures | 0 | 0 | | ctrl_tb |
| Controller outputs unknown after reset (Icarus) | 0 | 0 | | ctrl_reset |
| Controller setup / hold slack, 5 % derate, ss and ff Liberty | >= 0 ns | 597.2 / 0.087 ns | fast corner for hold | ctrl_flow |
| Controller routing violations (sky130hd flow) | 0 | 0 | | ctrl_flow |
| Threshold settling after a code change | <= 1 us (project row) | 0.65 us | ff_hot, 63 to 0 | settle |
| Test-mode decision after a search step, both directions | <= 1 us (project row) | 0.73 us | ff_hot, into code 8 | settle |
| TRIP keeps its state across twelve code changes, SENSE 1 mV inside (project row) | 0 wrong | 0 wrong | every corner; 8 seeds at tt on 62 to 61 | glitch |
| Endpoint gain error | within +-0.3 % (project row) | +0.190 % | tt | dnl |
| Gain sigma, 40 seeds | <= 0.6 % (project row) | 0.49 % | ss_cold | dnl |
| TRIP during power-up where it must stay low, 10 us and 200 us ramps, two dips, no reference | <= 0.2 V (project row) | 0.060 V | ss_cold | powerup |
| READY over the last 6 us of a dip to 1.0 V, reference following or held | <= 0.2 V (project row) | 5.3 mV | ff_hot | powerup |
| TRIP where it must stay low on a 2 ms ramp | <= 0.2 V | 0.043 V | ss_cold | powerup with slow=1, the command of `make powerup_slow`, one corner a run (b) |
| Supply peak, HYST_DIS high, SENSE through the threshold | <= 70 uA (project row) | 67.9 uA | ff_hot | supply |
| lt_start injector after start-up | <= 1 nA (project row) | 6e-11 nA | ff_hot | supply |
| Ladder sizes under the charge-sheet law, DNL and INL | within the DNL and INL limits (project rows) | 0.000 LSB | | ladder_law |
| Model less transistor rising trip voltage, 64 codes | <= 2 mV | 0.46 mV | ff_hot | model |
| Model yield, 10,000 parts within 2 LSB | >= 99.7 % (stretch) | **99.14 %, missed** | ss_cold | yield |
| Leg margin above saturation voltage | >= 0.1 V (project row) | 0.160 V | ss_cold | ladder |
| Rail split, codes 0, 1, 32, 63 | <= 0.2 V (project row) | 0.005 V | ss_cold | ladder |
| Input pair V_SD at SENSE = -0.1 V | >= 0.1 V (project row) | 0.242 V | ff_hot | comp |

The ladder bench runs lt_bias, lt_ladder, lt_cascode and lt_mirror as
schematics, because it reads device parameters that extraction renumbers.
The DNL and INL of the three corners are plotted in doc/dnl.png, made by
doc/plot_dnl.py from the dnl sweeps of the CI run before the mirror change.

The drawn core alone is judged by `signoff run signoff/lt_core.toml`: DRC
clean in Magic's and KLayout's decks, LVS matched, and the DNL of its output
current over all 64 codes from operating points at the three corners. Its
layout is shown in doc/lt_core.png, drawn from the GDS by layout/plot_core.py.
The corner crossings, run outside CI, are in doc/crossings.rst. They and the
datasheet's curves were run with the bench decks as they stood before the
changes of the note "Cost of CI", and have not been run again since.

READY is qualified by the reference-good input REF_OK, the bias detector and
a supply detector with hysteresis, and then held by a 13 to 14.5 us timer
(note "Supply detector and slow supply ramps"). The 2 ms ramp runs outside
CI as `make powerup_slow`.

Open, and listed in signoff/pending: the model yield (a stretch row, printed
and gating nothing) and the start-up crossing at ff_rc_high.

### 2.1 CI run

`.ci/run` was run on a clean clone beside the shared documents, with CI set
and an empty HOME, on 8 cores, at the commit that last changed a bench or a
cell before this section, and timed by /usr/bin/time. It took 963.7 s
(16.1 minutes) and 5,372 CPU-s (5,174 s user, 198 s system) and passed:
`signoff run signoff/laddertrip.toml` ended SIGNOFF PASS (45 of 45 spec
items, 5 of 5 planted faults caught) and `signoff run signoff/lt_core.toml`
ended SIGNOFF PASS. The budget is 20 minutes and 7,000 CPU-s on 8 cores
(design review R32). The run before it, at the bench change before, differed
only in the trip bench's file naming and one printed line of the settle
bench. It gave the same figures, and the same iteration count in the dnl run
at tt, in 786.5 s and 4,538 CPU-s, so the machine's speed moved the cost. The
figures of section 2 are those of both runs. The commits after the last run
change only documents and notes.

A later clean-clone run in the same way, at the datasheet correction of
section 8's dips, section 9's ff_rc_high and section 10's layout (documents
and the layout picture only), also passed with both SIGNOFF PASS lines, but
took 1,671.9 s (27.9 minutes) and 10,194 CPU-s (9,933 s user, 261 s
system), over the budget. No bench or cell changed between the two runs.
The machine was slower: the trip bench alone at tt took 38.9 CPU-s on the
idle machine against 24.3 in note "Cost of CI". By the table's measure,
each bench row from dnl to ctrl_reset took 1.1 to 2.4 times its CPU in the
earlier run (model 479 s against 288 s, dnl 4,103 s against 1,697 s). The
planted faults and the lt_core bench were not measured again. The cost on
this machine is not mended.

The table below gives each bench's CPU in the earlier run, the time from
its deck to its last file summed over its run folders, where one ngspice
process runs on one core. The figures before the benches were made cheaper
are those of the fourth review's clean-clone run (design review R27), where
it gives them. The note "Cost of CI" compares each changed bench's figures
and CPU before and after.

| Bench | Runs | CPU (s) | Before (s) |
|---|---|---|---|
| dnl | 43 | 1,697 | 4,395 |
| comp | 369 | 785 | 1,727 |
| settle | 54 | 509 | 2,370 |
| glitch | 44 | 422 | 811 |
| search | 12 | 306 | 518 |
| model | 3 | 288 | |
| powerup | 3 | 233 | |
| delay | 9 | 167 | 577 |
| supply | 3 | 120 | |
| ctrl_flow | 1 | 85 | |
| yield | 1 | 78 | |
| loops | 3 | 71 | |
| trip | 3 | 60 | |
| ctrl_tb, ladder, ladder_law, ctrl_reset | 6 | 22 | |
| planted faults (powerup 389, comp 44, ctrl_tb 23) | 15 | 456 | |
| lt_core core bench | 3 | 119 | |

The rest of the 5,372 CPU-s is the build, pytest, signoff's own netlisting
and extraction, and the DRC, LVS and extraction of lt_core.

## 3. Datasheet

doc/datasheet.rst describes the block for a design-in: its pins and the
controller's ports, operating conditions, typical and worst characteristics,
normal and test mode, start-up, the model and its yield, known risks and the
layout, with the curves of each.

## 4. Use

The project needs these tools on the PATH: ngspice 45, Verilator, Icarus,
Magic, Netgen, KLayout, make, Python 3 with NumPy and pytest (matplotlib for the plots, outside CI), and `signoff`,
the sign-off command of this workplace. Only a run of `signoff` whose last
line reads SIGNOFF PASS is signed off. In the CI run of section 2.1 both
signoff/laddertrip.toml and signoff/lt_core.toml end SIGNOFF PASS. The items
left in signoff/pending are a corner crossing run outside CI and a stretch
row, which gate nothing.

The make targets of the project are listed below.

| Command | What it does |
|---|---|
| `make search` | builds the controller library and runs the whole-circuit search at tt for SENSE at 250 mV, printing the search result (result) and the part's own rising trip code (own_code) |
| `make test` | runs the pytest suite, prints signoff/pending, then runs `signoff run` on every configuration in signoff/ |
| `make layout` | draws lt_core into build/layout/lt_core.gds (part of `make build`) |
| `make core_png` | renders doc/lt_core.png from that GDS (needs KLayout's Python module) |
| `make crossings` | runs the corner crossings of doc/crossings.rst, outside CI |
| `make unit_sweep`, `make unit_mismatch` | the ladder unit sweeps of the note "Ladder unit sweep", outside CI |
| `make curves` | the delay, hysteresis and settling curves of the datasheet, outside CI |
| `make powerup_slow` | the power-up cases at code 32 on a 2 ms supply ramp, and a held-reference dip after it, at tt, ss_cold and ff_hot, outside CI |
| `make yield_corners` | the model yield and the linearity of 10,000 model parts at three corners, recorded in doc/yield_corners.rst, outside CI |

`.ci/run` installs what these need and calls `make build` and `make test`.
One bench at one corner runs with, for example,
`signoff sim signoff/laddertrip.toml dnl --corner tt --samples 0`.

## 5. Folders

The project is organized in the folders below.

| Folder | Contents |
|---|---|
| cells/ | one block a file, hand-written SPICE, and the top level |
| layout/ | the layout script of lt_core and its picture script |
| crossings/ | the corner-crossing configuration, outside CI |
| sweeps/ | the ladder unit sweep deck and script, the datasheet curves' configuration and decks |
| rtl/ | lt_ctrl.sv |
| flow/ | the controller's OpenROAD flow settings, constraints and slack script |
| benches/ | ngspice decks, post scripts, the d_cosim wrapper, shared bench parts |
| laddertrip/ | Python trip-point, DNL and INL code, the charge-sheet solution of the ladder, the model and its block fits |
| signoff/ | laddertrip.toml, lt_core.toml, the copy of the locked limits, pending |
| tests/ | pytest, the controller bench, test cases, planted faults |
| doc/ | datasheet, design review, design notes, plots and their scripts |
