# kavel-reset

kavel-reset is the active-reset pixel column of a low-light image sensor on SKY130. Its main
figure is photodiode reset noise well below kT/C with no added lag. During reset the pixel's
source follower, the column line and a bandlimited column amplifier form a loop that drives the
drain of the PMOS reset device. The loop holds the photodiode at the level that puts the column on
the 0.45 V reference, and it keeps regulating while a ramp tapers the reset gate off, so the switch
noise that kT/C would freeze on the photodiode is divided by the loop gain. A 6 fF metal
capacitance from the drain line to the photodiode cancels the right-half-plane zero of the reset
device's channel charge and keeps control of the photodiode as the device turns off.

The drain line (fb) is shared by the 500 rows of the column. Between resets the amplifier takes
its input from a replica follower instead of the column line and clamps fb at one fixed level,
near the level that a reset leaves, so every sample sees the same fb and reads only the charge
that its own row's reset left on the photodiode. The reset noise that counts is that charge.

The column has five analog blocks and a row driver, each a hand-written ngspice subcircuit in
`cells/`, and a SystemVerilog sequencer in `rtl/` that runs inside the whole-column transient through d_cosim and
Verilator.

```
            vdd                                     vref 0.45 V
             |                                           |
   rg -------+--------------.                  +---------+---------+
  kr_ramp    |              |                  |     kr_colamp     |<-- wake, pre, loop, clamp
  (clear,  fb -[Mrst p]- pd -[Msf n]-[Msel n]--+--(-) 5T OTA, gain  |
   wake)     |   |     |                        |   resistor, clamp |--> fb
             |   '-Cn--+  20 fF + Iph (bench)   +-------------------+
             '------------------------------------------------------- fb line, 500 rows
                                     col --- kr_load (5 uA degenerated sink), 1 pF column wire
   kr_bias (beta multiplier, start-up) --> vbp, vbn
   kr_seq (clk, en) --> wake sel pre clear loop clamp shs shr ready
```

| block | file | contents |
|---|---|---|
| kr_pixel | cells/kr_pixel.spice | PMOS reset device W 0.42 um L 4 um, 6 fF neutralising capacitance from fb to pd drawn as metal, LVT follower and row select |
| kr_colamp | cells/kr_colamp.spice | power-gated PMOS-input OTA, gain-setting res_high_po, input select from the column line to a replica follower that clamps fb, cap_mim_m3_1 on fb, NMOS precharge switch released at a slope |
| kr_ramp | cells/kr_ramp.spice | PMOS source into 1.07 pF MIM at 0.5 V/us, NMOS clear switch, PMOS hold switch |
| kr_load | cells/kr_load.spice | one NMOS sink of 5 uA, W 5 um L 2 um, with about 21 kohm of res_high_po in its source |
| kr_bias | cells/kr_bias.spice | weak-inversion beta multiplier on res_high_po, degenerated vbn diode, start-up, power-down clamps |
| kr_rowdrv | cells/kr_rowdrv.spice | two inverters from the sequencer's sel to the row's select line, the second sized for sixteen select gates |
| kr_rowramp | cells/kr_rowramp.spice | kr_ramp with a 0.94 pF MIM, for the row line of sixteen reset gates |
| kr_column | cells/kr_column.spice | the five blocks and the row driver, instances only |
| kr_array | cells/kr_array.spice | sixteen columns of kr_pixel, kr_load and kr_colamp, ten kr_bias tiles in parallel, one kr_rowramp and one kr_rowdrv, instances only |
| kr_seq | rtl/kr_seq.sv | row sequencer, en low is its asynchronous reset |

The neutralising capacitance has no device line in cells/kr_pixel.spice, because LVS refuses an
ideal capacitor. Every bench runs on the extraction, which carries its drawn value.

Sixteen columns repeat at the 20 um pitch in kr_array, one row of the sensor. The ramp, the row
driver and the bias are shared at the array's edge, and each column keeps its own pixel, load
and amplifier.

