Column loop
===========

These notes keep the design failures met while the loop of pixel, column line and column
amplifier was brought up at the schematic level. Each figure names the bench and corner that
gave it.

Reset conductance far above the first estimate
----------------------------------------------

- Seen: ``signoff sim ... loop`` gave g0 of 280 to 940 nS for Mrst at W 0.42 um, L 4 um, with a
  W 4 um follower, against the 11 nS that the budget assumed. The photodiode settles at about
  1.06 to 1.16 V, which puts Mrst near threshold rather than deep in subthreshold.
- Cause: the follower's VGS at 10 uA sets the photodiode level, and 100 mV of photodiode level
  moves g0 about threefold (``python3 tools/mrst_sweep.py``).
- Fix: the follower is W 24 um and the column sink 5 uA, which lowers the reset level by about
  80 mV. g0 is now 19 to 177 nS over corners and temperature (loop bench). Settling is no longer
  a concern at this g0, and the photodiode pole at g0/10 stays below the amplifier pole.

Plain five-transistor amplifier unstable in the loop
----------------------------------------------------

- Seen: with a 16 uA five-transistor OTA and long devices, the loop gain at g0 was 41 to 44 dB
  and the phase margin -13 to -20 degrees (loop bench at g0, tt, -20 and 85 C).
- Cause: the output resistance of a long-channel OTA puts its output pole below the photodiode
  pole. The loop only suppresses reset noise while the photodiode pole is dominant, which needs
  an amplifier gain near 6 with an output pole of several MHz on 0.55 pF.
- Fix: a 120 kohm res_high_po from the output to the mirror node sets the gain near 7. It
  carries no current at balance. Phase margin at g0/10 is now 67 to 87 degrees and the noise
  178 to 195 uV at 85 C (loop and noise benches).

Reset level pulled by the mirror's balance voltage
--------------------------------------------------

- Seen: with the low gain, the column reset level at ff, 85 C was 30 mV above the reference
  (frame bench), beyond the 25 mV function row.
- Cause: the error is (Vpd - Vbal)/A. The mirror's VGS rises with temperature because the bias
  current is PTAT, while the photodiode level falls.
- Fix: the mirror is W 5.5 um, L 8 um, which lowers its overdrive and its temperature
  coefficient. Vbal is 0.84 to 0.91 V at 27 C (colamp bench), below the reset level of 0.93 to
  1.02 V, and the input error that this leaves offsets the step at release (about +10 mV at
  the column, the same at every corner). The reset error is now at most 12.4 mV over corners
  (frame bench).

Tail headroom at the slow corner
--------------------------------

- Seen: at ss, 1.7 V, -20 C the tail node sat at 1.59 V, so the tail source had 0.1 V and gave
  11 uA of its 16 uA.
- Cause: the input pair's body at vdd raised its threshold by the body effect.
- Fix: the pair's body is tied to the tail, which gains about 70 mV, and the pair is W 40 um,
  L 0.4 um for a gm/ID near 20.

Leakage of short logic devices
------------------------------

- Seen: an L 0.15 um pfet in a control buffer leaks about 30 nA at ff, 1.9 V, 85 C (start-up
  bench of the bias).
- Fix: every control buffer in the column uses L 0.5 um.

Tail current short of its ratio
-------------------------------

- Seen: the OTA tail, drawn as one W 40 um pfet from vbp, carried 13.6 uA at tt, 27 C instead
  of ten bias units (wake bench, colamp supply current).
- Cause: a wide pfet carries less current per um than the W 4 um unit, so a single wide device
  does not mirror the unit by its width ratio.
- Fix: the tail is ten fingers of the unit's width (W 40 um, nf 10), and the power gate is
  W 8 um. The mirror was widened afterwards to re-centre the reset level.

Bias kicked by the column
-------------------------

- Seen: after ready, the unit currents on vbp and vbn stepped by up to 5.7 % when sel first
  switched the pixel onto the column (wake bench, ss, -20 C).
