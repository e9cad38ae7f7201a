Behavioural model
=================

``veriloga/ebenor_lna.va`` stands for the amplifier together with its application circuit, from the 50 ohm port to rfout. Its pins are those of the transistor benches (rfport, rfout, mode, vdd, vss), so a bench drives the model and the transistors in the same way and loads both with 250 fF and 50 ohm. OpenVAF compiles it in ``make build`` to ``build/veriloga/ebenor_lna.osdi``. It is continuous in time and uses no event or delay functions.

The same module serves both IPs. Ebenor 2.4 is one instance. Ebenor 5 is the subcircuit ``ebenor5_model`` of ``veriloga/ebenor5_model.spice`` (pins rfport_p, rfport_n, rfout_p, rfout_n, mode, vdd, vss), two instances of the module, one a half, that share mode, vdd and vss and one fitted card (``ebenor5_half``). Each IP's band constants are one record of ``model/fit.py``, and the fit applies the same equations to both.

.. list-table::
   :header-rows: 1

   * - Record
     - ``f0``
     - ``l_tank``
     - Fitting band
     - Mixer load a port
   * - ``fit.EBENOR`` (Ebenor 2.4)
     - 2.44 GHz
     - 3 nH
     - 2.3 to 2.6 GHz
     - 250 fF
   * - ``fit.EBENOR5`` (one half of Ebenor 5)
     - 5.50 GHz
     - 4 nH
     - 5.0 to 6.0 GHz
     - 250 fF

Equations
---------

Each mode has its own parameter set, with the suffix ``_hg`` or ``_lg``. The mode pin blends the two sets with

.. math::

   h = \tfrac{1}{2}\left(1 + \tanh\frac{V_{mode} - V_{dd}/2}{0.05\,V_{dd}}\right), \qquad p = h\,p_{hg} + (1 - h)\,p_{lg}

so h is 1 in high gain (mode at vdd) and 0 in low gain.

