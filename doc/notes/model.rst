Column model
============

The column has a continuous-time Verilog-A model, ``models/kr_column.va``, which OpenVAF compiles
into ``build/model/kr_column.osdi`` (``make model``). It takes rg, wake, sel, pre, loop and clamp
as control voltages and holds the 500-row fb line as its own capacitance. The bench attaches the
photodiode and the column line as it does to the transistors. These notes give the model, how
its parameters are taken, the long records that run on it, and the failures met while it was
built. Each figure names its command.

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
- Amplifier. A transconductance ``gma``, limited to ``itail``, drives its output resistance
  ``roa`` and its own capacitance ``cbl`` at fb whenever wake is high. An inner pole ``finner``
  sits ahead of it. While loop is high its input is the column against vref, with the offset
  ``vos`` at fb = ``vpd0``, and ``roa`` is taken about ``vpd0``. The precharge switch is a
  conductance ``gpre``. The amplifier's input noise is white, flicker and a low-pass part
  (``enoise``, ``eflicker``, ``eslow``, ``ecorner``). It is referred to the amplifier's input
  with the follower, the sink and both bias lines in the same run, so their correlation through
  the bias is kept.
- Clamp. While clamp is high the input is the replica follower instead, written as ``arep``
  times (``vclamp`` - fb), and ``roa`` is taken about ``vclamp``. fb therefore settles at
  ``vclamp`` through a loop gain of gma roa arep, about 6, on the same output pole as the reset.
- FB line. ``cline`` sits on fb beside ``cbl``. It is 0.5 pF of wire plus 499 times the load of
  one other row's pixel seen from fb, with its reset device off and its photodiode floating.

The model holds no cross, timer, transition, idtmod or absdelay, because OpenVAF compiles them
wrongly. The amplifier's input is written out term by term for the same reason (see the
failures below).

The model bench
---------------

The bench ``model`` is a command bench, ``tools/model_bench.py``. At the corner it is run at,
it simulates the five blocks and the row driver through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so in
``signoff/kavel_reset.toml`` they are the extracted blocks. The block runs are these:

- The closed loop at g0/10 on the fb line, broken at the amplifier's input as in the loop
  bench. It gives the reset level ``vpd0``, the bias point, and the transistors' loop gain. A
  pixel beside it, driven at its drain at the same bias point, gives the photodiode pole and the
  zero. The current into the line's pixel at 100 kHz gives the load of one pixel seen from fb,
  as the loop bench measures it, and so ``cline``.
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
- The amplifier with clamp high and loop low, fb held and swept. ``vclamp`` is where the output
  current is zero, and the slope there is gma arep + 1/roa, which gives ``arep``.
- The ramp into a pixel's gate and the row line. Its rg waveform drives the model.

An .ac and .op run of the compiled model then checks that its amplifier reads a gain of gma roa
within 2 % and clamps fb at ``vclamp`` within 0.1 mV.

The bench then runs the transistor column and the model through the same reset, with the phase
times of the sigma bench, and prints ``reset_err_mv``. As in the sequencer, the settle lasts
150 cycles, loop is high from the start of the precharge to 1 us before the reset sample, and
clamp is its complement from the wake on. The transistors carry the fb line subcircuit of the
benches, the model its ``cline``. ``clamp_step_mv`` is the move of fb from the opening of the
loop to the sample. The bench also prints the model's own loop, through an AC run of the model's
pixel path, next to the transistors' loop, both with the line. It does so at g0/10 (``pm_deg``,
``pm_tr_deg``) and at g0 with rg at 0 V, where the settle runs (``pm_g0_deg``,
``pm_g0_tr_deg``). Its Python has tests in ``tests/test_model_bench.py``.

At g0 the model's margin reads 1.2 to 4.4 degrees below the transistors' at the six points of
the table below, and 4.5 degrees below at tt, 27 C. At ss, 85 C it reads 46.0 against 48.8
degrees. The channel's share to fb is fitted at g0/10, and towards g0
it grows with the slope of the gate charge. On the schematic of the column before the clamp, at
tt, 27 C, it grew 2.7 times in the model and 1.7 times in the kit. The model's g0 also comes out
8 to 14 % low, because the conductance fit is weighted evenly over three decades. Both leave the
model's pixel path with less of the lead that ``cn`` gives.

