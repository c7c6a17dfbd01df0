Design failures
===============

Each failure met while building the circuit is kept here with its cause and
the fix that was taken.

Clock gate edges too slow at ss
-------------------------------

The first sizing of the CLK_FAST gate (NAND2 of 1 and 1.5 um, inverter of
6 and 3 um) gave edges of 120 to 136 ps at ss_cold. The inverter's own drain
capacitance and the 20 fF route had not been counted, and the NAND2 gave the
inverter a slow input edge. The NAND2 was raised to 3 and 4 um and the
inverter to 14 and 7 um, which gives 71 to 84 ps. The clk_main and clk_fine_g
drivers were doubled in the same way.

Wide d_cosim output port
------------------------

A 99-bit output port on the d_cosim wrapper failed to compile, because the
Verilator shim of ngspice cannot parse the wide-port form and shifts an int
by more than 31 bits. The wrapper now has four output ports of 24 and 25
bits, which Verilator keeps in their declared order.

vlnggen output name
-------------------

vlnggen names its library after the first source ending in ``.v``, so with
SystemVerilog sources it wrote a bare ``.so``. The Makefile renames it.

Controller timing at the slow library
-------------------------------------

A quick flow run of the first controller structure missed setup by 1.99 ns,
through a 55-level path from the burst sum to the clock-gate enables and
16-cell half-cycle paths from the falling-edge capture flops. The sum was
moved one cycle earlier, the gate enables were taken from at most two gates
after the captured bits, and the next state is computed for all eight values
of the captured bits and selected last. The worst slack was then -1.03 ns.

In the first complete flow run the worst slack was -1.28 ns. The clock tree
builder had balanced the falling-edge capture flops and the clock-gate
latches against the gated subtrees, with about 1.1 ns of delay buffers ahead
of them, so each gate's latch was clocked late while its AND gate was
clocked early (gating check -0.60 ns). ``-delay_buffer_derate 0`` alone still
left twelve delay buffers. With ``-no_insertion_delay`` as well the buffers
are gone, the gating check passes by 0.07 ns and the worst slack is
-0.56 ns, on a full-cycle path through the rollback arithmetic (coarse sum,
clamp, spill into the fine code, thermometer load).

That path ran 20 stages from the coarse count into the fine code, and the
burst sum missed by 0.52 ns through the fine count and two adders. FINE
spills only where the coarse sum is clamped, so the rolled codes are now
taken from compares on the coarse sum, and the rolled FINE is the present
thermometer shifted by 16. The top two bits of the fine count are read from
the thermometer directly. This gave -0.49 ns, with the half-cycle paths from
the captured bits now worst, because synthesis decoded the move after the
late select and left the late bits ten gates from the codes. Each coarse and
fine move now has its own select bit, taken from the eight rows by the late
bits, and the rows and select bits carry the keep attribute so that ABC
leaves the select last. The worst slack is then -0.07 ns at the slow library
(hold +0.08 ns, no route violations, 2,810 cells, 36,965 um2), through the
late select and a four-level buffer tree that drives the 71 coarse bits. A
keep on the late bits themselves gave -0.14 ns and was dropped.

Two smaller changes were kept from that work. The halved step count of the
rollback has its own register, loaded beside the step count. The
falling-edge capture flops are released by RST_N itself, because a release
through the synchronizer left them half a period of recovery (-0.88 ns);
their values are not used until the rest of the controller follows two edges
later. Capture latches open while CLK_FAST is high were tried and dropped:
in zero-delay simulation an input that changed in the low phase passed the
latch at the rising edge, which the d_cosim smoke test caught.

Flow time
---------

The whole flow in ``make flow`` took 575 s on 2 cores, mostly detailed
routing, before the whole-circuit runs could start. ``make flow`` now
synthesises only, for the controller's power and leakage netlist, and the
place and route runs inside the ``flow`` bench in its own run folder, in
parallel with the whole-circuit runs.

Icarus limits met by the model
------------------------------

Icarus 13 could not bind a string-typed parameter passed to a child
instance, so the model's TABLES parameter is untyped. ``$fgets`` read
nothing from a handle opened on a concatenated path, so the path is built in
a string variable first. Functions cannot take unpacked array arguments, so
there is one lookup function for each table. With EN held low from time zero
the controller saw no reset edge and stayed unknown, so the model gives
itself a reset pulse at 1 ps.

Burst average at the slow corner
--------------------------------

With the low loop gain of ss_hot the burst limit cycle lasts about 50 cycles,
so the 64-cycle average covers little more than one period. Against a pure
integrator plant the burst then ends up to 8 fine units from a load of 18 to
286 fine units. This is not fixed. The guard's fine loop removes such an
error in 64 ns.

Silent window clipping in ngspice measurements
----------------------------------------------

``meas`` clips a ``from``/``to`` window to the record, so a run that stopped
early would have measured a shorter window and printed a number. Every
measurement script now refuses a record that ends before its last window.

Simulation time of the whole circuit
------------------------------------

The first wake run advanced 40 ns in 70 s. ngspice cuts ``trtol`` to 1 as
soon as XSPICE devices are present, which doubled the time points, and the
tighter ``reltol`` of 1e-4 with Gear integration added a third. With
``xtrtol`` set to 7, trapezoidal integration, the default ``reltol`` and a
200 ps largest step, the whole circuit runs at about 6 CPU minutes per
simulated microsecond, so the benches were cut to the shortest windows that
still hold their measurements.

Timestep too small at ss_cold
-----------------------------

The first wake run at ss_cold stopped at 1.31 us with "timestep too small"
under trapezoidal integration. Gear integration passed the same point at 30%
more CPU time. A shunt of 1 TOhm on every node (``rshunt``), which draws 1 pA
at 1 V, passed it with trapezoidal integration at the same speed as before, so
the benches run with that option.

Event chatter at the comparator bridges
---------------------------------------

Step runs at ss_cold and ss_hot and the power-down run at ff_hot stopped with
"timestep too small" at 2.58, 2.80 and 3.07 us. The 1 TOhm shunt did not
help there, and with ten times the iteration limit the step run stopped at the
same time point. The input bridges of
the controller had one threshold at mid-supply, so a comparator output that
resolved slowly crossed it many times within picoseconds, and each crossing
was an event that the transient had to land on. The bridges now switch at 40
and 60% of VIN. The power-down run at ff_hot then completes, and the step run
at ss_cold completes.

Timestep failures left after the bridge fix
-------------------------------------------

In the sign-off run of commit 4f26a24, with the bridge hysteresis, the shunt
and the resized comparator, five of the sixteen whole-circuit runs still stop
with "timestep too small": the step run at ss_hot at 2.34 us, the regulation
runs at ss_cold, ss_hot and ff_hot at 3.05, 0.79 and 1.77 us, and the
power-down run at ss_hot at 3.11 us. The earlier comparator without the bridge
hysteresis completed the regulation runs at every corner. The cause is not
found yet, and the rows that these runs feed are listed as open until it is.

