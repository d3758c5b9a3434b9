Column model
============

The column has a continuous-time Verilog-A model, ``models/kr_column.va``, which OpenVAF compiles
into ``build/model/kr_column.osdi`` (``make model``). It takes rg, wake, sel, pre and loop as
control voltages, and the bench attaches the photodiode, the column line and the fb line as it
does to the transistors. These notes give the model, how its parameters are taken, the long
records that run on it, and the failures met while it was built. Each figure names its command.

The model
---------

- Reset device. An EKV pfet with its bulk at vdd (``ispec``, ``vto``, ``nslope``) carries the
  current from fb to pd and thermal noise of ``gnoise`` times 4kTg.
- Gate charge. Each of pd and fb holds a charge against rg in the EKV form, with its own
  threshold and slope (``qspec``, ``vtoc``, ``nslopec``), plus the overlap ``cov``. The ramp
  releases this charge. It moves with the sides' levels by ``mside``, and the share ``qpart``
  follows the other side's level, so pd falls as fb rises. That share is the right-half-plane
  zero that the kit's charge model puts in the loop.
- Neutralising capacitance. ``cn`` is a fixed capacitance from fb to pd. It cancels the zero of
  the channel's share and couples fb into pd while fb floats.
- Pixel. ``cpix`` is the pixel's own capacitance at pd with the reset device off, and the
  follower is a gain ``asf`` about the reset level ``vpd0``, ``vcol0``, with output conductance
  ``gsf``. With sel low the column sinks ``isink``.
- Amplifier. A transconductance ``gma`` with an input offset ``vos`` at fb = ``vpd0``, limited
  to ``itail``, drives its output resistance ``roa`` and its own capacitance ``cbl``. An inner
  pole ``finner`` sits ahead of it. The current and ``roa`` reach fb only while loop is high,
  which stands for the output switch. ``cbl`` stays on fb, where the cell's capacitor is, and
  fb holds its level on it while loop is low. The precharge switch is a conductance ``gpre``,
  which acts on fb whatever loop is. The amplifier's input noise is white, flicker and a
  low-pass part (``enoise``, ``eflicker``, ``eslow``, ``ecorner``). It is referred to the
  amplifier's input with the follower, the sink and both bias lines in the same run, so their
  correlation through the bias is kept.

The model holds no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them
wrongly.

The model bench
---------------

The bench ``model`` is a command bench, ``tools/model_bench.py``. At the corner it is run at,
it simulates the five blocks through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so in
``signoff/kavel_reset.toml`` they are the extracted blocks. The block runs are these:

- The closed loop at g0/10, broken at the amplifier's input as in the loop bench. It gives the
  reset level ``vpd0``, the bias point, and the transistors' loop gain. A pixel beside it, driven
  at its drain at the same bias point, gives the photodiode pole and the zero.
- The follower and sink, swept at pd. This gives ``vcol0``, ``asf`` and ``isink``.
- The pixel at ``vpd0``, which gives ``cpix``, ``gsf``, the channel noise, and the conductance
  against rg. The conductance comes from two probes 1 mV below and above the drain, and the
  fit runs from g0 down to g0/1000. The gate charge comes from the current into held ends while
  rg ramps to vdd. ``cn`` is the AC current into a held pd for a drive on fb, with rg at vdd so
  the device is off. It is taken off ``cpix`` and off the pixel path's pole and zero, so
  ``qpart`` and ``mside`` keep the channel's share alone. The schematic draws no neutralising
  capacitance, so there ``cn`` comes out as none.
- The amplifier with fb held at ``vpd0``. Its offset is where the output current is zero, and
  this run also gives ``gma``, ``roa``, ``cbl``, ``itail`` and ``gpre``. The open loop gives
  the input noise and the inner pole.
- The ramp into a pixel's gate and the row line. Its rg waveform drives the model.

It then runs the transistor column and the model through the same reset, with the phase times
of the sigma bench, and prints ``reset_err_mv``. As in the sequencer, loop is high from the
start of the precharge to the end of the ramp. The bench also prints the model's own loop,
through an AC run of the model's pixel path, next to the transistors' loop. It does so at g0/10
(``pm_deg``, ``pm_tr_deg``) and at g0 with rg at 0 V, where the settle runs (``pm_g0_deg``,
``pm_g0_tr_deg``). Its Python has tests in ``tests/test_model_bench.py``.

At g0 the model's margin reads 4 to 8 degrees below the transistors' on the extracted blocks,
for example 45.3 against 49.6 degrees at ss, 85 C. The channel's share to fb is fitted at g0/10,
and towards g0 it grows with the slope of the gate charge. On the schematic at tt, 27 C it grows
2.7 times in the model and 1.7 times in the kit. The model's g0 also comes out 7 to 12 % low,
because the conductance fit is weighted evenly over three decades. Both leave the model's pixel
path with less of the lead that ``cn`` gives.

