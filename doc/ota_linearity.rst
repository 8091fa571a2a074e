Transconductor linearity
========================

The input stage of ``ota`` is a multi-tanh doublet (``doc/ota.rst``). This
section compares it with two source-degenerated pairs built on the same tail
halves, folding stage, top mirror and bias cell, and gives the reasons for
keeping the doublet.

The requirement is that at +-100 mV of differential input, with inn at
VCM = 0.425 V and inp at VCM + v as in the oscillator, the incremental gm with
the output held at VCM stays within 15 % of its value at zero input, at
ss_cold and ff_hot, at the bias of a 10, 20 and 40 MHz loop with 1 pF at each
node, with the supply current inside the budget. The budget gives gm1 and gm2
about 50 uA each at 20 MHz and tt, within the 300 uA of the whole oscillator
at 20 MHz, where ss_hot needs about 1.32 times the tt current.

Candidates
----------

Doublet
   Two pairs on two tail halves of 160/1 um, each pair with a 40/0.35 um and
   an 8/0.35 um device, the wide device on inp in one pair and on inn in the
   other, drains joined crosswise into the folding nodes. Each pair sits in
   its own n-well tied to its common source. Nothing is in series with the
   sources. Netlist ``build/netlist/ota.spice``.

A, triode degeneration on the inputs
   A plain pair of 48/0.35 um devices, as wide as one doublet half, each on
   its own tail half, with two triode devices of 104/0.35 um in series between
   the sources. Their gates are on inp and inn (the Krummenacher-Joehl
   arrangement) and all four devices share one n-well at the midpoint, so the
   degeneration has the pair's Vsg and its resistance follows the bias and the
   input common mode. Netlist ``bench/ota/study/degenerated.spice``.

B2, triode degeneration at a fixed gate
   The same pair, each device in its own n-well at its source, with one
   4/0.35 um device between the sources, gate at vss and well at vdd. Its
   resistance is set by the supply and not by the bias, and it falls as the
   input common mode rises. Netlist
   ``bench/ota/study/fixed_degeneration.spice``.

The two study netlists copy the tails, sinks, cascodes and top mirror of
``build/netlist/ota.spice`` as numbers from ``sizing/params.tcl`` at 20 MHz
and change only the input stage. All three candidates use the bias cell
``build/netlist/ota_bias.spice``, and each tail half takes 2 ibias.

Method
------

Every figure is taken at the ibias that ``bench/ota/search.inc`` finds for
gm = 2 pi fosc x 1 pF, so gm at zero input is the target in every row. The
drops come from ``bench/ota/linearity.sp`` and are the fall of the slope over
+-1 mV at +100 and -100 mV against the slope at zero. A negative drop is a
rise. The supply with the bias cell comes from ``bench/ota/gm.sp``. The supply
of the transconductor alone and the input capacitance come from
``bench/ota/study/input_cap.sp``. The input capacitance is the imaginary part
of the current into inp, in an AC run at 20 MHz with inn and the output at
VCM, divided by 2 pi x 20 MHz.

Results
-------

