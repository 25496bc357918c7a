Studies
=======

Restoring inverters
-------------------

The restoring inverter of an NPCPL stage must read the degraded high of its pass node as a 1. Its
noise margins and its switching point are measured on the netlist that ``signoff extract`` writes,
at typ (tt, 1.20 V, 25 C) and slow (ss, 1.08 V, 125 C), by two commands that share one ngspice
process for each cell and corner.

.. list-table::
   :header-rows: 1

   * - command
     - prints
   * - ``flupa nm [CELL ...] --corner typ,slow``
     - V_IL, V_IH, V_OH at 1 ns, the DC level of the same node, V_OL, NM_H and NM_L of each inverter,
       and ``nm_h_pct`` and ``nm_l_pct``, the least over the cell's inverters, each with the inverter
       and edge that set it
   * - ``flupa vm [CELL ...] --corner typ,slow``
     - the switching point Vm of each inverter, its target (half of V_OH), equation (1) with the
       fitted VThn, abs(VThp) and K, the offset from the target, and ``vm_error_pct``, the greatest
       offset over the cell's inverters

Both print ``name = number`` lines, with percentages of the corner's VDD, and end with the
core-minutes used. With ``--signoff`` and one cell they run as a signoff command bench on the corner,
model header and netlist that signoff gives. One bench of each cell (``nm_and2`` to ``nm_cmp42`` in
``signoff/npcpl.toml``) runs ``flupa nm --signoff``, which prints the switching points of ``flupa vm``
as well, so that the noise-margin rows and the switching-point row of a cell come from one
simulation. ``make study`` runs both commands on every cell, and ``tools/study_figures.py`` writes the
tables and plots below from their runs.

DC curves
~~~~~~~~~

The devices of each inverter are copied from the extracted netlist, with their diffusion areas, into
an unloaded inverter whose input is swept from 0 to VDD in 2 mV steps. The copies of every inverter
of the cell form a circuit of their own, which the ngspice process loads before the cell's bench, and
one source drives all of them in each of the three sweeps. V_IL and V_IH are the lowest
and highest inputs at which the slope of the curve is -1, and Vm is the input at which the output
equals it. The same devices are swept alone for equation (1), each with abs(V_DS) = VDD. VThn and
abs(VThp) are the V_GS intercepts of the steepest tangent to sqrt(I_D), and beta_n and beta_p follow
from its slope (I_D = beta / 2 (V_GS - VTh)^2), so that K = beta_p / beta_n.

Pass node levels
~~~~~~~~~~~~~~~~

Every input rail of the cell is driven by one of the cell's own extracted restoring inverters at the
library's sizing (Wn/Wp 4.0/1.0 um), whose input is a 50 ps ramp. The cell's outputs drive a second
instance of the same cell on its first input pairs, in order (Y on A and Y_N on A_N in a module cell,
S on A and CO on B in npx_fa_ll, S on X1, C on X2 and CO on X3 in npx_cmp42). The load's other pairs
are held in a state under which, in the cell's schematic and whatever the driven pairs carry, every
driven pin that feeds a pass device's source or drain has one whose gate is high, so that each output
sees a conducting pass device and the pass node behind it, as it would in a following stage. A pin that
drives gates alone (B of npx_fa_ll, X2 of npx_cmp42) needs no such device. The held states are tried
with the true rails high first, and the first that qualifies is taken. The study stops with an error
on a cell under which no state qualifies.

.. table:: Held state of the load

   ========= ============== ==============================================
   cell      held pairs     conducting pass devices on the driven pins
   ========= ============== ==============================================
   npx_and2  B high         XMQ1 and XMQ3 (B)
   npx_or2   B low          XMQ1 and XMQ3 (B_N)
   npx_xor2  B high         XMQ4 and XMQ2 (B); B low would also qualify
   npx_fa_ll CI high        on A and A_N, one of XMQ1 and XMQ4 (B_N, B)
   npx_cmp42 X4, CI high    on X1 and X3, selected by X2 and by P1
   ========= ============== ==============================================

Each edge of each input pair, in each state of the other pairs, starts from the DC operating point,
and every edge that moves a pass node is simulated. The level of a pass node is read 1 ns after the
50% crossing of the edge that moves it at the input of its own stage (design review DR21). The inputs
of a stage are the nets on the gates and sources of its pass devices, which are cell inputs in a first
stage and restored nets in a later one, such as P of npx_fa_ll or P2 of npx_cmp42. Of the devices that
conduct after the edge, every input net that moves counts, on the rail of its pair that moves the same
way as the node, and the node is read 1 ns after the latest of their crossings, because it cannot
settle before that. In a one-stage cell this is the input rail that moves the node's way, through the
pass device's source or through its gate. When X4 of npx_cmp42 rises with M high, for example, the
pass node QC is raised through XMQ22 by X4 at its source and P2_N at its gate, and it is read 1 ns
after P2_N crosses 50%, which on the schematic at slow came 27 ps after X4.

The stages, the nodes that each edge moves and the rails that time them are read from the logic of the
schematic, so the extracted netlist must keep the schematic's names for every pass node and restored
net. The study stops on an extraction that names them otherwise, and on a cell whose pass node stands
on the other side of VDD/2 from its logic value at the DC operating point of any input state. A
transient runs 2 ns for an edge that moves first-stage nodes alone and 0.45 ns longer for each further
stage that it reaches (3.35 ns for the fourth stage of npx_cmp42). The step is the lag of the adder's
second stage at slow given in the Cells section of the architecture. On the schematics at slow the
latest crossing that timed a node came at 0.53 ns in npx_fa_ll and at 1.18 ns in npx_cmp42, so the
readings fell well inside transients of 2.45 and 3.35 ns. A rail that has not crossed VDD/2 by the end, or a reading that would fall
after it, stops the study with the edge and the rail named.

