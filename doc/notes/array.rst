Sixteen-column array
====================

kr_array is one row of sixteen pixels over sixteen column circuits at the 20 um pitch. The rows
that are not drawn stay on each column in the benches, as its 1 pF column line and the 500-row
fb line of ``benches/fb_line.inc``. Every column keeps its own kr_pixel, kr_load and kr_colamp.
The edge blocks are shared: one kr_rowramp drives the rg row line of all sixteen reset gates,
one kr_rowdrv drives the row's select line, and ten kr_bias tiles in parallel feed vbp and
vbn to every column. One sequencer runs the row.

.. list-table::
   :header-rows: 1

   * - block
     - in the array
     - sized for
   * - kr_pixel, kr_load, kr_colamp
     - sixteen each, at the pitch
     - unchanged from the column
   * - kr_rowdrv
     - one, at the edge
     - sixteen select gates and the row wire, 2.1 to 3.2 ns edges
   * - kr_rowramp
     - one, at the edge
     - sixteen reset gates and 90 fF of row wire, 0.94 pF MIM
   * - kr_bias
     - ten tiles, outputs joined
     - the vbn kick of sixteen sinks within the 5 % that a wake allows

Row driver
----------

The select buffer left the pixel, which keeps its three transistors and its neutralising
capacitance, and became kr_rowdrv. The column uses it too, beside its pixel, and every
single-column bench that builds the column from its blocks instantiates it between the
sequencer's sel and the pixel. Its second stage (W 1.5 um and 3 um, two fingers each) drives
sixteen select gates, 1.9 fF of wiring in each pixel and the row wire.

Ramp
----

Each reset gate and its wiring add about 17 fF to rg and the drawn row wire about 90 fF, so rg
carries about 0.3 pF more than in the column. kr_rowramp is kr_ramp with its MIM at 21.6 um
instead of 23 um, which puts its slope where kr_ramp's is: 0.34 to 0.64 V/us on the extracted
block in run D's rowramp bench, against 0.33 to 0.64 V/us for kr_ramp in run M.

Bias
----

The bias is the drawn kr_bias repeated, so the core runs at ten times the column's current
(about 3.8 uA a column) and its own noise falls by the square root of ten. The tiles' start-up
circuits all act on the joined lines.

Four tiles were the first cut, as planned. They woke in time, but when sel rises the sixteen
column lines climb from 0 to about 0.36 V together, and each sink moves from triode into
saturation and pulls gate charge from vbn. Over four tiles' decoupling that kicked vbn by
10.6 mV, 7.5 % of the unit current at tt, 27 C, while the single column sees a third of that.
Ten tiles cut the kick to two fifths.

Benches
-------

The array's rows are in ``signoff/kavel_reset.toml`` on the extracted leaf blocks, and the flat
extraction of the whole drawn array runs the same bench at tt, 27 C in
``signoff/kavel_reset_array.toml``.

``benches/array.sp`` runs one row cycle with the sequencer twice. In the first run a light pulse
during the wake takes fifteen photodiodes 0.25 V below the dark level, and the light is off
before the reset, as in the column's frame. Column 8 stays dark. The second run is dark and
continues into a sleep. From the two runs it prints:

- the worst column's reset level from 0.45 V over both runs,
- the sample sigma of the sixteen reset levels in the dark run,
- column 8's reset level with bright against dark neighbours,
- the rg slope from 0.1 to 1.0 V and the time from clear to 1.6 V,
- en to ready, and the largest error of the vbp and vbn unit currents from ready on, against
  their values 22 us later, through replicas as in the column's wake bench,
- the mean supply current from the signal sample to the reset sample, over sixteen,
- the supply current 5 to 7 us after en falls,
- the net change of another row's integrating pixel on every column's fb line.

