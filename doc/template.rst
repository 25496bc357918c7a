Datapath template
=================

Every cell is one bit column wide. Bits run side by side horizontally, the cells of one bit are stacked
in a column, and data flows vertically through them. The VDD rail runs down the left edge and the VSS
rail down the right edge, both on Metal1, so odd bits are mirrored about the vertical axis and
neighbouring bits share a rail. All x values below are measured from the VDD edge of an unmirrored
cell. They are computed at build time from the kit's rule table and technology LEF by
``flupa/template.py``. ``tests/test_template.py`` compares them with a hand calculation from the rule
values, and reads the NWell and pSD edges of every cell back from its GDS.

.. image:: npx_xor2.png
   :alt: npx_xor2 as drawn by flupa, VDD edge on the left

The picture shows npx_xor2 as drawn by ``make``, rendered by ``tools/picture.py`` with KLayout and the
kit's layer colours. It shows NWell, pSD, Activ, GatPoly, Cont, Metal1, Via1 and Metal2.

Column
------

.. list-table::
   :header-rows: 1

   * - item
     - value
   * - bit pitch
     - 9.60 um, 20 Metal2 tracks of 0.48 um, track 0 on the VDD edge
   * - cell height
     - a multiple of 0.42 um (the Metal1 and Metal3 pitch)
   * - rails
     - Metal1, 0.38 um wide, centred on each edge (x = -0.19 to 0.19 and 9.41 to 9.79)
   * - supply straps
     - Metal2, 0.30 um wide, on tracks 0 and 20, joined to the rails by a Via1 in the middle of
       every 0.42 um of height
   * - ntap1
     - Activ from x = -0.15 to 0.15 under the VDD rail, held 0.24 um back from the top and bottom
       edges (NW.e), with a contact on the rail in the middle of every 0.42 um that it covers
   * - ptap1
     - Activ from x = 9.45 to 9.75 under the VSS rail, held back in the same way, inside pSD from
       x = 9.42 to 9.78
   * - NWell
     - x = -0.39 to 2.155, the whole height of the cell
   * - pSD over the pMOS band
     - x = 0.445 to 2.145, the whole height of the cell
   * - pMOS band
     - Activ between x = 0.745 and 1.845
   * - nMOS region
     - Activ between x = 2.465 and 8.855

A bus may drop a Via1 on track 1 or 19, whose Metal1 pad is 0.21 um wide (Via1 with V1.c on each
side). The pMOS band starts where the Metal1 over a pMOS contact, which reaches M1.c1 past the contact,
keeps M1.b from that pad on track 1, and the nMOS region ends where the same holds for a pad on track
19. pSD encloses the band by pSD.i, NWell encloses it by NW.c and reaches the pSD edge, and nMOS Activ
keeps NW.d from the well and pSD.j from pSD. The edges in the table are those of the cells drawn by
``make`` in the run of ``.ci/run`` on 2026-12-19 and signed off by its ``signoff run``. The ntap1 and
ptap1 strips run down every cell, so each cell ties its own well
and substrate and LU.a is met inside it. Because the wells and implants run the whole height of every
cell and the tap strips are the same in each, cells stack into a continuous column and abut their
mirrored neighbours on either rail.

Tracks
------

.. list-table::
   :header-rows: 1

   * - tracks
     - use
   * - 0 and 20
     - VDD and VSS straps, on the edges
   * - 1 to 3 and 17 to 19
     - reserved buses that pass over every cell: operands X, X_N, Y, Y_N and result R, R_N.
       No cell draws Metal2 on them.
   * - 4 to 16
     - the cell's own Metal2 wiring and its pins

A Via1 on track 1 or 19 keeps M1.b to the rail and to every signal line of a cell, at any height. The
supply lines are the exception: the inverter's source rows and the tie of a pass strip to VDD or VSS
cross the track on their way to the rail, so a bus via must avoid those heights. The abutment array
draws a Via1 beside each rail of every column to show this in the kit's DRC, and
``tests/test_template.py`` measures the clearance from signal Metal1 to such a pad in every cell.

