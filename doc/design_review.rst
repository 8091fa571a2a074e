Design review
=============

The table lists each finding of the design review with the case that fails,
its severity, the fix carried into the design and the test or run of this
project that must cover it. A row is marked open while the part it concerns is
not built. The differential-pair and mirror primitives, the transconductor, the
bias block, the VCM reference, the limiter and the oscillator loop (at
schematic level) are built, and the rows name the runs that now cover their
part.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 15 8

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - The rest conductance of the limiter is missing from the loop equation
       (the reference paper, section IV, eq. (8)). With E = 80 mV and 170 to
       200 mVpp, R_N conducts 4.2 to 6 uS at VCM, about 0.04 of gm. At the
       worst sample (epsilon 0.05) start-up needs 2.0 to 2.2 us and the
       amplitude drops to 40 to 75 mV peak. At the 10 MHz end (epsilon about
       0.04) the oscillation dies out.
     - Breaks startup_mc and tuning_low.
     - The sizing adds G_L0/gm, the conductance of the limiter at VCM taken
       from a rest-point bench at every corner. The knee current is mirrored
       from ibias. The net excess stays at 0.065 or more at the lowest
       corner, sample and point of the sweep.
     - ``bench/primitives/limiter.sp`` knee and rest-conductance figures, a
       sizing test against a small-start transient, qosc rows startup and
       startup_mc
     - The knee current is ``ibias``/10, mirrored on ``vbp``. G_L0 is taken
       from ``bench/qosc/limiter_char.sp`` at every corner into
       ``sizing/limiter.tbl``, and ``sizing/size.tcl`` adds G_L0/gm to the
       excess (0.003 to 0.024 of gm). ``bench/qosc/limiter.sp`` prints the
       knees and G_L0 at three sweep points (``signoff run
       signoff/qosc.toml``). The least excess is 0.0715 (ss_hot, top of the
       sweep). ``bench/qosc/run20.sp`` meets startup and startup_mc on the
       schematic, ``bench/qosc/predict.sp`` holds the small-start growth
       within 4.2 % of eq. (8) with G_L0 at five corners (R10), and
       ``bench/qosc/tune.sp`` finds a sustained oscillation at the bottom of
       the sweep at five corners and in all 30 samples, the lowest
       amplitude 230 mVpp (``.ci/run`` on a clean clone of commit 7b58140).
   * - R2
     - With L = 1 um the top mirror puts its pole at 130 to 280 MHz. The lag
       of gm1 at 20 MHz is then 5.9 to 7.5 deg across the corners, which
       gives 4 to 6.5 deg of quadrature error. The term 2 Omega/omega_z
       reaches 0.13 to 0.21 and drives r3 - r4 below zero.
     - Breaks quadrature and quadrature_mc.
     - The top mirror is drawn at L = 0.35 to 0.5 um, with its pole above
       600 MHz. omega_z is taken from the AC bench at all five corners. The
       sizing decides which of gm3 and gm4 is the larger.
     - ota row phase_pole at five corners, qosc rows quadrature and
       quadrature_mc
     - The top mirror is at L = 0.35 um. The phase pole is run by
       ``signoff run signoff/ota.toml`` (``bench/ota/ac.sp``) at five
       corners and 10, 20 and 40 MHz on the schematic. On commit 8f999c0,
       with the NMOS cascodes widened for the top of the sweep, it is 173
       to 987 MHz, and nine points miss the 500 MHz target, the lowest at
       10 MHz and the hot corners (listed). The quadrature rows are open
       (oscillator not built).
   * - R3
     - An output held at vss in sleep opens a path through the top mirror.
       One transconductor with a 7/0.35 mirror draws 183 nA at ff, 85 C and
       1.26 V, against 0.66 nA with its output floating or at vdd.
     - Breaks sleep_current once the R2 fix is in.
     - The outputs are never held at vss. Every path from vdd to vss in sleep
       passes through an off NMOS. The start-up kick is the release from a
       held state that opens no such path (both outputs high).
     - qosc row sleep_current at ff_hot, a sleep operating point for each
       transconductor
     - The transconductor's sleep point is run by ``bench/ota/sleep.sp`` at
       five corners and printed in ``doc/ota.rst``. At ff_hot one
       transconductor draws 0.65 nA with its output at vdd and 495 nA with
       it at vss, so the case holds and the fix stands. The bias block,
       the VCM reference and the limiter hold no output low in sleep and
       draw a few nA together at ff_hot (``bench/qosc/sleep_blocks.sp``,
       ``doc/qosc_figures.rst``). The sleep_current rows are open
       (oscillator not built).
   * - R4
     - The upper-knee reference VREF_L = VCM + E - Vgs(knee) falls to -0.02
       to -0.2 V at ss cold with VCM at 0.40 V and E at 80 mV. With VREF_L
       floored at 50 mV the limiter clamps one side, and THD of I reaches 3.3
       to 3.8 % at ss_cold and ff_cold. The waveform then looks like the
       open-limiter fault.
     - Breaks thd_i.
     - VCM and E are set by the limiter as well as by the input pair, with
       VREF_L at 0.08 V or more and VREF_H at least 0.1 V below vdd at every
       corner. D1 runs in weak inversion (W/L about 100/0.5, Vgs 0.39 to
       0.42 V at ss cold). E is about 100 mV and VCM about 0.42 V. A DC
       window bench must show the window closed before any layout is drawn.
       If it cannot be closed, the conflict with the two diode-connected
       devices is recorded with three attempts, and the rows stay pending
       with their best figures.
     - ``bench/primitives/limiter.sp`` VREF margins at five corners, qosc
       row thd_i at ss_cold with VCM at each end of its tolerance
     - The margins are run by ``bench/qosc/limiter.sp`` at five corners and
       three sweep points (rows vref_l_margin and vref_h_margin). D1 is
       240/0.5 in weak inversion, E is 110 mV at ss_cold and VCM 0.426 V.
       The least VREF_L margin is 11 mV at ss_cold at the top of the sweep,
       with the reference amplifier's offset in it (third review, D4). THD at
       both window edges is open (oscillator not built).
   * - R5
     - With the input pair and tail sized at 20 MHz, VCM can be no higher
       than 0.36 V at ss cold at the top of the sweep (Vsg 0.63 V at 31 uA,
       W = 20 um). The top of the tuning range falls from 46 to 40.5 MHz as
       VCM moves from 0.36 to 0.44 V.
     - Risks tuning_high at ss_cold.
     - The input pair is about 80 um wide at L = 0.35 um (Vsg 0.57 V at
       31 uA, ss cold) and the tail about W/L 300/1. A wide pair in weak
       inversion compresses at about +-2 n Ut, so its linear range is
       extended to at least 1.5 E (multi-tanh or an equivalent).
     - qosc row tuning_high at ss_cold, ota rows output_swing and gm
     - The input stage is a multi-tanh doublet (``doc/ota_linearity.rst``).
       ``bench/ota/linearity.sp`` keeps gm at +-100 mV within 10 % of its
       small-signal value at every corner and sweep point except ss_cold at
       40 MHz, where it falls by 14.5 % (commit 8f999c0). Each tail half is
       160/1 um. The swing target is missed at ss_hot at 40 MHz (245 mV,
       listed). tuning_high is open (oscillator not built).
   * - R6
     - The tune bench reports 8.2 MHz from a decaying loop (the kick still
       ringing in a 1.5 us window). The same window is too short to hold a
       settled oscillation at 6.9 MHz, the bottom of the sweep at ss_hot. The
       0.8 us trim transients end before the lowest excess has settled.
     - Breaks tuning_low through a false pass, risks the run20 rows.
     - Transients are sized in periods. A frequency is printed only when the
       envelope of the last five cycles lies within 2 % of the five before.
       Trim transients last at least 1.5 us and start from the tt ibias
       table. The condition B > 0 is evaluated at the actual bottom
       frequency at every corner and sample.
     - a measurement test on a decaying ideal loop that must print no
       frequency
     - ``bench/qosc/measure.inc`` prints a frequency only for a sustained
       oscillation; tests ``measure_loop_decaying`` (epsilon -0.05 prints
       nothing) and ``measure_sustained_limit`` (1.8 % prints, 2.2 % does
       not). The run20 trim steps last 1.5 us. The bottom of the sweep is
       open (tune bench not built); ``bench/qosc/excess.sp`` gives the loop's
       excess there, 0.068 at ss_cold.
   * - R7
     - With 10 mV of DC offset between I and Q, crossings taken at VCM give
       87.8 deg on rising edges and 100.6 deg on falling edges, while the
       fundamentals are 94.7 deg apart.
     - Risks quadrature_mc.
     - The quadrature error is the phase difference of the fundamentals of
       I and Q, taken by ngspice fourier over one window at the measured
       frequency.
     - a measurement test with a known phase and a known I/Q offset
     - Done: ``measure.inc`` takes the phases of one ``fourier`` of both
       nodes; tests ``measure_quadrature_lag`` (87 and 93 degrees give 3),
       ``measure_q_leading`` (177, never 3) and ``measure_offset`` (10 mV of
       offset moves the figure by less than 0.1 degree). The planted fault
       ``measure_quadrature_wrap`` folds a leading Q onto the lagging case
       and fails ``measure_q_leading``.
   * - R8
     - A passive PMOS stack for VCM draws 45 nA at ss cold and 42.7 uA at ff
       hot per 8 um of width. Sized for 30 uA at ff hot, it needs 2.6 us to
       settle at ss cold.
     - Breaks startup at ss_cold or active_current at ff_hot.
     - VCM is made by a low-current ratio reference and a follower biased
       from the bias block. It settles within 100 ns at ss cold and draws no
       more than 10 uA at ff hot.
     - qosc row startup at ss_cold from the held state, qosc row
       active_current at ff_hot
     - VCM comes from a divider of xhigh_po resistors and a follower on
       ``vbp`` at 0.5 ``ibias`` (``doc/blocks.rst``). ``bench/qosc/vcm.sp``,
       with four transconductor inputs on VCM and the limiter on the taps,
       gives 231 ns of settling at ss_cold against 100 ns (missed, listed;
       76 ns with the taps unloaded) and 9.80 uA at ff_hot (commit 13acb38).
       With 2 pF on VCM and the divider 6 % longer, 174 ns and 9.79 uA. The
       run20 bench, from the sleep state, gives start-up of 0.32 us at
       ss_cold and 239 uA at ff_hot (267 uA at ss_hot), both met.
   * - R9
     - Halving only the input pair of gm2 lowers the top of the sweep by 10.4
       to 10.7 % at ss_hot, and the fault goes unseen once the margin exceeds
       about 11 %. With one limiter device open, THD of I reaches only 1.7 to
       2.1 % at epsilon 0.05.
     - Risks two fault entries.
     - The gm2 fault halves the width of every device of that
       transconductor, the tail unit included. The computed margin of each
       fault is recorded in the design review table, and a fault that
       escapes is listed as a miss. The design is not weakened to catch a
       fault.
     - faults check of the qosc configuration
     - ``tests/faults/gm2_half_width.patch`` puts ``ota_half``, every
       device of the transconductor at half its width and fingers, tail
       included, in place of gm2. Computed margin under the 40 MHz of
       tuning_high, from the faults check of ``.ci/run`` on a clean clone of
       commit 7b58140: tt 8.58 MHz (31.42 MHz), ss_cold 14.18
       MHz (25.82), ss_hot 13.90 MHz (26.10), ff_cold 1.55 MHz (38.45),
       ff_hot 8.58 MHz (31.42). No corner escapes, but the clean row misses
       at ss_cold and ss_hot, so signoff finds that the fault can catch
       nothing and the entry stays listed in ``signoff/pending``. The
       open-limiter fault is a layout fault and is not built yet.
   * - R10
     - The compared row for the pole shift has no small start to measure,
       because every bench starts from the kick. A small start gives
       2.9e6 /s against 5.0e6 /s from eq. (8), because the rest conductance
       of R_N is missing from it.
     - Minor (stretch row).
     - A small-start run (.ic of 10 mV on out_i, no kick) measures the growth
       rate, which is compared with eq. (8) including G_L0/(2C).
     - predict bench, qosc row predicted_pole_shift
     - ``bench/qosc/predict.sp`` starts the loop from an ``.ic`` of its
       free equilibrium with 10 mV added on ``out_i``, ``en`` high and no
       kick, fits the half-cycle peaks under 40 mV, and compares the rate
       with eq. (8) for two nodes, whose conductance on the I node holds
       G_L0. ``signoff run signoff/qosc.toml`` in ``.ci/run`` on a clean
       clone of commit 7b58140 gives 7.73 /us against 7.71 /us at tt and
       shift_error_pct of 0.2 to 4.2 % at the five corners (4.2 % at
       ff_hot) against 30 %; the hand check at tt is in ``doc/qosc.rst``,
       "Compared rows".
   * - R11
     - The top of the sweep needs 3.5 times the tt 20 MHz current rather than
       2.5 times, and the ss hot trim needs 1.32 times the tt current rather
       than 1.6 times. A 48-device loop takes 14.6 s per 3 us at a 50 ps
       step. With the longer benches of R6, qosc grows to about 45 minutes on
       two cores.
     - Minor (budgets).
     - The budgets are redone with these figures. The transient step is a
       fraction of the period (T/250). The CI time is measured at the first
       qosc landing against the limit of 60 minutes on two cores.
     - CI time in the closing note of each qosc issue
     - The run20 bench steps at 0.2 ns (T/250) and takes 30 to 45 s per
       corner or sample on one core. The CI time of the first landing
       (five corners and 30 samples of run20) is in the closing note of the
       issue that built the loop. With the tune, sleep and predict benches,
       the 30 samples of tune and sleep and the gm2 fault, ``.ci/run`` on a
       clean clone of commit 7b58140, pinned to two cores, took 1497 s for
       ``make`` and ``make check``, of which the qosc spec check took
       1156 s and its faults check 133 s.

