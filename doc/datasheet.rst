kavel-reset active-reset pixel column
=====================================

kavel-reset is one column of a low-light image sensor on SKY130: a pixel with a PMOS reset
device, a column reset amplifier, a ramp generator, a column sink and a bias, run by a row
sequencer. During reset the pixel's follower, the column line and the bandlimited amplifier
form a loop that drives the reset device's drain and holds the column on the 0.45 V
reference. A 6 fF metal capacitance from the drain line to the photodiode neutralises the
reset device's channel charge. The loop keeps regulating while a 0.5 V/us ramp tapers the reset
gate off. Between resets the amplifier clamps the drain line, which the column's 500 rows
share, at one level, so every sample reads only the charge that its own reset left. That charge
freezes near the start of the ramp and carries about 0.64 of the node's kT/C in rms, 55 e- at
27 C, with no lag.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - vref
     - input
     - column reset reference, 0.45 V
   * - col
     - output
     - column line, carries the signal sample and then the reset sample
   * - pd
     - analog
     - photodiode node, a 20 fF photodiode with its photocurrent
   * - fb
     - analog
     - amplifier output and the reset devices' drain line, bandlimited by its own MIM and the line
   * - rg
     - analog
     - ramp output to the row's reset gates
   * - clk
     - input
     - sequencer clock, 10 MHz, stopped while en is low
   * - en
     - input
     - enable; low puts the column asleep and resets the sequencer asynchronously
   * - wake, sel, pre, clear, loop, clamp
     - sequencer outputs
     - bias and amplifier on, row select, precharge, ramp clear, amplifier on the column line,
       amplifier on its replica follower (fb clamp)
   * - shs, shr, ready
     - sequencer outputs
     - signal and reset sample strobes, column ready after wake-up

Row cycle
---------

After en rises, the sequencer wakes the column for 25 cycles, then repeats the row cycle below.
The times are at the 10 MHz clock.

.. list-table::
   :header-rows: 1

   * - phase
     - cycles
     - time (us)
     - sel
     - pre
     - clear
     - loop
     - clamp
     - strobe
   * - signal sample
     - 4
     - 0.4
     - high
     - low
     - low
     - low
     - high
     - shs for the first 3 cycles
   * - precharge
     - 5
     - 0.5
     - high
     - high
     - high
     - high
     - low
     -
   * - settle
     - 150
     - 15.0
     - high
     - low
     - high
     - high
     - low
     -
   * - ramp
     - 56
     - 5.6
     - high
     - low
     - low
     - high for 46 cycles, then low
     - low for 46 cycles, then high
     -
   * - reset sample
     - 2
     - 0.2
     - high
     - low
     - low
     - low
     - high
     - shr for the first cycle
   * - integrate
     - 100
     - 10.0
     - low
     - low
     - low
     - low
     - high
     -

The row cycle is 317 cycles, 31.7 us. The integration length is the sequencer's parameter
INTEGRATE_CYCLES. While clamp is high the amplifier holds fb at the level where its replica
follower's source sits on vref, so every sample sees the same fb. clamp is also high through
the wake. Asleep, pre is low and fb floats, and the clamp takes it back at the wake.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
   * - supply vdd (V)
     - 1.7
     - 1.8
     - 1.9
   * - temperature (C)
     - -20
     - 27
     - 85
   * - clock (MHz)
     -
     - 10
     -
   * - reference vref (V)
     -
     - 0.45
     -
   * - column line, row line (pF)
     -
     - 1, 0.05
     -
   * - fb line: wire and drains (pF), other rows
     -
     - 0.5, 499 pixels (4.9 pF in all)
     -
   * - photodiode swing at full scale (V)
     -
     - 0.25
     -

Electrical characteristics
--------------------------

