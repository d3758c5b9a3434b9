Crossings
=========

The locked corners move supply and passives together with the process: ss at 1.7 V with
resistors and capacitors high, ff at 1.9 V with them low. We also ran the column at the
crossings, where supply or passives go against the transistors. These runs are not in CI.
They were made first on the schematic, before the blocks were drawn, and then again on the
extracted blocks after the ramp capacitor had changed (Drawn blocks, below).
Their corners are in ``signoff/crossings/kavel_reset_crossings.toml``, which does not include
the locked limits, so the figures below were read against the locked rows by hand.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - res and cap
   * - ss_vdd_high
     - ss
     - 1.9 V
     - high
   * - ff_vdd_low
     - ff
     - 1.7 V
     - low
   * - ss_rc_low
     - ss
     - 1.7 V
     - low
   * - ff_rc_high
     - ff
     - 1.9 V
     - high

Each block was run with its shortest bench, at -20 and 85 C:

- loop for the amplifier with the pixel, load and bias,
- ramp for the ramp generator,
- startup for the bias,
- frame for the whole column with its sequencer,
- noise for the reset noise.

The figures come from two runs::

    signoff sim signoff/crossings/kavel_reset_crossings.toml loop ramp startup \
        --corner ss_vdd_high,ff_vdd_low,ss_rc_low,ff_rc_high --at temp=-20,85 \
        -j 2 --out build/helper_x/cross_small
    signoff sim signoff/crossings/kavel_reset_crossings.toml frame noise \
        --corner ss_vdd_high,ff_vdd_low,ss_rc_low,ff_rc_high --at temp=-20,85 \
        -j 2 --out build/helper_x/cross_big

The lag, wake, supply, powerdown, sigma and colamp benches were not run at the crossings.

Results
-------

The limits are those of the locked rows (function, signal_pd_swing, signal_follower_gain,
phase_margin, noise, ramp_slope, ramp_reach and bias_startup). The noise row holds at 85 C only.
The -20 C noise figures are given for comparison.

.. list-table::
   :header-rows: 1

   * - point
     - reset error (mV)
     - pd swing (mV)
     - follower gain
     - phase margin (deg)
     - noise (uV rms)
     - ramp slope (V/us)
     - ramp reach (us)
     - start-up current (uA)
   * - limit
     - at most 25
     - 225 to 275
     - at least 0.8
     - at least 50
     - at most 250 at 85 C
     - 0.325 to 0.675
     - at most 5.6
     - at least 0.5
   * - ss_vdd_high, -20 C
     - 11.75
     - 252.1
     - 0.858
     - 85.9
     - 131.0
     - 0.396
     - 4.07
     - 1.58
   * - ss_vdd_high, 85 C
     - 1.13
     - 252.6
     - 0.854
     - 71.6
     - 184.9
     - 0.345
     - 4.67
     - 2.04
   * - ff_vdd_low, -20 C
     - 7.38
     - 247.4
     - 0.858
     - 83.4
     - 133.7
     - 0.638
     - 2.57
     - 2.04
   * - ff_vdd_low, 85 C
     - 8.60
     - 248.1
     - 0.853
     - 69.8
     - 186.5
     - 0.646
     - 2.57
     - 2.62
   * - ss_rc_low, -20 C
     - 8.55
     - 252.0
     - 0.856
     - 80.9
     - 141.7
     - 0.584
     - 2.83
     - 2.10
   * - ss_rc_low, 85 C
     - 5.68
     - 252.7
     - 0.850
     - 66.7
     - 195.3
     - 0.524
     - 3.18
     - 2.70
   * - ff_rc_high, -20 C
     - 10.91
     - 247.5
     - 0.859
     - 90.4
     - 105.3
     - 0.426
     - 3.78
     - 1.54
   * - ff_rc_high, 85 C
     - 3.62
     - 248.0
     - 0.855
     - 75.2
     - 175.8
     - 0.423
     - 3.81
     - 1.98

Every block works at every crossing, and every figure meets its locked limit, so no cell was
changed. The noise stretch goal of 170 uV is missed at 85 C at every crossing, as it is at the
locked corners. It gates nothing.

What the figures mean
---------------------

- Reset error. The largest, 11.75 mV at ss_vdd_high, -20 C, is close to the 12.4 mV of the
  locked ss corner at -20 C. The error follows (Vpd - Vbal)/A, which moves with temperature and
  process and hardly with the supply, because the amplifier's tail and mirror are biased from
  the beta multiplier and not from vdd.
