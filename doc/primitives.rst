Primitives
==========

Each primitive is drawn by a Magic Tcl procedure from its parameters, and its
SPICE subcircuit is written by a second procedure from the same plan, so the
layout and the netlist cannot disagree on device count or size. The cell name
carries the parameters, and both procedures read them from it.

The differential pair, the current mirror and the limiter pair share one row generator
(``layout/row.tcl``). A row is one continuous diffusion with every gate of
both devices A and B in it, a dummy gate at each end, and a contact strip
between every two gates. The strips alternate between source and drain, and a
drain strip only ever joins two gates of the same device, so the row is made of
gate pairs around a drain, with a single gate at each end when the row starts
on a drain strip. The order of the pairs reads the same from both ends
(``layout/arrange.tcl``), which puts the centroid of A and of B at the centre
of the row. The MiM capacitor pair is a row of capacitor units on one bottom
plate, and the guard ring encloses any of the transistor primitives.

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

Limiter pair
------------

``limiter_wW_lL_fF``, for example ``limiter_w4_l0p5_f60``, which holds the
knee diodes of the oscillator's limiter at the sizing's 60 fingers of 4 um by
0.5 um each (``knee_w``, ``knee_l`` and ``knee_nf`` of ``sizing/params.tcl``).

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - W, L
     - as for an nfet pair, W per finger
   * - F
     - fingers per device, a multiple of 4 from 4 to 64

The cell contains two diode-connected nfet_01v8_lvt devices. D1 (upper knee)
has gate and drain on ``out`` and source on ``lo``, and D2 (lower knee) has
gate and drain on ``hi`` and source on ``out``. Both are interdigitated in one
row with a dummy at each end, in the centred pair order of the other
primitives (``BBAABBAAAABBAABB`` for F = 8). The strips shared by the two
devices carry ``out`` and take the place of the row's source strips, so the
row starts and ends on ``out`` and both dummies are tied to ``out``.

Both diode connections are drawn in the cell. The poly bar of D1 runs on the
source side and leaves on the left, where its pad is joined to the met1 of the
first ``out`` strip. The bar of D2 runs on the drain side and leaves on the
right, where a met1 strap takes its pad up to the ``hi`` track. The tap runs
under the ``out`` track along the whole row, so the 60-finger cell (97.8 um by
8.2 um) keeps every finger within 6 um of it.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - out
     - met2
     - drains and gates of D1, sources of D2 (out_i)
   * - lo
     - met2
     - sources of D1 (VREF_L)
   * - hi
     - met2
     - drains and gates of D2 (VREF_H)
   * - b
     - met1
     - body tap (vss in the oscillator)

The netlist has one line per finger in the kit's order d g s b:
``XA<i> out out lo b`` for D1, ``XB<i> hi hi out b`` for D2 and
``XD<i> out out out b`` for the dummies. A finger count that is not a
multiple of 4 is refused as listed under Errors, and one above 64 with
``68 fingers per device are more than the 64 drawn in one row``.

The bench (``bench/primitives/limiter.sp``) measures each diode on its own at
the knee current, 0.8313 uA (``knee_ua`` of ``sizing/params.tcl``, the bias of
20 MHz), with its source and the body at 0 V. At the first operating point the
current enters ``out`` and ``hi`` is tied to ``out`` by 1 ohm, so D2 carries
nothing. At the second it enters ``hi`` and ``out`` is held at 0 V by 1 ohm.
Both diodes thus see the same terminal voltages, and the figure is the
matching of the drawn pair rather than the body effect that D2 has in the
oscillator. The bench prints ``vgs_lo_mv`` (D1), ``vgs_hi_mv`` (D2),
``knee_delta_signed_mv`` (D1 less D2) and ``knee_delta_mv`` (its magnitude),
and prints nothing when the knee current is not positive or a diode does not
hold it below the supply.

The figures below come from ``signoff sim signoff/primitives.toml limiter``,
with ``--schematic`` and with ``--corner tt --samples 30``, on 2026-12-24, on
the working tree that became the commit of this issue.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs D1, extracted
     - Vgs D2, extracted
     - knee_delta, extracted
     - knee_delta, schematic
   * - tt
     - 310.98 mV
     - 310.98 mV
     - 0.34 uV
     - 0.22 uV
   * - ss_cold
     - 415.95 mV
     - 415.95 mV
     - 0.33 uV
     - 0.20 uV
   * - ss_hot
     - 267.31 mV
     - 267.32 mV
     - 3.87 uV
     - 0.24 uV
   * - ff_cold
     - 366.38 mV
     - 366.39 mV
     - 0.33 uV
     - 0.20 uV
   * - ff_hot
     - 216.69 mV
     - 216.69 mV
     - 3.86 uV
     - 0.23 uV