Each edge is first run for 1.5 ns plus 0.45 ns for each stage that it passes beyond the first that it
moves, and run again at the full length above when a rail has not crossed or a reading falls past
that end, so no figure is read from a run cut short. The transients are integrated by the trapezoidal
rule in steps of at most 200 ps, which the error control shortens wherever the circuit moves (Budget,
below).

V_OH is the least such level over the edges that raise the node and V_OL the greatest over the edges
that lower it, and the bench prints the edge and the rail of each. NM_H = V_OH - V_IH and
NM_L = V_IL - V_OL. The target of the switching point is V_OH / 2.

Results
~~~~~~~

.. include:: study/margins.rst

At the chosen sizing (pass 2.0 um, Wn/Wp 4.0/1.0 um) every cell meets both noise margins at both
corners. NM_H is 16.3 to 16.5% of VDD at typ and 11.9 to 12.6% at slow, where the pass node reaches
0.639 to 0.654 V 1 ns after its edge against a V_IH of 0.511 V. NM_L is 33.9% of VDD at typ and 34.0%
at slow. The least, npx_xor2's inverter driving Y at slow, clears the 10% limit by 20.2 mV. The
switching points lie 10.0 to 10.3% of VDD above their targets at typ and 11.5 to 12.2% at slow,
against the 5% of the stretch rows, which are printed and do not gate.

At the first sizing (pass 0.5 um, Wn/Wp 2.0/0.30 um) every cell missed NM_H at slow (5.3 to 6.2%),
with a pass node at only 0.548 to 0.558 V 1 ns after its edge against a V_IH of 0.491 V. Before its
held state followed the schematic, the load of npx_or2 was held with B high, under which none of its
pass devices on A or A_N conducts. Run on the same extraction of the first sizing on 2026-12-20, that
bench gave npx_or2 an NM_H of 13.55% of VDD at typ and 6.63% at slow, against 12.78% and 5.54% with B
low. Every figure of npx_and2 and npx_xor2 was the same in both runs to the last digit that ``flupa
nm`` prints.

.. figure:: study/dc_curve.png
   :alt: DC curve and slope of the npx_xor2 inverter driving Y at slow

   DC curve of the npx_xor2 inverter driving Y at slow, with V_IL, V_IH, Vm and V_OH at 1 ns marked
   (upper), and its slope against the -1 line (lower). Made by ``make study`` on 2026-12-20.

.. figure:: study/pass_rise.png
   :alt: Rise of the pass node Q_N of npx_xor2 at slow

   Rise of the pass node Q_N of npx_xor2 at slow on the edge that sets its V_OH (B falls with A low),
   with the 50% crossing of B_N and the level 1 ns later. Made by ``make study`` on 2026-12-20. B
   falls first and pulls the node to about -0.15 V through their coupling before B_N turns the pass
   device on.

Wn fault
~~~~~~~~

``tests/faults/inverter_wn.patch`` narrows the nMOS of the npx_xor2 inverter on Q from 4.0 to 2.0 um,
in the schematic and the generator. On the patched extraction ``flupa nm`` gave V_IH 0.550 V and
NM_H 9.25% of VDD at slow, against 11.87% without the patch, under the 10% limit, and 13.57% at typ.
Its [[fault]] entry names row nm_h_xor2. Now that the row passes at both corners, signoff's faults
check catches the patch (the whole run of 2026-12-20).

Hand checks
~~~~~~~~~~~

The first three checks were made at the first sizing. Equation (1) for the npx_xor2 inverter driving
Y at slow, with VThn = 0.386 V, abs(VThp) = 0.409 V
and K = 0.0788 from the device sweeps, so sqrt(K) = 0.2807:

  Vm = (0.2807 (1.08 - 0.409) + 0.386) / 1.2807 = 0.5744 / 1.2807 = 0.4485 V

against 0.4339 V simulated, 14.6 mV apart and within 30 mV. At Vm the nMOS runs only 48 mV above its
fitted threshold, in moderate inversion, where it conducts more than the square law on the tangent
gives, so the simulated switching point lies lower. ``tests/test_study.py`` checks the formula
against the same calculation at the typ values.

V_IH of the same inverter, read off the lower panel of the DC curve plot, is where the right branch
of the slope crosses -1, at about 0.49 V (just short of the 0.50 V grid line). The finder gives
0.4905 V.

V_OH of the same inverter at slow was compared with a C.V/I estimate of the node's charging. The pass
device (X7 of the extraction, W 0.5 um) has its drain on A_N at VDD and turns on with B_N. The node
capacitance was summed from the extracted coupling capacitors on q_n (2.32 fF), the inverter's gate
area at the oxide capacitance of the models (15.4 fF/um2 times 2.0 x 0.13 um for the nMOS, 17.5
fF/um2 times 0.3 x 0.13 um for the pMOS, 4.69 fF in all) and about 0.3 fF of pass device junction,
7.3 fF in all. ``tools/pass_charge.py`` sweeps the pass device as a source follower at DC and
integrates t = C dV / I(V) from 0 V. It gives 0.6025 V after 1 ns for 7.5 fF and 0.586 V for 10 fF,
against 0.548 V from the bench. The estimate lies about 50 mV high because it starts the node at 0 V
with the gate fully on, while in the bench the node starts from -0.17 V and the gate ramps. The check
rules out a reading at the wrong time or on the wrong edge (the DC level is 0.911 V and V_OL is near 0
V) and any error of a factor of 2 in V_OH. It does not resolve a factor of 2 in the node's
capacitance, which moves the estimate by only about 40 mV (0.560 V at 15 fF).

