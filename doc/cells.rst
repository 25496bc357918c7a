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
     - 0.50
     - 0.13
   * - restoring inverter nMOS, sg13_lv_nmos
     - 2.00
     - 0.13
   * - restoring inverter pMOS, sg13_lv_pmos
     - 0.30
     - 0.13

The skew pulls the switching point of each restoring inverter down toward half of (VDD - VThn). The
noise-margin and switching-point studies that set the final sizes are not built yet.
