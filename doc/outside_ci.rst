Runs outside CI
===============

These runs are made once with ``make crossings``, ``make input-match``, ``make twotone`` and ``make budget``, not in CI. Their configuration ``benches/outside_ci.toml`` includes the project's configuration and adds four corners and the two-tone, operating-point, noise-budget, input-capacitance and peak benches. Since the project's configuration has a layout key, every run is on the extraction of the drawn core unless ``--schematic`` is given. The operating point and the noise budget read device probes, so ``make budget`` runs them on the schematic, and they are reported in doc/design.rst.

Crossings of the ranges
-----------------------

The locked corners pair slow transistors with the low supply and fast transistors with the high supply and the cold end. The crossings below were run on the extraction with the commands of ``make crossings`` (``signoff sim benches/outside_ci.toml BENCH --corner NAME --samples 0``), one corner a process.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temp
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ss_hot_fast_passives
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_cold_slow_passives
     - ff
     - 1.32 V
     - -40 C
     - wcs
   * - ss_cold_high
     - ss
     - 1.32 V
     - -40 C
     - wcs

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_hot_fast_passives
     - ff_cold_slow_passives
     - ss_cold_high
   * - S21, high gain (dB)
     - 12.99
     - 12.96
     - 15.93
     - 16.01
   * - gain step (dB)
     - 10.24
     - 10.25
     - 10.14
     - 10.17
   * - worst S11, high and low gain (dB)
     - -22.1, -22.0
     - -25.1, -20.1
     - -17.9, -23.7
     - -20.2, -26.4
   * - least K, high gain
     - 61.3
     - 73.2
     - 51.5
     - 60.9
   * - largest abs(Delta)
     - 0.987
     - 0.987
     - 0.985
     - 0.984
   * - NF, high gain (dB)
     - 2.25
     - 2.27
     - 1.44
     - 1.44
   * - power, high gain (mW)
     - 8.67
     - 8.22
     - 10.73
     - 9.93
   * - I(M1), I(M4) (mA)
     - 4.19, 3.74
     - 3.96, 3.55
     - 4.26, 3.77
     - 3.94, 3.48
   * - transient gain, high gain (dB)
     - 12.99
     - 12.96
     - 15.91
     - 15.99
   * - transient gain step (dB)
     - 10.22
     - 10.23
     - 10.12
     - 10.16
   * - settling 100 ns after a toggle (dB)
     - 0.006
     - 0.008
     - 0.004
     - 0.005
   * - mode_tran time on one thread (s)
     - 423
     - 394
     - 440
     - 608

Every binding row holds at the crossings on the extraction. The least S21 is 12.96 dB at ss_hot_fast_passives, 1.96 dB above the 11 dB limit, where the schematic before the core was drawn gave 11.39 dB with the tank peak at 2.51 GHz. The power row is stated at tt only. At ff_cold_slow_passives the supply draws 10.73 mW, as it does at ff_cold. The mode_tran times were taken while the whole sign-off run and both two-tone runs shared the 8 cores.

Input capacitance and tank centre
---------------------------------

``make input-match`` prints the input capacitance of M1 from ``benches/input_c.spice`` (source grounded, 2.44 GHz, high gain) on the schematic and on the extraction, and the frequency of the S21 peak from ``benches/peak.spice`` on the extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extraction
   * - C_in of M1 at tt (fF)
     - 720.6
     - 628.3
   * - real part at the gate at tt (ohm)
     - 6.72
     - 4.95

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 peak (GHz)
     - 2.438
     - 2.398
     - 2.394
     - 2.470
   * - S21 at the peak (dB)
     - 14.46
     - 14.77
     - 15.81
     - 14.19

Two-tone intercept on transistors
---------------------------------

The specification's IIP3 row is judged on the behavioural model (doc/model.rst). To check the model's cubic, the extracted transistors were driven with two tones of -35 dBm available power each at 2.440 and 2.441 GHz through 50 ohm, in high gain, for 1.05 us with a 10 ps step, and ``measure.twotone`` read the last beat period (``make twotone``, one corner a process). The model's figure is the model bench's at the same corner in the same whole run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Transistors, extracted
     - Model
     - Difference
     - Transistor run time (s)
   * - tt
     - -8.47 dBm
     - -8.40 dBm
     - 0.07 dB
     - 1114
   * - ff_cold
     - -7.71 dBm
     - -7.62 dBm
     - 0.09 dB
     - 1116

The model agrees with the transistors within 0.1 dB at both corners, because its cubic is fitted below 0.3 dB of compression, where the third-order term alone moves the gain. Before the core was drawn, the schematic gave -7.27 dBm at tt and -6.53 dBm at ff_cold. The drawn core has about 1.1 dB more gain at tt after the input was matched again, and IIP3 fell by about as much. The two-tone runs took their times while the sign-off run and the crossings shared the 8 cores.
