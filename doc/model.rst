Behavioural model
=================

``veriloga/ebenor_lna.va`` stands for the amplifier together with its application circuit, from the 50 ohm port to rfout. Its pins are those of the transistor benches (rfport, rfout, mode, vdd, vss), so a bench drives the model and the transistors in the same way and loads both with 250 fF and 50 ohm. OpenVAF compiles it in ``make build`` to ``build/veriloga/ebenor_lna.osdi``. It is continuous in time and uses no event or delay functions.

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
     - ``gm``, ``a3``, ``b3``, ``f0`` = 2.44 GHz
   * - tank
     - parallel R, C and a 3 nH inductor to ground, with a white noise current
     - ``r_tank``, ``c_tank``, ``l_tank``, ``noise`` (A2/Hz)
   * - output
     - an ideal buffer of the tank voltage behind a series R and C to rfout
     - ``r_out``, ``c_out``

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
   * - ``r_out``, ``c_out``
     - S22 with the 250 fF taken out
     - the same for a series R and C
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

A fit that finds no series resonance at the input, no noise above the source's, or fewer than two levels within 0.3 dB stops with an error.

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

Tests
-----

``tests/test_model_fit.py`` recovers the parameters of a synthetic resonant response in each mode, recovers planted cubics of known sign and size from a synthetic compression record (a factor of two or a flipped sign falls outside its bounds), gives the two modes in both orders, and feeds a truncated and a garbled record, which must fail. For the 1 dB point it recovers a planted point within 0.01 dB from levels in rising and in falling order and the point of a plain cubic within 0.3 dB, and fails a record whose gain falls by only 0.9 dB or rises, and levels or gains that are repeated, not numbers, zero or too few. It writes a record for each mode with different cubics, input networks and 1 dB points and reads them with ``model.bench.compression_fits``, which must return each in its own mode, keeps levels above -24 dBm off the cubic, and fails a truncated, garbled or missing low-gain record and one that never falls by 1 dB, naming it. It also runs the compiled model in ngspice and compares its S-parameters with the equations that the fit uses.
