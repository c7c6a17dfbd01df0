Weirlane datasheet
==================

Weirlane is a digital LDO hard macro for IHP SG13G2 that supplies one SerDes
lane's digital domain. It regulates VOUT at 0.7 to 0.9 V from VIN at 1.08 to
1.32 V over -20 to 85 C, sources up to 8 mA in regulation and at least 24 mA
of array drive, and wakes from power-down to regulation in under 2 us. The
output capacitor is a 1 nF cap_cmim placed outside the power array.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - VIN
     - supply
     - 1.08 to 1.32 V
     - input supply of the array, the comparators, the drivers and the controller
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 0.7 to 0.9 V
     - regulated output
   * - VREF
     - input
     - 0.7 to 0.9 V
     - reference, loaded by one rppd string of about 200 kOhm and 66.6 pF
   * - RANGE1, RANGE0
     - input
     - VIN logic
     - static code of the VREF band: 00 for 0.70 to 0.75 V, 01 for 0.75 to
       0.80 V, 10 for 0.80 to 0.85 V, 11 for 0.85 to 0.90 V
   * - CLK_FAST
     - input
     - 250 MHz
     - window detector and coarse clock
   * - CLK_FINE
     - input
     - 125 MHz
     - fine clock, CLK_FAST divided by two with rising edges aligned
   * - EN
     - input
     - VIN logic
     - high to regulate, low for power-down
   * - READY
     - output
     - VIN logic
     - asserted when the first guard after EN ends
   * - BURST
     - output
     - VIN logic
     - asserted during coarse tuning

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - VIN
     - 1.08
     - 1.20
     - 1.32
     - V
   * - VREF, and VOUT in regulation
     - 0.70
     -
     - 0.90
     - V
   * - junction temperature
     - -20
     - 27
     - 85
     - C
   * - load current in regulation
     - 0.5
     -
     - 8
     - mA
   * - load step, 1 to 6 mA and back, after the burst and guard of the
       previous load change have ended (at least 768 ns after that burst
       began)
     - 100
     -
     -
     - ns edge
   * - CLK_FAST
     -
     - 250
     -
     - MHz
   * - CLK_FINE (CLK_FAST divided by two)
     -
     - 125
     -
     - MHz
   * - VREF source impedance up to 1 GHz
     -
     -
     - 100
     - Ohm
   * - output capacitor (cap_cmim, outside the array)
     -
     - 1.0
     -
     - nF

Operation
---------

The controller holds a coarse code of 64 units and a fine code of 32 units in
thermometer shift registers. A coarse unit is exactly 16 fine units. Three
comparators, each a capacitor-tail preamplifier ahead of a small StrongARM
latch, decide on the rising edge of CLK_FAST: the main
comparator compares VOUT with VREF (UP), and the window comparators flag VOUT
more than about 20 mV above (HIGH) or below (LOW) VREF. Each comparator's SR
latch holds its decision until the next edge, and the codes move on that next
rising edge, one CLK_FAST period after the decision.

In fine tuning the fine code moves one unit toward UP on every second CLK_FAST
edge (125 MHz), the edges where CLK_FINE falls,
and the array sees the fine code plus two fine units in the direction of the
latest decision. A fine code at its end carries into the coarse code in the
same clock edge, so the combined code 16 COARSE + FINE moves by exactly one.
The main comparator runs at 125 MHz in this mode.

When VOUT leaves the window, a burst of 128 CLK_FAST cycles starts. Outside
the window the combined code moves by one coarse unit each cycle, and on each
re-entry it rolls back by half the steps taken since it left, rounded away
from zero. Inside the window the code holds, and the array sees one coarse
unit more while UP is high, so it dithers between adjacent coarse codes
instead of ringing across the window. The burst ends
on the average combined code of its last 64 cycles, which equals the load
current within a few fine units. A guard of 32 fine steps (256 ns) follows,
in which only the fine loop acts. A load step within 256 ns of the end of a burst
is therefore met by the fine loop alone, and fails the undershoot and
overshoot limits of 150 mV.

When EN rises, the controller leaves reset after a two-flop synchronizer and
adds one coarse unit every 32 ns until LOW is released. It then rolls back
half the units added and starts a burst. If VOUT is already inside or above
the window, the burst starts at once. READY rises when the first guard ends
and falls with EN.

