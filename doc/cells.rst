Cells
=====

Module cells
------------

npx_and2, npx_or2 and npx_xor2 are the three configurations of the two-input module of "NPCPL: Normal
Process Complementary Pass Transistor Logic" (section 3, Table 1). Two pass nodes are formed, Q from
A_i when B_i is high and from A_j otherwise, and Q_N from the complements of the same inputs. The
restoring inverter on Q drives Y_N and the one on Q_N drives Y. Each path from an input or a supply to
a restoring inverter passes exactly one pass transistor.

.. list-table::
   :header-rows: 1

   * - cell
     - A_i
     - A_j
     - B_i
     - Q
     - Y
   * - npx_and2
     - A
     - VSS
     - B
     - A & B
     - A & B
   * - npx_or2
     - A
     - VDD
     - B_N
     - A | B
     - A | B
   * - npx_xor2
     - A
     - A_N
     - B_N
     - A ^ B
     - A ^ B

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - edge
   * - A, A_N, B, B_N
     - input
     - top, Metal2
   * - Y, Y_N
     - output
     - bottom, Metal2
   * - VDD, VSS
     - supply
     - left and right rails, Metal1 and Metal2

The input rails drive transistor sources and drains as well as gates, so the driving cell supplies the
charge of each pass node. The track of each pin differs between the three cells and is given in its
LEF.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - device
     - W (um)
     - L (um)
   * - pass transistors, sg13_lv_nmos
     - 2.00
     - 0.13
   * - restoring inverter nMOS, sg13_lv_nmos
     - 4.00
     - 0.13
   * - restoring inverter pMOS, sg13_lv_pmos
     - 1.00
     - 0.13

The sizes were chosen by ``flupa size`` on extracted npx_xor2 layouts (``doc/study.rst``, Sizing). The
first cells were drawn with pass transistors of 0.50 um and Wn/Wp 2.00/0.30 um, which missed NM_H at
slow. The skew of the inverter pulls its switching point down toward half of (VDD - VThn). The widths
run along the bit pitch, so the new sizing left every cell's area unchanged: 40.32 um2 for npx_and2
and npx_or2 and 48.38 um2 for npx_xor2.

Adders
------

npx_fa_ll is a full adder in the two-stage form of the plan. A first stage forms P = A ^ B and
restores it by its own inverters, and two stages after it form S = CI ^ P and CO = P ? CI : AB, each
with one pass transistor before its inverter. P is on the pass gates of both, and CI on the sources. AB
and AB_N are a copy of A restored by an inverter pair that is fed straight from A_N and A. The carry mux
takes that copy as its data, not A itself, because while P and P_N are both high after an A or B edge
the mux joins its two data inputs, and A is the data input of P's own stage. With A there, the
library's inverters, which drive low harder than high, held P and P_N high for good (design review
DR35). npx_cmp42 is two such counters in one cell. The first adds X1, X2 and X3 into M and CO, with X1
buffered for its carry mux, and the second adds X4, M and CI into S and C, with M on P2's gates, X4 on
its sources and X4 buffered for the carry mux. CO therefore does not depend on CI.

.. list-table::
   :header-rows: 1

   * - cell
     - inputs, top edge
     - inputs, bottom edge
     - outputs, bottom edge
   * - npx_fa_ll
     - A, A_N, B, B_N, CI, CI_N
     -
     - S, S_N, CO, CO_N
   * - npx_cmp42
     - X1 to X4 and complements
     - CI, CI_N
     - S, S_N, C, C_N, CO, CO_N

CI of npx_cmp42 enters at the bottom edge, where CO of the next bit's cell leaves, so that one channel
under a row of npx_cmp42 carries every net that crosses a bit boundary. The stages are stacked in the
column as ``doc/template.rst`` (Stages and columns) gives them. Pass transistors are 2 um wide. The P
stages and the buffers take the library's inverters (Wn/Wp 4/1 um), and the sum and carry stages (S
and CO, and M and C in npx_cmp42) take Wn/Wp 6/0.6 um, which ``flupa size --form two-stage`` chose on
extracted layouts because the library's inverters leave the sum stage's NM_H at slow under the limit
(``doc/study.rst``, Full adder forms). At these sizes npx_cmp42 fails nm_h_cmp42_carry at slow, with
CI from a counter's carry output (``doc/study.rst``, Cells of two or more stages).

.. list-table:: Adders as drawn and characterised (flupa char --corner typ,slow, 2026-12-21); delays at typ
   :header-rows: 1

   * - cell
     - LEF size (um)
     - area (um2)
     - transistors
     - series pass transistors
     - worst delay to S (ps)
     - worst delay to CO, or C (ps)
     - CI to CO, or C (ps)
   * - npx_fa_ll
     - 9.60 by 18.90
     - 181.44
     - 28
     - 1
     - 368 (B, S falling)
     - 382 (B, CO falling)
     - 231 (CO_N rising)
   * - npx_cmp42
     - 9.60 by 37.80
     - 362.88
     - 56
     - 1
     - 694 (X1, S falling)
     - C 709 (X1, C_N falling), CO 401 (X2, CO_N falling)
     - 231 (C_N rising)

