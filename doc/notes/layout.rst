Layout
======

The column and the array are drawn by one gdstk script, ``layout/kr_layout.py``, with one module
for each leaf block (kr_rowramp comes from ``layout/kr_ramp.py`` with a smaller MIM),
``layout/kr_column.py`` and ``layout/kr_array.py`` for the assemblies, and a few drawing functions in
``layout/draw.py``: a row of gates on one diffusion, taps and guard rings, res_high_po bodies
with the kit's heads, a cap_mim_m3_1, an inverter and via stacks. ``make layout`` writes
build/gds/, one GDS for each leaf block, one for kr_column and one for kr_array. Nothing of it is
committed but the scripts. Each leaf block passes DRC (KLayout and Magic's full rules) and LVS
(netgen) on its own in signoff/kavel_reset_drawn.toml, the assembled column passes again in
signoff/kavel_reset_column.toml, and the array in signoff/kavel_reset_array.toml, which also
checks the LEF that ``make lef`` writes with Magic.

Floor plan
----------

The pixel, the load and the amplifier repeat at a column pitch of 20 um. Each keeps its shapes
at least 0.5 um inside the pitch and its nwells further in, so that sixteen copies can abut; the
width rows of the drawn configuration hold each block to 19 um. Inside kr_column they stack from
the bottom as amplifier, load and pixel, each 1.7 um above the top of the one below, so col and
fb run straight up the column. The places and the routing tracks between the blocks follow the
blocks' heights, so a block can grow without edits to kr_column. The bias, the ramp and the row
driver are blocks at the array's edge, to the right. In kr_column the row driver sits right of the
pixel, level with its sel pad, and the ramp right of the row driver.

.. list-table::
   :header-rows: 1

   * - block
     - size (um)
     - routing inside
   * - kr_pixel
     - 18.85 x 16.27
     - li, met1, met2
   * - kr_load
     - 18.85 x 6.95
     - li, met1, met2
   * - kr_colamp
     - 18.70 x 62.80
     - li, met1, met2; met3 for loopg and clampg and at the MIM, met4 for the MIM's tab
   * - kr_ramp
     - 24.85 x 33.53
     - li, met1, met2; met3 and met4 only at the MIM
   * - kr_bias
     - 43.67 x 73.54
     - li, met1, met2
   * - kr_rowdrv
     - 6.66 x 6.12
     - li, met1, met2
   * - kr_rowramp
     - as kr_ramp, with a 21.6 um MIM
     - li, met1, met2; met3 and met4 only at the MIM
   * - kr_column
     - 71.10 x 114.65
     - met3 and met4 between the blocks

Every port of a leaf block is a labelled met2 pad near its edge. kr_column drops via stacks on
the pads and routes between the blocks with vertical runs in met3 and horizontal runs in met4,
so any two nets can cross. The amplifier's controls (pre, loop, clamp, wake) leave at its bottom
edge, and pre, loop and clamp end as labelled met3 runs below the supply rails. The lines that stand for the
undrawn array (the 1 pF column line, the fb line and the rg row line) stay in the benches as
capacitors.

Matching
--------

- Input pair: two rows of eight fingers (W 5 um, L 0.4 um) in ABBA units, the second row the
  mirror image of the first, so both devices share one centroid. Each row ends in a dummy whose
  gate, drain and source are on tail. The pair sits in its own nwell, tied to tail.
- Mirror: four fingers (W 2.25 um, L 8 um) in two columns crossed A-B and B-A, each column capped
  by a dummy on vss. The dummies have their own diffusion, because the mirror's outer strips are
  drains, and they are 2 um long rather than 8 um to keep the amplifier under 60 um tall.
- Tail: the ten fingers (W 4 um, L 2 um) stack along the amplifier's right edge, next to the bias
  block, whose vbp units (XMpa, XMpb sharing a source, and XMpc) sit at its left edge.
- Bias core: XMn1 in the centre of a 3 x 3 array with the eight XMn2 around it, inside a ring of
  dummies on vss. XRs is two bodies of 37.6 um, W 0.69 um.
- Sink and vbn diode: XMsink is two fingers (W 2.5 um, L 2 um) on one diffusion, with col on the
  shared middle strip and both sources joined in met1 round the sink. XMnc in the bias is one
  finger of W 2 um, L 2 um, and the sink copies 2.5 of it. Both degenerations are built from one
  res_high_po unit (W 0.35 um, 9 um long), two bodies for the load's XRs and five for XRnc, so
  the heads keep the ratio as well. The extracted wiring from degen to vbn is 0.77 fF.
- Guard rings: a p-tap ring on vss around the amplifier, the bias, the pixel and the load, and an
  n-tap in every nwell. Every diffusion lies within 15 um of a tap of the other type.
- XRgain is ten res_high_po bodies of 11 um joined head to head, and Cbl a single 4 x 4 um MIM
  over it. The MIM's top plate reaches fb through a met4 tab, which runs from the fb line at the
  left edge over the plate to Mpre's drain.

With 11 um units the extracted readout bench found 3.52 uA in the sink at the bottom of the
swing at ss, -20 C, against the 3.5 uA lower limit of load_sink. The kit's model of the drawn
0.35 um bodies gives about 16 % more resistance than the generic res_high_po, and two fingers of
W 2.5 um about 4 % less current than one device of W 5 um. With 9 um units and nf=2 in the
schematic the sink keeps 3.59 uA there (run D).

When XRgain grew from 160 to 175 um, Magic's LU.3 failed in kr_colamp: XMqr's drain lay over
15 um from the tail's n-tap, which had moved up with the resistor. XMqr's well now has a tap of
its own just below the device.

Input select and replica follower
---------------------------------

The amplifier's output is fb itself. It runs up the left edge from the resistor's head through
the mirror to the pair's drain buses, and the upper bus carries it across to the port line at
x = 12.4 um. The 110 um of XRgain leave 6.5 um open over the resistor, under the mirror. The pair
can't come down into that gap, because the tail above its right end has to clear XMqr, so the
amplifier keeps its height of 62.80 um.

- XMsc and XMsr are one diffusion of two W 2 um gates just below the pair, with col, inp and rep
  on its strips. col drops straight from its port onto its strip, and inp climbs 8 um to the
  pair's B gates in met1 between the pair's tap and the fb line.
- loopg and clampg come up from the buffers in met3, at x = 10.87 um and 11.8 um, to the
  select's bottom and top gate bars.
- XMrep is two fingers of W 7 um on one diffusion under the select, with rep on the middle strip
  and vdd from the tail's tap. fb comes down from the port line to its gate bar. The schematic
  line carries nf=2, because the model bins differ: at tt with 0.6 V on the gate and 1 V on the
  drain, two fingers of W 7 um carry 54.1 uA against 54.7 uA for one of W 14 um, and four of
  W 3.5 um only 46.6 uA.
- XMrs and XMrd share a vss strip left of the starve pair, with both gates on the rbias bar.
  XMrp sits above them in a well joined to the tail's, and its gate bar takes vbp from XMqr's.
  rep runs in met2 from the select past XMrep down to XMrs.
- The clamp buffers are the loop row mirrored about its rail, so both rows share one well and
  tap. clamp enters at the bottom edge at x = 14.615 um, between the preb stage's gate and its
  output, and turns over the rail to the first stage.

The extracted wiring of the amplifier went from 164 to 188 fF. The new nets:

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - largest parts (fF)
   * - inp
     - 9.3
     - tail 4.3, fb 2.4
   * - rep
     - 6.6
     - vdd 2.1, vss 1.0
   * - rbias
     - 4.0
     - vss 2.9
   * - loopg
     - 7.2
     - clampg 2.4, vss 2.1
   * - clampg
     - 7.5
     - loopg 2.4, vss 1.6

Most of the 2.4 fF from inp to fb lies where inp and the fb line run 0.22 um apart beside the
pair's tap. During the reset, XMsc puts the 1 pF column line on inp.

Soft release of the precharge
-----------------------------

The four devices of the soft release fill the amplifier's right side between Mpre and the tail,
so the amplifier keeps its size. XCpg (W 5 um, L 5 um, with drain, source and body on vss) sits
level with Mpre, right of the fb rise, and its gate bar lies under the corner of the preg route,
so preg gains no wire. A met1 strap over the far end of its gate joins both strips to the ring.
Above it, XMqs and XMqd share one diffusion with the vss strip between them and both gates on one
qbias bar. XMqr runs beside them in line with the tail, and its well is widened to 0.84 um and
joins the tail's, whose tap ties it to vdd.

- vbp reaches XMqr's gate in met2 down the right edge, over the ring, from the foot of the tail's
  gate bar. The wake line and the power gate close every other way out of the tail.
- pregs leaves XMqs in met2 beside the vdd spine and meets XMqn's source in met1 below the
  buffers. XMqn's source no longer has its own tie to the ring.

The extracted wiring capacitance of the new nodes:

.. list-table::
   :header-rows: 1

   * - net
     - wiring (fF)
     - largest parts (fF)
   * - preg
     - 7.1
     - vss 3.1, vdd 2.2
   * - pregs
     - 4.5
     - vdd 2.4
   * - qbias
     - 4.2
     - vss 2.1, vbp 1.2

Before the soft release, preg had 3.8 fF of wiring. Most of the 3.4 fF added lies between XCpg's
own gate bar and vss, and it is under 2 % of the 0.2 pF of XCpg's gate. qbias sees vbp where its
gate bar runs beside XMqr's gate, and both are quiet bias nodes.

Neutralising capacitance
------------------------

The pixel draws Cn between fb and pd as met2 fingers in the gap between the follower's gate bar
and the reset device. The pd fingers leave the pd wire, the fb fingers a spine at the right, and
the outer fingers are fb. Every pd finger, and the pd wire and pad, lies over a met1 strip on
fb, so pd sees fb rather than the substrate. ``NEUTRALISING_LENGTH`` in ``layout/kr_pixel.py``
is the pd fingers' total length. The pd fingers share it equally, as few as fit, and once they
outgrow the gap everything above them rises, so the pixel only grows in height.

.. list-table::
   :header-rows: 1

   * - NEUTRALISING_LENGTH (um)
     - fb to pd (fF)
     - pd to other nets (fF)
     - pixel (um)
   * - 7.0
     - 3.07
     - 2.74
     - 18.85 x 15.15
   * - 14.3
     - 4.99
     - 2.77
     - 18.85 x 15.15
   * - 17.45 (drawn)
     - 6.00
     - 2.80
     - 18.85 x 16.27
   * - 24.0
     - 7.97
     - 2.84
     - 18.85 x 17.39

The values are the wiring capacitances of ``signoff extract``. Before Cn was drawn, pd had
3.06 fF of wiring to other nets, so the shield more than pays for its fingers.

The schematic cannot show Cn as a capacitor. ``signoff extract`` drops the ideal C and reports a
match, but the lvs check of ``signoff run`` fails the pixel with "the schematic holds ideal
elements, which can't be drawn: Cn". The extracted netlist carries the drawn value instead.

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

- Seen: the first neutralising capacitor put fb under the fingers as one met1 plate of 4.3 x
  3.3 um, and DRC failed on the wide-metal spacing rules (KLayout m1.3ab, Magic met1.3a and
  met1.3b) against the ring, the follower's gate bar and the reset device's source strip, all
  0.14 um away. Fix: one met1 strip under each pd finger, with a slot under each inner fb
  finger, so no met1 shape is wider than 3 um.
- Seen: fingers on both metals, with pd in met1 under fb in met2, added 0.5 fF from pd to vss
  and vdd. Fix: pd keeps to met2 and fb takes the met1 under it, which also shields the pd wire
  and pad.
- Seen: the column's LVS found vbp split between the amplifier and the bias once the amplifier
  grew 3 um for the longer XRgain. Cause: the met3 run at VBP_X started at the amplifier's vbp
  pad, which now lies above the bias's. Fix: the run reaches down to the bias's pad as well.
- Seen: a copy with ``tests/faults/sink_width_slip.patch`` applied failed LVS, with col shorted
  to degen, where only the load_sink row should catch the fault. Cause: the met2 bus that joined
  the sink's two sources crossed the drain strip at the height of col's via once the fingers were
  0.5 um wide. Fix: the sources join in met1 round the sink and between the two XRs bodies.

The planted layout fault, ``tests/faults/pair_order_slip.patch``, types one finger of the lower
pair row as A. The pair then has a col-gated finger on the mir drain, and LVS fails on kr_colamp.
