Device sizing data
==================

We size the column devices with gm/ID. The look-up tables hold the terminal behaviour of
``sky130_fd_pr__nfet_01v8``, ``sky130_fd_pr__nfet_01v8_lvt`` and ``sky130_fd_pr__pfet_01v8``
from DC sweeps of the kit models in ngspice, and one look-up function reads them back. A second
sweep characterizes the pixel reset device Mrst as a switch near VDS = 0.

Building the tables
-------------------

The tables live in ``build/gmid/`` and are never committed. Both scripts run at most two ngspice
jobs at a time, each single-threaded in its own folder under ``build/gmid/runs/``.

==========================================  =================================================  ==========
Command                                     Output                                             Run time
==========================================  =================================================  ==========
``python3 tools/gmid.py``                   ``build/gmid/<device>.npz``                        about 35 s
``python3 tools/gmid.py --report``          the gm/ID and Vt tables below, on standard output  under 1 s
``python3 tools/mrst_sweep.py``             ``build/gmid/mrst/mrst.csv`` and ``mrst.rst``      about 20 s
``python3 -m pytest tests/test_gmid.py``    tests of the sweep, parse and look-up code         about 10 s
==========================================  =================================================  ==========

The gm/ID sweep covers:

- every device at W = 2 um, in the middle of the 1 to 3 um width bin of all three models
- L = 0.15, 0.35, 0.5, 1, 2, 4 and 8 um (the lvt device starts at 0.35 um)
- VSB = 0, 0.2, 0.4, 0.6 and 0.8 V
- VGS from 0 to 1.8 V in 5 mV steps, at VDS = 0.9 V for every corner
- the ``tt``, ``ss`` and ``ff`` sections of the kit's combined library, each at -20, 27 and 85 C

Voltages of the pfet are magnitudes throughout. Each table stores ID, gm, gds, Vt and Cgg against
VGS. We take gm as the numerical derivative of the channel current against the applied VGS and gds
as the central difference over VDS = 0.9 V +/- 10 mV. Both are therefore terminal values that
include the source and drain diffusion resistance of the model. At L = 0.15 um and high current
they are up to 8 % below the intrinsic values that the model reports. Cgg is the intrinsic gate
capacitance plus the gate overlap capacitances. Vt is the model's threshold voltage at the bias
point.

The build checks every curve before it writes a table. It stops if gm/ID exceeds q/kT by more than
2 %, or if the terminal gm or gds lies above the intrinsic value or more than 20 % below it.

Using the look-up
-----------------

``lookup`` interpolates one quantity at a given gm/ID or VGS. The corner and temperature must be
table points. L is interpolated in log(L) and VSB linearly. A request outside the table raises an
error and never returns a clipped value.

.. code-block:: python

   import sys
   sys.path.insert(0, "tools")
   from gmid import lookup

   density = lookup("nfet_01v8", "tt", 27, L=4, vsb=0.0, gm_id=15, want="id_w")  # A/um
   gain = lookup("pfet_01v8", "ss", 85, L=1, vsb=0.0, gm_id=12, want="gm_gds")

The quantities are ``vgs``, ``gm_id``, ``id_w``, ``gm_w``, ``gds_w``, ``gds_id``, ``gm_gds``,
``vth``, ``cgg_w`` and ``ft``. Widths are in um, so ``id_w`` is in A/um and ``cgg_w`` in F/um.

When a gm/ID value occurs at more than one VGS, the look-up takes the highest VGS. This matters
for the pfet, whose gm/ID curve has a shelf around VGS = 0.9 V (near 17 /V at 27 C and 20 /V at
-20 C). At 27 C a pfet gm/ID above the shelf is found only in weak inversion, so the pfet current
density in the table below drops by two orders of magnitude between 15 and 20 /V.

Reset device Mrst
-----------------

Mrst is a ``pfet_01v8`` with W = 0.42 um and its body at vdd. During reset it conducts with almost
no voltage across it, and it is switched off by raising its gate from 0 V. The sweep holds the
drain 1 mV below the source and raises the gate from 0 V to 1 V in 1 mV steps. We report:

- g0, the model gds (dI/dV) with the gate at 0 V
- the gate rise at which the conductance falls to g0/10 and to g0/100
- the slope between those two points in mV per decade of conductance
- the steepest slope found down to g0/10000, which is the subthreshold slope proper
- the model abs(Vt) at the bias point