Delays are those of the committed typical Liberty at the middle of its grid (120 ps input slew, 12 fF
on each output), from the input's 50% point to the output's. At slow the same arcs are 582 and 611 ps
for npx_fa_ll, 1107, 1135 and 646 ps for npx_cmp42, and 337 ps from CI. The series count is that of
``flupa series`` below, and the transistor count that of the schematic, which signoff's lvs matched.
The noise margins of both cells are in ``doc/study.rst`` (Cells of two or more stages).

Functions on the driving rails
------------------------------

Each output is written in Liberty and Verilog on the input rails that drive its pass network, as read
from the schematic by ``flupa/netlist.py``. In npx_and2, for example, Y is restored from Q_N, which
carries A_N when B is high, so its function is ``B & !A_N`` and its data arc starts at A_N, not at A.
A network with a device tied to VDD is written as the OR of gate and inverted source over its devices,
and any other network as the complement of the OR of gate and source, so that the gate of a tie never
appears in the function. The characteriser stops when a derived function differs from the cell's
function in any legal input state.

.. list-table::
   :header-rows: 1

   * - cell
     - Y
     - Y_N
   * - npx_and2
     - ``B & !A_N``
     - ``!(B & A)``
   * - npx_or2
     - ``!(B_N & A_N)``
     - ``B_N & !A``
   * - npx_xor2
     - ``!((B_N & A_N) | (B & A))``
     - ``!((B_N & A) | (B & A_N))``

In npx_fa_ll and npx_cmp42 the select of each later stage is restored from both rails of the earlier
pairs, so the function of S, read the same way, holds both rails of every pair, and S has an arc from
each. CO of npx_fa_ll is restored from CI_N or, through the buffer AB_N, from A, and CO_N from CI or,
through AB, from A_N, so CO has no arc from CI and CO_N none from CI_N. CO and CO_N of npx_cmp42 are driven by X1 to X3 alone and have no
arc from CI or CI_N, as the 4-2 counter requires. ``tests/test_char.py`` holds the rails of every
output of the two cells.

In every bench the complement input switches together with its true input, as the ``legal`` setting
of ``signoff/npcpl.toml`` states, so an arc from A and an arc from A_N describe the same edge.

Series pass devices
-------------------

No path from an input or a supply to a restoring inverter may pass more than two pass transistors in
series. ``flupa series`` counts them on the hand-written schematics in ``cells/``. A pass transistor is
any nMOS that is not part of a restoring inverter, and devices in parallel on the same gate count as
one, as a folded device may be written. From the input of each restoring inverter the count follows
source and drain connections through pass nodes until it reaches a port, VDD, VSS or the output of a
restoring inverter, and it never steps back through the device that it came by. A restored net
therefore starts a new stage with a count of 0. A chain whose gates hold both rails of a pair (B and
B_N, or a restored P and P_N) never conducts and is not counted. In a two-level network such as the
sum stage of the one-stage full adder, the walk would otherwise cross from a level-1 node through the
select devices of level 2 to the complement pass node and back, and count four. Each inverter is given
the greatest count over its conducting chains, and the cell the greatest over its inverters.

The command prints one ``name = number`` line for each inverter (``series_y_n`` for the inverter that
drives Y_N) and ``series`` for the cell, followed by the path that sets the cell's figure. It exits
with 1 when a count breaks the limit. A missing or unreadable schematic stops it with exit code 2, and
so does a structure that cannot be counted:

- pass nodes that close a loop whose gates can all be high together
- a pass node that reaches no port, supply or restored net
- an inverter that no conducting chain reaches
- a pMOS that is not part of a restoring inverter
- a cell without a restoring inverter

The sum stage of the one-stage form (``tests/cases/series_sum.spice``, as ``flupa/sum_stage.py``
writes it) counts 2 for both of its inverters, along A, M and QS.

``make series`` runs it on every schematic in ``cells/``, and ``make test`` runs it before the unit
tests. The table below was printed by ``flupa series`` on 2026-12-20. npx_fa_ll and npx_cmp42 are
written in the two-stage form, in which the intermediate nets (P of npx_fa_ll, P1, M and P2 of
npx_cmp42) are restored by inverters of their own, so each of their inverters sees one pass
transistor. The buffers of the carry muxes (AB and AB_N of npx_fa_ll, X1B, X1B_N, X4B and X4B_N of
npx_cmp42) are fed straight from the cell's inputs and count 0.

.. list-table::
   :header-rows: 1

   * - cell
     - restoring inverters
     - greatest series count
   * - npx_and2
     - 2
     - 1
   * - npx_or2
     - 2
     - 1
   * - npx_xor2
     - 2
     - 1
   * - npx_fa_ll
     - 8
     - 1
   * - npx_cmp42
     - 16
     - 1

Characterisation
----------------