Devices
-------

Transistors are vertical strips of Activ crossed by horizontal gates, so W runs along x, and the fingers
of a strip share their diffusion rows. The restoring inverters start at the left edge of the pMOS band
and of the nMOS region and share their gate lines. The two pass strips sit either side of track 10,
which carries the B_i poly contact, its Via1 and its pin. Each strip stays centred on its own track (9
or 11) while it clears that contact, and is otherwise moved outward until its Activ keeps Cnt.e from the
contact and Gat.d from its poly pad, its nearest contact keeps Cnt.b, and the Metal1 over that contact
keeps M1.b from the Via1 pad on track 10. Every contact row holds as many contacts as fit across the
strip, under one Metal1 line that runs on to the row's Via1 on its track.

.. list-table::
   :header-rows: 1

   * - device
     - room
     - widest W (um)
   * - inverter pMOS
     - pMOS band
     - 1.10
   * - inverter nMOS
     - nMOS region
     - 6.39
   * - pass strips
     - nMOS region left of track 10
     - 2.03

A wider device is refused with an error that names it, its width and the room left for it. No device
is folded into more fingers. The right-hand strip alone would fit up to 3.745 um, where the Metal1 over
its last contact keeps M1.b from a Via1 on track 19, but both strips have the same width.

An Activ narrower than a contact needs (Cnt.a plus Cnt.c on each side, 0.30 um) is drawn as a
dog-bone. The channel has the device width, and each diffusion row has a pad 0.30 um square, flush with
the left edge of the channel, that holds one contact. The pads keep Gat.d from the gate poly, which
raises the row pitch from 0.255 um to 0.285 um. The pMOS and nMOS of the inverters share their gates,
so both take the larger pitch, and a cell with a dog-bone pMOS is one 0.42 um row taller.

.. list-table::
   :header-rows: 1

   * - cell
     - height, Wp of 0.30 um or more (um)
     - height, Wp under 0.30 um (um)
   * - npx_and2
     - 4.20
     - 4.62
   * - npx_or2
     - 4.20
     - 4.62
   * - npx_xor2
     - 5.04
     - 5.46

Neither the pass width nor Wn changes the height. Every point of the sizing grid (pass W 0.5, 1 and
2 um, Wn 1, 2 and 4 um, Wp 0.15, 0.3, 0.6 and 1.0 um) is drawn without folding. npx_xor2 at each point,
and npx_and2 and npx_or2 at the four corners (0.5, 1, 0.15), (2, 4, 1.0), (2, 1, 0.15) and
(0.5, 4, 1.0), passed the drc and lvs checks of ``signoff run`` against schematics of the same widths.

Pins
----

Signal pins are Metal2 on a cell track, running from 0.105 um inside the top or bottom edge (half of
Mn.b) over all the Metal2 of the net on that track. Every other shape that does not run the whole height keeps half of
its layer's spacing from the top and bottom edges on Metal1, Metal2, Activ, GatPoly, Cont and Via1, so
that stacked cells meet the spacing rules whatever their neighbour draws. The rails, straps, wells and
implants run through the edge, and the tap strips stop NW.e short of it. Inputs enter at
the top and outputs leave at the bottom, except CI and CI_N of npx_cmp42, which enter at the bottom. Each pin shape is drawn on the Metal2 pin purpose (10/2) and
labelled with texttype 25 in the top cell. VDD and VSS are pins on both the rail and the strap. Cells
leave Metal3 free for the channels between rows of a slice.

Cells are LEF blocks (CLASS BLOCK, no SITE). Area is always the LEF size, width times height.

.. list-table::
   :header-rows: 1

   * - cell
     - LEF size (um)
     - area (um2)
   * - npx_and2
     - 9.60 by 4.20
     - 40.32
   * - npx_or2
     - 9.60 by 4.20
     - 40.32
   * - npx_xor2
     - 9.60 by 5.04
     - 48.38
   * - sg13g2_xor2_1 (kit, for comparison)
     - 3.84 by 3.78
     - 14.52