- Cause: col jumps by up to 1 V on the first row after sleep. The tail node couples this into
  vbp, which had no decoupling, and the sink's channel charge couples it into vbn.
- Fix: 300 um^2 of PMOS gate decouples vbp in kr_bias. The bias error after ready is now 3.6 to
  4.1 % (wake bench), nearly all of it from vbn. The unit currents are read through a 20 ns
  filter, so each replica's own gate-charge current (under 1 ns) is not counted.

Step at release against reset device length
-------------------------------------------

- Run by hand: the sigma bench without mismatch, with Mrst L of 4, 10 and 20 um in a copy of the
  cells, at tt and ff, 85 C.
- Result: the column step at release is 9.7, 25.9 and 49.9 mV at tt and 11.4, 29.8 and 58.9 mV at
  ff, 85 C. L 4 um stays, as planned. The step at L 4 um is larger than the 1 mV first estimated,
  because the loop gain is near 7 rather than 10 and the overlap of Mrst adds a part that does
  not scale with L.

Photodiode node capacitance and the follower width
--------------------------------------------------

- Seen: the frame bench takes 9.36 fC off the photodiode for a swing of 250 mV, so the node
  holds about 37 fF while sel is high, of which 20 fF is the bench's photodiode. The rest is
  the W 24 um follower, which also shows as the 0.15 V jump of pd when sel falls. The noise
  figure in uV alone does not show this.
- Fix: the frame bench prints the node capacitance as charge over swing
  (pd_cap_ff), 37.38 to 37.48 fF at tt, -20, 27 and 85 C
  (``signoff sim signoff/kavel_reset.toml frame --corner tt -j 1 --out build/helper_x/frame_tt``).
  The noise bench measures the same node with a third pixel, with its reset device off and its
  photodiode held at the loop's level, from the current at 100 kHz. From that capacitance,
  the follower gain and the run's temperature, its post script gives the conversion gain at
  the column, the reset noise in electrons and its ratio to kT/C of the node.

.. list-table::
   :header-rows: 1

   * - point
     - node (fF)
     - follower gain
     - conversion gain (uV/e-)
     - noise (uV rms)
     - noise (e- rms)
     - noise over kT/C
   * - tt, 27 C
     - 37.04
     - 0.860
     - 3.72
     - 156.1
     - 36.1
     - 0.47
   * - ss, 85 C
     - 36.70
     - 0.855
     - 3.73
     - 195.1
     - 44.7
     - 0.53
   * - ff, 85 C
     - 37.29
     - 0.859
     - 3.69
     - 177.6
     - 41.3
     - 0.49

The figures come from ``signoff sim signoff/kavel_reset.toml noise --corner tt --at temp=27
-j 1 --out build/helper_x/noise_tt27`` and ``signoff sim signoff/kavel_reset.toml noise
--corner ss,ff --at temp=85 -j 1 --out build/helper_x/noise_ssff85``. The probe pixel is not
part of the loop, and vn_pd_uv at ss, 85 C is 195.1 uV with and without it (the deck before
the probe was added, run from a copy under build/helper_x/noise_orig).

We then ran a pixel-sized follower by hand: a copy of the cells in build/helper_x/w2/cells
with XMsf at W 2 um (ad and as 0.58, pd and ps 4.58), and a copy of the configuration that
points at it, at ss, 85 C::

    signoff sim build/helper_x/w2/kavel_reset_w2.toml loop noise --corner ss --at temp=85 \
        -j 1 --out build/helper_x/w2_run
    signoff sim build/helper_x/w2/kavel_reset_w2.toml frame --corner ss --at temp=85 \
        -j 1 --out build/helper_x/w2_frame

The W 24 um column ran with the same commands on signoff/kavel_reset.toml (noise_ssff85 above,
loop_locked85, given in the Crossings note, and frame_ss85 for the frame bench).

