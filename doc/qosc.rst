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
     - I node (C2, limiter, gm2, gm3, gm4, input of gm1)
   * - out_q
     - output
     - Q node (C1, gm1, input of gm2)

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
``.ci/run`` on a clean clone of commit 7b58140, are in
``doc/qosc_figures.rst`` (``make tables``). The worst cases over the five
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
   * - quadrature_mc, thd_q_mc
     - 3 deg, 3 %
     - 2.94 deg, 2.30 %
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

Known weaknesses
----------------

- thd_i, thd_q and quadrature miss at the ff corners, and thd_i_mc misses in
  15 of 30 samples (listed in ``signoff/pending``).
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