```
   sel   --> kr_rowdrv  --> sel_row ---+----------+-- ... --+      (row select, 16 gates)
   clear --> kr_rowramp --> rg --------+----------+-- ... --+      (row reset gate, 16 gates)
   wake  --> 10 x kr_bias -> vbp, vbn -+----------+-- ... --+      (every amplifier and load)
                                       |          |         |
                                   column 0   column 1 ... column 15
                                   kr_pixel   kr_pixel     kr_pixel   pd_i, fb_i, col_i
                                   kr_load    kr_load      kr_load
                                   kr_colamp  kr_colamp    kr_colamp  <-- vref, pre, loop, clamp
```

## Results

Every figure comes from one of four sign-off runs, as CI makes them:

- run M, `signoff run signoff/kavel_reset.toml`: every locked row and our own rows, simulated on
  the extracted leaf blocks joined by the instance-only `cells/kr_column.spice`, with the model
  bench and the sequencer's flow,
- run D, `signoff run signoff/kavel_reset_drawn.toml`: DRC, LVS and extraction of each leaf block,
  and one row on each block alone, on its extraction,
- run C, `signoff run signoff/kavel_reset_column.toml`: DRC, LVS and extraction of the whole drawn
  column, and its frame on the flat extraction,
- run A, `signoff run signoff/kavel_reset_array.toml`: DRC, LVS, LEF and extraction of the whole
  drawn array, and one row cycle on its flat extraction at tt, 27 C.

The corners are tt (1.8 V), ss (1.7 V, res and cap high) and ff (1.9 V, res and cap low), each at
-20 C and 85 C unless the row names fewer. The worst value over those points is given. Noise is
an estimate from .noise, because ngspice devices are silent in transient. The sequencer's rows
come from its RTL and its routed cells. doc/datasheet.rst gives min, typical and max of every
figure, with the plots.

| row | limit | worst | at | run, netlist |
|---|---|---|---|---|
| function_tt, column reset level from 0.45 V | 25 mV | 1.21 mV | tt 27 C | M, extracted blocks |
| function_tt on the drawn column, fb line lumped | 25 mV | 1.32 mV | tt 27 C | C, extracted column |
| function | 25 mV | 12.5 mV | ff 85 C | M, extracted blocks |
| lag | 0.2 mV | 0.0001 mV | ff -20 C | M, extracted blocks |
| lag_overexposed, after a frame at 20 times full scale (own row) | 0.2 mV | 0.0002 mV | ff -20 C | M, extracted blocks |
| noise at the photodiode, V(pd) at g0/10, 10 Hz to 100 MHz | 250 uV | 138 uV rms | ss 85 C | M, extracted blocks |
| noise stretch (gates nothing) | 170 uV | 138 uV rms, met | ss 85 C | M, extracted blocks |
| noise_electrons, reset noise as charge where it freezes on the ramp, 85 C (own row) | 30 e- rms | 62.5 e- rms, missed, pending | ff 85 C | M, extracted blocks |
| noise_electrons_tt, reset noise as charge where it freezes on the ramp, tt 27 C (own row) | 25 e- rms | 54.6 e- rms, missed, pending | tt 27 C | M, extracted blocks |
| phase margin at g0/10, 1 pF column, 500-row fb line | 50 deg | 86.1 deg | ss 85 C | M, extracted blocks |
| phase_margin_g0, margin at g0 with rg at 0 V, where the settle runs (own row) | 45 deg | 47.4 deg | ss 85 C | M, extracted blocks |
| row_coupling, another row across one row cycle, two seeds (own row) | 0.2 mV | 0.0089 mV | ss 85 C | M, extracted blocks |
| sleep_row, row after en drops against the same light without sleep (own row) | 0.2 mV | 0.119 mV | ss 85 C | M, extracted blocks |
| wake time | 3 us | 2.79 us | every point | M, extracted blocks |
| wake bias error | 5 % | 2.44 % | ss -20 C | M, extracted blocks |
| active current | 40 uA | 32.8 uA | tt 85 C | M, extracted blocks |
| power-down current, en low, clk stopped, analog blocks | 0.5 uA | 0.0023 uA | ff 85 C | M, extracted blocks |
| reset-level sigma, 20 seeds | 6 mV | 1.66 mV | ss -20 C | M, extracted blocks |
| bias start-up current | at least 0.5 uA | 1.53 uA | ss -20 C | M and D, extracted blocks |
| model agreement, reset level of the model less the transistors | 4 mV | 0.481 mV | ss 85 C | M, Verilog-A model against extracted blocks |
| sequencer bench failures | 0 | 0 | Icarus | M, RTL |
| sequencer routing DRC and antenna violations | 0 | 0 | stock flow | M, routed sky130hd cells |
| sequencer setup slack, 5 % derate | at least 0 ns | 9.39 ns | slow Liberty | M, routed sky130hd cells |
| sequencer hold slack, 5 % derate | at least 0 ns | 0.163 ns | fast Liberty | M, routed sky130hd cells |
| photodiode swing of the full-scale frame | 225 to 275 mV | 247 to 250 mV | own row | M, extracted blocks |
| follower gain between the samples | at least 0.8 | 0.847 | own row | M, extracted blocks |
| ramp slope | 0.325 to 0.675 V/us | 0.334 to 0.638 V/us | own row | M and D, extracted blocks |
| ramp reach to 1.6 V | 5.6 us | 4.95 us | own row | M, extracted blocks |
| pixel follower gain into the load | at least 0.8 | 0.842 | own row | D, extracted blocks |
| load sink current at the bottom of the swing | 3.5 to 8.5 uA | 3.59 to 6.25 uA | own row | D, extracted blocks |

