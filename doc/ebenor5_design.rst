Ebenor 5 circuit
================

Ebenor 5 is the differential 5 GHz version of Ebenor 2.4, for the 5.15 to 5.85 GHz band of IEEE 802.11. Each half is the cascoded common-source stage of Ebenor 2.4 with inductive source degeneration, a current-steering gain step and a source-follower output. The halves are pseudo-differential: each source returns to vss through its own Ls, with no tail, so a common-mode signal sees the same match and gain as a differential one. One mirror biases both halves. Every device is an sg13_lv device at L = 0.13 um on a 1.2 V supply. The RF devices (M1, M2, Msl, Msd, M3) use the kit's RF card (``rfmode=1``) and are written as single fingers in parallel (``m`` on the kit device), for the gate-resistance reason given in doc/failures.rst. Capacitors are cap_cmim and resistors rppd with their bulk on vss.

The core is drawn by ``layout/ebenor5_lna.py`` (see `Layout`_), and every row is judged on its extraction with the pad cell ``rf_esd`` at each input (see `Figures on the extraction`_). The sections after those describe the schematic before the core was drawn.

Blocks
------

One block a file under ``spice/ebenor5/``. The top cell ``ebenor5_lna`` (``spice/ebenor5/ebenor5_lna.spice``) instantiates them without further parts.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - File
     - Subcircuit
     - Ports
   * - ebenor5_input.spice
     - ebenor5_input
     - rfin_p rfin_n g_p g_n x_p x_n src_p src_n vss
   * - ebenor5_cascode.spice
     - ebenor5_cascode
     - x_p x_n ld_p ld_n vdd vss
   * - ebenor5_gain_step.spice
     - ebenor5_gain_step
     - x_p x_n ld_p ld_n mode vdd vss
   * - ebenor5_bias.spice
     - ebenor5_bias
     - iref g_p g_n nbias en vdd vss
   * - ebenor5_load_follower.spice
     - ebenor5_load_follower
     - ld_p ld_n rfout_p rfout_n nbias vdd vss
   * - ebenor5_decap.spice
     - ebenor5_decap
     - vdd vss
   * - ebenor5_damping.spice
     - ebenor5_damping
     - vdd vss
   * - ebenor5_lna.spice
     - ebenor5_lna
     - rfin_p rfin_n src_p src_n ld_p ld_n rfout_p rfout_n mode en iref vdd vss

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Top port
     - Use
   * - rfin_p, rfin_n
     - RF inputs after the external Lg of each half, DC-blocked by Cin
   * - src_p, src_n
     - sources of M1p and M1n, each to its own external Ls and vss
   * - ld_p, ld_n
     - load nodes, each to its own external Ld, which returns at the vdd pin
   * - rfout_p, rfout_n
     - AC-coupled outputs to the mixer (250 fF each)
   * - mode
     - vdd selects high gain, vss the low-gain step
   * - en
     - vdd runs the amplifier, vss powers it down
   * - iref
     - reference current of 100 uA, sunk by the mirror diode
   * - vdd, vss
     - supply and ground

The mode convention is that of Ebenor 2.4. The first inverter of the mode driver makes ``gate_dump`` from mode and the second makes ``gate_load``, so mode at vdd turns the load-side steering devices on.

Devices
-------

Sizes are per half where a device has a p and an n copy.

.. list-table::
   :header-rows: 1
   :widths: 12 18 30 40

   * - Device
     - Block
     - Size
     - Reason
   * - M1p, M1n
     - ebenor5_input
     - 25 fingers of 4.8 um (120 um)
     - C_in near 0.26 pF with the Miller term at 2.5 mA, Qs 2.4
   * - Cin
     - ebenor5_input
     - cap_cmim 44.7 um square, 3.0 pF
     - 9.6 ohm at 5.50 GHz, bottom plate on rfin
   * - M2p, M2n
     - ebenor5_cascode
     - 3 fingers of 8 um
     - the share of the signal kept in low gain
   * - Msl, Msd
     - ebenor5_gain_step
     - 7 fingers of 8 um each
     - 20 log(10/3) = 10.5 dB, 10 fingers at node x in both modes
   * - inverters
     - ebenor5_gain_step
     - 1 um n, 2 um p
     - about 2 kOhm against the 2 pF bypass
   * - gate bypass
     - ebenor5_gain_step
     - two cap_cmim of 2 pF
     - RF ground for the steering gates, shared by both halves
   * - MB
     - ebenor5_bias
     - 1 finger of 4.8 um
     - M1 / 25 for each half, same finger and card as M1
   * - MR
     - ebenor5_bias
     - 1 finger of 4.8 um, gate at vdd
     - holds MB's drain near node x, in one diffusion with MB
   * - Rb
     - ebenor5_bias
     - rppd 0.5 um by 10 um, 5 kOhm, from nbias to each gate
     - damps the common mode in the chip (2.5 kOhm to RF ground), 0.15 dB of NF at ss_hot
   * - sink filter
     - ebenor5_bias
     - rppd 5 kOhm and cap_cmim 2 pF
     - 16 MHz corner on the gate of both sinks
   * - power-down switch
     - ebenor5_bias
     - 6 fingers of 4 um, driven from en through one inverter
     - holds iref under 5 mV with the whole reference current
   * - Ct
     - ebenor5_load_follower
     - cap_cmim 6.3 um square, 60 fF
     - centres the tank on 5.50 GHz on the extraction
   * - Rq
     - ebenor5_load_follower
     - rppd 4 um by 7.5 um, 500 ohm, one to vdd on each side
     - 370 ohm with the coil's loss, tank Q 2.7
   * - M3p, M3n
     - ebenor5_load_follower
     - 4 fingers of 20 um
     - follower into 50 ohm and 250 fF, gm 19 mS at tt
   * - M4p, M4n
     - ebenor5_load_follower
     - 20 fingers of 4.8 um, plain card
     - 20 times MB, 2.0 mA
   * - Cout
     - ebenor5_load_follower
     - cap_cmim 36.5 um square, 2.0 pF
     - 14 ohm at 5.50 GHz
   * - decoupling
     - ebenor5_decap
     - two cap_cmim of 75 by 48 um, 10.8 pF
     - supply bypass inside the core
   * - damping capacitor
     - ebenor5_damping
     - three cap_cmim of 48 by 69.35 um, 15 pF
     - carries the damping resistor across the supply near 1 GHz
   * - damping resistor
     - ebenor5_damping
     - rppd 20 um by 1 um, 16.5 ohm
     - damps the resonance of the supply wires against the decoupling bank