The model leaves out the charge that the output switch puts on fb as it opens, and that is now
most of its reset error. At tt, 27 C on the extracted blocks, fb steps up 4.7 mV when loop
falls in the transistors, and col follows by 0.54 mV through ``cn``, out of an error of
0.59 mV. Just before the switch opens, model and transistors agree within 0.05 mV.

The figures below are from run M (``signoff run signoff/kavel_reset.toml``) on the extracted
blocks.

.. list-table::
   :header-rows: 1

   * - figure
     - tt -20 C
     - tt 85 C
     - ss -20 C
     - ss 85 C
     - ff -20 C
     - ff 85 C
   * - g0 (nS)
     - 31.4
     - 133
     - 50.7
     - 185
     - 20.1
     - 96.6
   * - offset at the reset level (mV)
     - -12.8
     - -3.7
     - -15.4
     - -6.4
     - -10.2
     - -0.6
   * - amplifier gain, bandwidth (MHz)
     - 11.2, 3.33
     - 10.9, 3.30
     - 10.8, 2.91
     - 10.7, 2.89
     - 11.5, 3.91
     - 11.1, 3.84
   * - charge released (fC), cn (fF)
     - 0.33, 6.00
     - 0.64, 6.00
     - 0.41, 6.00
     - 0.75, 6.00
     - 0.26, 6.00
     - 0.55, 6.00
   * - phase margin at g0/10, model and transistors (deg)
     - 155.4, 154.0
     - 133.5, 134.0
     - 151.4, 151.7
     - 122.5, 123.2
     - 145.4, 144.4
     - 143.0, 143.4
   * - phase margin at g0, model and transistors (deg)
     - 105.9, 112.2
     - 55.8, 62.0
     - 85.3, 93.3
     - 42.4, 47.0
     - 124.0, 128.6
     - 71.2, 78.4
   * - step at release, model and transistors (mV)
     - 4.2, 4.7
     - 5.5, 6.2
     - 4.7, 4.9
     - 5.0, 5.7
     - 3.8, 4.5
     - 5.7, 6.5
   * - reset level, model less transistors (mV)
     - 0.51
     - 0.77
     - 0.26
     - 0.71
     - 0.66
     - 0.80

The model's release step is 0.3 to 0.8 mV short of the transistors' at every point, and that is
most of its error, the switch's charge included.

Lag over 1000 frames
--------------------

``make model-lag`` runs the model bench at tt, 27 C into ``build/records/params_tt_27`` and
then ``tools/model_records.py lag``. The record has 1000 row cycles of the sequencer's phase
lengths. Each frame's exposure is drawn uniformly from dark to twice full scale, with seed 7.
Each reset level is read on the falling edge of shr, and the record runs in stretches of 40
rows, each starting from the state the previous one ended in.

- Result: over 999 frame-to-frame steps the worst step is 0.026 uV and the spread 0.027 uV,
  against the 0.2 mV limit. The slope against the previous exposure is 5e-5 uV per full scale,
  at the level of the simulator's tolerances. The record follows the sequencer's 90-cycle
  settle and drives loop from the precharge to the end of the ramp.
- Failure case: the same record with the settle phase cut to 2 cycles
  (``python3 tools/model_records.py lag build/records/params_tt_27/params.json
  build/records/lag_tt_27_settle2 --settle-cycles 2``) gives a worst step of 52.6 mV and 16.5
  mV per full scale. At the release the transistors' lag bench gave 34 to 94 mV with the same
  cut (Column loop, "Lag below the bench's resolution"). The record therefore finds lag where
  there is some.

Reset noise against Cbl
-----------------------

``make model-noise`` runs the model bench at ss, 85 C, the worst noise point, and then runs
``.noise`` on the model at the transistors' g0/10 bias point, for fb lines of 0.1 to 8 pF.
Here Cbl is the fb line plus the amplifier's own 60 fF as the bench fits it with the switch
closed. ``make model-noise-check`` runs the transistors' noise bench at four of the same lines.

.. list-table::
   :header-rows: 1

   * - fb line (pF)
     - Cbl (pF)
     - model (uV rms)
     - transistors (uV rms)
     - model against transistors
   * - 0.1
     - 0.16
     - 224.0
     - 111.7
     - +101 %
   * - 0.25
     - 0.31
     - 180.3
     -
     -
   * - 0.5, the design
     - 0.56
     - 152.4
     - 106.4 (the noise row of CI)
     - +43 %
   * - 1
     - 1.06
     - 134.5
     -
     -
   * - 2
     - 2.06
     - 128.0
     - 114.0
     - +12 %
   * - 4
     - 4.06
     - 132.6
     -
     -
   * - 8
     - 8.06
     - 147.9
     - 145.5
     - +2 %