While EN is low, every unit driver is held off, the clocks are gated at their
first NAND2, both resistor strings are open, the controller's supply is
switched off and VOUT is discharged through an nmos and rppd switch of about
200 Ohm, so that a parked output is below 10 mV within about 0.9 us. The
controller's outputs then sit at VSS, so READY is low.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - power_array
     - 32 fine units of one sg13_lv_pmos finger (W 0.62 um, L 0.15 um) and 64
       coarse units of 16 such fingers, each with its own NAND2 driver on VIN
       fed by its code bit and ENA. L is above the minimum to hold the off
       leakage at ff_hot.
   * - strongarm
     - capacitor-tail preamplifier (NMOS input pair of 24 um by 0.4 um a
       side, 46 fF of cap_cmim as its tail), a small StrongARM latch whose
       tail turns on about 0.13 ns after the clock edge at tt, isolation
       inverters and an output stage held by a weak cross-coupled keeper
       until the next decision.
   * - window_ladder
     - two matched rppd strings of about 200 kOhm on VREF and VOUT with four
       taps each, chosen by RANGE, and matched rppd and cap_cmim filters of
       about 5.5 kOhm and 0.2 pF on every comparator input, so that kickback
       is common mode.
   * - powerdown
     - NAND2 clock gates held by EN on CLK_FAST and CLK_FINE, the main
       comparator's clock gate on MAIN_EN through a latch, ENA, RST_N and ladder enable buffers, the VOUT discharge
       switch, and a 200 um PMOS header that switches the controller's
       supply, with 33 pF of cap_cmim on the switched supply.
   * - controller
     - SystemVerilog, every register on rising edges of gated CLK_FAST, with
       the fine register clocked by group and by bit, synthesised, placed and
       routed by the kit's stock OpenROAD flow.

Power array layout
------------------

The power array is drawn by ``layout/power_array.tcl`` in Magic from the
kit's own device generators. Its 96 units stand in 8 rows of 12, in the
order coarse, coarse, fine along a row and reversed on every second row, so
that coarse and fine units share one centroid against gradients. Each row
has a dummy power device at both ends with every terminal on VIN. VIN and
VOUT run on four and three Metal4 straps of 6.4 um, sized for 30 mA from the
current densities of the SG13G2 process specification (Section 2.15, Maximum
Current Densities). The array measures 8803 um2 and carries 982 fF of wiring
capacitance (``signoff run signoff/power_array.toml``, extracted layout).

.. figure:: figures/power_array_layout.png

   The drawn power array (Metal1 to Metal4, wells, active and poly).

Controller
----------

The controller clocks every register on rising edges of CLK_FAST and takes
UP, HIGH and LOW without capture flops. Each comparator's SR latch holds a
decision from about 0.2 to 1.0 ns after a rising edge until the same time
after the next one, and the registers take it on that next edge. A fine step
falls on the CLK_FAST edge where CLK_FINE falls, which is the edge after a
cycle in which CLK_FINE is high. No flop samples CLK_FINE. It reaches the
fine gate, the busy gate's latch and MAIN_EN only, and the power-down block
gates it with EN beside CLK_FAST, through a gate of matching delay, so that
it changes just after the clock edge and after the gates have taken it.
MAIN_EN is low in guard and fine tuning while CLK_FINE is high, so the main
comparator decides on the edge before each fine step. AWAKE is the
synchronizer's second flop and rises on the second CLK_FAST edge after RST_N
is released.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - gated CLK_FAST from the power-down block
   * - clk_fine
     - input
     - gated CLK_FINE from the power-down block, high in the cycle before each fine step
   * - rst_n
     - input
     - asynchronous reset, released through a two-flop synchronizer
   * - up, high, low
     - input
     - comparator outputs, taken on the next rising edge
   * - coarse[63:0], fine_array[31:0]
     - output
     - thermometer codes as the array's drivers see them
   * - ready, burst
     - output
     - READY and BURST
   * - main_en
     - output
     - enable of the main comparator's clock gate, for the next rising edge
   * - awake
     - output
     - high once the controller is out of reset

In steady fine tuning the free-running clock reaches three cells only: the
synchronizer's clock gate, the busy gate and the fine gate. The busy gate
opens on a window exit, on a fine step in the guard and on a carry, and the
gates of the coarse register and of the burst timer and sum hang behind it.
The fine gate passes the fine-step edge, and behind it each group of eight
fine bits and each bit has a gate of its own, so a fine step clocks only the
bit that changes: the gap bit above the thermometer edge while UP is high,
the top bit while it is low. The direction flop of the proportional term has
a gate of its own and is clocked only on a step that turns. Every fine bit
is clocked in burst, and the half that a carry rewrites while the fine code
sits at an end. The fine gate and the gates behind it hold their clock high
while shut, so their enables may change only while it is high. The fine
bits, the mode registers and CLK_FINE change just after a rising edge. UP
changes just after the edges on which the main comparator decides, which in
guard and fine tuning are the edges between fine steps, where the fine clock
stays high. A window exit with COARSE at an end moves FINE by 16 on the exit
edge through a one-cycle view of the code, which the first burst edge writes
into the register.

