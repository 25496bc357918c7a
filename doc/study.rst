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
model header and netlist that signoff gives. The benches are ``nm_and2``, ``nm_or2``, ``nm_xor2``,
``vm_and2``, ``vm_or2`` and ``vm_xor2`` in ``signoff/npcpl.toml``. ``make study`` runs both commands
on every cell, and ``tools/study_figures.py`` writes the tables and plots below from their runs.

DC curves
~~~~~~~~~

The devices of each inverter are copied from the extracted netlist, with their diffusion areas, into
an unloaded inverter whose input is swept from 0 to VDD in 2 mV steps. V_IL and V_IH are the lowest
and highest inputs at which the slope of the curve is -1, and Vm is the input at which the output
equals it. The same devices are swept alone for equation (1), each with abs(V_DS) = VDD. VThn and
abs(VThp) are the V_GS intercepts of the steepest tangent to sqrt(I_D), and beta_n and beta_p follow
from its slope (I_D = beta / 2 (V_GS - VTh)^2), so that K = beta_p / beta_n.

Pass node levels
~~~~~~~~~~~~~~~~

Every input rail of the cell is driven by one of the cell's own extracted restoring inverters at the
library's sizing (Wn/Wp 2.0/0.30 um), whose input is a 50 ps ramp. The cell's outputs drive a second
instance of the same cell on its first input pair (Y on A, Y_N on A_N). The load's other pair is held
in a state under which, in the cell's schematic, a pass device with its source or drain on A and one
on A_N both have their gates high, so that each output sees a conducting pass device and the pass node
behind it, as it would in a following stage. The held states are tried with the true rail high
first, and the first that qualifies is taken. The study stops with an error on a cell under which
no state qualifies.

.. table:: Held state of the load

   ======== ============= ==============================================
   cell     load's B, B_N conducting pass devices on A and A_N (gate)
   ======== ============= ==============================================
   npx_and2 high, low     XMQ1 and XMQ3 (B)
   npx_or2  low, high     XMQ1 and XMQ3 (B_N)
   npx_xor2 high, low     XMQ4 and XMQ2 (B); B low would also qualify
   ======== ============= ==============================================

Each edge of each input pair, in each state of the other pair, starts from the DC operating point.
The level of a pass node is read 1 ns after the 50% crossing of the input rail that moves the same
way as the node, which for a rising node is the rail that raises it, either through the pass
device's drain or through its gate. V_OH is the least such level over the edges that raise the node
and V_OL the greatest over the edges that lower it. NM_H = V_OH - V_IH and NM_L = V_IL - V_OL. The
target of the switching point is V_OH / 2.

Results
~~~~~~~

.. include:: study/margins.rst

Every cell meets NM_H at typ (12.2 to 13.5% of VDD) and misses it at slow (5.3 to 6.2%), where the
pass node reaches only 0.548 to 0.558 V 1 ns after its edge against a V_IH of 0.491 V. NM_L is 32.8
to 32.9% of VDD at both corners. The rows nm_h_and2, nm_h_or2 and nm_h_xor2 therefore stand in
``signoff/pending`` with their measured values, until the sizing sweep resizes the cells. The switching
points lie 11.1 to 14.8% of VDD above their targets, against the 5% of the stretch rows, which are
printed and do not gate.

Before its held state followed the schematic, the load of npx_or2 was held with B high, under which
none of its pass devices on A or A_N conducts. Run on the same extraction on 2026-12-20, that bench
gave npx_or2 an NM_H of 13.55% of VDD at typ and 6.63% at slow, with V_OH 0.562 V (Y) and 0.577 V
(Y_N) at slow, against 12.78%, 5.54%, 0.550 V and 0.558 V with B low. Every figure of npx_and2 and
npx_xor2 was the same in both runs to the last digit that ``flupa nm`` prints.

.. figure:: study/dc_curve.png
   :alt: DC curve and slope of the npx_xor2 inverter driving Y at slow

   DC curve of the npx_xor2 inverter driving Y at slow, with V_IL, V_IH, Vm and V_OH at 1 ns marked
   (upper), and its slope against the -1 line (lower). Made by ``make study`` on 2026-12-20.

.. figure:: study/pass_rise.png
   :alt: Rise of the pass node Q_N of npx_xor2 at slow

   Rise of the pass node Q_N of npx_xor2 at slow on the edge that sets its V_OH (B falls with A low),
   with the 50% crossing of B_N and the level 1 ns later. Made by ``make study`` on 2026-12-20. B
   falls first and pulls the node to -0.17 V through their coupling before B_N turns the pass device
   on.

Wn fault
~~~~~~~~

``tests/faults/inverter_wn.patch`` narrows the nMOS of the npx_xor2 inverter on Q from 2.0 to 0.8 um,
in the schematic and the generator. On the patched extraction ``flupa nm`` gave V_IH 0.594 V and
NM_H 9.21% of VDD at typ, against 12.21% without the patch, under the 10% limit. Its [[fault]] entry
names row nm_h_xor2. signoff judges a row over both corners, and the row already fails at slow, so
the fault cannot yet turn a passing item into a failing one. It stays in ``signoff/pending`` until
the sizing sweep makes the row pass.

Hand checks
~~~~~~~~~~~

Equation (1) for the npx_xor2 inverter driving Y at slow, with VThn = 0.386 V, abs(VThp) = 0.409 V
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

Budget
~~~~~~

The steps of ``make study`` on 2026-12-20, run with ``--jobs 2``, took 1.30 core-minutes for both
studies on the three module cells at two corners (0.72 for ``flupa nm`` and 0.58 for ``flupa vm``),
against 3. In CI the six signoff benches run the same work once more.