``flupa char`` characterises each cell at each corner in one ngspice process, on the netlist that
``signoff extract`` writes (``build/extracted``), and writes one Liberty file for each corner in
``build/lib``. Cells and corners are spread over a pool of workers, one per core. Every ngspice process
runs one thread, set in its run folder's ``.spiceinit`` and again in its first command.

.. list-table::
   :header-rows: 1

   * - corner
     - models
     - supply
     - temperature
     - Liberty
   * - typ
     - mos_tt, res_typ, cap_typ
     - 1.20 V
     - 25 C
     - ``lib/npcpl_typ_1p20V_25C.lib``
   * - slow
     - mos_ss, res_wcs, cap_wcs
     - 1.08 V
     - 125 C
     - ``lib/npcpl_slow_1p08V_125C.lib``

The Liberty files and the specification rows cover 25 to 125 C at these supplies. The slow corner does
not bound colder operation. At ss, 1.08 V and -40 C the degraded-high pass nodes rise far more slowly,
the cells are several times slower than the slow Liberty file and they fail the noise-margin rows, so
cold operation is not covered (``corner:fast`` in ``signoff/pending``).

The grid holds five input slews (20, 50, 120, 300 and 600 ps, 20 to 80%) and five loads (1, 4, 12, 36
and 110 fF on each output). Inputs are straight ramps, and delays are taken between the 50% points.
Every edge of every input pair is first simulated at the middle of the grid in every state of the
other inputs and from several starting points: the DC operating point, after the same pair made the
opposite edge 4 ns earlier, and after each other pair entered its value 4 ns earlier. A pass node
stands at its DC level in the first case and well below it in the others, so the starting point changes
the delay. For each arc the slowest of these is kept, and its energies give the power tables. The
slowest side state at a corner of the grid is not always the slowest at its middle, so every edge within
1% of the kept one's delay is also simulated at the four corners of the grid. The kept edges are swept
over the whole grid, with as few more as give every arc at each of these five points an edge within
0.5 ps of its slowest contender there, and each delay and transition entry is that of the slowest
swept edge at its point. At the first sizing, an output that a degraded high
pulls down into 40 fF at slow needed more than 2 ns to settle, which is why the earlier edge comes 4 ns
ahead and each transient runs 4 ns past the 50% point. An edge whose switched outputs are not within 2% of VDD of their new rails by then runs again to
10 ns past the 50% point. A measurement stops with an error that names the cell, the edge, the slew and
the load when the outputs have not settled by 10 ns, or when an output that the edge switches is not
within 10% of VDD of its starting rail as the edge begins.

