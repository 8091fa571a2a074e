Oscillator loop
===============

The oscillator (``qosc``) is the two-integrator loop of Fig. 2(b) of the
reference paper, "Very High Frequency CMOS OTA-C Quadrature Oscillators"
(section II). gm1 integrates the I node onto C1 to give Q, gm2 integrates Q
onto C2 with inverted sign to give I, and gm3 and gm4 set the net excess at
the I node, where the limiter holds the amplitude. The bias block, the VCM
reference and the limiter are those of ``doc/blocks.rst``, and gm1 and gm2
are the transconductor of ``doc/ota.rst``. The schematic is
``design/qosc.sch``, typed out by ``design/qosc_sch.tcl``. It is built at
schematic level only.

.. list-table:: ``qosc``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.14 to 1.26 V
   * - en
     - input
     - high runs the oscillator, low puts it to sleep
   * - ibias
     - input
     - tuning current sunk from the host; the host turns it off with ``en``
   * - out_i
     - output
     - I node (C2, limiter, gm2, gm3, gm4, input of gm1), loaded by 50 fF,
       the load of every figure here; with no load, quadrature fails at
       ff_cold
   * - out_q
     - output
     - Q node (C1, gm1, input of gm2), loaded by 50 fF, the load of every
       figure here; with no load, quadrature fails at ff_cold

Loop
----

.. list-table::
   :header-rows: 1

   * - Instance
     - Cell
     - Inputs (inp, inn)
     - Output
   * - XGM1
     - ``ota``
     - out_i, vcm
     - out_q
   * - XGM2
     - ``ota``
     - vcm, out_q
     - out_i
   * - XGM3_1 to XGM3_3
     - ``ota_unit``
     - out_i, vcm
     - out_i
   * - XGM4_1, XGM4_2
     - ``ota_unit``
     - vcm, out_i
     - out_i
   * - C1, C2
     - cap_mim_m3_1
     -
     - out_q, out_i
   * - HI, HQ
     - pfet_01v8_lvt 1/0.5, gate on ``en``
     -
     - out_i, out_q held at vdd in sleep

gm3 and gm4 are built from one unit, ``ota_unit``: the transconductor with
every device scaled by the ratio ``unit`` of ``sizing/params.tcl``, in as
many fingers as the scaled count rounds to. A device that would be narrower
than 0.42 um is drawn at 0.42 um (the unit's mirror pair and pmos cascodes),
so the unit's mirror runs at a lower current density than gm1's. gm4 has
the fewest units that reach 0.1 of gm1 and gm3 one unit more, so their
difference is exactly one unit at every corner and bias. With the present
sizing the unit is 0.0673 of the transconductor, gm3 three units and gm4 two.

Sizing
------

``sizing/size.tcl`` sets the unit from eq. (8) of the reference paper
(section IV) with the limiter's rest conductance (``doc/blocks.rst``), but
counts the output conductance G0 of the transconductors once for gm1, once
for gm2 and once per unit for gm3 and gm4, that is (2 + 5 u) G0, in place of
the 4 G0 of four equal transconductors. The unit and its count depend on
each other, and a few passes settle them. The excess target at the tt
20 MHz point is 0.10, and the least entry of the table
(``doc/excess_table.rst``) is 0.068 at ss_hot, bottom of the sweep.

C1 and C2 make each node 1.0 pF in all at the tt 20 MHz bias. The parasitic
capacitance of each node, the 50 fF load included, comes from
``bench/qosc/nodecap.sp``: both nodes are held at VCM by sources, a 1 V ac on
one node gives its admittance, and the imaginary part over omega, less that
of a lone MiM capacitor of the same size, is the parasitic part.
``sizing/char.tcl`` writes it for every corner and three biases into
``sizing/nodecap.tbl``, and ``sizing/loop.tcl`` sizes each capacitor as a
square from the kit's area capacitance, 2 fF/um2 on (W + 0.15 um)(L + 0.15
um).

.. list-table::
   :header-rows: 1

   * - Node
     - Parasitic at tt, 8.31 uA
     - MiM
     - Side
   * - Q (C1)
     - 90.8 fF
     - 909 fF
     - 21.17 um
   * - I (C2)
     - 644.6 fF
     - 355 fF
     - 13.18 um

Most of the I node's parasitic capacitance is the limiter's pair of
240/0.5 um diodes, and it rises with the voltage on ``out_i``. The table is
taken at rest, so the running loop sits a few percent lower in frequency
than the sizing assumes, and the trim takes it up (``ibias`` 9.09 uA at tt
against 8.31 uA).

Benches
-------

``bench/qosc/run20.sp`` starts the oscillator from sleep (``en`` and
``ibias`` rise at 10 ns) and trims ``ibias`` to 20 MHz. The first step runs
at the tt 20 MHz bias of the bias search, the second scales it by the tt
characterisation's slope, ``ibias`` proportional to f to the power
``tune_exponent`` (1.258), and later steps are secant steps. Each step runs
1.5 us from sleep with a time step of 0.2 ns (T/250), at most four steps,
with ``alterparam`` and ``reset`` in one ngspice run. Once a step lands
within 1 % of 20 MHz, a 3 us run from sleep at that bias is measured, and
its figures are printed only if its own frequency is also within 1 %. A step
without a sustained oscillation, a frequency that does not move, or four
steps outside 1 % print no figure, so the rows fail.

``bench/qosc/measure.inc`` is the measurement script that the benches run
after each transient (``source``, as an ngspice command script).

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - frequency_mhz
     - ten over the time of the last ten periods of ``out_i``, between
       rising crossings of the level halfway between its extremes over the
       last third of the run
   * - (sustained)
     - the mean amplitude of the last five periods lies within 2 % of the
       five before, there are ten whole periods, ``out_i`` swings 1 mV or
       more over the last third of the run, and a period spans 20 time
       points or more on average; otherwise no figure is printed
   * - quad_error_deg
     - the phases of the fundamentals of ``out_i`` and ``out_q`` from one
       ngspice ``fourier`` at the measured frequency over the last period,
       phase(I) - phase(Q) - 90 wrapped into (-180, 180], taken positive; Q
       leading I by 90 degrees gives 180
   * - thd_i_pct, thd_q_pct
     - THD of the same ``fourier`` (harmonics 2 to 9, grid of 2048 points)
   * - thd_i_even_pct, thd_q_even_pct
     - the even orders of the same ``fourier``: the root sum square of
       harmonics 2, 4, 6 and 8 over the fundamental, in percent
   * - thd_i_odd_pct, thd_q_odd_pct
     - the odd orders, harmonics 3, 5, 7 and 9 in the same way. The squares
       of the two parts add up to the square of THD
   * - startup_us
     - from the ``en`` edge to the later of two instants: the first
       half-cycle peak of ``out_i`` from which on every peak lies within 10 %
       of the final amplitude of its own extreme, and the end of the first
       period from which on every period lies within 1 % of the final period
   * - active_ua
     - mean supply current over the last ten periods
   * - amp_i_mvpp, amp_q_mvpp
     - peak-to-peak over the last ten periods
   * - trim_ibias_ua, trim_steps
     - the trimmed bias and the number of trim steps
   * - knee_centre_signed_mv
     - only where ``meas_knees`` names the upper and the lower knee node:
       the mean of the two knees less the mean of ``out_i``, both over the
       last ten periods, positive when the centre lies above ``out_i``
       (section "Knee centre")
   * - knee_centre_mv
     - its magnitude