D2 reads higher at every corner. The extracted cell gives a larger difference
at 85 C than the schematic, whose device lines carry no junction areas. With
mismatch, 30 samples at tt give a sigma of 0.64 mV for
``knee_delta_signed_mv`` (0.38 mV for D1 and 0.54 mV for D2 alone), more
than three orders above the systematic figure.

As a second method, ``tests/cases/limiter_knee_device.sp`` biases one kit
device of W = 240 um, L = 0.5 um and nf = 60 at the same current, and gives
310.97 mV at tt. The test ``limiter_knee_against_a_single_device`` requires
both diodes of the bench on the schematic netlist to lie within 2 mV of it.
Twice the current moves Vgs by 25 mV, and the standard-threshold
nfet_01v8 needs 407 mV.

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

MiM capacitor pair
------------------

``mimcap_wW_lL_uU``, for example ``mimcap_w10_l10_u4``. The cell holds two
matched sky130_fd_pr__cap_mim_m3_1 capacitors, A and B, each made of U units
of W by L, with one bottom plate for both.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - W, L
     - x and y side of one unit, 2 to 30 um (the range of Magic's generator
       for the kit's device), on the 0.005 um grid
   * - U
     - units per side, 1 or an even count up to 8

The 2U units stand in one row on one continuous met3 plate. The order of the
units gives A and B one centroid, and read backwards it is the same order with
A and B exchanged, so a half turn of the cell about its centre maps A onto B
(ABBABAAB for U = 4). Of the orders that do both, ``mimcap::order`` takes the
one with the shortest run of one side. One unit a side (AB) cannot share a
centroid and is only point-symmetric. Two units a side cannot have both, and
are drawn ABBA, which is centred but puts both end units on side A.

Each A unit carries a met4 strap from its middle up to the A bus above the row,
and each B unit the same strap down to the B bus below. Both buses run the
whole row, so the wiring of side B is that of side A turned by 180 degrees.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawing
   * - Unit
     - capm W by L, the next unit 1.48 um away, which is the spacing that
       two separate bottom plates would need (capm.2b 1.2 um and capm.3
       0.14 um on each side). capm.2a alone asks 0.84 um
   * - Bottom plate
     - met3 0.14 um beyond every capm (capm.3) and unbroken between units
   * - Top plate contact
     - a mimcc area 0.2 um inside the capm. Magic draws the via3 cuts 0.06 um
       inside that area, 0.26 um from the capm edge (capm.4 0.14 um)
   * - Top metal
     - met4 over the contact area and 5 nm beyond it, 0.065 um beyond the cuts
       (met4.3)
   * - Straps and buses
     - met4, straps 1 um wide, buses 1 um high and 0.4 um clear of the plate

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - ta
     - met4
     - top plates of side A, labelled at the left end of the A bus
   * - tb
     - met4
     - top plates of side B, labelled at the right end of the B bus
   * - bot
     - met3
     - bottom plate, labelled between the two middle units at the centre of
       the cell

The netlist has one line per unit, top plate first, side A before side B,
for example ``XA1 ta bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10``. As in Magic's
extraction, ``w`` is the unit's x side. ``tests/gds_devices.py`` reads the capm
rectangles of the GDS the same way, so ``netlist_matches_gds`` compares the
unit count and both sides of every unit. Bad names are refused as listed under
Errors.

The cell has no substrate tap. Magic puts the capacitance from the wiring to
the substrate on a node of its own, which signoff's extracted netlist ties to
ground (``Rsubstrate untied_substrate 0 1m``). The bottom plate and the
substrate are both ground in the oscillator too. With that tie removed the
node floats, C per side of the chosen cell falls from 875.70 to 874.87 fF at tt
and the mismatch does not change.

The bench (``bench/primitives/mimpair.sp``) holds ``mimcap_w10_l10_u4`` with
both top plates at 0.425 V, the level of out_i, and ``bot`` at ground. One ac
run at 1 MHz drives ``ta`` alone and a second drives ``tb`` alone. The plate
that is not driven stays at ac ground, so the coupling between the two top
plates counts in both sides. The bench prints ``ca_ff``, ``cb_ff``,
``mismatch_signed_pct`` (100 (C_A - C_B) divided by their mean) and
``mismatch_pct`` (its magnitude). It prints nothing when the cell is missing
or a side reads no capacitance. Its supply source feeds nothing, and is there
because signoff refuses a deck that does not use ``{vdd}``.

Reference figures
~~~~~~~~~~~~~~~~~

The kit's model gives C = Ca (W + dw)(L + dw) for one unit, from
``sw_cap_mim_ca`` and ``sw_cap_mim_dw`` of the passives' parameter files. That
is an area term Ca W L, a perimeter term Ca dw (W + L) and a corner term
Ca dw\ :sup:`2`. For the chosen cell (W = L = 10 um, four units a side):

.. list-table::
   :header-rows: 1

   * - Passives
     - Ca (fF/um2)
     - dw (um)
     - Area
     - Perimeter
     - Corner
     - Unit
     - Side
   * - nominal (tt)
     - 2.00
     - 0.150
     - 200.00 fF
     - 6.00 fF
     - 0.045 fF
     - 206.045 fF
     - 824.18 fF
   * - high (ss_cold, ss_hot)
     - 2.23
     - 0.245
     - 223.00 fF
     - 10.93 fF
     - 0.134 fF
     - 234.061 fF
     - 936.24 fF
   * - low (ff_cold, ff_hot)
     - 1.78
     - 0.055
     - 178.00 fF
     - 1.96 fF
     - 0.005 fF
     - 179.963 fF
     - 719.85 fF

The bench gave the figures below on 2026-12-24, from ``signoff sim
signoff/primitives.toml mimpair --schematic`` on the written netlist and from
``signoff sim signoff/primitives.toml mimpair`` on the extracted one. Both
sides read the same at every corner, and both corners of one passives setting
read the same.

.. list-table::
   :header-rows: 1

   * - Passives
     - Hand
     - Written netlist
     - Extracted
     - Wiring
     - Mismatch, extracted
   * - nominal
     - 824.18 fF
     - 824.18 fF
     - 875.70 fF
     - 51.52 fF
     - 1.6e-12 %
   * - high
     - 936.24 fF
     - 936.24 fF
     - 987.77 fF
     - 51.53 fF
     - 1.9e-12 %
   * - low
     - 719.85 fF
     - 719.85 fF
     - 771.38 fF
     - 51.53 fF
     - 1.6e-12 %

The written netlist gives 0 % at every corner. The wiring of one side is, from
the extracted netlist, 39.8 fF from top plate to bottom plate, 6.8 fF to the
other top plate and 5.0 fF to the substrate. The extraction has one set of
wiring capacitances for all corners, so it is the same at each. Most of the
first part is not in the silicon. Magic's rules count the met4 over each capm
as met4 over met3, about 88 aF/um2 (two trial extractions of one unit, with the
full met4 and with 2 um by 2 um of it), although the capm between them is on
the met4's own net. That is about 31 fF of each side, so the extracted
capacitance of the chosen cell reads about 3.8 % high. A loop capacitor sized
from an extraction carries the same excess.

The test ``mim_pair_against_the_hand_formula`` runs the bench at tt on
``build/netlist/mimcap_w10_l10_u4.spice`` and on a written netlist of
``mimcap_w5_l20_u2`` (415.09 fF a side by the formula), and requires both
sides within 0.5 % of the formula. The formula does not change when W and L
are exchanged, so a swapped unit is left to ``netlist_matches_gds``.

Every grid cell at the five corners, on its extracted netlist, from ``tclsh
checks/mim_table.tcl doc/mim_table.rst`` on 2026-12-24. The script writes a
copy of the bench and a configuration for each cell under
``build/tables/mim``, runs ``signoff sim`` on it and keeps its output there.

.. include:: mim_table.rst

The two sides of every grid cell are extracted equal, and the systematic
mismatch is zero to the solver's precision. ``mimcap_w10_l10_u2`` (ABBA,
outside the grid) gives 0.16 % at ff_cold by the same script. With the kit's
mismatch model, 30 samples at tt (``signoff sim signoff/primitives.toml
mimpair --corner tt --samples 30``) give a sigma of 0.034 % for
``mismatch_signed_pct`` of the chosen cell, and 0.072 % at most.

