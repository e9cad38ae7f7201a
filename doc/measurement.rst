Measurement package
===================

The ``measure`` package turns the data files that the ngspice testbenches write into
the figures of the Ebenor datasheet. Every testbench runs in its own run folder and
writes its vectors there with ``wrdata``. A post script then runs from the project
root as ::

   python3 -m measure.<module> $SIGNOFF_DIR

and prints one line ``name = number`` per figure on stdout. The run folder can also be
left out, in which case ``SIGNOFF_DIR`` is used.


Exit behaviour
--------------

A module prints its figures only when every one of them is known and finite, and then
exits 0. On any bad input (a missing or garbled file, a sweep that does not cover what
is needed, a missing temperature, an unknown option) it prints nothing on stdout,
writes a one-line reason prefixed with the module name to stderr and exits 1. No
default, zero or nan figure is ever printed.

Figures are printed with six significant digits.


Data files
----------

The testbenches must set ``wr_singlescale`` and ``wr_vecnames`` before ``wrdata``. The
first line of a file is then a header of vector names, and every further line is one
row of numbers. A complex vector takes two adjacent columns (real and imaginary part)
under the same name. The first column is the scale (``frequency`` or ``time``).

A file is refused when it has no header, a row whose field count differs from the
header (as a truncated last row does), a non-numeric or non-finite field, or no rows.
A name that repeats apart from its pair is refused as well, because that is what
ngspice writes when ``wr_singlescale`` is not set. Lines that start with ``#`` are
skipped.


S-parameters (``measure.sp``)
-----------------------------

::

   python3 -m measure.sp DIR

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - File
     - Sweep
     - Contents
   * - ``sp_hg_band.txt``
     - linear, 2.400 to 2.4835 GHz, high gain
     - ``frequency s_1_1 s_2_1 s_1_2 s_2_2``
   * - ``sp_lg_band.txt``
     - linear, 2.400 to 2.4835 GHz, low gain
     - as above
   * - ``sp_hg_wide.txt``
     - logarithmic, 0.1 to 10 GHz, high gain
     - as above
   * - ``sp_lg_wide.txt``
     - logarithmic, 0.1 to 10 GHz, low gain
     - as above

Port 1 is the RF input and port 2 the RF output, both with a 50 ohm reference, so
``s_2_1`` is the forward gain. The four S-parameters must be complex.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``s21_hg_db``, ``s21_lg_db``
     - \|S21\| in dB at the band point within 1 kHz of 2.44 GHz, without interpolation
   * - ``gain_step_db``
     - ``s21_hg_db`` less ``s21_lg_db``
   * - ``s11_hg_max_db``, ``s11_lg_max_db``
     - largest \|S11\| in dB over the band points from 2.400 to 2.4835 GHz
   * - ``k_hg_min``, ``k_lg_min``
     - least Rollett K over every point of the mode's wide and band sweeps
   * - ``delta_hg_max``, ``delta_lg_max``
     - largest \|S11 S22 - S12 S21\| over the same points

A band sweep must be monotonic and must hold points within 1 kHz of 2.400, 2.44 and
2.4835 GHz, and no step may exceed 0.5 MHz (``sp lin 168 2.4e9 2.4835e9`` meets this).
Band points outside 2.400 to 2.4835 GHz count for K and Delta but not for S11. A wide
sweep must start at or below 0.1 GHz and stop at or above 10 GHz, within a relative
1e-6. The checks are the functions ``check_band`` and ``check_wide``, which raise
``MeasureError``.

The figures are read from the columns by name and no port order is guessed. A file
whose ports were swapped therefore reads its reverse path as S21, which the S21 row of
the specification will fail. K is read by scikit-rf, which returns an infinite K where
S12 S21 is zero. Such points bound nothing and are skipped, and a sweep with no finite
K at all is refused. An S11 or S21 of exactly zero has no value in dB and is refused
too.

``python3 -m measure.touchstone DIR --corner C --out build/touchstone`` (run for every
corner by ``make touchstone``) reads the same four files with the same checks and writes
``ebenor_lna_C_hg.s2p`` and ``ebenor_lna_C_lg.s2p``, each the band and wide sweep of one
mode merged and sorted by frequency, in GHz, real and imaginary parts, 50 ohm. A band
and a wide point within 1 Hz of each other are kept once, and are refused when their
S-parameters differ by more than 1e-6. The files are generated, record in a comment
whether the run simulated the schematic or the extracted layout, and are not committed.


Noise figure (``measure.noise``)
--------------------------------

::

   python3 -m measure.noise DIR [--temp C] [--rs 50]

The testbench runs ``.noise v(out) vsource lin 1 2.44e9 2.44e9`` and writes
``wrdata noise.txt inoise_spectrum onoise_spectrum``. The input must be driven from a
plain voltage source through an explicit noisy source resistor at the corner
temperature, and the output load must be noiseless (``noisy=0``), because ngspice
ports are noiseless. The input-referred density then contains the source resistor's
own 4kTRs, and