.. list-table::
   :header-rows: 1

   * - Part
     - Equation
     - Parameters
   * - input
     - series R, L and C from rfport to ground, v is the voltage on C
     - ``r_in``, ``l_in``, ``c_in``
   * - gain
     - a current gm (v - a3 v^3 - b3 q^3) into the tank, with q = (dv/dt) / (2 pi f0)
     - ``gm``, ``a3``, ``b3``, ``f0`` (the product's centre)
   * - tank
     - parallel R, C and the product's ``l_tank`` to ground, with a white noise current
     - ``r_tank``, ``c_tank``, ``l_tank``, ``noise`` (A2/Hz)
   * - output
     - an ideal buffer of the tank voltage behind a series R, L and C to rfout
     - ``r_out``, ``l_out`` (at least 0), ``c_out``

For a tone of complex amplitude V on C, the gain current's fundamental is gm V (1 - 3/4 (a3 + j b3) abs(V)^2), so a3 sets the amplitude compression (AM-AM) and b3 the phase shift (AM-PM). The input impedance is unilateral, so S11 depends on the input parameters alone, and S22 on the output parameters alone.

Fit
---

``model/fit.py`` fits each mode from transistor runs at the same corner:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Fitted from
     - Method
   * - ``r_in``, ``l_in``, ``c_in``
     - S11, 2.3 to 2.6 GHz, 61 points
     - linear least squares on the input impedance, with R taken as its mean real part
   * - ``r_out``, ``l_out``, ``c_out``
     - S22 with the 250 fF taken out
     - the same two-term least squares for a series R, L and C. Where the inductive term fits below zero, L is held at zero and C is fitted alone
   * - ``gm``, ``r_tank``, ``c_tank``
     - abs(S21) in dB, 2.3 to 2.6 GHz
     - ``scipy.optimize.least_squares`` on the logarithms of the three parameters
   * - ``noise``
     - the ``.noise`` output density at 2.44 GHz in the same mode
     - the density less the source resistor's share through the fitted gain, over the tank's transfer to rfout
   * - ``a3``, ``b3``
     - a single-tone record at 2.44 GHz in the same mode, one level of available power every 6 or 8 ns (table below)
     - the complex gain of each level against the smallest one, fitted by a line through the origin in abs(V)^2 over the levels at or below -24 dBm that lie within 0.3 dB of the smallest, with the mode's own fitted input network

Each mode has its own compression record, in ``model/bench.py`` (``LEVELS_DBM``):

.. list-table::
   :header-rows: 1

   * - Mode
     - Levels (dBm)
     - Fitted for the cubic
   * - high gain
     - -55, -40, -36, -33, -30, -27, -24, -21, -18, -15
     - -40 to -24 against -55
   * - low gain
     - -40, -30, -24, -13, -10, -7, -5
     - -30 and -24 against -40

The levels above -24 dBm step by 3 dB to past the mode's 1 dB point, and the low-gain record closes at -5 dBm. On the extraction with the pad, the 1 dB point lies highest at ff_cold, at -17.8 dBm in high gain and -7.0 dBm in low gain.

Each level holds for 6 ns, and its gain is read over its last 8 cycles, ending 0.5 ns before the next step. Levels of low gain above -24 dBm hold for 8 ns, because the bias still drifts there after a step. A record of 12 ns levels at ss_cold showed the small levels' gain within 0.003 dB of its value at 12 ns once 2 ns had passed, while low gain's -7 dBm level still moved by 0.03 dB between 6 and 12 ns. The records are 60 ns in high gain and 50 ns in low gain, against 144 and 84 ns before. The figures of the model bench before and after that change, on the same extraction (the core before the pad, with Lg 8.2 nH and Ls 0.65 nH), from ``signoff sim signoff/ebenor.toml model --corner C --samples 0``:

.. list-table::
   :header-rows: 1

   * - Figure (dBm)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - iip3_hg, 12 ns levels
     - -8.413
     - -9.123
     - -10.389
     - -7.632
   * - iip3_hg, now
     - -8.382
     - -9.098
     - -10.339
     - -7.605
   * - iip3_lg, 12 ns levels
     - 2.804
     - -0.250
     - -1.513
     - 4.803
   * - iip3_lg, now
     - 2.752
     - -0.218
     - -1.497
     - 4.868
   * - p1db_hg, 12 ns levels
     - -19.518
     - -20.109
     - -20.987
     - -18.648
   * - p1db_hg, now
     - -19.465
     - -20.069
     - -20.954
     - -18.572
   * - p1db_lg, 12 ns levels
     - -9.018
     - -10.814
     - -11.877
     - -7.623
   * - p1db_lg, now
     - -8.991
     - -10.788
     - -11.854
     - -7.568

Every figure moves by 0.076 dB or less, and the magnitude of each fitted cubic (a3 + j b3) by 0.065 dB or less. With 6 ns holds for every level, p1db_lg at ff_cold moved by 0.107 dB, which is why low gain's upper levels hold longer.

The levels near and past the 1 dB point are recorded but never fitted, because a cubic drawn through them misstates the third-order products. In low gain the gain moves by less than 0.3 dB up to about -11 dBm at tt, where terms above the third already move it: at -13 dBm it falls by 0.16 dB, where the cubic read at -24 dBm gives 0.12 dB. The cubic is therefore read at or below -24 dBm (``fit.CUBIC_TOP_DBM``) in both modes. In high gain the -21 dBm level falls by 0.300 dB (ff_cold) to 0.59 dB (ss_cold) on the schematic, so the limit leaves its cubic as it was at the four corners. The two modes have different cubics: M1 carries the same signal in both, but in low gain the tank carries about 10 dB less, and the gain falls by 1 dB about 10 dB later at the input, so most of the high-gain compression comes after M1.

The 1 dB point of each mode (``fit.compression_point``) is the available power where the gain has fallen by 1 dB from that of the record's smallest level, interpolated linearly in dBm between the two levels around the first such fall. On the schematic at the four corners, this reading with 3 dB steps lies between 0.01 dB above and 0.27 dB below the one from 1 dB steps. A record whose gain never falls by 1 dB stops the bench with an error that names the record; the point is never extrapolated.

A fit that finds no series resonance at the input, no positive series R and C at the output, no noise above the source's, or fewer than two levels within 0.3 dB stops with an error.

The output branch carries a series L because a source follower's output is inductive at 5.50 GHz: Ebenor 5's branch behind the 250 fF reads +1.1 to +4.2 ohm from 5.3 to 5.9 GHz at ss_cold on the extraction, where a series R and C fit finds no positive C. Ebenor 2.4's output is nearly capacitive at 2.44 GHz, and its fit now gives an L of 0.09 to 0.35 nH (1.4 to 5.4 ohm at 2.44 GHz) in both modes at the four corners. Its model rows before and after the change, from ``signoff run signoff/ebenor.toml`` on the extraction with the pad:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - ``s21_err_db``, series R and C
     - 0.00100
     - 0.00132
     - 0.00106
     - 0.00060
   * - ``s21_err_db``, series R, L and C
     - 0.00081
     - 0.00124
     - 0.00090
     - 0.00037
   * - fitted ``l_out_hg`` (nH)
     - 0.228
     - 0.091
     - 0.168
     - 0.308

The intercepts do not move (iip3_hg -7.72, -8.55, -9.71 and -7.04 dBm, iip3_lg 2.33, -0.13, -1.60 and 2.80 dBm, the same to 0.001 dB), because the cubic is read through the input network alone.

The low-gain cubic rests on gain changes of 0.01 to 0.05 dB, near the size of ngspice's default relative tolerance of 1e-3. A run with reltol of 5e-4 on both records gave iip3_lg of -0.77 dBm at tt against 2.82 dBm with the default, while ss_hot and ff_cold moved by under 0.03 dB. The records keep the default, and iip3_lg is read as good to a few dB at tt, well above its -12 dBm row.

Model bench
-----------

The bench ``model`` in ``signoff/ebenor.toml`` is the command ``python3 -m model.bench`` (``model/bench.py``), run once at each corner with ``cell = "ebenor_lna"``. In the run's own folder it writes and runs, one after the other:

#. the transistor decks, each including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (the extraction at that corner) with the board of ``benches/board.spice``: S-parameters in both modes from 2.3 to 2.6 GHz and at 2.400 and 2.4835 GHz, the output noise at 2.44 GHz, and the compression record of each mode (``transistor_compression_hg.txt`` with the board's drive at 0, ``transistor_compression_lg.txt`` with it at the supply, so that the board's inverter selects the mode as in ``benches/sp.spice``),
#. the fit, whose parameters it writes to ``model_parameters.json`` for reading only,
#. the model decks: S-parameters in both modes over the same points, and a two-tone of -35 dBm a tone at 2.440 and 2.441 GHz for 1.05 us with a 10 ps step, in high gain and then in low gain.

It prints ``s21_err_db``, the largest of the four differences of abs(S21) in dB between model and transistors at 2.400 and 2.4835 GHz in both modes, ``iip3_hg_dbm`` and ``iip3_lg_dbm``, read by ``measure.twotone`` from the model's two-tone in each mode, and ``p1db_hg_dbm`` and ``p1db_lg_dbm``, the 1 dB point of each mode's transistor record. Nothing is shared with another bench or kept for a later run. A failed simulation or fit makes the command exit with an error.

With 12 ns levels the whole bench took 7 min 41 s at ss_cold on one thread on the extraction, and 10 min 41 s with the planted sink fault, while other runs shared the machine; in the faults check of a clean CI run the faulted one passed its 20 minute cap. With the records above and the pad in place, ``signoff sim signoff/ebenor.toml model --corner ss_cold --samples 0`` took 3 min 50 s, and 3 min 46 s on a copy with the sink fault patched in, the two run side by side on an otherwise idle machine. Most of the time is in the two records: the levels past the 1 dB point take two to three times the steps of a small level, and the model's two-tone takes about 1 s a mode.

.. list-table:: Model bench on the schematic
   :header-rows: 1

   * - Corner
     - ``iip3_hg_dbm``
     - ``iip3_lg_dbm``
     - Transistor two-tone, low gain
     - ``p1db_hg_dbm``
     - ``p1db_lg_dbm``
     - ``s21_err_db``
   * - tt
     - -6.71
     - 4.65
     - 4.62
     - -17.71
     - -7.32
     - 0.0014
   * - ss_hot
     - -7.48
     - 1.51
     - 1.49
     - -18.27
     - -9.30
     - 0.0016
   * - ss_cold
     - -8.71
     - 0.27
     - 0.24
     - -19.62
     - -9.94
     - 0.0013
   * - ff_cold
     - -6.02
     - 6.96
     - 7.51
     - -17.18
     - -6.19
     - 0.0010

.. list-table:: Model bench on the extraction, ``signoff run signoff/ebenor.toml``
   :header-rows: 1

   * - Corner
     - ``iip3_hg_dbm``
     - ``iip3_lg_dbm``
     - ``p1db_hg_dbm``
     - ``p1db_lg_dbm``
   * - tt
     - -8.41
     - 2.80
     - -19.52
     - -9.02
   * - ss_hot
     - -9.12
     - -0.25
     - -20.11
     - -10.81
   * - ss_cold
     - -10.39
     - -1.51
     - -20.99
     - -11.88
   * - ff_cold
     - -7.63
     - 4.80
     - -18.65
     - -7.62

On the extraction the transistor two-tone in low gain gives 2.57 dBm at tt (doc/outside_ci.rst). The transistor two-tone in low gain was run once on the schematic with the tones of the model's two-tone and the drive at the supply, outside CI. Had the cubic been fitted over every level of the record within 0.3 dB, low gain's intercept would have come out 1.3 dB lower at tt and 3.0 dB lower at ff_cold, and the same at ss_hot and ss_cold.

Ebenor 5
--------

For a symmetric four-port, Sdd11, Sdd21 and Sdd22 against 100 ohm equal the half circuit's S11, S21 and S22 against 50 ohm with the symmetry plane at AC ground. The half's card is therefore fitted with the equations above from the transistors' Sdd, with the record ``fit.EBENOR5``.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Fitted from
   * - input, gain and output
     - Sdd11, Sdd21 and Sdd22 of the extracted four-port, 5.0 to 6.0 GHz, 101 points, each mode (``measure.sp4.mixed_mode``)
   * - ``noise``
     - the differential ``.noise`` output density at 5.50 GHz divided by the square root of 2, since the halves' noise is uncorrelated, less one half's source share
   * - ``a3``, ``b3``
     - a differential single-tone staircase at 5.50 GHz in each mode. Each half sees half of the differential EMF through its own 50 ohm, so the cubic is fitted on half of the amplitude

The model holds for differential signals only. Its common mode is the half's differential response, while the transistors' common mode also sees the shared bias, the damping network and the pads, so no common-mode figure is read from it. It carries no mismatch, and the balance rows are judged on the transistors alone.

The bench ``model`` in ``signoff/ebenor5.toml`` is the command ``python3 -m model.bench5`` (``model/bench5.py``) with ``cell = ["ebenor5_lna", "rf_esd"]`` and the joined top ``ebenor5_ip`` included. It runs the four-port sp, the noise and the two staircases on the extraction, fits, and runs the model's four-port sp at 5.15 and 5.85 GHz and a differential two-tone of -35 dBm a tone at 5.500 and 5.501 GHz for 1.02 us with a 5 ps step in each mode. It prints ``s21_err_db`` (the largest of the four differences of abs(Sdd21)), ``iip3_hg_dbm`` and ``iip3_lg_dbm`` (against the differential source's available power), and ``compression_hg_db`` and ``compression_lg_db``, the gain change at the top level of each staircase, which shows how far the record reaches.

