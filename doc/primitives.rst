Primitives
==========

Each primitive is drawn by a Magic Tcl procedure from its parameters, and its
SPICE subcircuit is written by a second procedure from the same plan, so the
layout and the netlist cannot disagree on device count or size. The cell name
carries the parameters, and both procedures read them from it.

The differential pair and the current mirror share one row generator
(``layout/row.tcl``). A row is one continuous diffusion with every gate of
both devices A and B in it, a dummy gate at each end, and a contact strip
between every two gates. The strips alternate between source and drain, and a
drain strip only ever joins two gates of the same device, so the row is made of
gate pairs around a drain, with a single gate at each end when the row starts
on a drain strip. The order of the pairs reads the same from both ends
(``layout/arrange.tcl``), which puts the centroid of A and of B at the centre
of the row.

Drawing and netlisting
----------------------

.. list-table::
   :header-rows: 1

   * - Command
     - Result
   * - ``make``
     - every cell listed in ``signoff/primitives.toml`` as
       ``build/gds/CELL.gds`` and ``build/netlist/CELL.spice``
   * - ``CELL=NAME GDS=OUT magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/draw_cell.tcl``
     - one GDS, for any valid name
   * - ``tclsh layout/write_netlist.tcl NAME OUT``
     - one netlist

The cell list of ``signoff/primitives.toml`` is the only list of the grids.
The makefile reads it through ``layout/cells.tcl``.

Differential pair
-----------------

``diffpair_DEV_wW_lL_fF``, for example ``diffpair_pfet_w4_l0p35_f4``. Sizes are
in um with ``p`` for the decimal point.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - DEV
     - ``pfet`` (sky130_fd_pr__pfet_01v8_lvt) or ``nfet``
       (sky130_fd_pr__nfet_01v8_lvt)
   * - W
     - width of one finger, 0.42 to 4 um, on the 0.005 um grid
   * - L
     - 0.35 um (pfet) or 0.15 um (nfet) to 20 um
   * - F
     - fingers per side, 2 or a multiple of 4

With two fingers per side the pair is one row, ABBA. With four or more it is
two rows, ABBA over BAAB, that share the source track between them, and each
gate and drain is strapped from row to row at its own end of the cell (A on the
left, B on the right).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ga
     - met1
     - gates of side A
   * - gb
     - met1
     - gates of side B
   * - da
     - met2
     - drains of side A
   * - db
     - met2
     - drains of side B
   * - s
     - met2
     - common source
   * - b
     - met1
     - body tap (n+ in the n-well for pfet, p+ in the substrate for nfet)

The n-well of a pfet pair is its own, and the transconductor ties ``b`` to
``s``.

Current mirror
--------------

``mirror_DEV_wW_lL_uU_rMxN``, for example ``mirror_pfet_w2_l0p5_u2_r1x1``.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - DEV, W, L
     - as for the pair, W per finger
   * - U
     - fingers per unit device
   * - M, N
     - units on the input (A) and output (B) side, at least 1 each. M x U and
       N x U must be even, because a side with an odd gate count cannot be
       centred in a row of gate pairs.

Every gate joins one poly bar on the source side, which leaves the cell on the
left as ``g``. The diode connection is not drawn in the cell, so that a
cascoded mirror can use it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - g
     - met1
     - all gates
   * - din
     - met2
     - drains of the M input units
   * - dout
     - met2
     - drains of the N output units
   * - s
     - met2
     - common source
   * - b
     - met1
     - body tap

Construction
------------

.. list-table::
   :header-rows: 1

   * - Part
     - Drawing
   * - Contact strips
     - 0.29 um between gates (licon 0.17 um, 0.06 um to each gate), or
       0.65 um with two columns, local interconnect over the contacts, mcon
       along each column
   * - Strip metal
     - met1 over the whole strip less 15 nm a side, from the diffusion out to
       the strip's met2 track, drains to one side of the row and sources to
       the other
   * - Gates
     - poly bars 0.34 um beyond the diffusion, a poly contact over every gate
       of the bar, and a local-interconnect bus along the bar out to a met1
       pad 0.15 um outside the outer strips
   * - Dummies
     - one gate at each end of a row, of the same device and size. Its gate
       and its outer strip are tied to the end strip of the row, so all its
       terminals but the body are one net and it carries no current
   * - Tap
     - one strip under the lowest track, across the whole cell, within 15 um
       of every diffusion of the cell (LU.2, LU.3) for fingers up to 4 um
   * - n-well
     - one rectangle over the rows and the tap of a pfet cell, 0.18 um beyond
       both

