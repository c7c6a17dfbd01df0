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

Every figure below comes from the sign-off run `signoff run signoff/weirlane.toml`
of commit 4f26a24, made by `.ci/run` in a clean clone, on the schematic
netlists (no block is drawn yet). The value is the worst over the corners that
the row names, and the corner is where it lies.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| wake-up to within 30 mV of VREF at 1 mA (`wake.wakeup_us`) | at most 2 us | 0.74 us | ss_cold | schematic |
| final error at 1 mA, typical (`regulates_tt`) | at most 30 mV | 7.6 mV | tt | schematic |
| final error at 1 mA, every corner (`regulates`) | at most 30 mV | 10.9 mV | ff_hot | schematic |
| READY after EN (`wake.ready_us`, no limit) | | 0.92 to 1.04 us | all | schematic |
| undershoot, 1 to 6 mA in 100 ns (`step.undershoot_mv`) | at most 150 mV (stretch 80) | 68.9 mV, no value at ss_hot (open) | ff_hot | schematic |
| overshoot, 6 to 1 mA in 100 ns (`step.overshoot_mv`) | at most 150 mV | 53.9 mV, no value at ss_hot (open) | ff_hot | schematic |
| DC error at 0.5, 4 and 8 mA (`regulation.dc_error_mv`) | within 30 mV | 0.57 to 0.89 mV at tt, no value at the other corners (open) | tt | schematic |
| ripple at 4 mA (`regulation.ripple_mv`) | at most 25 mV | 5.4 mV at tt, no value at the other corners (open) | tt | schematic |
| bursts in fine tuning (`regulation.bursts`) | 0 | 0 at tt, no value at the other corners (open) | tt | schematic |
| analog quiescent current at 1 mA (`wake.iq_analog_ua`) | row at most 150 uA with the controller | 152 uA (row open) | tt | schematic, controller not included |
| analog power-down current (`powerdown.ipd_analog_ua`) | row at most 10 uA with the controller | 2.04 uA, no value at ss_hot (row open) | ff_hot | schematic, controller not included |
| VOUT 1.1 us after EN falls (`powerdown.vout_parked_mv`) | at most 10 mV | 2.2 mV, no value at ss_hot (open) | ss_cold | schematic |
| second wake-up (`powerdown.rewake_us`) | at most 2 us | 0.70 us, no value at ss_hot (open) | tt | schematic |
| array drive at VOUT 0.9 V (`array.imax_ma`) | at least 24 mA | 31.4 mA | ss_hot | schematic |
| off array leakage at VOUT 0 V (`array.leak_ua`) | at most 4 uA | 1.94 uA | ff_hot | schematic |
| comparator offset sigma, 30 samples (`comparator.offset_mv`) | at most 4 mV | 4.04 mV (open) | tt | schematic |
| comparator offset at 3 sigma | at most 12 mV | 12.6 mV (open) | tt | schematic |
| comparator decision at 1 mV overdrive (`comparator.delay_ns`) | at most 1.0 ns (budget) | 1.06 ns (open) | ss_hot | schematic |
| window thresholds at VREF 0.9 V (`window.thr_hi_mv`, `thr_lo_mv`) | 19.5 to 24 mV | 21.1 to 22.1 mV | all | schematic |
| window thresholds at VREF 0.7 V (`window.thr_hi_07_mv`, `thr_lo_07_mv`) | 19.5 to 24 mV | 19.6 to 20.7 mV | all | schematic |

Rows that are not met, and parts of the specification that are not built, are
listed with their reasons in `signoff/pending` and marked open here. Five of
the sixteen whole-circuit runs (step at ss_hot, regulation at ss_cold, ss_hot
and ff_hot, power-down at ss_hot) stop with "timestep too small" in ngspice
before their windows, so those rows have no value at those corners yet. The quiescent and power-down
rows need the controller's power and leakage from the flow, which is not built,
so the benches print the analog part alone (`iq_analog_ua`, `ipd_analog_ua`).

## Commands

On a fresh machine with the tools below, the first command builds the
controller library and runs the wake-up bench at the typical corner, printing
its figures. The second is the test command: it builds everything, draws and
extracts the power array, runs the controller testbench and the measurement
tests, then both sign-offs (`signoff/power_array.toml` on the drawn array
alone and `signoff/weirlane.toml` on the macro), and prints the open items and
the CPU time of each bench. `make crossings` runs the block benches at the
crossings of the specification's ranges, outside sign-off (see
`doc/crossings.rst`).

    make wake
    make check

The project needs `signoff`, the machine's sign-off command, which judges every
row of the specification. Only its last line `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
It also needs ngspice 45 with d_cosim and vlnggen, Verilator 5, Icarus Verilog,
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
| benches | ngspice decks run by signoff, and their measurement scripts in benches/measure |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | the controller testbench, the d_cosim smoke deck and the measurement cases |
| doc | datasheet, design review and design failures |
