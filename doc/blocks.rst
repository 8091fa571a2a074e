Bias block, VCM reference and limiter
=====================================

These cells surround the four transconductors of the oscillator. The bias
block (``bias``) turns the host's ``ibias`` into the bias lines of every
transconductor. The VCM reference (``vcm``) makes the common mode that the
inverting inputs sit on, and the two divider taps VCM + E and VCM - E. The
limiter (``limiter``) holds the I node with two diode-connected
nfet_01v8_lvt devices whose knees sit at VCM + E and VCM - E, each fed by a
reference that a replica of its diode sets. All three take ``en`` and put
themselves to sleep when it is low.

The schematics are ``design/bias.sch``, ``design/vcm.sch`` and
``design/limiter.sch``, typed out by ``design/bias_sch.tcl``,
``design/vcm_sch.tcl`` and ``design/limiter_sch.tcl`` with the drawing
procedures of ``design/xschem.tcl``. Every size is read from namespace
``qosc`` of ``sizing/params.tcl``, which ``sizing/size.tcl`` writes through
``sizing/blocks.tcl``.

Bias block
----------

The host's ``ibias`` enters an nfet diode that is a quarter of a
transconductor's sink, so its gate is the sink line of every transconductor.
A mirror of the same size feeds the pfet diode on ``vbp``, which is half a
tail device and so carries ``ibias``. Every tail, knee source and amplifier
tail of the other cells is a mirror on ``vbp``. The NMOS cascode line ``vcn``
comes from a self-cascode stack fed from ``vbp``, and the PMOS cascode line
``vcp`` from a self-cascode stack fed by a mirror of the input diode. The
sizes of these branches are those of ``ota_bias``.

The tail line carries the gates of every tail, several picofarads. A wake
kick brings it down: a pfet detector on ``vbp`` sized for ``ibias``/5 works
against a sink of about ``ibias``/8, and while the detector loses, a NOR of
its output and ``enb`` drives an nfet that pulls ``vbp`` down. The kick ends
a few tens of millivolts before the line's final level, and the diode takes
it the rest of the way.

.. list-table:: ``bias``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     -
   * - en
     - input
     - high runs, low is sleep
   * - ibias
     - input
     - current sunk from the host; its node is the sink line ``vbn`` of every
       transconductor
   * - enb
     - output
     - complement of ``en`` for the other cells
   * - vbp, vcp, vcn
     - output
     - tail line, PMOS cascode line and NMOS cascode line

VCM reference
-------------

A divider of four sky130_fd_pr__res_xhigh_po_0p35 resistors across the
supply sets the ratio: the taps are 0.535, 0.417 and 0.315 V at 1.14 V, and
scale with vdd. The middle tap drives a unity-gain follower, a pfet pair on
``vbp`` at 0.5 ``ibias`` over an nmos mirror, both split 1:4, whose output
is ``vcm``. The middle tap sits 8 mV under 0.425 V to cancel the follower's
offset at ss_cold. A MiM capacitor of about 2 pF decouples ``vcm``; the
first 0.4 pF let the inputs of the transconductors carry about 16 mVpp of the
running loop onto ``vcm``, which added about 0.035 to the loop's excess
(``doc/qosc.rst``). While
``vcm`` is above an inverter's threshold at wake, a pfet pulls it down, so
that the follower does not have to slew the four transconductor inputs alone.

The xhigh_po resistor is not among the specification's devices
(nfet_01v8_lvt, pfet_01v8_lvt and cap_mim_m3_1), and it stays for now
because no replacement yet keeps VCM inside the window of every corner.
The review of the loop-closure change (``doc/design_review.rst``, Y14) found
that a pfet diode stack fed from ``vbp`` would put VCM at about 0.58 V at
ss_cold and 0.28 V at ff_hot, and would follow ``ibias`` over the sweep. A
divider that is ratiometric to the supply must be built from the listed
devices, for example diode stacks across the supply, where the knee-centre
change reworks what the taps feed. Until then the resistor is listed in
``signoff/pending``.

.. list-table:: ``vcm``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     -
   * - en, enb
     - input
     - enable and its complement
   * - vbp
     - input
     - tail line of the bias block
   * - vcm
     - output
     - common-mode reference, buffered
   * - vhi, vlo
     - output
     - divider taps VCM + E and VCM - E, for gates only

Limiter
-------

