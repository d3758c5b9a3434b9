Reset noise in charge
=====================

The noise step brought the bench's figure from 45.7 to 29.8 e- rms at ss, 85 C. That figure
counted the voltage at pd while fb still held the level that the same row's reset had left.
Through the 6.2 fF from fb to pd, fb held part of the loop's correction, and in a column of
many rows every other row's reset moves fb. What the sensor reads is the charge that stays on
the photodiode, the noise of V(pd) - k V(fb) with k = C(fb,pd)/C(pd). Counted that way the
noise step's design gives 47.8 e- at ss, 85 C (170.8 uV). The charge also freezes on the ramp
well before g0/10, and counted where it freezes the column now gives 62.5 e- at 85 C. These
notes give where the charge freezes, its budget and three attempts to lower it, then the column
as it stands on a full-height fb line with fb clamped between resets, then the noise step that
led to it. Every figure is from the extracted blocks unless it says otherwise, and the figures of
the present design are those of run M (``signoff run signoff/kavel_reset.toml``).

Where the charge freezes
------------------------

The rows in electrons first counted the charge at g0/10, the locked row's bias point. The
charge does not follow the loop down to there. It follows g with the time constant
tau = Ctot (1 + k L)/(g (1 + L)), while the ramp takes g down by e every t_e, and it stops
following where tau reaches t_e. The noise bench now measures the slope of the column's own
ramp over its first 0.05 to 0.25 V, takes t_e from the sweep of g against rg, finds the g where
tau = t_e (g0 itself where the charge is already slower there), and runs the charge's .noise
there too. It prints ``tau_g0_ns``, ``te_g0_ns``, ``tau_bias_ns``, ``te_bias_ns``,
``g_freeze_over_g0``, ``vn_charge_freeze_uv`` and, from its script, ``vn_freeze_e`` and the
parts ``vf_<block>_uv``. The own rows noise_electrons and noise_electrons_tt count
``vn_freeze_e``. The variance held at that point is the .noise figure of the loop frozen there,
an estimate of the usual freeze-out kind.

.. list-table:: The freeze point, run of ``signoff sim signoff/kavel_reset.toml noise loop`` at
   the six points and at tt, 27 C on the extracted blocks (the design of the readout issue)
   :header-rows: 1

   * - point
     - ramp start (V/us)
     - tau at g0 (ns)
     - t_e at g0 (ns)
     - tau at g0/10 (ns)
     - g at the freeze over g0
     - charge at g0/10 (e-)
     - charge where it freezes (e-)
   * - ss 85 C
     - 0.337
     - 59
     - 261
     - 587
     - 0.27
     - 51.9
     - 58.6
   * - tt 85 C
     - 0.464
     - 79
     - 174
     - 790
     - 0.50
     - 50.0
     - 60.3
   * - ff 85 C
     - 0.641
     - 105
     - 118
     - 1053
     - 0.91
     - 48.5
     - 62.1
   * - tt 27 C
     - 0.474
     - 164
     - 137
     - 1641
     - 1
     - 43.1
     - 54.1
   * - ss -20 C
     - 0.387
     - 241
     - 144
     - 2406
     - 1
     - 38.8
     - 47.4
   * - tt -20 C
     - 0.491
     - 374
     - 111
     - 3735
     - 1
     - 37.7
     - 43.8
   * - ff -20 C
     - 0.636
     - 563
     - 85
     - 5626
     - 1
     - 36.9
     - 41.3

At g0/10 tau is 3 to 48 times t_e at every point, so the charge froze long before; at 85 C it
freezes between 0.27 g0 and 0.91 g0, and at 27 C and below at g0 itself, where the settle runs.
The charge there is 4 to 14 e- above the g0/10 figure, because the loop at the freeze point
runs at about 1/t_e, where the amplifier's pole on the 4.9 pF line takes part of its gain and
its margin (47.4 degrees at g0 at ss, 85 C). The worst own-row figure is 62.1 e- at ff, 85 C
and 54.1 e- at tt, 27 C. These figures, the budget and the attempts below are those of the
readout issue's design. The column now has half the vbn decoupling (Clamp at the wake, below),
which adds about 0.5 e-: run M gives 59.1, 60.8 and 62.5 e- where the charge freezes at ss, tt
and ff, 85 C, and 54.6 e- at tt, 27 C (52.3, 50.3, 48.9 and 43.4 e- at g0/10; V(pd) 138.1 uV at
worst). At the crossings (note on the crossings) the worst is 62.9 e- at ff with a 1.7 V
supply, 85 C.

