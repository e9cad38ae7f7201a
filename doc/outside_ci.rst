Runs outside CI
===============

These runs are made once with ``make crossings``, ``make input-match``, ``make twotone``, ``make budget`` and ``make receiver``, not in CI. Their configuration ``benches/outside_ci.toml`` includes the project's configuration and adds five corners and the two-tone, operating-point, noise-budget, input-capacitance, peak, test-chip and toned wake-up benches. Since the project's configuration has a layout key, every run is on the extraction of the drawn core unless ``--schematic`` is given. The operating point and the noise budget read device probes, so ``make budget`` runs them on the schematic, and they are reported in doc/design.rst.

The crossings, the input match, the transistor two-tone in high gain, the enable crossings and the test chip below were run on the present application circuit, with the pad cell, the damping network, Ld on the IP's vdd pin and Lg and Ls of 7.3 and 0.75 nH. The transistor two-tone in low gain and the toned wake-up were run before those changes, with Lg 8.2 nH and Ls 0.65 nH, and have not been run again, so their figures describe that earlier circuit.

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
     - 12.27
     - 12.24
     - 15.30
     - 15.38
   * - gain step (dB)
     - 10.23
     - 10.23
     - 10.17
     - 10.19
   * - worst S11, high and low gain (dB)
     - -16.8, -18.2
     - -18.0, -18.0
     - -18.3, -21.4
     - -20.1, -22.6
   * - least K, high and low gain
     - 67.1, 739
     - 80.3, 877
     - 56.2, 637
     - 66.6, 740
   * - largest abs(Delta)
     - 0.987
     - 0.987
     - 0.984
     - 0.984
   * - NF, high gain (dB)
     - 2.26
     - 2.28
     - 1.43
     - 1.42
   * - power, high gain (mW)
     - 8.64
     - 8.19
     - 10.68
     - 9.89
   * - I(M1), I(M4) (mA)
     - 4.16, 3.74
     - 3.93, 3.55
     - 4.22, 3.77
     - 3.91, 3.48
   * - transient gain, high gain (dB)
     - 12.27
     - 12.24
     - 15.28
     - 15.36
   * - transient gain step (dB)
     - 10.22
     - 10.22
     - 10.15
     - 10.18
   * - settling 100 ns after a toggle (dB)
     - 0.007
     - 0.009
     - 0.004
     - 0.005
   * - mode_tran time on one thread (s)
     - 269
     - 276
     - 283
     - 448

Every binding row holds at the crossings on the extraction with the pad. The least S21 is 12.24 dB at ss_hot_fast_passives, 1.24 dB above the 11 dB limit. Before the pad and the damping network were placed (Lg 8.2 nH, Ls 0.65 nH) the same corner gave 12.96 dB, so the pad's 0.7 dB of loss is seen here as at the locked corners. The power row is stated at tt only, and at ff_cold_slow_passives the supply draws 10.68 mW (``signoff sim`` exits 1 there for that row alone). The mode_tran times were taken while four crossings, the Ebenor 5 model runs and a whole sign-off run of Ebenor 5 shared the 8 cores.

Input capacitance and tank centre
---------------------------------

``make input-match`` prints the input capacitance of M1 from ``benches/input_c.spice`` (source grounded, 2.44 GHz, high gain) on the schematic at tt and on the extraction at the four corners and the four crossings, and the frequency of the S21 peak from ``benches/peak.spice`` on the extraction with the pad at the same corners. It took 88 s. On the schematic at tt C_in is 720.6 fF with 6.72 ohm at the gate, and the extraction's 628.3 fF is 13% lower, as the drawn fingers and their wiring give.

.. list-table::
   :header-rows: 1

   * - Corner
     - C_in of M1 (fF)
     - real part at the gate (ohm)
     - S21 peak (GHz)
     - S21 at the peak (dB)
   * - tt
     - 628.3
     - 4.96
     - 2.444
     - 13.78
   * - ss_hot
     - 611.5
     - 6.25
     - 2.400
     - 14.08
   * - ss_cold
     - 647.6
     - 5.29
     - 2.400
     - 15.16
   * - ff_cold
     - 658.8
     - 3.85
     - 2.482
     - 13.54
   * - ff_hot_low
     - 627.0
     - 4.59
     - 2.476
     - 12.28
   * - ss_hot_fast_passives
     - 608.4
     - 5.06
     - 2.498
     - 12.28
   * - ff_cold_slow_passives
     - 662.5
     - 5.08
     - 2.386
     - 15.36
   * - ss_cold_high
     - 640.4
     - 5.30
     - 2.404
     - 15.40

C_in runs from 608.4 fF at ss_hot_fast_passives to 662.5 fF at ff_cold_slow_passives, 8.5% apart. At those two extremes the worst S11 in band is -17.97 dB and -18.00 dB, and -18.26 dB and -21.40 dB, in high and low gain (the crossings above), so the match holds with over 9 dB of margin across the spread. The tank peak moves from 2.386 to 2.498 GHz, with the fast passives above the band centre and the slow ones below it.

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
     - -7.87 dBm
     - -7.72 dBm
     - 0.16 dB
     - 973
   * - ff_cold
     - -7.19 dBm
     - -7.04 dBm
     - 0.16 dB
     - 983

In low gain (``make lg-twotone``, ``benches/twotone_lg.spice``, the same deck with the mode driver's input at the supply), on the core before the pad, the extracted transistors at tt gave 2.57 dBm against the model's 2.80 dBm in the whole run of ``signoff run signoff/ebenor.toml``, a difference of 0.24 dB. The transistor run took 1143 s on one thread while the whole run shared the 8 cores.

The model reads 0.16 dB above the transistors in high gain at both corners, because its cubic is fitted below 0.3 dB of compression, where the third-order term alone moves the gain. On the core before the pad (Lg 8.2 nH, Ls 0.65 nH) the same comparison gave -8.47 and -7.71 dBm on the transistors and 0.07 and 0.09 dB of difference. The pad takes 0.7 dB of gain ahead of M1, and IIP3 rose by about as much. The two-tone runs took their times while the crossings and Ebenor 5's runs shared the 8 cores.

Power-down at the hot fast crossings
------------------------------------

``make enable-crossings`` runs the enable bench on the extraction with the pad at ff and 85 C with bcs passives, at both ends of the supply (``ff_hot_low`` and ``ff_hot_high``). The off_current row holds at the four locked corners and misses here. Ld returns at the IP's vdd pin, so the pin current holds the coil's share too.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low (1.08 V)
     - ff_hot_high (1.32 V)
   * - off current of the vdd pin, coil included (uA)
     - 1.29
     - 1.48
   * - V(iref) in power-down (mV)
     - 3.32
     - 2.69
   * - wake-up (us)
     - 0.89
     - 0.88
   * - run time on one thread (s)
     - 31
     - 33

Before Ld was returned at the pin, the same bench read the coil apart: at 1.32 V the sink M4 under the followers drew 0.71 uA through the pin and M1 0.77 uA through the cascode group into Ld. The switch holds iref within 3.4 mV of vss, so the leakage is that of M1 and the sink M4 with their gates near 0 V. Neither path is mended in the circuit: pulling the steering and cascode gates low in power-down would cut M1's share and a footer on M4 the sink's, but both change the signal path and the drawn core. The miss stands in ``signoff/pending`` as ``off_current_ff_hot``.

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
