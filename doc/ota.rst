Transconductor
==============

The transconductor (cell ``ota``) is a PMOS-input folded cascode. Its input
stage is a multi-tanh doublet: two pairs on two tail halves, one with its wide
device (five times the narrow one) on ``inp`` and the other with its wide
device on ``inn``, their drains joined crosswise into the folding nodes. The
offset of the two pairs widens the range over which the incremental gm holds,
without any DC drop in the source path. Each pair sits in its own n-well, tied
to its common source. NMOS sinks carry the pair current and the cascode branch
current, NMOS cascodes fold the signal up, and a low-voltage cascoded PMOS
mirror at L = 0.35 um turns the two branches into one output.

The cascode gates come from the bias cell ``ota_bias``. It takes the host's
``ibias`` into an NMOS diode, mirrors it to a PMOS diode that is half a tail
device, and feeds from that diode the sink replica and the NMOS cascode bias.
Each cascode bias is a self-cascode stack: a replica of the cascode over a
replica of the device below it, narrowed so that the lower device of each
branch sits near the edge of saturation as the bias moves over the tuning
sweep. The mirror's replica is narrowed twelve times (to the 0.42 um floor,
about nine) and the sink's twice. Both were first four times, which left the
top mirror in triode at ff_hot and the output cascode in triode at the top of
the sweep at the hot corners, where the output conductance rose to 16 to
24 uS. The PMOS cascode bias gets its current from a second NMOS mirror
of ``ibias``.

The schematics are ``design/ota.sch`` and ``design/ota_bias.sch``, typed out
by ``design/ota_sch.tcl``. Every width, length and finger count is read at
netlist time from ``sizing/params.tcl``, which ``sizing/size.tcl`` writes from
the single-device table ``sizing/devices.tbl``. ``make`` netlists both cells
into ``build/netlist/`` and remakes the committed sizing files under
``build/sizing/``, which signoff's rebuilt check compares with the committed
ones.

Ports
-----

.. list-table:: ``ota``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - inp
     - input
     - non-inverting input, output current rises with inp
   * - inn
     - input
     - inverting input, the common-mode reference VCM in the oscillator
   * - out
     - output
     - current output
   * - vbp
     - input
     - tail gate, pulled to vdd in sleep
   * - vcp
     - input
     - PMOS cascode gate, pulled to vdd in sleep
   * - vcn
     - input
     - NMOS cascode gate, pulled to vss in sleep
   * - vbn
     - input
     - sink gate, pulled to vss in sleep

.. list-table:: ``ota_bias``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     -
   * - ibias
     - input
     - current sunk from the host, a quarter of the tail current
   * - vbp, vcp, vcn, vbn
     - output
     - bias lines of one transconductor

Bias currents
-------------

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - each tail half
     - 2 ibias
   * - each folded branch (cascode and top mirror)
     - 2 ibias
   * - each sink
     - 4 ibias
   * - supply of ``ota``
     - 8 ibias (twice the tail)
   * - supply of ``ota_bias``, ``ibias`` included
     - about 4 ibias

The tail current for a 20 MHz loop with 1 pF at each node is about 33 uA at tt
(ibias 8.28 uA, supply 97.8 uA with the bias cell), from ``signoff run
signoff/ota.toml`` on commit 8f999c0. Two such transconductors draw about
132 uA without their bias cells, over the 2 x 50 uA that the budget gives gm1
and gm2. With its bias cell one transconductor draws 110.7 uA at ss_hot.

Sizing
------

``sizing/size.tcl`` takes the gm of a 20 MHz loop with 1 pF (125.7 uS) and
sizes the doublet at 0.3 uA per um of pair width at tt. The tail follows from
the doublet's efficiency, sech^2(ln 5 / 2) = 0.554 of a plain pair at the same
current, and the pfet's gm/Id at that density. The tail halves are sized for
0.35 uA per um at the top of the sweep (3.5 times the 20 MHz current), the
sinks at 2 uA per um, the NMOS cascodes at 0.5, the top mirror at 3 and the
PMOS cascodes at 1 uA per um. The mirror ran at 1 uA per um until the
oscillator loop was closed: its Vsg at ff_hot was then so low that the PMOS
cascode on the diode side sat in triode, and the two mirror devices ran at
Vsd of 0.17 and 0.28 V, which gave -35 mV of systematic input offset at the
20 MHz bias. The script stops, and writes
nothing, when the tail current exceeds what the 300 uA active-current limit
leaves for one of gm1 and gm2 (36.8 uA: the limit at the ss_hot trim factor of
1.32, less about 80 uA at tt for gm3, gm4, the bias block, the VCM reference
and the limiter, shared by two transconductors that each draw twice their
tail). A target of 24.73 MHz or more stops there.