The finger width of M1 is the parameter ``m1_finger`` at the head of ``ebenor5_input.spice``. MB, MR and the sinks M4 use the same finger, so a new width of M1 keeps the mirror ratios and the currents. The plates of the decoupling bank and the damping network keep the areas of square plates (60 um and 57.7 um) in shapes that fill the width of the drawn core.

Rq is one resistor from each load node to vdd, not a differential resistor between ld_p and ld_n. The common mode is then damped like the differential mode, and the half circuit alone describes both.

Ld is 4 nH instead of the 3 nH of the budget. At 3 nH with the same tank Q (Rq 4 um by 5.6 um, Ct 7.5 um square), the least Sdd21 in the band was 13.63 dB at tt. 4 nH raises the load resistance at the same tank Q and gives 16.01 dB.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value, each half
   * - Lg
     - 3.1 nH, Q = 10 at 5.50 GHz
   * - Ls
     - 0.9 nH, Q = 10, returned to the board's ground
   * - Ld
     - 4.0 nH, Q = 10, from ld to the IP's vdd pin
   * - iref
     - 100 uA into the iref pin (one for both halves)
   * - source
     - 50 ohm on each input, 100 ohm differential from an external balun
   * - load
     - 250 fF and 50 ohm at each output

Ld returns at the IP's own vdd pin, as a coil placed beside the IP would. Ct, Rq and the cascode gates return there too, so the tank closes on one node and no supply-wire voltage drives it. Lg and Ls are matched on the extracted core with the pad cell ``rf_esd`` at both inputs (see `Input match and tank on the extraction`_), and ``board5`` has no separate supply port for the coils.

The coil model with its series loss fixed for Q = 10 at 5.50 GHz is ``coil5_q10`` in ``spice/ebenor5/coil_q10_5g5.spice``.

Fewer and wider fingers
-----------------------

Every RF device is extracted one instance a finger, and the RF card's non-quasi-static charge is most of a transient's cost. The first schematic had 203 RF-card fingers (M1 in 2.4 um fingers, the cascode and steering devices in 4 um fingers, the followers in 5 um fingers), and a copy of mode_tran with one device a finger was estimated at 23 minutes at ss_cold. Before the layout the fingers were widened: M1 to 25 fingers of 4.8 um, M2 to 3 and each steering device to 7 fingers of 8 um, and M3 to 4 fingers of 20 um. The widths, the mirror ratios and the gain-step ratio are unchanged. The mirror's MR took the finger of M1, so it shares MB's diffusion in the input row. The extraction now has 164 MOS instances, 96 of them on the RF card and 18 of them dummies.

``signoff run signoff/ebenor5.toml`` on the schematic with its estimated wire loads, before and after the change, gave the following.

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - narrow fingers
     - wide fingers
   * - nf_hg, worst (ss_hot)
     - 3.31 dB
     - 3.17 dB
   * - s21_hg, least (ss_hot)
     - 14.12 dB
     - 14.24 dB
   * - gain_step, range over the corners
     - 10.50 to 10.70 dB
     - 10.72 to 10.88 dB
   * - s11_hg, s11_lg, worst
     - -16.09, -15.94 dB
     - -15.44, -13.43 dB
   * - k_chip_cm_hg, least
     - 2.31
     - 1.79
   * - power_hg at tt
     - 10.70 mW
     - 10.78 mW

``sizing/finger_copy.py`` copies a signoff run folder with every kit MOS of ``m=N`` written as N instances, as the extraction has them. Its copies of mode_tran and enable at ss_cold, run with ``ngspice -b`` on one thread, took 217 s and 48 s, and read the same gain (16.46 against 16.63 dB), step (10.72 against 10.73 dB) and wake-up (0.709 us) as the schematic.

Layout
------

``layout/ebenor5_lna.py`` draws the core with klayout.db and the kit's PCells, without the coils, and writes the joined top ``ebenor5_ip`` beside it. The helpers that both layout scripts use (shapes, vias, finger rows, ties, and the load, power-down, decoupling and damping blocks) are in ``layout/drawing.py``. The core is 164.1 um by 279.5 um (45,875 um2), and the joined top with its two pad cells 219.6 um by 285.5 um (62,712 um2).

.. image:: figures/ebenor5_layout.png
   :width: 100%

From the bottom edge up:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Cell
     - Contents
   * - e5_enable
     - the power-down switch and its inverter, with its drains under the iref pin
   * - e5_input
     - Cin and the rfin strip at each outer edge, then the src stripe and Rb; the row of M1p, the mirror and M1n across the centre, each between dummies, with the x bands on top; Cb and Rn between the two Rb
   * - x bridges
     - Metal2 and Metal3 from each input band over the input's vss rail into the cascode band above
   * - e5_cascode
     - one row of the cascode and steering fingers of both halves, 17 a half, with the main fingers spread among the load fingers; the mode driver and the gate_dump bypass on the left, the gate_load bypass on the right
   * - e5_load_follower
     - one a half: Rq and Ct beside the ld spine, the sink and follower rows, Cout with the rfout strip at the outer edge
   * - e5_bank
     - the two decoupling plates, and above them the three damping plates with the damping resistor at the right end, whose vss end drops onto the right decoupling plate

The halves are mirror images about the vertical centre line. Each block is drawn as one half cell placed twice, the second turned over, so the p and n routes have equal lengths on equal layers. The ld of each half rises from its cascode band into its load's spine on TopMetal1. nbias rises on the centre line, on TopMetal1 through the input block and on Metal5 between the ld bands, and branches on Metal4 to both sinks. vdd runs down the centre line on TopMetal2 from the bank to the switch, with a branch to each block. vss runs in two outer Metal3 strips from the bottom edge to the bank, joined by a Metal4 bar under the loads, which carries the sinks' current to both strips alike. Every N+ area lies within 20 um of a ptap.

``signoff/ebenor5_core.toml`` judges the core, the pad cell and the joined top: the kit's DRC, LVS, extraction, area, the project's rule script on the core and the joined top, and the least Sdd21 of the extracted core (the sp bench at tt, ss_hot and ff_cold, at least 11 dB). ``signoff run signoff/ebenor5_core.toml`` ends in SIGNOFF PASS in 21 s with its fault, and the core's Sdd21 is 14.91 dB at ss_hot. The joined top's extraction is put together by ``make ip-extracted`` from the core's Magic extraction, the pad cell's own netlist and the top cell's wires (1.18 fF on each rfin wire and 19.9 fF on the vdd links). The extraction of the core holds 782 fF of wiring capacitance.