Guard ring
----------

``guardring_K_wW__CELL``, for example
``guardring_n_w0p29__diffpair_pfet_w4_l0p35_f4``. The ring is a closed loop of
contacted tap around any transistor primitive, which is drawn as a subcell
under its own name.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Values
   * - K
     - ``p``, a p+ ring in the substrate, or ``n``, an n+ ring in an n-well
   * - W
     - tap width, 0.29 um (licon 0.17 um and 0.06 um on each side) to 2 um
   * - CELL
     - the name of a diffpair, mirror or limiter cell

The ring lies 0.6 um outside the inner cell's extent and is drawn as four
sides (bottom and top over the full width, left and right between them), each
with tap, a row of contacts, local interconnect, mcon and met1 over its whole
width. The met1 of the ring is closed, so the inner cell's ports are reached
from met2 or above in a larger layout.

A ring of the inner devices' own tap kind (``p`` around nfet, ``n`` around
pfet) is their body. The n-well of an ``n`` ring around pfets covers the whole
cell and merges with the inner cell's well. Such a ring adds no port. A ring
of the other kind is a net of its own, port ``ring`` on met1 at the left end of
the bottom side, and the n-well of an ``n`` ring around nfets is itself a ring
under the tap, 0.84 um wide or the tap width plus 0.36 um, whichever is
larger.