Min and max are over the slow, typical and fast corners (1.7, 1.8 and 1.9 V), each at -20 and
85 C, or over the points that the row names. Typical is tt, 1.8 V, 27 C. The margin is the
worst figure's distance to its limit, in the row's unit. Each figure comes from
the named run on the extracted leaf blocks, unless marked as the model, the drawn column or the
RTL. Runs: M is ``signoff run signoff/kavel_reset.toml``, T is ``signoff sim
signoff/kavel_reset.toml BENCH --corner tt --at temp=27``, and DS is ``make datasheet-plots``.
Noise is an estimate from .noise, because ngspice devices are silent in transient.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - typ
     - max
     - limit
     - margin to the limit
     - run
   * - reset level less 0.45 V, after a full-scale frame (mV)
     - 2.93
     - 1.21
     - 12.5
     - 25
     - 12.5
     - M, T
   * - lag, after full scale against after dark (mV)
     - 0
     - 0
     - 0.0001
     - 0.2
     - 0.2
     - M, T
   * - lag after a frame at twenty times full scale (mV)
     - 0
     - 0
     - 0.0002
     - 0.2 (own row)
     - 0.2
     - M, T
   * - lag over 1000 random frames, worst step (mV)
     -
     - 0.000002
     -
     - 0.2
     - 0.2
     - model, ``make model-lag``
   * - reset noise V(pd), g0/10, 10 Hz to 100 MHz (uV rms)
     - 115 (ff 85 C)
     - 102
     - 138 (ss 85 C)
     - 250 at 85 C
     - 112 (32 to the 170 uV stretch)
     - M at 85 C, T
   * - reset noise as charge where it freezes on the ramp (e- rms)
     - 59.1 (ss 85 C)
     - 54.6
     - 62.5 (ff 85 C)
     - 30 at 85 C, 25 at tt 27 C (own rows, missed)
     - missed by 32.5 at 85 C and by 29.6 at tt 27 C
     - M at 85 C and tt 27 C
   * - reset noise as charge at g0/10, printed beside it (e- rms)
     - 48.9 (ff 85 C)
     - 43.4
     - 52.3 (ss 85 C)
     -
     - no row
     - M at 85 C and tt 27 C
   * - loop phase margin at g0/10, 500-row fb line (deg)
     - 86.1
     - 116
     - 142
     - 50
     - 36.1
     - M, T
   * - loop phase margin at g0, rg at 0 V (deg)
     - 47.4 (ss 85 C)
     - 59.5
     - 91.6
     - 45 (own row)
     - 2.4
     - M, T
   * - another row across one row cycle, two seeds (mV)
     - 0.005
     - 0.007
     - 0.009 (ss 85 C)
     - 0.2 (own row)
     - 0.191
     - M, T
   * - row after sleep against the same light without sleep (mV)
     - 0.073
     - 0.080
     - 0.119 (ss 85 C)
     - 0.2 (own row)
     - 0.081
     - M, T
   * - wake-up, en to ready (us)
     - 2.79
     - 2.79
     - 2.79
     - 3
     - 0.21
     - M, T
   * - bias error after ready (%)
     - 1.86
     - 2.06
     - 2.44 (ss -20 C)
     - 5
     - 2.56
     - M, T
   * - active supply current (uA)
     - 25.7 (tt -20 C)
     - 28.9
     - 32.8 (tt 85 C)
     - 40 at tt
     - 7.2
     - M, T
   * - power-down current, en low and clk stopped, analog blocks (uA)
     -
     - 0.0014
     - 0.0023 (ff 85 C)
     - 0.5 at ff 85 C
     - 0.498
     - M, T
   * - reset-level sigma over 20 seeds (mV)
     - 1.49
     - 1.54
     - 1.66
     - 6
     - 4.34
     - M, DS
   * - model less transistors, reset level (mV)
     - 0.031
     - 0.042
     - 0.481
     - 4
     - 3.52
     - model and M, DS
   * - bias start-up current (uA)
     - 1.53
     - 1.97
     - 2.63
     - at least 0.5
     - 1.03
     - M, T
   * - photodiode swing of the full-scale frame (mV)
     - 247
     - 249
     - 250
     - 225 to 275
     - 22
     - M, T
   * - follower gain between the samples
     - 0.847
     - 0.854
     - 0.859
     - at least 0.8
     - 0.047
     - M, T
   * - ramp slope, 0.1 to 1.0 V (V/us)
     - 0.334
     - 0.470
     - 0.638
     - 0.325 to 0.675
     - 0.009
     - M, T
   * - ramp reach to 1.6 V (us)
     - 2.52
     - 3.44
     - 4.95
     - 5.6
     - 0.65
     - M, T
   * - reset level less 0.45 V on the drawn column, fb line lumped (mV)
     -
     - 1.32
     -
     - 25
     - 23.7
     - drawn column, ``signoff run signoff/kavel_reset_column.toml``