With the neutralising capacitance the model no longer follows the transistors below 2 pF. The
transistors' noise is nearly flat from 0.1 to 2 pF, while the model's falls as Cbl grows, so it
reads 43 % high at the design's line and twice the transistors' at 0.1 pF. The model carries
the capacitance and the output switch, but its noise sources stand at the amplifier's input, and
in the transistors the colamp's output noise also reaches pd through the capacitance. We have not
established the cause further. Above 2 pF, where the amplifier's pole sets the band, both rise
together. The noise rows are judged on the transistors, and the model's sweep is a guide to the
trend above 2 pF only.

Circuit fault that moves the model
----------------------------------

``tests/faults/sink_width_slip.patch`` draws and netlists the column sink with fingers of
W 0.42 um instead of 2.5 um. The layout stays clean in DRC and LVS. The load_sink row of the
drawn configuration catches it, and its [[fault]] entry is in ``signoff/kavel_reset_drawn.toml``.
A copy with the patch applied and its layout redrawn was run by hand with
``signoff sim signoff/kavel_reset.toml model --corner tt --at temp=27``, against the same run
on the product, and the model bench saw the slip:

- g0 went from 67.6 to 34.4 nS,
- the released charge from 0.46 to 0.35 fC,
- the offset from -9.0 to -5.7 mV,
- and the model's phase margin at g0/10 from 148.1 to 158.4 degrees.

The reset level still agreed within 0.49 mV, as it should, because the model takes its
parameters from the slipped blocks. In run D the readout bench read a sink of 1.22 to 2.58 uA
against the row's 3.5 to 8.5 uA.

Failures met while building the model
-------------------------------------

- Seen: ``make datasheet-plots`` stopped at ``make model-noise-check`` once the rows in
  electrons existed. Cause: the check runs the noise bench at ss, 85 C for every line, so the
  tt row's 25 e- is judged there and missed, and the heavy lines miss the 30 e- row too.
  ``signoff sim`` then exits 1. Fix: the target accepts that exit only when values.csv holds a
  noise figure for every line it asked for, so a crash or a missing figure still fails.
- Not-a-number at the first iteration. The control thresholds divided by V(vdd), which is 0
  when ngspice starts, and ngspice never recovered from the NaN. Fix: the supply level is held at
  0.5 V or more.
- A conductance floor of 1 pS. The kit's gmin sits across the device, so the fit stopped
  where the tail flattened. Fix: the fit runs from g0 down to g0/1000.
- The single-ended probe counted the photodiode's leakage as conductance. At ff, -20 C this was
  nearly half of what it read at g0/10 (1.94 nS against 1.03 nS), and the gate charge's level
  dependence came out 22 times too large (mside 6.2 against 0.28). Fix: two
  probes, 1 mV below and above the drain. The single-ended point is kept only to place the bias
  point as the loop and noise benches do.
- Channel charge taken as proportional to the conductance. The kit's charge fell seven times
  over rg from 0.17 to 0.5 V while the conductance fell 800 times. The release step was then 1
  to 2 mV short. Fix: the gate charge has its own EKV threshold and slope, fitted to the charge
  that flows while rg ramps.
- Phase margin of 89 degrees against the transistors' 66 at ss, 85 C. The kit's charge model
  makes pd fall as fb rises, a right-half-plane zero at 1.5 MHz. A fixed extra pole of 2.3 MHz
  gave the right margin at g0/10, but it made the loop ring at g0 during settle. Fix: the
  charge share ``qpart`` and its level dependence ``mside``, taken from the pole and zero of the
  pixel path. The zero then scales with the bias as in the transistors.
- Precharge pulled pd to -0.4 V at ss, -20 C. The shared charge grew exponentially while fb
  swung 0.7 V above the reset level. Fix: the sides' levels count only within 50 mV of the reset
  level, where they were measured.
- Noise 13 % low at first, at ss, 85 C. The follower, sink and bias were taken apart from the
  amplifier, so their correlation through the bias was lost. Fix: one run of the open loop refers
  all of them to the amplifier's input together. The reset device's own noise is 0.67 to 0.74 of 4kTg in the kit's
  model, and ``gnoise`` carries it.
- A 1000-frame record stalled after 400 frames. ngspice searches a pwl source from its start at
  each step. Fix: the record runs in stretches of 40 rows.
- Steps of 1 uV, and of 22 uV in stretches longer than 1 ms. The pwl times were written with six
  significant digits, so 1 ns edges past 1 ms fell on one time. Fix: times are written with
  twelve digits. The worst step fell from 0.96 to 0.12 uV.