Inside a ring of its own tap kind every point of the inner cell is close to a
tap on every side, so the inner cell may have fingers up to 8 um wide, against
4 um for a cell on its own. The full Magic rules of sign-off check the
latch-up distances (LU.2, LU.3) of every grid cell. An nfet pair of 8 um
fingers drawn without a ring fails LU.2 at 7 points (``signoff run --only drc``
on a private configuration, 2026-12-24), and the same pair inside a p+ ring
passes.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Net
   * - the inner cell's ports
     - as drawn
     - as in the inner cell, labelled again in the ring cell
   * - ring
     - met1
     - the ring, only when it is not the inner devices' body

The netlist of a ringed cell is the inner cell's device list under the ring
cell's ports.

Ring check
----------

``checks/rings.py`` (KLayout Python, run with ``$PYTHON_EXE``) finds every
cell named ``diffpair_*`` in a GDS, at any depth of the hierarchy and the top
cell included, and proves that a closed ring of the pair's own tap kind
encloses it: an n+ ring in an n-well for a pfet pair, a p+ ring in the
substrate for an nfet pair. A ring is a merged polygon of tap with the right
implant (inside the n-well for ``n``, outside it for ``p``) that carries at
least one contact, and it encloses the pair when the pair's bounding box lies
inside one of the polygon's holes. A ring with one side missing has no hole.

.. list-table::
   :header-rows: 1

   * - Output
     - Exit
   * - ``ok   FILE: CELL at (X, Y): inside ...`` for each pair
     - 0 when every pair is enclosed
   * - ``FAIL FILE: CELL at (X, Y): no closed ring encloses it, ...`` or
       ``... only a p+ ring in the substrate encloses it, ...``
     - 1
   * - ``ERROR FILE: cannot read the GDS (...)``, ``... N top cells, expected
       one`` or ``... no diffpair cell found, nothing to prove``
     - 2

``make rings`` runs it on every grid cell that holds a pair inside a ring of
its own kind, and ``make check`` runs ``make rings``. The fault
``ring_segment`` of ``signoff/primitives.toml`` (``tests/faults/ring_segment.patch``)
draws the ring without its right side, and the check must fail on it.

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
     - ``ratio 1:4 with 1 fingers a unit cannot centre both sides (each side
       needs an even finger count): the row alternates source and drain
       strips ...``, which goes on to say why BBABB cannot be drawn in one
       diffusion
   * - MiM unit side
     - ``MiM unit W = 1.995 um is below 2 um, the kit's least cap_mim_m3_1
       side`` (and above 30 um)
   * - MiM units per side
     - ``3 units per side cannot be common-centroid in one row (1, or an even
       count)``
   * - limiter fingers
     - ``6 fingers per device cannot be centred with the shared out strip at
       both ends of the row (a multiple of 4)``
   * - ring width
     - ``ring width 0.285 um is below 0.29 um, the narrowest contacted tap
       (licon.1, licon.5c)``
   * - ring kind
     - ``unknown ring kind 'q' (p, a p+ ring in the substrate, or n, an n+
       ring in an n-well)``
   * - wide fingers in a ring of the other kind
     - ``W = 8 um is above 4 um, the widest finger that stays within 15 um of
       the cell's tap (LU.2, LU.3); a ring of the device's own tap kind allows
       up to 8 um``
   * - a ring around a MiM pair or a ring
     - ``a ring encloses a transistor primitive (diffpair, mirror or limiter),
       not 'NAME'``
   * - anything else
     - ``'NAME' is not a primitive's cell name``

Measured figures
----------------

The rows of ``signoff/primitives.toml`` are judged on the extracted cells with
wiring resistance and capacitance (``parasitics = "rc"``) at the five corners.
The pair bench (``bench/primitives/pair.sp``) holds both drains at 0.3 V,
feeds a 25 uA tail and sweeps the differential input around a common mode of
0.425 V. The offset is the input ``v(ga) - v(gb)`` at which both drain
currents are equal. The mirror bench (``bench/primitives/mirror.sp``) feeds
10 uA into the diode side and holds the output at the voltage of the input.
The MiM pair and limiter benches are described in their own sections.

The table below is ``doc/primitives_figures.rst``, written by
``checks/spec_table.tcl`` (``make tables``) from ``spec/values.csv`` of the
``signoff run signoff/primitives.toml`` in ``.ci/run`` on a clean clone of
6b92a2f (2026-12-24).

.. include:: primitives_figures.rst

The systematic figures of the pair and the mirror are four orders below the
random ones. A mirror of 7 % sigma at 4 um by 0.5 um a side is far from what
the transconductor needs, and its top mirror and sinks will be sized from this
figure.