- Phase margin. The least is 66.7 degrees at ss_rc_low, 85 C, where g0 is 235 nS, above the
  19 to 177 nS of the locked corners. Low resistors raise the bias current, so the sink draws
  more and the follower's VGS lifts the photodiode to 0.977 V, where Mrst conducts more. The
  amplifier's gain resistor is low at the same corner, which moves its pole up with the
  photodiode pole: the -135 degree point is at 1.16 MHz against 0.89 MHz at the locked ss
  corner, x L0 is 0.50 at both, and so is the margin (66.8 degrees at the locked ss corner,
  85 C, from ``signoff sim signoff/kavel_reset.toml loop --corner ss,ff --at temp=85 -j 2
  --out build/helper_x/loop_locked85``).
- Noise. The worst at 85 C is 195.3 uV at ss_rc_low, the same as the 195.1 uV of the locked ss
  corner, because it follows g0 and the bias noise. It is 44.7 electrons, 0.53 of kT/C of the
  36.7 fF node (noise bench).
- Ramp slope. The slowest is 0.345 V/us at ss_vdd_high, 85 C, with 6 % to spare, and the
  fastest 0.646 V/us at ff_vdd_low, 85 C, with 4 % to spare. The slope is set by the bias
  current and the MIM capacitor, so the passives matter and the supply does not: at 1.9 V the
  source has more headroom but the same gate drive from vbp.
- Ramp reach. The longest is 4.67 us against the 5.6 us of the 56-cycle ramp phase.
- Start-up. The least bias current is 1.54 uA at ff_rc_high, -20 C, where the resistor is high.
  The start-up circuit brings the bias up at every crossing, after the slow supply ramp and
  after the enable toggle alike.
- Photodiode node. The frame bench's charge over swing gives 37.0 to 37.8 fF at every crossing,
  so the signal rows see the same node as at the locked corners.

Drawn blocks
------------

The ramp capacitor went from 23.3 to 23 um square once the ramp bench loaded rg with a real
pixel (Layout, "Failures met while drawing"). On the schematic that faster ramp comes within
0.7 % of its upper limit at ff_vdd_low, 85 C (0.670 V/us, ``signoff sim
signoff/crossings/kavel_reset_crossings.toml ramp --corner ff_vdd_low --at temp=85``, run
while the configuration still listed the schematics). The configuration now gives every leaf
block its layout, as signoff/kavel_reset.toml does, and the five benches ran again on the
extracted blocks::

    signoff sim signoff/crossings/kavel_reset_crossings.toml frame noise loop ramp startup \
        --corner ss_vdd_high,ff_vdd_low,ss_rc_low,ff_rc_high --at temp=-20,85 \
        -j 7 --out build/crossings/drawn

.. list-table::
   :header-rows: 1

   * - point
     - reset error (mV)
     - pd swing (mV)
     - follower gain
     - phase margin (deg)
     - noise (uV rms)
     - ramp slope (V/us)
     - ramp reach (us)
     - start-up current (uA)
   * - ss_vdd_high, -20 C
     - 6.03
     - 237.1
     - 0.860
     - 85.5
     - 125.1
     - 0.390
     - 4.14
     - 1.56
   * - ss_vdd_high, 85 C
     - 5.74
     - 237.4
     - 0.854
     - 71.4
     - 176.9
     - 0.340
     - 4.75
     - 2.01
   * - ff_vdd_low, -20 C
     - 2.26
     - 233.1
     - 0.859
     - 83.0
     - 127.3
     - 0.622
     - 2.64
     - 2.01
   * - ff_vdd_low, 85 C
     - 12.54
     - 233.6
     - 0.853
     - 69.6
     - 178.0
     - 0.630
     - 2.64
     - 2.58
   * - ss_rc_low, -20 C
     - 3.26
     - 237.0
     - 0.858
     - 80.4
     - 135.5
     - 0.570
     - 2.90
     - 2.07
   * - ss_rc_low, 85 C
     - 9.84
     - 237.6
     - 0.851
     - 66.3
     - 187.4
     - 0.511
     - 3.26
     - 2.66
   * - ff_rc_high, -20 C
     - 5.21
     - 233.1
     - 0.861
     - 90.0
     - 100.7
     - 0.420
     - 3.84
     - 1.52
   * - ff_rc_high, 85 C
     - 8.26
     - 233.6
     - 0.856
     - 75.0
     - 167.5
     - 0.416
     - 3.88
     - 1.95