``bench/qosc/excess.sp`` measures the loop's own net excess without a
transient. It shares with ``bench/qosc/nodecap.sp`` the oscillator with both
nodes held at VCM (``bench/qosc/held_nodes.inc``) and the two ac runs that
give the 2 x 2 admittance matrix of the nodes (``bench/qosc/admittance.inc``). Each diagonal is taken as G + sC and the off-diagonal
product is held at its value at the frequency of the pass before, and the
root of the determinant gives the loop's pole. It runs three passes from
20 MHz and prints epsilon = 2 Re(s)/Im(s) (``loop_epsilon``) and the
small-signal frequency (``loop_mhz``) at the bottom, the tt 20 MHz bias and
the top of the sweep. A small start at the tt 20 MHz bias (2 fC on
``out_i``, growth over 150 ns before the limiter conducts) gave 0.117
against the bench's 0.126, and the tests hold the two within 15 %.

``bench/qosc/tune.sp`` runs the two ends of the fixed ``ibias`` sweep,
``ibias_low_ua`` = 2.2 uA and ``ibias_high_ua`` = 26.5 uA of
``sizing/params.spice``, the same at every corner. Each end starts from sleep
(``en`` and ``ibias`` rise at 10 ns, as in ``run20.sp``), the bottom for 6 us
at a step of 0.5 ns and the top for 1.5 us at 0.06 ns, about T/300 at the
highest frequency of either end. No run starts from an ``.ic``. After
``measure.inc`` the bench counts the periods from the instant that the
oscillation settled (the start-up instant of ``measure.inc``) to the end of
the run, and prints ``f_low_mhz`` or ``f_high_mhz`` only for a sustained
oscillation that has run 20 periods or more after it settled. It also prints
the start-up, that count and the amplitude of ``out_i`` at each end
(``low_startup_us``, ``low_periods``, ``low_amp_i_mvpp`` and the same with
``high_``).

``bench/qosc/sleep.sp`` is an operating point with ``en`` low and the
``ibias`` source at 0 A, the outputs loaded by the bench's 50 fF and held by
the cell alone; ``sleep_na`` is the current drawn from ``vdd``.

``bench/qosc/predict.sp`` holds the two compared rows, both at the tt 20 MHz
bias (``ibias20_ua``) at every corner. Each node reaches its source through a
resistor ``rhold``: 1 mohm holds it, 1 Tohm leaves it free. The free loop's
operating point gives the equilibrium of ``out_i`` and ``out_q``, and both
nodes are then held there for ``bench/qosc/admittance.inc``. At 10 kHz the
admittances give each node's conductance (G_I, G_Q) and the operating-point
gm of gm1 and gm2 (the magnitudes of the two transadmittances). At the loop
frequency they give each node's capacitance (C_I, C_Q, the imaginary part
over omega) and the lag of gm1 and gm2 (phi_1, phi_2, the phase of each
transadmittance against its 10 kHz value); three passes from 20 MHz settle
that frequency. The predictions are

    f_pred = Omega_o / 2 pi,   Omega_o^2 = gm1 gm2 / (C_I C_Q)

    sigma_pred = [ Omega_o (tan phi_1 + tan phi_2) - G_I / C_I - G_Q / C_Q ] / 2

The second is eq. (8) of the reference paper (section IV) for two nodes of
their own capacitance and conductance: with C_I = C_Q = C and tan phi =
Omega_o / omega_z it is half the bracket of eq. (8), and G_I holds gm4 less
gm3, the output conductances on the I node and the limiter's rest
conductance G_L0. The transient then starts from an ``.ic`` of the free
equilibrium on both nodes with 10 mV added on ``out_i``, with ``en`` high
and ``ibias`` on from the start, so there is no wake and no kick; it runs
3 us at 0.15 ns. ``bench/qosc/growth.inc`` takes the half-cycle peaks of
``out_i`` about its equilibrium, from the first whole half-cycle to the last
one before a peak exceeds 40 mV, under half of the 72 to 144 mV from VCM to
either knee (rows ``knee_high`` and ``knee_low``), and fits a
least-squares line through their logarithms; it needs four peaks or more,
and a swing of 1 mV or more. ``measure.inc`` takes the frequency of the
oscillation that the start grows into. The bench prints
``freq_error_pct`` = abs(f_pred / f_tran - 1) x 100 and ``shift_error_pct``
= abs(sigma_pred / sigma_tran - 1) x 100, and beside them the terms of both
predictions, the frequency of the growing start (``f_small_mhz``) and the
peak-to-peak of ``out_i`` in the limit cycle (``tran_amp_i_mvpp``).

``bench/qosc/crossings.tcl`` runs ``run20`` and ``tune`` once, outside CI, at
the crossings of ``bench/qosc/crossings.toml`` (section "Crossings"), through
``bench/run.tcl --corners``.

Figures
-------

The figures of ``signoff run signoff/qosc.toml`` on the schematic, run by
``.ci/run`` on a clean clone of commit 93f0ad1, are in
``doc/qosc_figures.rst`` (``make tables``). Every row that existed at commit
033c28d gives the same figure there as in the CI run on that commit: the
table written from the new run differs from the one before it only by the
rows added since. The worst cases over the five
corners and the 30 samples are below.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - tuning_low
     - 10 MHz or less
     - 6.47 MHz
     - ff_cold; 5.38 to 5.90 MHz elsewhere
   * - tuning_high
     - 40 MHz or more
     - 36.0 MHz (missed)
     - ss_hot; ss_cold 36.6 MHz, 43.0 to 54.3 MHz elsewhere
   * - sleep_current
     - 200 nA
     - 10.7 nA
     - ff_hot; 1.75 nA at ss_hot
   * - quadrature
     - 3 deg
     - 4.23 deg (missed)
     - ff_hot; ff_cold 2.93 deg
   * - thd_i
     - 3 %
     - 6.79 % (missed)
     - ff_hot; ff_cold 4.17 %
   * - thd_q
     - 3 %
     - 6.46 % (missed)
     - ff_hot; ff_cold 3.30 %
   * - startup
     - 1 us
     - 0.32 us
     - ss_cold
   * - active_current
     - 300 uA
     - 267 uA
     - ss_hot
   * - tuning_low_mc
     - 10 MHz or less
     - 6.84 MHz
     - tt, sample 18; 4.75 MHz the least
   * - tuning_high_mc
     - 40 MHz or more
     - 40.55 MHz
     - tt, sample 21; 45.64 MHz the most
   * - sleep_current_mc
     - 200 nA
     - 0.262 nA
     - tt, sample 16
   * - thd_i_mc
     - 3 %
     - 4.84 % (missed, 15 of 30 samples over)
     - tt, sample 12
   * - quadrature_mc
     - 3 deg
     - 2.94 deg in these samples; fails in another draw of 30
     - tt, sample 25
   * - thd_q_mc
     - 3 %
     - 2.30 %
     - tt, sample 25
   * - loop_excess
     - 0.065 or more
     - 0.068
     - ss_cold, bottom of the sweep
   * - loop_excess_mc
     - 0.065 or more
     - 0.012 (missed, 4 of 90 points under)
     - tt, sample 18, bottom of the sweep

The trim took two steps at tt and ss_cold and three at ss_hot, ff_cold and
ff_hot. The trimmed biases are 9.09 uA (tt), 10.70 uA (ss_cold), 11.41 uA
(ss_hot), 7.53 uA (ff_cold) and 9.48 uA (ff_hot). The run20 bench takes
about 30 to 45 s per corner or sample on one core.

Tuning range and sleep
----------------------

