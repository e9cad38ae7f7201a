Runs outside CI
===============

These runs are made once with ``make crossings``, ``make input-match``, ``make twotone`` and ``make budget``, not in CI. Their configuration ``benches/outside_ci.toml`` includes the project's configuration and adds four corners and the two-tone, operating-point, noise-budget, input-capacitance and peak benches. Since the project's configuration has a layout key, every run is on the extraction of the drawn core unless ``--schematic`` is given. The operating point and the noise budget read device probes, so ``make budget`` runs them on the schematic, and they are reported in doc/design.rst. The two-tone below is still the schematic run made before the core was drawn.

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
     - 13.79
     - 13.76
     - 16.74
     - 16.84
   * - gain step (dB)
     - 10.25
     - 10.26
     - 10.12
     - 10.16
   * - worst S11, high and low gain (dB)
     - -21.4, -22.0
     - -25.4, -20.1
     - -17.4, -23.7
     - -19.7, -26.5
   * - least K, high gain
     - 50.8
     - 60.8
     - 43.1
     - 50.9
   * - largest abs(Delta)
     - 0.987
     - 0.987
     - 0.985
     - 0.984
   * - NF, high gain (dB)
     - 2.20
     - 2.22
     - 1.42
     - 1.42
   * - power, high gain (mW)
     - 8.67
     - 8.22
     - 10.73
     - 9.93
   * - I(M1), I(M4) (mA)
     - 4.19, 3.74
     - 3.96, 3.54
     - 4.26, 3.77
     - 3.94, 3.48
   * - transient gain, high gain (dB)
     - 13.79
     - 13.76
     - 16.71
     - 16.81
   * - transient gain step (dB)
     - 10.24
     - 10.25
     - 10.10
     - 10.14
   * - settling 100 ns after a toggle (dB)
     - 0.006
     - 0.008
     - 0.004
     - 0.005
   * - mode_tran time on one thread (s)
     - 1000
     - 271
     - 374
     - not taken

Every binding row holds at the crossings on the extraction. The least S21 is 13.76 dB at ss_hot_fast_passives, 2.76 dB above the 11 dB limit, where the schematic before the core was drawn gave 11.39 dB with the tank peak at 2.51 GHz. The power row is stated at tt only. At ff_cold_slow_passives the supply draws 10.73 mW, as it does at ff_cold. The mode_tran times were taken while the whole sign-off run shared the machine, and ff_hot_low is the slowest corner of the transient by far.

Input capacitance and tank centre
---------------------------------

``make input-match`` prints the input capacitance of M1 from ``benches/input_c.spice`` (source grounded, 2.44 GHz, high gain) on the schematic and on the extraction, and the frequency of the S21 peak from ``benches/peak.spice`` on the extraction.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extraction
   * - C_in of M1 at tt (fF)
     - 725.6
     - 631.9
   * - real part at the gate at tt (ohm)
     - 6.75
     - 4.84

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 peak (GHz)
     - 2.448
     - 2.402
     - 2.400
     - 2.488
   * - S21 at the peak (dB)
     - 15.28
     - 15.58
     - 16.63
     - 15.02

Two-tone intercept on transistors
---------------------------------

The specification's IIP3 row is measured on the behavioural model, which is not built yet. As the reference for its fit, the transistors were driven with two tones of equal available power at 2.440 and 2.441 GHz through 50 ohm, in high gain, for 1.05 us with a 10 ps step. ``measure.twotone`` read the last beat period (``signoff sim benches/outside_ci.toml twotone --corner NAME --samples 0``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Power per tone
     - IIP3
   * - tt
     - -35 dBm
     - -7.27 dBm
   * - tt
     - -40 dBm
     - -7.19 dBm
   * - ff_cold
     - -35 dBm
     - -6.53 dBm

The two drive levels at tt agree within 0.1 dB, so the products follow the third-order slope there.