Timestep too small at burst edges
---------------------------------

The five stopped runs all stopped at a burst edge, where many code bits
switch in the same picosecond and the trapezoidal step could not follow the
gate charges of the array. A regulation run at ss_hot with ``.option klu``
stopped at the same time point and ran no faster, so the matrix solver was
not the cause. Gear integration was taken in every whole-circuit deck
(``benches/lane.spice``). With it the regulation run at ss_hot, which had
stopped at 0.794 us, completes its 4.1 us in 23.9 CPU minutes, and the step
run at ss_hot, which had stopped at 2.34 us, completes in 20.6 CPU minutes
(``signoff sim`` at ss_hot on the schematic array, before the comparator
was resized). Gear costs about a third more analysis time, which the shorter
benches pay for.

Burst ringing across the window
-------------------------------

Every burst rang at about 100 mV peak to peak for its whole 128 cycles. In
the step run at tt the load edge alone took VOUT to 0.865 V, and the burst
that followed swung it between 0.84 and 0.95 V until 1.95 us, so the
undershoot figure measured the coarse loop and not the step. The burst moved
the coarse code one unit toward UP on every cycle inside the window as well
as outside, and the rollback acted only at re-entry. A discrete model of that
rule (1.1 mA coarse unit, 1 nF, one cycle of delay) keeps a 60 to 130 mV
cycle for all 128 cycles at fine units of 30 to 125 uA.

The code now holds inside the window, and the array sees one coarse unit more
while the latest UP is high, which dithers it between adjacent coarse codes.
The 64-cycle average includes that unit. The rollback of half the steps on
each re-entry stays, rounded away from zero, because a decision reaches the
units one cycle late. With the schematic array the step bench gives a
``step.ringing_mv`` of 8.3 mV at tt and 12.4 mV at ff_hot (``signoff sim``
of the step bench at each corner). At ss_hot and ss_cold it gives 0.04 mV,
because there the held code and the extra unit balance the load through the
array's output conductance, and VOUT rests 7 to 9 mV below VREF inside the
window without a cycle until the guard's fine loop removes the error.

Extracted array too slow for the whole circuit
----------------------------------------------

Magic's extraction of the drawn array writes every finger of a coarse unit as
a device of its own, 1472 transistors against 480 in the schematic, and a
wake run at tt took 2265 s of analysis against 595 s on the schematic array
(that run shared its core for part of the time). The project's own extraction
(``layout/extract.tcl``, ``make extract``) runs Magic on the same GDS with
capacitance only, merges the fingers of each unit into one device with the
summed width, ng and junction areas, and drops the 32 edge dummies, whose
every terminal is on VIN. It holds the same 982.2 fF in 1723 capacitors as
signoff's extraction, and the array bench gives the same drive currents to
every printed digit at ss_hot, tt and ff_hot, with leakage within 0.07% at
ff_hot. The wake run at tt then took 696 s.

Comparator decision delay at the slow corners
---------------------------------------------

With the input pair lengthened to 0.4 um for offset, a 1 mV decision at
250 MHz took 1.14 ns at ss_cold. At 1.08 V the latch nodes stalled near
0.5 V, where both latch devices are barely on, and a falling output also
waited for the SR latch to flip. The tail was widened to 1.6 um, the latch
pmos shortened to 0.15 um and the isolation pmos widened to 1 um, and each
output is now a NOR of the latch and the opposite isolated input. The
comparator bench gives 0.93 ns at ss_cold and 0.95 ns at ss_hot. The weaker
pre-gain raised the offset sigma from 3.31 to 3.60 mV over the 30 fixed-seed
samples.

Window thresholds after the pair change
---------------------------------------

The kickback of the 0.4 um pair narrowed the window at 0.7 V, and the LOW
threshold at VREF 0.7 V fell to 19.22 mV at ff_hot. The filter resistor is
now 2% below the tap path instead of 4% (5436 Ohm), which moves every
threshold by about 0.6 mV. The window bench gives 19.83 to 22.62 mV over the
four corners.

Comparator supply current
-------------------------

Each comparator draws 40 to 59 uA over the corners (48.1 uA at tt) against
the 11 uA planned, and the analog part of the macro draws 173 uA at tt. The
current is set by the input pair's channel charge. In each reset the tail
node rises to about VREF less a threshold, and in each decision it falls to
ground, so a charge in proportion to the gate area is drawn every cycle. At
tt the drain precharge carries 26 of the 46.5 uA, the latch nodes 9, the
latch pmos 8, the second tail 2.4 and the isolation inverters 1.2. Three
attempts within this topology failed. A pair of the same area, narrower and
longer, saved 2.8 uA and slowed the decision at tt from 0.70 to 0.96 ns. A
lighter latch pmos saved nothing measurable. Removing the drain precharge
saved 2 uA. The offset needs the area, because the pair gives about 2.2 mV
of the sigma and the latch nmos about 2.5 mV, so a StrongARM sized for the
offset cannot reach 11 uA at 250 MHz. A preamplifier with a capacitor as its
tail ahead of a pmos-input latch drew 18 to 22 uA at tt in a hand run with
an ideal capacitor and no mismatch, but took 1.3 to 1.9 ns at ss_cold, so it
is not yet a design. The row stays open.

VREF kickback
-------------

With a 100 Ohm source VREF carried 6.7 mV peak to peak of comparator
kickback at the 4 mA plateau, so VOUT - VREF showed 11.4 mV where VOUT alone
moved 5.4 mV. The kickback reaches the pin through the matched filters and
the reference string. Larger filter capacitors would have absorbed it but add
their delay to the loop on the VOUT side as well, so the pin is held instead
by 41.6 pF of cap_cmim inside the macro. A short deck with the window and the
main comparator clocked at 250 MHz gave 6.5, 4.5, 3.3, 2.1 and 1.1 mV for 0,
5, 10, 20 and 40 pF at tt. The regulation bench at tt then gives a
``regulation.vref_pp_mv`` of 1.16 mV and a DC error of at most 0.28 mV (with
the earlier comparator).

Timestep failures after the comparator and burst changes
--------------------------------------------------------

In the sign-off run of commit ab9352e, with Gear integration, the resized
comparator, the held burst code and the extracted array, three of the
sixteen whole-circuit runs stop with "timestep too small" and a step of
2.5e-22 s, with no device named as the cause: the regulation runs at tt and
ss_cold at 3.31 and 1.14 us, and the power-down run at ss_hot at 2.70 us. The
same regulation deck at tt had completed with the earlier comparator, and a
power-down run at ss_hot that stopped at 0.58 us with the earlier comparator
passed that point when the deck was run alone to 0.65 us, so the stops follow
small changes of the circuit and of the time points rather than one device.
The step of 2.5e-22 s at every stop points at the event-driven part (the
bridges and the d_cosim controller) rather than at a transistor. The cause
is not found, and the rows that these runs feed are listed as open.