A clock left running while en is low adds the sequencer's clock power, which the power-down
figure does not count.

The first reset after sleep and the wake-up figures come from the whole column with its
sequencer in d_cosim. The reset level is the column on the falling edge of shr. Every bench
that closes the loop carries the 500-row fb line (0.5 pF and 499 extracted pixels, 4.9 pF).

Noise in electrons
------------------

The specification's noise figure of 250 uV is set against kT/C of the 20 fF photodiode, 497 uV
at 85 C, and is read at the photodiode at g0/10. While sel is high, the follower, the wiring and
the 6 fF neutralising capacitance add to the node. Other rows move fb between a row's reset and
its next read, so the sensor reads the charge that the reset left, the noise of V(pd) - k V(fb).
The charge follows the loop only while its time constant is shorter than the time in which the
ramp takes g down by e, so it freezes near the start of the ramp, and at g0 itself where the
loop is slower than the ramp. The noise bench finds that point from the column's own ramp and
prints the charge there beside the charge at g0/10; the own rows count the first. Its script
converts both to electrons. These figures come from run M.

.. list-table::
   :header-rows: 1

   * - figure
     - ss 85 C
     - tt 85 C
     - ff 85 C
     - tt 27 C
   * - photodiode node, sel high (fF)
     - 44.8
     - 45.1
     - 45.4
     - 45.1
   * - k, fb to pd over the node
     - 0.138
     - 0.137
     - 0.136
     - 0.137
   * - conversion gain at the column (uV/e-)
     - 3.06
     - 3.05
     - 3.03
     - 3.06
   * - ramp slope at its start (V/us)
     - 0.337
     - 0.464
     - 0.641
     - 0.474
   * - charge time constant over the ramp's e-folding time of g, at g0
     - 0.22
     - 0.45
     - 0.90
     - 1.20
   * - g where the charge freezes, over g0
     - 0.27
     - 0.50
     - 0.91
     - 1
   * - reset noise as charge where it freezes (uV rms, e- rms)
     - 211, 59.1
     - 216, 60.8
     - 221, 62.5
     - 194, 54.6
   * - reset noise as charge at g0/10 (uV rms, e- rms)
     - 187, 52.3
     - 179, 50.3
     - 173, 48.9
     - 154, 43.4
   * - V(pd) at g0/10, the specification's figure (uV rms)
     - 138
     - 125
     - 115
     - 102
   * - charge where it freezes over kT/C of the node, rms
     - 0.64
     - 0.65
     - 0.67
     - 0.64
   * - V(pd) over the 497 uV of the specification
     - 0.28
     - 0.25
     - 0.23
     -

The locked noise row and its stretch of 170 uV hold on V(pd). The own rows in electrons, 30 e-
at 85 C and 25 e- at tt, 27 C, count the charge where it freezes and are missed by 32.5 and 29.6 e-.
The reference (Low Noise Readout using Active Reset for CMOS APS, Measured Results) measured 15
e- on 25.3 fF. The parts of the noise, the budget and the three attempts to lower it are in the
note on reset noise in charge.

Sixteen-column array
--------------------

kr_array repeats the pixel, the load and the amplifier sixteen times at the 20 um pitch and
shares one kr_rowramp, one kr_rowdrv and ten kr_bias tiles at its edge. Its rows are our own.
Run A is ``signoff run signoff/kavel_reset_array.toml``, on the flat extraction of the drawn
array. Min and max in run M are over the three corners at -20 and 85 C.

