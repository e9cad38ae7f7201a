Schematic symbols
=================

Both IP tops have an xschem symbol, written by hand in ``xschem/``: ``ebenor_ip.sym`` for Ebenor 2.4 and ``ebenor5_ip.sym`` for Ebenor 5. Each symbol is a plain box of type subcircuit with the format ``@name @pinlist @symname`` and the default instance name x1. A placed symbol therefore netlists as one instance line whose nodes follow the pin order of the subcircuit, ending with the subcircuit's name. No schematic sits behind either symbol, so the subcircuit itself is taken from ``spice/ebenor_ip.spice`` or ``spice/ebenor5/ebenor5_ip.spice``, which the user's deck must include. The symbols are found by adding ``xschem/`` to ``XSCHEM_LIBRARY_PATH``.

The inputs are placed on the left and the outputs on the right. vdd and the load pins are on the top edge, and vss and the source pins on the bottom edge.

Pins
----

The pins are listed in the order of the ``.subckt`` lines. Ebenor 5 has a pair of pins (suffixes ``_p`` and ``_n``) in place of each single-ended RF pin of Ebenor 2.4.

.. list-table::
   :header-rows: 1

   * - Order
     - Ebenor 2.4
     - Ebenor 5
     - Direction
     - Side
   * - 1
     - rfin
     - rfin_p, rfin_n
     - in
     - left
   * - 2
     - src
     - src_p, src_n
     - inout
     - bottom
   * - 3
     - ld
     - ld_p, ld_n
     - inout
     - top
   * - 4
     - rfout
     - rfout_p, rfout_n
     - out
     - right
   * - 5
     - mode
     - mode
     - in
     - left
   * - 6
     - en
     - en
     - in
     - left
   * - 7
     - iref
     - iref
     - in
     - left
   * - 8
     - vdd
     - vdd
     - inout
     - top
   * - 9
     - vss
     - vss
     - inout
     - bottom

Test
----

``tests/test_xschem_symbols.py`` writes, for each top, a schematic that places the symbol once with a labelled wire on every pin, each label a net of its own. It netlists the schematic with xschem in batch, with ``XSCHEM_LIBRARY_PATH`` set to ``xschem/`` and xschem's devices library, and compares the nodes of the instance line with the pins of the ``.subckt`` line, read from the spice file, in order. A copy of ``ebenor_ip.sym`` with rfin and src swapped is written by the test and must be refused by the same comparison. The test also checks each pin's direction against the table above.

xschem 3.4.7 exits with status 10 after writing a correct netlist, so the test judges the netlist alone. It points HOME at a folder of its own, with an empty ``.xschem`` folder made first, so that no user's ``xschemrc`` enters the run. A missing xschem fails the test. ``.ci/run`` installs Debian's xschem where the machine has none and stops when xschem is still not on the path.

Touchstone files
----------------

``make touchstone`` writes the S-parameters of both IPs from the sp bench on the extraction, for both modes at tt, ss_hot, ss_cold and ff_cold, under ``build/touchstone/``. They are generated and never committed.

.. list-table::
   :header-rows: 1

   * - IP
     - File
     - Ports, 50 ohm each
   * - Ebenor 2.4
     - ``ebenor_lna_CORNER_MODE.s2p``
     - 1 the board input ahead of Lg, 2 rfout with its 250 fF load
   * - Ebenor 5
     - ``ebenor5_lna_CORNER_MODE.s4p``
     - 1 in_p and 2 in_n ahead of each Lg, 3 out_p and 4 out_n with their 250 fF loads

MODE is hg or lg. The comment lines of each file name the corner, the mode and whether the netlist was the extracted layout or the schematic. Mixed-mode parameters of the s4p follow from scikit-rf's ``se2gmm(p=2)``, which pairs ports 1 and 2 and ports 3 and 4, as the project's own measurement does (doc/measurement.rst).