Timestep failures: the input clip
---------------------------------

The three stops of the sign-off run of commit ab9352e were rerun alone from
that run's decks and each stopped at the same time point again (regulation at
ss_cold at 1.13783 us, regulation at tt at 3.31354 us, power-down at ss_hot at
2.70187 us). In the stopped ss_cold run the last accepted point lies 0.63 ns
after a rising clock edge, while the three comparators regenerate and their
UP_B, HIGH and LOW outputs are still within 1 mV of ground. A step of 2.5e-22 s
is the simulator's smallest step divided by eight, so the Newton iteration
failed even at the smallest step. "Cause unrecorded" means that no node failed
the convergence test: a device raised the non-convergence count itself. In
ngspice's sources (the code model loader of XSPICE) each analog input of a
code model is clipped to a step of 25% or 0.1 V per iteration, and every clip
raises that count without naming a node. The only code model inputs in the
macro are the controller's input bridges at the comparator outputs and clocks.

With the clip opened to 100 V (``convstep=100 convabsstep=100``), each of the
three decks passed its stop point at the same CPU time (ss_cold to 1.2 us in
559 s against 561 s to the stop, tt to 3.4 us in 1553 s against 1538 s,
power-down to 2.75 us in 890 s against 877 s). At ss_cold five other changes
(bridge delays of 120 ps, no shunt resistors, a 100 ps largest step, a
``reltol`` of 3e-4, ``xtrtol`` of 1) also passed 1.2 us, because any change
of the time points moves the stop, so the option is taken for passing all
three stops and not for passing one; the next section shows that it does not
remove every stop. Why a clipped input repeats down to the
smallest step was not traced. Trapezoidal integration with the clip opened
stopped the regulation run at ss_hot at 1.77 us with a node named (VREF), so
Gear integration stays. Every whole-circuit deck carries the option in
``benches/lane.spice``; the circuit is unchanged.

Timestep failure at a metastable decision
-----------------------------------------

In the sign-off run of commit 617b8d7, with the clip opened, every
whole-circuit run completed except the step run at tt, which stopped at
1.51354 us with "timestep too small" and, this time, a node named (VREF). The
last accepted point lies 0.54 ns after a rising clock edge, where the main
comparator resolves VOUT 1.8 mV below VREF: its latch nodes stood at 0.48 and
0.61 V, still parting, while both window comparators had resolved within
the last 0.2 ns. Rerun alone from that run's deck, the stop came at the same
time point again. With ``.option itl4=400`` (400 Newton iterations a time
point) the deck passed it to 1.53 us in the same CPU time (890 s against
905 s to the stop). A run with ``maxord=1`` was stopped unfinished to free
the cores for a sign-off run. In that sign-off run (commit 38543c1, with
``itl4=400`` in every whole-circuit deck) the step and wake runs at ss_hot
stopped at 0.945883 us in the same way, node VREF named, before the run was
ended; both decks share their first microsecond. The iteration limit had only
moved the stop, as every other change of the time points did, so it was taken
out again, and the step run at tt stays stopped: the rows undershoot,
overshoot and ringing have no value at tt and are listed in
``signoff/pending``. Each stop found so far falls within a nanosecond after a
clock edge, while a comparator decides a difference of a few millivolts. The
cause is traced in the next section.

Timestep failures: a NaN iterate after a long step at a decision
----------------------------------------------------------------

The stop of the step run at tt (1.51354 us, node VREF named) was traced
by loading the kit's PSP103 library through a logging wrapper, which records
every Newton iterate and the terminal currents of every PSP device without
changing the numbers. The stop repeats exactly with the wrapper.

The last accepted point is followed by a step of 86 ps while the main
comparator regenerates. Its latch nodes stand at 0.48 and 0.61 V, and their
difference grows with a time constant of 30 to 45 ps. Over a step of two to
three time constants, the Gear equation of the latch has a nearly singular
Jacobian, and Newton does not settle. For 42 iterations the latch nodes swing
between -4.9 and 5.9 V. Iteration 43 puts them at kilovolts, and because the
kit's PSP103 build has no voltage limiting, the device currents reach 1e43 A
and overflow. By iteration 50, 2013 of the 2947 unknowns are NaN.
ngspice starts each retry from the last iterate, so every shorter step (10.8
ps down to 2e-21 s) begins from NaN and fails, until the step falls below the
minimum.

The node in the message is left over from the runaway. A NaN fails the
convergence test without naming a node, so the message repeats the last node
that failed before, and VREF is the first node in the numbering that is not
held by an ideal source. VREF moved by less than 0.1 mV during the 42
iterations, and the eight PMOS wells on it carried about 10 fA, so neither
the reference nor the tap gates take part. Each failed attempt is one Newton
loop at a fixed time, with every bridge input far from its thresholds, so the
bridges and the controller take no part either. Note that ngspice raises the
transient iteration limit to at least 100, so each attempt ran 100
iterations and not the 10 of ``itl4``.

The long step is allowed by the truncation error control. The latch nodes
hold a few femtocoulombs, below the charge tolerance (``chgtol``, 1e-14 C
by default), so their error bound is loose and never limits the step. The
same event recurs at almost every decision near zero difference. Up to the
stop, 42 steps of 79 to 87 ps were taken 0.53 to 0.63 ns after a clock edge
with the main latch nodes between 0.39 and 0.70 V, and each needed 20 to 101
Newton iterations. Three of them reached the limit and passed at an eighth of
the step, because their iterates stayed finite. The stop is the one case in
which the runaway overflowed, which is why every change of the time points
moved it. The step run at ss_hot (0.945883 us, ``itl4=400``) stops in the
same way after a step of 141 ps, 0.88 ns after a clock edge.

Two deck changes were measured on the same deck. A charge tolerance of
1e-16 C lets the error control see the latch nodes, and a largest step of
20 ps (``.tran``) bounds every step to about half a regeneration time
constant. Both pass the stop, and neither leaves a time point above 6 Newton
iterations, but they cost 2.6 and about 1.6 times the analysis time, which
the CI budget cannot hold across sixteen whole-circuit runs. A largest step
of 40 ps also completed the run.

The error control is therefore shown the regeneration where it happens. A
voltage-controlled current source in ``benches/lane.spice`` copies the main
comparator's latch difference onto a bench node of 1 Ohm and 2 pF, whose
charge lies above the tolerance. It loads no node of the macro. The step
run at tt with it completes (undershoot 32.4 mV, overshoot 36.8 mV, ringing
8.9 mV, the same to 0.1 mV as with the 20 ps bound) in 247,000 Newton
iterations, about 12% above the run without it. A 10 pF node gave 259,000
iterations, and probes on all three comparators 280,000, so only the main
comparator carries one. The window comparators decide near their thresholds
only at the window's edges, and are left unprotected to hold the CI time.