Cells of two or more stages
~~~~~~~~~~~~~~~~~~~~~~~~~~~

In npx_fa_ll and npx_cmp42 each stage is timed from its own input edge, as the bench above describes.
``flupa nm npx_fa_ll npx_cmp42 --corner typ,slow --jobs 2`` on 2026-12-20 gave the figures below on the
extracted npx_fa_ll as drawn (P stage and buffer at Wn/Wp 4/1 um, sum and carry stages at 6/0.6 um).
V_IH is 0.562 V at typ and 0.511 V at slow for the inverters at 4/1 um, and 0.511 V and 0.464 V for
those at 6/0.6 um.

.. table:: Noise margins of npx_fa_ll (flupa nm, 2026-12-20), V_OH in V, NM_H in % of VDD

   ======================= ======== ========== ========= =========== =====================================
   inverter (input, stage) V_OH typ NM_H % typ V_OH slow NM_H % slow edge and rail that set V_OH at slow
   ======================= ======== ========== ========= =========== =====================================
   P (QP_N, 1)             0.759    16.35      0.645     12.44       B falls with A low, CI low; B_N
   P_N (QP, 1)             0.762    16.61      0.651     12.94       B rises with A low, CI low; B
   S (QS_N, 2)             0.742    19.23      0.598     12.35       A falls with B low, CI low; P_N
   S_N (QS, 2)             0.747    19.69      0.613     13.74       A rises with B high, CI high; P_N
   CO (QCO_N, 2)           0.751    19.94      0.632     15.49       A falls with B low, CI high; P_N
   CO_N (QCO, 2)           0.749    19.85      0.630     15.31       A rises with B high, CI low; P_N
   ======================= ======== ========== ========= =========== =====================================

The buffers AB and AB_N are fed straight from the bench's drivers and read 1.08 V at slow. The least
NM_L is 30.04% at typ and 29.87% at slow, set by the sum stage's wider nMOS, which lowers V_IL. The
sum stage sets the least NM_H at slow, 12.35%, 25 mV over the limit. On its edge P_N crosses 50%
after B_N and only then raises the sum stage's pass node, so a reading 1 ns after the cell's input
would give the node more time and a higher level.

In signoff's run of 2026-12-21 (``signoff run signoff/npcpl.toml``, on the drawn npx_cmp42) the bench
measured all 160 edges of npx_cmp42 at each corner, with no state held and no edge left unsettled, in
4.26 core-minutes at typ and 4.29 at slow. The least NM_H is 15.88% at typ and 10.47% at slow, both in
the inverter that drives P2. That stage is switched by M, the first counter's sum, which its stage
restores through a 0.6 um pMOS, so at slow P2's pass node reads 0.624 V 1 ns after M_N crosses 50%, 5
mV over the limit. The sum S of the second counter reads 10.70%, and every other inverter 11.45% or
more. The least NM_L is 29.95% at typ and 29.66% at slow. The counter's own stage sizes have not been
swept, so its margin at slow stands at the limit rather than 20 mV above it (``study:cmp42_sizing`` in
``signoff/pending``).

In a row of counters CI comes from CO of the next bit's npx_cmp42, whose carry stage restores through a
0.6 um pMOS rather than the 1 um of the bench's drivers. ``flupa nm npx_cmp42 --carry`` drives CI and
CI_N from CO and CO_N of a second npx_cmp42 whose X2 is high and X3, X4 and CI low, so that its CO
follows its X1, and is the bench of the row nm_h_cmp42_carry. While P2 and P2_N are both high, the S
stage joins CI to CI_N through QS and QS_N and the held-high rail dips. A carry output restores that
rail more slowly than the bench's inverter, and QS_N charges from CI_N once P2 is low. The row fails at
slow with CI from a counter's carry output. In signoff's run above the carry bench read QS_N at 0.565 V
1 ns after P2_N rises as X4 falls with X1, X2, X3 and CI low, an NM_H of 9.34% against 10%, where S
reads 10.70% on the bench with its own inverter on CI. At typ it reads 15.87%, and NM_L is 29.55% at
slow. The two corners took 7.48 and 7.68 core-minutes. The row stands as unmet in ``signoff/pending``.

The first drawing of the adders put A (X1 and X4 in npx_cmp42) straight on the carry mux and the
library's inverters in every stage. There the bench stopped on npx_cmp42 at both corners. At typ the
DC operating point of X1=1 X2=0 X3=0 X4=1 CI=0 held P2 and P2_N both high, and at slow the edge on
which X1 rises with X2, X3 and X4 low and CI high left P2_N at 1.08 V at the end of its transient. The
carry mux joined CI to X4 while P2 and P2_N were both high, the driver's 1 um pMOS lost to the other
input's 4 um nMOS, and X4, a source of P2's own stage, held that stage there (design review DR35).
``flupa latch`` starts every select pair high in every input state and counts the states that still
hold 10 ns later. On the schematic of that first npx_fa_ll it finds 4 of 8 states held at typ, and
none on the drawn cell.