D1 has its gate and drain on ``out_i`` and its source on ``vref_l``; D2 has
its gate and drain on ``vref_h`` and its source on ``out_i``. Both are
nfet_01v8_lvt at W/L = 240/0.5 (60 fingers of 4 um), in weak inversion at
the knee current of ``ibias``/10. Each reference is held by a current-mirror
amplifier that keeps a replica of its diode, carrying the knee current, on
its tap: the replica's gate of D1 on ``vhi``, the replica's source of D2 on
``vlo``. The amplifier of ``vref_l`` has an nmos pair, because the tap at
0.535 V leaves a pfet tail no headroom at ss_cold, and that of ``vref_h`` a
pfet pair. Each sinks sixteen times one side of its pair and sources four
(``vref_l``) or eight (``vref_h``) times the other, with the pair split so
that both outputs carry the same current at balance. A 3 pF MiM capacitor
on each reference takes the current pulses of its diode. Two devices return
the replica currents, so that each amplifier balances with no offset.

.. list-table:: ``limiter``
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd, vss
     - supply
     -
   * - en
     - input
     - enable
   * - vbp
     - input
     - tail line of the bias block
   * - vhi, vlo
     - input
     - taps of the VCM reference
   * - out_i
     - inout
     - the I node

Currents
--------

.. list-table::
   :header-rows: 1

   * - Branch
     - Current
   * - bias block, from vdd
     - about 3 ``ibias``
   * - VCM follower tail
     - 0.5 ``ibias``
   * - VCM divider
     - about 2.7 uA at ss_cold, 4 uA at ff_hot
   * - knee current, each replica
     - ``ibias``/10
   * - each reference amplifier's tail
     - ``ibias``/5
   * - each reference amplifier's sink and source at balance
     - 0.64 ``ibias``
   * - limiter with both references, from vdd
     - about 3.2 ``ibias``

At the 20 MHz point the limiter and its references draw 26.6 uA at tt
(``ibias`` 8.31 uA), 29.2 uA at ss_hot and 32.7 uA at ff_hot, and 44 to
87 uA at the top of the sweep. The VCM reference draws 9.79 uA at ff_hot.
Both are from ``signoff run signoff/qosc.toml`` on commit 2479d49. The whole
oscillator, trimmed to 20 MHz, draws 214 uA at tt and 267 uA at ss_hot
(``bench/qosc/run20.sp``, ``doc/qosc.rst``).

Sleep and wake
--------------

With ``en`` low every current source is off and every path from vdd to vss
crosses an off nfet. The levels are those below.

.. list-table::
   :header-rows: 1

   * - Node
     - Level in sleep
     - Held by
   * - ibias (sink line)
     - vss
     - nfet switch, gate ``enb``
   * - vbp, vcp
     - vdd
     - pfet switches, gate ``en``
   * - vcn
     - vdd
     - pfet switch, gate ``en``; the stack is cut at its foot
   * - enb
     - vdd
     - enable inverter
   * - VCM divider
     - taps at vdd
     - foot switch off
   * - vcm
     - vdd
     - pfet switch, gate ``en``
   * - follower mirror gate
     - vss
     - nfet switch, gate ``enb``; the diode link is off
   * - vref_l
     - about 0.88 V (ss_cold) to 1.08 V (tt)
     - D1 from ``out_i`` at vdd; nothing pulls it low
   * - vref_h
     - vdd
     - pfet switch, gate ``en``
   * - reference amplifiers
     - off
     - every nfet source on one node, cut by one nfet switch

The NMOS cascode line is held at vdd rather than vss. An nfet switch between
the stack's pfet source and the line would sit near 0.6 V and pass almost no
current at ss_cold, and with the line pulled to vss the off pfet would leak
30 to 40 nA into it at ff_hot. At vdd the line turns the transconductors'
cascodes on, but every branch below them ends in a sink whose gate is at
vss. This departs from the architecture, which puts every NMOS line at vss.

The sleep switches of the reference amplifiers sit at the nfet sources. At
the drains they would sit near 0.5 V, where an nfet passes almost nothing at
ss_cold.

Sizing
------

``sizing/size.tcl`` takes the net excess of eq. (8) of the reference paper
(section IV) with the limiter's rest conductance G_L0, and with the output
conductance G0 of the transconductors counted as the loads on the nodes
(gm1, gm2 and the units of gm3 and gm4, ``doc/qosc.rst``):

    epsilon = (r3 - r4) + 2 Omega/omega_z - (2 + (n3 + n4) u) G0/gm - G_L0/gm