The prediction was checked against the characterisation at one point. At tt
and ibias = 8 uA (tail 32 uA, 0.333 uA per um of pair width, gm/Id = 14.9 from
``sizing/devices.tbl``) the doublet gives 0.554 x 16 uA x 14.9 = 132 uS, and
``sizing/ota_char.tbl`` gives 129.1 uS.

Measured figures
----------------

The specification's rows are run by ``signoff run signoff/ota.toml`` on the
schematic netlists, at five corners and at the bias of a 10, 20 and 40 MHz
loop. The full table is ``doc/ota_figures.rst``, written by
``checks/spec_table.tcl`` from that run's ``spec/values.csv`` (``make
tables``). The extracted column stays empty until the layout is drawn. The
worst figures of the run on commit 2479d49 are below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit or target
     - Worst
     - Where
   * - gm_agreement
     - at most 10 %
     - 0.0004 %
     - ss_cold, 40 MHz
   * - dc_gain (stretch)
     - at least 30 dB
     - 30.9 dB
     - ss_hot, 40 MHz
   * - phase_pole (stretch)
     - at least 500 MHz
     - 192 MHz, missed
     - ff_hot, 10 MHz
   * - output_swing (stretch)
     - at least 300 mV
     - 235 mV, missed
     - ss_hot, 40 MHz
   * - offset_sigma (stretch)
     - none
     - 10.8 mV
     - tt, 20 MHz, 30 samples

The phase pole is under 500 MHz at nine of the fifteen points, the lowest at
10 MHz and at the hot corners. The wider NMOS cascodes load the folding nodes,
and the folding nodes and the mirror slow down with the current. The lag at
the loop frequency is what the quadrature budget needs. The output swing
misses its target at ss_hot at 40 MHz, where the output falls only 75 mV
below VCM before gm drops by 10 %.

Definitions
-----------

Every bench first finds the ibias at which the slope of the output current
against the input, with the output held at VCM = 0.425 V, equals 2 pi fosc x
1 pF (``bench/ota/search.inc`` on the circuit of ``bench/ota/held.inc``). The
search steps up through 49 points spaced evenly in log ibias from 0.2 uA to
100 uA, or to the deck's ``search_ceiling``, and bisects in log ibias between
the last point below the target and the first point at or above it. The bias
found is on the rising side of gm even where gm peaks below the ceiling and
falls again. This is the case at ss_cold, where the highest gm of the scan is
314 uS at 31 uA. That figure is from the error line of ``tclsh bench/run.tcl
bench/ota/gm.sp ss_cold fosc=52 build/netlist/ota.spice
build/netlist/ota_bias.spice`` on the schematic netlists of commit d2a29a8.

A bench prints an error and no figure when no point of the scan reaches the
target, or when gm is already above it at 0.2 uA. The points are 13.8 % apart
up to 100 uA, so a target just under a narrow peak that lies between two
points is reported as unreachable.

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Definition
   * - gm_us
     - ``bench/ota/gm.sp``
     - slope of the output current over +-1 mV of input
   * - gm_ac_us
     - ``bench/ota/gm.sp``
     - real part of the output current of an AC run at 1 kHz
   * - offset_mv
     - ``bench/ota/gm.sp``
     - input at which the held output takes no current
   * - ro_kohm
     - ``bench/ota/ac.sp``
     - inverse of the output conductance over +-10 mV of output
   * - gain_db
     - ``bench/ota/ac.sp``
     - gm times ro
   * - fz_mhz
     - ``bench/ota/ac.sp``
     - fosc / tan(lag), the lag of the output current behind the input at
       fosc taken as one pole
   * - swing_mvpp
     - ``bench/ota/swing.sp``
     - width of the output range around VCM in which, with the output held
       at each voltage, gm stays within 10 % of its value at VCM and the
       output conductance stays below twice its value at VCM
   * - drop_pos_pct, drop_neg_pct
     - ``bench/ota/linearity.sp``
     - fall of the incremental gm at +100 and -100 mV of input (inn at VCM)
       against its value at 0
   * - vcm_high_mv, vcm_low_mv
     - ``bench/ota/vcm_window.sp``
     - common modes at which gm has fallen by 10 %, the output held at the
       common mode
   * - sleep_out_high_na, sleep_out_low_na
     - ``bench/ota/sleep.sp``
     - supply current in sleep with the output held at vdd and at vss