.. list-table::
   :header-rows: 1

   * - Record
     - High gain levels (dBm)
     - Low gain levels (dBm)
     - Hold
     - Largest step
   * - short, in the bench
     - -45, -42, -39, -36, -33, -30
     - -40, -30, -24, -18
     - 3 ns
     - 5 ps
   * - long, outside CI (``make model5-records CORNER=ss_cold``)
     - -60 to -27 in 10 levels
     - -50 to -15 in 9 levels
     - 12 ns
     - 2.5 ps

Ebenor 5 has no compression-point rows, so no level needs to pass the 1 dB point. The lowest levels keep three points under 0.3 dB of compression even with the sink fault below, whose followers compress 0.7 dB at -30 dBm at ss_cold. Each level is read over its last 8 cycles, ending 0.5 ns before the next step, as for Ebenor 2.4.

The short record was chosen against the long one at ss_cold, the corner with the least headroom, on the extraction before the tank resistor was lengthened from 4.5 to 5 um (``signoff sim`` of copies of the bench at ss_cold, one thread each). The long record gave -10.374 dBm.

.. list-table::
   :header-rows: 1

   * - Record tried
     - ``iip3_hg_dbm`` at ss_cold
     - Against the long record
   * - 4 ns holds, 7 and 5 levels, 5 ps
     - -10.316
     - 0.058 dB
   * - 3 ns holds, 7 and 5 levels, 5 ps
     - -10.355
     - 0.019 dB
   * - 3 ns holds, 6 and 4 levels, 5 ps (the bench's)
     - -10.341
     - 0.033 dB
   * - 2.5 ns holds, 7 and 5 levels, 5 ps
     - -13.094
     - 2.72 dB
   * - 4 ns holds, 7 and 5 levels, 10 ps
     - -10.118
     - 0.256 dB

A 2.5 ns hold leaves the read window 0.05 ns after the ramp between levels, before the tank has settled, and a 10 ps step moves the cubic by a quarter of a dB, as it did for Ebenor 2.4. On the final extraction, the long record (``make model5-records CORNER=ss_cold``, 13 min 20 s on one thread while other runs shared the machine) gives iip3_hg of -11.118 dBm and iip3_lg of -1.820 dBm at ss_cold, against -11.091 and -1.795 dBm from the bench's record, 0.027 and 0.025 dB apart.

The figures on the extraction, from ``signoff run signoff/ebenor5.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - ``s21_err_db``
     - ``iip3_hg_dbm``
     - ``iip3_lg_dbm``
     - fitted ``l_out_hg`` (nH)
   * - tt
     - 0.00077
     - -9.74
     - -0.40
     - 0.173
   * - ss_hot
     - 0.00123
     - -9.94
     - -0.88
     - 0.034
   * - ss_cold
     - 0.00080
     - -11.09
     - -1.80
     - 0.199
   * - ff_cold
     - 0.00077
     - -9.19
     - 0.06
     - 0.276

To check the half cubic on the transistors, ``make twotone5-tt`` drives the extraction with a differential two-tone of -35 dBm a tone at 5.500 and 5.501 GHz through the bench balun in high gain, for 1.02 us with a 5 ps step (``benches/ebenor5/twotone.spice``), and ``measure.twotone`` reads the last beat period against the 100 ohm source. It gives -9.88 dBm at tt, 0.14 dB under the model's -9.74 dBm, as Ebenor 2.4's model reads 0.16 dB above its transistors (doc/outside_ci.rst). The run took 21 min 33 s on one thread while other runs shared the machine.

With the first follower (2.0 mA a half, Rq 503 ohm) the same bench gave iip3_hg of -13.37, -13.40, -14.86 and -13.04 dBm at tt, ss_hot, ss_cold and ff_cold, below the -12 dBm row. The tank voltage compressed by 0.12 dB at -24 dBm where the output compressed by 0.78 dB, so the followers set the intercept, and they were mended (doc/failures.rst).

The planted fault ``tests/faults/ebenor5_sink_quarter_width.patch`` draws both sinks with 1.2 um fingers instead of 4.8 um. Its model bench gives iip3_hg of -16.94, -17.13, -19.15 and -16.89 dBm at the four corners, and the faults check of ``signoff run signoff/ebenor5.toml`` catches it on iip3_hg. model_s21 stays met under the fault (0.0005 to 0.0008 dB), since the small-signal response barely moves.

``signoff sim signoff/ebenor5.toml model --corner ss_cold --samples 0`` took 79 s on one thread, and 64 s on a copy with the sink fault patched in, the two run side by side while other runs shared the machine. Most of it is in the two staircases. The cap is 10 minutes.

Tests
-----

``tests/test_model_fit.py`` recovers the parameters of a synthetic resonant response in each mode, and of an inductive output branch with Ebenor 5's record, where Ebenor 2.4's record misses, recovers planted cubics of known sign and size from a synthetic compression record (a factor of two or a flipped sign falls outside its bounds), gives the two modes in both orders, and feeds a truncated and a garbled record, which must fail. For the 1 dB point it recovers a planted point within 0.01 dB from levels in rising and in falling order and the point of a plain cubic within 0.3 dB, and fails a record whose gain falls by only 0.9 dB or rises, and levels or gains that are repeated, not numbers, zero or too few. It writes a record for each mode with different cubics, input networks and 1 dB points and reads them with ``model.bench.compression_fits``, which must return each in its own mode, keeps levels above -24 dBm off the cubic, and fails a truncated, garbled or missing low-gain record and one that never falls by 1 dB, naming it. It also runs the compiled model in ngspice and compares its S-parameters with the equations that the fit uses.

``tests/test_model_bench5.py`` builds a symmetric four-port from a known half and checks that its Sdd is the half, that the half fit recovers every parameter from it and divides the differential noise by the square root of 2, that a half cubic planted in a differential staircase is recovered (read on the whole differential EMF it would come out four times too large), that a truncated staircase fails with the name of its record, and that ``ebenor5_model`` compiled in ngspice gives the half's equations as Sdd.