Every figure meets its locked limit on the drawn blocks. The ramp slope spans 0.340 to
0.630 V/us, 4.5 % above the lower limit and 6.7 % below the upper one, and the photodiode swing
233 to 238 mV on the node of 39.4 to 40.2 fF. The noise stretch is still missed, at up to
187 uV.

Neutralising capacitance and degenerated sink
---------------------------------------------

The pixel, the amplifier, the load and the bias changed for the noise step (Reset noise in
charge), and the sequencer's settle grew to 90 cycles. The crossings ran again on the extracted
blocks, with the lag, wake and readout benches added to the configuration, because the soft
release of the precharge, the sink's degeneration and the vbn diode depend on the bias current
and the passives::

    signoff sim signoff/crossings/kavel_reset_crossings.toml frame noise loop ramp startup \
        lag wake readout --corner ss_vdd_high,ff_vdd_low,ss_rc_low,ff_rc_high \
        --at temp=-20,85 -j 4 --out build/crossings/noise_step

The limits are the locked rows' and our own rows' (phase_margin_g0 at least 45 degrees,
noise_electrons at most 30 e- at 85 C, load_sink 3.5 to 8.5 uA). The -20 C charge figures are
given for comparison.

.. list-table::
   :header-rows: 1

   * - point
     - reset error (mV)
     - lag (mV)
     - margin at g0 (deg)
     - g0 (nS)
     - noise (uV, e- rms)
     - wake bias (%)
     - sink at the bottom (uA)
   * - ss_vdd_high, -20 C
     - 9.70
     - 0
     - 114.3
     - 26.6
     - 79.5, 22.2
     - 3.33
     - 3.67
   * - ss_vdd_high, 85 C
     - 0.17
     - 0
     - 63.6
     - 115.6
     - 100.6, 28.1
     - 1.50
     - 4.71
   * - ff_vdd_low, -20 C
     - 6.23
     - 0
     - 109.2
     - 39.3
     - 79.1, 22.5
     - 1.35
     - 4.82
   * - ff_vdd_low, 85 C
     - 5.40
     - 0
     - 59.5
     - 162.5
     - 101.1, 28.7
     - 0.77
     - 6.14
   * - ss_rc_low, -20 C
     - 7.89
     - 0
     - 92.1
     - 68.3
     - 82.5, 23.1
     - 1.12
     - 4.68
   * - ss_rc_low, 85 C
     - 3.70
     - 0
     - 46.7
     - 241.8
     - 107.1, 29.9
     - 0.89
     - 5.98
   * - ff_rc_high, -20 C
     - 8.32
     - 0.006
     - 129.9
     - 14.9
     - 72.7, 20.6
     - 3.70
     - 3.68
   * - ff_rc_high, 85 C
     - 1.67
     - 0
     - 80.4
     - 70.3
     - 95.6, 27.1
     - 2.05
     - 4.72

Every figure meets its limit. The tight ones:

- ss_rc_low, 85 C has the highest g0 (242 nS), so its margin at g0 is the least, 46.7 degrees,
  and its noise the most, 29.9 e-. Both are within 1 % of those of the locked ss corner at
  85 C.
- ff_rc_high, -20 C has the lowest g0 (14.9 nS) and a low bias current, which slows both the
  reset device and the soft release. It is the point that set the 90-cycle settle and XMqr's
  L 11.5 um (Reset noise in charge, "Lag after a bright frame"). Its lag is 0.006 mV.
- The photodiode swing is 246.5 to 250.7 mV, the follower gain 0.843 to 0.860, the phase margin
  at g0/10 at least 122 degrees, the ramp slope 0.340 to 0.630 V/us with reach at most 4.75 us,
  and the start-up current at least 1.52 uA.

The supply, power-down, sigma, colamp and model benches were not run at the crossings.

Clamp and full fb line
----------------------