.. list-table::
   :header-rows: 1

   * - Step run at tt
     - Newton iterations
     - Result
   * - as signed off, to the stop at 1.5135 us
     - 143,666
     - stops
   * - ``chgtol=1e-16``, whole run
     - 337,373 to 1.5135 us
     - completes, 2094 s
   * - largest step 20 ps, to 1.6 us
     - 271,520 to 1.5135 us
     - passes the stop
   * - probe on the main comparator, 2 pF, whole run
     - 247,134
     - completes
   * - probe on all three comparators, 2 pF, whole run
     - 280,411
     - completes

Window bench under mismatch
---------------------------

In the sign-off run of commit ab9352e, 4 of the 30 mismatch samples of the
window bench gave no value. The fine ramp of the main comparator began with
a step from zero difference, and its first edge came 3.5 ns later. In a
sample whose main trip lies below zero the filters had not settled by that
edge, so UP already read as asserted and the ramp was refused. Each 8 ns gap
between ramps now holds VOUT at the next ramp's first level. Sample 8, one
of the four, then gives a main trip of -3.76 mV and every margin
(``signoff sim`` of the window bench with 30 samples at tt).

No reset edge at time zero in the logic bench
---------------------------------------------

With EN held low from time zero, Icarus saw no falling edge on the
asynchronous resets, so they never fired and every output stayed unknown.
The logic bench and the reset test now start EN unknown and then drive it
low.

Gated clock pulses lost in the logic bench
------------------------------------------

The gated clocks rise in the same time step as CLK_FAST, so the bench's pulse
counters, cleared on the rising edge, could lose a pulse. They are cleared on
the falling edge.

Controller leakage in power-down
--------------------------------

The first leakage run of the synthesised controller in the kit's cell SPICE
did not finish: ngspice's plain Newton attempt spent 100 iterations and six
minutes on the 2,300 cells before it fell back to gmin stepping. Every net
now starts from its logic level in power-down (an Icarus run of the netlist
writes them), as a ``.nodeset``, and ``noopiter`` with KLU goes straight to
gmin stepping. At ss_cold, ss_hot and ff_hot ngspice warned of a singular
matrix on one intermediate gmin step and then completed the stepping. The
log check accepts such a warning only when the stepping completed.

