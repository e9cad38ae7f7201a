Runs outside CI
===============

These runs are made once with ``make crossings``, ``make twotone`` and ``make budget``, not in CI. Their configuration ``benches/outside_ci.toml`` includes the project's configuration and adds four corners and the two-tone, operating-point and noise-budget benches. The last two are reported in doc/design.rst. Every figure comes from the schematic.

Crossings of the ranges
-----------------------

The locked corners pair slow transistors with the low supply and fast transistors with the high supply and the cold end. The crossings below were run with ``signoff sim benches/outside_ci.toml BENCH --corner NAME --samples 0``.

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
     - 11.96
     - 11.39
     - 15.18
     - 15.06
   * - gain step (dB)
     - 9.98
     - 9.99
     - 9.85
     - 9.90
   * - worst S11, high and low gain (dB)
     - -22.2, -18.6
     - -19.7, -16.9
     - -19.7, -28.1
     - -23.3, -23.9
   * - least K, high gain
     - 34.3
     - 42.4
     - 28.4
     - 34.0
   * - largest abs(Delta)
     - 0.987
     - 0.986
     - 0.984
     - 0.983
   * - NF, high gain (dB)
     - 2.38
     - 2.49
     - 1.49
     - 1.51
   * - power, high gain (mW)
     - 8.18
     - 7.08
     - 10.40
     - 9.31
   * - I(M1), I(M4) (mA)
     - 3.95, 3.53
     - 3.41, 3.05
     - 4.13, 3.65
     - 3.69, 3.26

Every binding row holds at the crossings. The least margin is S21 at ss_hot_fast_passives, 0.39 dB above the 11 dB limit, where the low rppd sheet resistance lowers Rq while the slow devices lose gm at 85 C. The power row is stated at tt only. At ff_cold_slow_passives the supply draws 10.40 mW, as it does at ff_cold. The mode_tran bench was not run at the crossings.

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