The bench simulates every edge that moves a pass node. A reduction was tried that kept one edge for
each set of values, before and after the edge, of a node's own stage inputs and of the nets that set
the state of the devices it drives, which left 64 of the 160 edges of npx_cmp42 and all 24 of
npx_fa_ll. Against the run above it found V_OH 51 mV too high for P2 (0.620 against 0.569 V) and 34 mV
too high for S, because the lowest levels come from the contention through the carry mux and the
input drivers, outside the node's own stage. It was dropped.

Budget
~~~~~~

Every edge of npx_cmp42 is a transient of two extracted counters and ten driving inverters, 132
transistors, and the bench simulates 160 of them at each corner. In the first form of the bench each
transient was limited to steps of 5 ps (20 ps in the forced-start bench of ``flupa latch``), which
set most of its time points while the pass nodes creep, and the noise-margin and switching-point rows
were two benches that ran the same simulation. At 2026-12-20 the four benches of npx_cmp42 took about
29 core-minutes and the library's about 33, against a budget of 3.

``flupa cost bench`` ran the noise-margin bench of every cell and the forced-start bench of npx_fa_ll
and npx_cmp42 at typ and slow once for each variant of the settings below, and compared every V_OH,
V_OL, V_IL and V_IH, and every level that the forced start leaves at 10 ns, with the run at the first
settings. A variant is within the limit when none of them moves by more than 2 mV and the forced start
holds no other state. Each variant ran 480 transients. Since the core-minutes of one variant varied by
about 15% between runs on a shared machine, the work of a variant is counted in ngspice's Newton
iterations over all of its runs, and the variant within the limit with the fewest is taken. The run
of 2026-12-20 (``--jobs 6``) wrote ``doc/study/bench_cost.csv``:

.. list-table:: Settings of the benches against time (flupa cost bench, 2026-12-20)
   :header-rows: 1

   * - variant
     - change against the first settings
     - thousands of iterations
     - core-minutes
     - largest change of an inverter's level (mV)
     - largest change of a forced-start level (mV)
   * - reference
     - none
     - 1191
     - 24.55
     - 0.00
     - 0.000
   * - max_step
     - step limit 200 ps, not 5 ps (20 ps in the forced-start bench)
     - 820
     - 18.91
     - 0.46
     - 0.002
   * - trap
     - trapezoidal integration, not gear
     - 1067
     - 25.78
     - 0.02
     - 0.001
   * - gmin_first
     - gmin stepping from the first iteration of each operating point
     - 1138
     - 28.01
     - 0.00
     - 0.000
   * - short
     - pass-node runs of 1.5 ns plus 0.45 ns for each stage that the edge passes, run again to full length where a reading falls past the end
     - 1050
     - 25.78
     - 0.00
     - 0.000
   * - faster
     - max_step, trap and gmin_first
     - 603
     - 17.59
     - 0.14
     - 0.001
   * - faster_short
     - faster and short, chosen
     - 594
     - 17.48
     - 0.14
     - 0.001

Every variant stayed within 2 mV, and no forced start changed what it held. The benches run at
``faster_short``, which did half the work of the first settings. A pass node that creeps is smooth,
so the error control of the integration takes few steps over it once the step limit no longer forces
them, and gmin stepping from the first iteration saves the 100 plain iterations in which every
operating point of these networks failed before. The short runs save little once the steps are long,
1.4% of the iterations of ``faster``, and no edge had to run again. No edge was left out: the
reduction by stage states that was tried before missed V_OH of npx_cmp42 by 51 mV (above), and no
other rule for leaving edges out was found. At the chosen settings the benches of the library took
17.48 core-minutes in this run, npx_cmp42 most of it, against a budget of 3
(``budget:study_benches`` in ``signoff/pending``).

The figures of the benches in CI are in the budget table that every run of ``.ci/run`` prints. In the
run of 2026-12-20 at 3196072 on a clean clone held to two cores (``taskset -c 0,1``, JOBS=2) the seven
benches of signoff's spec rows took 13.86 core-minutes in 614 simulator runs, 10.92 of them the
noise-margin bench of npx_cmp42 and 1.86 its forced-start bench. In the two-core run of 2026-12-21 at
4bd5381 the same benches took 15.36 core-minutes, 12.39 of them the noise-margin bench of npx_cmp42, and
the power benches of ``doc/cells.rst`` 0.74 in four runs, against a row of 2. In the two-core run of 2026-12-21 at
d11f301, with the Liberty grid benches of ``doc/cells.rst`` (Re-simulation of the grid) added, the benches
took 27.55 core-minutes in 2054 simulator runs, 14.49 of them the noise-margin bench of npx_cmp42 and
9.56 the grid benches, while other runs shared the machine's other six cores. In the two-core run at
49893d5, with the carry bench of nm_h_cmp42_carry added, they took 28.84 core-minutes in 2508 runs,
13.53 of them the carry bench, 7.69 the noise-margin bench of npx_cmp42 and 5.81 the grid benches, and
the whole of CI took 93.21 core-minutes and 2892 s, while another run of CI shared the other six cores
for its first 1615 s. Clean-clone runs of the same code on six and eight cores took 101.61 and 103.30
core-minutes. In the two-core run at db25079, with P2's stage of npx_cmp42 at 4/1 um, the benches
took 31.67 core-minutes in 2508 runs, 15.50 of them the carry bench, 8.55 the noise-margin bench of
npx_cmp42 and 5.59 the grid benches, and the whole of CI took 106.91 core-minutes and 3279 s, over
both limits (``budget:whole_ci`` in ``signoff/pending``).

Sizing
------