Each transient is integrated by ngspice's gear method with reltol 1e-4, abstol 1e-12 and chgtol
1e-17, in steps of at most 200 ps, which the error control shortens around every edge, and every
operating point starts with gmin stepping (ngspice's noopiter), since the plain Newton iteration fails
on these pass networks at every point tried. These are the fastest settings within the limits of the
run below (Accuracy against time).

A cell with at most 100 such edges has every one simulated (12 in npx_and2 and npx_or2, 24 in npx_xor2, 96 in npx_fa_ll).
npx_cmp42 has 960 (five pairs, 16 side states, two directions and six starting points), so its search
is reduced. Each side state is first simulated from the DC operating point alone and each arc keeps
its slowest, then the other starting points are tried only in the side states that some arc kept, and
the slowest edge measured for each arc is swept. ``flupa char --search full`` or ``--search reduced``
sets the search of every cell of the run. Pin capacitance is taken over the edges that the search
measured.

The two searches were compared on npx_fa_ll, then characterised on its schematic as a stand-in for
its extraction, by ``flupa char npx_fa_ll --corner typ,slow --jobs 2`` with ``--search full`` and
``--search reduced`` (2026-12-20). At typ the reduced search measured 66 of the 96 edges and gave every
table of the full search exactly. At slow it measured 54, and for B falling into CO_N and B rising into
CO it kept another side state than the full search, which moved the delays of the cell by -0.39% to
+0.27%, the transitions by -0.14% to +0.11% and the energies by up to +2.05%. A full search of
npx_cmp42 at the middle grid point alone, run once on its schematic, took 26.82 core-minutes at typ and
26.36 at slow. Against it the reduced search kept another edge for 13 of the 52 arcs at typ and 10 at
slow, and its middle delays were at most 0.13% (typ) and 0.58% (slow, X1 falling into C_N rising)
below the slowest.

A cell whose contenders or swept edges number more than eight has their runs shared out over the
workers once every search is done, eight edges to a share and each share in an ngspice process of its
own, in the same order whatever the number of cores. On npx_fa_ll at typ the shared sweep gave every
table of the sweep in one process exactly. npx_cmp42 holds nearly all of the characteriser's time. In
the run that wrote the committed Liberty files (``make char`` on 2026-12-21, four workers on a shared
machine) it measured 330 edges at the middle point at typ, ran 197 contenders at the corners and swept
61 edges over the grid, 2338 transients of 56 transistors, against 564 for npx_fa_ll and 244 for
npx_xor2. The whole run took 7159 transients and 65.00 core-minutes, 58.38 of them npx_cmp42. The
core-minutes of each cell in CI are in the budget table that every run of ``.ci/run`` prints, and the
figure of the two-core run stands in ``budget:char_cmp42`` in ``signoff/pending``, against a budget of
20. The two-core runs of 2026-12-20 took 61.84 and 69.64 core-minutes for the same 4563 transients, and
the run that wrote the Liberty files then took 50.21, so the core-minutes of one run say little about
another, and settings are compared by their Newton iterations (Accuracy against time).

Run side by side on 2026-12-20, each held to two cores of its own with ``--jobs 2`` on the same
extracted netlists, ``flupa char --corner typ,slow`` took 81.92 core-minutes (2530 s) at the first
settings (the code of e2dfe3b) and 66.55 (2034 s) at the present ones. That is 19% less, against 34% fewer
Newton iterations in the sample. What the time that does not follow the iterations is spent on was
not measured.

Re-simulation of the grid
~~~~~~~~~~~~~~~~~~~~~~~~~

signoff's arcs check simulates each arc at the middle of the grid. ``flupa grid`` holds the other
entries. It re-simulates a corner's committed Liberty file at the four corners and the middle of the
grid, over every edge of each arc in every side state and from every starting point of the search, on
the characteriser's own deck, and counts the delay and transition entries that lie more than 5% or 2 ps
from the slowest edge there. The transition is held to that of the slowest edge or of any edge within
1 ps of its delay, since the simulation cannot order edges that close. It is the signoff bench of the
rows grid_and2, grid_or2, grid_xor2 and grid_fa_ll at typ and slow.

.. list-table:: Committed Liberty entries at the corners and middle of the grid (flupa grid --corner typ,slow, 2026-12-21)
   :header-rows: 1

   * - cell
     - edges
     - edge runs a corner
     - misses at typ
     - misses at slow
     - largest delay score
     - largest transition score
   * - npx_and2
     - 12
     - 60
     - 0
     - 0
     - 0.006
     - 0.000
   * - npx_or2
     - 12
     - 60
     - 0
     - 0
     - 0.008
     - 0.000
   * - npx_xor2
     - 24
     - 120
     - 0
     - 0
     - 0.008
     - 0.000
   * - npx_fa_ll
     - 96
     - 480
     - 0
     - 0
     - 0.239
     - 0.645
   * - npx_cmp42
     - 960
     - 4800
     - 4
     - 2
     - 0.623
     - 1.697

A score is the entry's error over its limit, so 1 is at the limit. npx_cmp42's 9600 transients are too
many for CI, so its row comes from the measurement and comparison of ``flupa/study/grid.py`` called from
a script on 2026-12-21, which took 229 core-minutes on a shared machine. That run read the Liberty files
of d11f301, whose delay and transition tables the committed files repeat entry for entry. On the
committed files and the cell as drawn, the three grid points of its misses were run again over all 960
edges by the same module (2880 transients, 38.69 core-minutes, 2026-12-21) and gave the same six misses
to the tenth of a picosecond. The six are three arcs, each in both related pins. CI to S_N falling at 20
ps and 1 fF at typ has a transition of 73.8 ps against 77.7 ps, because the slowest edges there (CI
falling with one of X1 to X4 high) trail by 3.5% at the middle and are no contenders. X2 to C_N falling
at 600 ps and 1 fF at typ reads 101.6 ps against 94.4 ps, because the slowest edge (X2 rising with X1,
X3 and X4 high, after X3 switched) lies in a side state whose other starting points the reduced search
does not try. X2 to S_N falling at 600 ps and 1 fF at slow reads 147.2 ps against 135.7 ps, because the
three edges tied slowest there trail by 1.8 to 2.7% at the middle. They stand in ``check:grid_cmp42`` in
``signoff/pending``.

Accuracy against time
~~~~~~~~~~~~~~~~~~~~~

The settings that cost the characteriser time were measured against accuracy by ``flupa cost char``,
which characterises npx_fa_ll and npx_cmp42 at typ and slow once for each variant of the settings and
compares every entry of every delay, slew and energy table of the 5 by 5 grid with the run at the
first characteriser's settings (gear, reltol 1e-4, steps of at most a quarter of the input ramp and
20 ps, the earlier edge 4 ns ahead, runs 4 ns past the 50% point, the reduced search). A variant is
within the limits when every delay and slew stays within 1% or 1 ps and every energy within 2%.

