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
- Cause: the input pair's body at vdd raised its |Vt| by the body effect.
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