The widths of the module cells were chosen by ``flupa size``, which draws npx_xor2 with the module
generator at every point of a grid, extracts each drawing with ``signoff extract`` on a configuration
of its own, and simulates it at typ and slow. The grid holds pass transistors of 0.5, 1 and 2 um,
inverter nMOS of 1, 2 and 4 um and inverter pMOS of 0.15, 0.3, 0.6 and 1.0 um, 36 points in all. For
each point the command records the noise margins and switching points by the benches above (the
driving inverters and the load at the point's own sizing), the stage delay at typ and slow, the
critical charge of an output held high at typ and the LEF area. A point that fails to draw, extract or
simulate is recorded as failed with its reason, stays in the table and is never chosen. The table is
``doc/study/sizing.csv``, whose first line names the run that wrote it, and ``make size`` runs the
command and draws the plot below from that table.

The stage delay is that of the middle stage of a chain of three equal npx_xor2 cells, each driving the
next on A and A_N, with B held high as in the load of the noise-margin bench and the first stage driven
through restoring inverters. Each output edge is timed 50% to 50% from the input rail that drives its
pass node in that state, read from the schematic, and the figure is the worst of the four edges. The
output held high is Y of the middle stage, set by the edge on which A rises with B high. It is struck
1 ns after the 50% crossing of that edge's driving rail with a double-exponential current (time
constants 5 ps and 50 ps) that pulls it down, and an upset is either output crossing VDD/2 within 2
ns. The charge is bisected on a log scale in 8 steps between 0.01 and 100 fC after a run at each end,
and the figure is the geometric middle of the last bracket, which is 3.7% wide. A node that holds at
100 fC is reported as 100 with a no-upset flag. Breakpoints every 1 ps over the first 50 ps of the
pulse hold the time step there, and 5 ps steps serve elsewhere. At the first sizing this gave the same
bracket (8.98 to 9.31 fC) as a 1 ps step throughout, at 0.52 against 1.7 core-seconds a strike run.

A point qualifies when both noise margins exceed the 10% limit by at least 20 mV at typ and slow, and
its output critical charge is at least that of the first sizing, measured in the same run. Among
those, the least product of slow delay and LEF area wins, and a product within 2% of the least goes
to the greater critical charge. The rule and its guard follow design review DR15.

Results
~~~~~~~

``flupa size --jobs 4`` on 2026-12-20 measured all 36 points, none failed, in 12.21 core-minutes
(183 s), against a budget of 15. It chose pass transistors of 2.0 um with Wn/Wp 4.0/1.0 um, and the
module cells were redrawn at that sizing. The table below holds the first sizing, the points that
qualify and two neighbours of the chosen point. Every point of the sweep is in
``doc/study/sizing.csv``.

.. table:: Sizing sweep of npx_xor2 (flupa size, 2026-12-20); widths in um, margins in % of VDD

   ===== ==== ==== ====== ========= ========== ========= ========= ========== ========= ======== =======
   pass  Wn   Wp   area   NM_H typ  NM_H slow  guard mV  delay typ delay slow  Qcrit fC  product  result
                   um2                                   ps        ps                    ps um2
   ===== ==== ==== ====== ========= ========== ========= ========= ========== ========= ======== =======
   0.5   2    0.3  48.38  12.21     5.33       -50.4     349       659        9.14      31902    floor
   2     1    0.15 52.42  16.47     13.07      33.1      406       773        9.47      40505    qualifies
   2     2    0.15 52.42  19.50     14.92      53.1      404       758        10.18     39720    qualifies
   2     2    0.3  48.38  18.86     13.72      40.2      339       593        11.34     28706    qualifies
   2     2    0.6  48.38  15.82     11.11      11.9      243       432        15.68     20915    guard
   2     2    1.0  48.38  13.33     8.68       -14.3     206       372        20.91     18019    guard
   2     4    0.15 52.42  21.70     16.60      71.3      484       899        11.76     47121    qualifies
   2     4    0.3  48.38  21.16     16.16      66.5      385       655        13.10     31701    qualifies
   2     4    0.6  48.38  18.50     13.98      43.0      252       437        17.47     21146    qualifies
   2     4    1.0  48.38  16.27     11.87      20.2      206       364        23.29     17588    chosen
   ===== ==== ==== ====== ========= ========== ========= ========= ========== ========= ======== =======

The guard column is the least excess of either noise margin over the limit at either corner. The
widths run along the bit pitch, so they leave the cell's height alone, and every point has the area of
the first cells except those with a 0.15 um pMOS, whose dog-bone active takes one more Metal1 pitch
(``doc/template.rst``). The choice therefore falls to the least slow delay among the qualifying
points. Against the first sizing, the chosen cells switch 1.8 times faster at slow (364 against 659
ps) and 1.7 times at typ (206 against 349 ps), and their output holds 23.3 fC against 9.1 fC. No
point with 0.5 or 1 um pass transistors qualifies, because the level of the pass node 1 ns after its
edge is set mainly by the pass transistor's current. A wider pMOS speeds the output and raises its
critical charge but lifts V_IH, so at 2 um pass transistors Wp 1.0 um qualifies only with the 4 um
nMOS, and then by 20.2 mV, just over the guard. The point 2/2/0.6 um that an earlier schematic sweep
favoured clears the limit here by 11.9 mV, short of the guard.

.. figure:: study/sizing.png
   :alt: NM_H at slow against the slow stage delay for every point of the sweep

   NM_H at slow against the slow stage delay of every point, coloured by the output critical charge
   at typ, with the 10% limit (solid) and the limit plus the 20 mV guard at slow (dashed). Made by
   ``tools/sizing_figure.py`` from the table of the run of 2026-12-20.