Two kinds of entry are judged apart. Where a variant moves an arc's slowest side state to another one,
whose delay lay within a fraction of a percent of it, the arc's tables follow the other edge. Their
delays and slews are judged as every other, but their energy is that of another edge, which can differ
by a factor of two (S of npx_fa_ll from A at typ, 25.70 fJ against 49.53 fJ), because the power table
of an arc holds the energy of the one edge that the arc keeps (design review DR42), so the energy of a
moved arc is printed and does not decide. The energy entries whose edge the 2 ns window cuts short,
at the two largest slews and the top load of npx_cmp42 at slow, are a small remainder of large terms
(-0.14 to 2.2 fJ against the 128 fJ of the load's C V^2) and are printed apart as well. An entry counts as cut when a
run of its edge at the first settings leaves an output short of its new rail by more than 2% of VDD as the
window closes.

The run of 2026-12-20 (``--jobs`` 2 to 5, on a machine that other runs shared) wrote
``doc/study/char_cost.csv``. Its core-minutes varied by a third between two variants that are the
same to the solver (reltol, and reltol with gmin stepping first), so the work of each variant is also
counted in ngspice's Newton iterations over a fixed sample of 144 edges (12 edges of each cell and
corner, each at three grid points). A variant's work is its iterations an edge times the edges that
its whole run measured, and the fastest variant within the limits is the one of least work. Scores
are each kind's largest change as a share of its limit (1.00 at the limit), in bold where they pass
it.

.. list-table:: Settings of the characteriser against accuracy (flupa cost char, 2026-12-20)
   :header-rows: 1

   * - variant
     - change against the first settings
     - core-minutes
     - core-seconds a transient
     - iterations an edge
     - work (millions of iterations)
     - delay
     - slew
     - energy
     - moved arcs
     - their delay
     - their slew
   * - reference
     - none
     - 97.05
     - 1.64
     - 1966
     - 6.96
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - max_step
     - step limit 200 ps
     - 64.70
     - 1.10
     - 1359
     - 4.81
     - 0.16
     - 0.69
     - 0.84
     - 22
     - 0.36
     - 0.90
   * - trap
     - trapezoidal integration
     - 82.65
     - 1.41
     - 1708
     - 6.02
     - 0.26
     - 0.69
     - 0.80
     - 31
     - 0.35
     - 0.57
   * - gmin_first
     - gmin stepping first
     - 77.34
     - 1.31
     - 1907
     - 6.75
     - 0.01
     - 0.15
     - 0.02
     - 0
     - 0
     - 0
   * - reltol
     - reltol 2e-4
     - 54.58
     - 0.92
     - 1741
     - 6.23
     - 0.36
     - 0.73
     - 0.97
     - 26
     - 0.37
     - 0.53
   * - settle
     - runs end 2.2 ns past the 50% point, and run again to 4 ns where an output has not settled
     - 80.79
     - 1.27
     - 1948
     - 6.90
     - 0.03
     - 0.24
     - 0.02
     - 0
     - 0
     - 0
   * - history
     - the earlier edge 3 ns ahead
     - refused
     -
     -
     -
     -
     -
     -
     -
     -
     -
   * - search_dc
     - each arc's side state from DC alone
     - 38.80
     - 0.93
     - 1966
     - 4.90
     - 0
     - 0
     - 0
     - 46
     - **2.04**
     - **5.07**
   * - faster
     - max_step, trap and gmin_first
     - 62.48
     - 1.05
     - 1010
     - 3.60
     - 0.28
     - **1.27**
     - 0.92
     - 25
     - 0.36
     - **1.09**
   * - faster_settle
     - faster and settle
     - 63.26
     - 0.99
     - 1147
     - 4.09
     - 0.28
     - **1.27**
     - 0.92
     - 25
     - 0.35
     - **1.09**
   * - max_step_gmin
     - max_step and gmin_first, chosen
     - 64.08
     - 1.08
     - 1299
     - 4.60
     - 0.15
     - 0.69
     - 0.84
     - 22
     - 0.36
     - 0.90
   * - max_step_gmin_reltol
     - max_step, gmin_first and reltol
     - 41.15
     - 0.69
     - 1080
     - 3.89
     - 0.59
     - **1.15**
     - 0.77
     - 27
     - 0.65
     - **1.51**
   * - reltol_gmin
     - reltol and gmin_first
     - 73.21
     - 1.23
     - 1682
     - 6.02
     - 0.36
     - 0.73
     - 0.97
     - 26
     - 0.37
     - 0.53

The characteriser runs at max_step_gmin, with 34% less work than the first settings. Steps of at
most 200 ps leave the error control to place the time points, which it crowds around each edge while
the quiet stretches before and after the edge take a few large steps. The slews move most, by up to
0.98 ps (S of npx_cmp42 from CI at slow, 140.85 against 141.83 ps). Trapezoidal integration with the
same step limit does less work still, and so does a looser reltol, but either takes the slews of
npx_fa_ll and npx_cmp42 past 1% (S of npx_fa_ll from CI at slow, 20 ps and 36 fF, 338.75 against
343.06 ps). Runs that end 2.2 ns past the 50% point save nothing once the steps are long, and 260 of
them had to run again to 4 ns. With the earlier edge 3 ns ahead, the characteriser refused the
variant, because at slow and 110 fF an output of the earlier edge still stood 0.11 V from its rail as
the measured edge began, so the starting points keep 4 ns. A search from DC alone, with no other
starting point tried, measures 2493 edges against 3542, but on the 46 arcs whose kept edge it changes
the delays move by up to 2.04 times their limit and the slews by up to 5.07 times (C_N of npx_cmp42
from X3 at typ, 96.46 against 101.54 ps).