The other row is a pixel on each column's col and fb lines with its reset gate at vdd. It is read
for 0.8 us during the wake, ending 1 us before ready, and for 1 us from 0.2 us into the integrate
phase, while the selected row is not read, and its photodiode is taken at the end of each read, so that both readings see the same col
and follower state, as in the column's rows bench. A twin of it on the same col line has its fb
held from the precharge until the clamp returns near the ramp's end, and the figure is the other
row's change less the twin's. The twin takes out the simulator's junction conductances, which
move a floating photodiode by about 1 mV over the row cycle, and the fb clamp level's drift
after the wake. The dip of the other row's photodiode during the precharge is printed too.

The rows run on one nominal run at each point. The spread and the other row run on two
mismatch runs at each point with ``bright_run = 0``, which leave out the bright neighbours and the
sleep, so that the two rows on a fb line and the sixteen columns are drawn apart.

``benches/array_noise.sp`` holds the array at the point where the charge freezes, found as the
column's noise bench finds it on a replica column in the same deck, and runs ``.noise`` of the
charge of columns 0 and 15. ``tools/array_noise.py`` splits each column's device lines into the
shared blocks (the bias tiles, the ramp, the row driver and the bench's vref resistor), the
column's own blocks and the other columns, and prints the shared part over the rest. The ramp's
own noise is left out, because rg is held on a source. Its current noise on the ramp
capacitor, coupled through the reset device's gate overlap, adds about 0.1 e- (1.2 e- at most)
to the shared part.

CPU
---

The sequencer's clock reaches only its digital model, so the array benches generate it with a
digital oscillator. On an analog clock node the array took three times the timepoints (3976
against 1458 over the first 5 us at tt, 27 C). With the clock gone, the transients' 5 ns step
limit set most of the timepoints. At 20 ns the reset levels at tt, 85 C came within 4 uV of
those at 5 ns, and the dark run took 1 min 46 s against 3 min 50 s, so the array benches use
20 ns. The transients use the sparse solver (see the design failures). The noise bench's .noise
runs use it too, and its freeze search sweeps the probe's rg in a transient.

Results
-------

These come from the clean-clone CI run of the array's landing (run M on the extracted blocks, run
A on the flat array, run D for the edge blocks alone).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - run
   * - array_function
     - 25 mV
     - 12.4 mV (ff, 85 C); 1.27 mV flat at tt, 27 C
     - M, A
   * - array_spread
     - 6 mV
     - 2.42 mV (tt, -20 C)
     - M
   * - array_crosstalk
     - 0.2 mV
     - 0.0005 mV (ff, -20 C); 0.0003 mV flat
     - M, A
   * - array_row_coupling
     - 0.2 mV
     - 0.019 mV (ss, -20 C)
     - M
   * - array_ramp, array_ramp_reach
     - 0.325 to 0.675 V/us, 5.6 us
     - 0.341 to 0.640 V/us, 4.87 us
     - M
   * - array_wake, array_wake_bias
     - 3 us, 5 %
     - 2.76 us, 3.91 % (ss, -20 C)
     - M
   * - array_common_noise
     - 0.25
     - 0.083 (ss, 85 C)
     - M
   * - array_current
     - 40 uA
     - 31.7 uA (tt, 85 C); 28.0 uA flat at tt, 27 C
     - M, A
   * - array_powerdown
     - 8 uA
     - 0.031 uA (ff, 85 C)
     - M
   * - rowramp_slope, rowramp_reach, rowdrv_edge
     - 0.325 to 0.675 V/us, 5.6 us, 10 ns
     - 0.342 to 0.641 V/us, 4.86 us, 3.15 ns
     - D

The fb clamp level moves by 0.2 to 2.2 mV between the other row's two reads, because the first
read falls in the wake, and the twin takes that out. The array's frame, ``make array-frame`` at
tt, 27 C, reset every column to within 1.27 mV of 0.45 V after a full-scale frame, moved the
reset level by 0.0018 mV from the first reset, swung the photodiode by 249 mV, and took 2 min
18 s on one thread. CI ran in 25 min 34 s on 8 cores.

Known gaps
----------