There is no output switch now, so fb takes no charge step when loop falls. Over the last
microsecond fb moves from the level that the loop leaves to ``vclamp``, and col follows through
``cn``. At the sample the model's fb is within 0.01 mV of the transistors' at every point,
because both sit at ``vclamp``. Most of the remaining error is the level that the loop leaves,
which in the model is up to 1.8 mV further from ``vclamp`` (ss, 85 C).

The figures below were run on the colamp's schematic with the other four blocks extracted,
because the colamp's layout does not carry the clamp yet. The configuration is
``signoff/kavel_reset.toml`` without the colamp's [[cell]] layout entry, and the run was
``signoff sim <configuration> model --at temp=-20,85 -j 2``. At tt, 27 C the same bench gave a
reset error of 0.033 mV, ``vclamp`` 0.922 V and ``cline`` 4.885 pF.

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
     - 28.6
     - 140
     - 44.6
     - 188
     - 19.1
     - 105
   * - offset at the reset level (mV)
     - -16.6
     - -1.1
     - -20.6
     - -5.5
     - -12.5
     - 3.9
   * - amplifier gain, bandwidth on the line (MHz)
     - 7.14, 0.557
     - 7.22, 0.531
     - 6.84, 0.502
     - 7.07, 0.480
     - 7.39, 0.633
     - 7.33, 0.601
   * - charge released (fC), cn (fF)
     - 0.31, 6.00
     - 0.65, 6.00
     - 0.39, 6.00
     - 0.76, 6.00
     - 0.26, 6.00
     - 0.57, 6.00
   * - line pixel seen from fb (fF), cline (pF)
     - 8.79, 4.885
     - 8.79, 4.885
     - 8.81, 4.895
     - 8.81, 4.895
     - 8.77, 4.875
     - 8.76, 4.873
   * - clamp level vclamp (V), replica gain arep
     - 0.954, 0.872
     - 0.884, 0.856
     - 0.973, 0.874
     - 0.901, 0.857
     - 0.937, 0.870
     - 0.869, 0.855
   * - phase margin at g0/10, model and transistors (deg)
     - 131.9, 132.2
     - 98.8, 99.5
     - 122.7, 123.4
     - 88.0, 89.1
     - 139.1, 139.3
     - 109.2, 109.6
   * - phase margin at g0, model and transistors (deg)
     - 78.9, 81.6
     - 47.8, 51.3
     - 65.2, 69.5
     - 46.0, 48.8
     - 94.1, 95.3
     - 51.8, 55.9
   * - release step, model and transistors (mV)
     - 5.3, 5.5
     - 7.1, 7.3
     - 6.3, 6.3
     - 5.8, 6.3
     - 4.6, 4.8
     - 7.4, 7.4
   * - fb from the loop opening to the sample, model and transistors (mV)
     - 0.6, 1.2
     - -3.5, -2.6
     - 2.3, 2.6
     - -11.3, -9.5
     - -1.7, -0.9
     - -1.5, -1.3
   * - reset level, model less transistors (mV)
     - 0.14
     - 0.19
     - 0.03
     - 0.46
     - 0.21
     - 0.07

Lag over 1000 frames
--------------------

``make model-lag`` runs the model bench at tt, 27 C into ``build/records/params_tt_27`` and
then ``tools/model_records.py lag``. The record has 1000 row cycles of the sequencer's phase
lengths. Each frame's exposure is drawn uniformly from dark to twice full scale, with seed 7.
Each reset level is read on the falling edge of shr, and the record runs in stretches of 40
rows, each starting from the state the previous one ended in.

The record follows the sequencer's 150-cycle settle. loop is high from the precharge to 10
cycles before the end of the ramp, and clamp is its complement, since wake stays high. The
runs below used ``make model-lag MODEL_CONFIG=<configuration>``, with the colamp on its
schematic and the other blocks extracted as above.

