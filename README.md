# kavel-reset

kavel-reset is the active-reset pixel column of a low-light image sensor on SKY130. Its main
figure is photodiode reset noise well below kT/C with no added lag. During reset the pixel's
source follower, the column line and a bandlimited column amplifier form a loop that drives the
drain of the PMOS reset device. The loop holds the photodiode at the level that puts the column on
the 0.45 V reference, and it keeps regulating while a ramp tapers the reset gate off, so the switch
noise that kT/C would freeze on the photodiode is divided by the loop gain.

The column has five analog blocks, each a hand-written ngspice subcircuit in `cells/`, and a
SystemVerilog sequencer in `rtl/` that runs inside the whole-column transient through d_cosim and
Verilator.

```
            vdd                                     vref 0.45 V
             |                                           |
   rg -------+--------------.                  +---------+---------+
  kr_ramp    |              |                  |     kr_colamp     |<-- wake, pre
  (clear,  fb -[Mrst p]- pd -[Msf n]-[Msel n]--+--(-) 5T OTA, gain  |
   wake)     |         |                        |   resistor, Cbl   |--> fb
             |   20 fF + Iph (bench)            +-------------------+
             '------------------------------------------------------- fb line
                                     col --- kr_load (5 uA sink), 1 pF column wire
   kr_bias (beta multiplier, start-up) --> vbp, vbn
   kr_seq (clk, en) --> wake sel pre clear shs shr ready
```

| block | file | contents |
|---|---|---|
| kr_pixel | cells/kr_pixel.spice | PMOS reset device W 0.42 um L 4 um, LVT follower and row select, row-select buffer |
| kr_colamp | cells/kr_colamp.spice | power-gated PMOS-input OTA, gain-setting res_high_po, cap_mim_m3_1 at the output, NMOS precharge switch |
| kr_ramp | cells/kr_ramp.spice | PMOS source into 1.1 pF MIM at 0.5 V/us, NMOS clear switch, PMOS hold switch |
| kr_load | cells/kr_load.spice | one NMOS sink of 5 uA at L 4 um |
| kr_bias | cells/kr_bias.spice | weak-inversion beta multiplier on res_high_po, start-up, power-down clamps |
| kr_column | cells/kr_column.spice | the five blocks, instances only |
| kr_seq | rtl/kr_seq.sv | row sequencer, en low is its asynchronous reset |

## Results

Figures come from `signoff run signoff/kavel_reset.toml` as CI runs it, on the schematic (no block
is drawn yet), at the corners tt (1.8 V), ss (1.7 V, res and cap high) and ff (1.9 V, res and cap
low), each at -20 C and 85 C unless the row names fewer. The worst value over those points is
given. Noise is an estimate from .noise, because ngspice devices are silent in transient.

| row | limit | worst | at |
|---|---|---|---|
| function_tt, column reset level from 0.45 V | 25 mV | 3.0 mV | tt 27 C |
| function | 25 mV | 12.4 mV | ss -20 C |
| lag | 0.2 mV | 0 mV, below the bench's resolution of 0.001 mV | every point |
| noise at the photodiode, g0/10, 10 Hz to 100 MHz | 250 uV | 195 uV | ss 85 C |
| photodiode node, sel high (no row) | none | 37.3 fF | ff 85 C, run N |
| conversion gain at the column (no row) | none | 3.69 uV/e- | ff 85 C, run N |
| reset noise in electrons (no row) | none | 44.7 e- rms | ss 85 C, run N |
| reset noise over kT/C of the node (no row) | none | 0.53 | ss 85 C, run N |
| photodiode node by charge over swing (no row) | none | 37.5 fF | tt -20 C, run F |
| noise stretch (gates nothing) | 170 uV | 195 uV, missed | ss 85 C |
| phase margin at g0/10, 1 pF column | 50 deg | 67 deg | ss 85 C |
| wake time | 3 us | 2.79 us | every point |
| wake bias error | 5 % | 4.1 % | ss -20 C |
| active current | 40 uA | 31.0 uA | tt 85 C |
| power-down current | 0.5 uA | 0.002 uA | ff 85 C |
| reset-level sigma, 20 seeds | 6 mV | 2.3 mV | ss -20 C |
| bias start-up current | at least 0.5 uA | 1.55 uA | ss -20 C |
| sequencer bench failures | 0 | 0 | Icarus |
| photodiode swing of the full-scale frame | 225 to 275 mV | 248 to 252 mV | own row |
| follower gain between the samples | at least 0.8 | 0.85 | own row |
| ramp slope | 0.325 to 0.675 V/us | 0.34 to 0.66 V/us | own row |
| ramp reach to 1.6 V | 5.6 us | 4.87 us | own row |

The rows marked "no row" are printed by the benches but judged by no limit, and CI does not
report them. They come from these runs, and the worst is given:

- run N: `signoff sim signoff/kavel_reset.toml noise --corner ss,ff --at temp=85`, with tt from
  `signoff sim signoff/kavel_reset.toml noise --corner tt --at temp=27` (36.1 e- rms, 0.47 of
  kT/C),
- run F: `signoff sim signoff/kavel_reset.toml frame --corner tt` (37.4 to 37.5 fF at -20, 27
  and 85 C).

The lag bench prints both reset levels with the seven significant digits that ngspice's meas
keeps, which sets its resolution. A run by hand with the settle phase cut to 2 cycles shows a
lag of 34 to 94 mV at tt and ss, -20 and 27 C (Column loop, "Lag below the bench's resolution").

![Frame bench at tt](doc/frame_tt.png)

The plot shows the frame bench at tt, 27 C, from the same CI run (plotted by
`python3 tools/plot_frame.py` from the bench's frame.txt). The first reset wakes the column
from sleep, the bright integration takes 0.25 V off the photodiode, and the second reset
brings it back. The photodiode jumps when sel falls because the follower's source is released.

The model agreement row and the three flow rows are not built yet. They stand in
`signoff/pending` with everything else that is not built, and CI prints that list. The last line
of the run is SIGNOFF OPEN.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the locked
limits in `signoff/kavel_reset.limits.toml`. Only a run whose last line is SIGNOFF PASS is signed
off. It also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with numpy, pytest and matplotlib, and GNU make.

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
| `make test` | runs pytest on tests/ |
| `make signoff` | runs `signoff run` on every configuration in signoff/ and prints the pending list |

While designing, one bench runs at one corner with
`signoff sim signoff/kavel_reset.toml BENCH --corner tt`.

## Documents

- doc/design_review.rst holds the review findings and the run that covers each.
- doc/sizing.rst holds the gm/ID tables and the reset-device sweep.
- doc/notes/ holds the design failures met so far, with cause and fix, and the runs at the
  crossings of supply and passives against the process, which CI does not run.