r3 - r4 is set at the tt 20 MHz point. The terms are read from
``sizing/ota_char.tbl`` and from ``sizing/limiter.tbl``, which
``sizing/char.tcl`` writes from ``bench/qosc/limiter_char.sp`` (G_L0 at VCM
for ibias from 1 to 32 uA at every corner). The fixed sweep runs from 0.8
times the least ibias that gives 10 MHz at any corner to 1.1 times the
greatest that gives 40 MHz, rounded to 2.2 and 26.0 uA. The script prints the
excess at every corner at the bottom, the 20 MHz point and the top of the
sweep, and stops, writing nothing, when the least entry is under 0.065.

Over the corners and the sweep the terms spread by about 0.07, so the excess
cannot be 0.08 at 20 MHz and 0.065 or more everywhere, as the architecture
asks. The excess at the tt 20 MHz point is set to 0.10 instead, which brings
the least entry to 0.068 (ss_hot, bottom). The full table is
``doc/excess_table.rst``, written by ``checks/excess_table.tcl`` (``make
tables``). The loop's own excess, measured by ``bench/qosc/excess.sp``,
spreads much further, from 0.068 to 0.22 (``doc/qosc.rst``).

VCM window
----------

VCM must sit between two edges at each corner. The lower edge is the higher
of the output stack's 0.37 V, the architecture's figure for a 115 mV peak,
and the VCM at which VREF_L would fall to 0.08 V at the top of the sweep
(VCM less the least VREF_L margin of ``bench/qosc/limiter.sp``). The upper
edge is the common mode at which a transconductor on the bias block loses
10 % of its gm at the top of the sweep (``bench/qosc/window.sp``), less the
58 mV that the doublet's common source rises at the peak of the signal
(second review, C2). Where gm holds to the end of that bench's sweep at
0.7 V, the edge is taken as 0.642 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Lower edge (V)
     - Upper edge (V)
     - VCM (V)
   * - tt
     - 0.370
     - 0.642 or more
     - 0.443
   * - ss_cold
     - 0.415
     - 0.457
     - 0.426
   * - ss_hot
     - 0.370
     - 0.622
     - 0.422
   * - ff_cold
     - 0.377
     - 0.642 or more
     - 0.465
   * - ff_hot
     - 0.370
     - 0.642 or more
     - 0.459

The edges and the VCM levels are from runs of ``bench/qosc/limiter.sp``,
``bench/qosc/window.sp`` and ``bench/qosc/vcm.sp`` at each corner with
``tclsh bench/run.tcl`` on the schematic netlists of commit 8f999c0. VCM on
commit 2479d49 is 0.444, 0.427, 0.423, 0.465 and 0.460 V at the five corners,
inside every window. The rows ``vcm_window_CORNER`` of ``signoff/qosc.toml`` hold VCM to
them. At ss_cold the lower edge is the limiter's: VREF_L kept 11 mV of
margin at the top of the sweep, with its amplifier's offset in it (see the
weaknesses below).

Benches and figures
-------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Bench
     - Definition
   * - vref_l_v, vref_h_v
     - ``bench/qosc/limiter.sp``
     - the references with ``out_i`` held at VCM, at the bottom, the 20 MHz
       point and the top of the sweep
   * - vref_l_margin_mv, vref_h_margin_mv
     - ``bench/qosc/limiter.sp``
     - VREF_L - 0.08 V and vdd - 0.1 V - VREF_H
   * - knee_hi_mv, knee_lo_mv
     - ``bench/qosc/limiter.sp``
     - distance from VCM of the ``out_i`` levels at which the limiter
       carries the nominal knee current, ``ibias``/10
   * - gl0_us
     - ``bench/qosc/limiter.sp``
     - slope of the limiter current over +-1 mV of ``out_i`` around VCM
   * - knee_move_mv
     - ``bench/qosc/limiter.sp``
     - the larger of the two references' largest departures from their
       rest levels over the last 250 ns of 1.5 us, while the limiter alone
       holds an ideal 20 MHz loop of 1 pF nodes with the design's excess
   * - loop_amplitude_mvpp
     - ``bench/qosc/limiter.sp``
     - peak-to-peak of ``out_i`` in that loop
   * - vref_l_wake_ns, vref_h_wake_ns
     - ``bench/qosc/limiter.sp``
     - from the rising edge of ``en`` to the last time each reference is
       more than 10 mV from its level at 420 ns, with ``out_i`` on VCM
   * - vcm_v, e_mv, vcm_ua
     - ``bench/qosc/vcm.sp``
     - VCM, vhi - VCM, and the cell's supply current, at the 20 MHz bias
   * - settle_ns
     - ``bench/qosc/vcm.sp``
     - from the rising edge of ``en`` to the last time VCM is more than 5 mV
       from its final level, with four transconductor inputs on it
   * - sleep_*_na
     - ``bench/qosc/sleep_blocks.sp``
     - supply current in sleep of each cell alone and of the three together