Figures on the extraction
-------------------------

``signoff run signoff/ebenor5.toml`` simulates the core's Magic extraction (capacitance only) with the pad cell's own extraction at each input, the application circuit of ``benches/ebenor5/board.spice`` (Lg 3.1 nH, Ls 0.9 nH, Ld 4 nH a half) and the kit's inverters on the mode and en pins. The run labels every row with the configured netlist (the extraction). It met every row but the two model rows, which are not built, in 256 s on the 8 cores with its fault.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - nf_hg (dB)
     - at most 4.0
     - 2.70
     - 3.17
     - 2.12
     - 2.18
   * - s21_hg, least in band (dB)
     - at least 11
     - 15.43
     - 14.93
     - 16.61
     - 15.90
   * - gain_step at 5.50 GHz (dB)
     - 8 to 12
     - 10.66
     - 10.56
     - 10.66
     - 10.75
   * - s11_hg, s11_lg, worst in band (dB)
     - at most -8
     - -16.28, -14.96
     - -15.76, -14.93
     - -16.96, -15.48
     - -16.84, -15.37
   * - k_hg, k_lg, least
     - above 1
     - 25.7, 216
     - 25.5, 209
     - 26.0, 201
     - 27.3, 228
   * - k_cm, least
     - above 1
     - 26.2
     - 25.8
     - 25.9
     - 27.7
   * - delta_hg, delta_lg, largest
     - below 1
     - 0.986
     - 0.986
     - 0.986
     - 0.986
   * - function, transient step (dB)
     - 8 to 12
     - 10.60
     - 10.49
     - 10.60
     - 10.69
   * - settle, 100 ns after a toggle (dB)
     - 0.5, stretch
     - 0.003
     - 0.005
     - 0.003
     - 0.001
   * - off_current (uA)
     - at most 1
     - 0.020
     - 0.023
     - 0.0001
     - 0.009
   * - wake_up (us)
     - at most 2
     - 0.37
     - 0.45
     - 0.46
     - 0.31
   * - k_chip_hg, k_chip_lg
     - above 1
     - 25.7, 216
     - 25.5, 209
     - 26.0, 201
     - 27.3, 228
   * - k_chip_cm_hg, k_chip_cm_lg
     - above 1
     - 3.50, 5.47
     - 3.78, 5.91
     - 3.19, 5.03
     - 3.21, 5.00
   * - delta_chip_cm_hg, delta_chip_cm_lg
     - below 1
     - 0.994
     - 0.994
     - 0.994
     - 0.994
   * - s21_chip (dB)
     - at least 11
     - 15.43
     - 14.94
     - 16.61
     - 15.90
   * - step_chip (dB)
     - 8 to 12
     - 10.66
     - 10.56
     - 10.66
     - 10.75
   * - s11_chip_hg, s11_chip_lg (dB)
     - at most -8
     - -16.29, -14.96
     - -15.76, -14.93
     - -16.97, -15.47
     - -16.85, -15.36

At tt, power_hg is 10.73 mW (limit 12 mW), function_tt 16.07 dB (limit 11 dB) and nf_hg_tt 2.70 dB (stretch limit 3.0 dB). Over 20 mismatch samples at tt the gain step runs from 10.56 to 10.72 dB, and the output balance at 5.50 GHz is at worst 0.153 dB and 1.51 degrees (limits 0.5 dB and 5 degrees). The largest abs(Delta) lies at the first point of the wide sweep, where both ports see their coupling capacitors.

Common-mode damping at the gates
--------------------------------

On the extraction the common mode of the chip bench was first unstable near 1.1 to 1.6 GHz (least K of Scc -1.04 in high gain at ss_hot). The IP's vss bounces on its wire with the outputs' common-mode current, and the ESD diodes carry that bounce into both inputs. The gate bias now damps the common mode: Rb runs from ``nbias``, whose 2 pF holds the centre of the pair at RF ground, and is 5 kOhm, so the common mode sees 2.5 kOhm to ground. The differential mode sees only Rb's noise, 0.15 dB at ss_hot. The runs that located the cause and sized Rb are in doc/failures.rst. The wake-up is faster with the smaller Rb (0.46 us at ss_cold against 0.71 us).

Input match and tank on the extraction
--------------------------------------

The extraction removes part of the overlap capacitance of M1 (``pre_layout=0``) and holds less capacitance at ld than the estimated wire loads, so both the input resonance and the tank moved above the band. Copies of the sp bench on the extraction were run with Lg, Ls and Ct stepped, first at tt and then at ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Lg, Ls, Ct (tt)
     - Sdd11 hg at 5.15, 5.50, 5.85 GHz (dB)
     - Sdd11 lg at 5.15, 5.50, 5.85 GHz (dB)
     - Sdd21 hg peak
   * - 2.65 nH, 0.8 nH, 3.5 um (first drawn)
     - -10.50, -14.53, -17.82
     - -9.96, -13.42, -17.20
     - above 5.85 GHz
   * - 2.65 nH, 0.8 nH, 6 um
     - -11.14, -16.08, -20.84
     - -10.01, -13.55, -17.48
     - 5.57 GHz
   * - 3.0 nH, 0.9 nH, 6.3 um
     - -15.62, -23.33, -18.32
     - -13.50, -19.55, -19.26
     - 5.47 GHz
   * - 3.1 nH, 0.9 nH, 6.3 um (chosen)
     - -17.41, -22.77, -16.21
     - -14.95, -21.51, -17.53
     - 5.46 GHz

With the chosen values the least Sdd11 lies at 5.42 to 5.45 GHz in high gain and 5.53 to 5.58 GHz in low gain over tt, ss_hot and ff_cold, and the Sdd21 peak at 5.41 to 5.50 GHz in high gain. Sdd21 stays within 0.5 dB across the band at tt. The larger Lg adds its loss to the noise figure, which rose from 2.93 to 3.17 dB at ss_hot.

Faults
------

.. list-table::
   :header-rows: 1
   :widths: 34 44 22

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/ebenor5_dump_drain_p.patch
     - the p half's dump-side steering drains on ld_p, in the schematic and in the layout script
     - gain_step at every corner (4.00 to 4.07 dB), ``signoff/ebenor5.toml``
   * - tests/faults/ebenor5_steering_gates_crossed.patch
     - the steering gates of both halves crossed in the layout script alone
     - LVS of the core, ``signoff/ebenor5_core.toml``

