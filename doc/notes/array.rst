Sixteen-column array
====================

kr_array is one row of sixteen pixels over sixteen column circuits at the 20 um pitch. The rows
that are not drawn stay on each column in the benches, as its 1 pF column line and the 500-row
fb line of ``benches/fb_line.inc``. Every column keeps its own kr_pixel, kr_load and kr_colamp.
The edge blocks are shared: one kr_rowramp drives the rg row line of all sixteen reset gates,
one kr_rowdrv drives the row's select line, and eight kr_bias tiles in parallel feed vbp and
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
     - sixteen select gates and the row wire, 2.1 to 3.1 ns edges
   * - kr_rowramp
     - one, at the edge
     - sixteen reset gates and 90 fF of row wire, 0.94 pF MIM
   * - kr_bias
     - eight tiles, outputs joined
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

The bias is the drawn kr_bias repeated, so the core runs at eight times the column's current
(about 3 uA a column) and its own noise falls by the square root of eight. The tiles' start-up
circuits all act on the joined lines.

Four tiles were the first cut, as planned. They woke in time, but when sel rises the sixteen
column lines climb from 0 to about 0.36 V together, and each sink moves from triode into
saturation and pulls gate charge from vbn. Over four tiles' decoupling that kicked vbn by
10.6 mV, 7.5 % of the unit current at tt, 27 C, while the single column sees a third of that.
Eight tiles halve the kick.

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
- the mean supply current from the signal sample to 1.5 us into the integrate phase, over
  sixteen,
- the supply current 5 to 7 us after en falls,
- the net change of another row's integrating pixel on every column's fb line.

The other row is a pixel on each column's col and fb lines with its select low and its reset
gate at vdd. The simulator's junction conductances move a floating photodiode by about 1 mV over
a row cycle. So each other-row pixel has a twin whose fb follows the column's fb through the
wake and is held from 4.1 us on, before the signal sample ends. The figure is the change of the
other row less that of its twin, read before the precharge and 1.5 us into the integrate phase,
both with fb on the clamp. The dip of the other row's photodiode during the precharge is printed
too.

Every array row runs on two mismatch seeds at each point, so the two rows on a fb line and the
sixteen columns are all drawn apart.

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
against 1458 over the first 5 us at tt, 27 C). The transients use KLU. The .noise runs use the
sparse solver, and their freeze search sweeps rg over 0.4 V in 2 mV steps.