The figure itself was 15.6 uA at ff_hot, six times the 2.5 uA planned, so
the controller's supply is now switched off in power-down (design review
R-7). Through the switch it leaks 0.67 uA at ff_hot (``flow/leakage.tcl``
with the macro's cells, run alone).

Controller power in fine tuning
-------------------------------

The synthesised controller drew 633 uW (528 uA) at the typical library in
fine tuning at 1 mA, with the activity of 2,048 cycles from the model
replayed on the netlist, against 50 uA planned. Half of it is the fine
register's next-state logic and flops: the captured CLK_FINE toggles every
cycle, so the fine move select swings between hold and a step on every
cycle although the fine register's clock gates are shut on the off cycles,
and about 100 nets toggle at 250 MHz. The six falling-edge capture flops
take 116 uW. OpenSTA also appears to count the clock pin energy of
sg13g2_dfrbpq_1 twice (a default entry beside the conditional one), which
adds about 100 uW to the figure. After the timing changes above the figure
is 577 uW (481 uA). Letting the fine and coarse moves take the step's value
between fine steps, so that the select follows UP alone, gave 607 uW against
577 uW without it and cost 0.24 ns of setup, so it was taken out again. The
power is not fixed.

Model table run after the supply switch
---------------------------------------

The power-down block gained its switched-supply pin (design review R-7)
after the model's table run had been written, and the table run still
instantiated the block without it. The step runs of the sign-off run of
commit 24388b9 completed at every corner, but the bench then failed on the
table run, so no step figure was taken. The table run now wires the pin, and
the table and model runs were repeated by hand on that run's headers and
cells at every corner.

Power-down clock gates against their current budget
---------------------------------------------------

With the CLK_FAST gate tapered (NAND2 of 1.5 and 2 um, inverter of 6 and
3 um in two fingers, from 3 and 4 um and 14 and 7 um), the fine clock gate
removed and the main clock gate placed beside the main comparator (3 fF of
route in place of 10 fF), the power-down block draws 30.0 uA at tt in the
reset release bench (``signoff sim``, schematic), against 45.6 uA for the
earlier block in the same deck run by hand, both with the main comparator
gated to 125 MHz. The budget is 20 uA.
The loads themselves take about 15 uA: 20 fF of window comparator clocks,
20 fF of estimated route and the controller's clock root on CLK_FAST, and
13 fF on the main comparator's clock at 125 MHz. In hand runs of the block
with a 5 fF clock root in place of the controller's cells, an inverter of 4
and 2 um gave 28.3 uA with 140 ps edges at ss_cold, and a NAND2 of 1 and
1.5 um gave 29.4 uA with 112 to 120 ps edges, both slower than the 100 ps
that the comparator's decision row was measured with. The 6 and 3 um
inverter gives 108 ps at ss_cold and 116 ps at ss_hot. The budget is not
met.

Reset trigger during the supply ramp
------------------------------------

The first reset release had a Schmitt trigger with a feedback device on
each stack. As vctrl came up, the trigger's output release_b, which starts
at 0 V, stayed near half of vctrl, because its pull-up PMOS is in weak
inversion for most of a 1 to 2 ns ramp and the PMOS-side feedback device
held it down. RST_N, which follows the inverse, rose to 0.28 V at ss_hot
with vctrl at 0.9 V. The PMOS-side feedback device was removed, a 10 fF
capacitor from vctrl to release_b now carries release_b up with the supply,
and the RST_N driver's NMOS is twice its PMOS. RST_N now peaks at about
0.2 V while vctrl is below 0.8 V and is low from then until the release.

Synchronizer flop settling after the supply ramp
------------------------------------------------

With the controller's own cells on the switched supply, the first
release_sync flop came up to 0.6 V with the supply at ss_cold, and fell
below 10% of VIN only 0.4 ns after vctrl reached 90% of VIN. RST_N was
then released 0.97 ns after that point (0.81 ns at ss_hot), so the flop
settled with little to spare. The release rc was lengthened, and the row's
bar was set at 1.0 ns. At the crossing of slow devices with fast passives
(ss_fast_passives in ``benches/crossings.toml``) that gave 0.99 ns, because
the rppd resistor does not slow down with the header. The rc was lengthened
once more, which gives 1.18 ns there and 1.41 to 1.86 ns at the sign-off
corners. A PMOS in place of the resistor, which follows the devices,
spread the margin wider (1.19 to 3.18 ns) and was not kept.

Fine register clocked whole at the operating point
--------------------------------------------------

In the first cut of the revised clocking every fine bit was clocked on each
fine step while COARSE sat at an end, because a window exit there moves
FINE by 16 on the exit edge and the bit clock enables may not depend on a
comparator output. At 1 mA and tt the burst ends with COARSE at 0 and FINE
near 15, so all 32 fine flops were clocked at 125 MHz and the flow's figure
was 461 uW (384 uA). The jump is now held for one cycle in ``jump_pending``,
whose view of FINE the array sees on the exit edge, and the first burst edge,
which clocks every fine bit, writes it into the register. The figure fell to
166 uW.

Isolation folded back into the logic
------------------------------------

UP, the direction of the proportional term and the fine code reached much
of the next-state and output logic, so that one UP change toggled about 40
gate inputs. ANDs that let UP and the direction reach only the groups at the
thermometer edge, and the fine code reach the burst sum only in burst, saved
nothing with the ``keep`` attribute on their outputs (134 against 132 uW),
because ABC kept the nets but fed the cones from the signals themselves.
They are now cells of their own (``weirlane_isolate``), which ABC cannot see
through, and the figure fell from 128 to 115 uW.

Held-high clock gate on the synchronizer in the power figure
------------------------------------------------------------

A synchronizer gate built as an OR with the released flop (held high once
shut) saves the 4 uW of the integrated clock gate on CLK_FAST, but OpenSTA
then charged both release flops as clocked at 250 MHz (32 uW), because it
gives a pin that only the clock reaches the clock's activity. The
synchronizer keeps its integrated clock gate. The fine bit gates are not
affected, because their enables are reached from the fine register as well.

Setup after the revised clocking
--------------------------------

The first flow bench run of the revised controller missed setup by 0.264 ns
at the slow library, from a fine bit through the fine code's view, an
isolation AND and the burst sum's adder into ``code_sum``. The fine bits sit
behind three gates and four buffers of 16 drive, 1.26 ns from the clock
pin. The sum now reads the fine register directly (``jump_pending`` is low
in the second half of a burst), the bit and group clock enables are taken
from the two bits beside each bit or group, and the tree uses buffers of 4
drive. The worst path was then the rollback from the coarse count into a
fine bit, at -0.105 ns, with the coarse register 0.47 ns later on its clock
than the fine bits. With buffers of 4 and 8 drive the flow bench gives
+0.0075 ns of setup at the slow library and +0.065 ns of hold at the fast
library, with no routing violation (``tclsh flow/report.tcl
build/flow_bench``, run by hand on 1 core).

EN inside a high phase of CLK_FAST in the logic bench
-----------------------------------------------------

The model cases of the logic bench raised EN 0.6 ns after a rising edge.
The model gates CLK_FAST with EN, so the controller saw a clock edge in the
same time step as its reset release, and whether the synchronizer counted it
was a race. The fine-step marker then fell on the other phase from the one
that the bench expects from EN. EN now rises in a low phase, as in the
model's power record.

MAIN_EN against the power-down block's plain clock gate
-------------------------------------------------------

MAIN_EN now changes just after a rising edge. The power-down block in this
tree still gates the main comparator with a plain AND, so the comparator
gets a short pulse on the edge before a fine step and a late, full pulse on
the step edge. In the wake run at tt (``signoff sim signoff/weirlane.toml
wake --corner tt -j 1``, extracted array, schematic blocks) the analog
current at 1 mA was 200.7 uA against 175.1 uA in the last sign-off run,
about what a main comparator clocked on every edge adds, while the final
error (5.9 mV) and the wake-up (0.30 us) stayed within their rows. The
block's gate is to become a latch open while CLK_FAST is low, which takes
MAIN_EN as intended.

Closing dumpoff in the power replay
-----------------------------------

The netlist replay of ``flow/power.tcl`` ended its VCD with ``$dumpoff``,
which writes every net as unknown, and OpenSTA counted that as one more
transition of each of some 2,700 nets. Over the 2,048 cycles this added
2.3 uW to the flow's figure, and over the 128 cycles of the SPICE check it
added 37 uW. The replay now ends without it, and the figure fell from
112.9 to 110.7 uW (92.2 uA).

Leakage operating point of the still cells
------------------------------------------

The SPICE check of the flow's power first took the leakage of the cells
that stay still in fine tuning from an operating point of all 2,544 of them
at their levels. With the flops out of reset it had not converged after
half an hour of gmin stepping, the same with every net held by a source was
still stepping after ten minutes, and a transient from those levels
measured how the cells' inner nodes charge, not their leakage (1.8 mA after
200 ps). Each cell type with one set of pin
levels is now solved alone, 178 cases in one operating point that converges
at once, and counted as often as it occurs (0.22 uA).

Controller power after the revised clocking
-------------------------------------------

With every register on CLK_FAST rising edges, no capture flops, the marker,
the busy and fine gates and the fine register clocked by bit, the flow's
figure in fine tuning at 1 mA is 110.7 uW (92.2 uA) against the 60 uA of
the budget. In the order they were tried: the fine register clocked at its
thermometer edge with the window-exit jump held in ``jump_pending`` (461 to
166 uW), the fine gate held high from register enables instead of an
integrated clock gate, the boost's direction in the busy group and the
burst sum read only in burst (166 to 132 uW), and isolation cells on UP, the
proportional term's direction and the fine code (128 to 115 uW). What is
left is structural: the marker flop and MAIN_EN (25.4 uA), and on each fine
step the direction flop, the two edge flops and their gates and next-state
logic (43.3 uA). The kit's cell SPICE gives 70.1 uA for the same activity
(``doc/controller_power.rst``), most of the difference being OpenSTA's
charge for the flops' clock pins, so the row stays open on either figure.

Timestep failure at VREF 0.7 V and ss_cold
------------------------------------------

The regulation run with VREF at 0.7 V (range code 00) stopped at ss_cold
with "timestep too small" at 2.98157 us, in the burst after the 4 to 8 mA
edge; at tt the same run regulated. Rerun alone with the latch nodes
saved, it stopped at the same point, 0.57 ns after a rising edge of
CLK_FAST on which the main comparator was idle (fine tuning clocks it on
every second edge). Both window comparators were still regenerating,
with their latch nodes at 0.67 and 0.29 V (HIGH) and 0.87 and 0.14 V
(LOW), while VOUT sat 8.4 mV above VREF, well inside the window, so
neither decision was marginal. At VREF 0.7 V their inputs rest at 0.65 to
0.70 V and the kickback took them down to about 0.63 V, where the input
pair at ss_cold is barely on and the latch regenerates slowly. This is the
runaway of the earlier section: the latch nodes hold too little charge
for the truncation error control, a step of several regeneration time
constants is taken, and Newton diverges. The main comparator's probe does
not help on its idle edges.

