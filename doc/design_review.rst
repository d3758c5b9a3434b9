Design review
=============

The plan was reviewed before design work, by reading only, against the specification and the
locked limits. A second reading added three cases (S1 to S3), and the review of the first
landing four more (L1 to L4). The review of the release added L5 to L8, and the review of the
plan beyond it N1 to N5. N1 and N2 concern the noise step, N2 and N5 the array too, and N3 and
N4 the converter, which is not built yet and stands in signoff/pending. The review of the noise step
added L9 to L14, and the review of the plan for the charge step F1 to F5. F2 and F3 were taken
in the step on reset noise in charge, and F4 belongs to the converter. Each row gives the failing case, its severity, what was done and
the run that covers it. Results of R1 to R12 and S1 to S3 are from ``signoff sim`` runs of the
schematic at the corners named, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 30 32

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covering run and result
   * - R1
     - A five-transistor OTA balances with its output at the mirror's VGS, about 0.45 V below
       the photodiode level, so the column would sit 35 to 45 mV below the reference.
     - fatal
     - Long mirror in strong inversion (W 4.5 um, L 8 um, W 5.5 um until the full fb line), sized so that its VGS brackets the
       photodiode level from -20 to 85 C. The low amplifier gain of this design makes the
       term (Vpd - Vbal)/A the main part of the reset error, so it is centred over temperature.
     - frame bench, every corner at -20 and 85 C: reset error at most 12.4 mV against 25 mV.
       colamp bench at 27 C (run by hand, no row): Vbal 0.84 to 0.91 V, input error -8 to
       +1 mV at fb 0.9 V, -20 to -11 mV at 1.0 V and -39 to -31 mV at 1.15 V. The reset level
       sits at 0.93 to 1.02 V, and the release step of about +10 mV offsets the error.
   * - R2
     - A 20 um reset device leaves 16 to 22 mV of channel charge on the photodiode, which an
       overlap-only model misses.
     - fatal
     - Mrst is W 0.42 um, L 4 um. The model carries the gate charge that the ramp releases, with
       its threshold, slope and split between pd and fb taken from pixel block runs at each
       corner.
     - sigma bench without mismatch, run by hand with Mrst L of 4, 10 and 20 um: the column
       step at release is 9.7, 25.9 and 49.9 mV at tt and 11.4, 29.8 and 58.9 mV at ff, 85 C.
       Model bench (row model_agreement) at every corner, -20 and 85 C: the model's step is
       10.8 to 14.4 mV against the transistors' 11.0 to 15.0 mV, and the reset levels agree
       within 0.8 mV.
   * - R3
     - Asleep, the start-up injects into a core clamped by the power-down switches.
     - fatal
     - The sense branch and injector are switched off by wake, and the sense node is held in its
       running state while asleep.
     - startup bench: kr_bias draws 0.45 nA asleep at ff, 85 C. powerdown bench at ff, 85 C:
       1.9 nA for the whole column, of which kr_bias 0.42 nA.
   * - R4
     - Pulling the ramp source's gate low to hold rg at vdd fights the vbp pull-up.
     - fatal
     - A separate PMOS driven by wake holds rg at vdd, and the source gate follows vbp to vdd.
     - powerdown bench at ff, 85 C: kr_ramp draws 0.05 nA asleep. wake bench: vbp moves by
       at most 1.6 mV after ready.
   * - R5
     - After a full-scale frame the photodiode overshoots, and the subthreshold reset device
       pulls it back too slowly, leaving lag.
     - fatal
     - No change to the rise was needed. With g0 of 19 to 177 nS the loop pulls the overshoot
       of 95 to 205 mV back well within the 6 us settle.
     - lag bench, every corner at -20 and 85 C: error at ramp start 0 mV and lag 0 mV, below
       the bench's resolution of 0.001 mV (L2).
   * - R6
     - With the body at vdd, Mrst is subthreshold at rg = 0, so the precharge moves the
       photodiode only a few mV.
     - serious
     - Lag rests on the settle phase, not on the precharge depth.
     - lag bench as above; loop bench prints g0.
   * - R7
     - g0 moves fourfold each way over corners, so settling and the margin at g0/10 pull in
       opposite directions.
     - serious
     - The follower (W 24 um) and the 5 uA sink set the photodiode level, and the amplifier's
       gain-setting resistor keeps its output pole above the photodiode pole at g0/10.
     - loop bench at six points: g0 19 to 177 nS, x L0 0.17 to 0.50, phase margin 67 to
       87 degrees.
   * - R8
     - x L0 of 0.8 with the column pole at 3x the crossover gives only 46 degrees.
     - serious
     - x L0 at most 0.6 and the column pole at least five times the crossover.
     - loop bench: column pole 34 to 800 times the crossover.
   * - R9
     - 4 um^2 input and mirror devices give 4.5 mV of offset sigma.
     - serious
     - Input pair 16 um^2 each, mirror 44 um^2 each.
     - sigma bench, 20 seeds at every corner, -20 and 85 C: 1.97 to 2.32 mV against 6 mV.
   * - R10
     - A sequencer with only clk and en powers up in an unknown state.
     - serious
     - en low is the asynchronous reset, released through a two-flop synchroniser, and all
       eight phase codes are legal.
     - seq bench (Icarus, fails on any unknown output): 0 failures. Verilator with 16 random
       power-up states reaches the row sequence within 180 cycles (tests/test_seq.py). A
       random start inside the column transient was not run, because ngspice's Verilator shim
       passes no plusargs to the model.
   * - R11
     - At ss, 1.7 V, -20 C the ramp reaches only 1.62 V in a 4.8 us ramp phase.
     - minor
     - Ramp phase of 56 cycles.
     - frame bench: rg at the reset sample 1.685 V at ss, 85 C and 1.699 V at ss, -20 C.
   * - R12
     - Bias noise on vbn reaches the photodiode through the sink, and the lag bench needs a
       tight reltol.
     - minor
     - vbn is decoupled by 800 um^2 of gate and vbp by 300 um^2 in the bias (vbn by 400 um^2
       since the step on reset noise in charge, see F5). The lag bench runs at reltol 1e-5.
     - noise bench at ss, 85 C: bias 76 uV and sink 66 uV of the 195 uV total. On the
       extracted blocks, with the model bench and the sequencer's flow, .ci/run took 10 min
       21 s on 8 cores, lag bench included.
   * - S1
     - Strobes that fall on the clock edge that ends their phase let the sampler store a
       column that is already moving.
     - serious
     - shs and shr end one cycle before their phase, and the frame bench samples the column
       on the strobes' falling edges.
     - seq bench checks the strobe rule; the co-simulation deck measures 100 ns from shr
       falling to sel falling.
   * - S2
     - Lag and noise signed off on the schematic, although the specification sets them on
       extracted transistors.
     - serious
     - The leaf blocks are drawn, and signoff/kavel_reset.toml simulates every row, lag and noise
       included, on their extractions at the locked limits and corners. A missing or failed
       extraction fails the run.
     - signoff run signoff/kavel_reset.toml, extracted blocks: lag 0 mV at every point,
       noise 169 to 187 uV at 85 C.
   * - S3
     - Nothing checks the signal sample or the 0.25 V swing, so a compressed follower or a
       dead photocurrent passes every reset row.
     - serious
     - The frame bench measures the photodiode swing and the column swing between the strobes.
     - own rows signal_pd_swing (225 to 275 mV) and signal_follower_gain (at least 0.8):
       248 to 252 mV and 0.85 to 0.86 at every corner, -20 and 85 C.
   * - L1
     - The noise figure is given in uV at the photodiode, while the W 24 um follower adds about
       17 fF to the 20 fF photodiode when sel is high. A larger node lowers the uV figure and
       the conversion gain together, so the figure alone does not show the noise in electrons.
     - serious
     - The frame bench prints the node capacitance as charge over swing (pd_cap_ff). The noise
       bench measures the node with a probe pixel and prints the conversion gain at the column,
       the noise in electrons and its ratio to kT/C. A W 2 um follower was tried and rejected,
       because it lifts the photodiode level, g0 rises fourfold and the loop loses its margin.
     - frame bench at tt, -20, 27 and 85 C: 37.4 to 37.5 fF. noise bench at ss and ff, 85 C and
       tt, 27 C: 36.7 to 37.3 fF, 3.69 to 3.73 uV/e-, 36.1 to 44.7 e- rms, 0.47 to 0.53 of
       kT/C. W 2 um at ss, 85 C (run by hand): 21.6 fF, g0 752 nS, phase margin 16 degrees,
       481 uV, 64.8 e- rms, 1.00 of kT/C.
   * - L2
     - lag_mv prints exactly 0 at every point, so a bench blind to lag would look the same.
     - minor
     - The lag bench prints both reset levels with the seven significant digits that meas
       keeps, which resolves lag_mv to 0.001 mV.
     - lag bench at tt, ss and ff, -20 and 85 C: the levels agree in every digit. With the
       settle phase cut to 2 cycles (run by hand): lag 33.9 to 93.7 mV at tt and ss, -20 and
       27 C.
   * - L3
     - The pixel, the amplifier and the load must later repeat sixteen times side by side, but
       nothing set a column width, and the W 40 um pair and the 130 um gain resistor can be drawn
       in any aspect.
     - serious
     - The three blocks are drawn to a 20 um column pitch, each within 19 um so that the
       abutment meets every spacing. The bias and the ramp are blocks at the array's edge.
     - signoff run signoff/kavel_reset_drawn.toml, width rows: kr_pixel 18.85 um,
       kr_load 18.85 um, kr_colamp 18.70 um, at most 19 um.
   * - L4
     - Once drawn, estimated wire loads would count twice what extraction adds inside a block,
       while the lines of the undrawn array would vanish if every load went.
     - minor
     - No block had estimates of its own wiring. The decks keep the 1 pF column line, the fb
       line and the rg row line as capacitors and say that they stand for the undrawn array.
       The ramp and start-up benches load the bias and the ramp with the drawn blocks in place
       of loose kit devices and a 15 fF gate estimate.
     - every deck in benches/, simulated on the extracted blocks and column by the three
       configurations in signoff/.
   * - L5
     - ss, 85 C. The settle runs with rg at 0 V, where g0 is 185 nS and the loop's margin was
       15.6 degrees, so the column rang for about 1 us after the loop closed. The locked row at
       g0/10 did not show it.
     - serious
     - The loop bench also runs the loop at g0 with rg at 0 V and prints its margin, the reset
       level and g0. Own row phase_margin_g0, at least 45 degrees at every point.
     - loop bench in run M, six points: 47.0 degrees at ss, 85 C and 62 to 129 degrees elsewhere.
       The locked margin at g0/10 is 123 to 154 degrees.
   * - L6
     - ss, 85 C. The bias, the sink, the follower and the colamp gave 122 of the 187 uV, as much
       as the loop-suppressed reset device.
     - serious
     - The sink is degenerated, which halves its gm and with it the vbn noise that it passes.
       The noise bench prints each block's part, and the budget is in the note on reset noise
       in charge.
     - noise bench in run M, ss, 85 C: bias 42.0, sink 22.6, follower 40.0, colamp 41.3 uV,
       106 uV in all.
   * - L7
     - Every corner. The reset noise was 0.53 of the node's kT/C, 45.7 e- at ss, 85 C, and the
       stretch of 170 uV was missed.
     - minor
     - Own rows noise_electrons (30 e- at 85 C) and noise_electrons_tt (25 e- at tt, 27 C) on the
       noise bench's charge figure.
     - noise bench in run M: 27.3 to 29.8 e- at 85 C, 25.0 e- at tt, 27 C, 106 uV at worst
       against the stretch of 170 uV.
   * - L8
     - ss, 85 C. The reset device's channel charge splits between pd and fb, a right-half-plane
       zero about twenty times the photodiode pole that capped L0 near 7.
     - serious
     - A 6 fF neutralising capacitance from fb to pd is drawn as metal in the pixel. fb is held
       still outside the reset by an output switch that the sequencer's loop output drives, and
       the precharge is released at a slope so that a bright pixel does not overshoot. L0 is
       now 9.2 to 10.0.
     - loop bench at g0 and g0/10 and noise bench in run M, six points, as in L5 and L7. lag
       0 at every point and signal_pd_swing 247 to 251 mV in run M, lag 0.01 mV at worst at the
       crossings (run by hand). The model bench fits the
       capacitance as cn_ff.
   * - N1
     - ss, 85 C. A smaller follower at the same current raises its VGS and with it the reset
       level, so g0 rises several times and the margin at g0/10 falls.
     - high
     - The follower is unchanged. The loop and noise benches print the reset level, g0 and the
       node's capacitance.
     - loop and noise benches in run M: g0 19 to 186 nS as at the release, node 44.8 to 45.4 fF.
   * - N2
     - Wake-up and array. A filter on vbn that still lets the bias settle within the wake
       removes only a part of the bias noise, and a filter must not slow the wake-up. In the
       array the bias noise is common to all sixteen columns, 0.43 of the rest for one core,
       against the quarter allowed.
     - high
     - No filter was drawn, because ideal filters on vbn and vbp lowered the noise by 3 % in a
       probe on the schematic, the bias part being mostly flicker. The sink's degeneration
       lowers the vbn part instead. With no filter there is no bypass to open. In kr_array ten
       tiles of the drawn bias run in parallel, ten times the column's core current, which
       also holds the vbn kick of sixteen sinks at sel's rise within the wake's 5 %.
     - wake bench in run M: wake_time 2.79 us and wake_bias 2.44 % at worst. Array bench in run
       M: array_wake 2.76 us and array_wake_bias 3.91 % at worst (ss, -20 C). Array noise bench in
       run M: the part common to the columns over each column's own, both as charge where it
       freezes, 0.083 at worst (array_common_noise, 0.25), 4.8 e- rms against 57 to 61 e-.
   * - N3
     - Ordinary operation of the converter. The row holds each level too briefly for a 12-bit
       conversion, and kr_cds without wake or bias would run while the column sleeps.
     - high
     - kr_cds gets wake and vbp, the comparator is auto-zeroed on the signal sample, the counter
       runs at 200 MHz and sel stays high through both conversions.
     - none yet. The converter is not built and stands in signoff/pending.
   * - N4
     - ss, 1.7 V, -20 C. A converter ramp from vbp into a MIM runs at 0.68 of nominal, so the top
       13 % of the column swing would read full scale.
     - medium
     - The converter ramp's current is set by a switched-capacitor resistor and mirrored.
     - none yet. The converter is not built and stands in signoff/pending.
   * - N5
     - CI time. A 45 us array frame with its sequencer takes at least 32 minutes on one thread.
     - medium
     - CI runs one row cycle of the array with its sequencer at every point (a run with bright
       neighbours and one with dark), two short mismatch runs at every point for the spread and
       the other row, and the flat array's row cycle at tt. The sequencer's clock is a digital
       oscillator in the array benches, which took a third of the timepoints, and the steps are
       20 ns at most. KLU was tried and left out (note on the array). The frame is the make
       target ``array-frame``.
     - ``make array-frame`` at tt, 27 C: 57.8 us of bright and dark frames in 2 min 18 s on one
       thread, reset level 1.27 mV from 0.45 V after the bright frame. Run A's row cycle on the
       flat extraction: 7.4 minutes. ``.ci/run`` on a clean clone, with the four
       configurations side by side: 25 min 34 s on 8 cores, 180 CPU-minutes.
   * - L9
     - Every corner, a column of many rows. With 6.2 fF from fb to pd (k = 0.137), the noise
       bench read V(pd) while fb held the same row's level, 106.4 uV (29.8 e-) at ss, 85 C.
       Other rows' resets move fb, so the sensor reads the charge, 170.8 uV (47.8 e-).
     - serious
     - The noise bench prints k from an extracted pixel, the noise of V(pd) - k V(fb) at the
       same bias point with each block's part, and its electrons, and the own rows in
       electrons count that charge. fb is clamped between resets (F1), so no fb-freeze term is
       left. The charge rows are missed and stand in signoff/pending for the next step.
     - noise bench in run M of the readout issue: V(pd) 136.5 uV at worst against the locked
       250 uV, charge 48.5 to 51.9 e- at 85 C and 43.1 e- at tt, 27 C at g0/10 against 30 and
       25 (missed, pending), k 0.136
       to 0.138, the clamp's own noise 18 to 21 uV at pd.
   * - L10
     - ss, 85 C, a column of 500 rows. Each row's pixel loads fb, but every bench loaded fb
       with 0.5 pF, and on a 2.1 pF line the margin at g0 fell to 38.3 degrees.
     - serious
     - Every bench that closes the loop, and the model bench's block decks, load fb with
       benches/fb_line.inc: 0.5 pF of wire and drains and 499 times an extracted pixel seen
       from fb with its reset device off, sel low and its photodiode floating. The gain
       resistor went from 175 to 110 um (L0 5.9 to 6.4) and the mirror from W 5.5 to 4.5 um
       to hold the margin at g0 on that line.
     - loop bench in run M: 8.8 fF a pixel, 4.9 pF in all, margin at g0 47.4 degrees at worst
       (ss, 85 C) against 45, at g0/10 86 degrees at worst against 50.
   * - L11
     - Two rows on one fb line. The fb level that a reset leaves spreads by 3.2 mV sigma, so
       another row keeps k times the difference between its own fb level and the new one,
       about 0.6 mV for two rows a sigma apart.
     - medium
     - fb is clamped to one level between resets (F1). The rows bench reads another row's
       pixel before and after one row cycle of the reset row, with mismatch on, against the
       same pixel in a twin column whose fb stays clamped.
     - rows bench, own row row_coupling in run M: 0.004 to 0.010 mV against 0.2 mV, two seeds at
       six points. The other row dips by 87 to 104 mV while fb is precharged, down to 0.79 V.
       In the array, another row on every column's fb line, array_row_coupling in run M:
       0.019 mV at worst, two seeds at six points.
   * - L12
     - Schematic. The neutralising capacitance has no device line in the pixel's schematic.
     - medium
     - The kit's cap_vpp_02p4x04p6_m1m2_noshield was placed as a subcell with its device
       line. signoff flattens the layout before Magic extracts it, so the cell is only metal
       and LVS counts no device in the layout. The capacitance stays drawn fingers, and the
       item stands in signoff/pending with a reason that starts with 'tool:'. No single m1m2
       cell gives 6 fF (4.4 and 7.8 fF).
     - LVS of kr_pixel in run D with the device line: no device in the layout. Without it,
       run D is clean and the extraction carries 6.0 fF.
   * - L13
     - Margins of the own rows at the noise step: noise_electrons_tt 24.96 of 25 e-,
       phase_margin_g0 47.0 of 45 degrees, ramp_slope 0.334 of 0.325 V/us, load_sink 3.59 of
       3.5 uA.
     - minor
     - Not improved. The rows in electrons now count the charge where it freezes and are
       missed by far, the margin at g0 keeps 2.4 degrees on the full fb line (each attempt at
       less charge noise took it under 45 degrees or left it there), and the ramp and the sink
       are unchanged. The datasheet now prints each row's margin to its limit.
     - run M: phase_margin_g0 47.4 degrees, ramp_slope 0.334 V/us. Run D: load_sink as at the
       noise step.
   * - L14
     - ff, -20 C. A photodiode overexposed to near 0 V overshoots by 100 to 138 mV in the next
       reset, and the excess drains only through the subthreshold reset device.
     - serious
     - The lag bench gains a frame at twenty times full scale whose photocurrent fades as pd
       nears 0 V. On the full fb line it left 6.3 mV at ff, -20 C (probe). The settle is
       150 cycles, so the row is 31.7 us. The overshoot stays (167 to 268 mV in run M) and is
       waited out, as the note on reset noise in charge says.
     - lag bench, own row lag_overexposed in run M: at most 0.0002 mV at every point against
       0.2 mV. At the crossings, run by hand on the extraction, 0.072 mV at worst (ff with res
       and cap high, -20 C).
   * - L15
     - en low with clk running: the sequencer's flops still clock, which the power-down row's
       figure does not count.
     - minor
     - Documents only: the datasheet and README state the condition, en low and clk stopped.
     - none; no new figure.
   * - F1
     - Rolling read, ss, 85 C. After a row's reset fb moves with that row's frozen charge
       error, and the next row's signal sample carries 0.58 of it.
     - high
     - The sequencer's clamp output switches the amplifier's input from the column line to a
       replica follower from 1 us before the end of the ramp until the next precharge, so fb
       sits at one level at every sample. The replica runs at a sixth of the pixel
       follower's density, so the level sits near the fb level that the ramp leaves.
     - sigma bench in run M: the step of fb as the clamp takes it, -0.9 to 9.5 mV over
       20 seeds at tt, 27 C (make datasheet-plots), at most 1.3 mV at pd. rows bench
       (L11). Sequencer bench in run M: 0 failures.
   * - F2
     - Noise budget. Cn sets a floor of kT Cn on the charge at any gain, and the in-loop part
       is 76 uV at ss, 85 C.
     - high
     - Budgeted part by part in the note on reset noise in charge, with the amplifier's pole
       added to the plan's formula (``tools/charge_budget.py``), and three recorded attempts:
       less Cn (the margin at g0 falls to 38.5 to 43.4 degrees first), a faster amplifier
       within the 40 uA row (one electron for 6 uA, no room on the margin), and the reset
       device's length (no change). None was taken. noise_electrons and noise_electrons_tt
       stay in signoff/pending with 62.5 and 54.6 e- (run M).
     - noise bench parts in charge, ``vq_*`` at g0/10 and ``vf_*`` where the charge freezes,
       at every point of run M; the budget against .noise by ``tools/charge_budget.py`` on a
       ``signoff sim ... noise loop`` run of the six points: at 85 C within 3 % at g0/10 and
       11 % where the charge freezes; at -20 C within 13 % at g0/10 and 6 % at the freeze.
   * - F3
     - A gain switched after the settle leaves most of the settle gain's noise frozen.
     - high
     - No switched gain is built. The case is wider than a switched gain: with one gain, the
       charge still freezes near the start of the ramp (0.27 g0 to g0), not at g0/10, and
       its noise there is 4 to 14 e- higher. The noise bench finds the freeze point from the
       column's own ramp (tau against t_e) and the own rows count the charge there.
     - noise bench in run M: tau and t_e at g0 and at g0/10, the g of the freeze, and
       vn_freeze_e, which noise_electrons and noise_electrons_tt judge.
   * - F4
     - Converter, dark frame. A dark pixel's difference spreads to both sides of zero and
       would wrap.
     - high
     - For the converter, which is not built and stands in signoff/pending.
     - none yet.
   * - F5
     - en dropped between two rows. fb sat at 0 V through sleep and wake, so the first signal
       sample read about 130 mV low.
     - medium
     - The clamp holds fb from the wake on. The precharge no longer holds fb at 0 V asleep,
       because the starved release of its gate then delayed fb past the first sample at ss,
       85 C (0.58 mV in a run of the six points). Asleep, fb floats. It droops toward 0.5 V
       through the amplifier's mirror within microseconds, and over a long sleep the drains'
       junctions pull it toward vdd. The clamp takes it from either at the wake.
     - sleep bench, own row sleep_row in run M: 0.085 to 0.138 mV against 0.2 mV. Before
       the third attempt it was 0.065 to 0.211 mV, missed at tt and ss, -20 C by the sink's
       bias still settling after ready; the vbn decoupling is now half (400 um^2 of gate), for
       0.5 e- more charge noise at 85 C (note on reset noise in charge, Clamp at the wake).
