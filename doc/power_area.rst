The table adds the logic's power to the analog blocks' figure. The analog figure is the
supply power of every analog block over the last ten reference cycles, two accumulator
periods, of the whole transistor loop started in lock at tt and 25.6, with the logic in
Icarus (schematic; hand run of the loop bench's two runs on 9832e05, with every count
right, and 4.185 mW again in the clean-clone CI run of ea62ad7). The logic's figure comes from the routed netlist with parasitics extracted by
OpenRCX (``make flow`` on the working tree that became c3c8872, and the same figures
from the flow bench in the clean-clone CI run of 3b28788 and the release run of
6035728), timed with the kit's typical Liberty (0.70 V) in lock at 25.6: ref_clk and
div_clk at 312.5 MHz and every other net toggling 0.2 times a reference period, a stated
rate rather than a recorded one.

.. list-table::
   :header-rows: 1

   * - Part
     - Power at tt
     - Source and run
   * - analog blocks (row power)
     - 4.19 mW
     - schematic, loop bench
   * - loop control logic
     - 1.40 mW (62 % internal, 38 % switching; clock trees 0.49 mW)
     - extracted layout of the routed logic, flow bench
   * - sum
     - 5.59 mW, against at most 32 mW
     -

The row power stays the analog figure, because the loop bench runs the logic in
Icarus.

The routed logic's size is given in the next table, from the same flow run.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - standard cells (fillers, decaps and taps aside)
     - 11,040, of them 1,135 flops
   * - cell area
     - 1,350 µm², 44 % of the core
   * - core and die
     - 55.2 by 55.2 µm and 59.4 by 59.4 µm (3,046 and 3,525 µm²)
   * - metal
     - M1 to M7 for signals, M4 to M7 for the clock trees; the kit's grid on M1, M2,
       M5 and M6

The logic goes through the kit's stock OpenROAD flow by ``flow/flow.sh`` with
``flow/config.mk`` and the constraints of ``flow/doura_ctrl.sdc``: ref_clk at 3200 ps,
div_clk at 1900 ps (the fastest band that band search visits, 9.29 GHz at ff and 0 °C
by the model's corner file, over the smallest count 19, with 7 % to spare), and every
path between them held to one period of the clock it reaches. The divider words and the
DTC code leave on div_clk's falling edge and must settle 200 ps before the next rising
edge and not change within 400 ps after one. Synthesis maps to the slow Liberty (SS,
0.63 V, 100 °C). Placement, clock tree synthesis and global routing repair at the slow
and the fast Liberty (FF, 0.77 V, 0 °C) together, with a 5 % derate on cells and nets
both ways, and hold repaired to 10 ps beyond zero. The flow bench then times the routed
logic with one corner's Liberty loaded at a time and the extracted parasitics, and
counts the detailed router's violations and the antenna check's nets. The table gives
its figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow
     - Fast
     - Row
   * - worst setup slack (ps)
     - 22.7 (register read, reg_addr to reg_rdata); div_clk 82.0
     - 344.3
     - logic_setup_slack, at least 0: met, 22.7
   * - worst hold slack (ps)
     - 40.6
     - 14.5
     - logic_hold_slack, at least 0: met, 14.5
   * - violating endpoints, setup and hold
     - 0, 0
     - 0, 0
     -
   * - routing violations, antenna nets
     - 0, 0
     -
     - logic_route, at most 0: met

The flow's ``make lvs`` fails as installed, so the routed logic has had no LVS; it is
not counted here, and no DRC other than the router's own was run on it. The flow took
35 CPU minutes (2104 s, 23 of them in detailed routing) against the 12 that the plan
gives it, so the planted layout fault, which reruns the flow, runs with ``--release``
only.

The picture shows the routed logic, metal layers M1 to M7, drawn by ``doc/layout_png.py``
(KLayout in batch mode) from the flow's GDS.

.. image:: logic_layout.png