The photodiode is a 20 fF bench capacitor, but the follower, the wiring and the neutralising
capacitance add to it while sel is high. The noise bench measures V(pd) for the locked row and,
beside it, the charge that stays on the photodiode: the noise of V(pd) - k V(fb), with
k = C(fb,pd)/C(pd) from an extracted pixel with its reset device off. Other rows move fb
between a row's reset and its next read, so the charge is what the sensor reads. The charge
follows the loop only while its time constant is shorter than the time in which the ramp takes
g down by e; the bench finds the g where the two meet from the column's own ramp and runs the
charge's .noise there too. The two rows in electrons count the charge there. These figures are
printed by run M:

| figure | ss 85 C | ff 85 C | tt 85 C | tt 27 C |
|---|---|---|---|---|
| photodiode node, sel high | 44.8 fF | 45.4 fF | 45.1 fF | 45.1 fF |
| k, fb to pd over the node | 0.138 | 0.136 | 0.137 | 0.137 |
| conversion gain at the column | 3.06 uV/e- | 3.03 uV/e- | 3.05 uV/e- | 3.06 uV/e- |
| g where the charge freezes, over g0 | 0.27 | 0.91 | 0.50 | 1 |
| reset noise as charge where it freezes (rows in electrons) | 211 uV, 59.1 e- rms | 221 uV, 62.5 e- rms | 216 uV, 60.8 e- rms | 194 uV, 54.6 e- rms |
| reset noise as charge at g0/10 | 187 uV, 52.3 e- rms | 173 uV, 48.9 e- rms | 179 uV, 50.3 e- rms | 154 uV, 43.4 e- rms |
| V(pd) (locked noise row) | 138 uV, 38.6 e- rms | 115 uV, 32.6 e- rms | 125 uV, 35.2 e- rms | 102 uV, 28.7 e- rms |
| charge where it freezes over kT/C of the node, rms | 0.64 | 0.67 | 0.65 | 0.64 |
| the clamp's own noise at pd, each sample | 20.7 uV | 19.8 uV | 20.3 uV | 18.0 uV |