Second review of the plan
-------------------------

The four cases below were found by reading the design, without simulation.
Each row gives the rule that the design now carries, and the status says what
the shortest run that could be made here showed. The study decks are run with
``tclsh bench/study/run.tcl DECK KEY=VALUE ...``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 27 35

   * - ID
     - Case
     - Rule carried into the design
     - Status
   * - C1
     - The limiter references VREF_L and VREF_H are replica sources whose
       sinks carry only the knee current (0.2 to 0.5 uA). At 20 MHz the
       limiter must absorb about 1.1 uA peak (0.08 x 126 uS x 0.11 V), so at
       least about 0.28 uA flows into VREF_L on average and the knee moves.
       Without decoupling, VREF_L follows out_i. With 1 pF of decoupling,
       wake-up from sleep takes about 1.2 us at 0.5 uA, which exceeds the
       1 us start-up limit, because out_i held at vdd charges VREF_L to about
       0.7 V through D1. A limiter bench run at DC only would pass.
     - The references are driven by low-impedance buffers sized for the
       average and peak current of the limiter and for the wake-up charge.
       Their current and headroom are part of the budgets. The limiter bench
       loads them with the pulsed current of the limiter.
     - The case holds. ``bench/study/vref_wake.sp`` (D1 and its replica at
       W/L 100/0.5, 1 pF, a 0.5 uA sink, out_i stepped from vdd to 0.425 V)
       starts VREF_L from 0.85 V at ss cold (1.04 V at tt), where D1 left it
       in sleep, and needs 1.67 us (1.92 us at tt) to come within 10 mV of
       its final 0.089 V (0.175 V at tt). The charge alone, 1 pF x 0.76 V at
       0.5 uA, takes 1.52 us at ss cold. That is over the 1 us start-up limit
       before the limiter draws any current. With the limiter built, each
       reference is a current-mirror amplifier with 3 pF
       (``doc/blocks.rst``). ``bench/qosc/limiter.sp`` loads them with an
       ideal 20 MHz loop that the limiter alone holds, and wakes them from
       sleep. On commit 13acb38 they move by 15.8 to 22.1 mV against 10 mV
       and wake in 239 and 219 ns at ss_cold against 100 ns, after three
       recorded attempts.
       Both rows are listed in signoff/pending with these figures.
   * - C2
     - The VCM window was worked out for a plain input pair. A linearized
       pair at the top of the sweep carries 87 uA (a 25 uA tail at 20 MHz
       times 3.5), about 44 uA per side, which adds about 20 mV of Vsg. With
       split tails the source of the driven side rises by at least half of
       the 115 mV peak (58 mV). The upper bound at ss cold then drops to
       about 1.14 - 0.075 - 0.59 - 0.058 = 0.417 V. That is below the nominal
       VCM of 0.425 V while the limiter needs 0.40 V or more, and the
       +-25 mV tolerance no longer fits.
     - The window is recomputed for every linearization candidate at its own
       top-of-sweep current and source swing. A window of at least +-25 mV
       at ss cold is a condition of the choice, which is made before VCM and
       the limiter are designed.
     - The case holds, with a smaller shortfall. ``bench/study/vcm_window.sp``
       (pfet_01v8_lvt, 80 um at L = 0.35 um, n-well at the source, ss,
       -40 C) gives Vsg = 0.554 V at 31 uA and 0.574 V at 44 uA. The upper
       bound is then 1.14 - 0.075 - 0.574 - 0.058 = 0.433 V for the
       linearized pair, against 1.14 - 0.075 - 0.554 - 0.045 = 0.466 V for
       the plain one. The window of 0.40 to 0.433 V holds the nominal
       0.425 V but not +25 mV. With the transconductor built as a doublet,
       ``bench/ota/vcm_window.sp`` runs the whole cell at ss_cold at the bias
       of each sweep point and finds gm 10 % down at a VCM of 0.585, 0.565
       and 0.525 V (10, 20 and 40 MHz). The window of 0.40 to 0.45 V holds
       at the top of the sweep. The criterion here is the gm of the whole
       cell, not the saturation of the tail alone. With the limiter and VCM
       built, the window is recomputed at every corner at the top of the
       sweep (26 uA) on the bias block: ``bench/qosc/window.sp`` finds the
       10 % gm loss at 0.515 V at ss_cold, and less the 58 mV of
       common-source rise the upper edge is 0.457 V. The limiter's edge is
       0.415 V, so VCM (0.426 V) has 11 mV below and 31 mV above it, not
       +-25 mV. The windows of every corner are in ``doc/blocks.rst`` and
       the rows vcm_window_CORNER hold VCM to them.
   * - C3
     - Start-up can pass while the frequency is still settling. A slow PMOS
       bias line that leaves the tail current 10 % low at 0.9 us keeps the
       amplitude within 10 %, because the replicas set the knees, but the
       frequency is up to 10 % low.
     - startup_us ends at the later of two instants. One is where every
       later half-cycle peak stays within 10 % of the final amplitude, and the
       other is where every later period stays within 1 % of the final
       period.
     - Done in ``bench/qosc/measure.inc``. Tests
       ``measure_startup_envelope`` (the hand-calculated time within one
       period) and ``measure_startup_later_of_two`` (the period's instant
       when the period settles later, the amplitude's when it settles
       later), and the bands just inside and past 10 % and 1 %.
   * - C4
     - In the run20 trim search, the ngspice ``reset`` command evaluates the
       ``agauss()`` mismatch parameters again, and each trim step may then
       simulate a different mismatch sample.
     - Every trim step and the final run use one fixed circuit. The final
       run measures the frequency again and prints no run20 figure when it
       lies more than 1 % from 20 MHz.
     - The case holds for ngspice run on its own. In
       ``bench/study/reset_mismatch.sp`` (ngspice-45, tt_mm, the extracted
       ``diffpair_pfet_w4_l0p35_f4``) the drain imbalance was 0.285 uA after
       ``setseed 11`` and ``reset``, 0.285 uA again after the same two
       commands, and -0.354 uA after a further ``reset`` without ``setseed``.
       Under signoff, which runs every bench of this project, one run is one
       sample. ``bench/study/reset_mismatch_signoff.sp``, run with
       ``signoff sim --samples 300`` from a scratch copy with a temporary
       ``[[bench]]`` entry, printed the same imbalance before and after
       ``reset`` and ``alterparam`` in each of the 300 samples. The fixed
       circuit is therefore already handled by signoff. The final run of
       ``bench/qosc/run20.sp`` measures the frequency again and prints no
       figure beyond 1 % of 20 MHz (test ``run20_without_a_trim_prints_nothing``
       with a stand-in that drifts 3 % after the trim).