Each corner uses its own supply (tt 1.8 V, ss 1.7 V, ff 1.9 V) on the body, so the same source
voltage sees a different VSB. The chord conductance I/(1 mV), kept as ``chord_ns`` in
``mrst.csv``, agrees with g0 within 1.5 %.

With the source at 1.06 to 1.16 V, L = 4 um gives g0 = 305 to 953 nS at tt 27 C (python3
tools/mrst_sweep.py). Over all corners and temperatures the same range of source voltage gives
117 to 1326 nS. The spread comes from temperature and source voltage:

- from -20 C to 85 C, g0 rises about five times (119 to 596 nS at tt, L = 4 um, source 1.06 V)
- 100 mV more on the source triples g0 at 27 C (305 to 953 nS at tt, L = 4 um)
- the process corners, each with its own supply on the body, move g0 by about 10 % or less at
  L = 1 and 4 um, and by up to 28 % at L = 2 um and -20 C (the ss and ff pfet thresholds lie
  within about 10 mV of tt in the VSB = 0 table below)

Across the whole table the conductance falls to g0/10 after a gate rise of 114 to 281 mV and to
g0/100 after 204 to 448 mV. Between those points the slope is 90 to 173 mV/decade, because g0 sits
near threshold. The subthreshold slope proper is 63 to 99 mV/decade. L = 1 um gives three to five
times the conductance of L = 4 um.