The amplifier gained the clamp, its replica follower and a shorter gain resistor, the benches the
500-row fb line, and the sequencer a 150-cycle settle (Reset noise in charge, "Charge on a
full-height column"). The crossings ran again on the extracted blocks for the benches that the
change touches, with ``signoff sim signoff/crossings/kavel_reset_crossings.toml BENCH --at
temp=-20,85`` for frame, lag, loop and noise, by hand and not in CI. The crossings configuration
runs no post script, so the noise is V(pd) only.

.. list-table::
   :header-rows: 1

   * - point
     - function (mV)
     - lag (mV)
     - lag after overexposure (mV)
     - margin at g0 (deg)
     - margin at g0/10 (deg)
     - noise V(pd) (uV)
   * - ss_vdd_high, -20 C
     - 10.64
     - 0
     - 0
     - 79.93
     - 135.7
     - 84.84
   * - ss_vdd_high, 85 C
     - 4.393
     - 0
     - 0.0001
     - 50.08
     - 99.19
     - 122.6
   * - ff_vdd_low, -20 C
     - 6.114
     - 0.0001
     - 0.0001
     - 74.35
     - 129.5
     - 86.14
   * - ff_vdd_low, 85 C
     - 12
     - 0
     - 0.0001
     - 48.63
     - 93.68
     - 126.4
   * - ss_rc_low, -20 C
     - 7.178
     - 0
     - 0
     - 63.93
     - 119.3
     - 93.63
   * - ss_rc_low, 85 C
     - 10.36
     - 0
     - 0.0001
     - 47.64
     - 84.56
     - 139.6
   * - ff_rc_high, -20 C
     - 9.605
     - 0.0013
     - 0.0724
     - 94.52
     - 146.4
     - 69.18
   * - ff_rc_high, 85 C
     - 5.653
     - 0.0001
     - 0.0001
     - 55.13
     - 112
     - 110.8

Every figure meets its limit. The margin at g0 is least at ss_rc_low, 85 C, and the lag after
overexposure most at ff_rc_high, -20 C, where g0 is lowest. The ramp, start-up, wake, readout,
supply, power-down, sigma, rows, sleep and model benches were not run at the crossings for this
change.

Charge where it freezes, and the halved vbn decoupling, at the crossings
--------------------------------------------------------------------------

When the own rows in electrons moved to the charge where it freezes on the ramp, and half the
vbn decoupling in kr_bias became spare gates, the benches that the bias change reaches and that
the crossings configuration holds were rerun at the four crossings, -20 and 85 C, on the
extracted blocks with the new kr_bias::

    signoff sim signoff/crossings/kavel_reset_crossings.toml noise startup wake \
        --at temp=-20,85 -j 6 --out build/scratch/xb

.. list-table:: Charge, wake and start-up at the crossings
   :header-rows: 1

   * - crossing
     - g at the freeze over g0, 85 C
     - charge where it freezes, 85 C (e-)
     - where it freezes, -20 C (e-)
     - V(pd), 85 C (uV)
     - wake bias error, worst (%)
     - start-up current, least (uA)
   * - ss_vdd_high
     - 0.43
     - 58.7
     - 43.8
     - 123.8
     - 2.37
     - 1.56
   * - ff_vdd_low
     - 0.54
     - 62.9
     - 45.0
     - 127.7
     - 1.93
     - 2.01
   * - ss_rc_low
     - 0.30
     - 60.6
     - 48.5
     - 141.3
     - 1.90
     - 2.07
   * - ff_rc_high
     - 0.88
     - 61.0
     - 41.3
     - 111.5
     - 2.41
     - 1.52

Wake-up is 2.793 us at every crossing, against 3 us, and the bias error at ready at most
2.41 %, against 5 %. V(pd) holds the locked 250 uV with 141.3 uV at worst. The charge where it
freezes is 62.9 e- at worst (ff_vdd_low, 85 C), 0.4 e- above run M's worst point, and misses the
own row's 30 e-, which stands in signoff/pending. The crossings configuration has no sleep
bench, so sleep_row was not run at the crossings; the frame, lag, loop, ramp and readout
benches were not rerun for this change, which touches only vbn's decoupling.

Array edge blocks
-----------------

The array's two new edge blocks ran their own benches at the four crossings, at -20 and 85 C, on
their extractions::

    signoff sim signoff/crossings/kavel_reset_crossings.toml rowramp rowdrv \
        --corner ss_vdd_high,ff_vdd_low,ss_rc_low,ff_rc_high --at temp=-20,85

kr_rowramp's slope on sixteen reset gates spans 0.348 V/us (ss_vdd_high, 85 C) to 0.630 V/us
(ff_vdd_low, 85 C), against 0.325 to 0.675, and it reaches 1.6 V in 4.65 us at worst, against
5.6 us. kr_rowdrv's slower edge is 3.15 ns at worst (ss_rc_low, -20 C), against 10 ns. The
column's benches were not rerun at the crossings after the row driver left the pixel, and the
array itself was not run there.
