Layout
======

The column is drawn by one gdstk script, ``layout/kr_layout.py``, with one module for each leaf
block and a few drawing functions in ``layout/draw.py``: a row of gates on one diffusion, taps
and guard rings, res_high_po bodies with the kit's heads, a cap_mim_m3_1, an inverter and via
stacks. ``make layout`` writes build/gds/, one GDS for each leaf block and one for kr_column.
Nothing of it is committed but the scripts. Each leaf block passes DRC (KLayout and Magic's full
rules) and LVS (netgen) on its own in signoff/kavel_reset_drawn.toml, and the assembled column
passes again in signoff/kavel_reset_column.toml.

Floor plan
----------

The pixel, the load and the amplifier repeat at a column pitch of 20 um. Each keeps its shapes
at least 0.5 um inside the pitch and its nwells further in, so that sixteen copies can abut; the
width rows of the drawn configuration hold each block to 19 um. Inside kr_column they stack from
the bottom as amplifier, load and pixel, so col and fb run straight up the column. The bias and
the ramp are blocks at the array's edge, to the right.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - routing inside
   * - kr_pixel
     - 18.85 x 15.15
     - li, met1, met2
   * - kr_load
     - 18.85 x 9.45
     - li, met1, met2
   * - kr_colamp
     - 18.70 x 58.30
     - li, met1, met2; met3 and met4 only at the MIM
   * - kr_ramp
     - 24.85 x 33.53
     - li, met1, met2; met3 and met4 only at the MIM
   * - kr_bias
     - 43.67 x 73.54
     - li, met1, met2

Every port of a leaf block is a labelled met2 pad near its edge. kr_column drops via stacks on the
pads and routes between the blocks with vertical runs in met3 and horizontal runs in met4, so any
two nets can cross. The lines that stand for the undrawn array (the 1 pF column line, the fb line
and the rg row line) stay in the benches as capacitors.

Matching
--------

- Input pair: two rows of eight fingers (W 5 um, L 0.4 um) in ABBA units, the second row the
  mirror image of the first, so both devices share one centroid. Each row ends in a dummy whose
  gate, drain and source are on tail. The pair sits in its own nwell, tied to tail.
- Mirror: four fingers (W 2.75 um, L 8 um) in two columns crossed A-B and B-A, each column capped
  by a dummy on vss. The dummies have their own diffusion, because the mirror's outer strips are
  drains, and they are 2 um long rather than 8 um to keep the amplifier under 60 um tall.
- Tail: the ten fingers (W 4 um, L 2 um) stack along the amplifier's right edge, next to the bias
  block, whose vbp units (XMpa, XMpb sharing a source, and XMpc) sit at its left edge.
- Bias core: XMn1 in the centre of a 3 x 3 array with the eight XMn2 around it, inside a ring of
  dummies on vss. XRs is two bodies of 37.6 um, W 0.69 um.
- Guard rings: a p-tap ring on vss around the amplifier, the bias, the pixel and the load, and an
  n-tap in every nwell. Every diffusion lies within 15 um of a tap of the other type.
- XRgain is ten res_high_po bodies of 13 um joined head to head, and Cbl a single 4 x 4 um MIM
  over it.

Results of the extraction
-------------------------

The rows of signoff/kavel_reset.toml now run on the extracted leaf blocks. Against the schematic
runs of the first landing, the phase margin at ss, 85 C went from 66.8 to 66.3 degrees, the noise
from 195 to 187 uV, and the reset error at tt, 27 C from 3.0 to 2.0 mV. The photodiode node grew
from 37.4 to about 39.7 fF with the pixel's wiring, so the full-scale frame swings 235 mV rather
than 250 mV. Every row still holds.

Failures met while drawing
--------------------------

- Seen: licon and mcon spacing errors in some taps and rings. Cause: ``cuts()`` snapped every cut
  to the 5 nm grid on its own, and a centred start on a half step put neighbours 0.335 um apart.
  Fix: only the first cut is snapped and the others follow at the exact pitch.
- Seen: every run of the script wrote a different GDS. Cause: gdstk stamps the current time into
  the header. Fix: ``write()`` gives a fixed time stamp.
- Seen: the ramp slope fell to 0.330 V/us at ss, 85 C, 1.4 % above its lower limit, once the
  ramp bench loaded rg with a real pixel in place of a 15 fF estimate and the ramp was extracted.
  Fix: the ramp capacitor went from 23.3 to 23 um square, which centres the slope between
  ss, 85 C and ff, 85 C at 0.335 to 0.639 V/us.
- Seen: metal spacing errors between two via pads of one net, less than 1 um apart in
  kr_column. Cause: a 0.3 um wire between two 0.5 um pads leaves a notch on both sides. Fix: runs
  shorter than 1.2 um take the pads' width.
- Seen: the first kr_column shorted vref to col, where a stub left on vref crossed the jog of
  col between the amplifier and the load. Fix: vref is labelled on its via stack, with no stub.
- Seen: the whole-column benches found no extracted blocks. Cause: signoff supplies a listed
  cell only where a deck names it, and the decks named only kr_column. Fix: the decks that
  instantiate kr_column include ``cells/kr_column.spice`` themselves, and the column's own
  configuration, where kr_column is listed, drops that include.
- Seen: the gain-resistor fault of the first landing removed XRgain from the schematic only, so
  it would no longer have been caught once the rows ran on the extraction. Fix: the patch leaves
  the resistor out of the layout too, where only its head pads stay. The loop bench on a patched
  copy, run by hand at ss, 85 C, gives -38 degrees of margin.

The planted layout fault, ``tests/faults/pair_order_slip.patch``, types one finger of the lower
pair row as A. The pair then has a col-gated finger on the mir drain, and LVS fails on kr_colamp.