The bottom of the sweep (2.2 uA) runs at 5.38 MHz (ss_hot, ff_hot) to
6.47 MHz (ff_cold), and every corner settles in 0.72 to 1.19 us and runs 26
to 34 periods after it. In the 30 samples the bottom spans 4.75 to 6.84 MHz,
and every sample sustains, sample 18 too, whose excess at the bottom is
0.012 by ``bench/qosc/excess.sp``; its amplitude falls to about 230 mVpp, the
least of the samples. The top (26.5 uA) reaches 43.0 to 54.3 MHz at tt and
the ff corners and 36.0 and 36.6 MHz at ss_hot and ss_cold, so tuning_high
misses at both ss corners. The samples reach 40.55 to 45.64 MHz at tt. The
top of the sweep is sized from the transconductor's 1 pF characterisation,
and the loop's own small-signal frequency at the top is 37.3 MHz at ss_hot
(shared/architecture.md, section "Excess and distortion over corners and
samples"); the issue on loop closure sizes the top current from the loop
bench.

In sleep the block draws 0.070 nA (ss_cold) to 10.7 nA (ff_hot), against
200 nA, and 0.238 to 0.262 nA in the samples.

The rows are from ``.ci/run`` on a clean clone of commit 7b58140
(``doc/qosc_figures.rst``), and the start-up times, period counts and
amplitudes from ``signoff sim signoff/qosc.toml tune --schematic`` on the
same benches.

Compared rows
-------------

``bench/qosc/predict.sp`` at the tt 20 MHz bias (8.31 uA) gives, at tt
(``signoff sim signoff/qosc.toml predict --schematic``, with
``tran_amp_i_mvpp``, which was added to the bench after commit 7b58140; the
other figures equal those of the CI run on that commit):

.. list-table::
   :header-rows: 1

   * - Term
     - Printed
   * - gm1, gm2 (10 kHz)
     - 125.42 uS, 125.28 uS
   * - C_I, C_Q (at f_pred)
     - 1001.7 fF, 1000.2 fF
   * - G_I, G_Q (10 kHz)
     - -5.470 uS, 1.810 uS
   * - phi_1, phi_2 (at f_pred)
     - 2.711 deg, 2.673 deg
   * - f_pred, f_small, f_tran
     - 19.93 MHz, 19.69 MHz, 18.62 MHz
   * - out_i of the limit cycle
     - 365 mVpp
   * - sigma_pred, sigma_tran
     - 7.714 /us, 7.730 /us (seven peaks)

Hand check of the frequency: gm1 gm2 = 125.42 x 125.28 = 15713 uS2 and
C_I C_Q = 1.0019 pF2, so Omega_o = sqrt(1.5713e-8 / 1.0019e-24) = 1.2523e8
/s and f_pred = 19.93 MHz. The sizing aims at gm = 2 pi 20 MHz x 1 pF =
125.66 uS on 1.0 pF at each node, so the operating point lands within 0.3 %
of it. The transient's 18.62 MHz is 7.0 % below: the growing start runs at
19.69 MHz, 1.2 % below the prediction, so the rest comes with the limit
cycle's 365 mVpp (``tran_amp_i_mvpp``); that gm1 and gm2 give less than
their small-signal gm at that swing is the likely cause, not separated by a
run here.

Hand check of the pole shift: tan 2.711 deg + tan 2.673 deg = 0.04736 +
0.04668 = 0.09404, times Omega_o gives 1.1777e7 /s; G_I / C_I = -5.470 uS /
1.0017 pF = -5.461e6 /s and G_Q / C_Q = 1.810 uS / 1.0002 pF = 1.809e6 /s;
sigma_pred = (1.1777e7 + 5.461e6 - 1.809e6) / 2 = 7.71e6 /s. Read off the
same waveform (the tt run of the deck with a ``write`` of ``out_i`` added,
peaks taken by a separate Python reading of the raw file), the half-cycle
peak of 14.97 mV at 51.49 ns and that of 39.75 mV at 178.39 ns give
ln(39.75 / 14.97) / 126.90 ns = 7.70e6 /s, within 0.5 % of the fitted 7.73
/us. In eq. (8) terms the net excess is 2 sigma / Omega_o = 0.123, against
0.126 from ``bench/qosc/excess.sp`` at the same bias.

Over the five corners the pole shift agrees within 0.2 % (tt) to 4.2 %
(ff_hot, four peaks under 40 mV) against 30 %, and the frequency within 4.1
to 7.0 % at tt and the ss corners, with 319 to 365 mVpp on ``out_i``, but
16.0 % at ff_cold and 19.9 % at ff_hot against 10 %, with 402 and 425 mVpp
(row predicted_frequency, listed in ``signoff/pending``). The small start
runs within 1.1 to 2.5 % of the prediction at every corner, so the
small-signal prediction holds and the miss grows with the limit cycle's
amplitude.

Planted fault of gm2
--------------------

``tests/faults/gm2_half_width.patch`` adds ``ota_half``, the transconductor
with every device at half its width and half its fingers (the tail
included, finger width kept), and puts it in place of gm2. In the faults
check the top of the sweep falls to 31.42 MHz (tt), 25.82 MHz (ss_cold),
26.10 MHz (ss_hot), 38.45 MHz (ff_cold) and 31.42 MHz (ff_hot), 0.705 to
0.730 of the clean figures, close to 1/sqrt(2). Every corner lies under
40 MHz, the least margin 1.55 MHz at ff_cold. signoff judges the row as a
whole, and the clean row already misses at ss_cold and ss_hot, so the check
reports that the fault can catch nothing; it stays listed
(``qosc:faults:gm2_half_width``) until tuning_high is met. These figures are
from the faults check of ``.ci/run`` on a clean clone of commit 7b58140.

Crossings
---------

The architecture pairs slow silicon with the low supply and high passives
and fast silicon with the high supply and low passives. The crossings take
the supply or the passives from the other side: ss cold at 1.26 V
(``ss_cold_1v26``), and with low passives as well
(``ss_cold_1v26_low_rc``), ff hot at 1.14 V (``ff_hot_1v14``), ss with low
passives at both temperatures, and ff with high passives at both. They are
in ``bench/qosc/crossings.toml`` and were run once, outside CI, by
``tclsh bench/qosc/crossings.tcl doc/qosc_crossings.rst 6`` on the
schematic netlists of commit 7b58140, with ``run20`` and ``tune``:

.. include:: qosc_crossings.rst

ff with high passives at 85 C misses the top of the sweep (37.5 MHz), and
the ff hot crossings miss THD and quadrature as ff_hot does. Each miss is a
``crossings:`` row of ``signoff/pending``. The crossings did not run
``predict``, ``sleep``, ``excess`` or the 30 samples.

Attempts on THD
---------------

THD of I is about 0.27 of the loop's net excess at tt, and the excess of the
real loop spreads much more over the corners than the sizing's table says.
``bench/qosc/excess.sp`` gives 0.068 to 0.090 at ss_cold and 0.14 to 0.22
at ff_hot over the sweep, where the table gives 0.068 to 0.134 (commit
2479d49). Most of the spread is the phase lag of gm1 and gm2 in the loop,
2.8 degrees for the two together at ss_cold and 9.2 degrees at ff_hot at the
tt 20 MHz bias (row loop_phase_lag). At ff_hot the systematic
offset of gm1 also puts the mean of ``out_i`` off the centre of the knees,
and at the ff corners the amplitude of 400 to 470 mVpp drives gm1 and gm2
beyond their linear range, so Q is as distorted as I.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - THD of I (tt, ss_cold, ss_hot, ff_cold, ff_hot)
   * - 0
     - first loop: unit 0.106 (gm3 two units, gm4 one), 0.4 pF on VCM
     - 4.7, 3.4, 4.4, 5.7, 14.4 % at the tt 20 MHz bias, not trimmed
   * - 1
     - the output conductance of the actual loads in the sizing: unit
       0.078, three and two units
     - 4.0, 2.5, 3.7, 5.1, 13.6 %, not trimmed
   * - 2
     - 2 pF on VCM, which carried about 16 mVpp of the loop signal through
       the inputs of the transconductors and added about 0.035 to the excess
     - 3.5, 2.2, 3.1, 4.7, 11.9 %, not trimmed
   * - 3
     - excess target 0.095 (from 0.11)
     - 3.03, 2.05, 2.40, 4.48, 10.0 %, trimmed; quadrature 4.55 deg at
       ff_hot
   * - 4
     - the transconductor's mirror at 3 uA/um (from 1 uA/um): at ff_hot
       its low Vsg left the pmos cascode of the diode side in triode and gave
       -35 mV of input offset, now -16.5 mV; excess target 0.10
     - 2.93, 2.02, 2.44, 4.17, 6.79 %, trimmed (the committed design)

The untrimmed figures of attempts 0 to 2 were taken at 8.24 uA with a
Python Fourier transform of the last ten periods of a 3 us run, the others by
``bench/qosc/run20.sp``. A fifth attempt was not made. The fourth design
review (``doc/design_review.rst``, E1 to E4) finds that the target cannot
trade the two ends against each other, because it shifts every corner
alike, and that THD of 3 % or less at every corner and sample needs the
phase lag spread cut by about half (omega_z of gm1 and gm2 at ff_hot from
about 260 to 460 MHz or more), the knees centred on the mean of ``out_i``
rather than on VCM, or the amplitude loop planned for the next release.

THD by order
------------

The two diodes of the limiter clip ``out_i`` alike at both knees only when
the knees are centred on the mean of ``out_i``. An offset of the node
against the knees, or the body effect of D2 (design review D1), makes the
clipping uneven and adds even harmonics to the odd ones of the clipping
itself. ``measure.inc`` therefore splits THD of each node into its even
orders (harmonics 2, 4, 6 and 8) and its odd orders (3, 5, 7 and 9), taken
from the same ``fourier`` as THD. The stretch rows thd_i_even, thd_i_odd,
thd_q_even and thd_q_odd, and the same rows with ``_mc`` in the 30 samples,
carry no limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Most
     - Where
   * - thd_i_even
     - 6.52 %
     - ff_hot; ff_cold 3.04 %, 1.54 to 1.97 % elsewhere
   * - thd_i_odd
     - 2.85 %
     - ff_cold; 1.30 to 2.17 % elsewhere
   * - thd_q_even
     - 6.19 %
     - ff_hot; ff_cold 2.64 %, 0.68 to 1.89 % elsewhere
   * - thd_q_odd
     - 1.98 %
     - ff_cold; ff_hot 1.83 %, 0.41 to 0.73 % elsewhere
   * - thd_i_even_mc
     - 4.24 %
     - sample 12; 0.57 % the least
   * - thd_i_odd_mc
     - 2.73 %
     - sample 5; 0.58 % the least
   * - thd_q_even_mc
     - 1.84 %
     - sample 25; 0.24 % the least
   * - thd_q_odd_mc
     - 1.48 %
     - sample 13; 0.23 % the least

At ff_hot the even orders make most of the distortion of both nodes. Q,
which the limiter does not clip, carries as much of them as I, and
``shared/architecture.md`` (section "Excess and distortion over corners and
samples") places that source in the transconductors. Over the 30 samples
the even part of I rises with the magnitude of the knee centre (section
"Knee centre"), with a correlation of 0.75 and about 0.08 % per mV, and the
odd part does not (correlation -0.40).

The split was compared at ff_hot, where the two parts differ most, with a
least-squares fit of the same waveform. A copy of ``run20.sp`` that also
writes ``out_i`` and ``out_q`` to a raw file was run by ``signoff sim`` at
ff_hot on the same netlists, with the same trim (9.48 uA) and the same
figures as the run below. A Python script with numpy interpolated each node
linearly onto 200 000 points over the last ten periods that ``measure.inc``
takes, and fitted a constant, the fundamental at the measured 20.0034 MHz
and harmonics 2 to 9. A fit on the simulator's own time points differs from
it by 0.002 points or less.

.. list-table::
   :header-rows: 1

   * - Part
     - ``fourier``, last period
     - Fit, last ten periods
   * - I, even
     - 6.5207 %
     - 6.5209 %
   * - I, odd
     - 1.9024 %
     - 1.9025 %
   * - Q, even
     - 6.1936 %
     - 6.1938 %
   * - Q, odd
     - 1.8317 %
     - 1.8318 %

The two methods agree within 0.0003 points, and the even and odd parts lie
4.6 points apart, so a swapped order or a harmonic counted in the wrong part
cannot pass. In the fit the second and third harmonics of I are 6.49 % and
1.89 %. The test ``measure_thd_split`` holds the split on ideal waveforms
(3 % second and 1 % third harmonic, the opposite on the other node, and
harmonics 4, 7, 8 and 9) within 0.01 points, and the fault
``thd_split_swapped`` swaps the two parts.

Knee centre
-----------

A knee is the level of ``out_i`` at which its diode carries the knee
current. D1 and its replica XRL are the same device (nfet_01v8_lvt, W/L =
240/0.5, 60 fingers) with the source on ``vref_l`` and the body on vss.
XRL has its gate and drain on node ``a`` and carries the knee current of
XKL, so D1 carries the knee current when ``out_i`` equals v(a). D2 and its
replica XRH have their gates and drains on ``vref_h``. XRH carries the knee
current of XKH through the mirror XMD and XMS and has its source on node
``s``, so D2 carries it when ``out_i`` equals v(s). For its measured run
``run20.sp`` sets ``meas_knees`` to ``xdut.xlim.a`` and ``xdut.xlim.s``, and
``measure.inc`` prints the mean of the two knees less the mean of ``out_i``
over its last ten periods (knee_centre_signed_mv) and its magnitude
(knee_centre_mv, rows knee_centre and knee_centre_mc).

This reading holds at DC and, for the means, in the running loop, but not at
every instant. At 20 MHz the replicas follow the ripple of their references
only in part: at ff_hot ``vref_l`` spans 28.0 mVpp over the last ten periods
and v(a) - v(vref_l) 12.4 mVpp, ``vref_h`` 38.3 mVpp and v(vref_h) - v(s)
11.1 mVpp. A replica carries the knee current on average, so the mean of its
gate-source voltage lies under that of the knee by n U_T ln I0(V / n U_T)
for a ripple of V peak, about 0.2 mV for 6 mV at ff_hot (n of about 1.4, U_T
of 30.9 mV). The means of v(a) and v(s) are therefore the means of the two
knees to within that. The reference amplifiers hold v(a) at vhi and v(s) at
vlo, so the figure sees their offsets, the taps and the mean of ``out_i``. It
does not see an offset of D1 from XRL or of D2 from XRH, nor an error of the
knee currents of XKL and of XMD and XMS: these move the diodes' own knees and
not the replica nodes. They are printed apart, in the section below.

The other benches and the tests' ideal loops leave ``meas_knees`` unset and
have no knee figure. Where it is set, a name that is not a node of the run,
a count of names other than two, or an upper knee below the lower one gives
an ``error: measure.inc:`` line and no knee figure, and ``run20.sp`` says
that it prints none, so the rows fail.

A step inside the measurement that fails ends it in the same way, with
``meas_ok`` at 0, no figure and one line of reason. ngspice numbers the
vectors of ``fourier`` by its calls in the whole session, so after a
``fourier`` that a bench runs on its own, ``measure.inc`` finds none under the
names that it counts, in that call and every later one, and says so in an
``error: measure.inc:`` line. The means of the supply current, of the knees
and of ``out_i`` are cleared before their ``meas`` and looked for after it in
the same way. No input was found that passes the vector checks before them
and still makes those ``meas`` fail, so no test runs that path.
``growth.inc`` ends its fit in the same way, for example on a half-cycle held
exactly at ``growth_level``, whose peak of 0 V has no logarithm.

The limit comes from the two reviews. In the third review (D2) THD of I
moves by 0.8 to 1.7 points when both knees shift by 10 to 20 mV against the
mean of ``out_i``. Read in pairs (0.8 points at 10 mV, 1.7 at 20 mV) as a
straight line, that is at most 0.085 points per mV. In the fourth review's
loop (E2) offsets of 10.8 and 21.6 mV raised THD of I from 2.07 % to 2.66
and 3.71 %. Both points fit an even-order part that grows in proportion to
the offset and adds in quadrature to the centred THD: sqrt(2.66^2 - 2.07^2)
= 1.67 % at 10.8 mV and sqrt(3.71^2 - 2.07^2) = 3.08 % at 21.6 mV, 0.155 and
0.143 % per mV. The design aims at 2.5 % on the schematic
(``shared/architecture.md``, section "Excess and distortion over corners and
samples") against the 3 % limit of thd_i. The whole margin of 0.5 points
would allow 0.5 / 0.085 = 5.9 mV by the straight line and sqrt(3^2 - 2.5^2)
/ 0.155 = 10.7 mV in quadrature. Both rows take 5 mV, the third review's
proposal, under both readings. At 5 mV a loop of 2.5 % reaches 2.93 % by the
straight line and 2.62 % in quadrature. The rows are project rows and may
only be tightened.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - knee_centre
     - 5 mV
     - 28.6 mV (missed)
     - ff_hot; ff_cold 9.8 mV, tt 9.5 mV, ss_hot 7.8 mV, ss_cold 5.9 mV
       (the centre under the mean of ``out_i``)
   * - knee_centre_mc
     - 5 mV
     - 36.6 mV (missed, 21 of 30 samples over)
     - tt, sample 16; 0.60 mV the least

The centre lies above the mean of ``out_i`` at every corner but ss_cold. At
ff_hot the mean of ``out_i`` is 441.9 mV, 18.9 mV under VCM (460.9 mV), and
the centre of the knees 470.5 mV, 9.6 mV above VCM. In the samples the
signed figure has a mean of +11.7 mV and a sigma of 11.9 mV, close to the
one-sigma offset of gm1 of 10.8 mV in the fourth review (E2). Both rows
are listed in ``signoff/pending``. Replicas referred to a low-passed
``out_i`` (E2) are not tried. The tests ``measure_knee_centre_both_orders``,
``measure_knee_centre_at_the_limit`` (0.1 mV on either side of the row's
limit as read from ``signoff/qosc.toml``),
``measure_knee_centre_refuses_bad_input`` and ``run20_knee_centre`` hold
the figure on stand-in knee nodes, and the faults ``knee_centre_sign`` and
``knee_centre_window`` flip its sign and take the means from ``meas_start``.

The rows of both sections are from ``signoff run build/try/h2.toml --only
spec``, a copy of ``signoff/qosc.toml`` with only the run20 bench and these
rows, on the schematic netlists of the working tree at commit d2a29a8 with
this measurement. It gave every run20 row of the locked specification as
before (thd_i 6.79 % at ff_hot, thd_i_mc 4.84 % at sample 12), and
``.ci/run`` on a clean clone of commit 033c28d gave the same figures for
every row of both sections. The ripple,
the means at ff_hot and the waveform of the fit are from the copy of
``run20.sp`` with probes and a ``write`` of the section above.

Diode knees against their replicas
----------------------------------

``bench/qosc/knees.sp`` holds ``out_i`` on VCM through a source, as
``limiter.sp`` does, on the bias block, one transconductor, the VCM reference
and the limiter. At the bottom of the sweep, the corner's own 20 MHz bias
(``bench/ota/search.inc``) and the top, ``bench/qosc/knees.inc`` reads the
replica nodes v(a) and v(s) at the operating point and finds each knee where
the current into ``out_i`` equals the knee current, knee_fraction times
ibias. In a probe copy of the bench at tt (not kept), the other diode
carried 0.1 to 3.3 nA a few millivolts from each knee at the three points,
under 0.2 % of the current there, so each knee is its own diode's within
about 0.1 mV.
A sweep of Vo in 10 mV steps finds the step that holds the knee and one of
1 mV steps over that step places it, which gives the same knees as the
former sweep of 1 mV steps over 0.3 V in a fifth of its points. Vo is read
back as v(out_i) - v(vcm) because the limiter's current moves the vcm node.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - knee_hi_mv, knee_lo_mv
     - the diodes' knees above and below VCM (rows knee_high and
       knee_low, also printed by ``limiter.sp``)
   * - replica_hi_mv, replica_lo_mv
     - v(a) - VCM and VCM - v(s) at the operating point
   * - diode_centre_signed_mv
     - the centre of the diodes' knees less the centre of the replicas'
       knees
   * - diode_centre_mv
     - its magnitude (rows diode_knee_centre and diode_knee_centre_mc)

The sum of knee_centre_signed_mv and diode_centre_signed_mv is the centre of
the diodes' own knees against the mean of ``out_i``. The two benches draw
their samples on different netlists, so sample N of one is not sample N of
the other, and the two figures add in their deviations only.

In ``signoff run signoff/qosc.toml`` by ``.ci/run`` on a clean clone of
commit 93f0ad1 (and with the same figures in ``signoff run
build/try/i21.toml --only spec``, a copy with only the run20 and knees
benches, on the working tree after commit 13a293d), the diodes' centre lies within
1.51 mV of the replicas' at every corner and sweep point (ss_cold at the
top). Over the 30 samples the signed figure has the deviations below.

.. list-table::
   :header-rows: 1

   * - Point
     - Mean
     - Sigma
     - Range
   * - bottom of the sweep
     - -0.02 mV
     - 1.86 mV
     - -3.55 to 4.70 mV
   * - 20 MHz bias
     - -0.32 mV
     - 1.70 mV
     - -3.42 to 4.20 mV
   * - top of the sweep
     - -0.42 mV
     - 1.51 mV
     - -3.09 to 3.85 mV

The sigma of 1.70 mV at the 20 MHz bias is the part of the knee centre that
knee_centre_mc cannot see. Against the sigma of 9.9 mV of knee_centre_mc in
the same run it adds little today, but once gm1's offset is removed it takes
a third of the 5 mV limit at one sigma, so the knee devices and the knee
current mirrors must be sized by the sum of both figures. The rows stay
stretch rows with no limit until the issue on loop closure, which resizes
those devices, splits the 5 mV between them.

The test ``knees_diode_centre_delvto`` runs the bench at tt on the schematic
limiter with 5 mV of delvto on D1 alone and then on D2 alone. D1's shift
moves the upper knee by 4.90 mV and the centre by 2.46 mV at each point,
and the replicas' centre by less than 0.1 mV. D2's source is ``out_i``, so
its body effect lets the lower knee fall by only 4.14 to 4.19 mV, and the
centre falls by half of that. The fault ``knee_diode_from_replica`` takes
the diodes' knees from the replica nodes, and the test fails on it. The
tests ``knees_diode_centre_both_orders`` (replica stand-ins 10 mV out on
either side give -5 and +5 mV) and ``knees_without_replicas`` (a limiter
without the nodes prints its knees, no centre, and a ``knees:`` line) hold
the arithmetic on the stand-in limiter.

Least Vsg of the mirror diodes
------------------------------

M1 is the diode side of each transconductor's top mirror, with its source
on vdd and its gate on x. When M1 cuts off at one peak of the swing, the
mirror's output follows on one half-cycle only, and the second harmonic
follows it (``shared/design-review.md``, W4). ``bench/qosc/least_vsg.inc``
takes the least of v(vdd) - v(x) over the ten periods that ``measure.inc``
measured, and ``run20.sp`` prints it for gm1 and gm2 in its measured run
(least_vsg_gm1_mv and least_vsg_gm2_mv, stretch rows at the five corners and
in the 30 samples).

.. list-table::
   :header-rows: 1

   * - Corner
     - gm1
     - gm2
   * - tt
     - 327.2 mV
     - 336.3 mV
   * - ss_cold
     - 655.5 mV
     - 687.3 mV
   * - ss_hot
     - 430.2 mV
     - 442.6 mV
   * - ff_cold
     - 209.5 mV
     - 221.1 mV
   * - ff_hot
     - 72.9 mV
     - 36.3 mV

In the 30 samples gm1 ranges from 225.9 to 414.1 mV and gm2 from 260.8 to
430.4 mV. These figures are from the same run as the section above. The
corners fall in the same order by the least Vsg as by the even part of THD
of I, which falls from 6.52 % at ff_hot through 3.04 % at ff_cold, 1.97 % at
tt and 1.95 % at ss_hot to 1.54 % at ss_cold.

The test ``least_vsg_against_the_device`` is the second method. It runs the
loop at tt at the 20 MHz bias of the sizing and reads, over the same
periods, the least of each M1's own vgs from the model, which BSIM4 gives as
a positive source-gate voltage for an on pfet. The two agree within 0.2 mV
(310.3 against 310.1 mV for gm1, 319.6 against 319.4 mV for gm2), and they
differ by 9 mV between gm1 and gm2, so a swap of the two, of a node or of
the sign fails the test's 1 mV. The tests
``least_vsg_known_answer_both_orders`` (stand-in gates with least values of
200 and 250 mV in both orders, and dips before the measured periods that
must not count), ``least_vsg_refuses_bad_input`` (a missing node, a list
that is not of triples, no list, and a run that ``measure.inc`` could not
measure) and ``run20_least_vsg`` hold the measurement, and the fault
``least_vsg_whole_run`` takes the least over the whole run.

Lag by pole and device
----------------------

``bench/qosc/lag.sp`` holds both nodes at VCM as ``bench/qosc/excess.sp``
does and finds each corner's own 20 MHz bias by secant steps on the
small-signal loop frequency, to within 0.1 %. It then measures that point
and the top of the sweep. Its 20 MHz bias lies 0.5 to 1.8 uA under the bias
that ``run20.sp`` trims, because the limit cycle runs a few percent below
the small-signal frequency (row predicted_frequency). At each point it
prints the figures below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - lag_deg, lag_gm1_deg, lag_gm2_deg
     - the phase lag of the product of the two transadmittances at the loop
       frequency, and that of gm1 and gm2 each against its own phase at
       10 kHz
   * - fz_lone_mhz, lag_predicted_deg
     - f_z of a lone transconductor, a copy of ``ota`` on the loop's own
       bias lines with its inputs on ideal sources and its output held, from
       its lag at the loop frequency, and 2 atan(f_loop/f_z)
   * - node_cap_gmNP, node_lag_gmNP
     - the capacitance of pole P of gm N from the operating point (every
       device terminal on the node with its overlap and junction
       capacitance, a pair device's source and body together), and that
       capacitance times the lag's sensitivity to 2 fF more on the node
   * - node_cut_gmNP
     - the same share a second way, the lag lost when a negative capacitor
       cancels the node's capacitance
   * - lag_tails_deg, lag_folding_deg, lag_mirror_deg, lag_output_deg,
       lag_rest_deg
     - the shares of the tail nodes (sa, sb), the folding nodes (fa, fb), the
       top mirror (x, y1), the output-side cascode node (y2) of both
       transconductors, and the lag less these
   * - device_lag_gmN_D
     - device D's terminal capacitances times the sensitivities of their
       nodes
   * - triode_gmN_D, triode_least_mv
     - Vds - Vdsat of every device of gm1 and gm2 (magnitudes for the
       pfets), and the least, whose device the log names
   * - cap_i_*_ff, cap_q_*_ff
     - the capacitance of each node by its loads: a copy of each load (the
       limiter, the input and the output of a transconductor, one gm3 unit,
       one gm4 unit, a hold device and each MiM) sits on its own source at
       VCM on the loop's bias lines, all are driven at once, and the
       imaginary part of each current over omega is the load's capacitance;
       the parts and the whole node (cap_i_ff, cap_q_ff) are printed
   * - lag_vcm_mv
     - the level of the load copies, set to the loop's own VCM from its
       operating point at each point

The rest holds the lag that a capacitance to ground cannot reach, that is
capacitance between two moving nodes, such as the input pair's gate-source
capacitance from the driven input to its tail node. The test
``lag_bench_parts_and_second_ways`` holds the loads of each node to the whole
within 1 %, the MiM to the kit's 2 fF/um2 on (W + 0.15 um)(L + 0.15 um)
within 1 %, each pole's two shares within 0.03 deg or 10 %, and the loop's
lag to the prediction within 0.5 deg, at tt.

The hold copy takes its size from hold_w, hold_l and hold_nf in
``sizing/params.spice``. ``lag_bench_parts_and_second_ways`` also holds that
size to XHI of the loop's netlist, the copy's capacitance within 10 % to the
model's own drain overlap, junction and intrinsic terms at the loop's VCM
(``tests/cases/lag_hold.sp``), and lag_vcm_mv to the loop's VCM within 1 mV.
Without hold_w the bench stops before any figure (test
``lag_bench_refuses_params_without_hold``).

The tables below are from the lag bench's run logs of ``.ci/run`` on a
clean clone of commit 033c28d (``signoff run signoff/qosc.toml`` on the
schematic), written by ``checks/lag_table.tcl`` (``make tables``).

.. include:: lag_table.rst

At the 20 MHz point the loop lags 2.92 deg (ss_cold) to 9.30 deg (ff_hot),
and 2 atan(f_loop/f_z) of the lone transconductor at the same bias gives
3.09 to 9.33 deg. The lag in the loop is therefore the transconductors' own,
and VCM and the other loads add none of it. The 2.3 deg at ff_hot that the
architecture's table leaves unexplained came from an f_z taken at the
transconductor bench's own bias. On the loop's bias lines the lone
transconductor has f_z = 245 MHz at ff_hot against 741 MHz at ss_cold.

The spread of 6.38 deg between ss_cold and ff_hot splits into 2.39 deg from
the top mirror, 1.89 deg from the folding nodes, 1.91 deg of rest, 0.28 deg
from the output-side cascode node and -0.10 deg from the tail nodes. By
device, Q1 (the PMOS cascode on the mirror's diode side) adds 1.13 deg, the
NMOS cascodes C1 and C2 1.52 deg and the mirror devices M1 and M2 0.87 deg.
The tail nodes of the doublet lead by about 4 deg at every corner and do
not set the spread.

At ff_hot Q1 is in triode at the 20 MHz bias (Vds - Vdsat of -119 mV) and
M1 sits at -2 mV, while M2 on the output side keeps 81 mV. The two sides
of the mirror then see different drain voltages, which gives the
transconductor its systematic offset at ff_hot (-16.5 mV at 20 MHz,
``doc/ota.rst``), and Q1's capacitance on the gate node x grows (its share
rises from 0.01 deg to 1.14 deg). No device of any other corner is under
25 mV at the 20 MHz point. At the top of the sweep C1 is in triode at
ss_cold (-24 mV) with M1 and M2 (-8 and -20 mV), M1 and M2 keep only 3 to
6 mV at ss_hot, and at ff_hot Q1 is at -177 mV.

The I node holds 1000 fF at tt: 355 fF of MiM, 530 fF of limiter, 33 fF
of the three gm3 units, 23 fF of gm2's output, 17 fF of gm1's input, 50 fF
of load and 0.5 fF of hold. The gm4 units read -8 fF, because the lag of
their transconductance adds a negative imaginary part. At the ff corners
the gm3 and gm4 units read 37 to 47 and -12 to -16 fF as their lag grows.

Top of the sweep in the loop
----------------------------

``bench/qosc/excess.sp`` also prints ``loop_top_mhz``, the small-signal loop
frequency at the top of the sweep (26.5 uA), for the project row
loop_top_frequency. It must reach 42 MHz at every corner so that the limit
cycle, which runs a few percent lower, still reaches the 40 MHz of
tuning_high (design review X3). The row misses at ss_hot (37.3 MHz) and
ss_cold (40.4 MHz) and is met at tt (46.1 MHz), ff_hot (45.9 MHz) and
ff_cold (59.6 MHz), by ``.ci/run`` on a clean clone of commit 033c28d; it is
listed in ``signoff/pending``.

Sample deviation of the excess by block
---------------------------------------

In the 30 samples at tt the loop's excess (row loop_excess_mc) has a
standard deviation of 0.053 at the bottom of the sweep and 0.027 at the tt
20 MHz bias. ``bench/qosc/excess_groups.sp`` breaks it down by block: gm1,
gm2, the three gm3 units, the two gm4 units, the limiter, the VCM reference,
the bias block, the hold devices HI and HQ, and the loop's MiM capacitors C1
and C2. The bench holds both nodes at VCM and finds the excess as
``excess.sp`` does (``bench/qosc/loop_passes.inc``), at the bottom (2.2 uA)
and at the tt 20 MHz bias (8.31 uA). ``bench/qosc/excess_groups.tcl`` flattens
the netlists, writes the moves for the bench, runs it and sums the result.

The models that signoff and ``bench/run.tcl`` include
(``libs.tech/combined/continuous``) give each nfet_01v8_lvt and
pfet_01v8_lvt its mismatch as one instance parameter, delvto = A / sqrt(L W
mult) with L and W in um, where A is 5.456 mV um for the nfet and 10.89 mV um
for the pfet. Their oxide term (deltox) is commented out, so these models
carry no toxe mismatch. The per-bin slopes and the toxe term of
``libs.ref/sky130_fd_pr/spice/sky130_fd_pr__{n,p}fet_01v8_lvt.pm3.spice``
are in files that the combined models do not include. The xhigh_po
resistors of the VCM divider vary their body by 4.64 % / sqrt(W L) and the
MiM capacitors their area capacitance by 0.47 % / sqrt(W L). The heads of a
resistor (6.3 % / sqrt(W) of about 110 ohm each) move it by less than 0.5 %
of its body's variation and are left out. The driver reads these constants
from the PDK and stops if the transistor models carry any other live
mismatch term.

Each term is moved by one sigma either way, one at a time: delvto and the
MiM capacitance by ``alter``, a resistor body by a current source across it
of minus sigma times its own current, which is the change of current that a
relative change of sigma makes. Each move runs two passes from the nominal
loop frequency (``bench/qosc/excess_step.inc``). A term that moves the excess
by c for one sigma, with a curvature q = (eps(+1) + eps(-1)) / 2 - eps(0),
adds c^2 + 2 q^2 to the variance, because z and z^2 - 1 of a normal draw are
uncorrelated and z^2 has a variance of 2. The groups add in quadrature. The
curvature matters at the bottom of the sweep only, where it raises gm3 from
0.036 to 0.040 and gm4 from 0.028 to 0.031.

The test ``excess_groups_delvto_is_threshold`` holds the reading of delvto
(``tests/cases/delvto_shift.sp``, W/L = 4/0.5 um with 0.6 V on gate and
drain, at tt). 10 mV of delvto lowers the nfet's current by 0.99 times as
much as 10 mV less on its gate, and raises the pfet's current by 0.83 times
as much as 10 mV more of source-gate voltage. Positive delvto therefore
raises the threshold of the nfet and lowers the magnitude of the pfet's. The
kit's samples draw this same parameter, so the bench moves exactly what the
samples vary.

Two further runs check the sum. The driver runs a Monte Carlo of the
largest group with draws of its own (40 draws of delvto per device from
Tcl's generator with seed 1) and compares its deviation with the sum of
squares and with the first-order and second-order predictions of the same
draws. It also reads the kit's draws of signoff's own samples: the run
folders of loop_excess_mc hold each sample's deck, and that deck with a
control block in front of its own that prints every term gives the draws of
the sample, while the same deck with ``MC_MM_SWITCH`` at 0 gives the nominal
values. The sensitivities then predict the excess of each of the 30 samples
and each group's part of it; the deviation of that part over the samples is
the column "in the samples".

``checks/excess_groups_sum.tcl`` compares the root-sum-square of the groups
with the deviation of loop_excess_mc in signoff's ``values.csv``. It fails
when the ratio of the two lies outside exp(-x) to exp(x), with x = 2 /
sqrt(2 (N - 1)) + 0.10 for N samples, 0.696 to 1.437 for 30. Two relative standard errors of a sample
deviation (13 % each for 30 samples) hold it about 95 % of the time, and 0.10
covers the second-order model, whose sum of squares lies within 5 % of the
Monte Carlo for gm3 at both points. The check also stops when the bench's
nominal excess differs from signoff's loop_excess at tt by more than 1e-4, so
that a breakdown of other netlists cannot pass. ``make excess-groups`` runs
the driver and the check after a signoff run of ``signoff/qosc.toml`` and
writes the tables below into ``doc/qosc_excess_groups.rst``. It takes about
9 minutes on one core (6.5 for the moves, 1 for the Monte Carlo and 1.5 for
the samples). ``make check`` runs it after signoff, with the tables written
under ``build/excess_groups``. The tests
``excess_groups_sum_*`` hold the check on made-up groups and samples, and
the fault ``excess_groups_linear_sum`` adds the groups linearly.

The tables are from ``tclsh bench/qosc/excess_groups.tcl
build/signoff/h3/spec/excess`` on the schematic netlists of the working tree
at commit d2a29a8 with this bench, and from ``signoff run build/try/h3.toml
--only spec``, a copy of ``signoff/qosc.toml`` with the excess bench and its
rows only, whose loop_excess_mc equals that of ``doc/qosc_figures.rst`` in
every digit printed there.

.. include:: qosc_excess_groups.rst

The groups add up to 0.052 at the bottom against 0.053 for the 30 samples,
and to 0.024 at the 20 MHz bias against 0.027. Applied to the kit's draws
of those 30 samples, the same sensitivities give a deviation of 0.053 and
0.027. The ratio of 0.90 at the 20 MHz bias therefore comes from the 30
draws, which spread 11 % more than the expected value, and not from the
model.

gm3 and gm4 make 83 % of the variance at the 20 MHz bias and 94 % at the
bottom, so the units set the sample deviation. At the 20 MHz bias the
leading devices of each unit are the top mirror pair XM1 and XM2 (0.42/0.35
um, at the 0.42 um floor, 28.4 mV), about 0.005 per sigma each, and the
narrow device XA2 of the input doublet (0.54/0.35 um, 25.1 mV), 0.004 per
sigma. At the bottom the sinks XS1 and XS2 (1.075/1 um, 5.3 mV) lead with
0.007 to 0.011 per sigma and a curvature of about half of that, level with
XM1 and XM2 at 0.009 to 0.010. The bias block comes third (0.008 at 20 MHz,
11 %). XNP, which mirrors ``ibias`` into the diode XPD that sets ``vbp``,
gives 80 % of its variance and XPD most of the rest. gm1, gm2 and the
limiter give 0.003 to 0.006 each, VCM about 0.001, and the hold devices and
the MiM capacitors under 2e-5.

The units' devices are the smallest of the loop, which is the case for the
remedy of gm3 and gm4 units with more area at the same current
(``shared/architecture.md``, section "Excess and distortion over corners and
samples").

Causes of the lag spread, the second harmonic and the sample spread
--------------------------------------------------------------------

The runs of the sections above trace the three misses of the loop to their
causes. No size of the circuit was changed for them.

The lag spread is the transconductors' own. At each corner's 20 MHz bias the
loop's lag equals twice that of a lone transconductor on the same bias lines
within 0.17 deg (``bench/qosc/lag.sp``, section "Lag by pole and device").
Of the 6.38 deg between ss_cold and ff_hot, the top mirror gives 2.39 deg,
led by Q1, the PMOS cascode of the diode side, which is 119 mV into triode
at ff_hot, and by the mirror devices M1 and M2. The folding nodes give
1.89 deg through the NMOS cascodes C1 and C2, and 1.91 deg is capacitance
between moving nodes. The tail nodes lead by about 4 deg at every corner and
add nothing to the spread.

At ff_hot the even orders make 6.52 % of THD on I and 6.19 % on Q, against
1.5 to 2.0 % on I and 0.7 to 1.9 % on Q at tt and the ss corners (section
"THD by order"). Q is not clipped, and gm1's integration passes on only half
of I's second harmonic (the k-th harmonic of a current is divided by k on
the capacitor), about 3.3 % of the 6.2 %, so gm1 itself makes the rest. At
the same corner the mirror's two sides sit at -119 mV (Q1) and -2 mV (M1)
against 81 mV (M2) from triode, which is the transconductor's systematic
offset of -16.5 mV at 20 MHz. The limiter adds its share on I through the
knee centre, 28.6 mV at ff_hot. Over the 30 samples the even part of I grows
by about 0.08 % per mV of knee centre, which would put about 2.3 points of
the 6.5 % on the knees. The transconductors' mirror at ff_hot is therefore
the first source of the second harmonic, and the knee centre the second.

The sample deviation of the excess comes from the gm3 and gm4 units, 83 % of
the variance at the 20 MHz bias and 94 % at the bottom of the sweep (section
"Sample deviation of the excess by block"). Their top mirror pair XM1 and
XM2 at the 0.42 um floor, the narrow input device XA2 and, at the bottom,
the sinks XS1 and XS2 lead, and the bias block's XNP comes next.

Attempts on loop closure
------------------------

The remedies of ``shared/architecture.md`` (section "Excess and distortion
over corners and samples") were reviewed before any was built
(``doc/design_review.rst``, "Review of the loop-closure change", Y1 to Y17).
Two trials of the first remedy, the top mirror and the PMOS cascodes out of
triode at the ff corners, were run on scratch copies of commit cd8ffba.
In each, ``sizing/size.tcl`` was changed, the schematics were typed out
again and ``bench/qosc/lag.sp`` was run at the five corners through
``bench/run.tcl``. Neither was kept, and the committed design is unchanged.

.. list-table::
   :header-rows: 1

   * - Trial
     - Change
     - Figures (lag.sp)
     - Cost
   * - A
     - mirror L 0.5 um at 3 uA/um, the vcp replica at the mirror's own
       density (1.24/0.5 um in place of 0.42/0.35 um)
     - Q1 at +41 mV at ff_hot, but M1 or M2 in triode at four corners at
       the 20 MHz bias (-26 to -80 mV) and at every corner at the top;
       loop lag 9.93 deg at ff_hot
     - the replica now leaves M1 too little Vsd at every corner
   * - B
     - mirror L 0.5 um, Q1 and Q2 at four times the width (59.55 um), the
       vcp replica as committed
     - Q1 still at -101 mV at ff_hot; the lone transconductor's f_z falls
       to 152 MHz and the loop lag rises to 14.6 deg there; C1 in triode at
       the top at ss_cold (-79 mV) and ss_hot (-60 mV)
     - the small-signal top of the sweep falls to 34.2 MHz (ss_cold) and
       33.2 MHz (ss_hot) from 40.4 and 37.3 MHz, and the transconductor's
       characterisation fails at ss_cold at 32 uA

Between the two trials the replica sets too much and too little Vsd on M1,
which is review finding Y3: the replica must hold Vsd - Vdsat near 60 mV
while Vdsat ranges over the corners, and the headroom at the top of the
sweep (Y1, Y2) must be settled first.

Known weaknesses
----------------

- thd_i, thd_q and quadrature miss at the ff corners, and thd_i_mc misses in
  15 of 30 samples. THD of I also fails at tt, 85 C. Each is listed in
  ``signoff/pending``.
- quadrature_mc holds in these 30 samples and fails in another draw of 30,
  since the spread of the samples reaches 3 deg.
- With mismatch the loop's excess at the bottom of the sweep falls to 0.012
  in one sample of 30 and under 0.065 in three. Every sample still sustains
  at the bottom in the tune bench, the weakest at about 230 mVpp, but a
  start from sleep at that excess is slow. The excess bench holds both
  nodes at VCM, while the running I node sits at VCM plus gm1's offset.
- tuning_high misses at ss_cold and ss_hot (36.6 and 36.0 MHz) and at the
  ff hot crossing with high passives (37.5 MHz), and its least sample at tt
  has 0.55 MHz of margin.
- The gm2 fault cannot be judged by signoff while tuning_high misses at the
  ss corners.
- predicted_frequency misses at the ff corners, where the limit cycle's
  amplitude drives gm1 and gm2 past their linear range.
- At ff_hot the growth fit of the predict bench has four peaks, the least
  that it accepts; a corner or sample of larger excess would give no
  shift_error_pct.
- The amplitude exceeds the 400 mVpp stretch limit at ff_hot and ff_cold.
- The unit's clamped devices make gm3 and gm4 carry a little more gm per
  unit than the ratio says (0.121 of gm1 for a 0.106 unit in attempt 0).
- C2 is sized from the I node's capacitance at rest.
- knee_centre misses at every corner (28.6 mV at ff_hot) and knee_centre_mc
  in 21 of 30 samples against 5 mV, because the knees sit near VCM and the
  mean of ``out_i`` at VCM plus the offset of gm1 (listed).
- The replica nodes give the knees in the mean, not at every instant, and
  knee_centre_mc does not hold the offsets of the diodes from their
  replicas (diode_knee_centre_mc prints them apart). An
  extracted limiter must keep the nets ``a`` and ``s`` reachable as
  ``xdut.xlim.a`` and ``xdut.xlim.s``, or run20 prints no knee figure.
- ``bench/qosc/lag.sp`` takes each corner's 20 MHz bias from the
  small-signal loop frequency, 0.5 to 1.8 uA under run20's trim, and runs
  at the five corners only, not in the samples. Its rest of 2.5 to 5.2 deg
  (capacitance between moving nodes) is not split by device.
- The least-squares fit that checked the THD split at ff_hot was a one-off
  script on a probe copy of ``run20.sp``; neither is in the repository.
- At the bottom of the sweep the excess is far from linear in the units'
  devices. The breakdown by block gives the shares of the variance there,
  but it misses single samples by 0.032 rms (0.004 at the 20 MHz bias), and
  the gm3 Monte Carlo's mean lies 0.022 under the nominal against 0.036 from
  the curvatures. The breakdown covers tt and the schematic only.
