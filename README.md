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

Every figure below comes from the sign-off run of commit 5301bc1, made by
`.ci/run` in a clean clone (`make check`, 45 minutes on 8 cores), which ends
in SIGNOFF OPEN with every failed item in `signoff/pending`. The power
array is the drawn and extracted layout (capacitance only) in every run that
contains it. The comparators, the ladder, the power-down block and the
output capacitor are simulated from their schematics. The value is the worst
over the corners that the row names, and the corner is where it lies.

| Figure | Limit | Value | Corner | Netlist |
|---|---|---|---|---|
| array drive of the drawn array alone (`array.imax_ma`, `power_array.toml`) | at least 24 mA | 31.4 mA | ss_hot | extracted array |
| final error at 1 mA, typical (`regulates_tt`) | at most 30 mV | 4.0 mV | tt | extracted array |
| final error at 1 mA, every corner (`regulates`) | at most 30 mV | 5.8 mV | ff_hot | extracted array |
| wake-up to within 30 mV of VREF at 1 mA (`wake.wakeup_us`) | at most 2 us | 0.31 us | ss_hot | extracted array |
| wake-up overshoot of VOUT above VREF (`wake.overshoot_mv`) | at most 150 mV | 78.8 mV | ff_hot | extracted array |
| undershoot, 1 to 6 mA in 100 ns (`step.undershoot_mv`) | at most 150 mV (stretch 80) | 46.7 mV, no value at tt (open) | ss_hot | extracted array |
| overshoot, 6 to 1 mA in 100 ns (`step.overshoot_mv`) | at most 150 mV | 47.9 mV, no value at tt (open) | ss_hot | extracted array |
| burst ringing, last 32 cycles (`step.ringing_mv`) | at most 40 mV | 16.2 mV, no value at tt (open) | ff_hot | extracted array |
| DC error at 0.5, 4 and 8 mA (`regulation.dc_error_mv`) | within 30 mV | 0.59 mV | ff_hot | extracted array |
| ripple at 4 mA (`regulation.ripple_mv`) | at most 25 mV | 11.0 mV | ff_hot | extracted array |
| bursts in fine tuning (`regulation.bursts`) | 0 | 0 | every corner | extracted array |
| VREF disturbance at the pin (`regulation.vref_pp_mv`) | at most 2 mV | 1.39 mV | ff_hot | extracted array |
| analog quiescent current at 1 mA (`wake.iq_analog_ua`) | at most 100 uA | 173.6 uA (open) | tt | extracted array, controller not included |
| analog power-down current (`powerdown.ipd_analog_ua`) | at most 7.5 uA | 2.06 uA | ff_hot | extracted array, controller not included |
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

The drawn array alone passes DRC in the kit's deck and LVS (480 devices and
100 ports), and its planted layout fault is caught by LVS, so
`signoff/power_array.toml` ends in SIGNOFF PASS. Rows that are not met, and
parts of the specification that are not built, are listed with their reasons
in `signoff/pending` and marked open here. Fifteen of the sixteen
whole-circuit runs complete. Opening XSPICE's clip of the code model inputs
at the controller's bridges (`benches/lane.spice`) removed the three
"timestep too small" stops of the earlier run, but the step run at tt now
stops at 1.51 us, while the main comparator decides a difference of 2 mV,
so the undershoot, overshoot and ringing rows have no value at tt (see
`doc/failures.rst`). The quiescent and power-down rows need the
controller's power and leakage from the flow, which is not built, so the
benches print the analog part alone (`iq_analog_ua`, `ipd_analog_ua`).
The model, the controller's logic bench and its flow come next.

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