.. list-table:: Linearity, supply and input capacitance
   :header-rows: 1

   * - Candidate
     - Corner
     - fosc (MHz)
     - gm at 0 (uS)
     - Drop at +100 mV (%)
     - Drop at -100 mV (%)
     - ibias (uA)
     - Supply with bias cell (uA)
     - Supply without bias cell (uA)
     - Input capacitance (fF)
   * - doublet
     - tt
     - 10
     - 62.8
     - 4.3
     - 2.9
     - 3.15
     - 40.2
     - 26.8
     - 15.5
   * - doublet
     - tt
     - 20
     - 125.7
     - 4.5
     - 2.4
     - 7.72
     - 93.4
     - 62.0
     - 16.8
   * - doublet
     - tt
     - 40
     - 251.3
     - 5.8
     - 3.8
     - 19.50
     - 226.2
     - 149.7
     - 19.7
   * - doublet
     - ss_cold
     - 10
     - 62.8
     - 9.1
     - 0.5
     - 3.83
     - 39.7
     - 25.2
     - 13.7
   * - doublet
     - ss_cold
     - 20
     - 125.7
     - 9.6
     - -0.5
     - 8.63
     - 88.7
     - 56.7
     - 14.5
   * - doublet
     - ss_cold
     - 40
     - 251.3
     - 15.4
     - 1.7
     - 19.69
     - 201.3
     - 129.3
     - 17.1
   * - doublet
     - ff_hot
     - 10
     - 62.8
     - 3.6
     - 5.8
     - 2.76
     - 43.0
     - 30.0
     - 18.5
   * - doublet
     - ff_hot
     - 20
     - 125.7
     - 4.7
     - 6.1
     - 7.29
     - 101.8
     - 69.9
     - 20.6
   * - doublet
     - ff_hot
     - 40
     - 251.3
     - 3.8
     - 10.0
     - 21.01
     - 269.6
     - 183.1
     - 25.8
   * - A
     - tt
     - 10
     - 62.8
     - 39.7
     - 27.4
     - 4.55
     - 56.7
     - 37.8
     - 77.5
   * - A
     - tt
     - 20
     - 125.7
     - 34.9
     - 23.2
     - 10.06
     - 120.1
     - 79.6
     - 85.0
   * - A
     - tt
     - 40
     - 251.3
     - 27.1
     - 16.7
     - 22.92
     - 264.1
     - 174.7
     - 99.1
   * - A
     - ss_cold
     - 10
     - 62.8
     - 42.1
     - 29.1
     - 7.02
     - 72.2
     - 46.1
     - 68.3
   * - A
     - ss_cold
     - 20
     - 125.7
     - 39.8
     - 27.4
     - 14.00
     - 143.5
     - 92.0
     - 74.0
   * - A
     - ss_cold
     - 40
     - 251.3
     - 38.7
     - 21.6
     - 29.10
     - 294.8
     - 190.4
     - 78.7
   * - A
     - ff_hot
     - 10
     - 62.8
     - 35.2
     - 24.9
     - 3.27
     - 49.8
     - 34.7
     - 89.3
   * - A
     - ff_hot
     - 20
     - 125.7
     - 28.8
     - 19.8
     - 8.10
     - 111.9
     - 76.8
     - 99.9
   * - A
     - ff_hot
     - 40
     - 251.3
     - 18.4
     - 15.5
     - 21.30
     - 273.1
     - 185.4
     - 121.0
   * - B2
     - tt
     - 10
     - 62.8
     - 15.4
     - 33.0
     - 2.43
     - 31.7
     - 21.2
     - 17.7
   * - B2
     - tt
     - 20
     - 125.7
     - -1.5
     - 23.8
     - 7.61
     - 92.2
     - 61.2
     - 16.9
   * - B2
     - tt
     - 40
     - 251.3
     - -12.2
     - 17.2
     - 28.94
     - 329.8
     - 218.3
     - 18.0
   * - B2
     - ss_cold
     - 10
     - 62.8
     - 39.7
     - 39.7
     - 2.51
     - 26.3
     - 16.7
     - 17.7
   * - B2
     - ss_cold
     - 20
     - 125.7
     - 22.4
     - 27.9
     - 6.75
     - 69.5
     - 44.3
     - 16.5
   * - B2
     - ss_cold
     - 40
     - 251.3
     - 11.2
     - 18.2
     - 20.61
     - 210.7
     - 135.4
     - 16.9
   * - B2
     - ff_hot
     - 10
     - 62.8
     - -0.7
     - 30.2
     - 2.60
     - 40.9
     - 28.6
     - 19.0
   * - B2
     - ff_hot
     - 20
     - 125.7
     - -13.0
     - 22.9
     - 9.55
     - 130.0
     - 89.0
     - 19.1
   * - B2
     - ff_hot
     - 40
     - 251.3
     - -20.9
     - 24.3
     - 52.67
     - 629.5
     - 426.5
     - 27.0

The doublet holds gm within 10 % at every point but one. At ss_cold and
40 MHz gm falls by 15.4 % at +100 mV, over the limit. The larger drop of
candidate A is 18 to 42 % and that of candidate B2 17 to 40 %, at every
point. At tt and ff_hot at 20 and 40 MHz the gm of candidate B2 rises at
+100 mV and falls at -100 mV.

.. list-table:: Supply at ss_hot, 20 MHz
   :header-rows: 1

   * - Candidate
     - ibias (uA)
     - Supply with bias cell (uA)
     - Supply without bias cell (uA)
     - Input capacitance (fF)
   * - doublet
     - 8.80
     - 105.3
     - 70.2
     - 18.3
   * - A
     - 10.35
     - 122.8
     - 81.8
     - 92.6
   * - B2
     - 9.46
     - 112.8
     - 75.1
     - 17.7

At 20 MHz and tt two doublets draw 124 uA without their bias cells, over the
2 x 50 uA of the budget, and 211 uA with their bias cells at ss_hot. The
ss_hot current is 1.13 times the tt current. At 20 MHz and tt candidate A
draws 79.6 uA without its bias cell and candidate B2 61.2 uA.

Sizing of the degenerated pairs
-------------------------------

The pair width and the width of each triode device of candidate A were
stepped at tt and ss_cold, at 20 and 40 MHz. A narrower triode device
degenerates more, which lowers the drop and raises the ibias needed for the
same gm. A wider one does the opposite and adds gate capacitance on each
input. "No bias" names the points at which the search reaches 100 uA without
reaching the target gm.