Under max_step_gmin 14 energy entries of cut edges moved by more than 2%, the most those of C and C_N
of npx_cmp42 from X3 at slow, 600 ps and 110 fF (-0.046 against -0.079 fJ, and 0.079 against 0.046
fJ). The energy window has since grown to the settling of the outputs (Energy, below), so these
entries are no longer cut.

The inputs of the characteriser are ideal sources, so it cannot see a cell that loads its own input
nets. The noise-margin bench, whose inputs are driven by npx inverters, finds such a case in npx_cmp42
(``doc/study.rst``).

The outputs drive pass inputs, which take charge through a transistor's source as well as its gate and
grow with the sizing. The top of the load grid and every output's max_capacitance must therefore
cover two of the library's largest input pins plus 10 fF of channel. ``flupa char`` refuses to write a
Liberty file that breaks this rule, and ``tests/test_liberty.py`` holds the committed files to it. The
largest pin of the present library is X3 of npx_cmp42, 45.93 fF at slow, which feeds the sources of
both the sum stage M and the carry mux and, through them, the 6 um inverters of those stages, so the
rule needs 101.9 fF against the 110 fF top. CI of npx_fa_ll is 45.19 fF for the same reason. Before
the adders the largest pin was A_N of npx_xor2 (20.47 fF) and the top 64 fF, and at the first sizing
10.78 fF and 40 fF. When the pins grow, ``flupa char`` names the pin and the capacitance needed, and
the grid in ``flupa/char/cell.py`` must grow with them.

Energy
~~~~~~

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - pin capacitance
     - the greatest charge drawn by the pin over its swing, over every edge of its pair at the middle
       of the grid
   * - leakage
     - the power delivered by every source, supply and inputs, at the DC operating point of each legal
       input state; the cell figure is their mean
   * - energy of an edge
     - VDD times the charge drawn from the cell's own VDD in the window, less the leakage over the
       window and less C times VDD squared for each output that rises
   * - window
     - from the start of the input ramp to 2 ns after its 50% point, or to the time at which the last
       output that the edge switches enters the band of 2% of VDD about its new rail, whichever is
       later; only outputs are judged, because a degraded-high pass node creeps for hundreds of ns
   * - power table of an output and its related pair
     - one ``internal_power`` group for each side state in which the pair's edge switches the output,
       under a ``when`` of the other pins that holds in that state alone; at the middle of the grid it
       holds the energy of the edge from DC in that state shared equally among the outputs that the
       edge switches, and at the other grid points the kept edge's energies, scaled so that its middle
       point meets that share; an arc that switches its output in one side state alone has a single
       group and no ``when``
   * - internal power of an input pin
     - the energy of the pair's edges that switch no output, averaged over their side states at each
       input slew and halved between the pin and its complement, under a ``when`` of those side states
   * - total energy of an edge
     - the energy above plus VDD times the charge drawn from every input that is high or rising in the
       window; it is not in the Liberty files, and the comparison with the kit's cells is to use it

The Liberty power tables hold the cell's own supply alone, as a power analysis expects. Such an
analysis adds the switching energy of every net from its capacitance, the input pins' capacitance
included, so the charge that a pass input draws from its driver is counted there. Counting it in the
power tables as well would count it twice: in the design review's own runs on a schematic module at
this sizing, a power analysis over npx_xor2 on an A edge at typ came to 74.9 fJ against a real 54.4
fJ (design review DR29).

A pass input still draws a large share of an edge's energy, and part of it escapes a power analysis
altogether. A driver draws the input charge from VDD only while its output is high or rising, and the
charge that flows out of a pin held at 0 V or falling comes from the driver's ground. A pin that does
not move can still deliver charge: when B moves a pass node onto A while A is held high, A's driver
supplies it although net A never toggles. The characteriser therefore also measures the total energy
of each edge, with the charge of every input that is high or rising. In a run on 2026-12-20 of the
characteriser's deck on the schematic of npx_and2 at typ, with 1 fF added between B_N and Q_N, A
rising while B is high and A's edge replayed from inverter drivers (below), the cell's own supply gave
18.28 fJ and the total was 37.62 fJ, of which A delivered 15.77 fC and B 0.34 fC. B_N, held at 0 V,
delivered 1.31 fC, which counts none.

Both figures are checked by a second route in ``tests/test_char.py``. The testbench
``tests/cases/energy_and2.sp`` drives the same edge through inverters on a supply of their own, and
takes the edge's total from the supplies less the energy that a second set of the same drivers,
driving nothing, draws, and the cell's own share from its VDD alone. The test replays the drivers'
output waveforms, sampled every 4 ps, into the characteriser's sources, so that only the counting
differs. On the schematic with the 1 fF above the characteriser gives 18.28 fJ against 18.29 fJ for
the cell's supply and 37.62 fJ against 37.60 fJ for the total, and B_N's charge counted at VDD would
put the total 4.2% out. The test holds both to 1%. ngspice drops without a word an ``alter`` vector
of more than about 995 values (seen with ngspice 45 in pipe mode), so every session refuses one of
more than 990 with an error, and the replay stays at 606.

