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


Ebenor 5
--------

Ebenor 5 is measured by the same package. Its testbenches follow the data file rules
above, and its post scripts are ``measure.sp4``, ``measure.noise_diff`` and
``measure.balance``, with ``measure.tran`` and ``measure.enable`` shared with Ebenor
2.4. The band is 5.15 to 5.85 GHz with its centre at 5.50 GHz.

Mixed-mode S-parameters (``measure.sp4``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

::

   python3 -m measure.sp4 DIR

The testbench runs a four-port ``.sp`` per mode with a 50 ohm reference at every port.

.. list-table::
   :header-rows: 1
   :widths: 15 20

   * - Port
     - Pin
   * - 1
     - ``rfin_p``
   * - 2
     - ``rfin_n``
   * - 3
     - ``rfout_p``
   * - 4
     - ``rfout_n``

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - File
     - Sweep
     - Contents
   * - ``sp_hg_band.txt``
     - linear, 5.15 to 5.85 GHz, high gain
     - ``frequency s_1_1 s_1_2 ... s_4_4``
   * - ``sp_lg_band.txt``
     - linear, 5.15 to 5.85 GHz, low gain
     - as above
   * - ``sp_hg_wide.txt``
     - logarithmic, 0.1 to 20 GHz, high gain
     - as above
   * - ``sp_lg_wide.txt``
     - logarithmic, 0.1 to 20 GHz, low gain
     - as above

All 16 S-parameters must be present and complex. They are written in row-major order
(``s_1_1 s_1_2 s_1_3 s_1_4 s_2_1`` and so on), although they are read by name. A file
without the columns of one port is refused.

The single-ended network is converted with scikit-rf's ``Network.se2gmm(p=2)``, which
pairs ports 1 and 2 into the mixed-mode input and ports 3 and 4 into the output. With
a as the incident wave of a single-ended port, the differential wave of a pair is
(a_p - a_n)/sqrt(2) and the common-mode wave (a_p + a_n)/sqrt(2). The differential
reference is 100 ohm and the common-mode reference 25 ohm. Sdd is the differential
two-port and Scc the common-mode two-port. The conversion terms (Sdc, Scd) are not
used.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``s21_hg_db``, ``s21_lg_db``
     - least \|Sdd21\| in dB over the band points from 5.15 to 5.85 GHz
   * - ``gain_step_db``
     - \|Sdd21\| in dB at the band point within 1 kHz of 5.50 GHz, high gain less low
       gain
   * - ``s11_hg_max_db``, ``s11_lg_max_db``
     - largest \|Sdd11\| in dB over the band points
   * - ``k_hg_min``, ``k_lg_min``
     - least Rollett K of Sdd over every point of the mode's wide and band sweeps
   * - ``delta_hg_max``, ``delta_lg_max``
     - largest \|Sdd11 Sdd22 - Sdd12 Sdd21\| over the same points
   * - ``k_cm_min``
     - least Rollett K of Scc over every point of both modes and both sweeps
   * - ``k_cm_hg_min``, ``k_cm_lg_min``
     - least Rollett K of Scc over every point of the mode's wide and band sweeps
   * - ``delta_cm_hg_max``, ``delta_cm_lg_max``
     - largest \|Scc11 Scc22 - Scc12 Scc21\| over the same points

Note that ``s21_hg_db`` is the least value over the band, whereas Ebenor 2.4's figure
of the same name is read at the centre.

A band sweep must be monotonic with no step above 1 MHz. It must hold a point within
1 kHz of 5.50 GHz, and points within half its largest step of 5.15 and 5.85 GHz. The
band points are those from 5.15 to 5.85 GHz widened by the same half step. Points
outside them count for K and Delta only. ``sp lin 701 5.15e9 5.85e9`` meets this. A
wide sweep must start at or below 0.1 GHz and stop at or above 20 GHz, within a
relative 1e-6. Note that an ngspice decade sweep stops at its last point below the
stop frequency, so ``sp dec 20 1e8 2e10`` ends at 19.95 GHz and is refused, while
``sp dec 20 2e7 2e10`` ends on 20 GHz.

A swapped output pair leaves every mixed-mode magnitude unchanged and only flips the
sign of Sdd21 and Sdc21, and a file with the input and output pairs exchanged would
report Sdd22 as Sdd11. The port order is therefore checked on the single-ended terms.
At the 5.50 GHz point of each mode's band sweep, all of the following must hold, or
the run is refused:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Fails when
   * - \|S31\| > \|S41\|, \|S42\| > \|S32\|
     - the output pair or the input pair is swapped
   * - \|S31\| > \|S13\|, \|S42\| > \|S24\|
     - the input and output pairs are exchanged

For a network without mode conversion, \|S31\| > \|S41\| holds exactly when
Re(Sdd21 Scc21*) > 0. A design whose common-mode gain comes near Sdd21 in size with a
phase more than 90 degrees away from it is therefore refused as well. The
pseudo-differential halves of Ebenor 5 give Scc21 close to Sdd21. The wide sweeps are
not checked for port order, so they must be driven by the same port sources as the
band sweep of the mode.

An Sdd11 or Sdd21 of exactly zero is refused. Points where Sdd12 Sdd21 or Scc12 Scc21
is zero give an infinite K and are skipped, and a set with no finite K is refused.

``python3 -m measure.touchstone DIR --product ebenor5 --corner C --out build/touchstone``
reads the same four files with the checks above, the port order included, and writes
``ebenor5_lna_C_hg.s4p`` and ``ebenor5_lna_C_lg.s4p``. Each holds the single-ended
four-port of one mode, with its band and wide sweeps merged as in the s2p files of
Ebenor 2.4, in GHz, real and imaginary parts, 50 ohm at every port. The ports are in
the order in_p, in_n, out_p, out_n, which the comment lines state together with the
netlist that the run simulated. The mixed-mode parameters are not written, and
scikit-rf's ``se2gmm(p=2)`` gives them from the file as described above. Without
``--product`` the program writes Ebenor 2.4's s2p files. ``make touchstone`` writes
both products at every corner, and ``make touchstone TOUCHSTONE_FLAGS=--schematic``
writes them from the schematic. The files are generated and are not committed.

Differential noise figure (``measure.noise_diff``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

::

   python3 -m measure.noise_diff DIR [--temp C]

The testbench drives one voltage source ``vsource`` through an ideal balun of
controlled sources, which places +V/2 and -V/2 behind two noisy 50 ohm resistors at
the corner temperature, one on each input pin. The differential EMF is then V, and
the source resistance seen by the amplifier is Rs = 100 ohm. The output is taken
differentially across noiseless loads. The testbench runs
``noise v(rfout_p, rfout_n) vsource lin 3 5.15e9 5.85e9`` in high gain and writes
``wrdata noise.txt inoise_spectrum onoise_spectrum``.

``inoise_spectrum`` is the output density divided by \|v(rfout_p, rfout_n)/V\|, so it
is referred to the differential EMF V of the 100 ohm source. It contains the thermal
noise of both source resistors, 4 k T Rs with Rs = 100 ohm, and

.. math::

   F = 1 + \frac{\mathit{inoise}^2 - 4 k T \cdot 100\,\Omega}{4 k \cdot 290\,\mathrm{K} \cdot 100\,\Omega}

where T is the corner temperature in kelvin. This is ``noise_figure_db`` of
``measure.noise`` with ``rs=100``.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``nf_hg_db``
     - largest 10 log10 F over the rows within 1 kHz of 5.15, 5.50 and 5.85 GHz

All three rows must be present. The temperature is taken as for ``measure.noise``. A
balun that places +V and -V behind the resistors halves the density, which then falls
below the 100 ohm source and is refused as a noiseless source.

Output balance (``measure.balance``)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

::

   python3 -m measure.balance DIR

The testbench runs ``.ac`` at 5.50 GHz with a differential drive and mismatch on, and
writes ``wrdata balance.txt v(rfout_p) v(rfout_n)``. Both columns must be complex, and
there must be a row within 1 kHz of 5.50 GHz. With Vp and Vn the two outputs in that
row:

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Figure
     - Definition
   * - ``balance_gain_db``
     - \|20 log10 \|Vp/Vn\|\|
   * - ``balance_phase_deg``
     - \|arg(-Vp/Vn)\| in degrees, the deviation of the phase difference from 180
       degrees wrapped to -180 to 180

An output of exactly zero is refused.

Mode toggle and enable
~~~~~~~~~~~~~~~~~~~~~~

::

   python3 -m measure.tran DIR --tone 5.5e9 --differential

With ``--differential`` the output is ``v(rfout_p)`` less ``v(rfout_n)`` instead of
``v(rfout)``, so the testbench writes
``wrdata mode_tran.txt v(vs) v(rfout_p) v(rfout_n) v(mode)``. ``v(vs)`` must be the
differential EMF of the balun's source, so that the gain 20 log10(2 A_out / A_vs)
compares two 100 ohm sides. At 5.50 GHz a window holds 28 tone cycles (5.09 ns) and
accepts time steps of at most 18.2 ps. Everything else is as described for
``measure.tran``, and the printed names are the same.

``measure.enable`` reads no output and is shared with Ebenor 2.4. The Ebenor 5 testbench
returns both Ls through the one source ``vreturn`` and feeds the IP's vdd pin through
``vpin``. The load coils return at that pin, so ``i(vpin)`` alone is the IP's supply
current, and the testbench writes ``v(en) v(xboard.iref) i(vreturn) i(vpin)``. A record
that also holds ``i(vcoil)``, from a board that feeds its coils apart, has that current
added to the off current and printed as ``off_coil_ua`` and ``on_coil_ma``.
