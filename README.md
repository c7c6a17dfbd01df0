# Weirlane

Weirlane is a fully integrated digital LDO hard macro on IHP SG13G2. It powers
one SerDes lane's digital domain, which is parked when idle and must come back
in under 2 us. A bank of 96 switched PMOS units regulates VOUT at 0.7 to 0.9 V
from VIN at 1.08 to 1.32 V into a 1 nF cap_cmim capacitor. Three StrongARM
comparators sense VOUT, and a SystemVerilog controller runs coarse-fine tuning
with burst mode, after "A Fully-Integrated Digital LDO with Coarse-Fine-Tuning
and Burst-Mode Operation" (Huang, Lu, Sin, U and Martins, Sections II and III).
Every analog block is hand-written SPICE on sg13_lv devices, and the
controller runs inside ngspice through d_cosim with Verilator.

```
 VREF ──┬──────────────────────────────┐
        │  window_ladder (RANGE[1:0])  │
        ├─ VREF_LO = r VREF ───────┐   │
 VOUT ──┼─ VOUT_DN = r VOUT ──────┐│   │
        │                         ││   │
        │   strongarm (high) <────┘│ <─┤   HIGH: VOUT above VREF + 20 mV
        │   strongarm (low)  <─────┘ <─┤   LOW:  VOUT below VREF - 20 mV
        │   strongarm (main) <── VOUT ─┘   UP:   VOUT below VREF
        │            │ UP HIGH LOW
 CLK_FAST, CLK_FINE, EN ──> powerdown ──> gated clocks, ENA, RST_N, ladder enable, discharge
        │            v
        │   controller (d_cosim) ── COARSE[63:0] FINE[31:0] ──> power_array ── VOUT
        │                        ── READY, BURST, MAIN_EN
        └── VOUT ── cap_cmim 1 nF
```

## Results

Every figure below comes from the sign-off run of commit 24388b9, made by
`.ci/run` in a clean clone on 8 cores, except the model's gap to the
transistors. Its spec check took 55 minutes and failed for one reason: the
step bench's table run for the model still wired the power-down block
without its new switched-supply pin, so the bench exited after its
transistor runs at every corner. The run was stopped during the fault checks
that follow, so it has no verdict line. The undershoot, overshoot and ringing
figures are taken from those transistor runs' logs, and the gap from
`model/tables.tcl` and `model/step.tcl` run by hand on the same run's
headers and cells after the fix (commit 41db65d). The sign-off run of
41db65d had not finished when these figures were written, but its step
bench had completed at every corner and printed the same gaps (1.06, 4.16,
1.37 and 1.24 mV at tt, ss_cold, ss_hot and ff_hot) and the same transistor
figures. The power array
is the drawn and extracted layout (capacitance only) in every run that
contains it. The comparators, the ladder, the power-down block and the
output capacitor are simulated from their schematics, and the controller
runs from its RTL through d_cosim. The value is the worst over the corners
that the row names, and the corner is where it lies.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| array drive of the drawn array alone (`array.imax_ma`, `power_array.toml`) | at least 24 mA | 31.4 mA | ss_hot | extracted array |
| final error at 1 mA, typical (`regulates_tt`) | at most 30 mV | 3.9 mV | tt | extracted array |
| final error at 1 mA, every corner (`regulates`) | at most 30 mV | 5.8 mV | ff_hot | extracted array |
| wake-up to within 30 mV of VREF at 1 mA (`wake.wakeup_us`) | at most 2 us | 0.31 us | ss_hot | extracted array |
| wake-up overshoot of VOUT above VREF (`wake.overshoot_mv`) | at most 150 mV | 78.8 mV | ff_hot | extracted array |
| undershoot, 1 to 6 mA in 100 ns (`step.undershoot_mv`) | at most 150 mV (stretch 80) | 41.2 mV | ss_hot | extracted array |
| overshoot, 6 to 1 mA in 100 ns (`step.overshoot_mv`) | at most 150 mV | 49.5 mV | ss_hot | extracted array |
| burst ringing, last 32 cycles (`step.ringing_mv`) | at most 40 mV | 16.2 mV | ff_hot | extracted array |
| model undershoot against the transistors (`step.model_gap_mv`) | at most 20 mV | 4.2 mV | ss_cold | model, run by hand, against extracted array |
| DC error at 0.5, 4 and 8 mA (`regulation.dc_error_mv`) | within 30 mV | 0.60 mV | ff_hot | extracted array |
| ripple at 4 mA (`regulation.ripple_mv`) | at most 25 mV | 11.0 mV | ff_hot | extracted array |
| bursts in fine tuning (`regulation.bursts`) | 0 | 0 | every corner | extracted array |
| VREF disturbance at the pin (`regulation.vref_pp_mv`) | at most 2 mV | 1.39 mV | ff_hot | extracted array |
| quiescent current at 1 mA with the controller (`wake.iq_ua`) | at most 150 uA (stretch 60) | 655.9 uA (open) | tt | extracted array and the controller's power from the flow |
| analog quiescent current at 1 mA (`wake.iq_analog_ua`) | at most 100 uA | 175.1 uA (open) | tt | extracted array |
| power-down current with the controller (`powerdown.ipd_ua`) | at most 10 uA | 2.72 uA | ff_hot | extracted array and the controller's synthesised netlist |
| analog power-down current (`powerdown.ipd_analog_ua`) | at most 7.5 uA | 2.05 uA | ff_hot | extracted array |
| VOUT 1.1 us after EN falls (`powerdown.vout_parked_mv`) | at most 10 mV | 2.9 mV | ss_hot | extracted array |
| second wake-up (`powerdown.rewake_us`) | at most 2 us | 0.31 us | ss_hot | extracted array |
| array drive in the macro's configuration (`array.imax_ma`) | at least 24 mA | 31.4 mA | ss_hot | extracted array |
| off array leakage at VOUT 0 V (`array.leak_ua`) | at most 4 uA | 1.94 uA | ff_hot | extracted array |
| comparator offset sigma, 30 samples (`comparator.offset_mv`) | at most 4 mV | 3.60 mV | tt | schematic |
| comparator offset at 3 sigma | at most 12 mV | 11.0 mV | tt | schematic |
| comparator decision at 1 mV overdrive (`comparator.delay_ns`) | at most 1.0 ns | 0.94 ns | ss_hot | schematic |
| window thresholds at VREF 0.9 V (`window.thr_hi_mv`, `thr_lo_mv`) | 19.5 to 24 mV | 21.7 to 22.6 mV | ss_cold | schematic |
| window thresholds at VREF 0.7 V (`window.thr_hi_07_mv`, `thr_lo_07_mv`) | 19.5 to 24 mV | 19.8 to 20.9 mV | ff_hot | schematic |
| window margins and LOW threshold under mismatch, 30 samples | margins at least 5 mV, LOW at most 32 mV at 3 sigma | margins 6.2 mV (0.9 V) and 9.1 mV (0.7 V), LOW 31.3 mV | tt | schematic |
| controller logic bench and reset test (`controller.failures`, `unknown_outputs`) | 0 | 0 and 0 | no corner | RTL with the model |
| controller setup slack, slow library, 5% derate (`flow.setup_slack_ns`) | at least 0 | -0.067 ns (open) | slow library | routed controller |
| controller hold slack, fast library (`flow.hold_slack_ns`) | at least 0 | +0.080 ns | fast library | routed controller |
| route violations (`flow.route_violations`) | 0 | 0 | | routed controller |

