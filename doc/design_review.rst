Design review
=============

Before design work the plan went to reviewers who had no part in it and were given only the
requirements and the plan. Items DR1 to DR14 are the findings of the first review, DR15 to DR18 of the
review of the sizing change, DR19 to DR22 of the review of the full-adder forms and the slice plan,
DR23 and DR24 of the review of the landed measurement code, DR25 of the probe of slice timing, and
DR26 to DR28 of the review of the slice's timing view, and DR29 to DR34 of the review of the energy
definition after the sizing sweep, and DR35 to DR41 of the review of the adders' carry mux and sizing
after the adders were first drawn, and DR44 of the review of the adders' characterisation, energy and
cost (DR42 with the energy repair, and DR43 joins the table with the work that covers it), and DR45 of
the re-simulation of the Liberty tables at the corners of the grid, and DR46 of the power tables by
side state. Items R2-1 to R2-4 come from a second reading of the plan and the specification, in which nothing
was simulated. Each row gives the failing case, its severity, the fix or the reason for none, and the
test or run that covers it. A row marked not yet covered names a part that is not built, and that part
is a row of ``signoff/pending``.

The figures in the failing cases (such as the 0.98 and 0.74 V pass levels, the 34% STA error and the
2.9 us retention time) come from the reviewers' short ngspice runs on hand-built circuits during the
plan's review. Those runs are not part of the project, and no run of the project has made these
figures. They stand as estimates until the bench in the last column measures the case.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - item
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - Taken at the DC pass level (0.98 V typ, 0.96 V slow) the noise margins stay above 30% of VDD
       even with Wn at the kit minimum, so the Wn fault cannot fail and the margin at speed (NM_H near
       0.07 V at slow) is hidden.
     - high
     - V_OH of a pass node is its level 1 ns after the input edge, everywhere.
     - The nm benches of signoff run at typ and slow (V_OH 0.548 V at 1 ns against a DC level of
       0.911 V for npx_xor2 at slow), and ``tests/test_study.py`` checks on the schematic of npx_and2 at
       typ that V_OH at 1 ns lies at least 0.1 V below the DC level. The Wn fault entry is written but cannot catch while row
       nm_h_xor2 fails at slow (npcpl:faults:inverter_wn).
   * - DR2
     - The switching-point target had two readings (0.49 V from DC, 0.34 V from the 1 ns level) and
       under the second stays 9 to 13% of VDD away for Wn/Wp from 16 to 128.
     - high
     - The switching-point row is a stretch row and the noise margin gates. Its target is half of the
       1 ns pass level. DR18 replaced the first fix, which took VThn from the same level.
     - The vm benches print the switching point, its target and equation (1) at typ and slow, as the
       stretch rows vm_and2, vm_or2 and vm_xor2. ``doc/study.rst`` gives a hand calculation of
       equation (1) at one point, and ``tests/test_study.py`` checks the formula against a second hand
       calculation at the typ values.
   * - DR3
     - Liberty functions on the true rails time the wrong rail. In npx_and2, Y is driven through the
       network fed by A_N, and STA was 34% optimistic on a two-stage chain.
     - high
     - Each output's function and arcs are written on the rails that physically drive it.
     - ``flupa/netlist.py`` derives the functions from the schematics, and ``tests/test_netlist.py``
       checks that npx_and2's Y is written on A_N and B. signoff's liberty, logic and arcs checks pass
       on those functions at typ and slow. The slice STA comparison is not yet covered
       (slice:sta_vs_transistor).
   * - DR4
     - npx_lat has no logic state at power-up. Q and Q_N float near 0.63 V (typ) and 0.90 V (slow).
     - high
     - signoff ``start`` sets the four storage nets to state 0, and the characteriser preloads them.
     - not yet covered: signoff's logic check on npx_lat and the phase faults (cell:npx_lat)
   * - DR5
     - 20 minutes on 8 cores is 80 minutes on 2, over the 60-minute limit.
     - high
     - Budgets are in core-minutes, 100 in all.
     - ``.ci/run`` prints its wall time and the core count.
   * - DR6
     - npx_cmp42 over every side state on a 7 by 7 grid is 7,840 transients a corner, 46 minutes.
     - high
     - The slowest side state of each arc is found once, then a 5 by 5 grid is swept in it.
     - ``tests/test_char.py`` chooses between two unequal candidates in both orders, and
       ``flupa char`` prints its core-minutes. signoff's arcs check finds each table at the slowest
       side state.
   * - DR7
     - Critical-charge bisection over every node, state, polarity and corner at 14 steps is 221
       core-minutes, and npx_cmp42 alone exceeds signoff's 30-minute bench limit.
     - high
     - Only the polarity that can upset the node, 8 log steps, benches split by cell and corner.
     - not yet covered: the qcrit run count and a bisection bound test (study:qcrit)
   * - DR8
     - ngspice runs two threads by default, so a pool sized to the cores oversubscribes them.
     - medium
     - ``set num_threads=1`` in the project's ``.spiceinit`` and in signoff's ``[spice] init``.
     - ``tests/test_setup.py`` reads both. ``tests/test_char.py`` reads the thread count of the
       characteriser's ngspice process while it runs a transient (one), and of the same deck without
       the setting (two).
   * - DR9
     - A 0.44 um rail leaves a Via1 pad on track 1 0.155 um from the rail, under M1.b.
     - medium
     - Rails are 0.38 um wide, and the reserved buses take tracks 1 to 3 and 17 to 19.
     - The abutment array npx_abut draws a Via1 on tracks 1 and 19 beside every rail, clean in the
       kit's DRC in ``signoff run``. ``tests/test_template.py`` fails a rail 0.01 um too wide.
   * - DR10
     - The supply current of a stage holding a degraded high falls from 1.5 uA at 1 ns to 1 nA at DC,
       and each input edge draws about 5.6 fC from its driver.
     - medium
     - Liberty leakage at the DC operating point, the 2 ns static current as a study figure, energy from
       the edge to 2 ns after it with the input charge included. The Liberty power tables later took
       the cell's own supply alone, and the edge's total with the input charge moved to the comparison
       (DR29).
     - signoff's arcs check on leakage and energy at typ and slow, and ``tests/test_char.py``, which
       compares the characteriser's supply energy and total with a second route (DR23). The 2 ns static
       current and its hand calculation are not yet covered (study:static_current).
   * - DR11
     - Retention specified at the least leaky hot corner (ss) never flipped within 20 us, but flipped
       after 2.9 us at ff, 1.32 V, 125 C.
     - medium
     - Retention is measured at ff, 1.32 V, 125 C.
     - not yet covered: the retention bench (study:retention)
   * - DR12
     - A node held by a 9.6 um nMOS did not upset at 100 fC, so the bisection had no bracket.
     - low
     - Such a node prints 100 with a no-upset flag and meets the target.
     - not yet covered: the bisection bound test of DR7 (study:qcrit)
   * - DR13
     - npx_lat is a two-stage register and was to be compared with one dlhq_1.
     - low
     - It is compared with two dlhq_1 in series on the two phases.
     - not yet covered: the comparison table (study:compare)
   * - DR14
     - With A_j tied to VSS and B_i = B_N the module computes A & !B, not AND.
     - low
     - The fault patches say so and claim nothing else.
     - the fault entries or2_tie_layout (caught by lvs of npx_or2) and or2_tie_both (caught by logic
       of npx_or2), whose patches say that the cell computes A & !B
   * - R2-1
     - npx_lat can meet setup and retention apart and still lose a stored 1. A write at the setup
       limit leaves the storage node just past the switching point (about 0.50 V against 0.47 V at
       typ), so it holds for far less than a full write that starts 0.27 V above it.
     - high
     - The retention bench starts from a write at the Liberty setup limit and the minimum phase
       width, with the opposite D held during the hold time. The setup and phase-width limits grow
       until 100 ns is met.
     - not yet covered: the retention bench (study:retention)
   * - R2-2
     - A transient starts from the operating point, where a high pass node sits at 0.98 V rather than
       its working 0.74 V, so the printed critical charge is near twice the real one. For npx_lat the
       operating point is no stored state at all.
     - high
     - The pulse is applied 1 ns after the input edge that raises the node. npx_lat is written by a
       real phase pulse and struck after the phase falls.
     - not yet covered: the qcrit bench (study:qcrit)
   * - R2-3
     - An input rail held by an ideal source absorbs the whole pulse and prints 100 fC with the
       no-upset flag, and the source also props up the pass nodes behind it.
     - high
     - In the qcrit bench every input rail is driven by an npx restoring inverter and every output is
       loaded by one sg13g2_inv_1, as the reference is.
     - not yet covered: the qcrit bench (study:qcrit)
   * - R2-4
     - npx_cmp42 alone needs 384 struck cases, 6,144 runs and over 50 core-minutes at both corners,
       against 40 for every cell and 30 minutes for one bench.
     - high
     - The lowest charge found so far is kept for each node. Each further state is run once just below
       it, and bisected only if it upsets.
     - not yet covered: the qcrit run count against its budget (study:qcrit_budget)
   * - DR15
     - Ranked by slow delay times device width, the sizing choice picked pass, Wn and Wp of 1, 1 and
       0.15 um, whose NM_H at slow clears its limit by 2 mV and whose output critical charge (7.2 to
       7.5 fC) is below the first sizing's. About 0.1 fF more load in a later cell would fail the row.
     - high
     - A point qualifies only with 20 mV above both noise-margin limits at both corners and an output
       critical charge at least the first sizing's. The least product of slow delay and LEF area wins,
       and a product within 2% of the least goes to the greater critical charge.
     - the choice tests of ``tests/test_sizing.py`` (unequal products in both orders, a near tie broken by
       critical charge in both orders, a point just under and just over the guard and the charge floor)
       and the sweep's table in ``doc/study.rst``, where the chosen point clears the guard by 0.2 mV
   * - DR16
     - Critical charge at one polarity and 8 steps is still about 12,000 runs and 63 core-minutes, 54
       of them for npx_cmp42. With characterisation and signoff, CI needs 114 of its 100 core-minutes
       before the slice and the comparison, and the sizing sweep has no budget.
     - high
     - Each node is struck only in the states that bias it differently, checked once against the full
       set. Every CI step has a budget and the budgets add up to 100 core-minutes. The sweep runs outside
       CI within 15 core-minutes.
     - ``.ci/run`` prints its wall time and core count, ``flupa char`` its core-minutes, and ``flupa
       size`` the sweep's (12.21 of 15 in the run of ``doc/study.rst``). Not yet covered: the
       core-minutes of the critical-charge bench (study:qcrit_budget)
   * - DR17
     - The plan gave two figures for the critical-charge reference (17 fC, and 20 or 14 fC). An input
       held high at slow (11.9 fC) passes against the measured inv_1 reference of 11.2 fC and fails
       against 13.2 or 14 fC.
     - medium
     - Each node is compared with the sg13g2_inv_1 output held at the same level, at the same corner and
       strike time, in the same run. No fixed figure is used.
     - not yet covered: the reference printed beside every node by the critical-charge bench
       (study:qcrit)
   * - DR18
     - VThn had three meanings. Taken as VDD minus the 1 ns pass level, which depends on the pass
       device and its load, it gave two predictions of equation (1) about 60 mV apart for one inverter
       (switching point 0.450 V at slow).
     - medium
     - Equation (1) takes VThn, abs(VThp) and K from DC sweeps of the extracted inverter devices. The
       1 ns pass level keeps the name V_OH and sets the target (half of it) and the margins.
     - ``flupa vm`` fits VThn, abs(VThp) and K to DC sweeps of the extracted devices of each inverter.
       The hand check in ``doc/study.rst`` puts equation (1) 15 mV above the simulated switching point
       of npx_xor2 at slow.
   * - DR19
     - OpenSTA's ``write_timing_model`` on two sg13g2_xor2_1 wrote their summed area and no function.
       The slice's LEF also holds the channel (at least 3.36 um of its height), so signoff's area item
       fails its 1%, and without functions no sense or missing arc is checked.
     - high
     - Replaced by the fix of DR25, under which no extracted timing model is written.
     - not yet covered: signoff's liberty and arcs items of the slice (slice:cmp42_8bit)
   * - DR20
     - Bisection in 8 steps, in 8 states of 34 nodes at two corners, is 4,352 runs for npx_cmp42 alone
       and at least 6,500 for the library, about 100 core-minutes at 0.91 s a run.
     - high
     - Only a node's first state is bisected. Every further state runs once just below the lowest
       charge found (R2-4), with the 1 ps step only around the pulse, about 2,500 runs within 35
       core-minutes.
     - not yet covered: the run count and core-minutes that ``flupa qcrit`` prints
       (study:qcrit_budget)
   * - DR21
     - V_OH named no edge for a cell of two stages. At slow the adder's P settles about 0.45 ns after A,
       so the sum stage's pass node has had 0.55 ns at the 1 ns point and loses 27 to 45 mV against a
       35 mV margin. The last stage of npx_cmp42 has not switched 1 ns after an X edge.
     - high
     - Each stage is timed from the 50% crossing of its own input edge, which for a one-stage cell is
       the cell's input.
     - The nm benches time each pass node from the latest 50% crossing among the moving inputs of its
       own stage and print the edge and the rail that set each V_OH. ``tests/test_study.py`` holds the
       sum stage of npx_fa_ll timed from P and the carry mux of npx_cmp42 timed from P2_N. The form
       comparison is not yet covered (study:fa_forms).
   * - DR22
     - A node of the first counter of npx_cmp42 that drives the carry mux as data is loaded differently
       with X4, and reaches C through one device or through P2 depending on it, so holding X4 and CI
       fixed leaves states unstruck.
     - medium
     - A node's states come from its fan-in and from the side inputs along its fan-out, and the reduced
       set is checked against all 32 states on npx_cmp42.
     - not yet covered: that check in the critical-charge tests (study:qcrit, cell:npx_cmp42)
   * - DR23
     - Per-edge energy multiplied the charge of every input source by VDD, so B_N held at 0 V added
       0.355 fC in npx_and2 (A rising, B high) and up to 1.17 of 14.4 fC in npx_xor2. The second energy
       bench used the same sum and could not catch it. After the 2 ns window npx_and2 still drew 651
       nA, and 12.2 fC more flowed by 200 ns, against a Liberty leakage of 2.06 nA for that state.
     - medium
     - Input charge counts at VDD only where a pin is high or rising in the window. The second bench
       drives the inputs through inverters on supplies of their own. ``doc/cells.rst`` states the
       window, the DC nature of Liberty leakage and the tail at one point.
     - ``tests/test_char.py``: the energy of a synthetic edge with charge on a pin at 0 V, in both
       orders of two pins, and the second route of ``tests/cases/energy_and2.sp`` against the
       characteriser within 1%, where B_N counted at VDD misses by 8%. signoff's arcs check holds the
       energies of the rewritten Liberty within its factor. The static-current study that measures the
       tail at 2, 10 and 100 ns is not yet covered (study:static_current).
   * - DR24
     - The noise-margin load held its side pair with the true rail high for every cell, but npx_or2
       gates its A-pair devices with B_N, so Y and Y_N drove no pass node. With the pair reversed NM_H
       at slow fell from 6.63 to 5.54% of VDD.
     - medium
     - The load's side state is the one under which its pass devices on the driven pair conduct, read
       from the schematic of each cell.
     - ``tests/test_study.py`` checks for every cell that the held state turns on a pass device from
       each rail of the driven pair, and that a schematic with no such state stops the study. The nm
       benches of signoff run with it (npx_or2 NM_H 5.54% at slow and 12.78% at typ, ``make study``
       of 2026-12-20).
   * - DR25
     - On a chain of npx_xor2, npx_xor2 and npx_and2 with 4 fF loads, STA on the committed Liberty gave
       901.1 ps at typ and 1646.7 ps at slow against 833.2 and 1520.0 ps at the transistor level, 8%
       above, because each table holds its arc's slowest side state and history. A timing model written
       from that STA carries the 8% into every arc that signoff holds to 5%.
     - high
     - The slice's timing view is hierarchical: structural Verilog over the cells' Liberty, with the
       channel capacitance as SPEF. The slice Liberty stays pending until it is characterised at the
       transistor level within the budget. Widening signoff's delay bar for a timing model was proposed
       and not taken.
     - not yet covered: the slice and its timing view are not built (slice:cmp42_8bit,
       slice:liberty)
   * - DR26
     - Every cell's load grid and max_capacitance stopped at 16 fF, while npx_xor2's A_N pin takes
       10.7 fF at slow, so an output driving two such pins, or one and the channel of a slice, lay past
       the tables, where STA extrapolates and signoff never simulates.
     - high
     - The grid's top and max_capacitance cover two of the library's largest input pins plus 10 fF of
       channel, and follow the pins when the sizing changes. The grid now ends at 40 fF against the
       31.6 fF that the present pins need.
     - ``tests/test_liberty.py`` holds the committed Liberty files to the rule and checks it with a
       pin just inside and just past it, in both orders of two pins, and with a table or value missing.
       ``flupa char`` refuses to write a Liberty file that breaks it. The slice test that every channel
       net's load is within its driver's limit is not yet covered (slice:cmp42_8bit).
   * - DR27
     - A flat slice extraction puts each crossing net's wiring inside both cells into the net, about
       3 fF a crossing, although the cells' Liberty already holds it, and counts the coupling of CO to
       CO_N, which always switch in anti-phase, once.
     - medium
     - Each channel net's SPEF capacitance is the extracted net less the pieces inside the cells, with
       the coupling to its complement counted twice, and one net is checked against a hand calculation
       from its drawn lengths.
     - not yet covered: the slice's SPEF is not built (slice:cmp42_8bit)
   * - DR28
     - The slowest slice path lies inside one npx_cmp42, so comparing the two worst paths tests one
       cell arc, and a two-sided 10% passes STA that is 9% optimistic.
     - high
     - Each class of path (X_k(i) to S(i), X_k(i) to C(i), X_k(i) through CO(i) to S(i+1) and
       C(i+1), CI(0) to S(0) and C(0)) is compared with the transistor-level worst of its class, with
       STA at most 2% below and at most 10% above it.
     - not yet covered: the slice simulation and its STA are not built (slice:sta_vs_transistor)
   * - DR29
     - With the input charge in the Liberty power tables, a power analysis counts it twice, once there
       and once as the switching energy of the input nets from the pins' capacitance. On a schematic
       npx_xor2 at the chosen sizing an A edge at typ came to 74.9 fJ against a real 54.4 fJ (38% high).
       The resized cells also put one energy item of signoff's arcs check 1.42 times above the supply
       energy, against its factor of 1.35.
     - high
     - The power tables hold the cell's own supply alone, less the leakage over the window and the
       loads' C V^2. The change follows from the double count, not from the arcs item.
     - ``tests/test_char.py`` (the supply energy against the second route's cell supply within 1%, with
       the input charge counted in it failing) and signoff's arcs check on every energy item
   * - DR30
     - A pin that does not move can still deliver charge: with A held high, each B edge of npx_xor2
       moves a pass node onto A, and A's driver supplies 12.4 fC that no power analysis from the
       Liberty file sees (28% of a B edge at typ).
     - high
     - The characteriser keeps the total of each edge, with the charge of every input that is high or
       rising, and the comparison with the kit's cells takes that total from the transistor-level bench
       for both libraries. ``doc/cells.rst`` is to state for every cell the share that a Liberty power
       analysis misses.
     - the total is checked against the second route in ``tests/test_char.py``; the comparison and the
       share of every cell are not yet covered (study:compare, study:power_check)
   * - DR31
     - The proposed comparison figure, Liberty energy plus C_pin V^2 of the pins that the edge moves,
       counts the falling rail of every pair, which no driver draws from VDD: 60.7 fJ against 40.0 fJ
       for an npx_xor2 A edge at typ.
     - high
     - Not adopted. The comparison takes the total from the transistor-level bench.
     - not yet covered: the comparison (study:compare)
   * - DR32
     - The pin capacitance is the greatest charge over the swing of any state, so a power analysis
       charges npx_and2's A for a B = 0 state in which its pass device is off (6.5 times the real 2.9
       fJ of a toggle), and the same lumped capacitance is the STA load of the driver.
     - medium
     - The pin capacitance stays as timing needs it. The power error it leaves is to be measured
       against a transistor-level bench and stated.
     - not yet covered (study:power_check)
   * - DR33
     - Only part of a pin's charge arrives while the pin swings (11.3 of 17.8 fC at typ within 150
       ps), and the creeping pass node draws 1.6 to 1.9 fC more from the driver between 2 and 100 ns.
     - medium
     - Any pin charge is measured over the same 2 ns window as the power tables, and the static-current
       study adds the inputs' charge after the window to the supply's.
     - the window is that of ``flupa/char/bench.py`` for every figure; the tail is not yet covered
       (study:static_current)
   * - DR34
     - Once the power tables hold the supply alone, no check of signoff touches the input share or the
       comparison's figure, and a factor of 2 there would pass.
     - medium
     - A bench drives npx_xor2 from npx cells at the transistor level and totals every supply for an A
       edge, a B edge with A held high and an npx_and2 toggle with B = 0, against the comparison's
       figure and a power analysis of the same activity.
     - not yet covered (study:power_check)
   * - DR35
     - The two-stage adder of the plan latches. While P and P_N are both high after an A or B edge,
       the carry mux joins CI to A and CI_N to A_N, and A is the data input of P's own stage. The
       library's inverters drive low harder than high (Wn 4 um against Wp 1 um), so A is dragged low
       while A_N stays low, both pass nodes of P's stage sit low and P and P_N stay high. The
       extracted npx_cmp42 held that state for good after X1 rose with X2 = X3 = X4 = 0 and CI = 1,
       at typ and at slow, and the reviewer's forced start held it in 4 of 8 input states of the
       adder at Wp 1 um and in all 8 at Wp 0.6 um.
     - high
     - The carry mux takes a restored copy of A (AB = inv(A_N), AB_N = inv(A)), so nothing the mux
       does reaches P's stage. With it no forced start held, in the adder or in two npx_cmp42 in a
       row with CO of the first driving CI of the second, at typ and slow.
     - ``flupa latch``, which starts every select pair high in every input state and counts the states
       that still hold 10 ns later, as the spec rows latch_fa_ll and latch_cmp42 at typ and slow;
       ``tests/test_latch.py`` finds 4 held states in the first npx_fa_ll and none in the drawn one
   * - DR36
     - The sum stage's margin was judged on schematics with bench drivers, while the plan qualifies
       forms on extracted layouts with the 20 mV guard. About 0.9 fF of wiring takes 13.5% on a
       schematic below the guard, and inside a ripple chain with CI from an npx CO the reviewer read
       11.6% at slow.
     - medium
     - The forms are compared on extracted layouts. A ripple chain with CI from an npx CO is not
       measured yet.
     - ``flupa forms`` and the nm benches of npx_fa_ll and npx_cmp42 on extracted netlists; the chain
       is not yet covered (study:fa_chain)
   * - DR37
     - Putting CI on the sum stage's gates and P on its sources slows the carry. Each CO edge makes CI
       and CI_N both high for a moment and shorts P to P_N through the sum stage, so the carry mux's
       own select sags while the carry passes: CI(0) to CO(4) of a 4-bit ripple at slow took
       1449/1436 ps against 1353/1174 ps (rise/fall) with P on the gates.
     - medium
     - Not adopted. P stays on the sum stage's gates and CI on its sources, in both counters of
       npx_cmp42 as well.
     - ``cells/npx_fa_ll.spice`` and ``cells/npx_cmp42.spice``, matched by signoff's lvs
   * - DR38
     - Inverters of their own in the adder break the plan's rule that every later cell takes the
       library's sizes, and cost speed and hardening: a stage at Wn/Wp 4/0.6 um is 20% slower than at
       4/1 um, V_IL falls from 0.368 to 0.346 V, and an output held high is restored by a weaker pMOS.
     - medium
     - Adopted for the sum and carry stages only, which miss NM_H at slow with the library's 4/1 um
       (9.3% on the extracted npx_fa_ll of the first drawing). The P stages and the buffers keep the
       library's sizes, because a slower P lowers the sum stage's V_OH (10.8% at 4/0.6 everywhere
       against 11.7% with the P stage at 4/1 on the schematic at slow). The sum and carry inverters are
       chosen by ``flupa size --form two-stage`` on extracted layouts with the 20 mV guard, which took
       Wn/Wp 6/0.6 um, the fastest point of its grid. NM_L is a spec row of its own.
     - the nm_h and nm_l rows of npx_fa_ll and npx_cmp42 at typ and slow; the critical charge of the
       weaker outputs is not yet covered (study:qcrit)
   * - DR39
     - The Wn fault patches the library's size table, which the adder's own table does not follow.
     - low
     - The fault stays on npx_xor2, whose row it must fail. The adders are held by their own spec rows.
     - the inverter_wn fault of ``signoff/npcpl.toml``
   * - DR40
     - The buffers add an inverter gate to A, A_N, X1 and X4, and CI drives more gates, which can make
       an adder's pin the library's largest and move the top of the load grid (DR26).
     - low
     - The characteriser refuses a Liberty file whose load grid misses the rule, so the grid is
       rechecked whenever the pins grow.
     - ``flupa char`` and ``tests/test_liberty.py``
   * - DR41
     - The proposal did not say which of M and X4 drives P2's gates. With X4 on the gates, the carry
       mux's data would again reach P2's stage.
     - low
     - M is on P2's gates and X4 on its sources, and the carry mux takes the restored copy of X4.
     - ``cells/npx_cmp42.spice``, matched by signoff's lvs
   * - DR42
     - signoff re-simulates npx_cmp42/slow/energy/C_N at 20 ps and 110 fF as 270.5 to 415.4 fJ against
       17.78 fJ in the table, because the 2 ns window closes while the counter's third stage is still
       switching and the load's whole C V^2 is subtracted anyway. npx_fa_ll/typ/energy/S_N gives 81.6
       against 128.7 to 218.7 fJ. The slowest edge's energy is shared equally among the outputs that it
       switches, but an A edge of npx_fa_ll switches two outputs in some side states and four in others.
       The reviewer added three cases. Every node never settles, because a degraded-high pass node creeps
       for hundreds of ns (npx_and2 still drew 207 nA at 10 ns), so such a window would never close or
       would swallow the static-current study's tail. An edge that switches no output (a PHI1 write of
       npx_lat, npx_and2's A with B low) lands in no table. The plan's only power bench covered cells
       whose edges switch one output pair.
     - high
     - The window closes 2 ns after the edge or once every switched output is within 2% of VDD of its
       rail, whichever is later, a run unsettled at 10 ns fails, and the static-current tail is to start
       there. Each side state's energy is shared equally among the outputs that it switches, and an
       output takes that share in a group for each side state (DR46). An edge
       that switches no output goes to the input pin's own internal power. A power bench with random
       activity on npx_fa_ll and npx_cmp42 holds a power analysis on the Liberty files within 10%.
       signoff's figure was recomputed from its own waveforms and counts no edge twice
       (``doc/cells.rst``).
     - signoff's arcs energy items of every cell (all pass at the run of 2026-12-20); the specification
       rows power_fa_ll and power_cmp42 (``flupa power``, both missed and listed in
       ``signoff/pending``); ``tests/test_char.py`` (the window with an output just inside and just
       outside the band at 10 ns in both orders, the window closing on the later output, the share of
       each side state in both orders, states of two and four outputs, edges that switch nothing, the in-process sweep
       and the unsettled start); ``tests/test_liberty.py`` (garbled input power); ``tests/test_power.py``
       (the bench, and the hand check, a listed miss). npx_lat's PHI1 write waits for npx_lat
       (cell:npx_lat).
   * - DR44
     - With the measured 58 core-minutes of characterisation and about 29 of npx_cmp42's benches in
       place of their budgets (20 and 3), the budgets sum to about 164 core-minutes, 82 minutes on 2
       cores against 50. A transient of npx_cmp42 costs about 1.3 core-seconds against the 0.35 that
       the budget assumed, which would put the critical-charge study near 100 core-minutes before the
       register, the slice and the longer energy window are added. A figure that is only printed fails
       nothing.
     - high
     - The cost repair comes before the register. The characteriser's and the benches' settings were
       measured against accuracy (``flupa cost``, ``doc/cells.rst`` and ``doc/study.rst``) and the
       fastest within the limits taken. Every CI run prints each step's core-minutes and simulator
       runs beside its budget, and a step whose time cannot be read fails CI. A gate on time was not
       taken, because these machines are noisy and the project's limits are counts; the two-core run
       is measured at every review instead, and a step over its budget stands in ``signoff/pending``
       with its figure. The critical-charge row is to be re-based on one strike of the extracted
       npx_cmp42 when ``flupa qcrit`` is built, and the work of DR42 and DR43 comes with rows of its own.
     - the budget table that ``.ci/run`` prints (``tools/budget.py``, ``tests/test_budget.py``), and the
       two-core run of ``.ci/run`` (``taskset -c 0,1``, JOBS=2) at each review
   * - DR45
     - Each arc swept only its slowest edge at the middle, so npx_fa_ll's S_N transition from B read 15%
       fast at 600 ps, 1 fF.
     - high
     - Close contenders also run at the corners, and the slowest are swept.
     - ``flupa grid``
   * - DR46
     - One power table per arc averaged its side states, so npx_cmp42's S_N from X1 booked 104.9 fJ
       against shares of 74 to 158 fJ.
     - high
     - A group per side state, under its ``when``.
     - signoff's arcs check; ``tests/test_power.py``
