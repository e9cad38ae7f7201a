Runs outside CI
===============

These runs are made once with ``make crossings``, ``make input-match``, ``make twotone``, ``make budget`` and ``make receiver``, not in CI. Their configuration ``benches/outside_ci.toml`` includes the project's configuration and adds five corners and the two-tone, operating-point, noise-budget, input-capacitance, peak, test-chip and toned wake-up benches. Since the project's configuration has a layout key, every run is on the extraction of the drawn core unless ``--schematic`` is given. The operating point and the noise budget read device probes, so ``make budget`` runs them on the schematic, and they are reported in doc/design.rst.

Only the test-chip case below was run on the present application circuit, with the pad cell, the damping network, Ld on the IP's vdd pin and Lg and Ls of 7.3 and 0.75 nH. The crossings, the transistor two-tones, the enable crossings and the toned wake-up were run before those changes, with Lg 8.2 nH and Ls 0.65 nH, and have not been run again. Their figures describe that earlier circuit.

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

In low gain (``make lg-twotone``, ``benches/twotone_lg.spice``, the same deck with the mode driver's input at the supply), the extracted transistors at tt give 2.57 dBm against the model's 2.80 dBm in the whole run of ``signoff run signoff/ebenor.toml``, a difference of 0.24 dB. The transistor run took 1143 s on one thread while the whole run shared the 8 cores.

The model agrees with the transistors within 0.1 dB in high gain at both corners, because its cubic is fitted below 0.3 dB of compression, where the third-order term alone moves the gain. Before the core was drawn, the schematic gave -7.27 dBm at tt and -6.53 dBm at ff_cold. The drawn core has about 1.1 dB more gain at tt after the input was matched again, and IIP3 fell by about as much. The two-tone runs took their times while the sign-off run and the crossings shared the 8 cores.

Power-down at the hot fast crossings
------------------------------------

``make enable-crossings`` runs the enable bench on the extraction at ff and 85 C with bcs passives, at both ends of the supply (``ff_hot_low`` and ``ff_hot_high``). The off_current row holds at the four locked corners and misses here.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low (1.08 V)
     - ff_hot_high (1.32 V)
   * - off current, pin and coil (uA)
     - 1.29
     - 1.48
   * - pin share (uA)
     - 0.62
     - 0.71
   * - coil share (uA)
     - 0.67
     - 0.77
   * - V(iref) in power-down (mV)
     - 3.32
     - 2.69
   * - wake-up (us)
     - 0.89
     - 0.88
   * - run time on one thread (s)
     - 32
     - 37

The switch holds iref within 3.4 mV of vss, so the leakage is that of M1 and the sink M4 with their gates near 0 V. The pin share is the sink M4 under the followers, and the coil share is M1 through the cascode group into Ld. Neither is mended in the circuit: pulling the steering and cascode gates low in power-down would cut the coil share and a footer on M4 the pin share, but both change the signal path and the drawn core. The miss stands in ``signoff/pending`` as ``off_current_ff_hot``.

Test chip
---------

In the receiver the mixer sits on the IP's own vss, and that case is judged in CI by the sp_chip bench. A test chip on a probe station takes the output to a 50 ohm instrument on the board's ground instead. ``make test-chip`` runs ``benches/sp_testchip.spice`` at tt and ff_cold on the extraction with the pad: the sp_chip bench (1 nH in series with 0.05 ohm on vdd and on vss, Ld on the IP's vdd pin) with the output port and the 250 fF on the board's ground.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - least K, high and low gain
     - 0.674, 1.79
     - 0.593, 1.77
   * - S21 at 2.44 GHz, high and low gain (dB)
     - 12.89, 4.94
     - 12.63, 5.00
   * - gain step (dB)
     - 7.95
     - 7.62
   * - worst S11 in band, high and low gain (dB)
     - -14.27, -11.23
     - -12.79, -11.10

M1's signal current returns to the board through Ls, so the whole of it leaves the core through the two supply wires. In the chip the output is read against the IP's vss and that voltage cancels. On a test chip it adds to the output, which raises the low-gain S21 by about 1 dB and shrinks the step. Before the pad was placed, with the earlier match (Lg 8.2 nH, Ls 0.65 nH), the same bench gave K 1.13 at tt and 1.00 at ff_cold with steps of 8.05 and 7.74 dB, so the pad's diodes, which tie rfin to both supply pins, take K below 1. A larger bank or damping network does not reach this path, because the current must return through the wires whatever the core holds. The case is not mended and stands in ``signoff/pending`` as ``test_chip``. A test chip needs its probe grounds on the IP's vss, or several bond wires on each supply pin.

Ebenor 5 has the same case, run with ``make test-chip5`` and described in doc/ebenor5_design.rst.

Wake-up with a tone
-------------------

The enable bench in CI carries no tone. ``make wake-up-tone`` runs ``benches/enable_tone.spice`` once at tt on the extraction: the enable bench with a -35 dBm tone at 2.44 GHz through 50 ohm, en rising at 0.3 us, and a 10 ps step to 2.3 us. ``measure/enable_tone.py`` averages the M1 and pin currents over whole tone cycles before it reads the wake-up, and reads the gain over 12 tone cycles centred on each moment against its final value.

.. list-table::
   :header-rows: 1

   * - Time after en crosses half the supply (us)
     - 0.2
     - 0.4
     - 0.6
     - 0.8
     - 1.0
     - 1.12
     - 1.5
   * - Gain against final (dB)
     - -22.6
     - -3.70
     - -1.12
     - -0.38
     - -0.14
     - -0.07
     - -0.01

The currents settle within 2% at 1.117 us with the tone, against 1.120 us without it in the whole run, and there the gain is 0.07 dB under its final 14.44 dB. The gain is within 1 dB of final from about 0.6 us. The run took 2436 s on one thread while the whole run and other simulations shared the 8 cores.
