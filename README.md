# Weirlane

Weirlane is a fully integrated digital LDO hard macro on IHP SG13G2. It powers
one SerDes lane's digital domain, which is parked when idle and must come back
in under 2 us. A bank of 96 switched PMOS units regulates VOUT at 0.7 to 0.9 V
from VIN at 1.08 to 1.32 V into a 1 nF cap_cmim capacitor. Three comparators,
each a capacitor-tail preamplifier ahead of a small StrongARM latch, sense
VOUT, and a SystemVerilog controller runs coarse-fine tuning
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

Sign-off run of commit a0bb1dd (60 minutes; `signoff/power_array.toml` SIGNOFF PASS, `signoff/weirlane.toml` SIGNOFF OPEN with the rows `iq` and `controller_current` in `signoff/pending`) by `.ci/run` in a clean clone on 8 cores: the power array drawn and extracted, the other blocks from their schematics, the controller from its RTL through d_cosim and its power, leakage and reset flops from its routed netlist.
Each value is the worst over the corners that its row names; earlier runs and what they missed are in `doc/failures.rst`.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| array drive of the drawn array alone (`array.imax_ma`, `power_array.toml`) | at least 24 mA | 31.4 mA | ss_hot | extracted array |
| final error at 1 mA, typical (`regulates_tt`) | at most 30 mV | 3.6 mV | tt | extracted array |
| final error at 1 mA, every corner (`regulates`) | at most 30 mV | 5.6 mV | ff_hot | extracted array |
| wake-up to within 30 mV of VREF at 1 mA (`wake.wakeup_us`) | at most 2 us | 0.31 us | ss_hot | extracted array |
| wake-up overshoot of VOUT above VREF (`wake.overshoot_mv`) | at most 150 mV | 79.2 mV | ff_hot | extracted array |
| undershoot, 1 to 6 mA in 100 ns, step into settled fine tuning (`step.undershoot_mv`) | at most 150 mV (stretch 80) | 44.8 mV | ss_cold | extracted array |
| overshoot, 6 to 1 mA in 100 ns, step into settled fine tuning (`step.overshoot_mv`) | at most 150 mV | 54.1 mV | ss_hot | extracted array |
| burst ringing, last 32 cycles (`step.ringing_mv`) | at most 40 mV | 15.5 mV | ff_hot | extracted array |
| model undershoot against the transistors (`step.model_gap_mv`) | at most 20 mV | 6.6 mV | ss_cold | model against extracted array |
| DC error at 0.5, 4 and 8 mA (`regulation.dc_error_mv`) | within 30 mV | 0.37 mV | ff_hot | extracted array |
| DC error at tt with the comparator's 3-sigma offset added, above and below the mean | within 30 mV | 8.0 and 9.7 mV | tt | extracted array and schematic |
| ripple at 4 mA (`regulation.ripple_mv`) | at most 25 mV | 11.1 mV | ff_hot | extracted array |
| bursts in fine tuning (`regulation.bursts`) | 0 | 0 | every corner | extracted array |
| VREF disturbance at the pin (`regulation.vref_pp_mv`) | at most 2 mV | 0.31 mV | ff_hot | extracted array |
| quiescent current at 1 mA with the controller (`wake.iq_ua`) | at most 150 uA (stretch 60) | 179.1 uA, not met | tt | extracted array and the routed controller's power from the flow |
| controller current from the flow at 1 mA (`wake.controller_ua`) | at most 60 uA | 96.7 uA, not met | tt | routed controller with its parasitics |
| analog quiescent current at 1 mA, with the controller's clock net (`wake.iq_analog_ua`) | at most 100 uA | 82.4 uA | tt | extracted array |
| comparator supply at 250 MHz (`comparator.supply_ua`) | at most 15 uA | 14.1 uA | tt | schematic |
| power-down current with the controller (`powerdown.ipd_ua`) | at most 10 uA | 2.85 uA | ff_hot | extracted array and the routed controller's netlist |
| analog power-down current (`powerdown.ipd_analog_ua`) | at most 7.5 uA | 2.46 uA | ff_hot | extracted array |
| VOUT 1.1 us after EN falls (`powerdown.vout_parked_mv`) | at most 10 mV | 2.9 mV | ss_hot | extracted array |
| second wake-up (`powerdown.rewake_us`) | at most 2 us | 0.31 us | ss_hot | extracted array |
| array drive in the macro's configuration (`array.imax_ma`) | at least 24 mA | 31.4 mA | ss_hot | extracted array |
| off array leakage at VOUT 0 V (`array.leak_ua`) | at most 4 uA | 1.94 uA | ff_hot | extracted array |
| comparator offset sigma, 30 samples (`comparator.offset_mv`) | at most 4 mV | 2.84 mV | tt | schematic |
| comparator offset at 3 sigma above and below the mean | at most 12 mV, at least -12 mV | 7.6 and -9.4 mV | tt | schematic |
| comparator decision at 1 mV overdrive (`comparator.delay_ns`) | at most 1.0 ns | 0.95 ns | ss_hot | schematic |
| window thresholds at VREF 0.9 V (`window.thr_hi_mv`, `thr_lo_mv`) | 19.5 to 24 mV | 21.4 to 22.2 mV | ss_hot, ff_hot | schematic |
| window thresholds at VREF 0.7 V (`window.thr_hi_07_mv`, `thr_lo_07_mv`) | 19.5 to 24 mV | 20.2 to 20.9 mV | ff_hot | schematic |
| window margins and LOW threshold under mismatch, 30 samples | margins at least 5 mV, LOW at most 32 mV at 3 sigma | margins 9.1 mV (0.9 V) and 6.8 mV (0.7 V), LOW 28.7 mV | tt | schematic |
| reset released after the switched supply is up (`reset_release.release_margin_ns`) | at least 1.0 ns | 1.39 ns | ff_hot | schematic and the routed reset flops |
| array held off until AWAKE, off after EN falls (`ena_early_mv`, `ena_off_ns`) | at most 100 mV, at most 1.0 ns | 0.32 mV, 0.86 ns | ss_cold, ss_hot | schematic and the routed reset flops |
| controller logic bench and reset test (`controller.failures`, `unknown_outputs`) | 0 | 0 and 0 | no corner | RTL with the model |
| controller setup slack, slow library, 5% derate (`flow.setup_slack_ns`) | at least 0 | +0.295 ns | slow library | routed controller |
| controller hold slack, fast library (`flow.hold_slack_ns`) | at least 0 | +0.035 ns | fast library | routed controller |
| route violations (`flow.route_violations`) | 0 | 0 | | routed controller |

What is not met stands in `signoff/pending`, which CI prints: the quiescent
current with the routed controller against the 150 uA row, the controller's
current against its 60 uA row, the analog quiescent current against its
65 uA budget, and the bench CPU and CI time.

## Commands

On a fresh machine with the tools below, the first command builds the
controller library, synthesises, places and routes the controller and runs
the wake-up bench at the typical corner, printing its figures. The second is
the test command: it builds everything, draws and extracts the power array,
synthesises, places and routes the controller in the stock OpenROAD flow (its
routed netlist gives the controller's power and leakage), runs the controller
testbenches, the model's and the scripts' tests, then both sign-offs
(`signoff/power_array.toml` on the drawn array alone and
`signoff/weirlane.toml` on the macro, where the `flow` bench times the routed
controller and the `controller` bench runs the logic bench and reset test),
and prints the open items and the CPU time of each bench. `make crossings` runs the block benches at the crossings of the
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