Stage delay against C.V/I
~~~~~~~~~~~~~~~~~~~~~~~~~

The slowest edge of the chosen point at typ is Y rising in the middle stage, 205.7 ps after its
driving rail A falls through 0.6 V. A rerun of the same deck on 2026-12-20 with the pass node probed
split it in two: the pass node Q_N reaches the switching point (0.502 V) 83 ps after the input's 50%
crossing, and Y crosses 0.6 V 123 ps later.

The first part is the input's own fall from 0.6 to 0.502 V plus the lag of the pass node behind it.
The input falls at about 2.9 mV/ps over that range (its 50% to 20% span is 0.36 V in 122 ps), which
takes 33 ps. The 2 um pass transistor conducts with its gate at VDD and its source near 0.5 V, so V_GS
- VThn is about 0.29 V, and with half of the fitted beta_n of the 4 um inverter nMOS (6.30 mA/V2) its
on-resistance is 1/(3.15 mA/V2 x 0.29 V) = 1.09 kOhm. The node holds the inverter's gates (15.4 fF/um2
x 4.0 x 0.13 um and 17.5 fF/um2 x 1.0 x 0.13 um, 10.3 fF), 2.7 fF of extracted wiring and about 1.5 fF
of junction, about 14.5 fF in all, so its lag is R C = 16 ps. The estimate is 49 ps.

The second part charges Y through the inverter's pMOS while Q_N falls from 0.502 V towards 0 V. The
node holds the next stage's A pin (19.09 fF in the typ Liberty), 2.1 fF of extracted wiring and about 5
fF of drain junction and overlap, about 26 fF. At the middle of the gate's swing (0.25 V) the pMOS
draws 108 uA (the fitted sweep of the extracted device at V_DS = -1.2 V), so C V / I = 26 fF x 0.6 V /
108 uA = 144 ps.

The estimate of 193 ps lies 6% under the simulated 205.7 ps. Its parts are off by more, 41% under and
17% over, in opposite senses, because the pass node does not follow the input as a linear RC when the
input's slope bends, and the pMOS sees more than its middle current once Q_N passes 0.25 V. A factor of
2 in the delay, or a delay taken from the wrong rail (the other rail crosses 50% 92 ps earlier in the
same run), would show.

Full adder forms
----------------

npx_fa_ll can take either of two forms. The two-stage form (``cells/npx_fa_ll.spice``) restores P = A
^ B by its own inverters before S = P ^ CI and CO = P ? CI : AB, where AB is A restored by a buffer,
so each stage has one pass device in series (``doc/cells.rst``, Adders). The one-stage form computes
the sum in a single stage with two pass devices in series. Level 1 gives M = B_N ? A : A_N and M_N =
B_N ? A_N : A, level 2 gives QS = CI_N ? M : M_N and QS_N = CI_N ? M_N : M, and the restoring
inverters give S_N from QS and S from QS_N. The one-stage form's carry is not drawn, so its sweep and
the comparison below cover its sum only.

Sum stage
~~~~~~~~~

``flupa/sum_stage.py`` draws the one-stage sum in the module's frame, with the module's edge rules,
inputs at the top edge, S and S_N at the bottom edge and nothing on Metal3. The restoring inverters are
those of the module. Level 2 is placed above them and level 1 above level 2. Each level is a pair of
strips on either side of its gap track, placed with the module's clearances, about track 10 for level 1
and track 11 for level 2. The inner gates (B, CI) are contacted in the gap. The outer gates (B_N, CI_N)
run on to a poly line on the tie track, track 16 for level 1 and track 5 for level 2, and are contacted
there. An input that lies on both strips of a level is joined by a Metal1 lane above the level.

Each pass device has one or two fingers of the level width. With two fingers a strip reads A | M | A_N
| M | A from the bottom, under the gates B_N, B, B, B_N, and the other strip A_N | M_N | A | M_N | A_N
under the same gates. Level 2 reads M | QS | M_N | QS | M and M_N | QS_N | M | QS_N | M_N under CI_N,
CI, CI, CI_N. The two fingers of each device lie on either side of the middle row. Between the two
inner gates the poly in the gap runs at the width of the contact's pad, because a pad alone leaves a
notch under Gat.b.

.. table:: Metal2 tracks of the sum stage

   ===== ============================================= ==============================
   track level 1 and above                             level 2 and the inverters
   ===== ============================================= ==============================
   5     CI_N, passing                                 CI_N (tie), then S_N
   6                                                   M_N from the lane, then S
   7     A_N (pin)                                     QS, down to its inverter
   8     A (pin)
   9     M                                             M
   10    B (pin, gap)
   11    CI, passing                                   CI (gap)
   12    M_N                                           M_N
   13    A_N from the lane                             QS_N, down to its inverter
   14    A from the lane
   15                                                  M from the lane
   16    B_N (pin, tie)
   ===== ============================================= ==============================

The stage is 7.14 um high with one finger and 9.24 um with two, for every inverter width of the
sweep. The level width is at most 2.03 um, as in the module, and a wider level is refused with an
error that names it. The schematic of each point is written from the levels and inverters in
``flupa/sum_stage.py``, with each pass device at w equal to the level width and m equal to the
fingers, because signoff's lvs merges the parallel fingers of the layout and only m multiplies.

Sweep
~~~~~