The first form of that test fed the characteriser its straight ramp at the drivers' 20 to 80% slew.
At the first sizing the two routes agreed within 1% that way. At the chosen sizing they do not, and the
test stays in as a listed miss (an expected failure that does not stop the suite). The characteriser's
total is 36.69 fJ against 37.60 fJ, 2.4% apart. A run on 2026-12-20 on the extracted npx_and2 with
the same 1 fF split the charge by source: the input charges of the two routes agree within 0.1 fC,
while the cell's own VDD charge is 20.34 fC under the ramp against 20.79 fC under the drivers, which
rise to the same 63 ps slew. The short-circuit charge of the wider restoring inverters follows the
shape of the input edge and not only its slew.

Leakage in Liberty is the DC value of each state, which a stage reaches only long after an edge,
because the pass node of a degraded high creeps up by subthreshold conduction. The energy window
leaves out the tail that flows in the meantime. In a run on 2026-12-20 of the characteriser's deck on
the extracted npx_and2 at the first sizing and typ (A rising while B is high, 120 ps slew, 4 fF, a 200 ns transient), the
current from VDD was 654 nA at 2.2 ns, 207 nA at 10 ns and 23 nA at 199 ns, and 12.2 fC flowed between
2.2 and 200 ns against 13.2 fC in the window, while the Liberty leakage of the state after the edge is
2477 pW (2.06 nA). The static-current study, which is not built yet, is to report this tail for every
cell (``study:static_current`` in ``signoff/pending``).

The energy window grows with the outputs because a counter's third stage into the top load at slow is
still switching 2 ns after the edge, while the load's whole C V^2 is subtracted. In the run of
2026-12-20 below, 19 edges of npx_cmp42 at slow had to run to 10 ns before their outputs stood in the
band, and none at typ or in the other cells. The largest change that the new window and sharing made to
any energy entry was S of npx_cmp42 from X1 falling at slow, 600 ps and 110 fF, from -0.16 to 42.01 fJ.
The static-current study is to take its tail from where the window closes, so that no charge is
counted twice.

An edge of a multi-output cell switches different outputs in different side states, and its energy
depends on the side state and on its direction. An A edge of npx_fa_ll switches S and S_N alone when B
and CI are equal and CO and CO_N as well when they differ. In the committed typical Liberty file the
groups of S_N from A at the middle of the grid hold 33.36, 25.17, 27.88 and 50.10 fJ for its rise and
48.42, 28.32, 26.19 and 34.88 fJ for its fall, in the side states (B, CI) of 00, 01, 10 and 11. A power
analysis that books each toggle by the state before it, as the power bench below does, takes the one
group whose ``when`` holds. One that weights the groups by the probability of their states, as OpenSTA
does, gets the mean over the side states. The ``when`` names neither rail of the related pair, so it
holds alike before the pair's rise and its fall.

A single table for each arc, the mean of those shares over the side states, gave a power analysis the
right total over random states but missed each state by up to a factor of 1.5. In npx_cmp42 an X1 edge
switches two, four or six outputs, and at typ, 20 ps and 1 fF the rise plus fall of S_N from X1 runs
from 79 to 157 fJ over the side states, where a single table held 107.7 fJ. signoff's arcs check
divides its runs by the outputs that one side state switches, so such a table passed or failed by a
few percent as the circuit changed (design review DR46).

Edges that switch no output occur in npx_and2 and npx_or2 (A with B low, and B with A low, in
npx_and2). Their energy from the cell's own VDD is small and has opposite signs in the two directions
(2.12 fJ as B of npx_and2 rises with A low at typ and -2.12 fJ as it falls), and it is written as the
internal power of the moving pins, half on each rail, under a ``when`` that holds in those side states alone, so that a
power analysis adds it only to the toggles that switch nothing.

signoff's arcs check
~~~~~~~~~~~~~~~~~~~~

signoff's arcs check judges each output's rise plus fall power of one arc and one of its groups at 20
ps and 1 fF, or at the top load where the table grows with the load, in the side states that the
group's ``when`` allows. Its own runs of 2026-12-20 (``signoff run signoff/npcpl.toml --only arcs``,
decks in ``build/signoff/npcpl/models``) were run again in ngspice outside signoff, and the figure was
recomputed from the waveforms that they wrote. Each run starts from DC, makes one edge of the related
pair and lasts 2.1 ns (14.4 ns for npx_cmp42 at slow and 110 fF). Its energy is VDD times the charge
from VDD less the current at the run's end over the whole run, less half of C V^2 for each output that
the edge switches. The figure that signoff prints is the sum of one run in which the output falls and
one in which it rises, over every such pair of side states, up to eight of each. The table passes
within a factor of 1.35 of that sum, of the sum divided by the count of outputs that the first rising
run switches, or of half of the latter. A group of one side state therefore meets signoff's runs of
that state alone, and holds their sum divided by the count of outputs that they switch.