- Result: over 999 frame-to-frame steps the worst step is 0.032 uV and the spread 0.032 uV,
  against the 0.2 mV limit. The slope against the previous exposure is 5e-4 uV per full scale,
  at the level of the simulator's tolerances.
- Failure case: the same record with the settle phase cut to 2 cycles
  (``python3 tools/model_records.py lag build/records/params_tt_27/params.json
  build/records/lag_tt_27_settle2 --settle-cycles 2``) gives a worst step of 139 mV and 32.7
  mV per full scale. Before the clamp, the transistors' lag bench gave 34 to 94 mV at the
  release with the same cut (Column loop, "Lag below the bench's resolution"). The record
  therefore finds lag where there is some.

Reset noise against Cbl
-----------------------

``make model-noise`` runs the model bench at ss, 85 C, the worst noise point, and then runs
``.noise`` on the model at the transistors' g0/10 bias point, for fb line wires of 0.1 to 8 pF
beside the 499 other pixels. Here Cbl is the wire, the pixels' 4.40 pF and the amplifier's own
20 fF. ``make model-noise-check`` runs the transistors' noise bench at four of the same wires
(``--at cfb_line``). Both figures are the noise of V(pd).

The figures below were run on the colamp's schematic with the other blocks extracted, as above.
The model's come from ``make model-noise MODEL_CONFIG=<configuration>``, and the transistors'
from the noise bench at ss, 85 C with ``--at cfb_line=0.1p,0.5p,2p,8p -j 1`` in the same
configuration with the noise bench added, as ``make model-noise-check`` runs it.

.. list-table::
   :header-rows: 1

   * - fb line wire (pF)
     - Cbl (pF)
     - model (uV rms)
     - transistors (uV rms)
     - model against transistors
   * - 0.1
     - 4.52
     - 139.6
     - 134.8
     - +3.6 %
   * - 0.25
     - 4.67
     - 140.0
     -
     -
   * - 0.5, the design
     - 4.92
     - 140.7
     - 136.4
     - +3.1 %
   * - 1
     - 5.42
     - 142.2
     -
     -
   * - 2
     - 6.42
     - 145.3
     - 142.4
     - +2.0 %
   * - 4
     - 8.42
     - 151.3
     -
     -
   * - 8
     - 12.41
     - 162.3
     - 161.8
     - +0.3 %

With the 499 pixels on the line, Cbl is at least 4.5 pF for every wire, where the amplifier's
pole sets the band. The model follows the transistors within 4 % there, as the earlier model
did above 2 pF. The reset device gives most of the noise in both.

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
- Amplifier gain lost in .ac and .noise. With the clamp, the input was first written as
  s_loop (vref + vos - col) + s_clamp arep (vclamp - fb). The transient was right, and the reset
  levels agreed within 0.46 mV, but OpenVAF compiled a Jacobian without the gain from col to
  fb. ngspice needed gmin and source stepping for every operating point, and the model's
  reset noise read 415 uV against the transistors' 136 uV at ss, 85 C, because the loop did not
  act on the reset device's noise. Each term alone compiled correctly. Fix: the input is
  written as a plain sum of products, and the model bench now checks the compiled amplifier's
  gain in .ac and its clamp level in .op, which read 0 and the right level with the factored
  form.
- signoff took the model bench's reset error of 0.033 mV at tt, 27 C for a unit slip and left
  model_agreement not measured. Fix: the runs above give the model bench
  ``as_printed = ["reset_err_mv"]``, as the frame bench has. ``signoff/kavel_reset.toml`` does
  not carry it on the model bench yet.
- A 1000-frame record stalled after 400 frames. ngspice searches a pwl source from its start at
  each step. Fix: the record runs in stretches of 40 rows.
- Steps of 1 uV, and of 22 uV in stretches longer than 1 ms. The pwl times were written with six
  significant digits, so 1 ns edges past 1 ms fell on one time. Fix: times are written with
  twelve digits. The worst step fell from 0.96 to 0.12 uV.