The drawn array alone passes DRC in the kit's deck and LVS, and its planted
layout fault is caught by LVS, so `signoff/power_array.toml` ends in SIGNOFF
PASS. Every whole-circuit run completes at every corner. The runs used to
stop with "timestep too small" about once in sixteen: a long step through a
metastable comparator decision sent Newton to NaN, and every shorter retry
started from it. A probe in `benches/lane.spice` now shows the main
comparator's regeneration to the truncation error control (see
`doc/failures.rst`). Three rows are open, each listed in `signoff/pending`
with its attempts: the quiescent current (the comparators and the
controller both draw far more than planned), the analog quiescent current,
and the controller's setup slack at the slow library.

## Commands

On a fresh machine with the tools below, the first command builds the
controller library, synthesises the controller and runs the wake-up bench at
the typical corner, printing its figures. The second is the test command: it
builds everything, draws and extracts the power array, synthesises the
controller in the stock OpenROAD flow (its netlist gives the controller's
power and leakage), runs the controller testbenches, the model's and the
scripts' tests, then both sign-offs (`signoff/power_array.toml` on the drawn
array alone and `signoff/weirlane.toml` on the macro, where the `flow` bench
places and routes the controller and the `controller` bench runs the logic
bench and reset test), and prints the open items and the CPU time of each
bench. `make crossings` runs the block benches at the crossings of the
specification's ranges, outside sign-off (see `doc/crossings.rst`), and
`make model-records` runs the model's long records (see
`doc/model_records.rst`).

    make wake
    make check

The project needs `signoff`, the machine's sign-off command, which judges every
row of the specification. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog,
Yosys, OpenROAD with OpenSTA and OpenROAD-flow-scripts under `FLOW_HOME`,
Magic 8.3, Tcl with tcllib and the ihp-sg13g2 kit under `PDK_ROOT`.
`make layout-plot` redraws the layout figure with KLayout's Python module
(`PYTHON_EXE`). `make plots` redraws the
datasheet's figures from the last runs and needs gnuplot.

## Layout of the sources

| Folder | Contents |
|---|---|
| cells | one SPICE subcircuit file for each block, and the top level |
| rtl | the controller, its clock gate and its d_cosim wrapper |
| layout | the power array drawn from the kit's device generators in Magic, its extraction and its plot |
| benches | ngspice decks run by signoff, their measurement scripts in benches/measure, and the Tcl command benches that run the whole circuit with the model (step) or the controller's leakage (power-down) |
| model | the real-number SystemVerilog model, its table runs, its load step and its long records |
| flow | the controller's stock OpenROAD flow, its constraints, timing report, power and leakage scripts |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | the controller testbenches (logic bench, reset test, unit testbench), the d_cosim smoke deck, the planted faults and the measurement cases |
| doc | datasheet, model and its long records, design review, crossings and design failures |