Third review
------------

The bias block, the VCM reference and the limiter changed the architecture:
the excess target, the retuned transconductor output stage, the knee current,
the reference amplifiers and their capacitors, the sleep levels of ``vcn``
and VREF_H, and the bias wake kick. A review that saw only the architecture,
the locked specification and a summary of these changes found the cases
below, worked from the summary's figures and with short ngspice runs of
single devices and an ideal loop of its own. The severity is the review's,
and the status says what was done here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 43

   * - ID
     - Case
     - Severity
     - Status
   * - D1
     - In an ideal loop with the design's D1 and D2, THD of I is about 0.23
       epsilon, not epsilon/8: 2.5 to 2.7 % at 0.11 and 2.9 to 3.2 % at
       0.134. D2's body at vss gives most of the second harmonic; with its
       body on its source the review's loop gave 1.94 % at 0.11.
     - Breaks thd_i where epsilon at 20 MHz exceeds about 0.125.
     - Holds, and worse in the loop. D2 and its replica with their bodies
       on their sources were tried in ``bench/qosc/limiter.sp`` at ss_cold:
       the move of VREF_H rose from 15 to 28 mV and the loop from 368 to
       393 mVpp, so the change was not kept. The run20 bench measures THD of
       I at about 0.27 of the loop's excess; thd_i misses at ff_cold and
       ff_hot and in 15 of 30 samples (listed, ``doc/qosc.rst``).
   * - D2
     - THD moves by 0.8 to 1.7 points when both knees shift by 10 to 20 mV
       against the mean of out_i. The taps come from the divider while VCM
       passes through the follower, so the follower's offset shifts the
       knees against VCM.
     - Risks thd_i and thd_i_mc.
     - Holds. Measured by the rows knee_centre and knee_centre_mc (limit
       5 mV, ``doc/qosc.rst``): 28.6 mV at ff_hot, 5.9 to 9.8 mV at the
       other corners and over 5 mV in 21 of 30 samples, listed.
   * - D3
     - With unequal sink and source ratios and equal pair halves, each
       reference amplifier balances only off zero input, by about nUt ln 3.
     - Risks thd_i; breaks VREF_L >= 0.08 V.
     - The pairs are split 1:4 and 2:1 so that both outputs carry the same
       current at zero input, and two devices return the replica currents.
       The knees still sit 10 to 35 mV wider than E (``doc/blocks.rst``).
   * - D4
     - A D1 replica on an ideal servo at ss_cold gives VREF_L margins of 52,
       21 and -8 mV at the bottom, 20 MHz point and top; the summary's surplus
       of 12 mV is the amplifier's offset.
     - Breaks VREF_L >= 0.08 V at the top at ss_cold.
     - Holds as stated. The row is met (11 mV) only with the offset in it,
       which is written in ``doc/blocks.rst``. A native input pair, a capped
       knee current or the servo of the architecture were proposed and are
       not tried.
   * - D5
     - Wake and ripple of the references miss their limits; the charge per
       pulse is about 35 fC at 185 mV of peak.
     - Risks startup and thd_i.
     - Holds. Missed rows knee_move, vref_l_wake and vref_h_wake, listed
       with three attempts. A wake kick gated by the replica current is
       proposed and not tried.
   * - D6
     - The summary's figures used an ideal VCM stand-in, so VCM, its divider and
       its sleep state had not been run.
     - Risks startup.
     - Done, and the case holds: with the limiter on the taps VCM settled
       in 307 ns at ss_cold. The divider now runs at four times the current
       and VCM settles in 231 ns (missed, listed) at 9.80 uA at ff_hot; its
       sleep state is in
       ``doc/blocks.rst``.
   * - D7
     - At 182 to 188 mV of peak the output stack needs VCM of 0.43 to 0.44 V,
       above the 0.425 V at ss_cold.
     - Risks thd_i and thd_q at ss_hot.
     - Open, listed. The window uses the architecture's output-stack figure.
   * - D8
     - D1 and D2 put 0.46 to 0.59 pF of voltage-dependent capacitance on
       out_i.
     - Risks tuning_high and thd_i.
     - Done: ``bench/qosc/nodecap.sp`` measures 645 fF of parasitic
       capacitance on out_i at tt, most of it the limiter's, and C2 is sized
       to the rest of 1 pF. It is taken at rest (fourth review, E8).
   * - D9
     - The active current is about 200 uA at tt and 260 uA at the ss_hot
       trim by estimate.
     - Risks active_current.
     - Measured by the run20 bench: 214 uA at tt and 267 uA at the ss_hot
       trim (11.4 uA), met. Not tallied branch by branch.
   * - D10
     - The shared cut switch of the reference amplifiers, 4 um wide, drops
       several mV at the top of the sweep, out of VREF_L's margin.
     - Minor.
     - Done: the switch is 16 um wide.
   * - D11
     - A bias line within 5 mV is a tail current within 16 to 21 %.
     - Minor.
     - Open, listed. The wake is still stated as line voltage.