The figures of ``signoff run signoff/qosc.toml`` on commit 2479d49 are in
``doc/qosc_figures.rst``, written by ``checks/spec_table.tcl`` (``make
tables``), with the rows that have no limit (knees, G_L0, the loop's
amplitude, the limiter's current and the sleep current of each cell). A
figure of ``bench/qosc/limiter.sp`` taken at three points of the sweep
shows three values, at the bottom, the 20 MHz point and the top.

Attempts on the references
--------------------------

Three rows are missed: the references move by more than 10 mV under the
limiter's pulses, they wake in more than 100 ns at ss_cold, and so does VCM
with the limiter on its taps. Three designs
of the references were run with an ideal VCM stand-in. The charge that D1
moves in each period is about epsilon x C x 2 pi x A / 4, about 26 fC at
20 MHz, and it does not fall with frequency.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design
     - Result
   * - 1
     - VREF_L from a flipped voltage follower around the replica, VREF_H
       from a shunt regulator on a pfet source of ``ibias``/5, knee current
       ``ibias``/40, no capacitors
     - the loop ran to 800 mVpp and more; VREF_H could source no more than
       its 1.7 uA and the loop ran away at ss_cold; the follower pulls
       VREF_L up only with the knee current, so the wake undershot and
       took over 300 ns to recover
   * - 2
     - current-mirror amplifiers for both references, outputs eight and
       four times the pair's sides, 0.8 pF on each, knee current
       ``ibias``/10
     - the references moved by 35 to 45 mV, the loop ran at 435 to 580 mVpp,
       wake 140 to 190 ns
   * - 3
     - as 2, with sinks of sixteen, 3 pF on each reference and the second
       current mirror of the VREF_L sink four times stronger
     - moves of 15 to 17 mV, loop at 355 to 375 mVpp, wake 225 to 240 ns;
       with the VCM cell in place of the stand-in, 14.6 to 21.1 mV and
       293 to 301 ns at ss_cold
   * - 3, taps
     - as 3, with the VCM divider at four times the current and the VREF_L
       amplifier's pair halved, so that the taps settle in about 30 ns
     - moves of 15.8 to 22.1 mV, wake 239 ns (VREF_L) and 219 ns (VREF_H)
       at ss_cold (commit 13acb38)

The VCM reference settles in 76 ns at ss_cold with its taps unloaded, but
the limiter's amplifier inputs on the taps slow it. With the divider at its
first current it took 307 ns, and at four times the current 231 ns (row
vcm_settle, missed and listed; 174 ns with 2 pF on VCM and the divider 6 %
longer, commit 2479d49): the taps then settle in about 30 ns, and the
rest is the references' own wake, which disturbs the taps by 6 to 8 mV near
200 ns.

A larger capacitor lowers the move and lengthens the wake, and a stronger
sink shortens the wake and brings the amplifier's second pole towards its
crossover. The third review (``doc/design_review.rst``, D5) proposes a wake
kick on each reference, gated by the replica's current, like the one on
``vbp``.

Known weaknesses
----------------

- VREF_L's margin at the top of the sweep at ss_cold (13 mV) holds because
  its amplifier sits about 10 to 20 mV off balance. The knees are 10 to
  35 mV wider than E for the same reason. A single D1 replica on an ideal
  servo at the same current gives -8 mV (third review, D4).
- The knee currents are nominal ``ibias``/10; mirrors keep 4 um fingers
  because the models bin by finger width (an 8 um finger carries a quarter
  less than two of 4 um).
- The taps come straight from the divider while VCM passes through the
  follower, so the follower's offset moves both knees against VCM.
- The limiter puts about 0.5 pF of nonlinear capacitance on ``out_i``.
- The nfet of the VCM wake booster's inverter has its gate on ``vcm``, which
  sleep holds at vdd, so it is an nfet gate that sleep does not pull to vss.
  Its source is cut by an nfet switch, and the VCM reference draws 2.4 nA in
  sleep at ff_hot.
- The hold switches of ``out_i`` and ``out_q`` belong to the oscillator's
  own schematic, which is not built; the limiter bench holds ``out_i`` with
  an ideal source.
- The VCM window's lower edge uses the architecture's output-stack bound for
  a 115 mV peak; the limiter holds the ideal loop at 337 to 374 mVpp.