Both entries rebuild the layout with ``make layout``, so the extraction or LVS sees the slip.

Bench times on the extraction
-----------------------------

Each bench was timed on the extraction with ``signoff sim signoff/ebenor5.toml BENCH --corner ss_cold --samples 0`` on one thread (ngspice runs one thread a run), at ss_cold, the slowest corner. The faulted times are from a copy of the project with ``tests/faults/ebenor5_dump_drain_p.patch`` applied and ``make build`` run, as the faults check builds it. Other runs shared the 8 cores during both sets: the outside-CI runs during the clean times, and ``make test-chip5``, ``make crossings5``, ``make input-match5`` and ``make enable-crossings5`` during the faulted times. No bench sets ``minutes``, so each has signoff's default cap of 30 minutes, and the project holds each to 10 minutes a corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - clean, ss_cold (s)
     - dump-drain fault, ss_cold (s)
   * - sp
     - 12.5
     - 9.2
   * - sp_chip
     - 10.0
     - 10.8
   * - noise
     - 4.0
     - 3.5
   * - power
     - 17.6
     - 18.9
   * - mode_tran
     - 232
     - 224
   * - enable
     - 69
     - 103
   * - balance, 20 samples at tt
     - 7.6
     - 8.0

The longest is mode_tran at 3 min 52 s, 39% of the 10-minute bound and 13% of its cap. The one-device-per-finger copy of the schematic had taken 217 s for mode_tran and 48 s for enable at ss_cold (`Fewer and wider fingers`_); the extraction adds its wiring capacitance and its dummies. The whole ``signoff run signoff/ebenor5.toml`` took 256 s on the 8 cores with its fault when it ran alone, and ``signoff run signoff/ebenor5_core.toml`` 21 s. In a whole ``.ci/run`` on a clean clone, where ``make check`` runs them beside Ebenor 2.4's configurations, they took 471 s (456 s on the rows, 14 s on the fault) and 28 s, and the whole ``.ci/run`` 1186 s.

Runs outside CI
---------------

These runs are made once, not in CI, through ``benches/ebenor5/outside_ci.toml``, which includes ``signoff/ebenor5.toml`` and adds the crossings of the specification's ranges, the test-chip bench and a bench that reads C_in. Every run is on the extraction of the drawn core with its pads unless ``--schematic`` is given. The figures below are from runs on the present circuit (Lg 3.1 nH, Ls 0.9 nH, Ct 6.3 um, Rb 5 kOhm from nbias).

Crossings
~~~~~~~~~

The locked corners pair slow transistors with the low supply and fast transistors with the high supply and the cold end. ``make -k -j2 crossings5`` runs the sp, noise and power benches at the four crossings (``signoff sim benches/ebenor5/outside_ci.toml BENCH --corner NAME --samples 0``), two corners side by side; it took 75 s.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - ss_hot_fast_passives (ss, 1.08 V, 85 C, bcs)
     - ff_cold_slow_passives (ff, 1.32 V, -40 C, wcs)
     - ss_cold_high (ss, 1.32 V, -40 C, wcs)
   * - s21_hg, least in band (at least 11 dB)
     - 14.00
     - 14.04
     - 16.73
     - 16.92
   * - gain_step at 5.50 GHz (8 to 12 dB)
     - 10.63
     - 10.63
     - 10.67
     - 10.70
   * - s11_hg, s11_lg, worst in band (at most -8 dB)
     - -14.78, -15.25
     - -15.47, -14.77
     - -17.01, -15.59
     - -17.19, -14.82
   * - k_hg, k_lg, least (above 1)
     - 27.3, 240
     - 32.3, 263
     - 21.5, 182
     - 25.0, 195
   * - k_cm, least (above 1)
     - 28.2
     - 33.9
     - 21.3
     - 24.9
   * - delta, largest (below 1)
     - 0.986
     - 0.986
     - 0.986
     - 0.986
   * - nf_hg, worst of three tones (at most 4.0 dB)
     - 3.27
     - 3.30
     - 2.09
     - 2.08
   * - power_hg (12 mW, stated at tt)
     - 9.86
     - 9.50
     - 12.30
     - 11.62

Every row that binds at every corner holds at the crossings. The least Sdd21 is 14.00 dB at ff_hot_low, 3.0 dB above its limit, and the worst noise figure 3.30 dB at ss_hot_fast_passives. The power row is stated at tt only. At ff_cold_slow_passives the supply draws 12.30 mW, as it does at the locked ff_cold corner (1.32 V, -40 C, ``signoff sim signoff/ebenor5.toml power --corner ff_cold``), 2.5% above the figure that the row holds at tt, since the supply is 10% higher there.

Input capacitance and the match at its extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make input-match5`` runs ``benches/ebenor5/input_c.spice`` on the schematic at tt and on the extraction at the four corners and the four crossings; it took 37 s. The bench drives the core's two inputs differentially in high gain with M1's sources grounded, reads each input's impedance at 5.50 GHz, and takes a lone copy of Cin at the same corner out of the series pair, which leaves C_in and R_in at M1's gate.

.. list-table::
   :header-rows: 1

   * - Run
     - C_in, p and n (fF)
     - R_in, p and n (ohm)
   * - schematic, tt
     - 272.7, 272.7
     - 17.0, 17.0
   * - extraction, tt
     - 251.3, 251.4
     - 12.6, 12.4
   * - extraction, ss_hot
     - 244.3, 244.5
     - 14.2, 14.0
   * - extraction, ss_cold
     - 255.8, 256.0
     - 11.6, 11.4
   * - extraction, ff_cold
     - 261.7, 261.8
     - 10.8, 10.7
   * - extraction, ff_hot_low
     - 252.0, 252.1
     - 13.2, 13.0
   * - extraction, ss_hot_fast_passives
     - 242.8, 242.9
     - 13.2, 13.1
   * - extraction, ff_cold_slow_passives
     - 263.9, 264.1
     - 11.9, 11.7
   * - extraction, ss_cold_high
     - 253.2, 253.4
     - 11.6, 11.5