``flupa size --form one-stage`` draws the sum stage at every point of the grid into
``build/forms/POINT``, extracts it with ``signoff extract`` on a configuration of its own and measures
it at typ and slow. With ``--check`` each point is first run through the drc and lvs checks of
``signoff run`` on that configuration, on one core. The grid holds level widths of 1 and 2 um with 1 or
2 fingers (pass devices of 1, 2 and 4 um), Wn of 2 and 4 um and Wp of 0.3, 0.6 and 1.0 um, 24 points.
The table is ``doc/study/forms.csv``, whose first line names the run. The command never changes the
library's sizing.

The noise margins come from the bench of the Restoring inverters section, with the driving inverters
at the point's sizing and S and S_N driving a second stage on A and A_N. V_OH is read 1 ns after the
50% crossing of the edge that raises the pass node at the cell's input, which is the stage's input.
To fit the budget the sweep runs six edges, the rise and fall of each pair with the other two pairs
low. Each edge moves both pass nodes, so each node is raised once through each pair. Against all 24
edges of the full bench, the six edges gave NM_H 0.06 to 1.4 mV high at the three points compared:
level 2 um x 2 with Wn/Wp 4/1 um and 2/0.3 um, and level 1 um x 1 with 2/0.3 um.

The stage delay is that of the middle stage of a chain of three equal stages. S and S_N of each stage
drive the chained pair of the next, the other pairs are held by ideal sources, and the first stage is
driven through the cell's own restoring inverter at the point's sizing. Each edge starts from the DC
point of its own state. Its delay runs from the later 50% crossing of the middle stage's input pair to
the later 50% crossing of its S pair, the time after which the next stage has both rails, and the
figure is the worst of the rise and fall in the four states of the held pairs. The sweep chains A,
because A reaches the pass node through both levels in series, while B and CI switch a gate, and
because each stage then drives the next stage's whole pass network, level 1, level 2 and the pass
node, rather than a row of gates. At level 2 um x 2, Wn/Wp 4/1 um, A gave 427 and 770 ps at typ and
slow against 183 and 317 ps through B and 195 and 360 ps through CI. At level 1 um x 1, Wn/Wp 2/0.3 um
it gave 555 and 1043 ps against 253 and 447 ps and 269 and 497 ps.

A point qualifies when both noise margins exceed the 10% limit by at least 20 mV at typ and slow, and
the qualifying point with the least slow delay is chosen. A point that fails to draw, pass the check,
extract or simulate is recorded with its reason and never chosen.

Results
~~~~~~~

``flupa size --form one-stage --check --jobs 2`` on 2026-12-20 passed every point through signoff's drc
and lvs and measured 23 of the 24, in 9.03 core-minutes (398 s wall) against a budget of 15. The checks
took 4.51 core-minutes more. No point qualifies, so nothing is chosen and the command exits with 1.

.. table:: Sum stage sweep (flupa size --form one-stage, 2026-12-20); widths in um, margins in % of VDD

   ===== ======= === === ====== ======== ========= ========= ======== ========= ==========
   level fingers Wn  Wp  area   NM_H typ NM_H slow NM_L slow guard mV delay typ delay slow
                         um2                                          ps        ps
   ===== ======= === === ====== ======== ========= ========= ======== ========= ==========
   1     1       2   0.3 68.54  8.66     4.94      32.77     -54.7    554.9     1043.0
   1     1       2   0.6 68.54  5.12     1.84      35.61     -88.1    461.3     880.8
   1     1       2   1   68.54  2.02     -0.62     37.78     -114.7   433.1     837.5
   1     1       4   0.3 68.54  10.50    5.11      28.85     -52.8    573.3     1046.0
   1     1       4   0.6 68.54  7.49     2.37      31.98     -82.4    460.0     856.8
   1     1       4   1   68.54  4.51     0.14      33.99     -106.5   422.3     798.6
   1     2       2   0.3 88.70  10.61    7.68      32.56     -25.1    665.7     1219.9
   1     2       2   0.6 88.70  7.57     4.63      35.61     -58.0    515.1     964.3
   1     2       2   1   88.70  4.82     2.34      37.78     -82.7    457.5     868.6
   1     2       4   0.3 88.70  13.54    8.68      28.97     -14.2    643.8     1145.4
   1     2       4   0.6 88.70  10.96    5.73      32.00     -46.1    470.2     859.8
   1     2       4   1   88.70  8.55     3.78      34.01     -67.2    405.6     757.3
   2     1       2   0.3 68.54  12.41    9.04      32.62     -10.4    605.7     1098.9
   2     1       2   0.6 68.54  9.35     5.89      35.62     -44.4    463.8     857.3
   2     1       2   1   68.54  6.63     3.65      37.79     -68.6    408.4     764.0
   2     1       4   0.3 68.54  15.13    8.97      28.99     -11.1    598.0     1052.5
   2     1       4   0.6 68.54  12.50    6.29      31.98     -40.1    428.5     773.6
   2     1       4   1   68.54  10.14    4.29      34.00     -61.7    366.7     674.5
   2     2       2   0.3 88.70  12.83    10.56     32.55     6.1      850.7     1502.6
   2     2       2   0.6 88.70  10.11    7.90      35.59     -22.7    611.5     1100.4
   2     2       2   1   88.70  7.70     5.69      37.78     -46.5    514.1     940.8
   2     2       4   0.3 88.70  failed
   2     2       4   0.6 88.70  13.97    8.84      31.94     -12.5    530.1     932.0
   2     2       4   1   88.70  11.83    6.80      34.00     -34.6    426.8     769.6
   ===== ======= === === ====== ======== ========= ========= ======== ========= ==========