The charge budget
~~~~~~~~~~~~~~~~~

The budget of the plan is q^2 = kT (Ctot + L Cn)/(1 + L) + the in-loop sources, with
Cn = k Ctot. It assumes a loop gain that is flat over the charge's band. With the amplifier's
pole p2 in the loop, the reset device's part becomes

    q^2 = kT (Ctot + L Cn)/(1 + L) (1 + (1 + L) x)/(1 + x),  x = g/(Ctot p2)

which is the variance of a node with conductance g in a loop of gain L whose amplifier rolls
off at p2 (the loop bench's ``f_p2`` at g0/10). ``tools/charge_budget.py`` prints both forms
against the reset device's own line of the two charge runs; ``make charge-budget`` runs both
benches at the six points and then the tool. The figures below are from the tool on the runs of
the table above (the readout issue's design). The reset device's part does not depend on the
bias's decoupling, so run M of the present column prints the same lines at 85 C.

.. list-table:: Reset device's part at pd, budget against .noise (uV rms)
   :header-rows: 1

   * - point
     - flat budget
     - .noise at g0/10
     - with p2 at the freeze
     - .noise at the freeze
   * - ss 85 C
     - 167.6
     - 172.7 (+3.0 %)
     - 184.3
     - 196.1 (+6.4 %)
   * - tt 85 C
     - 166.0
     - 165.5 (-0.3 %)
     - 184.9
     - 201.2 (+8.8 %)
   * - ff 85 C
     - 164.6
     - 159.9 (-2.8 %)
     - 186.0
     - 206.3 (+10.9 %)
   * - ss -20 C
     - 141.1
     - 127.4 (-9.7 %)
     - 151.3
     - 155.7 (+2.9 %)
   * - tt -20 C
     - 139.3
     - 123.4 (-11.4 %)
     - 145.2
     - 142.9 (-1.5 %)
   * - ff -20 C
     - 138.0
     - 120.6 (-12.7 %)
     - 141.5
     - 134.0 (-5.3 %)

At 85 C the flat budget holds within 3 % at g0/10, and with p2 within 11 % at the freeze
point (ff, 85 C is the one beyond 10 %). At -20 C the flat budget is 10 to 13 % high at g0/10,
where the reset device runs deep in subthreshold. The flat budget alone misses the freeze point
by up to 25 %. The in-loop sources have no separate prediction here: their parts are the noise
bench's own, per block, and the budget takes them as they are.

.. list-table:: Charge parts at ss, 85 C (uV rms at pd), the noise step counted as charge
   against the design of the readout issue
   :header-rows: 1

   * - part
     - noise step, g0/10 (its review)
     - readout issue, g0/10
     - readout issue, where it freezes
   * - reset device
     - 152.6
     - 172.7
     - 196.1
   * - follower and select
     - 51.6
     - 42.7
     - 45.5
   * - bias
     - 37.7
     - 42.2
     - 44.8
   * - colamp
     - 31.3
     - 20.9
     - 27.5
   * - sink
     - 28.1
     - 23.0
     - 24.8
   * - total
     - 170.8
     - 185.4
     - 209.5
   * - electrons
     - 47.8
     - 51.9
     - 58.6

The reset device's and the readout's lines come from the per-device lines of the two charge
runs (the readout is the pixel's part less the reset device's); the other parts are the
script's ``vq_*`` and ``vf_*``.

Three attempts at less charge noise
-----------------------------------

Each attempt is a probe on the extracted netlists of the design above, with the change made in
a copy of the extracted blocks (a capacitance, a device's size, added fingers), run by hand
with the project's loop and noise decks at ss, tt and ff, 85 C and at tt, 27 C. The figures are
the charge where it freezes (e-) and the margin at g0 (degrees, at least 45). The design of the
readout issue gives 58.6, 54.1 and 62.1 e- at ss 85, tt 27 and ff 85 C, and 47.4 degrees.

1. **Less Cn.** The budget's floor is kT Cn, and the fb line carries Cn in series with every
   photodiode. At 4.5 fF: 56.3 and 59.9 e- at ss and ff, 85 C, margin 43.4 degrees at ss, 85 C.
   At 3 fF: 53.8, 51.3 and 57.6 e-, margin 38.5 degrees. The lighter line (4.3 and 3.7 pF) does
   not make up for the lost neutralisation, so the margin at g0 falls under its 45 degrees
   before the charge falls by 5 e-. Not taken.
2. **The amplifier's pole on the full line, within the current row.** Three more tail fingers
   (26 uA; from the tail alone the active current would go from 32.8 to about 39 uA of the 40,
   which was not simulated). With the gain resistor unchanged L0 rises to
   7.7: 56.7, 53.7 and 60.3 e-, margin 42.3 degrees. With the resistor cut to 85 um so that L0
   stays at 6.3, the pole moves up instead: 57.6, 53.9 and 61.0 e-, margin 47.1 degrees, and
   with Cn at 4.5 fF on top, 55.0, 52.1 and 58.4 e- at 42.5 degrees. One electron for 6 uA and
   no room on the margin. Not taken.
3. **The reset device's length** (W 0.42 um, the narrowest). L 3 um raises g0 and lowers the
   channel's share: 58.0, 54.9 and 61.4 e-, margin 47.8 degrees. L 6 um lowers g0: 61.0, 53.0
   and 61.4 e-, 46.8 degrees. The freeze point moves with g0, so the charge stays where it was.
   Not taken.

The rows noise_electrons and noise_electrons_tt stay in signoff/pending with run M's figures
for the column as it now stands, 62.5 e- at 85 C and 54.6 e- at tt, 27 C (62.1 and 54.1 e-
before the vbn decoupling was halved).

What the three attempts show. At the freeze point the loop's crossover sits near 1/t_e, set
by the ramp (0.5 V/us within 35 %) and the reset device's subthreshold slope, not by g0. The
suppression there needs the amplifier's pole well above 1/t_e with L well above 6, and the
channel's share needs Cn near 6 fF for the margin at g0, which puts kT Cn L/(1 + L) near 32 e-
at 85 C on its own. With the specification's pfet_01v8 reset device and 40 uA, the two bind
together.

Probes outside the specification's pixel, for the record only (the specification names a
pfet_01v8 reset device, so none of these can be taken). Same probe, W 0.42 um:

- pfet_01v8_hvt, L 1 um, Cn 2 fF: 50.2, 45.1 and 53.9 e-, margin 40.7 degrees. L 1.5 um,
  Cn 3 fF: 52.8, 42.8 and 56.2 e-, margin 45.2 degrees.
- pfet_g5v0d10v5 (thick oxide), L 4 um, no Cn: 44.2, 32.0 and 40.0 e-, margin 57.6 degrees,
  fb line 2.3 pF, since its channel's share is about 0.7 fF against 2.4 fF. At -20 C its g0
  falls to about 1 nS (35 times under 85 C, against 12 times for pfet_01v8 L 4 um), so the
  settle no longer finishes: lag 12.6 to 21.8 mV and reset level 28.9 to 38.6 mV from 0.45 V.

Charge on a full-height column
------------------------------

- **fb line.** The column serves 500 rows. Every bench that closes the loop loads fb with
  ``benches/fb_line.inc``: 0.5 pF of wire and drains, and one extracted pixel with its reset
  device off, sel low and its photodiode floating, whose current is drawn 499 times from fb.
  The loop bench prints 8.8 fF a pixel and 4.9 pF in all. The pixel's own fb wiring is part of
  the 8.8 fF, beside Cn in series with the photodiode.
- **Clamp.** From 1 us before the end of the ramp until the next precharge, and from the wake
  on, the amplifier takes its input from a replica follower (XMrep, W 14 um LVT at 0.5 uA)
  instead of the column line, and so holds fb where the replica's source sits on vref. The
  replica runs at a sixth of the pixel follower's density, so the clamp level sits about 60 mV
  under the settle level, near the level at which the ramp leaves fb. The sequencer's new
  ``clamp`` output drives it, and the old output switch is gone. Every sample now sees the same
  fb, so it carries only its own row's charge.
- **Gain.** On the full line the margin at g0 fell from 47.0 to 40.5 degrees at ss, 85 C
  (probe of the noise step's design). The gain resistor is now 110 um (L0 5.9 to 6.4) and the
  mirror W 4.5 um, so the margin at g0 is 47.4 degrees at worst (run M) and the reset error
  stays centred over temperature (function 1.2 mV at tt, 12.5 mV at worst).
- **Settle.** The settle is 150 cycles, so the row is 31.7 us (see Lag after an overexposed
  frame, below).

The clamp level against the fb level at the loop's opening is printed by the sigma bench as
clamp_step_mv. At pd it is k times that, a fixed offset of the reset level that every row
shares.

.. list-table:: Noise at g0/10, run M of the readout issue, with 800 um^2 on vbn (noise bench
   with its post script)
   :header-rows: 1

   * - part (uV rms at pd)
     - V(pd), ss 85 C
     - charge, ss 85 C
     - charge, tt 27 C
   * - pixel (reset device, follower, select)
     - 123.8
     - 177.9
     - 146.6
   * - bias
     - 46.2
     - 42.2
     - 36.4
   * - sink
     - 22.3
     - 23.0
     - 19.8
   * - colamp
     - 25.4
     - 20.9
     - 15.3
   * - other rows' pixels on the line
     - 0.8
     - 0.7
     - 0.1
   * - total
     - 136.5
     - 185.4
     - 153.2
   * - in electrons on the node with sel high
     - 38.2
     - 51.9
     - 43.1
   * - over the node's kT/C
     - 0.41
     - 0.56
     - 0.51

k is 0.136 to 0.138 and the node 44.8 to 45.4 fF. The locked noise row (V(pd), 250 uV) holds
with 136.5 uV at worst, and so does its stretch. Counted at g0/10, as the rows in charge first
were, the charge is 48.5 to 51.9 e- at 85 C and 43.1 e- at tt, 27 C; the rows now count it where
it freezes (above). Against the noise step counted as charge (47.8 and 41.2 e-)
the lower gain costs 4 and 2 e-. The clamp adds 17.9 to 20.7 uV at pd at each sample (k times
the noise of the clamped fb, vn_clamp_pd_uv), which the table does not hold. The line's part
is the 499 pixels' own noise through one pixel, scaled as one device 499 times, which is
pessimistic and still under 1 uV at 85 C, bar 2.3 uV at ff.

The reference (Low Noise Readout using Active Reset for CMOS APS, Measured Results) measured
15 e- rms on a 25.3 fF photodiode. The remaining levers are in the plan's next step: Cn no
larger than the channel's share (Cn sets a floor of kT Cn at any gain), a smaller node at
constant follower VGS, and quieter in-loop sources before the gain is raised.

Lag after an overexposed frame
------------------------------

- Seen: with the clamp and the full fb line, a frame at twenty times full scale left 6.3 mV of
  lag at ff, -20 C on the 90-cycle settle (a one-cycle probe deck with the colamp's schematic,
  the other blocks extracted, run by hand). The photodiode overshot to 1.18 V.
- Cause: below about 0.5 V the follower is off and the loop cannot see pd, so fb runs to the
  top of its swing, col + VSG of the input device, and the reset device charges pd past its
  level before the amplifier turns. The loop then holds pd through Cn with fb far below it,
  and the excess drains only through the subthreshold reset device, about a nanoampere.
- Attempts, each in the same probe at ff and ss, -20 C:

  - no precharge (fb held at the clamp level into the settle): 0.015 mV, but only because the
    loop then runs 1.5 us longer, and the overshoot is the same;
  - the clamp through the precharge's release, loop closed 3 us into the settle: 15.6 mV, as
    the settle left for the loop was shorter;
  - settle of 150 cycles: 0.00006 mV at ff, -20 C.

- Fix: the settle is 150 cycles (SETTLE_CYCLES in rtl/kr_seq.sv). Run M's lag bench gives
  lag_overexposed at most 0.0002 mV at every point. The overshoot itself stays, 167 to 268 mV,
  so this fix waits it out and does not stop it. A limit on fb's top during the settle that
  tracks the reset level is the design change that would stop it, and it was not built.

Clamp at the wake
-----------------

- Seen: the row read after a sleep differed from the same light read awake by 0.58 mV at
  ss, 85 C, with fb 5.6 mV short of the clamp level at the first sample (sleep bench, six
  points on the extraction).
- Cause: the precharge held fb at 0 V asleep. At the wake its gate falls at the starved slope
  of the soft release, whose current comes from vbp, so fb only left 0 V about 2 us after en.
- Fix: pre is low asleep and fb floats, so the clamp only has to correct its droop. fb is then
  within 0.004 mV at the first sample, and the row after sleep read 0.065 to 0.211 mV off, over
  the 0.2 mV of sleep_row at tt and ss, -20 C. The rest was the sink's bias still settling
  after ready: the follower's source moves with the sink current and takes pd with it through
  the follower's gate.
- Third attempt (step on reset noise in charge): half the vbn decoupling. Four of the eight
  W 10 um, L 10 um gates in kr_bias are now spares with their gate at vss (the layout ties
  their shared bar to its own strips), so vbn settles twice as fast after the wake. Run M:
  sleep_row 0.085 to 0.138 mV (ss, 85 C worst), wake bias error 1.86 to 2.44 %. The price is
  the bias's part of the charge noise where it freezes, 44.8 to 52.8 uV at ss, 85 C, which
  adds 0.5 e- to each row in electrons (59.1 against 58.6 e- at ss, 85 C, 54.6 against 54.1 e-
  at tt, 27 C). The rows in electrons are missed by about 30 e- either way, and sleep_row
  leaves signoff/pending.

Freeze search in the noise bench
--------------------------------

- Seen: the first version of the freeze search stopped with "argument out of range for
  divide" and printed no t_e.
- Cause: the sweep of g against rg reaches flat or zero sections at its far end, where
  d ln g/d rg is 0 and the log of g is undefined.
- Fix: the bench takes the log of |g| + 1e-18 and floors d ln g/d rg at 1e-6 per volt, far
  under the 11 to 19 per volt that the bench finds at g0 at the six points. If the search still fails, the bench
  prints no freeze figure, and the rows in electrons fail.

Spare decoupling gates in kr_bias
---------------------------------

- Seen: the first drawing of the spare gates failed ``signoff extract`` on kr_bias, with one
  floating gate net in the layout.
- Cause: the met1 tie ran up from the lower row's first strip, but the gate bar's met1 covers
  only the span of its contacts, in the middle of the bar, so the two never met.
- Fix: a met1 run along the bar joins the tie to the bar's metal. kr_bias is then clean in DRC
  and LVS (run D).

Whole column's frame on the lumped line
---------------------------------------

- Seen: the frame of run C stopped with "unknown subckt" for the line's pixel.
- Cause: run C simulates the flat extraction of kr_column, which holds no kr_pixel to copy.
- Fix: the column configuration includes benches/fb_line_lumped.inc ahead of the deck, whose
  kr_fb_line is the 0.5 pF wire and 499 times the 8.79 fF that run M's loop bench measures. ngspice
  keeps that first definition and ignores the deck's own.

Gain on the full line
---------------------

Probe runs of the loop bench on the noise step's design with the full fb line at ss, 85 C (an
ideal element added in the deck, run by hand, not the project's figures):

- a resistor across the gain resistor, L0 from 9.2 to 7.8, 6.9 and 5.9: margin at g0 40.5,
  43.3, 46.1 and 49.8 degrees;
- 1, 2 and 4 pF more on fb: 41.8, 43.2 and 45.8 degrees;
- a capacitor across the gain resistor (0.2 to 1 pF): 39.0 down to 35.8 degrees.

The gain went down, with the mirror narrowed from W 5.5 to 4.5 um so that the reset error
at ss, -20 C (-17.9 mV with the old mirror at the lower gain, schematic probe) and at ff, 85 C
stay balanced.

The noise step
--------------

The release left 45.7 e- rms at ss, 85 C on a 39 fF node, 0.53 of the node's kT/C. The
sections below give the changes that brought the bench's figure, then the voltage at pd, to
29.8 e- rms, the noise budget before and after, the trade between loop gain and the margin
where the settle runs, and the failures met on the way. Their run M is that of the noise step.

The noise step's design
~~~~~~~~~~~~~~~~~~~~~~~

The loop gain was held near 7 by the right-half-plane zero of the reset device's channel
charge. That charge splits between pd and fb, so pd falls as fb rises, and the zero sits near
twenty times the photodiode pole at any g. Raising the gain made the loop at g0 unstable.

- **Neutralising capacitance.** The pixel draws 6.0 fF from fb to pd as met1 and met2 fingers
  (``NEUTRALISING_LENGTH`` in ``layout/kr_pixel.py``, extracted value in the column 6.0 fF).
  It cancels the zero, and beyond that it lets fb steer pd capacitively while the ramp turns
  the reset device off. The capacitor has no device line in ``cells/kr_pixel.spice``, because
  LVS refuses an ideal capacitor, so every bench runs on the extraction, which carries it.
- **Output switch.** The capacitance couples every move of fb into pd. The amplifier now drives
  fb through an LVT transmission gate that the sequencer's new ``loop`` output closes from the
  start of the precharge to the end of the ramp. Through the samples and the integration fb
  floats on the line and holds its reset level.
- **Soft release of the precharge.** The precharge gate falls at a current-starved slope, so
  Mpre lets go of fb over about a microsecond, and the settle phase is 90 cycles (9 us) in place
  of 60 (see Lag after a bright frame, below).
- **Gain.** The gain resistor is 175 um (about 165 kohm), which sets L0 at 9.2 to 10.0.
- **Sink and vbn.** The sink has 18 um of res_high_po (about 21 kohm) in its source and is
  W 5 um, L 2 um. The vbn diode is W 2 um, L 2 um with 45 um in its source, so the sink still
  copies 2.5 units. The degeneration halves the sink's gm for its current, which cuts both its
  own noise and the noise of vbn at the photodiode.

The follower is unchanged, so the reset level and g0 (19 to 186 nS) are the release's. The
node with sel high is 45.1 fF, the release's 39 fF with the neutralising capacitance on top.

Noise budget
~~~~~~~~~~~~

Each part is the root sum of squares of the devices in that block, from the noise bench's post
script. The release's figures are those of its review, the final ones are from run M.

.. list-table::
   :header-rows: 1

   * - part (uV rms at pd)
     - release, ss 85 C
     - final, ss 85 C
     - final, tt 27 C
   * - reset device
     - 142
     - 74.1
     - 59.0
   * - follower
     - 58
     - 40.0
     - 34.3
   * - row select
     - 22, the rest of the pixel's 155
     - 13.9
     - 10.2
   * - bias
     - 74
     - 42.0
     - 35.7
   * - sink
     - 63
     - 22.6
     - 19.3
   * - colamp
     - 41
     - 41.3
     - 37.3
   * - total
     - 187
     - 106.4
     - 88.6
   * - node with sel high (fF)
     - 39.1
     - 44.8
     - 45.1
   * - V(pd) in electrons (e- rms)
     - 45.7
     - 29.8
     - 25.0

The reset device's share fell most, because the capacitive path corrects pd over the
amplifier's bandwidth and not only over the photodiode pole's. The colamp's share did not fall,
because its output noise now reaches pd through the neutralising capacitance too. The bias part
is mostly flicker of the core that reaches the amplifier's tail on vbp, which no filter that
fits the wake-up can remove (see Bias filters, below).

Loop gain against the margin at g0
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The margin at g0, where the settle runs, binds the loop gain. The locked margin at g0/10 is
above 120 degrees once the zero is neutralised. The release step is the column's move from the
end of the settle to the reset sample, the mean over the sigma bench's 20 seeds.

.. list-table::
   :header-rows: 1

   * - design
     - L0
     - margin at g0, ss 85 C (deg)
     - margin at g0/10, worst (deg)
     - noise, ss 85 C
     - release step (mV)
   * - release
     - 7.2 to 7.6
     - 15.6
     - 66.3
     - 187 uV, 45.7 e-
     - 9.7 at tt 27 C
   * - 6 fF, gain resistor 160 um
     - 8.6 to 9.3
     - 49.9
     - 123.9
     - 107.6 uV, 30.1 e-
     - 4.6 to 6.7
   * - 6 fF, gain resistor 175 um (final)
     - 9.2 to 10.0
     - 47.0
     - 123.2
     - 106.4 uV, 29.8 e-
     - 4.5 to 6.5

The release's step is from the Column loop note, the others from the sigma bench
(``signoff sim signoff/kavel_reset.toml sigma``, run by hand for the 160 um design and in run M
for the final one). The capacitance also halves the step, because it keeps control of pd after
the reset device's channel has gone.

Probe runs on a scratch copy of the schematic, with an ideal capacitor, show where the trade
goes at ss, 85 C. These are not the project's figures.

- Gain resistor 190 um with 6 fF: margin at g0 47 degrees on the schematic, which reads about
  3 degrees above the extraction, so near 44 degrees there. The noise fell by 1.4 %.
- 7 fF with a gain resistor of 190 um: margin 52 degrees, but the larger node takes back what the
  lower voltage noise gives, 31.9 against 31.7 e- for 6 fF at 160 um.
- A larger Cbl (up to 0.58 pF) lowers the colamp's share but raises the reset device's, and the
  total rose from 108.6 to 110.4 uV.

Margin over the taper
~~~~~~~~~~~~~~~~~~~~~

The ramp takes g from g0 down through g0/10 and on. A copy of the loop deck with its bias point
at g0/3 and at g0/30, run by hand on the extracted blocks at 85 C
(``signoff sim`` of build/work/taper/t.toml, not in CI), gives these margins in degrees:

.. list-table::
   :header-rows: 1

   * - corner, 85 C
     - g0 (run M)
     - g0/3
     - g0/10 (run M)
     - g0/30
   * - ss
     - 47.0
     - 85.7
     - 123.2
     - 146.5
   * - tt
     - 62.0
     - 100.7
     - 134.0
     - 154.7
   * - ff
     - 78.4
     - 115.0
     - 143.4
     - 163.1

The margin rises steadily as g falls, so the settle at g0 is the worst case of the whole taper.
The -20 C points, where g0 is three to nine times lower, were not run at g0/3 and g0/30.

Rows missed on the way
~~~~~~~~~~~~~~~~~~~~~~

The rows in electrons then counted V(pd), so these attempts met them on that figure only.


- Attempt 1, gain resistor 160 um (``signoff sim signoff/kavel_reset.toml loop noise``, all
  points, run by hand): noise_electrons 30.11 e- at ss, 85 C and noise_electrons_tt 25.33 e-,
  both missed. Margin at g0 49.9 degrees.
- Attempt 2, gain resistor 175 um: 29.75 and 24.96 e-, both met, margin at g0 47.0 degrees
  (run M). The margins to the limits are 0.8 % and 0.2 %.

Failures met
~~~~~~~~~~~~

Lag after a bright frame
^^^^^^^^^^^^^^^^^^^^^^^^

- Seen: with the neutralising capacitance, lag at ff, -20 C was 7.0 mV on the schematic (lag
  bench), with an overshoot of 149 mV after the bright frame. Without the capacitance the
  overshoot was 209 mV and the lag 0.
- Cause: at the end of the precharge fb snaps from 0 V to the top of its swing, which kicks pd
  up through the capacitance while the reset device charges it hard, so a bright pixel
  overshoots. The loop then holds pd at its level through the capacitance with fb far below
  pd, and the excess charge drains only through the subthreshold reset device at its level,
  about 0.6 nA at ff, -20 C. That takes longer than the 6 us settle.
- Fix: the precharge gate falls at a current-starved slope (XMqr, XMqd, XMqs and a 25 um^2 gate
  on preg in kr_colamp). With a 1 us RC on preg in a probe the lag was 0.005 mV. With XMqr at
  L 8 um and the 60-cycle settle, the lag was 0.018 mV at ff, -20 C and under 0.001 mV at the
  other locked points (run M of the 60-cycle design). A gate of W 4 um left 0.08 mV and W 6 um
  0.17 mV at ff, -20 C on the schematic.
- Seen next, at the crossings: 5.96 mV at ff with res and cap high, -20 C, where g0 is 14.9 nS
  and the bias current is low (crossings run on the extraction). On the schematic no gate fitted
  the 60-cycle settle there: W 4 um left 6.8 mV of overshoot still draining, W 5 um 6.0 mV of a
  release too slow.
- Fix: the settle phase is 90 cycles (SETTLE_CYCLES in rtl/kr_seq.sv), and XMqr is L 11.5 um,
  which slows the release by the ratio that a 36 um^2 gate would have given. On the schematic
  this left 0.01 mV at that crossing and 0 at tt, ss and ff, -20 C. On the extraction the
  crossing gives 0.006 mV (Crossings). The row cycle grows from
  22.7 to 25.7 us, and the benches' light and windows moved with it. Run M gives 0 lag at every
  locked point.

Full-scale swing
^^^^^^^^^^^^^^^^

- Seen: signal_pd_swing fell to 204.5 to 207.7 mV, under its 225 mV.
- Cause: the frame bench's light took 9.36 fC off the photodiode, which was 0.25 V on the
  release's node but 0.21 V on the 45 fF node.
- Fix: the light in the frame, lag and supply benches is 1.26 nA for 9 us (11.3 fC), so the
  full-scale frame is 0.25 V again. This makes the lag bench's bright frame harder.

Bias kicked through the sink's source
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

- Seen: wake_bias 5.56 % at tt, -20 C with the degenerated sink at W 10 um, L 4 um, all of it on
  vbn (wake bench).
- Cause: while no row is selected col sits at 0 V and the sink carries nothing. When sel first
  rises, degen steps up by 0.1 V and couples into vbn through the sink's 230 fF of gate to
  source. The degenerated diode also holds vbn with about four times its former impedance.
- Fix: the sink and the vbn diode are L 2 um at the same W/L, which cuts the gate four times.
  wake_bias is now 2.2 % at worst (run M). A vbn branch at twice the current only brought it to 3.7 to
  4.5 % (schematic, run by hand).
- The wake bench's vbn replica now carries the same degeneration as the unit, as it reads the
  bias that the sink sees. Without it the schematic read 8.1 %.

Sink headroom
^^^^^^^^^^^^^

- Seen: load_sink 3.516 uA at ss, -20 C against its 3.5 uA (run D's readout bench) with 22 um of
  degeneration drawn. The kit's model of the drawn 0.35 um bodies gives 16 % more resistance
  than the generic res_high_po, and two W 2.5 um fingers 4 % less current than one W 5 um
  device.
- Fix: 18 um of degeneration, and the sink's netlist has nf=2 as drawn.

Not adopted
~~~~~~~~~~~

Bias filters
^^^^^^^^^^^^

A probe on the schematic at tt, 27 C put an ideal 1 Mohm on vbn and an ideal 10 Mohm with 10 pF
on the amplifier's vbp. Together they lowered the noise from 90.9 to 88.3 uV, 3 %, because the
bias part is mostly flicker below any corner that the wake-up allows. No filter was drawn, so
the wake bench needs no bypass.

A gain switched between the settle and the taper
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The margin at g0/10 is over 120 degrees, so the taper could carry a higher gain than the
settle. The ramp starts at rg = 0 V, where g is still g0, so a gain switched at the end of the
settle would run the loop at g0 with the higher gain for the first 0.3 us of the ramp. It was
not built.
