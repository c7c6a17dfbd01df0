Crossings of the operating ranges
=================================

The sign-off corners pair slow devices with low VIN and fast devices with
high VIN, and move the passives with the devices. The crossings below take
the other ends of the specification's ranges, so that a block which works
only because its corners move together is found. ``make crossings`` runs
them outside sign-off with ``benches/crossings.toml``, which adds these
corners to the sign-off configuration.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VIN
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high_vin
     - ss
     - 1.32 V
     - -20 C
     - slow (wcs resistors, bcs capacitors)
   * - ff_hot_low_vin
     - ff
     - 1.08 V
     - 85 C
     - fast (bcs)
   * - ss_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - fast (bcs)
   * - ff_slow_passives
     - ff
     - 1.32 V
     - -20 C
     - slow (wcs)
   * - ss_hot_high_mim
     - ss
     - 1.08 V
     - 85 C
     - slow, so the MIM capacitance is 10% above typical

Each block's shortest bench runs once at each of the first four: the
comparator, window, array and power-down benches. The wake-up bench runs at
ss_hot_high_mim, where the 1 nF output and the VREF decoupling are largest
and the array is weakest. Mismatch samples are not run at the crossings.

Results
-------

The figures below come from ``make crossings`` of commit 029e464 (block
benches without mismatch samples, the power array drawn and extracted, the
other blocks from their schematics, the controller from its RTL through
d_cosim). Nothing here is part of sign-off. ``make crossings`` exited with
an error because one figure misses a row that sign-off judges at tt only:
the comparator's supply current at ff_slow_passives (below).

.. list-table:: Comparator, window and array
   :header-rows: 1

   * - Corner
     - Decision delay
     - Comparator supply
     - Window at 0.9 V (HIGH, LOW)
     - Window at 0.7 V (HIGH, LOW)
     - Array drive at 0.9 V
     - Off leakage
   * - ss_cold_high_vin
     - 0.52 ns
     - 14.0 uA
     - 22.1, 21.5 mV
     - 20.9, 20.3 mV
     - 92.4 mA
     - 0.001 uA
   * - ff_hot_low_vin
     - 0.60 ns
     - 14.2 uA
     - 22.0, 21.4 mV
     - 20.8, 20.2 mV
     - 46.1 mA
     - 1.71 uA
   * - ss_fast_passives
     - 0.94 ns
     - 12.5 uA
     - 22.0, 21.4 mV
     - 20.9, 20.3 mV
     - 31.4 mA
     - 0.04 uA
   * - ff_slow_passives
     - 0.37 ns
     - 15.9 uA
     - 22.2, 21.8 mV
     - 20.9, 20.3 mV
     - 128.3 mA
     - 0.03 uA

Every comparator, window and array figure meets its row at every crossing
but one: the comparator draws 15.9 uA at ff_slow_passives, fast devices at
1.32 V and -20 C, against the 15 uA of the ``comparator_current`` row, which
sign-off judges at tt only (14.1 uA there). Charge drawn at a fixed
capacitance scales with the supply, and 14.1 uA at 1.2 V scaled to 1.32 V
alone is 15.5 uA; where the other 0.4 uA goes was not traced. The
specification sets the quiescent current at tt only. The
decision delay is longest with slow devices at low VIN, as at the sign-off
corner ss_hot, and the array is weakest there.

.. list-table:: Power-down and wake-up
   :header-rows: 1

   * - Corner
     - VOUT 1.1 us after EN falls
     - Second wake-up
     - Analog power-down current
   * - ss_cold_high_vin
     - 1.5 mV
     - 0.27 us
     - 0.11 uA
   * - ff_hot_low_vin
     - 1.2 mV
     - 0.25 us
     - 2.15 uA
   * - ss_fast_passives
     - 1.2 mV
     - 0.31 us
     - 0.12 uA
   * - ff_slow_passives
     - 4.7 mV
     - 0.60 us
     - 0.18 uA

At ff_slow_passives the second wake-up takes 0.60 us against about 0.3 us
elsewhere, still well inside its 2 us row.

.. list-table:: Reset release (power-down block with the synthesised reset and synchronizer flops)
   :header-rows: 1

   * - Corner
     - Supply up to RST_N release
     - ENA before AWAKE
     - ENA off after EN falls
     - Synchronizer edges (first, second)
   * - ss_cold_high_vin
     - 1.98 ns
     - 0.20 mV
     - 0.55 ns
     - 2, 3
   * - ff_hot_low_vin
     - 1.47 ns
     - 0.19 mV
     - 0.60 ns
     - 2, 3
   * - ss_fast_passives
     - 1.18 ns
     - 0.30 mV
     - 0.86 ns
     - 2, 3
   * - ff_slow_passives
     - 2.21 ns
     - 0.11 mV
     - 0.40 ns
     - 2, 3

Every reset release row is met at every crossing; the shortest margin from
the switched supply being up to the release, 1.18 ns at ss_fast_passives,
is above the row's 1.0 ns, and no main comparator clock pulse is cut.

The wake-up at ss_hot_high_mim settles within 30 mV in 0.34 us, READY rises
at 1.08 us and the final error is 1.6 mV, so the larger output capacitance
costs little. Its analog quiescent current is 65.9 uA and the quiescent
current with the controller's flow figure 135.9 uA.

.. list-table:: Regulation at VREF 0.7 V (range code 00), sign-off corners
   :header-rows: 1

   * - Corner
     - DC error at 0.5, 4 and 8 mA
     - Ripple at 4 mA
     - Bursts in fine tuning
     - VREF disturbance
   * - tt
     - -0.14, -0.24, +0.21 mV
     - 7.4 mV
     - 0
     - 0.15 mV
   * - ss_cold
     - -0.02, -0.42, +0.12 mV
     - 6.1 mV
     - 0
     - 0.11 mV
   * - ss_hot
     - -0.21, -0.25, +0.04 mV
     - 5.0 mV
     - 0
     - 0.13 mV
   * - ff_hot
     - -0.19, +0.18, +0.18 mV
     - 13.7 mV
     - 0
     - 0.25 mV

The regulation run at VREF 0.7 V completes at every sign-off corner and
meets the dc_error, ripple, limit_cycle and vref_disturbance rows. At
ss_cold it used to stop with "timestep too small" at 2.98 us, because the
window comparators regenerated slowly at their low common mode on edges
where the main comparator was idle; each window comparator now carries a
step-control probe (see the design failures, "Timestep failure at VREF
0.7 V and ss_cold").