.. table:: Mrst, pfet_01v8 W 0.42 um, gate 0 V, drain 1 mV below source, body at vdd (generated by python3 tools/mrst_sweep.py)

   ======  =======  =====  ======  ======  =======  ===========  =======  =============  ==============  ==============  =================
   corner  vdd (V)  T (C)  L (um)  vs (V)  vsb (V)  abs(Vt) (V)  g0 (nS)  to g0/10 (mV)  to g0/100 (mV)  slope (mV/dec)  steepest (mV/dec)
   ======  =======  =====  ======  ======  =======  ===========  =======  =============  ==============  ==============  =================
       tt      1.8    -20       1    1.00     0.80        1.147       92            119             230             111                 66
       tt      1.8    -20       1    1.06     0.74        1.137      340            122             239             117                 71
       tt      1.8    -20       1    1.16     0.64        1.121     2094            144             265             122                 84
       tt      1.8    -20       2    1.00     0.80        1.135       58            114             204              90                 63
       tt      1.8    -20       2    1.06     0.74        1.125      212            123             228             105                 65
       tt      1.8    -20       2    1.16     0.64        1.107     1191            151             270             120                 70
       tt      1.8    -20       4    1.00     0.80        1.126       33            117             213              96                 64
       tt      1.8    -20       4    1.06     0.74        1.116      119            125             234             109                 66
       tt      1.8    -20       4    1.16     0.64        1.099      635            154             275             121                 72
       tt      1.8     27       1    1.00     0.80        1.079      429            144             273             129                 77
       tt      1.8     27       1    1.06     0.74        1.069     1148            155             292             137                 81
       tt      1.8     27       1    1.16     0.64        1.051     3744            198             342             144                 88
       tt      1.8     27       2    1.00     0.80        1.071      229            138             245             107                 75
       tt      1.8     27       2    1.06     0.74        1.060      604            155             275             120                 76
       tt      1.8     27       2    1.16     0.64        1.042     1892            203             339             136                 79
       tt      1.8     27       4    1.00     0.80        1.070      116            141             252             111                 75
       tt      1.8     27       4    1.06     0.74        1.060      305            156             280             124                 77
       tt      1.8     27       4    1.16     0.64        1.041      953            204             342             139                 80
       tt      1.8     85       1    1.00     0.80        0.995     1395            186             336             150                 90
       tt      1.8     85       1    1.06     0.74        0.984     2643            211             370             159                 93
       tt      1.8     85       1    1.16     0.64        0.965     5502            273             442             169                 96
       tt      1.8     85       2    1.00     0.80        0.992      650            177             303             126                 89
       tt      1.8     85       2    1.06     0.74        0.981     1236            206             343             137                 90
       tt      1.8     85       2    1.16     0.64        0.962     2582            272             424             152                 92
       tt      1.8     85       4    1.00     0.80        1.001      307            177             305             128                 89
       tt      1.8     85       4    1.06     0.74        0.990      596            204             344             140                 90
       tt      1.8     85       4    1.16     0.64        0.970     1278            267             423             155                 92
       ss      1.7    -20       1    1.00     0.70        1.143       94            121             235             115                 68
       ss      1.7    -20       1    1.06     0.64        1.134      344            124             243             119                 74
       ss      1.7    -20       1    1.16     0.54        1.117     2036            147             270             123                 90
       ss      1.7    -20       2    1.00     0.70        1.112       75            114             204              90                 63
       ss      1.7    -20       2    1.06     0.64        1.101      265            125             229             104                 65
       ss      1.7    -20       2    1.16     0.54        1.083     1297            160             279             119                 69
       ss      1.7    -20       4    1.00     0.70        1.121       34            119             220             101                 64
       ss      1.7    -20       4    1.06     0.64        1.111      121            126             239             113                 67
       ss      1.7    -20       4    1.16     0.54        1.093      625            157             280             123                 74
       ss      1.7     27       1    1.00     0.70        1.077      410            146             280             133                 79
       ss      1.7     27       1    1.06     0.64        1.066     1082            157             297             140                 83
       ss      1.7     27       1    1.16     0.54        1.049     3454            201             348             146                 92
       ss      1.7     27       2    1.00     0.70        1.050      258            140             246             106                 75
       ss      1.7     27       2    1.06     0.64        1.039      649            159             278             119                 76
       ss      1.7     27       2    1.16     0.54        1.020     1859            213             348             135                 79
       ss      1.7     27       4    1.00     0.70        1.063      120            144             261             116                 76
       ss      1.7     27       4    1.06     0.64        1.052      307            160             288             129                 78
       ss      1.7     27       4    1.16     0.54        1.034      924            209             351             142                 82
       ss      1.7     85       1    1.00     0.70        0.994     1261            189             344             155                 92
       ss      1.7     85       1    1.06     0.64        0.983     2374            213             376             163                 95
       ss      1.7     85       1    1.16     0.54        0.964     4916            276             448             173                 99
       ss      1.7     85       2    1.00     0.70        0.974      647            180             304             124                 89
       ss      1.7     85       2    1.06     0.64        0.962     1190            212             347             135                 90
       ss      1.7     85       2    1.16     0.54        0.942     2384            281             431             150                 92
       ss      1.7     85       4    1.00     0.70        0.992      312            183             317             134                 90
       ss      1.7     85       4    1.06     0.64        0.980      589            211             356             145                 91
       ss      1.7     85       4    1.16     0.54        0.960     1224            275             435             160                 93
       ff      1.9    -20       1    1.00     0.90        1.149       92            117             224             107                 64
       ff      1.9    -20       1    1.06     0.84        1.140      344            121             236             115                 68
       ff      1.9    -20       1    1.16     0.74        1.124     2179            142             262             120                 80
       ff      1.9    -20       2    1.00     0.90        1.153       48            114             205              91                 63
       ff      1.9    -20       2    1.06     0.84        1.143      177            122             227             105                 65
       ff      1.9    -20       2    1.16     0.74        1.127     1092            144             264             120                 70
       ff      1.9    -20       4    1.00     0.90        1.131       32            115             207              92                 63
       ff      1.9    -20       4    1.06     0.84        1.121      117            123             229             106                 65
       ff      1.9    -20       4    1.16     0.74        1.104      648            151             271             120                 70
       ff      1.9     27       1    1.00     0.90        1.080      449            142             267             125                 75
       ff      1.9     27       1    1.06     0.84        1.070     1217            153             287             134                 79
       ff      1.9     27       1    1.16     0.74        1.053     4027            196             338             142                 85
       ff      1.9     27       2    1.00     0.90        1.088      208            138             246             108                 75
       ff      1.9     27       2    1.06     0.84        1.077      563            152             274             121                 76
       ff      1.9     27       2    1.16     0.74        1.060     1903            195             332             137                 80
       ff      1.9     27       4    1.00     0.90        1.076      113            137             244             107                 74
       ff      1.9     27       4    1.06     0.84        1.066      303            153             273             120                 76
       ff      1.9     27       4    1.16     0.74        1.048      981            199             335             136                 79
       ff      1.9     85       1    1.00     0.90        0.995     1515            184             329             145                 89
       ff      1.9     85       1    1.06     0.84        0.984     2884            209             363             155                 91
       ff      1.9     85       1    1.16     0.74        0.965     6027            271             437             166                 94
       ff      1.9     85       2    1.00     0.90        1.007      648            176             303             127                 89
       ff      1.9     85       2    1.06     0.84        0.996     1265            202             341             139                 90
       ff      1.9     85       2    1.16     0.74        0.978     2742            264             418             154                 92
       ff      1.9     85       4    1.00     0.90        1.010      303            172             296             124                 88
       ff      1.9     85       4    1.06     0.84        0.998      601            198             334             135                 90
       ff      1.9     85       4    1.16     0.74        0.979     1326            261             412             151                 91
   ======  =======  =====  ======  ======  =======  ===========  =======  =============  ==============  ==============  =================