Fourth review
-------------

The oscillator loop changed the architecture: gm3 and gm4 as units of a
scaled transconductor, the sizing rule with the output conductance of the
actual loads, C1 and C2 from a node-capacitance bench, 2 pF on VCM, the
transconductor's mirror at 3 uA/um and an excess target of 0.10. A review
that saw only the architecture, the locked specification and a summary of
the loop as built with its first figures found the cases below. It worked
from the summary's figures and from ideal behavioural loops and one device
run of its own. The status says what was done here.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 43

   * - ID
     - Case
     - Severity
     - Status
   * - E1
     - The loop's excess spreads about threefold over the corners, mostly
       with the phase lag of gm1 and gm2. An ideal loop with the
       exponential limiter gives THD of I of 0.17 to 0.20 of epsilon, so
       even a clean limiter misses at the ff_hot excess. The excess target
       shifts every corner alike and cannot close both ends.
     - Breaks thd_i, thd_q and their _mc rows.
     - Holds. Listed with the attempts of ``doc/qosc.rst``. The proposed
       fixes (omega_z of gm1 and gm2 at ff_hot raised to about 460 MHz or
       more, or the planned amplitude loop) are not tried.
   * - E2
     - out_i settles at VCM plus gm1's offset while the knees sit at VCM
       +- E. In the review's loop an offset of 10.8 mV (one sigma) raises
       THD of I from 2.07 to 2.66 %, and 21.6 mV to 3.71 %.
     - Breaks thd_i_mc, risks thd_i at ff_hot.
     - Holds; it is the third review's D2 (listed). Replicas referred to a
       low-passed out_i are proposed and not tried.
   * - E3
     - THD of Q is close to that of I at ss_cold and ff_hot, so the
       transconductors compress at 1.6 to 2.4 times E, beyond the +-E at
       which their linearity is checked.
     - Risks thd_q and the amplitude stretch rows.
     - Holds. The amplitude rows are listed at the ff corners.
   * - E4
     - The quadrature error follows the lag of gm1, 0.13 to 4.23 degrees
       over the corners, so a fixed lead would leave about +-2 degrees.
     - Breaks quadrature at ff_hot.
     - Holds, listed. The dominant pole at ff_hot is not yet found.
   * - E5
     - The sizing's table was 0.025 to 0.051 high at ss_cold at 20 MHz, so
       the bottom of the sweep there may fall under 0.065.
     - Risks tuning_low at ss_cold.
     - Run: ``bench/qosc/excess.sp`` (row loop_excess) gives 0.068 at the
       ss_cold bottom with the committed design, met. The tune bench is not
       built.
   * - E6
     - At ss_hot the tt law puts the top of the sweep (26.5 uA) near 39 MHz.
     - Risks tuning_high.
     - Open: the tune bench is not built.
   * - E7
     - A Fourier window 1 % off frequency, or a frequency from opposite
       edges with an offset, falsifies quadrature and THD. The trim must
       fail a step without a frequency.
     - Risks false passes.
     - ``measure.inc`` takes the frequency from rising crossings of I in the
       run that it measures, and ``run20.sp`` prints nothing when a step has
       no sustained oscillation or the final run is more than 1 % off (tests
       ``run20_trim_known_answer``, ``run20_without_a_trim_prints_nothing``).
       The 1 % period band of the start-up is the second review's C3 and
       stays in the figure.
   * - E8
     - The unit's clamped devices are not scaled with it, and five small
       units carry the net excess; the scalar sizing model missed the real
       excess; C2 is sized at rest while the limiter's capacitance rises by
       about a quarter at the peak.
     - Minor to risks thd_i_mc.
     - Holds. The real excess is now measured at every corner and sweep
       point by ``bench/qosc/excess.sp``; sizing from it is not done.
   * - E9
     - 267 uA at ss_hot leaves 33 uA for any fix, and the sleep current of
       the block is not measured.
     - Risks active_current and sleep_current.
     - Open: the sleep bench is not built (listed).

