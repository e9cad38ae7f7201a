Layout
======

The core is drawn by ``layout/ebenor_lna.py`` with klayout.db and the kit's PCells (nmos, pmos, cmim, rppd, ptap1, ntap1 and via_stack). ``make layout`` writes ``build/gds/ebenor_lna.gds``, which is built in CI and never committed. The three coils are not drawn. The script has one function for each block and a top function that places the blocks and draws the straight wires between them. ``make layout-plot`` draws ``doc/figures/layout.png`` from the GDS. Each child cell of ``ebenor_lna`` is outlined with a dashed line and named at its centre, and the legend shows the drawn metals, MIM, GatPoly, Activ and NWell in the colours of the kit's layer properties. Vias, implants and marker layers are drawn but not listed.

.. figure:: figures/layout.png
   :width: 100%

   The drawn core, from ``make layout-plot`` (``layout/plot_layout.py`` on ``build/gds/ebenor_lna.gds``).

Floorplan
---------

.. list-table::
   :header-rows: 1

   * - Block
     - Function
     - Devices
     - Size (um)
   * - input device and bias
     - ``draw_input``
     - Cin, M1, MB, MR, Rb, Rn, Cb
     - 126.2 by 64.4
   * - cascode group and mode driver
     - ``draw_cascode``
     - M2, Msl, Msd, two inverters, two 2 pF bypass caps
     - 107.5 by 40.7
   * - load, follower and output
     - ``draw_load``
     - Ct, Rq, M3, M4, Cout
     - 131.2 by 52.8
   * - supply damping
     - ``draw_damping``
     - three cap_cmim plates and one rppd in series, from vdd to vss
     - 253.6 by 30.0

The input block sits at the lower left with Cin on its left edge and the M1 row along its top. The cascode block is mirrored and placed 1.5 um above the M1 row, so the cascode array sits directly over M1 and its two bypass caps over Cin. The load block is flipped about its horizontal axis and placed to the right, so its ld spine lies level with the ld band of the cascode array. The supply damping strip runs along the top edge, 1 um above the cascode block and the upper decoupling plates. The core measures 261.4 by 145.1 um (37,925 um2).

Supply damping
--------------

The damping network (``spice/lna_damping.spice``) is 10.0 pF of cap_cmim in series with 22.0 ohm of rppd from vdd to vss. Its three plates of 77 by 28.8 um sit in a row with their top plates on vdd. A gap of 10.8 um is left between the first and second plates, over the mode and vdd pins of the cascode block, so that these pins can still be reached from above on Metal3 and Metal4. Only a Metal5 link between the bottom plates along the top edge of the strip and the TopMetal2 bar cross it.