The window comparators now carry the same probes as the main comparator
(``benches/lane.spice``). The same deck with the three probes completed
its 3.4 us (1821 s of analysis, against 1292 s to the stop at 2.98 us
without them, both runs alone on one core with the earlier comparators).
VREF 0.7 V at every corner is part of ``make crossings``.

Comparator charge per decision
------------------------------

The StrongARM above spent about 190 fC a decision, mostly in the channel of
its input pair, because the tail node fell to ground in every decision and
the pair's channel filled and emptied from VIN. The comparator is now a
capacitor-tail preamplifier ahead of a small StrongARM latch. The input pair
discharges its precharged drains into a 46 fF cap_cmim tail until its own
gate-source voltage falls to about a threshold, so it ends every decision
nearly off, and the charge taken from VIN is that of the tail capacitor,
whatever the pair's area. The latch tail turns on through a weak delay stage
about 0.13 ns after the clock edge at tt, when the preamplifier has a gain
of about 4, and the latch offset is divided by that gain.

The charge a decision at tt, with the inputs 20 mV apart at 0.9 V as in the
bench's supply window, was worked out by hand and then measured by a hand
run of the comparator deck whose cell had each group on its own supply
source:

.. list-table::
   :header-rows: 1

   * - Group
     - By hand
     - Measured
   * - preamplifier: 46 fF tail capacitor charged to about 0.54 V (VCM less
       a threshold), returned through the drain precharge
     - 25 fC
     - 25.7 fC
   * - latch: one latch node of about 7 fF from 0 to 1.2 V, a dip of about
       0.3 V on the other, both precharged drains of about 2 fF from 0
     - 16 fC
     - 18.8 fC
   * - two clock phase inverters (about 3.5 fF switched)
     - 4 fC
     - 5.6 fC
   * - isolation inverter and pull-up driver of the deciding side (about
       5 fF switched)
     - 6 fC
     - 6.9 fC
   * - total
     - 51 fC
     - 57.0 fC (14.2 uA)

The rest is short-circuit current while the latch nodes pass mid-rail. The
tail capacitor and the latch nodes dominate. The clock's own charge is not
in these figures: the clock input capacitance is 6.9 fF (charge drawn from
the clock source over a rising edge at tt, divided by VIN).

``signoff sim`` of the comparator bench gives 14.09, 11.70, 12.53 and
16.54 uA at tt, ss_cold, ss_hot and ff_hot, decisions at 1 mV of 0.565,
0.916, 0.949 and 0.416 ns, and an offset sigma of 2.84 mV with a mean plus
three sigma of 7.65 mV over the 30 fixed-seed samples at tt. No part is
self-biased: every node is precharged or reset by the clock, so there is no
start-up to show.

Comparator attempts
-------------------