.. list-table:: Candidate A, triode devices on the inputs
   :header-rows: 1

   * - Pair (um)
     - Each triode device (um)
     - ibias at tt, 20 MHz (uA)
     - Drops at +100 / -100 mV, tt, 20 MHz (%)
     - Largest drop (%), where
     - No bias
     - Input capacitance at tt, 20 MHz (fF)
   * - 12
     - 16
     - 19.53
     - 12.3 / 5.7
     - 12.3 (tt, 20)
     - tt 40, ss_cold 20, ss_cold 40
     - 22.6
   * - 12
     - 48
     - 9.97
     - 21.6 / 13.6
     - 21.6 (tt, 20)
     - ss_cold 20, ss_cold 40
     - 46.3
   * - 12
     - 104
     - 7.49
     - 24.2 / 17.7
     - 24.2 (tt, 20)
     - ss_cold 20, ss_cold 40
     - 86.5
   * - 12
     - 160
     - 6.76
     - 24.7 / 18.9
     - 24.7 (tt, 20)
     - ss_cold 20, ss_cold 40
     - 126.2
   * - 12
     - 320
     - 6.08
     - 24.6 / 20.0
     - 24.6 (tt, 20)
     - ss_cold 20, ss_cold 40
     - 238.6
   * - 24
     - 16
     - 27.02
     - 12.0 / 6.3
     - 12.0 (tt, 20)
     - ss_cold 20, ss_cold 40
     - 26.1
   * - 24
     - 48
     - 11.95
     - 26.5 / 16.0
     - 33.7 (ss_cold, 20)
     - ss_cold 40
     - 46.4
   * - 24
     - 104
     - 7.92
     - 31.8 / 22.9
     - 46.2 (ss_cold, 20)
     - ss_cold 40
     - 80.2
   * - 24
     - 160
     - 6.70
     - 33.4 / 25.6
     - 48.8 (ss_cold, 20)
     - ss_cold 40
     - 113.4
   * - 24
     - 320
     - 5.56
     - 34.2 / 28.2
     - 50.0 (ss_cold, 20)
     - ss_cold 40
     - 206.6
   * - 48
     - 16
     - 41.88
     - 8.2 / 7.0
     - 37.7 (ss_cold, 20)
     - tt 40, ss_cold 40
     - 35.5
   * - 48
     - 48
     - 16.93
     - 27.7 / 14.8
     - 27.7 (tt, 20)
     - ss_cold 40
     - 54.0
   * - 48
     - 104
     - 10.06
     - 34.9 / 23.2
     - 39.8 (ss_cold, 20)
     - none
     - 85.0
   * - 48
     - 160
     - 7.94
     - 37.6 / 27.3
     - 45.7 (ss_cold, 20)
     - none
     - 115.0
   * - 48
     - 320
     - 5.91
     - 40.3 / 32.4
     - 50.5 (ss_cold, 20)
     - none
     - 198.7
   * - 96
     - 16
     - 70.61
     - 0.3 / 9.3
     - 44.3 (ss_cold, 20)
     - tt 40, ss_cold 40
     - 55.5
   * - 96
     - 48
     - 26.52
     - 26.6 / 12.5
     - 27.7 (ss_cold, 20)
     - ss_cold 40
     - 72.8
   * - 96
     - 104
     - 14.67
     - 34.8 / 20.3
     - 34.8 (tt, 20)
     - none
     - 102.4
   * - 96
     - 160
     - 10.94
     - 38.1 / 24.9
     - 38.3 (ss_cold, 20)
     - none
     - 131.0
   * - 96
     - 320
     - 7.29
     - 42.3 / 31.9
     - 47.3 (ss_cold, 20)
     - none
     - 210.1

Only the 16 um triode devices meet 15 % at tt and 20 MHz, at 2.5 to 9.1
times the doublet's ibias. No trial with 16 or 48 um triode devices or with a
12 or 24 um pair finds a bias at ss_cold and 40 MHz, and the 12 um pairs find
none at ss_cold and 20 MHz either. Candidate A is the 48 um pair with 104 um
triode devices, the most linear of the trials that find a bias at all four
points with ibias at tt and 20 MHz under 10.45 uA, the tail of 41.8 uA that
``sizing/size.tcl`` allows one of gm1 and gm2.

The triode devices share the pair's Vsg, which sits near or below
threshold, so they do not act as resistors once the input moves. At +100 mV
the device on the inp side, whose current falls, takes most of the voltage.

.. list-table:: Candidate A at +100 mV
   :header-rows: 1

   * - Corner
     - fosc (MHz)
     - Conductance of a triode device at 0 (uS per um)
     - Across the inp device (mV)
     - Across the inn device (mV)
     - Vsg of the inp device (mV)
     - Threshold at 0 (mV)
   * - tt
     - 20
     - 2.9
     - 33.0
     - 12.5
     - 283.5
     - 320.2
   * - ss_cold
     - 10
     - 1.1
     - 41.8
     - 13.5
     - 469.1
     - 568.4
   * - ss_cold
     - 40
     - 4.9
     - 32.9
     - 11.1
     - 540.2
     - 568.4