The reference (Low Noise Readout using Active Reset for CMOS APS, Measured Results) measured
15 e- rms on a 25.3 fF photodiode. The 29.8 e- rms that the noise step printed at ss, 85 C
counted V(pd) while fb still held the same row's level. Counted as charge, that design gave
47.8 e-, and the column on the full-height fb line with its lower gain gives 52.3 e- at g0/10.
Counted where it freezes, 0.27 g0 to g0 at 85 C, the charge is 59.1 to 62.5 e-. Three recorded
attempts (less Cn, a faster amplifier within the 40 uA row, the reset device's length) gained
at most 5 e- and each broke the margin at g0 or gained nothing, so the rows in electrons stand
in signoff/pending with these figures. Half the vbn decoupling, which brought the row after a
sleep within its 0.2 mV, costs 0.5 e- of them. doc/notes/noise_charge.rst gives the freeze point, the
budget part by part against .noise (``tools/charge_budget.py``) and the attempts.

The frame bench's light is 1.26 nA for 9 us, 11.3 fC, so that the full-scale frame takes 0.25 V
off the 45 fF node. The lag bench prints the reset levels with the seven significant digits
that ngspice's meas keeps, which sets its resolution. Its overexposed frame saturates the
photodiode near 0 V and still overshoots by 159 to 274 mV in the next settle, which the
150-cycle settle waits out. At the release, a run by hand with the
settle phase cut to 2 cycles showed a lag of 34 to 94 mV at tt and ss, -20 and 27 C (Column
loop, "Lag below the bench's resolution").

![Frame bench at three corners](doc/datasheet/frame_corners.png)

The plot shows the frame bench at each corner's own temperature, on the extracted blocks
(`make datasheet-plots`). The first reset wakes the column from sleep, the bright integration
takes 0.25 V off the photodiode, and the second reset brings it back. The photodiode jumps when
sel falls because the follower's source is released. `python3 tools/plot_frame.py` plots one
run's frame.txt.

### Model

models/kr_column.va is a continuous-time Verilog-A model of the column. The model bench takes
its parameters from block runs at the corner that it runs at, then resets the model and the
transistor column side by side. It fits the neutralising capacitance from the pixel, the fb
line from one other row's pixel seen from fb (4.87 to 4.90 pF), and the clamp level from a
clamped amplifier run (0.869 to 0.977 V), and the amplifier takes the column line while loop is
high and its replica while clamp is high. The two agree on the reset level within 0.031 to
0.481 mV (run M). At g0/10 the model's phase margin is within 1.2 degrees of the transistors'.
At g0 it reads 1.5 to 4.8 degrees low, because the channel's share to fb is fitted at g0/10
(doc/notes/model.rst). The long records run on the model. Over 1000 frames of random exposure,
the reset level moves by 0.002 uV at most (`make model-lag`, in `make datasheet-plots`). Reset
noise against the fb line's wire is plotted in the datasheet from `make model-noise`, with the
transistors at four of the same lines. doc/notes/model.rst gives the model, its records and
their commands.

### Sequencer

`make flow` takes rtl/kr_seq.sv through the stock OpenROAD flow on sky130hd at 10 MHz, with
the slow and fast Liberty and a 5 % derate. The routed sequencer has 132 cells on 1406 um^2,
with no violation, and 9.39 ns of setup slack and 0.163 ns of hold slack
(`make flow`, as run M runs it).

### Layout

The pixel, the load and the amplifier are drawn to a column pitch of 20 um, so that columns can
abut. Each stays within 19 um (the width rows of run D), and the bias, the ramp and the row
driver are blocks at the array's edge. The figures are from run D, from run C for the column and
from run A for the array.

| block | width | area | wiring capacitance |
|---|---|---|---|
| kr_pixel | 18.85 um | 307 um^2 | 30.0 fF, of which 6.0 fF is the neutralising capacitance |
| kr_load | 18.85 um | 131 um^2 | 6.7 fF |
| kr_colamp | 18.70 um | 1174 um^2 | 188 fF |
| kr_ramp | edge | 833 um^2 | 68.6 fF |
| kr_bias | edge | 3211 um^2 | 224 fF |
| kr_rowdrv | edge | 40.7 um^2 | 7.7 fF |
| kr_rowramp | edge | 798 um^2 | 63.1 fF |
| kr_column | 20 um pitch, with the edge blocks | 8152 um^2 | 602 fF |
| kr_array | sixteen pitches, with the edge blocks | 87968 um^2 | 6567 fF |

![Drawn column](doc/datasheet/layout.png)

The plot of the drawn column is written by `layout/plot.py` through `make datasheet-plots`. The
column's own blocks stack at the left (amplifier, load, pixel from the bottom), with the row
driver, the ramp and the bias at the array's edge to the right. doc/notes/layout.rst gives the
floor plan and the matching.

### Sixteen-column array

The array's rows are our own. They run in run M on the extracted leaf blocks joined by the
instance-only `cells/kr_array.spice`, at every point, and in run A on the flat extraction of
the whole drawn array at tt, 27 C. The issue's array_ramp and array_wake rows each stand as two
rows, for the slope and reach and for the time and bias error.

| row | limit | worst | at | run, netlist |
|---|---|---|---|---|
| array_function, worst column's reset level from 0.45 V, bright and dark neighbours | 25 mV | 12.4 mV | ff 85 C | M, extracted blocks |
| array_function_drawn | 25 mV | 1.27 mV | tt 27 C | A, extracted array |
| array_spread, sigma of the sixteen reset levels, two seeds | 6 mV | 2.42 mV | tt -20 C | M, extracted blocks |
| array_crosstalk, column 8 with fifteen bright neighbours against fifteen dark | 0.2 mV | 0.0005 mV | ff -20 C | M, extracted blocks |
| array_crosstalk_drawn, with the drawn wires between columns | 0.2 mV | 0.0003 mV | tt 27 C | A, extracted array |
| array_row_coupling, another row on every fb line across one row cycle, two seeds | 0.2 mV | 0.019 mV | ss -20 C | M, extracted blocks |
| array_ramp, rg slope from 0.1 to 1.0 V on sixteen reset gates | 0.325 to 0.675 V/us | 0.341 to 0.640 V/us | ss 85 C, ff 85 C | M, extracted blocks |
| array_ramp_reach, clear to rg at 1.6 V | 5.6 us | 4.87 us | ss 85 C | M, extracted blocks |
| array_wake, en to ready | 3 us | 2.76 us | every point | M, extracted blocks |
| array_wake_bias, vbp and vbn unit currents from ready on | 5 % | 3.91 % | ss -20 C | M, extracted blocks |
| array_common_noise, charge common to the columns over each column's own, 85 C | 0.25 | 0.083 | ss 85 C | M, extracted blocks |
| array_current, each column's share of the supply from the signal sample to the reset sample | 40 uA | 31.7 uA | tt 85 C | M, extracted blocks |
| array_current_drawn | 40 uA | 28.0 uA | tt 27 C | A, extracted array |
| array_powerdown, 5 to 7 us after en falls | 8 uA | 0.031 uA | ff 85 C | M, extracted blocks |
| rowramp_slope, kr_rowramp alone on sixteen reset gates | 0.325 to 0.675 V/us | 0.342 to 0.641 V/us | ss 85 C, ff 85 C | D, extracted block |
| rowramp_reach | 5.6 us | 4.86 us | ss 85 C | D, extracted block |
| rowdrv_edge, kr_rowdrv's slower edge on sixteen select gates | 10 ns | 3.15 ns | ss -20 C | D, extracted block |

At 85 C each column keeps 57 to 61 e- rms of charge of its own where the charge freezes, and the
part common to the columns is 4.7 to 4.8 e- rms (run M). Another row's photodiode dips by 101 to
116 mV while fb is precharged, down to 0.79 V. The array's bright and dark frames, 57.8 us with
the sequencer, are too long for CI and run by `make array-frame`: at tt, 27 C every column reset
to within 1.27 mV of 0.45 V after the bright frame, and the run took 2 min 18 s on one thread.
The array is 87968 um^2, of which the ten bias tiles take 32100 um^2, and its LEF passes run A's
check. doc/notes/array.rst gives the floor plan, the benches and the design failures.

![Drawn array](doc/datasheet/array_layout.png)

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, and each
must make a passing row fail.

| fault | slip | caught by |
|---|---|---|
| no_gain_resistor | the amplifier's gain resistor left out of schematic and layout; the neutralised loop keeps its margin at g0/10 | phase_margin_g0, run M |
| shs_strobe_overrun | the signal strobe decoded with <= in the sequencer | sequencer_bench, run M |
| pair_order_slip | one finger of the input pair's lower row drawn as the other device | LVS, run D |
| array_column_short | each load's col strap in the array drawn from the next column's pad, one pitch too far, which joins the sixteen col lines | LVS, run A |
| sink_width_slip | the column sink drawn and netlisted at W 0.42 um fingers in place of 2.5 um; at tt, 27 C the model bench sees g0 fall from 67.6 to 34.4 nS, the released charge from 0.46 to 0.35 fC and the offset from -9.0 to -5.7 mV (run by hand on a patched copy of the noise step's design) | load_sink, run D |

Runs D, C and A end in SIGNOFF PASS. Run M ends in SIGNOFF OPEN, because two own rows are
missed after three recorded attempts and stand in `signoff/pending`, which CI prints: the two
rows of reset noise as charge, each with its figure and reason. The list also holds the neutralising
capacitance's device line, which signoff's LVS cannot take (its reason starts with 'tool:'),
and the column converter, which is not built yet.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked
limits in `signoff/kavel_reset.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with XSPICE and d_cosim, OpenVAF for the Verilog-A model, Verilator,
Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`, Magic, netgen and KLayout for the drawn
configurations, OpenROAD-flow-scripts in `$FLOW_HOME` with OpenROAD and Yosys for the sequencer,
Python 3 with numpy, pytest, matplotlib and gdstk, and GNU make. The layout plot needs the
klayout Python module, which `$PYTHON_EXE` names.

## Use

On a fresh machine, this installs what is missing, builds the sequencer library and runs the
whole column with its sequencer at the typical corner, printing its figures:

    make setup frame

This runs the tests and then every configuration in `signoff/`, and is what CI runs:

    make check

| target | what it does |
|---|---|
| `make seq` | builds the Verilator libraries of the sequencer for d_cosim into build/seq/ |
| `make seq-test` | runs the self-checking sequencer testbench in Icarus |
| `make tables` | builds the gm/ID tables and the reset-device sweep into build/gmid/ |
| `make layout` | draws the seven leaf blocks, the column and the array into build/gds/ |
| `make column-netlist` | joins the leaf subcircuits and kr_column for the column's configuration |
| `make array-netlist` | joins the leaf subcircuits and kr_array for the array's configuration |
| `make lef` | writes the array's LEF with Magic into build/lef/ |
| `make pixel-extraction` | extracts the drawn pixel alone, which the array's flat run loads for its bench-side pixels |
| `make array-plot` | writes the array's layout picture into doc/datasheet/ |
| `make array-frame` | runs the array's bright and dark frames with its sequencer at one corner (ARRAY_FRAME_CORNER, tt) |
| `make model` | compiles models/kr_column.va into build/model/ |
| `make flow` | takes the sequencer through the stock flow and prints its violations, slack, cells, area and power |
| `make model-lag` | runs the model bench at tt, 27 C and the 1000-frame lag record on the model |
| `make model-noise` | runs the model bench at ss, 85 C and the model's reset noise against Cbl |
| `make model-noise-check` | runs the transistors' noise bench at ss, 85 C at a few of the same fb lines |
| `make datasheet-plots` | makes the runs behind the datasheet's plots and writes them into doc/datasheet/ |
| `make charge-budget` | runs the noise and loop benches at the six points and prints the reset device's charge noise against the budget |
| `make test` | runs pytest on tests/ |
| `make signoff` | runs `signoff run` on every configuration in signoff/ side by side, prints their logs in turn and the pending list |

While designing, one bench runs at one corner with
`signoff sim signoff/kavel_reset.toml BENCH --corner tt`.

## Documents

- doc/datasheet.rst is the column's datasheet.
- doc/design_review.rst holds the review findings and the run that covers each.
- doc/sizing.rst holds the gm/ID tables and the reset-device sweep.
- doc/notes/ holds the design failures met so far, with cause and fix, the noise budget in
  charge with the trade between loop gain and the margin at g0, the layout's floor plan and
  matching, the runs at the crossings of supply and passives against the process, which CI does
  not run, the Verilog-A model with its long records, and the sequencer's flow.
