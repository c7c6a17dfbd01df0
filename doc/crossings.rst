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

The figures below come from ``make crossings`` of commit abf90b4 (block
benches without mismatch samples, the power array drawn and extracted, the
other blocks from their schematics). Nothing here is part of sign-off.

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
     - 0.53 ns
     - 46.2 uA
     - 22.3, 21.7 mV
     - 20.6, 20.0 mV
     - 92.4 mA
     - 0.001 uA
   * - ff_hot_low_vin
     - 0.60 ns
     - 51.2 uA
     - 22.4, 21.8 mV
     - 20.7, 20.1 mV
     - 46.1 mA
     - 1.71 uA
   * - ss_fast_passives
     - 0.94 ns
     - 43.4 uA
     - 22.2, 21.6 mV
     - 20.5, 19.9 mV
     - 31.4 mA
     - 0.04 uA
   * - ff_slow_passives
     - 0.38 ns
     - 53.5 uA
     - 22.7, 22.1 mV
     - 21.0, 20.4 mV
     - 128.3 mA
     - 0.03 uA

Every comparator, window and array figure meets its row at every crossing.
The decision delay is longest with slow devices at low VIN, as at the
sign-off corner ss_hot, and the array is weakest there.

.. list-table:: Power-down and wake-up
   :header-rows: 1

   * - Corner
     - VOUT 1.1 us after EN falls
     - Second wake-up
     - Analog power-down current
   * - ss_cold_high_vin
     - 1.5 mV
     - 0.27 us
     - 0.05 uA
   * - ff_hot_low_vin
     - 1.2 mV
     - 0.25 us
     - 1.79 uA
   * - ss_fast_passives
     - 1.2 mV
     - 0.31 us
     - 0.07 uA
   * - ff_slow_passives
     - 4.7 mV
     - 0.67 us
     - 0.12 uA

The power-down run at ss_fast_passives first stopped with "timestep too
small" at 0.36 us, in the first wake-up, with the same signature as the
sign-off runs that stopped on the code model input clip (a step of 2.5e-22 s
and no device named). With the clip opened (see the design failures) it was
run again alone (``signoff sim benches/crossings.toml powerdown --corner
ss_fast_passives``) and completed, with the figures above. At
ff_slow_passives the second wake-up takes 0.67 us against about 0.3 us
elsewhere, still well inside its 2 us row.

The wake-up at ss_hot_high_mim settles within 30 mV in 0.34 us, READY rises
at 1.07 us and the final error is 1.3 mV, so the larger output capacitance
costs little. Its analog quiescent current is 156.9 uA, which misses the
100 uA project row as at every corner.