gm/ID at the typical corner
---------------------------

The current density for a chosen gm/ID at VSB = 0 and VDS = 0.9 V follows. The entry n/a marks
a gm/ID that the device never reaches. The nfet_01v8 plateau lies at 25 to 29 /V, and near it a
small change of gm/ID moves the current density by orders of magnitude. The 25 /V row should
therefore be read as an order of magnitude only.

.. table:: nfet_01v8, ID/W against gm/ID, VDS 0.9 V, VSB 0, tt 27 C (generated by python3 tools/gmid.py --report)

   ===========  ===================  ==================  ================
   gm/ID (1/V)  ID/W L=0.15 (uA/um)  ID/W L=0.5 (uA/um)  ID/W L=2 (uA/um)
   ===========  ===================  ==================  ================
            25             0.001429             0.00648          0.003985
            20                1.151              0.6336            0.2146
            15                6.829               2.771            0.7892
            10                23.91               8.303             2.208
             5                77.53               30.37             8.037
   ===========  ===================  ==================  ================

.. table:: nfet_01v8_lvt, ID/W against gm/ID, VDS 0.9 V, VSB 0, tt 27 C (generated by python3 tools/gmid.py --report)

   ===========  ==================  ================  ================
   gm/ID (1/V)  ID/W L=0.5 (uA/um)  ID/W L=1 (uA/um)  ID/W L=4 (uA/um)
   ===========  ==================  ================  ================
            25             0.03285           0.03795           0.01535
            20              0.8109            0.4059            0.1126
            15               3.159             1.496            0.3638
            10                9.03             4.393             1.041
             5                32.1             17.11             4.278
   ===========  ==================  ================  ================

.. table:: pfet_01v8, ID/W against gm/ID, VDS 0.9 V, VSB 0, tt 27 C (generated by python3 tools/gmid.py --report)

   ===========  ===================  ==================  ================
   gm/ID (1/V)  ID/W L=0.15 (uA/um)  ID/W L=0.5 (uA/um)  ID/W L=2 (uA/um)
   ===========  ===================  ==================  ================
            25                  n/a           0.0003253         0.0001094
            20            0.0001501            0.002537         0.0008667
            15               0.4066              0.4998            0.1334
            10                4.393               2.096            0.5542
             5                20.97               9.185             2.485
   ===========  ===================  ==================  ================


Threshold voltage across corners
--------------------------------

The model Vt at VGS = 0.6 V, VDS = 0.9 V and VSB = 0 follows for every corner and temperature.

.. table:: nfet_01v8, model abs(Vt) in V at VGS 0.6 V, VDS 0.9 V, VSB 0 (generated by python3 tools/gmid.py --report)

   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
   L (um)  tt -20 C  tt 27 C  tt 85 C  ss -20 C  ss 27 C  ss 85 C  ff -20 C  ff 27 C  ff 85 C
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
     0.15     0.777    0.740    0.693     0.804    0.766    0.719     0.751    0.713    0.667
     0.35     0.689    0.648    0.597     0.708    0.667    0.616     0.670    0.629    0.579
      0.5     0.675    0.633    0.580     0.694    0.651    0.598     0.657    0.614    0.561
        1     0.645    0.605    0.557     0.662    0.622    0.573     0.628    0.589    0.540
        2     0.607    0.558    0.498     0.624    0.575    0.515     0.590    0.541    0.481
        4     0.591    0.543    0.483     0.608    0.560    0.500     0.575    0.526    0.467
        8     0.581    0.533    0.473     0.597    0.549    0.490     0.564    0.516    0.457
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======

