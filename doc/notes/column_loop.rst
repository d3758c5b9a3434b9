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
  80 mV. g0 is now 20 to 190 nS over corners and temperature (loop bench). Settling is no longer
  a concern at this g0, and the photodiode pole at g0/10 stays below the amplifier pole.

Plain five-transistor amplifier unstable in the loop
----------------------------------------------------

- Seen: with a 16 uA five-transistor OTA and long devices, the loop gain at g0 was 41 to 44 dB
  and the phase margin -13 to -20 degrees (loop bench at g0, tt, -20 and 85 C).
- Cause: the output resistance of a long-channel OTA puts its output pole below the photodiode
  pole. The loop only suppresses reset noise while the photodiode pole is dominant, which needs
  an amplifier gain near 6 with an output pole of several MHz on 0.55 pF.
- Fix: a 120 kohm res_high_po from the output to the mirror node sets the gain. It carries no
  current at balance. Phase margin at g0/10 is now 73 to 92 degrees and the noise 182 to 199 uV
  at 85 C (loop and noise benches).

Reset level pulled by the mirror's balance voltage
--------------------------------------------------

- Seen: with the low gain, the column reset level at ff, 85 C was 30 mV above the reference
  (frame bench), beyond the 25 mV function row.
- Cause: the error is (Vpd - Vbal)/A. The mirror's VGS rises with temperature because the bias
  current is PTAT, while the photodiode level falls.
- Fix: the mirror is W 3.5 um, L 8 um, which lowers its overdrive and its temperature
  coefficient and centres Vbal on the photodiode level. The reset error is now -14 to +17 mV
  over corners (frame bench). About +10 mV of it is the photodiode step at release, which is
  the same at every corner.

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