.. math::

   F = 1 + \frac{\mathit{inoise}^2 - 4 k T R_s}{4 k \cdot 290\,\mathrm{K} \cdot R_s}

gives the noise figure against the IEEE source at 290 K. The formula is the library
function ``noise_figure_db(inoise_density, temp_kelvin, rs=50)``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``nf_hg_db``
     - 10 log10 F at the row nearest 2.44 GHz

There must be a row within 1 kHz of 2.44 GHz. T is ``--temp`` in Celsius when given,
otherwise ``SIGNOFF_TEMP``, plus 273.15. With neither, the module refuses to run. An
input noise below the source resistor's own thermal noise (F below 1) is refused,
since it means the source resistor was not noisy or not at the corner temperature. A
matched 3.01 dB pad at 358 K reads 3.49 dB.


Mode toggle transient (``measure.tran``)
----------------------------------------

::

   python3 -m measure.tran DIR [--tone 2.44e9] [--settle 100e-9]

The testbench writes ``wrdata mode_tran.txt v(vs) v(rfout) v(mode)``.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Column
     - Signal
   * - ``time``
     - scale, uneven steps allowed
   * - ``v(vs)``
     - source EMF behind the 50 ohm source resistor
   * - ``v(rfout)``
     - output across the 250 fF and 50 ohm load
   * - ``v(mode)``
     - mode pin, high for high gain

A toggle is a crossing of ``v(mode)`` through (min + max)/2. Exactly two toggles are
needed, the first falling (high gain to low gain) and the second rising. The amplitude
of a signal in a window is a least-squares fit of a constant, a cosine and a sine at
the tone over a whole number of tone cycles, the number nearest 5 ns (12 cycles at
2.44 GHz). The samples are first interpolated onto an even grid with a cubic through
the four nearest samples. Gain is 20 log10(2 A_out / A_vs).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Window
     - Placement
   * - high gain
     - ends where the first toggle's edge leaves the high level (90 % of the swing)
   * - low-gain final
     - ends where the second toggle's edge leaves the low level (10 % of the swing)
   * - high-gain final
     - ends at the end of the record
   * - settle
     - starts ``--settle`` after a toggle's mid-swing crossing

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Definition
   * - ``gain_hg_db``
     - gain in the high-gain window
   * - ``step_db``
     - ``gain_hg_db`` less the gain in the low-gain final window
   * - ``settle_db``
     - largest \|settle-window gain less final gain\| over both toggles, where the
       return to high gain is compared with both the high-gain final window and the
       first high-gain window

The record is refused when the first toggle comes less than one window after its
start, when a settle window would overlap the following final window, or when it ends
before the last settle window plus one more window. Every window needs a time step of
at most a tenth of a tone period (41 ps at 2.44 GHz), so the transient should be run
with a maximum step of about 20 ps. With a settle time of 100 ns and windows of
4.9 ns, a little more than 110 ns is needed between the toggles and after the second
one.


Two-tone intercept (``measure.twotone``)
----------------------------------------

::

   python3 -m measure.twotone FILE --f1 2.440e9 --f2 2.441e9 [--r0 50] [--name iip3_dbm]

The library function is ``iip3_dbm(time, v_source, v_out, f1, f2, r0=50, periods=1)``.
It takes the last ``periods`` beat periods (1/(f2 - f1)) of the record, interpolates
them onto an even grid and reads the tone amplitudes by a DFT at f1, f2, 2f1 - f2 and
2f2 - f1. The available input power per tone is (A_vs/2)²/(2 r0), and the intercept of
each side is Pin + (Pout_fund - Pout_im3)/2 in dBm. The result is the mean in dB of
the lower and upper side. The command line reads the columns ``time v(vs) v(rfout)``
of a wrdata file and prints the figure under ``--name``.

A record shorter than the beat periods is refused, as is an f1 that is not a whole
multiple of f2 - f1, source tones that differ by more than 1 dB, or third-order
products that are not ten times above the numerical floor. The floor is taken from the
source's own content at the product frequencies, and is never less than 1e-9 of the
output tone. The drive should sit about 30 dB below the intercept, where the
compression of the fundamentals moves the result by about 0.01 dB.


Worst corner (``measure.worst``)
--------------------------------

``worst(values, limit)`` takes the values as a mapping of corner to value or as a list
of (corner, value) pairs and returns the (corner, value) pair of the worst corner.
``limit`` is ``"min"``, ``"max"`` or a mapping with ``min`` and ``max`` keys such as a
specification row. For a lower bound the lowest value is the worst, for an upper bound
the highest, and for a two-sided row the value with the least margin to either bound
(nearest to it inside, or farthest past it). On a tie the corner listed first is
returned.