.. table:: nfet_01v8_lvt, model abs(Vt) in V at VGS 0.6 V, VDS 0.9 V, VSB 0 (generated by python3 tools/gmid.py --report)

   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
   L (um)  tt -20 C  tt 27 C  tt 85 C  ss -20 C  ss 27 C  ss 85 C  ff -20 C  ff 27 C  ff 85 C
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
     0.35     0.582    0.541    0.490     0.610    0.569    0.518     0.554    0.513    0.462
      0.5     0.562    0.521    0.471     0.588    0.547    0.497     0.536    0.496    0.446
        1     0.530    0.489    0.438     0.553    0.511    0.461     0.508    0.466    0.415
        2     0.504    0.464    0.415     0.525    0.485    0.436     0.483    0.443    0.394
        4     0.486    0.446    0.397     0.506    0.466    0.417     0.466    0.426    0.377
        8     0.479    0.439    0.390     0.499    0.459    0.410     0.459    0.420    0.371
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======

.. table:: pfet_01v8, model abs(Vt) in V at VGS 0.6 V, VDS 0.9 V, VSB 0 (generated by python3 tools/gmid.py --report)

   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
   L (um)  tt -20 C  tt 27 C  tt 85 C  ss -20 C  ss 27 C  ss 85 C  ff -20 C  ff 27 C  ff 85 C
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======
     0.15     0.769    0.661    0.527     0.843    0.740    0.613     0.675    0.560    0.419
     0.35     1.012    0.931    0.832     1.031    0.950    0.852     0.992    0.912    0.813
      0.5     1.034    0.955    0.858     1.050    0.971    0.875     1.018    0.939    0.841
        1     1.062    0.990    0.901     1.075    1.003    0.913     1.050    0.978    0.889
        2     1.082    1.009    0.918     1.093    1.019    0.929     1.071    0.998    0.907
        4     1.085    1.015    0.928     1.095    1.025    0.938     1.075    1.005    0.918
        8     1.091    1.018    0.928     1.100    1.027    0.937     1.081    1.008    0.919
   ======  ========  =======  =======  ========  =======  =======  ========  =======  =======


Limits of the data
------------------

- A look-up between table lengths is an interpolation in log(L) across the model's length bins,
  so a device that matters should be simulated at its own size.
- The tables are taken at W = 2 um. Narrow devices such as Mrst (W = 0.42 um) fall in another
  width bin and differ, which is why Mrst has its own sweep.
- The ``ss`` and ``ff`` library sections set the transistor corner only. Resistor and capacitor
  corners do not enter these sweeps.
- VDS is 0.9 V at every corner and is not scaled with the corner supply.
- The check of gm against the model covers currents above 0.1 nA/um only.

Column devices
--------------

The main devices of the column sit at the operating points below, read from the tables at each
device's drawn current density. The tables hold W = 2 um devices, so the wide input pair and
follower carry somewhat different densities in the circuit. The input pair runs near
gm/ID 16 for gain per current, the mirror in strong inversion so that its VGS lies near the
photodiode level, the follower near weak inversion for a low VGS, and the sink at moderate
inversion, which keeps its saturation voltage under 0.15 V at the bottom of the column swing.
The clamp's replica follower runs at a sixth of the pixel follower's density, so its VGS sits
70 mV under the follower's at tt 27 C, about the fall of fb over the ramp plus the drop across
the row select.

.. table:: Column devices at tt 27 C (generated by python3 tools/column_sizing.py)

   =======================  =============  ======  ======  =======  ============  =======  ===========
                    device          model  L (um)  W (um)  ID (uA)  ID/W (uA/um)  VGS (V)  gm/ID (1/V)
   =======================  =============  ======  ======  =======  ============  =======  ===========
         kr_colamp XMin1/2      pfet_01v8     0.4      40       10          0.25    0.912         16.4
          kr_colamp XMm1/2      nfet_01v8       8     4.5       10          2.22    0.938          4.7
           kr_colamp XMrep  nfet_01v8_lvt    0.35      14      0.5        0.0357    0.472         26.6
   kr_colamp XMtail finger      pfet_01v8       2       4        2           0.5    1.152         10.4
             kr_pixel XMsf  nfet_01v8_lvt    0.35      24        5         0.208    0.542         24.2
            kr_load XMsink      nfet_01v8       2       5        5             1    0.683         13.9
   =======================  =============  ======  ======  =======  ============  =======  ===========