The rppd is 15 um wide and 1 um long, turned so that its width runs up the strip beside the last plate. At tt it measures 21.99 ohm (an ngspice operating point on the kit's rppd model with the typical resistor corner: 260 ohm per square and 35 ohm um at each end). Its plate end joins the bottom plates on Metal5, and its vss end is joined by a Metal5 tab, 2.1 um wide, to the bottom plate of the decoupling bank under it. A ptap of 1 by 15 um on the vss end ties the substrate under the resistor, and the extraction puts the rppd's bulk terminal on vss.

The values are set by two constants in ``layout/ebenor_lna.py``, which must agree with the subcircuit, since LVS compares them. ``DAMPING_PLATE`` gives the width and length of each plate, and ``DAMPING_RESISTOR`` the width and length of the rppd. The plate length sets the capacitance (57.6 um gives 20 pF, and the strip grows with it), and the rppd width sets the resistance at 1 um of length (22 um gives 15 ohm at tt). Every plate stays under the kit's largest MIM device of 5,625 um2 at 20 pF.

Pad cell and joined top
-----------------------

The pad cell ``rf_esd`` (ports pad, vdd and vss) is drawn by ``layout/pads.py`` from the kit's esd PCell: a diodevdd_2kv turned over on the left and a diodevss_2kv on the right, so that their pad combs meet in the middle. A Metal3 strap joins the pad combs and rises through a via stack to a TopMetal1 bar that leaves by the cell's right edge. vdd runs on Metal3 over the comb of diodevdd_2kv and across the top onto the guard ring of diodevss_2kv, and vss likewise across the bottom. The labels are on Metal3 with purpose 25, because the cell's LVS runs through the kit's KLayout deck. The cell measures 904.76 um2.

Magic cannot extract the ESD diodes, so the cell names its own extraction, ``spice/rf_esd_extracted.spice``: the two kit diodes and the wiring capacitance that Magic finds between its ports (pad to vdd 13.85 fF, pad to vss 16.03 fF, vdd to vss 27.33 fF). An .ac run on that netlist reads 84.6 fF at the pad at tt, 87.5 fF at ss_hot and 81.1 fF at ff_cold.

``layout/ebenor_lna.py`` also writes the joined top ``ebenor_ip``: the core, one ``rf_esd`` 3 um to the left of the core's rfin pin with a TopMetal1 wire across, and the pad cell's supplies taken under the core's bottom edge, vdd on TopMetal2 and vss on Metal3. The script finds rfin and the supply nets from the core's own labels, so the joined top follows the core when it changes. Its extraction is written by ``make ip-extracted`` (``layout/ip_extracted.py``) from the core's Magic extraction, the pad cell's own netlist and the capacitance of the top cell's wires to the substrate. ``signoff/ebenor_core.toml`` judges the core, the pad cell and the joined top for DRC, LVS and extraction, and runs the rule script on both the core and the joined top.

Matching
--------

M1 is one row of 80 single 4 um fingers. MB's two fingers and the replica MR sit at its centre in their own diffusions, because their sources are on vss and M1's on src. The row reads, from the left: dummy, 40 fingers of M1, dummy, MB, MB, dummy, MR, dummy, 40 fingers of M1, dummy. Every gate of M1 is contacted at both ends.

M2, Msl and Msd share one diffusion whose source columns are all node x. The 34 fingers of 8 um are placed symmetrically about the centre of the row (d is Msd, l is Msl, M is M2)::

    dlMddlllMddllddMl lMllddllddMlllddMld

The row starts and ends on a drain column on vdd, so each end finger of Msd owns its outer drain and every other drain column is shared by two fingers on the same net. The gates of equal neighbours share a poly bar above the row, and each gate net (vdd, gate_load, gate_dump) runs on its own Metal2 track. The gates of the cascode array are contacted at the top end only, since node x takes the bottom end.

Every dummy is a one-finger device in its own diffusion with gate, source, drain and body on vss, so LVS drops it. The extraction keeps the dummies as vss-to-vss devices.

Wiring
------

.. list-table::
   :header-rows: 1

   * - Net
     - Drawing
   * - x
     - Metal2 and Metal3 bands along the top of the M1 row and the bottom of the cascode array, joined by a 20.5 um wide bridge across the 1.5 um gap
   * - src
     - Metal2 and Metal3 collector under the M1 row and a 17.4 um wide stripe to the bottom edge
   * - ld
     - TopMetal1 band over the cascode array and a 26.9 um straight run on TopMetal1 to the tank's spine
   * - rfin
     - Metal5 bottom plate of Cin with a strip on the left edge
   * - rfout
     - TopMetal1 and Metal5 strip on the right edge, beside Cout
   * - vdd
     - TopMetal2 trunk, 3 um wide, through the load's Metal5 plane, with branches to the cascode block and to the gate of MR, and up to a 3 um TopMetal2 bar over the damping plates
   * - vss
     - ptap rows beside every NMOS row, Metal2 and Metal3 rails in each block, joined by a Metal3 strip and a Metal4 run under the x bridge
   * - nbias
     - Metal4, from the 2 pF filter under the input block to the sink's gate strap over the load

Ports
-----

The port labels are on metal in the top cell, in the order of the schematic's subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Metal
     - Place
   * - rfin
     - TopMetal1
     - left edge
   * - src
     - Metal3
     - bottom edge, under the M1 row
   * - ld
     - TopMetal1
     - band over the cascode array
   * - rfout
     - TopMetal1
     - right edge
   * - mode
     - Metal3
     - top of the cascode block, in the channel through the damping strip
   * - iref
     - Metal3
     - bottom edge
   * - vdd
     - Metal4
     - top of the cascode block, in the channel through the damping strip
   * - vss
     - Metal3
     - strip between the input and load blocks

Rule checks
-----------

The kit's KLayout deck, LVS and the extraction run in ``signoff run signoff/ebenor_core.toml``. ``layout/rules.py`` measures two of the kit's rules on the GDS with klayout.db and prints two figures, which that configuration holds at zero:

- ``lu_b_far_area_um2`` is the N+ active outside NWell that lies more than 20 um from a ptap (LU.b).
- ``wide_space_violations`` counts the spacings beside wide lines that are closer than the rule (Metal1 wider than 0.3 um: 0.22 um, Metal2 to Metal5 wider than 0.39 um: 0.24 um, over a run above 1 um, 0.6 um where width and run pass 10 um, TopMetal2 wider than 5 um over a run above 50 um: 5 um).

Its tests in ``tests/test_layout_rules.py`` draw small cases with a known answer (``tests/cases/rules/``) and feed it a missing, a garbled and a truncated GDS, which must fail.

Extraction
----------

Every locked row in ``signoff/ebenor.toml`` is judged on the extraction with capacitance only. The extraction is flat with one device per finger, and it sets ``pre_layout=0`` on every MOS. Wire resistance is not extracted, so the resistance of src and of the gate straps is not in any figure.

Mismatch on the schematic is pessimistic, because ``m`` copies of a device share one draw, so M1 behaves as a single 4 um finger. The extraction gives each finger its own draw.