The extraction holds 21.4 fF (8%) less than the schematic at tt, as ``pre_layout=0`` removes part of M1's overlap capacitance, and the p and n halves differ by at most 0.2 fF. C_in runs from 242.8 fF at ss_hot_fast_passives to 263.9 fF at ff_cold_slow_passives, 8.7% apart. The crossings table above holds Sdd11 at those two extremes: -15.47 and -14.77 dB in high and low gain at the smallest C_in, and -17.01 and -15.59 dB at the largest, against at most -8 dB.

Power-down at the hot fast crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make enable-crossings5`` runs the enable bench at ff and 85 C with bcs passives, at both ends of the supply; it took 53 s.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low (1.08 V)
     - ff_hot_high (1.32 V)
   * - off_current (at most 1 uA)
     - 1.03
     - 1.18
   * - V(iref) in power-down (mV)
     - 3.32
     - 2.69
   * - wake_up (at most 2 us)
     - 0.30
     - 0.30

The off_current row holds at the four locked corners (at most 0.023 uA) and misses at both hot fast crossings. Both load coils return through the IP's vdd pin, so the pin carries the whole leakage: M1 of both halves through the cascode group, and both sinks under the followers, as in Ebenor 2.4. The switch holds iref within 3.4 mV of vss. No mend is built, for the reasons given for Ebenor 2.4 in doc/outside_ci.rst, and the miss stands in ``signoff/pending`` as ``ebenor5_off_current_ff_hot``.

Test chip on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make -j2 test-chip5`` runs ``benches/ebenor5/sp_test_chip.spice`` (see `Test chip`_ below for the circuit) on the extraction at tt and ff_cold; it took 20 s. The differential rows hold (Sdd21 15.43 and 15.91 dB, gain step 10.66 and 10.75 dB, K of Sdd at least 25.7), but the least K of Scc in high gain is -0.647 at tt and -0.682 at ff_cold, near 7.1 GHz, with Scc11 of +0.84 dB and Scc22 of +1.05 dB there at tt and abs(Delta) of Scc up to 2.13; in low gain it is 0.982 and 0.973. The damping of the gates at nbias did not reach this mode, which is set by the supply wires and the outputs' return, so the case stays in ``signoff/pending`` as ``ebenor5_test_chip``.

Before the layout
-----------------

The sections below describe the schematic before the core was drawn, with narrower fingers, estimated wire loads, Rb of 29 kOhm from iref, Ct of 3.5 um and the earlier application circuits. Their figures are kept as the record of those runs.

First-cut figures
~~~~~~~~~~~~~~~~~

Every figure below is from the schematic at tt (mos_tt, res_typ, cap_typ, 1.20 V, 27 C) with the kit's models and OSDI loaded as ``signoff sim`` loads them. The decks were run as ``ngspice -b DECK`` on one thread from a scratch folder of the working copy. They are not part of the project. They used the first application circuit (Lg 3.2 nH, Ls 0.5 nH, Ld to the bench's supply) and no damping network. The benches under ``benches/ebenor5/`` now give the figures of the next section. Each drives mode and en from ideal sources unless stated.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - Circuit and analysis
   * - op
     - operating point in high gain, 50 ohm on each input, 50 ohm and 250 fF on each output
   * - sp
     - four-port .sp (in_p, in_n, out_p, out_n, 50 ohm each, 250 fF on each output), linear 5.15 to 5.85 GHz in 1 MHz steps and log 0.1 to 20 GHz at 40 points a decade, both modes; Sdd and Scc by the mixed-mode transform of ports 1 and 2, 3 and 4
   * - noise
     - .noise of v(out_p, out_n) against one source driving two noisy 50 ohm resistors through an ideal balun of controlled sources, noiseless 50 ohm loads beside 250 fF; F = 1 + (inoise^2 - 4kT 100) / (4k 290 K 100)
   * - power
     - transient with the supply ramped over 100 ns, the reference rising with it, mode and en driven by sg13g2_inv_1, current averaged from 1.9 to 2.0 us
   * - off
     - operating point with en at vss and the reference on its own supply

Operating point (op, tt, high gain):

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - I(M1), each half
     - 2.43 mA
   * - I(M4), each half
     - 2.04 mA
   * - I(M2), I(Msl), I(Msd) in high gain
     - 0.730, 1.702 mA and off
   * - gate of M1
     - 0.602 V
   * - node x
     - 0.525 V
   * - Vdsat of M1
     - 0.186 V
   * - follower source (Vds of M4)
     - 0.520 V
   * - ld
     - 1.167 V
   * - gm of M1, of M3
     - 25.0 mS, 19.1 mS
   * - C at the gate of M1 (from Sdd11 at 5.50 GHz, Cin and Ls taken out)
     - 261 fF in high gain, 240 fF in low gain