.. list-table:: Energy items of signoff's arcs check on the committed Liberty files (signoff run signoff/npcpl.toml, 2026-12-21)
   :header-rows: 1

   * - item
     - group
     - table (fJ)
     - signoff (fJ)
     - outputs switched
   * - npx_fa_ll/typ/energy/S_N
     - A_N, B high, CI low
     - 56.24
     - 209.5
     - 4
   * - npx_cmp42/typ/energy/S_N
     - X1, X2 and CI high, X3 and X4 low
     - 80.12
     - 459.7
     - 6
   * - npx_cmp42/slow/energy/S
     - X3_N, X1, X2, X4 and CI high
     - 67.32
     - 132.9
     - 2

In that run the arcs check passed all of its 852 items.

Power bench
~~~~~~~~~~~

``flupa power CELL`` is a second route for the power tables. It drives the extracted cell with a fixed
random sequence of 64 edges (seed 1, each edge moving one pair, every pair moving), each input from a
copy of the library's own restoring inverter on a supply of its own, with 12 fF on every output. The
bench's total is the energy from the cell's VDD plus that of the drivers' supply, less that of a second
set of the same drivers that drive nothing. A power analysis of the same sequence takes from the
Liberty file of the corner each toggled output's table at the measured slew of the moving rail and the
load, from the group whose ``when`` holds in the state before the edge (the analysis stops where none
or two hold), each moving pin's own internal power where its ``when`` holds, half of C V^2 for each toggled net
from the pin capacitance or the load, and the leakage of each held state. Edges are 1.5 ns apart in
npx_fa_ll and 2.1 ns in npx_cmp42, and every output must stand within 2% of VDD of its rail before the
next edge. The specification rows ``power_fa_ll`` and ``power_cmp42`` hold the analysis within 10% of
the bench at typ and slow.

.. list-table:: Power bench with the Liberty files of this page, run by signoff's spec run on 2026-12-21
   :header-rows: 1

   * - cell and corner
     - bench (fJ)
     - analysis (fJ)
     - error
     - cell's VDD, analysis against bench
     - drivers' charge against the pins' capacitance
   * - npx_fa_ll typ
     - 9949.5
     - 8397.9
     - -15.60%
     - -1.07%
     - 1.59
   * - npx_fa_ll slow
     - 7949.8
     - 6660.2
     - -16.22%
     - -0.56%
     - 1.62
   * - npx_cmp42 typ
     - 18105.4
     - 13097.8
     - -27.66%
     - -2.42%
     - 2.55
   * - npx_cmp42 slow
     - 14558.0
     - 10324.5
     - -29.08%
     - -1.90%
     - 2.65

The cell's own VDD agrees with the power tables within 2.5% in all four runs, so the tables hold what
they are defined to hold. The rows still miss, by 16 to 29%, because the drivers deliver 1.6 to 2.7
times the charge that the pins' capacitance books for their toggles. A pass input held high delivers
charge when another pair moves a pass node onto it, which no Liberty group books, and the drivers' own
short-circuit current under load is in the bench's total as well. The two were not separated. Both
rows stand in ``signoff/pending``.

A hand check in ``tests/test_power.py`` compares the power tables with C V^2 of the nodes that an A
edge of npx_fa_ll moves (A rising with B and CI low, at typ). VDD charges AB, P and S there, with 38.3
fJ of C V^2 from the extracted capacitors and the gate capacitance of the devices that they drive,
against 96.8 fJ in the groups of S and S_N from A for that side state, which share the characteriser's
transient of the same edge at the middle of the grid (96.85 fJ) between the two outputs that it
switches. It is a listed miss, since the two differ by a factor of 2.53 and the test holds them within
40%. The hand sum leaves out the drain junctions, the crowbar current of the restoring inverters and
the static current of the inverters on degraded highs.

A second test there runs every A edge from DC that switches S at the top of the grid (600 ps, 110 fF)
and holds each side state's share within 10% of its group in the committed typical Liberty file. It is
a listed miss as well. The groups of the two side states whose edges were kept for S match their
transients exactly, while the other six read 11 to 20% low (31.11 against 38.73 fJ for S rising as A
rises with B and CI high), because every group is the kept edge's energies scaled from the middle of
the grid. At the middle every group holds its own side state's share.

The Verilog models take their assignments from the same functions and their path delays from the
typical Liberty at the middle of each table, written by ``flupa/views.py`` when the cells are built.

Figures at the typical corner
-----------------------------

The figures below are read from the committed ``lib/npcpl_typ_1p20V_25C.lib`` by ``tools/celltable.py``.
That file was written on 2026-12-21 by ``flupa char --corner typ,slow --jobs 4`` (``make char``) at the
settings that Accuracy against time chose, with the energy window and the groups by side state of
Energy, and copied as ``make views`` copies it. That run made ten cell and corner runs, 7159
transients, in 65.00 core-minutes (1218 s) on a machine that other runs shared.

.. include:: cell_figures.rst