The guard column is the least excess of either noise margin over the limit at either corner. NM_L
lies above 28% of VDD at every point, so NM_H at slow decides. Of the points measured, only the 4 um
devices (level 2 um x 2) with Wn/Wp 2/0.3 um clear the 10% limit at slow, by 6.1 mV, short of the
guard, and that point is also the slowest of the sweep. A wider pMOS lifts V_IH, and a narrower pass device leaves the pass node lower
1 ns after its edge, so every other point misses the limit itself. The point at level 2 um x 2 with
Wn/Wp 4/0.3 um failed in the noise-margin bench at slow. There the input rail A, driven by the stage's
own inverter with its 0.3 um pMOS, crossed 50% 1.0036 ns into the bench's 2 ns transient, too late for
a level 1 ns after it.

Two-stage sweep
~~~~~~~~~~~~~~~

With the library's inverters (Wn/Wp 4/1 um) in every stage, the extracted npx_fa_ll misses NM_H at
slow. Its sum stage is switched by P, which its own stage restores through a 1 um pMOS into the gates
of the sum and carry stages, and 1 ns after P crosses 50% the sum stage's pass node has not reached
V_IH plus 10% of VDD. ``flupa size --form two-stage`` therefore sweeps the restoring inverters of the
sum and carry stages over Wn/Wp 4/1, 4/0.6, 6/0.6, 4/0.3 and 6/0.3 um, with the P stage and the buffer
at the library's sizes, pass transistors of 2 um and the layout of ``flupa/adders.py``. Each point is
drawn into ``build/forms/POINT`` with its schematic (``cells/npx_fa_ll.spice`` with those inverters'
widths changed), extracted by ``signoff extract`` and measured on the full benches of the comparison
below. The rule is that of the module's sweep, both noise margins 20 mV above the limit at typ and
slow and the least slow delay among the points that qualify. The table is
``doc/study/forms_two_stage.csv``.

.. table:: Two-stage sweep (flupa size --form two-stage, 2026-12-20, 12.18 core-minutes); margins in % of VDD

   ======== ====== ======== ========= ======== ========= ======== ========= ========== ========
   Wn/Wp    area   NM_H typ NM_H slow NM_L typ NM_L slow guard mV delay typ delay slow result
   um       um2                                                   ps        ps
   ======== ====== ======== ========= ======== ========= ======== ========= ========== ========
   4/1      181.44 15.19    7.94      33.85    34.02     -22.3    474.2     825.0
   4/0.6    181.44 16.34    10.29     31.95    32.00     3.1      464.2     807.2
   6/0.6    181.44 16.35    12.27     30.04    29.86     24.5     450.5     743.0      chosen
   4/0.3    181.44 16.34    12.44     29.72    29.22     26.3     532.6     877.0      qualifies
   6/0.3    181.44 16.35    12.44     27.91    27.11     26.4     479.4     817.2      qualifies
   ======== ====== ======== ========= ======== ========= ======== ========= ========== ========

A narrower pMOS and a wider nMOS both lower V_IH, and the wider nMOS also pulls the outputs down
faster, so 6/0.6 um is both the fastest point and one that qualifies. At 0.3 um the P stage, at the
library's sizes, sets the least NM_H (12.44%). The height does not change, because a 6 um nMOS fits the
nMOS region and the pMOS widths share one row pitch.

Comparison
~~~~~~~~~~

``flupa forms`` measures both forms with the full benches, that is every edge of the noise-margin
bench (24 for an adder) and the chain through each of A, B and CI, whose slowest gives the delay. In
both forms S and S_N alone drive the load of the noise-margin bench, and the bench's inputs are driven
through an inverter at the library's sizing. The one-stage form is drawn, extracted and measured again
at the sweep's chosen point, or at the point of greatest guard when none qualifies. The two-stage form
is npx_fa_ll as drawn, read from ``build/extracted/npx_fa_ll.spice`` with ``cells/npx_fa_ll.spice``,
and its area from ``build/lef/npx_fa_ll.lef``. The command stops with exit code 2 when either file is
missing. Area is the LEF width times height. The chosen form is the one with the least slow delay among
those that qualify.

.. list-table:: Full adder forms (flupa forms, 2026-12-20, 4.15 core-minutes); margins in % of VDD
   :header-rows: 1

   * - form
     - sizing
     - S delay, slow / typ (ps)
     - through A / B / CI at slow (ps)
     - NM_H, typ / slow
     - NM_L, typ / slow
     - area (um2)
     - result
   * - one-stage, sum only
     - level 2 um x 2, Wn/Wp 2/0.3 um
     - 1502.6 / 850.7
     - 1502.6 / 497.0 / 507.4
     - 12.76 / 10.43
     - 32.71 / 32.52
     - 88.70
     - guard 4.7 mV, does not qualify
   * - two-stage (npx_fa_ll)
     - pass 2 um, Wn/Wp 4/1 um in P and AB, 6/0.6 um in S and CO
     - 743.0 / 450.5
     - 743.0 / 523.0 / 690.7
     - 16.35 / 12.27
     - 30.04 / 29.86
     - 181.44
     - guard 24.5 mV, chosen

The two-stage form is chosen. It is the only form that qualifies, and its sum is also twice as fast at
slow through A as the one-stage form's best point. The one-stage form's row holds the sum stage alone,
and its area leaves out the carry, which is not drawn. Its delay through A is that of two pass devices
in series, each stage driving the next stage's whole pass network. On the full bench its NM_H at slow
is 10.43% of VDD, against 10.56% on the sweep's six edges. Through B and CI the two forms are close,
because in both a gate edge switches one level. The worst delay of CO is not part of these benches.
The Liberty files give it for npx_fa_ll (``doc/cells.rst``).
