Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan, working concrete cases by hand. A second reading of
the plan and the specification added DR-13 to DR-15. The first whole
circuit was reviewed in the same way against its sign-off run, which added
R-1 to R-6. R-7 was found by the controller's first leakage run and is kept
here because its fix changed the architecture, and R-8 by a whole-circuit
run of a load step inside a guard. The review of the revised
clocking and current budget added R2-1 to R2-5, and a third review the
finding R3-3 on the routed controller's power. Each finding is kept
below with the fix that was taken and the test or run that covers it. A run
marked as waiting is listed in ``signoff/pending`` until it exists.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR-1
     - ff_hot wake at 1 mA: VOUT crosses the whole window between two 4 ns
       samples, so waiting for an in-window sample leaves the ramp on.
     - serious
     - The wake ramp ends on the first sample with LOW released, whatever
       HIGH reads, and rolls COARSE back by half the units added. Burst
       starts at once when VOUT is not below the window at enable.
     - Controller testbench cases "DR-1 LOW then HIGH ends the ramp" and
       "release with VOUT inside (above) the window". Wake bench at every
       corner.
   * - DR-2
     - ff_hot 6 to 1 mA: burst drives COARSE to 0 while FINE holds 2.2 mA.
     - serious
     - The combined code moves by 16 in burst, and FINE takes the step when
       COARSE is at an end.
     - Controller testbench case "DR-2 FINE takes the burst step while
       COARSE is at 0". Step bench at every corner.
   * - DR-3
     - ff_hot 4 mA: the fine loop is a double integrator and limit-cycles
       at 30 to 45 mV.
     - serious
     - Proportional term of two fine units in the direction of the latest
       decision, and one CLK_FAST period from decision to units.
     - Controller testbench case "DR-3 the array sees FINE plus the
       proportional term". Regulation bench (ripple and bursts) at every
       corner.
   * - DR-4
     - A burst that stops at an arbitrary point of its limit cycle leaves up
       to 2.7 coarse units of error.
     - serious
     - The burst ends on the time average of the combined code over its last
       64 cycles (see DR-14).
     - Controller testbench cases "burst ends on its average array code
       with FINE mid-range" and "DR-4
       burst settles within two fine units of a load" against an integrator
       plant. Step and wake benches at every corner.
   * - DR-5
     - READY at the start of the guard exposes the first load step to the
       fine loop alone.
     - serious
     - READY rises when the first guard ends. A step within 256 ns of a
       burst is met by the fine loop alone, as the datasheet states.
     - Controller testbench cases "DR-5 READY rises on the 32nd fine step",
       "holds through a later burst" and "reset clears READY". Wake bench
       prints the READY time. The model record of a step on the READY edge waits
       for the model.
   * - DR-6
     - A carry across two separately gated clocks double-steps or loses the
       carry.
     - serious
     - One clock domain on gated CLK_FAST. CLK_FINE is sampled on the
       falling edge as a fine-step enable, and a carry moves both codes in
       one edge.
     - Controller testbench case "DR-6 16 COARSE + FINE moves by one per fine
       step through both carries" and "fine steps come on every second
       cycle only".
   * - DR-7
     - The comparator latch settles after the edge on which the registers
       sample it.
     - serious
     - One capture flop per comparator on the falling edge of CLK_FAST.
     - Comparator bench prints the decision delay at every corner. Flow
       timing of the capture flops waits for the flow.
   * - DR-8
     - Kickback from the window comparators moves both thresholds by 20 to
       45 mV.
     - moderate
     - Matched rppd and cap_cmim filters on every comparator input.
     - Window bench measures both thresholds through the ladder at every
       corner.
   * - DR-9
     - An ungated 32-flop fine register costs about 100 uA at 125 MHz.
     - serious
     - Fine register gated in groups of eight, main comparator at 125 MHz
       in fine tuning.
     - Controller testbench case "DR-9 fine steps clock only the edge group".
       The quiescent row needs the flow's power report and waits for it.
   * - DR-10
     - Clock gates toggle and the controller leaks in power-down.
     - serious
     - NAND2 first stage held by EN, plain fill, array leakage budget 4 uA.
     - Powerdown bench at every corner. The controller's leakage from its
       synthesised netlist waits for the flow.
   * - DR-11
     - The CI run exceeds its time on two cores.
     - serious
     - Regulation in one run, short benches for planted faults, CPU time of
       each bench printed by CI.
     - CI log of CPU time for each bench.
   * - DR-12
     - With a 4 mV offset sigma the main-to-window offset difference leaves
       3 mV of window for the limit cycle.
     - moderate
     - Design target of 3 mV sigma.
     - Comparator mismatch run. The limit-cycle statistics at plus and minus
       three sigma wait for the model.
   * - DR-13
     - At VREF 0.7 V a fixed tap ratio gives a window of 15.6 mV, which the
       offset difference and half the limit cycle use up, so fine tuning can
       burst for ever.
     - serious
     - The ladder taps are chosen by a static two-bit range code, so the
       window is 20 to 21.4 mV at every VREF from 0.70 to 0.90 V.
     - Window bench measures both thresholds at 0.7 V with range code 00.
       Bursts at 0.7 V with main and window offsets together wait for the
       model.
   * - DR-14
     - ff_hot, 1 mA: the burst limit cycle clamps at code 0, so the mean of
       its last two reversals lies two coarse units above the load and the
       loop bursts again after the guard.
     - serious
     - The burst ends on the time average of the combined code over its last
       64 cycles, which equals the load within about two fine units.
     - Controller testbench case "DR-4 burst settles within two fine units of
       a load of 8" at the ff_hot gain.
   * - DR-15
     - No run powers down from regulation, so a dead discharge switch passes
       every row and the second wake-up is never simulated.
     - serious
     - The powerdown bench starts in regulation, removes the load, lowers EN
       until VOUT is discharged through a switch of about 200 Ohm, then
       raises EN again.
     - Powerdown bench rows for the parked VOUT and the second wake-up at
       every corner.
   * - R-1
     - Five of the sixteen whole-circuit runs stop with "timestep too small"
       at burst edges, where many code bits switch at once (regulation at
       ss_hot at 0.794 us).
     - serious
     - Gear integration in every whole-circuit deck, at about a third more
       analysis time, which completed the five runs. Three other runs
       stopped in the same way after later changes. Opening XSPICE's
       clip of the code model inputs at the controller's bridges let all
       three pass, but the step run at tt then stopped at a metastable
       comparator decision. The cause of that stop is not found (see the
       design failures).
     - Every whole-circuit run at every corner of the sign-off run; open in
       ``signoff/pending`` for the three step rows at tt.
   * - R-2
     - Every burst rings at about 100 mV peak to peak for its whole 128
       cycles, so the undershoot figure measured the coarse loop and not the
       load step.
     - serious
     - The coarse code holds inside the window, and one extra coarse unit
       while UP is high dithers the array between adjacent codes. The
       rollback of half the steps on each re-entry stays, rounded away from
       zero.
     - Step bench figure ``step.ringing_mv`` (project row ``ringing``, at
       most 40 mV). Controller testbench cases "inside the window the burst
       holds its code and adds one unit while UP", "burst rolls back by half
       the signed steps, rounded away from zero" and "burst after a load
       step rings under 20 mV and settles".
   * - R-3
     - The analog part alone draws 152 uA at tt against the 150 uA row,
       because each comparator draws 33 to 48 uA against its 11 uA budget.
     - serious
     - Not fixed. A narrower and longer pair, a lighter latch and no drain
       precharge each saved 3 uA at most, because the current is the pair's
       channel charge, which the offset sets (see the design failures).
       A capacitor-tail preamplifier is the next design.
     - Wake bench figure ``wake.iq_analog_ua`` (project row ``iq_analog``,
       at most 100 uA at tt), open in ``signoff/pending``.
   * - R-4
     - Offset sigma is 4.04 mV over 30 samples against 4 mV.
     - serious
     - Input pair lengthened to 0.4 um at the same width, with equalizers
       across the latch and drain nodes in reset. The stronger tail that
       holds the delay leaves 3.60 mV rather than 3.3 mV.
     - Comparator bench with 30 fixed-seed mismatch samples (rows
       ``offset_sigma`` and ``offset_3sigma``).
   * - R-5
     - VREF at the pin carries 6.7 mV peak to peak of comparator kickback
       with a 100 Ohm source, so VOUT - VREF shows 11.4 mV where VOUT alone
       moves 5.4 mV.
     - moderate
     - 66.6 pF of cap_cmim on VREF inside the macro; 41.6 pF left 2.12 mV
       at ff_hot. The disturbance is printed and limited, and the datasheet
       states the source impedance that VREF needs.
     - Regulation bench figure ``regulation.vref_pp_mv`` (project row
       ``vref_disturbance``, at most 2 mV).
   * - R-6
     - CI takes 48 to 56 minutes on 8 cores, set by sixteen whole-circuit
       runs of 20 to 30 minutes each, before gear and the extracted array.
     - serious
     - Each whole-circuit bench holds one wake-up before its measurement
       and ends after its last window. The regulation windows last 300 ns
       and open 0.13 us after a load edge's burst ends, which cuts that
       bench from 4.1 to 3.4 us. The window bench runs at a reltol of
       3e-4 rather than 1e-4, which moved its trips by at most one 0.2 mV
       step of the fine ramp in 27% less time.
     - CI prints the CPU time of every bench, and the CI log its wall time:
       45 minutes on 8 cores for the sign-off run of commit 5301bc1.
   * - R-7
     - The synthesised controller (about 2,300 cells) leaks 15.6 uA at
       ff_hot with its clocks stopped, against the 2.5 uA planned, so the
       power-down current at ff_hot would be about 17.7 uA against 10 uA.
     - serious
     - The power-down block switches the controller's supply off with a
       200 um PMOS header driven from EN, and the switched supply carries
       33 pF of cap_cmim. The controller's outputs fall to VSS in
       power-down, which holds READY low, and ENA keeps every unit off.
     - Power-down bench at every corner: the controller's leakage through
       the switch, from its synthesised netlist in the kit's cell SPICE,
       added to the analog current (row ``powerdown``).
   * - R-8
     - A load step inside a guard meets only the fine loop and exceeds the
       150 mV undershoot and overshoot limits.
     - moderate
     - The datasheet requires each step after the previous burst and guard.
     - None; stated as failing.
   * - R2-1
     - ff_hot, 4 mA: a fine loop clocked by CLK_FINE with one CLK_FINE
       period of delay (8 ns) would cycle by 17 to 34 mV against the 25 mV
       ripple row, and the window margin at 3 sigma would go negative.
     - serious
     - Every register stays on CLK_FAST. CLK_FINE only enables the fine
       gate, so a fine step falls on the CLK_FAST edge where CLK_FINE falls
       and its decision reaches the units one CLK_FAST period (4 ns) after
       the main comparator's edge. No flop samples CLK_FINE.
     - Regulation bench at every corner (rows ``ripple`` and
       ``limit_cycle``);
       controller bench cases "fine steps come only on the edges where
       CLK_FINE falls" and "main_en enables only the decision on the edge
       before each fine step"; the flow bench's setup and hold at the slow
       and fast libraries.
   * - R2-2
     - tt, 1 mA: the first budget left out clock charge: the CLK_FAST gate
       drives about 100 fF at 250 MHz, and clock gates on a free-running
       clock cost their clock pin every cycle.
     - serious
     - Every line of the budget measured by block in the wake run through
       zero-volt probes on each block's supply; the CLK_FAST driver tapered
       to its load; no capture flops for HIGH and LOW, since each SR latch
       holds its decision for a cycle; the free-running clock reaches three
       controller cells in fine tuning. The flow's figure is checked once
       against the synthesised netlist in the kit's cell SPICE
       (doc/controller_power.rst).
     - Wake bench at tt (``wake.iq_ua``, ``wake.iq_analog_ua`` and the
       block currents ``clocks_ua``, ``window_ua``, ``main_ua``,
       ``drivers_ua``, ``string_ua``); ``make controller-power-check``,
       outside CI.
   * - R2-3
     - ff_hot, 6 to 1 mA: with FINE clocked only in guard and fine tuning,
       a burst that takes COARSE to 0 leaves FINE at about 20 units for the
       rest of the burst.
     - serious
     - Every fine bit is clocked in every burst cycle, and on the fine-step
       edge in guard and fine tuning.
     - Step bench at every corner (row ``overshoot``); controller bench
       cases "DR-2 FINE takes the burst step while COARSE is at 0" and
       "DR-2 FINE takes the burst step at an exit on either phase of
       CLK_FINE".
   * - R2-4
     - CI: one lane run a corner would save only the repeated wake-ups and
       leave four single-threaded runs of about an hour on eight cores.
     - serious
     - The four whole-circuit benches stay apart. Their records are
       shorter: the step, regulation and power-down benches start with
       VOUT charged just above VREF, so the first burst starts at once;
       the whole-circuit decks run at a reltol of 2e-3; each bench ends
       after its last window.
     - The bench CPU report that CI prints, with the longest run and the
       total against 220 CPU minutes and 25 minutes a run.
   * - R2-5
     - Any corner, EN rising: RST_N rose about 0.2 ns after EN while the
       controller's switched supply needs 1 to 1.5 ns, so the synchronizer
       could come up released with random COARSE while ENA is high.
     - serious
     - RST_N is released by a delay that is charged from the switched
       supply itself, and ENA is EN and AWAKE, so the array stays off until
       the controller is out of reset.
     - Reset release bench at every corner, a transistor run of the
       power-down block with the synthesised reset and synchronizer flops
       in the kit's cell SPICE (rows ``reset_after_supply``,
       ``reset_synchronizer_low``, ``reset_synchronizer_first``,
       ``reset_synchronizer_second``, ``array_held_until_awake``,
       ``array_off_at_disable`` and ``main_clock_whole_pulses``); controller
       bench case "R2-5 AWAKE rises on the second edge after the release".
   * - R3-3
     - tt, 1 mA: the routed controller drew 231.1 uA, 129.5 of it in buf_8
       trees on the free-running and fine clocks, against 70.0 synthesised.
     - serious
     - Trees only where fanout needs one, power from the routed netlist.
     - Rows ``iq`` and ``controller_current``.
