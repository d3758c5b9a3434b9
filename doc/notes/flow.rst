Sequencer flow
==============

``make flow`` runs ``flow/run_flow.py``, which takes ``rtl/kr_seq.sv`` through the stock
OpenROAD-flow-scripts flow on sky130hd in ``build/flow``. The configuration is
``flow/config.mk`` and the constraints are ``flow/kr_seq.sdc``. The flow repairs timing at the
slow (ss, 1.60 V, 100 C) and the fast (ff, 1.95 V, -40 C) Liberty, with a hold margin of
0.1 ns. The SDC sets the 100 ns bench clock, a derate of 0.95 early and 1.05 late, and port
delays. The enable has a 10 ns bound and no hold check, because it is released with no regard
to the clock and only the synchroniser's first flop can catch it. After the flow, the script
loads one corner's Liberty at a time into OpenROAD with ``flow/corner_slack.tcl``, which is how
sign-off times the corners. It then reads the routing DRC and antenna counts, the slack, the
cell count, the area and the power from the flow's own reports. A figure that it cannot find
stops it with an error.

In run M the flow gives no violation, 9.48 ns of setup slack at the slow corner and 0.16 ns of
hold slack at the fast one, on 108 cells and 1139 um^2. The worst setup path starts at the
enable, so the figure is set by its 10 ns bound. The power, 22.1 uW slow and 31.1 uW fast, uses
the flow's default switching activity, and the SPEF uses the platform's nominal RC rules at
both corners.

Failures met
------------

- Yosys's built-in reader stopped at the sequencer's ``function automatic int``. Fix: the flow
  reads the RTL through slang (``SYNTH_HDL_FRONTEND = slang``).
- A planted sequencer fault would not have counted as caught. ``make seq-test`` exited 1 when
  the Icarus bench found failures, and sign-off takes a failing command as a crash, which is no
  catch. Fix: the target exits 0 whenever the bench printed its failures line, and the row
  sequencer_bench judges the count. The target still fails when the bench prints no such line.
  tests/test_seq.py checks the count itself.