Small-signal and noise (sp and noise, tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - High gain
     - Low gain
   * - Sdd21 at 5.15, 5.50, 5.85 GHz
     - 16.05, 16.48, 16.01 dB
     - 5.05, 6.01, 6.22 dB
   * - least Sdd21 in the band
     - 16.01 dB
     - 5.05 dB
   * - S21 of one half (S31) at 5.50 GHz
     - 16.12 dB
     - 5.99 dB
   * - Scc21 at 5.50 GHz
     - 15.74 dB
     - 5.97 dB
   * - gain step at 5.50 GHz
     - 10.47 dB
     -
   * - worst Sdd11 in the band
     - -13.89 dB (at 5.15 GHz)
     - -15.52 dB (at 5.15 GHz)
   * - Sdd22 at 5.50 GHz
     - -17.10 dB
     - -13.78 dB
   * - least K, 0.1 to 20 GHz: Sdd, Scc, one half (ports 1 and 3)
     - 14.0, 12.2, 13.0
     - 140, 141, 141
   * - largest abs(Delta), 0.1 to 20 GHz: Sdd, Scc, one half
     - 0.990, 0.991, 0.991
     - 0.990, 0.991, 0.991
   * - NF at 5.15, 5.50, 5.85 GHz
     - 2.43, 2.47, 2.58 dB
     -

S31 and Sdd21 differ by 0.36 dB, and Scc21 is 0.74 dB under Sdd21, because the halves share the steering gates, the mirror and the sink gate. A common-mode signal moves those shared nodes, which a differential one leaves still.

Power and power-down (tt):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Deck
   * - supply power in high gain, reference included
     - 10.85 mW
     - power
   * - supply current with en low (IP pin and load coils)
     - 0.015 uA
     - off
   * - V(iref) with en low
     - 2.6 mV
     - off

The same decks with the slow and fast corner headers, run once for a first look and not yet with the benches, gave the following.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot (ss, wcs, 1.08 V, 85 C)
     - ff_cold (ff, bcs, 1.32 V, -40 C)
   * - least Sdd21 in the band, high gain
     - 15.66 dB
     - 16.41 dB
   * - gain step at 5.50 GHz
     - 10.35 dB
     - 10.57 dB
   * - worst Sdd11, high and low gain
     - -14.40, -15.00 dB
     - -13.17, -16.77 dB
   * - least K of Sdd, high gain
     - 13.9
     - 15.0
   * - NF at 5.15, 5.50, 5.85 GHz
     - 2.88, 2.92, 3.05 dB
     - 1.91, 1.96, 2.06 dB

At ss_cold (ss, wcs, 1.08 V, -40 C) the off deck gives V(iref) of 3.05 mV with en low and 0.12 nA of supply current.

Figures from the benches
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/ebenor5.toml`` runs the benches under ``benches/ebenor5/`` at the four corners of Ebenor 2.4, on the schematic with the estimated wire loads, with the application circuit of ``benches/ebenor5/board.spice`` (Lg 2.65 nH, Ls 0.8 nH, Ld 4 nH a half, 100 uA reference) and without the input pads, which are not wired in yet. Every binding row is met. The two model rows are not built. The rows of the chip bench are given in `In the chip`_.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - nf_hg (dB)
     - at most 4.0
     - 2.69
     - 3.18
     - 2.13
     - 2.15
   * - s21_hg, least in band (dB)
     - at least 11
     - 14.53
     - 14.25
     - 15.79
     - 14.90
   * - gain_step at 5.50 GHz (dB)
     - 8 to 12
     - 10.70
     - 10.58
     - 10.68
     - 10.78
   * - s11_hg, worst in band (dB)
     - at most -8
     - -10.68
     - -10.64
     - -11.06
     - -10.90
   * - s11_lg, worst in band (dB)
     - at most -8
     - -8.91
     - -8.86
     - -9.51
     - -9.25
   * - k_hg, least
     - above 1
     - 14.9
     - 14.7
     - 15.4
     - 16.1
   * - k_cm, least
     - above 1
     - 13.0
     - 13.1
     - 12.8
     - 13.3
   * - delta_hg, largest
     - below 1
     - 0.9969
     - 0.9970
     - 0.9971
     - 0.9967
   * - function, transient step (dB)
     - 8 to 12
     - 10.58
     - 10.46
     - 10.56
     - 10.67
   * - off_current (uA)
     - at most 1
     - 0.015
     - 0.017
     - 0.0001
     - 0.009
   * - wake_up (us)
     - at most 2
     - 0.58
     - 0.70
     - 0.71
     - 0.48

At tt, power_hg is 10.70 mW (limit 12 mW) and function_tt 15.22 dB (limit 11 dB). Over 20 mismatch samples at tt the gain step runs from 10.59 to 10.92 dB, and the output balance is at worst 0.25 dB and 2.4 degrees (limits 0.5 dB and 5 degrees). Without the pads the match of Lg and Ls is off, so s11_lg keeps only 0.86 dB at ss_hot. With the pads it keeps 7.9 dB. The largest abs(Delta) lies at 20 MHz, the first point of the wide sweep, where both ports see their coupling capacitors. From 0.1 GHz up it is at most 0.990 at tt. The planted fault ``tests/faults/ebenor5_dump_drain_p.patch`` (the dump-side drain of the p half on its load) gives a gain step of 4.26 to 4.30 dB, and the faults check of the same run counts it as caught. The patch changes ``spice/`` alone, which the rows see only while they run on the schematic. Once the core is drawn, the slip must go into the layout script as well, and the fault entry must rebuild the layout, as with the faults of Ebenor 2.4.

In the chip
~~~~~~~~~~~

In the receiver the IP's vdd and vss reach the package through bond wires of about 1 nH each, the mixer that the outputs drive sits on the IP's own vss, and each RF input is a pad with protection. The chip bench ``benches/ebenor5/sp_chip.spice`` holds the IP that way. It is the sp bench with vdd and vss of the IP each reached through 1 nH in series with 0.05 ohm (ideal parts on the bench), the output ports and the 250 fF loads on the IP's vss, and the input ports, Lg and Ls on the board's ground. Ls has its own return to ground. The sweeps are those of the sp bench. ``measure.sp4`` prints, beside the figures of the sp bench, the least K and the largest abs(Delta) of Scc in each mode (``k_cm_hg_min``, ``k_cm_lg_min``, ``delta_cm_hg_max``, ``delta_cm_lg_max``).

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Row
     - Figure of sp_chip, every corner
     - Limit
   * - k_chip_hg, k_chip_lg
     - least K of Sdd, 0.1 to 20 GHz, each mode
     - above 1
   * - delta_chip_hg, delta_chip_lg
     - largest abs(Delta) of Sdd, each mode
     - below 1
   * - k_chip_cm_hg, k_chip_cm_lg
     - least K of Scc, each mode
     - above 1
   * - delta_chip_cm_hg, delta_chip_cm_lg
     - largest abs(Delta) of Scc, each mode
     - below 1
   * - s21_chip
     - least Sdd21 in the band, high gain
     - at least 11 dB
   * - step_chip
     - gain step at 5.50 GHz
     - 8 to 12 dB
   * - s11_chip_hg, s11_chip_lg
     - worst Sdd11 in the band, each mode
     - at most -8 dB

Supply damping
^^^^^^^^^^^^^^

The two wires resonate against the decoupling bank near 1 GHz, and 0.05 ohm of wire loss does not damp that resonance. The differential mode does not see it, but the common mode does: without damping, the least K of Scc is below 1 at every corner. ``ebenor5_damping`` places a series RC from vdd to vss beside the bank. The figures below come from ``signoff sim signoff/ebenor5.toml sp_chip --corner C --samples 0`` with the first application circuit (Lg 3.2 nH, Ls 0.5 nH) and no pads.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k_chip_cm_hg, no damping
     - -0.057
     - -0.013
     - -0.028
     - 0.098
   * - k_chip_cm_lg, no damping
     - -0.002
     - 0.125
     - 0.041
     - 0.436
   * - k_chip_cm_hg, 10 pF and 20 ohm
     - 2.97
     - 3.28
     - 2.77
     - 2.89
   * - k_chip_cm_hg, 15 pF and 16.5 ohm
     - 4.18
     - 4.48
     - 3.76
     - 4.13
   * - k_chip_cm_lg, 15 pF and 16.5 ohm
     - 7.60
     - 8.03
     - 6.89
     - 7.52

The damping network leaves every Sdd figure unchanged to the printed digits. With or without it, K of Sdd is at least 13.7, abs(Delta) of Sdd and Scc at most 0.9972 (at 20 MHz), s21_chip 15.67 to 17.32 dB, step_chip 10.35 to 10.57 dB and the worst Sdd11 -13.13 dB in high gain and -15.01 dB in low gain.

The network was sized from runs of the chip bench at tt, with the rppd 20 um wide and its length stepped (0.5 to 2 um give 10.0, 13.3, 16.5, 20.0, 23.0 and 29.5 ohm at tt). The table gives the least K of Scc in high gain, which is the lower of the two modes in every run. "Pads" means stand-ins for the input pads and Lg and Ls matched with them (next section).

.. list-table::
   :header-rows: 1

   * - Damping
     - 10.0 ohm
     - 13.3 ohm
     - 16.5 ohm
     - 20.0 ohm
     - 23.0 ohm
   * - 5 pF, no pads
     -
     - 0.93
     - 1.11
     - 1.27
     - 1.40
   * - 10 pF, no pads
     -
     - 2.59
     - 2.89
     - 2.97
     - 2.90
   * - 10 pF, pads
     - 0.99
     - 1.28
     - 1.36
     - 1.36
     - 1.36
   * - 15 pF, pads
     - 1.99
     - 2.14
     - 2.15
     - 1.98
     - 1.85
   * - 20 pF, pads
     - 2.86
     - 2.86
     - 2.61
     - 2.32
     - 2.02

Without pads 10 pF and 20 ohm would do. The pads couple the IP's vdd and vss into rfin through their junction and wiring capacitance, and with them 10 pF leaves K at 1.36. The network therefore uses 15 pF (three cap_cmim of 57.7 um square, about 10,000 um2) with 16.5 ohm, where K of Scc is at least 2.15 with the pads at every corner. The optimum is flat, so the resistor's spread over the corners (15.2 to 17.8 ohm) does not matter. A fourth capacitor would raise K to 2.86 for another 3,300 um2.

Input pads
^^^^^^^^^^

Each input will carry the pad cell ``rf_esd`` (ports pad, vdd and vss) with one diodevdd_2kv and one diodevss_2kv. Until the cell is drawn, a stand-in subcircuit with the two kit diodes and the wiring capacitance of the probe cell (pad to vdd 15.7 fF, pad to vss 18.8 fF, vdd to vss 30.1 fF) was placed at rfin_p and rfin_n, with its vdd and vss on those of the IP, in a scratch copy of ``board5``. The stand-in is not part of the project. Lg and Ls were then stepped at tt over 2.2 to 3.1 nH and 0.6 to 1.0 nH. Lg 2.65 nH and Ls 0.8 nH give the best worst-case Sdd11 of both modes for the least loss of Sdd21, and ``board5`` now carries these values.

.. list-table::
   :header-rows: 1

   * - Application circuit, tt
     - s21_hg (dB)
     - s11_hg (dB)
     - s11_lg (dB)
     - nf_hg (dB)
   * - Lg 3.2 nH, Ls 0.5 nH, no pads
     - 16.01
     - -13.89
     - -15.52
     - 2.58
   * - Lg 3.2 nH, Ls 0.5 nH, pads
     - 14.68
     - -7.21
     - -7.45
     - 3.07
   * - Lg 2.65 nH, Ls 0.8 nH, pads
     - 14.40
     - -15.76
     - -16.39
     - 2.82
   * - Lg 2.65 nH, Ls 0.8 nH, no pads
     - 14.53
     - -10.68
     - -8.91
     - 2.69

With the pads and the new match, Sdd21 is 1.61 dB below that of the first circuit without pads at tt and 1.57 dB below at ss_hot. ``signoff run signoff/ebenor5.toml`` with the stand-ins in place meets every row at the four corners.

.. list-table::
   :header-rows: 1

   * - Row, with pads
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - nf_hg (dB)
     - 2.82
     - 3.34
     - 2.23
     - 2.25
   * - s21_hg (dB)
     - 14.40
     - 14.09
     - 15.66
     - 14.80
   * - gain_step (dB)
     - 10.61
     - 10.50
     - 10.61
     - 10.69
   * - s11_hg, s11_lg (dB)
     - -15.76, -16.39
     - -15.36, -15.85
     - -15.76, -16.97
     - -16.04, -17.37
   * - k_hg, k_cm
     - 16.4, 14.3
     - 16.3, 14.5
     - 16.9, 14.0
     - 17.6, 14.5
   * - function (dB)
     - 10.51
     - 10.40
     - 10.51
     - 10.61
   * - off_current (uA)
     - 0.015
     - 0.018
     - 0.0001
     - 0.009
   * - wake_up (us)
     - 0.58
     - 0.70
     - 0.71
     - 0.47
   * - k_chip_hg, k_chip_lg
     - 16.4, 175
     - 16.3, 171
     - 16.8, 182
     - 17.6, 191
   * - k_chip_cm_hg, k_chip_cm_lg
     - 2.15, 4.24
     - 2.27, 4.39
     - 2.18, 4.24
     - 2.23, 4.37
   * - s21_chip (dB)
     - 14.40
     - 14.10
     - 15.67
     - 14.80
   * - step_chip (dB)
     - 10.61
     - 10.50
     - 10.61
     - 10.69
   * - s11_chip_hg, s11_chip_lg (dB)
     - -15.77, -16.40
     - -15.36, -15.86
     - -15.77, -16.98
     - -16.05, -17.37

In the same run, abs(Delta) of Sdd and Scc is at most 0.9972 in both benches, power_hg 10.70 mW and function_tt 14.94 dB. Over the 20 mismatch samples the gain step runs from 10.50 to 10.83 dB and the balance is at worst 0.25 dB and 2.2 degrees. Without the pads, the same circuit gives the rows of `Figures from the benches`_ and the following chip rows.

.. list-table::
   :header-rows: 1

   * - Row, without pads
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - k_chip_hg, k_chip_lg
     - 14.9, 156
     - 14.7, 152
     - 15.3, 164
     - 16.1, 172
   * - k_chip_cm_hg, k_chip_cm_lg
     - 5.74, 9.91
     - 6.06, 10.4
     - 5.26, 9.18
     - 5.64, 9.73
   * - s21_chip (dB)
     - 14.54
     - 14.26
     - 15.79
     - 14.90
   * - step_chip (dB)
     - 10.70
     - 10.58
     - 10.68
     - 10.78
   * - s11_chip_hg, s11_chip_lg (dB)
     - -10.68, -8.91
     - -10.64, -8.86
     - -11.06, -9.50
     - -10.90, -9.25

With the drawn pad cell
^^^^^^^^^^^^^^^^^^^^^^^

The stand-ins are now replaced by the drawn pad cell ``rf_esd``. ``signoff/ebenor5.toml`` lists it as a leaf cell beside ``ebenor5_lna`` with its own extraction (``spice/rf_esd_extracted.spice``), and the benches include ``spice/ebenor5/ebenor5_ip.spice``, which places one at each input. The drawn cell adds 84.6 fF at each input at tt, against about 89 fF for the stand-in. ``signoff run signoff/ebenor5.toml`` meets every row at the four corners with it, on the schematic of the core and the pad cell's own extraction.

.. list-table::
   :header-rows: 1

   * - Row, drawn pads
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - nf_hg (dB)
     - 2.80
     - 3.31
     - 2.21
     - 2.24
   * - s21_hg (dB)
     - 14.42
     - 14.12
     - 15.69
     - 14.82
   * - gain_step (dB)
     - 10.61
     - 10.50
     - 10.61
     - 10.70
   * - s11_hg, s11_lg (dB)
     - -16.50, -16.20
     - -16.09, -15.94
     - -16.45, -17.54
     - -16.75, -17.07
   * - k_hg, k_cm
     - 16.4, 14.2
     - 16.2, 14.4
     - 16.8, 13.9
     - 17.5, 14.5
   * - function (dB)
     - 10.51
     - 10.40
     - 10.51
     - 10.61
   * - off_current (uA)
     - 0.015
     - 0.018
     - 0.0001
     - 0.009
   * - wake_up (us)
     - 0.58
     - 0.70
     - 0.71
     - 0.48
   * - k_chip_cm_hg, k_chip_cm_lg
     - 2.31, 4.49
     - 2.43, 4.65
     - 2.32, 4.49
     - 2.40, 4.61
   * - s21_chip (dB)
     - 14.43
     - 14.13
     - 15.69
     - 14.83
   * - step_chip (dB)
     - 10.61
     - 10.50
     - 10.61
     - 10.70
   * - s11_chip_hg, s11_chip_lg (dB)
     - -16.51, -16.20
     - -16.09, -15.94
     - -16.46, -17.54
     - -16.76, -17.07

In the same run, K of Sdd in the chip is at least 16.2, abs(Delta) of Sdd and Scc at most 0.9972, power_hg 10.70 mW, function_tt 14.98 dB and settle at most 0.007 dB. Over the 20 mismatch samples the gain step runs from 10.50 to 10.84 dB and the balance is at worst 0.25 dB and 2.2 degrees. The test chip of the next section, run again with the drawn pads (``make test-chip5``), gives a least K of Scc in high gain of -0.541 at tt and -0.483 at ff_cold.

Test chip
^^^^^^^^^

On a test chip the outputs go to 50 ohm instruments on the board's ground while the supplies come through the same wires. ``make test-chip5`` runs ``benches/ebenor5/sp_test_chip.spice`` (the chip bench with every port, and 250 fF at each output for its pad and probe, on the board's ground) at tt and ff_cold through ``benches/ebenor5/outside_ci.toml``, not in CI.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
     - tt, pads
     - ff_cold, pads
   * - least Sdd21 in the band, high gain (dB)
     - 14.54
     - 14.90
     - 14.40
     - 14.80
   * - gain step (dB)
     - 10.70
     - 10.78
     - 10.61
     - 10.70
   * - worst Sdd11, high and low gain (dB)
     - -10.68, -8.91
     - -10.90, -9.25
     - -15.77, -16.40
     - -16.05, -17.37
   * - least K of Sdd, high gain
     - 14.9
     - 16.1
     - 16.4
     - 17.6
   * - least K of Scc, high gain
     - -0.046
     - -0.002
     - -0.55
     - -0.50
   * - largest abs(Delta) of Scc, high gain
     - 2.65
     - 2.18
     - 1.92
     - 2.14
   * - least K of Scc, low gain
     - 1.29
     - 1.29
     - 1.13
     - 1.13