.. list-table::
   :header-rows: 1

   * - Gate
     - Clock
     - Type
     - Clocked in steady fine tuning
   * - sync_gate
     - CLK_FAST
     - integrated clock gate
     - never after AWAKE
   * - busy_gate
     - CLK_FAST
     - integrated clock gate
     - on a window exit or a carry
   * - coarse_gate, burst_gate
     - busy gate
     - integrated clock gate
     - on a window exit or a carry (coarse)
   * - fine_gate
     - CLK_FAST
     - OR, held high while shut
     - every second edge
   * - fine group and bit gates
     - fine gate
     - OR, held high while shut
     - the bit that changes and its group
   * - turn_gate
     - fine gate
     - OR, held high while shut
     - on a fine step that turns

The controller is synthesised, placed and routed by the kit's stock
OpenROAD flow (``make flow``), with the slow and fast libraries as its
corners and a 5% derate. The tree builder builds a tree only on the clock
nets with more than eight clock pins, the busy, coarse and burst clocks,
which are still in steady fine tuning. The free-running clock, the fine gate
and the fine group gates drive their few pins directly, and the outputs
drive their ports without buffers. The clock port therefore drives the
synchronizer's gate, the busy gate and the fine gate over their route,
32.9 fF in all, and the power-down block's clock gate is loaded with that
net in the whole-circuit runs. The comparator inputs count from the clock
edge at the port, because the comparators share the controller's clock
net. CLK_FINE reaches its port within -0.05 to +0.15 ns of the clock's edge
there. The hold checks of the held-high gates are put on the edge that
launches their enables (OpenSTA pairs them with the edge one period
earlier), and UP has no hold requirement at them. The flow bench times the
routed result of ``make flow``: +0.295 ns of setup slack at the slow
library, +0.035 ns of hold slack at the fast library and no routing
violation.

Its power is taken from the routed netlist with its parasitics and
propagated clocks at the typical library, with the switching activity of
2,048 cycles of fine tuning at 1 mA from the model replayed on the routed
netlist with its own delays (``flow/power.tcl``, ``make flow``). By group
it draws:

.. list-table::
   :header-rows: 1

   * - Group
     - Current at 1.2 V, uA
   * - clock gates (synchronizer, fine, coarse and burst gates)
     - 9.5
   * - fine edge group (fine bits, direction, their gates and logic)
     - 53.7
   * - window exit (busy gate and its enable)
     - 3.3
   * - CLK_FINE and MAIN_EN
     - 5.1
   * - clock tree
     - 0.0
   * - the rest, with the input buffers
     - 25.1
   * - total
     - 96.7

The figures come from ``make flow`` of commit af8bba7. The ``iq`` row
uses this figure, as the specification defines it. A run of the synthesised
netlist of commit 029e464, without wires, in the kit's cell SPICE over 64
fine steps (``make controller-power-check``, outside CI) drew 63.7 uA where
OpenSTA gave 69.5 uA for the same 128 cycles, most of the difference being
the clock pin energy of the flops, which the Liberty view lists once with
conditions and once without, and OpenSTA adds both
(``doc/controller_power.rst``). That check was not repeated on the routed
netlist. The power-down leakage comes from the routed netlist in the kit's
cell SPICE behind the supply switch, at each corner (``flow/leakage.tcl``,
run inside the power-down bench).

Area
----

The drawn power array measures 8803 um2. The rest of the macro is not drawn,
and its area is an estimate from the schematics and the flow:

.. list-table::
   :header-rows: 1

   * - Part
     - Area (um2)
     - Source
   * - output capacitor, 1 nF of cap_cmim (120 squares of 74.5 um)
     - 666 000
     - schematic
   * - VREF decoupling, 66.6 pF (8 squares)
     - 44 400
     - schematic
   * - controller supply decoupling, 33 pF (4 squares)
     - 22 200
     - schematic
   * - controller, routed core (2,852 cells, 34 802 um2 of cells)
     - 94 800
     - ``make flow`` of commit af8bba7
   * - power array
     - 8 803
     - drawn
   * - comparators, ladder, power-down block and supply switch
     - about 5 000
     - estimate from device sizes
   * - total
     - about 834 000 (0.83 mm2)
     -

The capacitors take about 88% of the area. cap_cmim lies between Metal5
and TopMetal1, so the output capacitor may be placed over the controller
and the array, which the estimate does not assume.

VREF source
-----------