The swing is asymmetric. At 40 MHz the lower side is 75 to 175 mV below VCM,
against 170 to 350 mV above it (``bench/ota/swing.sp`` in the run on commit
8f999c0).

Linearity and common-mode window
--------------------------------

The comparison of the input stages is in ``doc/ota_linearity.rst``. With
the doublet, the incremental gm at +-100 mV stays within 10 % of its
small-signal value at every corner and sweep point but one. At ss_cold and
40 MHz it falls by 14.5 %, inside the 15 % limit (``tclsh bench/run.tcl
bench/ota/linearity.sp ss_cold fosc=40 build/netlist/ota.spice
build/netlist/ota_bias.spice`` on commit 8f999c0).

At ss_cold the gm falls by 10 % once VCM rises to 0.600, 0.575 and 0.535 V at
10, 20 and 40 MHz (``bench/ota/vcm_window.sp`` on the retuned output stage),
and holds down to the end of the sweep at 0.2 V. The oscillator's VCM window
at each corner, with the limiter's edge, is in ``doc/blocks.rst``.

Sleep
-----

In sleep the PMOS bias lines are at vdd, the NMOS bias lines at vss and both
inputs at vdd. The figures are from ``tclsh bench/run.tcl bench/ota/sleep.sp
CORNER build/netlist/ota.spice`` on commit 8f999c0. In the oscillator the bias
block holds the NMOS cascode line at vdd instead (``doc/blocks.rst``); every
branch still ends in a sink whose gate is at vss.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output at vdd (nA)
     - Output at vss (nA)
   * - tt
     - 0.024
     - 3.57
   * - ss_cold
     - 0.0033
     - 0.0068
   * - ss_hot
     - 0.23
     - 9.93
   * - ff_cold
     - 0.0077
     - 0.40
   * - ff_hot
     - 0.66
     - 495

With the output at vss, the top mirror and the PMOS cascode of the output
branch conduct from vdd into the output. Both are pfet_01v8_lvt at
L = 0.35 um and W = 15 um, which at ff, 85 C leak about 280 nA per um of a
1 um device and about five times less per um of a wide one, so about 840 nA
for one device with the whole supply across it. The two in series give the
495 nA seen. With the output at vdd the leakage is 0.66 nA, under the 5 nA
that the oscillator's sleep budget allows one transconductor.

Characterisation table
----------------------

``sizing/ota_char.tbl`` holds, for each corner and for ibias from 1 to 32 uA,
the tail current, gm, output conductance, the loop frequency that this gm
gives with 1 pF, the phase pole at that frequency, and the input and output
capacitance at that frequency. ``sizing/char.tcl`` writes it from
``bench/ota/char.sp``. The oscillator's sizing reads it.

Known weaknesses
----------------

- The systematic input offset reaches -21.6 mV at ff_hot and 10 MHz
  (-16.5 mV at 20 MHz), and -4.8 mV at tt at 20 MHz (``bench/ota/gm.sp`` on
  commit 2479d49). The diode side of the top mirror sits about 0.5 V higher
  than the output, so the cascodes of the two branches run at unequal drain
  voltages. An nmos level shift under the diode side was tried and took only
  3 mV off at ff_hot. In the oscillator this offset puts the mean of out_i off
  the centre of the limiter's knees.
- The mismatch sigma of the offset is 10.8 mV at tt (30 samples).
- The phase_pole and output_swing targets are missed at the points named
  above.
- ``ota_bias`` is a per-transconductor bias cell without sleep switches. The
  oscillator's bias block adds them.
