Controller power against the cell SPICE
=======================================

The quiescent row takes the controller's current from the flow's power
report: OpenSTA at the typical library on the routed netlist with its
parasitics and propagated clocks, and the switching activity of 2,048 cycles
of fine tuning at 1 mA replayed from the model (``flow/power.tcl``). When
that report still read the synthesised netlist, with ideal clocks and no
wires, its figure was checked once against the same netlist in the kit's
cell SPICE (PSP models, tt, 1.2 V, 27 C) by ``make controller-power-check``
(``flow/spice_power.tcl``), which is not part of CI. The results below are
from that run, on the synthesised netlist of commit 029e464. The target now
reads the routed netlist's cells without their wires, and it has not been
run on them.

Method
------

The record of the model is replayed on the netlist in Icarus, and the
first 132 cycles of the flow's window are taken: 4 cycles to settle and 128
cycles (64 fine steps) that are measured. In the replay CLK_FINE changes
0.3 ns after each rising edge, and the comparator outputs at 0.6 ns. The
199 cells with a pin that toggles in those cycles (1,456 transistors) are
simulated in ngspice. They
start from the replay's levels, their flops' slave latches from Q, and the
window opens with CLK_FAST low. Nets that no simulated cell drives are held
at their levels. CLK_FAST comes through an sg13g2_buf_8, and CLK_FINE and
the comparator outputs through an sg13g2_buf_2, on a supply of their own, as
the SDC's driving cells, and each output carries the SDC's 10 fF. Every cell
draws from the supply of its group in the table below. The 2,624 cells that
stay still add their leakage at the window's levels: each cell type with one
set of pin levels is solved once in an operating point (192 such cases) and
counted as
often as it occurs. OpenSTA is run on a replay of the same 128 cycles.

Result
------

Run of ``make controller-power-check`` on the netlist of ``make flow``
(synthesised controller, no wires), 128 cycles of fine tuning at 1 mA:

.. list-table::
   :header-rows: 1

   * - Group
     - Cell SPICE, uA
     - OpenSTA, uA
   * - clock gates (synchronizer, fine, coarse and burst gates)
     - 6.40
     - 6.65
   * - fine edge group (fine bits, direction, their gates and logic)
     - 35.63
     - 41.44
   * - window exit (busy gate and its enable)
     - 3.13
     - 3.38
   * - CLK_FINE and MAIN_EN
     - 4.25
     - 4.28
   * - the rest, with the leakage of the still cells (0.23 uA in SPICE)
     - 14.25
     - 13.79
   * - total
     - 63.66
     - 69.54

The two agree within 8% on every group but the fine edge group, where
OpenSTA gives 16% more. The Liberty view of sg13g2_dfrbpq_1 lists the clock
pin's internal energy under conditions on D, RESET_B and Q and once more
without a condition, and OpenSTA adds the unconditioned entry to the
conditioned ones, so a flop is charged about 53 fJ a clock where the
conditioned entries alone give about 21 fJ. A fine step clocks one fine bit,
and the direction flop only where the step turns, so the difference is
smaller than with the marker flop of the first pass (70.1 against 92.0 uA
then). The flow's figure for the 2,048 cycles of that netlist was 70.0 uA.
Both were above the 60 uA of the budget.