The three comparators pull charge from VREF at every clock edge. The macro
holds VREF with 66.6 pF of cap_cmim at the pin, so that the source sees a
small, fast pulse of current rather than the comparators' kickback. The
source must present at most 100 Ohm up to about 1 GHz and supply the string's
4.5 uA. With such a source the peak-to-peak disturbance at the pin is the
``regulation.vref_pp_mv`` figure of the results table.

Model
-----

The real-number model (``model/weirlane_model.sv``, described in
``doc/model.rst``) integrates the output node from the unit current against
VDS, with the comparators as thresholds behind their filters with offset and
overdrive-dependent delay, and the controller's RTL in the loop. Its tables
come from block runs at the same corner inside the step bench, which then
runs the model on the same load step and prints the gap to the transistor
undershoot. The long records that CI cannot hold run on the model alone
(``make model-records``, results in ``doc/model_records.rst``): 1 ms of
duty-cycled lane traffic, and the limit cycle of fine tuning with the main
comparator offset at plus and minus three sigma, which does not burst.

Measured performance
--------------------

The figures of the specification's rows, each with its limit, worst corner
and source, are tabled in the README from the sign-off run that it names,
with the drawn and extracted power array, the other blocks from their
schematics and the controller from its RTL through d_cosim. The waveforms
below are drawn by ``scripts/plots.tcl`` from the waveform files of the
same run, the sign-off run of commit 71dbf5d, at tt.

.. figure:: figures/wake.png

   Wake-up at 1 mA at tt: the coarse ramp, the 512 ns burst, the guard and
   READY (schematic blocks, extracted array).

.. figure:: figures/wake_zoom.png

   The same wake-up with VOUT from 0.8 to 1.0 V and the 30 mV band about
   VREF, where the wake-up overshoot and the burst's dither can be read.

.. figure:: figures/step.png

   Load steps from 1 to 6 mA and back in 100 ns at tt, each met by a burst,
   with VOUT from 0.8 to 1.0 V so that undershoot, overshoot and ringing
   can be read (schematic blocks, extracted array).

.. figure:: figures/ringing.png

   The burst after the 1 to 6 mA step at tt, on the transistors and on the
   model.

.. figure:: figures/regulation.png

   Fine tuning at 0.5, 4 and 8 mA, with a burst after each load change, at
   tt (schematic blocks, extracted array).

Quiescent current
-----------------

Every analog block draws its supply through a zero-volt probe of its own
(``cells/weirlane.spice``), and the wake bench prints each block's current
over its last window in steady fine tuning at 1 mA
(``benches/measure/supply_blocks.ctl``). The figures below come from
``signoff sim signoff/weirlane.toml wake --corner tt`` of commit af8bba7
(schematic blocks, extracted array); the controller's line is the flow's
power of the routed netlist at the typical library (``make flow`` of the
same tree), as the ``iq`` row defines it.

.. list-table::
   :header-rows: 1

   * - Consumer
     - Budget, uA
     - Measured at tt, uA
   * - main comparator, 125 MHz in fine tuning (``main_ua``)
     - 7.5
     - 8.9
   * - two window comparators, 250 MHz (``window_ua``)
     - 30
     - 28.7
   * - clock gates and buffers of the power-down block, CLK_FAST and
       CLK_FINE, with the controller's clock net (``clocks_ua``)
     - 20
     - 39.3
   * - VOUT string and array drivers (``string_ua``, ``drivers_ua``)
     - 8
     - 4.5 and 0.9
   * - analog blocks together (``wake.iq_analog_ua``, with the ladder's
       VREF string and leakage beyond the probes)
     - 65.5
     - 82.4
   * - controller, flow's power of the routed netlist at the typical library
       (``wake.controller_ua``)
     - 60
     - 96.7
   * - total (``wake.iq_ua``, row ``iq``: at most 150 uA)
     - 125.5
     - 179.1

The quiescent row is missed by 29 uA and stands open in ``signoff/pending``,
as do the controller's and the clock line's budgets. The CLK_FAST gate
drives the route, the window comparator clocks, the main clock gate and the
controller's clock net of 32.9 fF (its three clock gates and their route) at
250 MHz from VIN, about 8.9 uA of it for the controller's net, and the
CLK_FINE gate adds about 3 uA at 125 MHz. The controller's current is taken
apart in the Controller section above. The stretch row (60 uA) is missed.

Not run
-------

The whole macro is not drawn, so no figure comes from an extracted layout
of anything but the power array, and its area beyond the array is an
estimate. The supply switch's drop and the controller cells on the switched
supply are not simulated with the analog blocks,
because the controller runs through d_cosim. Noise was not simulated. Reference tracking for
dynamic voltage scaling is not built.