In a row that starts on a drain strip, each interior drain strip serves two
fingers and carries two contact columns, so that every finger of both sides
has one column of its own. The single-row ABBA pair still has unequal drain
diffusion, because side A has the two end strips and the outer strips of the
dummies. The two-row pair puts the end strips of one row on the other side,
and takes its drain tracks in the opposite order in the second row, so that
each side has one near and one far track and both drain straps have the same
length.

The wiring drops were read from the extracted netlists at the operating point
of the pair bench (tt, 12.5 uA a side) by ``bench/study/pair_paths.tcl``,
averaged over the fingers of each side.

.. list-table::
   :header-rows: 1

   * - Cell
     - Drain A
     - Drain B
     - Source A
     - Source B
   * - diffpair_pfet_w4_l0p35_f2
     - 332 uV
     - 509 uV
     - 801 uV
     - 801 uV
   * - diffpair_pfet_w4_l0p35_f4
     - 268 uV
     - 265 uV
     - 430 uV
     - 430 uV

Magic places each device terminal at one point of its strip, so the figures
compare the two sides rather than give the drop along a finger. One figure was
worked out from the extracted resistors as a check of the script. Each source
strip of the single-row pair carries 12.5 uA through 60.5 ohm to the port and
6.25 uA a finger through 7.14 ohm to the terminal, which gives 756 + 45 =
801 uV.

The source paths are equal. The drain paths of the single-row pair are not,
and a pair whose drains matter should have four fingers per side or more.

Errors
------

Both procedures check the name before anything is written, and a bad name
stops them with one of these messages and no file.

.. list-table::
   :header-rows: 1

   * - Case
     - Message
   * - L under the model's minimum
     - ``L = 0.345 um is below 0.35 um, the shortest pfet_01v8_lvt``
   * - W under 0.42 um
     - ``W = 0.415 um is below 0.42 um, the narrowest ...``
   * - W over 4 um
     - ``W = 4.005 um is above 4 um, the widest finger that stays within
       15 um of the cell's tap (LU.2, LU.3)``
   * - L over 20 um
     - ``L = 20.005 um is above 20 um, the longest drawn here``
   * - size off the 5 nm grid
     - ``W = 3.0012 um is not on the 0.005 um grid``
   * - unknown device
     - ``unknown device type 'qfet' (pfet or nfet, the 01v8_lvt devices)``
   * - pair fingers
     - ``3 fingers per side cannot be common-centroid here (2, or a multiple
       of 4)``
   * - mirror ratio with a zero
     - ``ratio 0:4 has a side of 0 units``
   * - mirror side with an odd gate count
     - ``ratio 1:1 with 1 fingers a unit cannot centre both sides``
   * - anything else
     - ``'NAME' is not a primitive's cell name``

Measured figures
----------------

From ``signoff run signoff/primitives.toml`` on 2026-12-24, on the extracted
cells with wiring resistance and capacitance (``parasitics = "rc"``). The pair
bench (``bench/primitives/pair.sp``) holds both drains at 0.3 V, feeds a
25 uA tail and sweeps the differential input around a common mode of 0.425 V.
The offset is the input ``v(ga) - v(gb)`` at which both drain currents are
equal. The mirror bench (``bench/primitives/mirror.sp``) feeds 10 uA into the
diode side and holds the output at the voltage of the input.

.. list-table::
   :header-rows: 1

   * - Row
     - Cell
     - Limit
     - Worst
     - Corner
   * - pair_offset
     - diffpair_pfet_w4_l0p35_f4
     - 100 uV
     - 0.50 uV
     - ff_hot
   * - mirror_ratio
     - mirror_pfet_w2_l0p5_u2_r1x1
     - 1 %
     - 0.0076 %
     - ff_hot
   * - pair_offset_sigma
     - diffpair_pfet_w4_l0p35_f4
     - stretch
     - 5.70 mV
     - tt, 30 samples
   * - mirror_ratio_sigma
     - mirror_pfet_w2_l0p5_u2_r1x1
     - stretch
     - 7.10 %
     - tt, 30 samples

The systematic figures are four orders below the random ones. A mirror of
7 % sigma at 4 um by 0.5 um a side is far from what the transconductor needs,
and its top mirror and sinks will be sized from this figure.