At 1.08 V and -20 C the latch's cross-coupled inverters meet at about
0.5 V, where the lv nmos and the lv pmos are both below threshold, and a
difference of a few millivolts takes 0.3 to 0.5 ns to resolve there. A
0.3 um lv nmos carries about five times the current of a 0.13 um one at
that gate voltage (reverse short-channel effect), so the latch nmos are
0.3 um long. Each attempt below was a hand run of the comparator deck on
the kit's corner models (offsets from up to 30 fixed-seed samples at tt).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Result
   * - preamplifier with a 31 fF tail, a 1 um by 0.3 um latch pair, the
       latch tail on two plain inverters
     - 13.3 uA at tt, 0.99 ns at ss_cold, offset sigma 5.9 mV (12 samples):
       the latch fired at a preamplifier gain of 2.9
   * - tail capacitor of 43 fF and more with the same latch
     - the drains fell to 0.6 V and starved the latch pair, 1.2 to 1.8 ns
       at ss_cold
   * - latch on the pair's drains with the capacitor as its only tail
     - the capacitor filled before the latch nodes parted (0.78 and 0.80 V
       after 2 ns at tt); with a grounded second tail the pair's channel
       charge came back (24 uA)
   * - second capacitor-tail stage between preamplifier and latch
     - both stages' drains fell to their sources, 0.94 ns at tt
   * - cascode on the preamplifier drains
     - the latch pair starved, 1.3 to 1.6 ns at ss_cold
   * - output pull-ups driven from the latch nodes, one gate fewer
     - 0.89 ns at ss_cold but 1.9 mV of hysteresis: a pull-up pmos turns
       on while both latch nodes stall near 0.5 V and loads the side whose
       output is low
   * - NOR SR latch and NOR outputs of the old cell behind the new latch
     - 0.96 to 0.98 ns at ss_cold, with the outputs' 15 fF on a pmos stack
   * - weak latch tail on the clock and no delay stage
     - 12.5 uA and a sigma estimate of 2.8 mV, but 1.04 ns at ss_cold; a
       second tail on a delay stage or on a drain detector gave 0.80 to
       0.94 ns at 3 uA more (a reset crowbar in the detector, and the
       latch pair's channel charge under the stronger tail)
   * - continuous-time preamplifier, worked by hand
     - 4 uA a side gives about 120 uS; with 15 fF of load a gain of 5 leaves
       a 0.6 ns time constant, and the preamplifier would draw its current
       in power-down, where the inputs stay near VREF, with no enable pin on
       the cell
   * - delay stage pmos of 0.3 um by 0.4 um
     - met every comparator row (3.26 mV, 14.1 uA), but its gate on the
       inverted clock cost 0.6 uA; a 0.15 um by 0.36 um pmos gives a later
       tail for less charge

The offset of 30 samples came out 13 to 17% above the sum of the devices'
threshold terms found by putting 10 mV in series with one gate, so the cell
was sized until that sum was near 2.9 mV.

Window margin at VREF 0.7 V
---------------------------

With the first cut of the new comparator (a 38 fF tail and a delay stage
pmos of 0.3 um by 0.4 um), the window bench under mismatch missed
``window.margin_hi_07_mv`` at 3.81 mV against 5 mV (30 samples at tt). At
VREF 0.7 V the tail capacitor charges only to about 0.3 V, the
preamplifier's gain at the latch's start falls, and the latch nmos offset
rose from 1.35 to 2.14 mV of the sigma. The tail capacitor was raised to
46 fF and the latch tail delayed a little more through a narrower delay
pmos, which kept the supply at 14.1 uA and brought the estimate at 0.7 V
from 3.46 to 2.86 mV.

The window filter resistor then had little to do: from 5000 to 6000 Ohm
the thresholds move by about 1 mV at VREF 0.9 V and 0.6 mV at 0.7 V, where
the old pair moved them by 1.5 mV for 5%. It now equals the tap path
(5551 Ohm), which keeps the LOW threshold at VREF 0.7 V at least 0.7 mV
above its 19.5 mV floor at every corner.

CLK_FINE on an integrated clock gate
------------------------------------

The first step of the second pass took the fine-step edges from CLK_FINE
instead of the marker flop, as the GATE input of an integrated clock gate
(sg13g2_lgcp_1) on the fine register. The flow's figure fell only from 92.2
to 83.4 uA. OpenSTA charged the gate 14.9 uW against 4.0 uW for the OR gate
that it replaced, because GATE now toggled at 125 MHz and its internal
energy (20 to 28 fJ a transition) is listed twice in the Liberty view, once
under ``!CLK`` and once without a condition, although CLK_FINE changes while
CLK is high and the latch is shut. A plain OR from CLK_FINE also kept
toggling in front of the busy gate's enable. The fine gate is now an OR that
holds the fine clock high while shut, as the group and bit gates do, which
takes CLK_FINE for the same reason as the registers (it changes just after a
rising edge), and CLK_FINE reaches the busy gate through an isolation AND
that opens only in the guard and at the fine code's ends. The figure fell
to 71.2 uA.

Hold check of the held-high gates on the wrong edge
---------------------------------------------------

On a gate that holds its clock high while shut, OpenSTA pairs the hold check
that it infers with the rising edge one period before the edge that launches
the enable. In the first flow bench run with CLK_FINE it reported 4.2 ns of
hold slack for CLK_FINE at the fine gate, where the real margin was 0.19 ns,
so neither CLK_FINE nor the register enables of the fine group and bit gates
had been checked for hold. ``flow/controller.sdc`` now sets a hold
multiplier of -1 on both inputs of these gates (the placer swaps them),
which puts the check on the launching edge. The first run with it showed
0.16 ns on the group and bit gate enables.

Proportional term straight from UP
----------------------------------

Taking the proportional term's direction from UP itself, without the
direction flop, let it act 3 ns before the fine step. In the model at 1 mA
the loop then reversed on nearly every decision: UP changed 1,025 times in
the 2,048 replayed cycles instead of 346, and the flow's figure rose from
71.2 to 83.9 uA with the fanout of UP. The direction flop was kept, and is
now clocked only on a fine step that turns.

One fine bit a step and the hold repair on UP
---------------------------------------------

With the bit and group gate enables chosen by UP, so that a fine step clocks
only the bit that changes, the figure fell to 67.1 uA. The flow bench then
missed setup by 0.098 ns. The hold repair had put a 0.67 ns delay cell on UP
ahead of a group gate enable, whose setup is against the falling edge of the
fine clock (-0.092 ns), to meet a hold check that cannot fail in use: UP
changes only after the edges on which the main comparator decides, and in
guard and fine tuning those are the edges between fine steps, on which the
fine clock stays high. UP now has no hold requirement at those enables.

Burst sum against the fine bits' clock
--------------------------------------

With the fine bits three gates deep in the clock tree, the path from a fine
bit through the encoder of the fine code and the adder into ``code_sum``
missed setup by 0.114 ns in the flow bench, and it had had only 0.0075 ns in
the first pass. A lower ABC delay target (1.6 against 2.0 ns) gave the same
netlist. Each burst cycle's array code is now registered first
(``summed_code``, 11 flops clocked in burst only) and added on the next
edge, so the sum covers the 64 cycles before the last two instead of before
the last one. The average moves by at most a quarter of a fine unit at a
dither of one coarse unit, and both benches check the new window.

Segmentation fault in the stage metrics
---------------------------------------

With the registered burst code, OpenROAD stopped in the metrics report after
timing-driven global placement, twice in the same place, with a
segmentation fault in its power activity search (``sta::Power::findActivity``).
The flow bench does not use the stage metrics and times the routed result
itself, so ``SKIP_REPORT_METRICS`` is set in ``flow/orfs.tcl``.

Fine bit gate enables within the high phase
-------------------------------------------

After a burst the first fine step can fall on the next edge, so the
enables of the fine bit gates, which change with the fine bits on the last
burst edge, must settle before the falling edge between the two. With one isolation AND for
UP per group of eight bits, the routed flow bench missed that by 0.348 ns,
most of it in two fanout buffers behind the AND and one behind the fine
bit. UP now reaches each half group through an AND of its own, and the flow
bench gives +0.143 ns of setup slack at the slow library, +0.079 ns of hold
slack at the fast library and no routing violation. The flow's figure of
the same synthesis is 70.04 uA; that of the previous synthesis was 68.09 uA,
the difference being spread over the logic that ABC mapped differently.

Controller power in fine tuning, second pass
--------------------------------------------

The flow's figure in fine tuning at 1 mA went from 92.2 uA to 70.0 uA. In
the order they were tried: CLK_FINE on the fine register's integrated clock
gate in place of the marker flop (83.4 uA), CLK_FINE in a fine gate that
holds its clock high and through an isolation AND to the busy gate
(71.2 uA), and one fine bit clocked a step with the direction flop clocked
only on a turn (67.1 uA, 70.0 uA after the burst sum and the half group
gates that setup needed). The power-down block's CLK_FINE gate adds 3.1 uA
to the clocks at tt (``clocks_ua`` 35.6 against 32.5 uA), and the delay cell
of the hold repair on CLK_FINE about 2.6 uA, which the flow's figure does not
count. What is left in steady fine tuning is the free-running clock at three
gates (about 10 uA), the fine bit and direction flops (about 14 uA), the
gates and logic around the thermometer edge, and the output view. The row is
60 uA and stays open.

Controller leakage below the run's resolution at ss_cold
--------------------------------------------------------

In the sign-off run of commit d3e41ca the power-down bench at ss_cold
stopped on the controller's leakage: the operating point of the
synthesised netlist behind the open supply switch gave -6.4e-7 uA, and
``flow/leakage.tcl`` refused every current that is not drawn from the
supply. At -20 C the true leakage through the switch is far below a
picoampere, and the operating point puts ngspice's gmin of 1e-12 S across
every device junction, about 1 pA a node at 1.2 V in either sign, so the
sign of such a figure says nothing. The script now prints a current within
1 nA of zero as solved, with a note that it is below the run's resolution,
and still refuses one further below zero (test cases
``leakage_within_resolution`` and ``leakage_reversed``).

Model load step left at the old stimulus
----------------------------------------

When the step bench was shortened (output charged 15 mV above VREF at
time zero, EN at 1 ns, load edges at 0.85 and 1.75 us), the model's load
step (``model/step_tb.sv``, ``model/step.tcl``) kept the old stimulus: a
discharged output, EN at 10 ns and edges at 1.12 and 2.02 us. Its
undershoot still came from a step in fine tuning, so the gap row held
(1.7 to 6.4 mV in the sign-off run of commit d3e41ca), but the ringing
figure on the datasheet showed the two bursts 0.27 us apart. The model now
takes the bench's stimulus, with a ``VOUT_START`` parameter for the
charged output. On the tables of that run ``model/step.tcl`` gives an
undershoot of 35.2, 38.2, 36.9 and 33.8 mV at tt, ss_cold, ss_hot and
ff_hot against the transistors' 35.1, 44.8, 41.2 and 32.9 mV.

Bench CPU time and CI time
--------------------------

The sign-off run of commit d3e41ca on 8 cores took 60 minutes of CI, of
which 54 were the spec check, and its ngspice analysis time was 332 CPU
minutes against the budget of 220: regulation 99.0, power-down 92.9, step
66.5 and wake 55.0, and window 17.0 with its 30 mismatch samples. Its
longest run, regulation at ss_cold, took 25.3 minutes against 25. The
whole-circuit runs ended 42 minutes after the spec check started, and the
window's mismatch samples ran after them for another 10 minutes.

Where the time goes: ngspice's ``rusage all`` on the first 0.3 us of the
wake deck at tt shows 84% of the analysis in the device load (123 of 146
s), 3.8 Newton iterations a time point and 19% of the time points
rejected. The circuit holds about 700 PSP103 devices, 480 of them in the
drawn array (96 NAND2 drivers and 96 unit devices), so the cost is set by
device evaluations, not by the matrix. The load time per iteration rises
from 4.5 to 7.1 ms when eight runs share the machine, so a run's CPU
minutes in CI are about one and a half times those of the same run alone.

Three attempts at the time points and the record lengths, in order:

- A reltol of 2e-3 instead of 1e-3 on the whole-circuit decks: 31% less
  analysis time, figures at tt within 0.23 uA and 0.02 mV. Taken.
- Shorter records: the step, regulation and power-down benches start with
  the output charged 15 mV above VREF so that the first burst starts at
  once, and their edges and windows follow it (about 0.27 us less a run),
  and the wake record is 1.65 us. Taken.
- A largest step of 1 ns instead of 200 ps, and a reltol of 3e-3, each on
  the first 0.3 us of the wake at tt: 3.2% and 8.8% fewer Newton
  iterations. With the largest step of 1 ns over the whole wake record the
  figures at tt moved by at most 0.05 uA and 0.002 mV. Not taken: together
  they would remove about a tenth, not the third that the budget needs, and
  every whole-circuit run at every corner would have to be shown to
  complete again.

What would reach the budget is fewer device evaluations a microsecond:
the array's 384 driver devices are the largest share. Inverter drivers
fed by code bits that are already gated with ENA would remove 192 of
them, but change the drawn array, its LVS and its planted layout fault.
That was not done, and the budget stays open in ``signoff/pending``. The
sign-off run of commit 71dbf5d, with the power-down run at ss_cold
complete, took 55 minutes of CI and 309.4 CPU minutes of analysis, with
its longest run 22.5 minutes (regulation at ff_hot); the CPU minutes of the
same decks move by about a tenth from run to run with the machine's load.

Controller power on the routed netlist
--------------------------------------

The quiescent row took the controller's power from its synthesised netlist
with ideal clocks and no wires. Replayed on the routed netlist of the same
flow settings, with its SPEF and propagated clocks, the controller drew
231.1 uA against the 70.0 uA of the synthesised figure, so the quiescent
current was about 305 uA against 150 uA. Of that, 129.5 uA was the clock
tree: the tree builder put a two-level tree of sg13g2_buf_8 on the
free-running clock (three sinks), on the fine gate (five) and on each fine
group gate (eight), each buffer toggling on every fine step. The flow's
power script now reads the routed netlist, and the flow bench times the
same routed result. Three designs aimed at the switched capacitance of a
fine step, each placed and routed by ``make flow`` on its own sources:

- The tree only on the clock nets with more than eight clock pins (the busy,
  coarse and burst clocks, which are still in steady fine tuning), no dummy
  loads, and no output port buffers: 96.7 uA, setup +0.295 ns, hold
  +0.035 ns. Taken. The clock port then drove its three gates over 20.5 fF
  of route, 32.9 fF in all, which the whole-circuit decks had loaded with
  5 fF, so the decks now carry the routed load and the wake bench checks
  it against the routed net.
- Fewer nets moving in a fine step: the burst's view of the fine code behind
  its isolation gates, a stepped bit that inverts itself (with the steps off
  either end as loads), a direction flop that toggles, the boost direction
  from the isolated UP, the rolled sum registered, and a clock root buffer
  so that the controller carries its own clock net. The fine edge group fell
  from 53.7 to 45.8 uA, but the root buffer drew 13.4 uA and the delay cell
  that hold repair then put on CLK_FINE 5.6 uA, so the controller drew
  109.6 uA, and setup missed by 0.438 ns. With the synchronizer's gate held
  high as well, OpenSTA charged the two synchronizer flops the free-running
  clock's activity (16 uW each) although the VCD holds their clock still, so
  that gate stayed an integrated clock gate. Not taken.
- The same logic with the clock port unbuffered and its load in the decks:
  90.5 uA, but setup missed by 0.084 ns on the half-cycle path from a fine
  bit to a fine group gate's enable, which must settle before the falling
  edge after the last burst edge. A setup margin of 0.2 ns in the flow left
  -0.046 ns at 102.7 uA, and another placement seed gave the same result.
  Not taken.

The first stays. With the routed clock net in the decks the analog part
draws 82.4 uA (``clocks_ua`` 39.3 against 30.4 uA with the 5 fF), so the
quiescent current is 179.1 uA at tt (``signoff sim signoff/weirlane.toml
wake --corner tt`` of commit af8bba7), and the row stands open in
``signoff/pending``. What a fine step costs in the routed controller is
spread over the fine bit and direction flops (15.5 uA), the fine, group,
bit and turn gates with their clock nets (15.2 uA), CLK_FINE and MAIN_EN
with CLK_FINE's input buffer (7.9 uA), the two integrated clock gates on the
free-running clock (6.7 uA), and the logic, buffers and wires around the
thermometer edge and UP (51.5 uA).

Zero-delay replay of the routed netlist
---------------------------------------

The power replay ran the routed netlist on the kit's cell models, whose
delays are all zero. On the netlist of the second design above it left the
model's codes on 51 cycles: the release of the synchronizer reached the
coarse flops before their gated clock, which it never does in the timed
netlist (the removal checks hold), so they left reset one edge early. The
replay now runs on the routed netlist's own delays at the typical library
(an SDF from OpenSTA with its SPEF, on a copy of the netlist whose cells are
renamed, because Icarus cannot look up escaped instance names), compares the
outputs 0.4 ns before each rising edge, where the constraints require them
to have settled, and gives OpenSTA a VCD with the netlist's names. On the
routed netlist of the first design the figure moved from 96.55 to 96.73 uA
with the glitches that the delays add.