The sizes are those of ``lef/*.lef`` as written by ``make`` and compared with a fresh build by
signoff's rebuilt check in the run of ``.ci/run`` on 2026-12-19. The module cells are three times the
area of the kit's XOR2 because the column reserves six bus tracks and both rails on every cell.

signoff's ``area_um2`` figure is larger, 42.76 um2 for the 4.20 um cells and 51.31 um2 for npx_xor2,
because it takes the drawn extent, which runs from the NWell overhang at x = -0.39 to the outer edge
of the VSS rail at 9.79. Abutting cells share both, so the comparison study and the sizing choice use
the LEF area.

Stages and columns
------------------

A stage is one two-input module, drawn once by ``module.Stage`` from y = 0 without pins or labels. It
is configured by A_i, A_j and B_i and by the names of its output pair (Y, Y_N), and it forms
Q = B_i ? A_i : A_j and Q_N from the complements. Y is restored from Q_N and so follows Q. The pass
nodes are named after the outputs (QP and QP_N for the pair P, P_N). Every Via1 of a net that leaves
the stage is one of its terminals, and every Metal2 shape of the stage is kept with its net. Heights
below are at the library's sizes (``module.SIZES``).

.. list-table::
   :header-rows: 1

   * - terminal
     - track
     - y in the stage (um)
     - reached along its track from
   * - Y_N
     - 5
     - 0.66
     - the bottom
   * - Y
     - 6
     - 1.68
     - the bottom
   * - complement of B_i
     - 5
     - 2.50
     - the top
   * - B_i
     - 10
     - 3.675
     - the top and the bottom
   * - top row of the left strip
     - 8
     - 3.93
     - the top and the bottom
   * - top row of the right strip
     - 12
     - 3.93
     - the top and the bottom
   * - bottom row of the left strip (mux form)
     - 6
     - 2.91
     - the top
   * - bottom row of the right strip (mux form)
     - 14
     - 2.91
     - the top and the bottom

A bottom row that carries the top net of the other strip (the XOR form) is joined to it by a Metal1
jumper above the strips, at 4.34 and 4.75 um, with a Via1 at each end. A bottom row tied to VDD or
VSS runs to its rail on Metal1. Any other bottom net makes the mux form (CO = P ? CI : AB) and keeps
its own Via1 on track 6 or 14 as a terminal. The XOR form is 5.00 um tall and the other forms are
4.185 um. Every stage keeps half of every spacing from its top and bottom, so stages and bands stack
in any order. No stage draws Metal2 on tracks 4, 9, 11, 15 and 16, and tracks 8, 10 and 12 are free
below their top terminals. ``Stage.free`` gives the free heights of any track, keeping Mn.b from the
stage's own Metal2, and ``Stage.reach`` gives the edges that a terminal reaches.

A buffer (``module.Buffer``) is the restoring inverter pair of a stage without its pass strips, fed
straight from an input pair. It is drawn and joined like a stage, and a column takes it as one. With
inputs (A, A_N) and outputs (AB, AB_N), AB is restored from A_N and AB_N from A, so AB follows A. The
caller names the four nets and gives each its track. The outputs default to the tracks of a stage's Y
and Y_N. Each gate pad reaches its input track on Metal1 in its own row, and each output row runs past
the nMOS contacts when its track lies beyond them. At the library's sizes a buffer is 2.34 um tall.

.. list-table::
   :header-rows: 1

   * - terminal
     - track
     - y in the buffer (um)
   * - A (lower gate pad)
     - given
     - 0.25
   * - AB_N (lower output row)
     - given, 5 by default
     - 0.66
   * - AB (upper output row)
     - given, 6 by default
     - 1.68
   * - A_N (upper gate pad)
     - given
     - 2.09

A pad and the output row next to it are 0.41 um apart, so they cannot share a track, because their
Via1 pads would come closer than Mn.b. Such a pair, a net without a track, a track off 4 to 16, and
inputs and outputs that are not four distinct signal nets are refused.

``column.Column`` stacks stages from the top of the cell down. A band between two stages, or above
the first or below the last, holds the jogs declared after a stage. A jog moves a net from one track
to another on a horizontal Metal1 lane with a Via1 at each end. Lanes are taken in the order in which
the jogs are declared, each on the highest lane that keeps M1.b from the others, so lanes whose
Metal1 would come closer are 0.41 um (one wire pitch) apart. A jog onto a track that an earlier jog
of another net leaves goes 0.50 um lower, where both Via1 pads keep Mn.b. A band is 0.25 um taller
than its lanes at either end. Nothing is drawn on Metal3.

Metal2 joins each place where a net meets a track (a pin at the cell edge, a stage terminal or a
jog's Via1) to the next place of the same net on that track, wherever no Metal2 of another net comes
within Mn.b of the run. A net that is still in pieces after that is refused, and the error names the
net, the track and the net and stage or band that the missing run would cross. A pin or jog off
tracks 4 to 16, a pin that no stage uses, a stage input that reaches no pin and no other stage, two
stages that drive one net and a jog that meets nothing on one of its tracks are refused as well. A
run shorter than the Metal2 area rule allows is lengthened away from its pin's edge. Each pin covers
all the Metal2 of its net on its track, and only ports are labelled. The stages are flattened into
the cell. The cell is the stack of stages and bands, rounded up to a multiple of 0.42 um, and the
remainder is left above the top stage or band.

npx_and2, npx_or2 and npx_xor2 are each one stage with its terminals pinned, at the sizes given under
Pins. npx_fa_ll and npx_cmp42 are stacked as follows, top first. Each stage and buffer is drawn at its
entry of ``adders.ADDER_SIZES``, in which the P stages and the buffers keep ``module.SIZES`` and the
sum and carry stages (S and CO of npx_fa_ll, M, CO, C and S of npx_cmp42) take Wn/Wp 6/0.6 um, the
point that ``flupa size --form two-stage`` chose (``doc/study.rst``, Full adder forms). At these sizes
npx_cmp42 fails nm_h_cmp42_carry at slow, with CI from a counter's carry output (``doc/study.rst``,
Cells of two or more stages). Wp 0.6 um and 1 um give the same row pitch (0.255 um), and an nMOS of
6 um still fits the nMOS region, so the stage heights do not depend on either.
``full_adder`` and ``compressor`` take another table of the same form, and a stage missing from it is
refused.

.. list-table::
   :header-rows: 1

   * - cell
     - stage
     - A_i
     - A_j
     - B_i
     - Y, Y_N
   * - npx_fa_ll
     - P
     - A
     - A_N
     - B_N
     - P, P_N
   * -
     - AB (buffer)
     -
     -
     -
     - AB_N, AB
   * -
     - CO
     - CI_N
     - AB_N
     - P
     - CO_N, CO
   * -
     - S
     - CI_N
     - CI
     - P
     - S, S_N
   * - npx_cmp42
     - P1
     - X1
     - X1_N
     - X2_N
     - P1, P1_N
   * -
     - X1B (buffer)
     -
     -
     -
     - X1B_N, X1B
   * -
     - CO
     - X3_N
     - X1B_N
     - P1
     - CO_N, CO
   * -
     - M
     - X3_N
     - X3
     - P1
     - M, M_N
   * -
     - P2
     - X4
     - X4_N
     - M_N
     - P2, P2_N
   * -
     - X4B (buffer)
     -
     -
     -
     - X4B_N, X4B
   * -
     - C
     - CI_N
     - X4B_N
     - P2
     - C_N, C
   * -
     - S
     - CI_N
     - CI
     - P2
     - S, S_N

Each stage holds the same four pass devices as its schematic, and each buffer the inverter pair that
restores A (X1, X4) as the data of the carry mux. A buffer is placed between its P stage and its
carry mux. There A (X1, X4) drops from the jumper of the P stage on track 14 to the buffer's upper gate pad and A_N (X1_N, X4_N) from the top row of the P stage on
track 12 to its lower pad. The buffer's inputs are given as (A_N, A), so AB_N leaves its upper row
on track 6 and AB its lower row on track 14, straight above the bottom rows of the carry mux, which
is drawn from its complement. The buffer needs no jog of its own. The sum stages take P on
their gap, so that it runs on track 10 through the stages above them, and P_N passes the buffer on
track 4.

.. list-table::
   :header-rows: 1

   * - cell
     - buffer
     - inputs A_N, A (track)
     - outputs AB_N, AB (track)
   * - npx_fa_ll
     - AB
     - A_N 12, A 14
     - AB_N 6, AB 14
   * - npx_cmp42
     - X1B
     - X1_N 12, X1 14
     - X1B_N 6, X1B 14
   * -
     - X4B
     - X4_N 12, X4 14
     - X4B_N 6, X4B 14

.. list-table::
   :header-rows: 1

   * - cell
     - pins at the top edge (track)
     - pins at the bottom edge (track)
   * - npx_fa_ll
     - A 8, A_N 12, B 5, B_N 10, CI 11, CI_N 9
     - S 6, S_N 5, CO 15, CO_N 16
   * - npx_cmp42
     - X1 8, X1_N 12, X2 5, X2_N 10, X3 11, X3_N 9, X4 15, X4_N 16
     - inputs CI 12 and CI_N 8, outputs S 6, S_N 5, C 15, C_N 16, CO 9, CO_N 11

The output pairs of npx_fa_ll and the pairs S and C of npx_cmp42 are on adjacent tracks. The A and B
pairs lie where the strips and the gap of their stage put them. CI of npx_fa_ll and X3 of npx_cmp42
enter on tracks 11 and 9, beside the gap, because their jogs into the strips below are then one track
long. They pass the buffer on these tracks and jog below it, because A_N takes track 12 in the
buffer. CO of npx_cmp42 leaves on tracks 9 and 11, because C takes 15 and 16 and no other
pair of adjacent tracks is free through the last four stages. CI of npx_cmp42 enters at the bottom
edge and rises on tracks 8 and 12 to the top rows of S and C. It reaches neither the buffer X4B nor
any stage of the first counter, so CO does not depend on it.

.. list-table::
   :header-rows: 1

   * - cell
     - bands, top first (um)
     - LEF size (um)
     - area (um2)
   * - npx_fa_ll
     - 0.50, 0.50, 1.00
     - 9.60 by 18.90
     - 181.44
   * - npx_cmp42
     - 0.50, 0.50, 1.00, 1.00, 0.50, 1.00
     - 9.60 by 37.80
     - 362.88

The bands are those below P, AB and CO of npx_fa_ll, and below P1, X1B, CO, M, P2 and C of npx_cmp42.
X4B and C meet without a band. The stack of npx_fa_ll is 18.525 um, 0.045 um more than 44 rows, so
the cell takes 45. The sizes are those of ``lef/npx_fa_ll.lef`` and ``lef/npx_cmp42.lef`` as written
by ``make cells``. Both cells pass the drc, lvs, lef and original checks of
``signoff run signoff/npcpl.toml --only drc,lvs,lef,original``, and LVS matches their 28 and 56
devices and 12 and 18 ports to ``cells/npx_fa_ll.spice`` and ``cells/npx_cmp42.spice``, widths
included.

Abutment array
--------------

``npx_abut`` is the array on which abutment is judged. Its bottom row is 51 columns long, drawn
alternately as they are and mirrored, and its cell order follows an Eulerian circuit over pairs of
cells, so that every ordered pair of the five cells meets once across a shared VSS rail and once
across a shared VDD rail. A second row above puts every cell over every other. Its schematic is written
by ``flupa/array.py`` from the same placement list, never from the layout.