The differential figures hold, but the common mode in high gain is potentially unstable near 7.1 GHz (Scc11 +5.8 dB and Scc22 +6.8 dB at tt without pads). At that frequency the bank ties vdd to vss, so the IP's supply floats on the two wires in parallel, and the followers' common-mode output current returns through them. The damping network cannot reach this mode. Copies of the deck were run at tt with one lever each and not kept. The least K of Scc in either mode was 9.35 with the vdd wire alone made ideal 7.72 with the vss wire alone made ideal, and otherwise: the vss wire halved (0.47), both wires halved (1.02 at tt, 0.97 at ff_cold), a third of each wire (1.87 without pads, 0.62 with them), a quarter of each wire with pads (1.19), 10 ohm in series with each output (0.04) and the body of M1 on the board's ground (0.20). A test chip would need three or four bond wires on each supply pin, or its output probes' grounds on the IP's vss as in the chip bench, so no cheap mend exists and the case stands in ``signoff/pending`` as ``ebenor5_test_chip``.

Bench times on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each bench was timed with ``signoff sim signoff/ebenor5.toml BENCH --corner C --samples 0`` on one thread on the schematic, at tt while a whole sign-off run of Ebenor 2.4 shared the machine and at ss_cold after it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt (s)
     - ss_cold (s)
   * - sp
     - 3.0
     - 2.1
   * - noise
     - 2.2
     - 1.2
   * - balance
     - 2.7
     - 1.6
   * - power
     - 3.5
     - 2.9
   * - mode_tran
     - 27.2
     - 21.7
   * - enable
     - 6.4
     - 3.6
   * - sp_chip
     - 2.1
     - 1.5 to 2.5

The balance bench with its 20 mismatch samples took 5.8 s at tt. The drawn core will make each run about twice as slow, and mode_tran is the longest at about a minute a corner. The whole run of ``signoff/ebenor5.toml``, with the fault, took 36 s on the 8 cores. The sp_chip bench was timed later, five times at ss_cold and three times at tt, while other runs shared the machine. With it, the whole run took 27 to 47 s.

