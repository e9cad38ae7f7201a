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
     - a single-tone record at 2.44 GHz in high gain, 11 levels from -55 to -18 dBm of available power, 12 ns each
     - the complex gain of each level against the smallest one, fitted by a line through the origin in abs(V)^2 over the levels within 0.3 dB of the smallest

The levels near and past the 1 dB point are recorded but never fitted, because a cubic drawn through them misstates the third-order products. The low-gain set takes its cubic from the high-gain record, since M1 and its input network carry the same signal in both modes. A fit that finds no series resonance at the input, no noise above the source's, or fewer than two levels within 0.3 dB stops with an error.

Model bench
-----------

The bench ``model`` in ``signoff/ebenor.toml`` is the command ``python3 -m model.bench`` (``model/bench.py``), run once at each corner with ``cell = "ebenor_lna"``. In the run's own folder it writes and runs, one after the other:

#. the transistor decks, each including ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` (the extraction at that corner) with the board of ``benches/board.spice``: S-parameters in both modes from 2.3 to 2.6 GHz and at 2.400 and 2.4835 GHz, the output noise at 2.44 GHz, and the compression record,
#. the fit, whose parameters it writes to ``model_parameters.json`` for reading only,
#. the model decks: S-parameters in both modes over the same points, and a two-tone of -35 dBm a tone at 2.440 and 2.441 GHz in high gain for 1.05 us with a 10 ps step.

It prints ``s21_err_db``, the largest of the four differences of abs(S21) in dB between model and transistors at 2.400 and 2.4835 GHz in both modes, and ``iip3_hg_dbm``, read by ``measure.twotone`` from the model's two-tone. Nothing is shared with another bench or kept for a later run. A failed simulation or fit makes the command exit with an error.

One run at tt took 157 s on one thread while two other simulations shared the machine, 144 s of it in the transistor compression record. The model's two-tone takes about 1 s.

Tests
-----

``tests/test_model_fit.py`` recovers the parameters of a synthetic resonant response in each mode, recovers planted cubics of known sign and size from a synthetic compression record (a factor of two or a flipped sign falls outside its bounds), gives the two modes in both orders, and feeds a truncated and a garbled record, which must fail. It also runs the compiled model in ngspice and compares its S-parameters with the equations that the fit uses.