Review of the section on excess and distortion
----------------------------------------------

The section "Excess and distortion over corners and samples" of
``shared/architecture.md`` was reviewed by one reviewer who saw only the
requirements, the plan and the project at commit a751d71
(``shared/design-review.md``, X1 to X5). This project's issue on loop
distortion, lag and excess built the benches that trace each case to its
cause; it changes no size of the circuit, so the fixes of the plan stay for
the issue on loop closure. The figures below are from ``.ci/run`` on a clean
clone of commit 033c28d, on the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 20 33

   * - ID
     - Case
     - Severity
     - Fix in the plan
     - Covered by
   * - X1
     - A fixed lead (a MiM from the driven input to the opposite folding
       node) moves the excess by the constant -2 Cz/C at every corner, so
       it centres the excess and the quadrature error but narrows neither.
     - Blocks thd_i at ff if relied on.
     - A lead that narrows the spread takes its time constant from a device
       biased like the pole's device, shown at five corners.
     - No lead is tried in this issue. ``bench/qosc/lag.sp`` gives the
       shares that such a lead would have to track at five corners: the top
       mirror's node x (2.0 to 3.8 deg for both transconductors) and the
       folding nodes (2.1 to 4.0 deg) carry the spread, the tail nodes'
       lead of about 4 deg does not move (``doc/qosc.rst``, "Lag by pole
       and device").
   * - X2
     - The sample deviation of the excess (0.027 at the 20 MHz bias, 0.053
       at the bottom) is as large as the corner spread.
     - Blocks thd_i_mc and loop_excess_mc.
     - The budget is the corner spread plus 4.2 sample deviations, broken
       down by block.
     - ``bench/qosc/excess_groups.sp`` with ``bench/qosc/excess_groups.tcl``
       and the check ``checks/excess_groups_sum.tcl`` (``doc/qosc.rst``,
       "Sample deviation of the excess by block"), run by ``make check``:
       the groups add up to 0.024 at the 20 MHz bias and 0.052 at the
       bottom against 0.027 and 0.053 of the 30 samples, and the gm3 and
       gm4 units carry 83 and 94 % of the variance.
   * - X3
     - The small-signal loop frequency at the top current is short at
       ss_hot before any remedy.
     - Blocks tuning_high at ss_hot.
     - The top current is sized from the loop bench for 42 MHz at every
       corner.
     - Row loop_top_frequency (``bench/qosc/excess.sp``, 42 MHz or more):
       37.3 MHz at ss_hot and 40.4 MHz at ss_cold, listed; 45.9 to
       59.6 MHz elsewhere.
   * - X4
     - Halving the NMOS cascodes raised f_z but hardly narrowed the lag
       spread, so the extra lag at ff_hot is not in the folding node alone.
     - Degrades margin.
     - The breakdown by pole and device first, then the top mirror and
       PMOS cascodes out of triode at the ff corners.
     - ``bench/qosc/lag.sp`` at five corners: at each corner's own 20 MHz
       bias the loop lags 2.92 to 9.30 deg and a lone transconductor on the
       same bias lines predicts 3.09 to 9.33 deg, so no lag beyond the
       transconductors' own is left. Of the 6.38 deg between ss_cold and
       ff_hot, the top mirror gives 2.39 deg and the folding nodes 1.89 deg.
       Q1, the diode side's PMOS cascode, is 119 mV into triode at ff_hot
       and adds 1.13 deg; it is also the source of the transconductor's
       systematic offset there.
   * - X5
     - The lag column mixed sweep points.
     - Minor.
     - Every corner at the same kind of bias, with its loop frequency and
       the lag predicted from f_z.
     - The lag table of ``doc/qosc.rst`` (``checks/lag_table.tcl``) gives
       every corner at its own small-signal 20 MHz bias and at the top, with
       the loop frequency, f_z and 2 atan(f_loop/f_z).

Review of the loop-closure change
---------------------------------

The change proposed for loop closure was written out with the figures of
the design at commit cd8ffba: the top mirror and PMOS cascodes out of
triode at the ff corners (the pmos cascode-bias replica at the mirror's own
density and the mirror at L = 0.5 um), gm3 and gm4 as two and one units of
four times the area, the knees referred to a low-pass of out_i with a wake
path, the tt excess at 0.09, a fixed lead of about 30 fF on gm1, the top of
the sweep raised to about 31 uA, and the VCM divider as a pfet diode stack
fed from vbp. One reviewer saw only the locked specification,
``shared/architecture.md`` and that change. It worked the cases with
single-device runs of the kit's models at the five corners, mismatch runs
of single devices (tt_mm, 120 instances, fixed seed) and ideal behavioural
loops of its own. The severity is the review's. No step of the change has
been built, so every finding is open.

.. list-table::
   :header-rows: 1
   :widths: 5 38 12 25 20

   * - ID
     - Case
     - Severity
     - Fix
     - Covering run
   * - Y1
     - At ss_cold at the top of the sweep, L = 0.5 um raises Vsg of M1 by
       0.12 V, not 30 mV, so x falls to 0.085 V and C1 and the sink share
       -147 mV of margin. A vcp at Vdsat + 60 mV alone leaves the sinks at
       -78 mV.
     - Blocks tuning_high at ss_cold.
     - Hold 50 mV at the 20 MHz bias and size the top from the loop bench,
       or a mirror whose gate drive removes Vth(M1) from the stack.
     - ``bench/qosc/lag.sp`` margins at the top, row loop_top_frequency.
   * - Y2
     - At ss_hot at 31 uA the output stack needs 1.05 V of Vdsat, 1.48 V
       with margins and swing, against 1.14 V; Q2 sits at -96 mV at VCM.
     - Risks tuning_high at ss_hot.
     - As Y1; wider Q2 and S2 at the cost of f_z.
     - The same, with out at VCM and at VCM +- 115 mV.
   * - Y3
     - No density at L = 0.35 um gets Q1 to 50 mV at ff_hot (Vth of M1
       0.093 V). L = 0.5 um with Q1 and Q2 at four times the width, with
       vcp holding M1 at Vdsat + 60 mV, gives +48 and +73 mV in the
       review's runs, with the x-node pole at 0.55 GHz. With the committed
       vcp replica the same geometry leaves Q1 at -101 mV (trial B of
       ``doc/qosc.rst``).
     - Risks thd_i, thd_q and quadrature at ff_hot.
     - One table of the Q1 margin at ff_hot, x at the ss_cold top and the
       x-node pole, and a vcp replica shown to hold Vsd - Vdsat near 60 mV.
     - ``bench/qosc/lag.sp`` and the transconductor's AC bench at ff_hot.
   * - Y4
     - The units' mirror at four times the area does not fit the vcp set
       for gm1's mirror (unit Q1 about -100 mV at ff_hot); today's unit
       mirrors are already in triode at ff_hot.
     - Risks thd_i at ff_hot.
     - The unit's mirror from gm1's element, or its own vcp replica.
     - Margins of one unit at five corners.
   * - Y5
     - The units' doublet at L = 0.7 um takes 131 to 165 mV from the unit
       tails; at ss_cold the unit VCM upper bound falls to 0.333 V against
       VCM at 0.425 V.
     - Risks thd_i and tuning_high at ss_cold.
     - Grow the doublet in width at L = 0.35 um.
     - Unit margins and the VCM window bench at ss_cold.
   * - Y6
     - Unit sinks at L = 1 um against the 16/1 vbn reference carry 0.53 to
       0.91 of their drawn share over the corners; at 2.15/2 0.99 to 1.33.
     - Degrades margin.
     - Unit sinks and the vbn reference from one finger element.
     - Each unit's sink current against its drawn ratio.
   * - Y7
     - The units' share of the sample deviation falls about 2.0 to 2.6
       times (the tails and cascodes keep their area), so sigma stays 0.015
       to 0.017 at 20 MHz. With a corner spread of about 0.08 the budget is
       0.14 to 0.15 against a window of 0.075; it closes only with a lag
       spread of 0.8 deg or less.
     - Risks thd_i at the ff corners and thd_i_mc.
     - Measure the units by device group first, and a lead whose time
       constant tracks the pole.
     - ``make excess-groups`` on every attempt.
   * - Y8
     - A tt excess of 0.09 leaves ss_cold at about 0.036; the samples at
       the bottom need a mean of 0.115. One unit (0.0673) is nearly the
       width of the window.
     - Blocks startup at ss_cold and tuning_low_mc if built.
     - Set the tt excess from the ss_cold floor and the samples at the
       bottom; a finer step needs a smaller unit.
     - The sizing over corners, samples and the bottom.
   * - Y9
     - The low-pass loads out_i (G/gm 0.013 to 0.068 at 20 MHz, up to
       0.15 at the ff_cold bottom) and the lead takes 0.030 off every
       corner, neither in the sizing rule; the ff_cold bottom loses its net
       excess.
     - Blocks tuning_low at the ff corners and startup at ss_cold.
     - A non-loading low-pass (a gm-C stage), and G and Cz in the sizing.
     - ``bench/qosc/predict.sp`` and the excess bench at the bottom.
   * - Y10
     - A triode nfet low-pass rectifies: at 0.425 +- 0.11 V it settles 8.5
       to 23.2 mV under the mean of out_i, worse than today's knee centre
       except at ff_hot.
     - Risks thd_i at tt and the ss corners.
     - A symmetric low-pass (gm-C follower or bootstrapped gate).
     - Rows knee_centre and knee_centre_mc.
   * - Y11
     - VREF_L at the ss_cold top falls from 91 mV to 87 mV with 31 uA,
       to 79 to 82 mV with centred knees and to about 62 mV with Y10's
       offset, under the 0.08 V floor.
     - Risks tuning_high at ss_cold.
     - The architecture's servo on the replica source, or a wider D1.
     - Row vref_l_margin at the raised top.
   * - Y12
     - The references cannot settle within 100 ns at ss_cold: the
       amplifiers are unchanged (217 and 238 ns), a 1/0.15 switch is
       168 kohm against 3.4 kohm needed, and a low-pass left at a rail adds
       6 to 13 us to start-up.
     - Risks startup at ss_cold.
     - Hold the low-pass node through sleep, open its switch after VCM is
       within 10 mV, and fix Y10 first.
     - run20 start-up from sleep at ss_cold with the references printed.
   * - Y13
     - A low-pass gate tied to vdd draws 1.36 to 7.1 uA in sleep at
       ff_hot against 200 nA.
     - Blocks sleep_current if the gate is static.
     - The gate on en, defined sleep states, and a foot switch under a
       pfet stack.
     - Row sleep_current at ff_hot and in the samples.
   * - Y14
     - A pfet diode stack fed from vbp gives VCM 0.58 V at ss_cold and
       0.28 V at ff_hot, and follows ibias over the sweep, leaving the VCM
       windows.
     - Blocks the THD and tuning rows at ss_cold and ff_hot.
     - Keep the ratio reference and follower; otherwise keep the resistor
       and list it.
     - The vcm_window rows at three sweep points.
   * - Y15
     - At the raised top the VCM window is closed by at least 66 mV at
       ss_cold and about 50 mV at ss_hot, and the units' upper bounds fall
       0.13 to 0.17 V after the area change.
     - Risks tuning_high at the ss corners.
     - Redo the window table at the new top with 50 mV margins and swing.
     - A VCM window bench at the top current.
   * - Y16
     - S1 and S2 keep only 26 to 46 mV at the 20 MHz bias at tt, ss_cold,
       ss_hot and ff_cold today.
     - Degrades margin.
     - vcn from a replica that places fa at Vdsat(S) + 60 mV.
     - ``bench/qosc/lag.sp`` margins.
   * - Y17
     - gm4 at one unit is 0.067 of gm1, under the 0.1 rule; the units add
       about 6 fF, not 20 fF, on out_i; 42 MHz at ss_hot needs 31 to
       32.5 uA.
     - Minor.
     - Record the rule deviation and size the top from the loop bench.
     - The sizing and row loop_top_frequency.

Checked and found sound by the review: the active current at ss_hot (268
to 280 uA against 300 uA), the unit count arithmetic, the top-current
arithmetic, VREF_H at the ss_cold top (0.248 V under vdd - 0.1 V), the
quadrature with a fixed lead (inside 3 deg with thin margin), the
low-pass ripple (under 1 mV), and the sleep current with en-driven gates.
Y8 and the budget of Y7 rest on hand calculation only; the others on the
review's own runs as well.

Review of the fourth revision
-----------------------------

After commit 13a293d the plan gained two runs on the limiter's knee devices
and on a smaller C, a section on the layout of the transconductor, and a CI
budget for the layouts (``shared/design-review.md``, Z1 to Z5). One reviewer
saw the requirements, the plan, the project's documents and sizing, and ran
single-device operating points. The covering runs below are this project's.
No knee size and no layout is tried in this project's issue on the diodes'
knees, so Z1, Z3, Z4 and Z5 stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 24 25

   * - ID
     - Case
     - Severity
     - Fix in the plan
     - Covered by
   * - Z1
     - Knee devices at L = 0.15 um need 79 to 107 mV more Vgs at the knee
       current than at 0.5 um, so VREF_L at the top of the sweep at ss_cold
       falls to -0.022 V against its 0.08 V floor and the ss_cold VCM window
       has no solution.
     - Blocks vref_l_margin and vcm_window_ss_cold.
     - The short knee devices are withdrawn. Any knee size is first run
       through the limiter, window and VCM benches at ss_cold.
     - ``bench/qosc/limiter.sp``, ``window.sp`` and ``vcm.sp`` at ss_cold
       for every knee size tried (signoff runs them at every corner). With
       today's 240/0.5 um devices, ``tclsh bench/run.tcl`` of the three at
       ss_cold gives VREF_L margins of +65.4, +35.8 and +13.0 mV at the
       bottom, the 20 MHz bias and the top, VCM of 426.8 mV and an upper
       window edge of 475 mV. No other size has been tried.
   * - Z2
     - knee_centre reads the replica nodes a and s, which the reference
       amplifiers hold at vhi and vlo, so an offset of D1 from XRL or of D2
       from XRH moves the true knee and not the figure.
     - Risks thd_i_mc.
     - The centre of the diodes' own knees less the replicas' centre is
       printed over the 30 samples beside knee_centre_mc, and the knee
       devices are sized by it.
     - ``bench/qosc/knees.sp`` and the rows diode_knee_centre and
       diode_knee_centre_mc (``doc/qosc.rst``, "Diode knees against their
       replicas"): 1.70 mV sigma at the 20 MHz bias in 30 samples, 1.51 mV
       at most over the corners. The test ``knees_diode_centre_delvto``
       (5 mV of delvto on D1 moves the centre by 2.46 mV and the replicas'
       centre by under 0.1 mV) and the fault ``knee_diode_from_replica``.
   * - Z3
     - One n+ ring around both pairs of the doublet joins their bodies sa
       and sb, which fails LVS; a p+ ring fails the ring check, and a
       separate vdd ring needs 1.27 um of n-well spacing.
     - Blocks LVS of ota.
     - Each pair of the doublet has its own ring in its own well, and the
       generator refuses one body ring over cells whose bodies differ.
     - The transconductor's layout issue: LVS of ota with sa and sb apart,
       the ring check on its GDS, and a refusal test. Not built yet.
   * - Z4
     - The unit of gm3 and gm4 has one narrow finger of 0.54 um and one wide
       of 2.69 um, which cannot share a centroid, its mirror is one 0.42 um
       finger, and the tails have 80 fingers against the mirror primitive's
       64 in one row.
     - Blocks the layout of ota_unit as sized.
     - Every matched device has two fingers of 0.42 um or more, and tails
       over 64 fingers take a two-row form of the mirror primitive.
     - The transconductor's layout issue: a refusal test for a one-finger
       ratioed pair and the unit's rows after resizing. Not built yet.
   * - Z5
     - CI reaches about 58 minutes on two cores before the DRC, LVS and
       extraction of seven layouts.
     - Risks the 60-minute limit.
     - The first layout issue times one extracted run20 against the
       schematic one and projects CI on two cores.
     - The CI time on two cores in each layout issue's closing note. This
       issue's own CI time is in its closing note.

Review of the runs at ff_hot
----------------------------

Four runs at ff_hot first read the second harmonic there as the NMOS side
compressing. Transients of the transconductors' inner nodes then placed its
cause in the diode side of the top mirror, which is cut off at one peak of
the ff_hot swing (``shared/design-review.md``, W1 to W5). W4 is covered by
the least Vsg rows of this project. W1, W2, W3 and W5 are covered by runs of
the issue on loop closure, which are not made yet, so they stay open.

.. list-table::
   :header-rows: 1
   :widths: 5 34 12 24 25

   * - ID
     - Case
     - Severity
     - Fix in the plan
     - Covered by
   * - W1
     - At ff_hot M1 and Q1 together have 121 mV less than their two Vdsat,
       so raising vcp moves the triode from Q1 to M1. A VCM raised by
       120 mV leaves M2 and Q2 58 mV above their two Vdsat at Q's peak,
       where 100 mV is needed.
     - Risks thd_i, thd_q and tuning_high at ff_hot.
     - A VCM raise is no remedy until an output-branch bound (VCM plus the
       node's offset plus its peak at most vdd - Vdsat(M2) - Vdsat(Q2) -
       100 mV, at three sweep points) is part of the window.
     - ``bench/qosc/lag.sp`` margins with the outputs at VCM plus offset
       plus and minus the peak, at the ff corners and three sweep points,
       in the issue on loop closure. Not run yet.
   * - W2
     - A VCM that follows the input pair's headroom rises 66 to 82 mV at
       ss_hot too, leaving M2 and Q2 23 to 42 mV over their Vdsat at the
       ss_hot top, where tuning_high already misses.
     - Risks tuning_high at ss_hot.
     - A VCM change is specific to the ff corners or capped at the ss_hot
       output-branch bound.
     - ``bench/qosc/vcm.sp`` at five corners and three sweep points beside
       the lag.sp margins, in the issue on loop closure. Not run yet.
   * - W3
     - Such a reference fed from ibias lowers VCM by 15 to 19 mV at the
       ss_cold top, which puts VREF_L 2 to 8 mV under its floor.
     - Blocks vref_l_margin if built so.
     - Its replica current does not follow ibias, or ss_cold keeps the
       divider, or the VREF_L servo comes first.
     - ``bench/qosc/vcm.sp`` and ``limiter.sp`` at three sweep points, in
       the issue on loop closure. Not run yet.
   * - W4
     - The VCM run cannot tell the output cascode C2 from the doublet's wide
       devices, and ff_cold and the ff_hot 1.14 V crossing run against an
       NMOS-side reading.
     - Risks the remedy being built for the wrong device.
     - The least Vsg of each mirror diode over the cycle orders the cases
       with their second harmonic.
     - Rows least_vsg_gm1, least_vsg_gm2 and their 30-sample rows, printed
       by ``bench/qosc/run20.sp`` through ``bench/qosc/least_vsg.inc``
       (``doc/qosc.rst``, "Least Vsg of the mirror diodes"): 72.9 and
       36.3 mV at ff_hot, 209.5 and 221.1 mV at ff_cold, 327.2 and 336.3 mV
       at tt, in the order of the even part of THD of I. The second method
       (``least_vsg_against_the_device``) and the fault
       ``least_vsg_whole_run``. The ff_hot 1.14 V crossing is not run here.
   * - W5
     - The cube law of the second harmonic against amplitude rests on two
       points that also differ in excess, and every reading predicts over
       3 % at the tt amplitude from the second harmonic alone.
     - Degrades margin, risks thd_i at ff.
     - A sweep of the amplitude at fixed excess and of the excess at fixed
       knees, four points each at ff_hot and ff_cold, before any remedy.
     - The two sweeps, in the issue on loop closure. Not run yet.
