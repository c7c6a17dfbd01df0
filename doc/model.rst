Real-number model
=================

The model (model/weirlane_model.sv) integrates C dV/dt = I_array - I_load - I_discharge on VOUT
with a fixed forward-Euler step of 20 ps. I_array is the number of coarse and fine units that are
on, times the current of one unit at VDS = VIN - VOUT, plus the leakage of the off array. The
three comparators are thresholds behind a first-order input filter of 1.09 ns. Each decides on
the rising edge of its clock and holds its output until a different decision lands after the
decision delay, which depends on the overdrive. The controller is rtl/weirlane_ctrl.sv,
instantiated unchanged, on CLK_FAST gated by EN, with the main comparator clocked only while
MAIN_EN is high. A code reaches the units 0.35 ns after the controller's clock edge, which stands
for the input bridge, the controller's output delay, the output bridge and the NAND2 driver.

While EN is low the array carries only its off leakage, the controller is held in reset and VOUT
is discharged by the power-down block's current from its table. The load folds back linearly to
zero below 0.3 V, as the load of benches/lane.spice does.

Ports
-----

============  =========  ==========================================================================
Port          Direction  Function
============  =========  ==========================================================================
clk_fast      in         CLK_FAST, 250 MHz
clk_fine      in         CLK_FINE, 125 MHz
en            in         EN, power-down while low
range_code    in         RANGE[1:0] of the window ladder
vref          in, real   VREF in volts
load_current  in, real   load current in amperes above the 0.3 V knee
vout          out, real  VOUT in volts
ready         out        READY
burst         out        BURST
offset_main   in, real   added to the main comparator's trip of VREF - VOUT, in volts
offset_high   in, real   added to HIGH's trip of VOUT - VREF, in volts
offset_low    in, real   added to LOW's trip of VREF - VOUT, in volts
coarse        out        COARSE[63:0] as the units see it
fine          out        FINE[31:0] as the units see it, with the proportional term
main_en       out        MAIN_EN
up            out        main comparator output
high          out        HIGH comparator output
low           out        LOW comparator output
============  =========  ==========================================================================

The parameter TABLES names the folder of the tables and STEP_PS the integration step. TABLES is
an untyped parameter, because Icarus 13 cannot pass a string-typed parameter down a hierarchy. A
positive offset_main makes VOUT settle below VREF by that amount. The model gives itself a reset
pulse at 1 ps, so EN may be held at either level from time 0.

Tables
------

model/tables.tcl HEADER NETLIST OUTDIR runs the blocks at one corner through the corner header and
the cell netlist that sign-off hands to a command bench, and writes these files into OUTDIR:

=============== ============================================================================
File            Contents
=============== ============================================================================
array.txt       VIN, and fine unit, coarse unit and off-array current against VDS in 20 mV
                steps, from a DC sweep of power_array in NETLIST with one unit on
comparator.txt  the main comparator's trip at the ladder pins and at its own pins, and its
                decision delay against the overdrive at its pins, from the ramps and steps of
                benches/comparator.sp on strongarm behind the window_ladder filters
window.txt      tap ratios of both strings for each range code, from window_ladder at 0.9 V
output.txt      output capacitance, ten output_cap_bank instances, from a 100 mV ramp in 10 ns
powerdown.txt   VOUT discharge current against VOUT with EN low, from powerdown
=============== ============================================================================

Every file begins with a line that names the header it came from. The script exits non-zero when
a run fails or a figure is missing, garbled or out of its plausible range. The tables of the
typical corner are committed in model/tables and are the ones the make targets below use.
They were made from the header and cell netlist of the step bench at tt in the sign-off run of
commit 24388b9 (extracted power array, every other cell schematic). The long records in
doc/model_records.rst were run on the tables before them, made the same way from the cells of
commit 334f5ad, whose comparator, ladder and array are those of today; the comparator delay
rows differ by under 0.02 ns.

With the tables of that run the array gives 64.6 uA for a fine unit and 1.03 mA for a coarse unit
at VDS 0.3 V (typical corner), the comparator trip is -0.09 mV, its delay falls from 0.58 ns at
0.5 mV to 0.44 ns at 66 mV of overdrive, the output capacitance is 1.000 nF and the discharge
path draws 4.77 mA at 0.9 V, which is about 190 Ohm.

Load step against the transistors
---------------------------------

model/step.tcl TABLES compiles the model with model/step_tb.sv in Icarus, applies the stimulus of
benches/step.sp (EN at 10 ns, 1 to 6 mA from 1.12 to 1.22 us, 6 to 1 mA from 2.02 to 2.12 us,
VREF 0.9 V, range code 11, the corner's VIN) and takes the figures as
benches/measure/step.ctl does. The step bench runs both at every corner and prints the gap. The
transistor figures below come from the sign-off run of commit 24388b9, and the model figures from
model/tables.tcl and model/step.tcl run by hand on that run's headers and cells at each corner,
because that run's step bench stopped on the table run of the power-down block (fixed in commit
41db65d).

=======  =================  ==================  ===============  ================  ===============  ================  ==========
Corner   Undershoot, model  Undershoot, trans.  Overshoot, model Overshoot, trans. Ringing, model   Ringing, trans.   Gap (mV)
=======  =================  ==================  ===============  ================  ===============  ================  ==========
tt       33.4               32.4                35.4             36.8              8.00             8.86              1.1
ss_cold  35.4               39.6                46.0             46.1              0.003            0.051             4.2
ss_hot   42.6               41.2                41.1             49.5              0.011            0.078             1.4
ff_hot   31.1               32.3                36.2             35.0              13.2             16.2              1.2
=======  =================  ==================  ===============  ================  ===============  ================  ==========

Figures are in mV. The gap is the model undershoot less the transistor undershoot, against the
specification's limit of 20 mV. A table run takes 31 to 47 s of CPU at a corner, of which the
comparator takes most, and a model step run takes 2.5 s.

Long records
------------

``make model-records`` runs the long records on the model from model/tables and writes their
results, failures included, into doc/model_records.rst. ``make model-step`` runs the load step on
the committed tables, and ``make test-model`` runs the measurement cases in tests/cases/model_*.txt,
compiles both testbenches in Icarus and lints the model in Verilator.

Limits of the model
-------------------

The VREF pin is ideal, so the comparators' kickback on it and on the taps is not modelled, and
the window thresholds lie about 0.7 mV inside the transistor window bench's figures (21.7 and
21.2 mV against 22.3 and 21.9 mV at tt and 0.9 V). The delay of a decision toward LOW or away
from UP is taken equal to the measured rising one. The comparator is never metastable in the
model, because its delay grows only with the log of the overdrive below the smallest tabled
point. The unit current is static, so the gate edges of the units are reduced to the fixed code
delay.