- The ten bias tiles take 32100 um^2 of the array's 87968 um^2, because each carries the
  column's decoupling and spare gates. A bias drawn for the array, with its core and its vbn
  decoupling sized together, would be far smaller.
- No resistance is extracted, so every column sees the same rg, vbp and vbn, and the far
  column's ramp is the near column's. The flat run extracts capacitance only.
- The ramp generator's own noise is left out of the common noise, estimated at 0.1 e- (1.2 e-
  at most).
- The array's frame runs at one corner by hand, not in CI.
- The mismatch runs judge only the spread and the other row. The function, the crosstalk, the
  ramp and the wake run nominal.

Design failures
---------------

- **Four bias tiles.** When sel rises, the sixteen column lines climb from 0 to about 0.36 V at
  once, and each sink leaves triode and pulls gate charge from vbn. Over four tiles' decoupling
  this kicked vbn by 10.6 mV, 7.5 % of the unit current at tt, 27 C, against the 5 % that the
  wake row allows. Eight tiles gave 4.3 % at ss, -20 C in the same probe, but 4.91 % in run M's
  nominal run there and up to 4.99 % with mismatch. Fix: ten tiles.
- **Row ramp too fast.** With the MIM at 20.5 um, kr_rowramp ran 0.37 to 0.70 V/us in run D's
  rowramp bench, 0.698 at ff, 85 C against 0.675, because the row's reset gates and wire load rg
  less than the estimate. Fix: a 21.6 um MIM, 0.34 to 0.64 V/us.
- **Light through the reset.** The first bright neighbours kept their photocurrent on through
  the reset, so they integrated it between the ramp and the reset sample and read 160 mV low.
  Fix: the light is a pulse during the wake, as in the column's frame.
- **The other row against a still twin.** The other row started at 0.85 V, rose to 0.93 V with
  fb through the wake, and drifted with the simulator's junction conductances, while a twin with
  fb at 0.9 V stayed at 0.85 V and drifted otherwise (1.26 mV of difference at tt, 27 C). A twin
  that follows fb, but with neither pixel read, left 0.21 to 0.59 mV at 85 C with mismatch, from
  the floating follower sources, which each pixel's own leakage moves apart. Fix: both are read
  before and after the cycle, 0.001 to 0.004 mV at tt, 85 C with mismatch.
- **A read that hid the vbn kick.** The other row's first read ended 0.2 us before ready, and
  the sinks' return to triode as its col lines fell pulled vbn the other way just before the
  selected row's sel rose. The wake bias error read 2.2 to 2.9 % against 3.5 to 4.9 % without
  the read. Fix: the read ends 1 us before ready, four of the bias lines' time constants.
- **KLU.** It ran the array's transients 1.7 times faster, but two of twelve mismatch runs at
  85 C stopped at the wake with "timestep too small" (gear integration did not help), and on the
  flat extraction it had not finished the wake after 30 minutes. Fix: the sparse solver, which
  ran the flat array's two transients in 4.5 minutes alone and in 7.4 minutes in CI.
- **Flat run without a pixel.** The flat extraction holds no kr_pixel for the bench's fb lines,
  other row and twins, so the first flat run stopped on an unknown subcircuit. Fix: the array's
  configuration loads the lumped fb line and the drawn pixel's own extraction.
- **Noise bench's sweep.** A dc sweep of the probe's rg solves the whole array from scratch at
  every point, 8 to 13 minutes a run. Sweeping rg in a transient took 1.3 minutes, but the
  first version started at 0 V, where the transient's first steps gave an e-folding time of
  0.5 ns and the freeze point at g0. Fix: the sweep starts at -50 mV and g0 is read at 0 V.
- **LEF pins.** Magic's plain ``lef write`` followed the amplifier's small n-tap below XMqr,
  whose li and met1 reach vdd only through the well, and put it under PIN vdd off the vdd
  metal, which the lef check refused. ``make lef`` writes with ``-pinonly``. The tap is left as
  drawn.