.. list-table::
   :header-rows: 1

   * - parameter
     - min
     - max
     - limit
     - margin to the limit
     - run
   * - worst column's reset level from 0.45 V, one row cycle (mV)
     - 2.80
     - 12.4 (ff 85 C)
     - 25
     - 12.6
     - M
   * - the same on the drawn array, flat extraction, tt 27 C (mV)
     - 1.27
     - 1.27
     - 25
     - 23.7
     - A
   * - sigma of the sixteen reset levels, two seeds (mV)
     - 1.89
     - 2.42 (tt -20 C)
     - 6
     - 3.58
     - M
   * - column 8, fifteen bright against fifteen dark neighbours (mV)
     - 0.0001
     - 0.0005 (ff -20 C)
     - 0.2
     - 0.1995
     - M
   * - the same on the drawn array, tt 27 C (mV)
     - 0.0003
     - 0.0003
     - 0.2
     - 0.1997
     - A
   * - another row on every fb line across one row cycle, two seeds (mV)
     - 0.0056
     - 0.019 (ss -20 C)
     - 0.2
     - 0.181
     - M
   * - rg slope on sixteen reset gates (V/us)
     - 0.341 (ss 85 C)
     - 0.640 (ff 85 C)
     - 0.325 to 0.675
     - 0.016
     - M
   * - clear to rg at 1.6 V (us)
     - 2.52
     - 4.87 (ss 85 C)
     - 5.6
     - 0.73
     - M
   * - en to ready (us)
     - 2.76
     - 2.76
     - 3
     - 0.24
     - M
   * - vbp and vbn unit current error after ready (%)
     - 3.11
     - 3.91 (ss -20 C)
     - 5
     - 1.09
     - M
   * - common charge noise over each column's own, 85 C
     - 0.077
     - 0.083 (ss 85 C)
     - 0.25
     - 0.167
     - M
   * - supply current for each column, signal to reset sample (uA)
     - 24.8 (tt -20 C)
     - 31.7 (tt 85 C)
     - 40 at tt
     - 8.3
     - M
   * - the same on the drawn array, tt 27 C (uA)
     - 28.0
     - 28.0
     - 40
     - 12.0
     - A
   * - supply current with en low, whole array (uA)
     - 
     - 0.031 (ff 85 C)
     - 8 at ff 85 C
     - 7.97
     - M

Each column keeps 57 to 61 e- rms of charge of its own at 85 C where the charge freezes, and the
part common to the columns is 4.7 to 4.8 e- rms. Another row's photodiode dips by up to 116 mV
while fb is precharged. The array's bright and dark frames run by ``make array-frame``; the
result is in the note on the array.

.. image:: datasheet/array_layout.png

The drawn array. Sixteen columns at the 20 um pitch on the left, the ten bias tiles in a row on
the right with the ramp and the row driver above them.

Sequencer
---------

The sequencer goes through the stock OpenROAD flow on sky130hd (``make flow``, run M) at the
10 MHz clock, with a 5 % derate and the slow (ss, 1.60 V, 100 C) and fast (ff, 1.95 V, -40 C)
Liberty. It routes with no DRC or antenna violation.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - worst setup slack (ns)
     - 9.39
     - 9.71
   * - worst hold slack (ns)
     - 0.64
     - 0.16
   * - power, the flow's default activity (uW)
     - 28.6
     - 40.4

It has 132 cells without fill and taps, on 1406 um^2. The worst setup path is the 10 ns bound
on the asynchronous en. The power uses the flow's default switching activity, not the row
cycle.

Plots
-----

All plots are written by ``tools/plot_datasheet.py`` through ``make datasheet-plots``.

.. image:: datasheet/frame_corners.png

The frame bench at each corner's own temperature, on the extracted blocks. The column starts
asleep with fb floating near vdd, the first reset after the wake brings pd to its level, the
pulsed light takes 0.25 V off the photodiode, and the second reset brings it back.

.. image:: datasheet/noise_cbl.png

Reset noise against the wire part of the fb line at ss, 85 C, beside the 499 other rows'
pixels. The model and the transistors are compared in the note on the column model.

.. image:: datasheet/lag_record.png

The model's reset level over 1000 frames of random exposure, from dark to twice full scale.

.. image:: datasheet/reset_seeds.png

The column reset level over 20 mismatch seeds at tt, 27 C.

.. image:: datasheet/layout.png

The drawn column. The amplifier, the sink and the pixel stack at a 20 um pitch on the left.
The row driver, the ramp and the bias sit at the array's edge on the right.