.. list-table::
   :header-rows: 1

   * - ss, 85 C
     - W 24 um
     - W 2 um
   * - node, noise bench (fF)
     - 36.70
     - 21.60
   * - node, frame bench (fF)
     - 37.08
     - 21.77
   * - photodiode level (V)
     - 0.955
     - 1.088
   * - g0 (nS)
     - 177
     - 752
   * - phase margin (deg)
     - 66.8
     - 16.3
   * - conversion gain at the column (uV/e-)
     - 3.73
     - 6.38
   * - noise (uV rms)
     - 195.1
     - 480.9
   * - noise (e- rms)
     - 44.7
     - 64.8
   * - noise over kT/C
     - 0.53
     - 1.00

The small follower takes the node down to 21.6 fF and raises the conversion gain 1.7 times,
but its VGS is higher, so the photodiode sits 133 mV higher and g0 rises fourfold. The
photodiode pole then passes the amplifier's output pole (x L0 1.12), the margin falls to
16 degrees, and the loop no longer suppresses anything: the noise is kT/C of the smaller node,
45 % more electrons than with the wide follower. The full-scale frame also swings 430 mV on the
smaller node, outside the 225 to 275 mV of signal_pd_swing, because that row is set for the
present node. The reset error (12.0 mV) still meets its row.

The W 24 um follower stays. A smaller follower would need the photodiode level brought down
by other means, and the amplifier pole moved up with the higher g0, before it pays.

Lag below the bench's resolution
--------------------------------

- Seen: lag_mv printed exactly 0 at every corner and temperature, so the bench could not be
  told apart from one that is blind to lag.
- Cause: ngspice's meas keeps seven significant digits, which is 1 uV for a level above 1 V and
  0.1 uV below. The bright and dark columns settle to the same level within that.
- Fix: the lag bench prints both reset levels with all seven digits (reset_bright_v and
  reset_dark_v). They agree in every digit at tt, ss and ff, -20 and 85 C, for example
  9.660923e-01 V at ss, 85 C and 1.022117 V at ss, -20 C
  (``signoff sim signoff/kavel_reset.toml lag --corner tt,ss,ff -j 2 --out
  build/helper_x/lag_corners``). The bench's resolution of lag_mv is thus 0.001 mV.
- Check: with the settle phase of the sequencer cut to 2 cycles, the bench shows a lag. The
  d_cosim library was built from a copy of rtl/kr_seq_cosim.sv that passes SETTLE_CYCLES
  through to kr_seq, in build/helper_x/settle2/lib.obj::

      ngspice vlnggen -- --top-module kr_seq_cosim -GSETTLE_CYCLES=2 \
          /work/main/build/helper_x/settle2/kr_seq_cosim.sv /work/main/rtl/kr_seq.sv

  The copy of the deck (build/helper_x/settle2/lag_s2.sp) loads that library, has the light
  moved to 11.2 to 20.2 us so that it still falls in the first integration, and stops at
  28.2 us, because the row is 5.8 us shorter. It ran with
  ``signoff sim build/helper_x/settle2/lag_s2.toml lag --corner tt,ss --at temp=27,-20 -j 2
  --out build/helper_x/lag_settle2``.

.. list-table::
   :header-rows: 1

   * - settle of 2 cycles
     - reset_bright_v (V)
     - reset_dark_v (V)
     - lag_mv
   * - tt, 27 C
     - 1.046455
     - 0.9818645
     - 64.59
   * - tt, -20 C
     - 1.107500
     - 1.013829
     - 93.67
   * - ss, 27 C
     - 1.041401
     - 1.007517
     - 33.88
   * - ss, -20 C
     - 1.104431
     - 1.021141
     - 83.29

With 0.2 us of settling the bright column starts the ramp 63 to 123 mV above the dark one, and
the ramp does not pull it back. The 6 us settle phase removes all of it.