The inp device is then 28 to 99 mV below threshold with more than kT/q
across it. In weak inversion such a device carries 1 - exp(-q Vds / kT) of its
saturation current, 0.7 to 0.9 here, so it limits the current more than it
degenerates, and the degeneration stops growing with the input.

Candidate B2 was stepped in the width of its one triode device, with the
48 um pair, at tt, ss_cold and ff_hot and at 10, 20 and 40 MHz.

.. list-table:: Candidate B2, one triode device with its gate at vss
   :header-rows: 1

   * - Pair (um)
     - Triode device (um)
     - ibias at tt, 20 MHz (uA)
     - Drops at +100 / -100 mV, tt, 20 MHz (%)
     - Largest drop (%), where
     - No bias
     - Input capacitance at tt, 20 MHz (fF)
   * - 48
     - 1
     - 48.84
     - -32.8 / 20.1
     - -32.8 (tt, 20)
     - tt 40, ss_cold 40, ff_hot 20, ff_hot 40
     - 12.3
   * - 48
     - 2
     - 16.02
     - -19.7 / 19.9
     - 30.6 (ss_cold, 10)
     - ss_cold 40, ff_hot 40
     - 13.1
   * - 48
     - 4
     - 7.61
     - -1.5 / 23.8
     - 39.7 (ss_cold, 10)
     - none
     - 16.9
   * - 48
     - 8
     - 5.34
     - 16.9 / 28.1
     - 49.8 (ss_cold, 10)
     - none
     - 19.9

The 4 um device gives the doublet's ibias at tt and 20 MHz and is candidate
B2. Its resistance does not follow the bias, so the degeneration is light at
10 MHz and heavy at 40 MHz, and at ff_hot and 40 MHz it needs 52.7 uA of
ibias, 2.5 times the doublet's. With inn fixed the common mode moves with inp,
so the gate drive of the device grows as inp rises.

Choice
------

The doublet stays. It meets 15 % at eight of the nine points, and neither
degenerated candidate meets it at any. It draws less than candidate A at
every point, and its input capacitance is 14 to 26 fF against 68 to 121 fF
for candidate A. The triode-degenerated pair would
meet 15 % at tt only at 2.5 times the doublet's ibias or more, and then finds
no bias at ss_cold at the top of the sweep. The fixed triode device draws
about as much as the doublet at 20 MHz and tt, but cannot hold its
degeneration across the tuning sweep, and its drop is asymmetric.

The doublet misses the limit at ss_cold and 40 MHz by 0.4 points. At 20 MHz
and tt it draws 62.0 uA without its bias cell, over the 50 uA of the budget.

Runs
----

.. list-table::
   :header-rows: 1

   * - Figures
     - Command
   * - linearity, supply and input capacitance at tt, ss_cold and ff_hot
     - ``tclsh bench/ota/study/compare.tcl``
   * - supply at ss_hot
     - ``tclsh bench/ota/study/compare.tcl corners=ss_hot fosc=20``
   * - trials of candidate A
     - ``tclsh bench/ota/study/trial.tcl bench/ota/study/degenerated.spice
       X1=P X2=P X3=D X4=D build/bench/ota_study/trials/kj_pP_dD.spice`` for
       P in 12, 24, 48, 96 and D in 16, 48, 104, 160, 320, then ``tclsh
       bench/ota/study/compare.tcl corners=tt,ss_cold fosc=20,40
       build/bench/ota_study/trials/kj_*.spice``
   * - trials of candidate B2
     - ``tclsh bench/ota/study/trial.tcl bench/ota/study/fixed_degeneration.spice
       XR=R build/bench/ota_study/trials/fixed_p48_rR.spice`` for R in 1, 2,
       4, 8, then ``tclsh bench/ota/study/compare.tcl
       build/bench/ota_study/trials/fixed_*.spice``
   * - voltages across the triode devices of candidate A
     - ``tclsh bench/run.tcl bench/ota/study/degeneration_op.sp CORNER
       fosc=F bench/ota/study/degenerated.spice build/netlist/ota_bias.spice``

All were run on the committed netlists. ``compare.tcl`` copies each bench
under a name of its own for every candidate, so the runs of a candidate land
in ``build/bench/ota_study_NAME_BENCH/``, and it runs at most six ngspice at
once.

The linearity was not run at ss_hot and ff_cold, nor the trials of candidate
A at ff_hot or at 10 MHz. The capacitance at inn, mismatch, the extracted
netlists and the oscillator itself were not run either. Candidate A was not
tried with its pair in wells of their own, nor with triode devices longer
than 0.35 um.
