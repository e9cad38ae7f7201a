Ebenor 5 circuit
================

Ebenor 5 is the differential 5 GHz version of Ebenor 2.4, for the 5.15 to 5.85 GHz band of IEEE 802.11. Each half is the cascoded common-source stage of Ebenor 2.4 with inductive source degeneration, a current-steering gain step and a source-follower output. The halves are pseudo-differential. Each source returns to vss through its own Ls and there is no tail, so a common-mode signal sees the same match and gain as a differential one. One mirror biases both halves, and one switch powers both down.

Every device is an sg13_lv device at L = 0.13 um on a 1.2 V supply. The RF devices (M1, M2, Msl, Msd, M3) use the kit's RF card (``rfmode=1``) and are written as single fingers in parallel (``m`` on the kit device), for the gate-resistance reason given in doc/failures.rst. Capacitors are cap_cmim and resistors rppd with their bulk on vss.

The delivered cell ``ebenor5_ip`` (``spice/ebenor5/ebenor5_ip.spice``) places the core ``ebenor5_lna`` and one pad cell ``rf_esd`` at each input. The core is drawn by ``layout/ebenor5_lna.py`` (see `Layout`_), and every row is judged on its extraction with the pad cell's own extraction at each input (see `Figures on the extraction`_).

Blocks
------

Each block is one file under ``spice/ebenor5/``. The core ``ebenor5_lna`` (``spice/ebenor5/ebenor5_lna.spice``) instantiates them without further parts.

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
   * - ebenor5_ip.spice
     - ebenor5_ip
     - as ebenor5_lna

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
     - damps the common mode in the chip (see `Common-mode damping at the gates`_)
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
     - rppd 4 um by 5 um, 342 ohm, one to vdd on each side
     - 274 ohm with the coil's loss, tank Q 2.0 (see `Follower current`_)
   * - M3p, M3n
     - ebenor5_load_follower
     - 4 fingers of 20 um
     - source follower into 50 ohm and 250 fF
   * - M4p, M4n
     - ebenor5_load_follower
     - 24 fingers of 4.8 um, plain card
     - 24 times MB, 2.4 mA (see `Follower current`_)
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

Ld is 4 nH rather than 3 nH because the larger coil gives a larger load resistance at the same tank Q. The RF devices are written in wide fingers (4.8 um for M1, 8 um for the cascode and steering devices, 20 um for M3) because the extraction holds one instance a finger and the RF card's non-quasi-static charge sets the transient's cost. Both choices are explained in doc/failures.rst.

Sizing at 5.50 GHz
------------------

M1 was sized on the half circuit at 5.50 GHz by ``make sizing5`` (doc/sizing.rst), at tt and ss_hot, with Q = 10 coils and Lg and Ls matched again at each width. The width sweep with the coil losses chose 112 um at 2.5 mA, the narrowest width whose NF at ss_hot lies within 0.1 dB of the least (2.421 dB against 2.328 dB at 160 um), with Qs 2.29 and C_in 252.8 fF at tt. The Lee-Shaeffer power-constrained optimum, worked from the fitted noise coefficients at tt, gives Qs,opt 3.259 and a width of 78 um. It leaves out the coil losses, so it lies near half the width of the least NF of the sweep (144 um at tt).

The circuit carries 120 um in 25 fingers of 4.8 um, one sweep step above 112 um and inside the flat part of the NF curve, with C_in near 0.26 pF and Qs 2.4 at 2.5 mA.

Follower current
----------------

Each follower M3 drives 50 ohm beside 250 fF through Cout, a load of about 46 ohm at 5.50 GHz. The load returns to ground, so the whole output current passes through M3, and on the falling half of the swing only the sink M4 pulls the output down. Once the peak output current reaches the sink current the follower clips. The swing at ld for a given input is set by the tank resistance, so Rq and the sink current together set the follower's share of the intercept. Each sink carries 24 times the mirror diode's current (2.4 mA), and Rq is 342 ohm (tank 274 ohm with the coil's loss, Q 2.0).

The followers set the intercept before the follower change, when Rq was 7.5 um long (503 ohm, tank 370 ohm, Q 2.7) and each sink had 20 fingers (2.0 mA). The cause and the intermediate step are in doc/failures.rst. The change spent part of the gain surplus and part of the power margin, as the table shows. Before the change, iip3_hg is from the model bench (``signoff sim signoff/ebenor5.toml model --corner C --samples 0``) and the other figures from ``signoff run signoff/ebenor5.toml``. The present figures are from ``signoff run signoff/ebenor5.toml``, and all are on the extraction.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - Before the follower change
     - Now
   * - iip3_hg at tt, ss_hot, ss_cold, ff_cold (at least -12 dBm)
     - -13.37, -13.40, -14.86, -13.04
     - -9.74, -9.94, -11.09, -9.19
   * - s21_hg, least, at ss_hot (at least 11 dB)
     - 14.93
     - 13.04
   * - nf_hg, worst, at ss_hot (at most 4.0 dB)
     - 3.17
     - 3.37
   * - power_hg at tt (at most 12 mW)
     - 10.73
     - 11.67

The power bench of the same run reads the current budget at tt below. The follower branch is the supply current less M1 and the reference.

.. list-table::
   :header-rows: 1

   * - Branch
     - Current at tt
   * - M1 with its cascode and steering group, each half
     - 2.35 mA
   * - follower M3 and sink M4, each half
     - 2.46 mA
   * - reference into iref
     - 0.10 mA
   * - supply, whole
     - 9.73 mA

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

Ld returns at the IP's own vdd pin, as a coil placed beside the IP would. Ct, Rq and the cascode gates return there too, so the tank closes on one node and no supply-wire voltage drives it. The board of the benches (``benches/ebenor5/board.spice``, subcircuit ``board5``) therefore has no separate supply port for the coils. The coil model with its series loss fixed for Q = 10 at 5.50 GHz is ``coil5_q10`` in ``spice/ebenor5/coil_q10_5g5.spice``.

Input match and tank on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Lg, Ls and Ct are chosen on the extracted core with the pad cell at both inputs. The extraction removes part of the overlap capacitance of M1 (``pre_layout=0``) and holds less capacitance at ld than the schematic, so values chosen on the schematic put both the input resonance and the tank above the band. Lg of 3.1 nH and Ls of 0.9 nH centre the input match on the band, and Ct of 6.3 um square centres the tank. The steps that led there are in doc/failures.rst.

Input pads
~~~~~~~~~~

Each input carries the pad cell ``rf_esd`` (ports pad, vdd and vss) with one diodevdd_2kv and one diodevss_2kv. ``signoff/ebenor5.toml`` lists it as a leaf cell beside ``ebenor5_lna`` with its own extraction (``spice/rf_esd_extracted.spice``), since Magic cannot extract the kit's ESD diodes. The pad cell's vdd and vss are those of the IP, so its junction and wiring capacitance couples the supply into rfin. That coupling sizes both the supply damping and the gate damping below.

Power-down
----------

With en at vss, one inverter drives the power-down switch on, and the switch pulls iref to vss with the whole reference current. nbias follows iref through the sink filter and the gates of M1 follow nbias through Rb, so M1 and both sinks turn off. The IP's vdd pin carries both load coils, so the off_current row counts the leakage of M1 through its cascode group and of both sinks. With en at vdd the switch is off and the mirror restarts. The wake_up row reads the time from en crossing half the supply until both M1 currents and the pin's current stay within 2% of their final values.

In power-down the switch holds iref at 2.11 to 3.65 mV over the four corners (enable bench of ``signoff run signoff/ebenor5.toml``). The off_current and wake_up rows are in `Figures on the extraction`_, and the hot fast crossings, where the leakage is largest, in `Power-down at the hot fast crossings`_.

Layout
------

``layout/ebenor5_lna.py`` draws the core with klayout.db and the kit's PCells, without the coils, and writes the joined top ``ebenor5_ip`` beside it. The helpers that both layout scripts use (shapes, vias, finger rows, ties, and the load, power-down, decoupling and damping blocks) are in ``layout/drawing.py``. The core covers 46,825 um2, and the joined top with its two pad cells 63,488 um2 (``signoff run signoff/ebenor5_core.toml``). The extraction of the core holds 172 MOS instances, 96 of them on the RF card and 18 of them dummies (``netlists/ebenor5_lna.spice`` of ``signoff run signoff/ebenor5.toml``).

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

``signoff/ebenor5_core.toml`` judges the core, the pad cell and the joined top: the kit's DRC, LVS, extraction, area, the project's rule script on the core and the joined top, and the least Sdd21 of the extracted core (the sp bench at tt, ss_hot and ff_cold, at least 11 dB). ``signoff run signoff/ebenor5_core.toml`` ends in SIGNOFF PASS on the changed design. The joined top's extraction is put together by ``make ip-extracted`` from the core's Magic extraction, the pad cell's own netlist and the top cell's wires.

Testbenches
-----------

``signoff/ebenor5.toml`` runs the benches below at tt, ss_hot, ss_cold and ff_cold. Each includes ``spice/ebenor5/ebenor5_ip.spice`` and ``board5``, and the board's kit inverters (sg13g2_inv_1) drive the mode and en pins.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Bench
     - Deck or command
     - Circuit and figures
   * - sp
     - benches/ebenor5/sp.spice
     - four ports of 50 ohm with 250 fF on each output, 5.15 to 5.85 GHz in 1 MHz steps and 20 MHz to 20 GHz at 20 points a decade, both modes, read for Sdd and Scc, the gain step, K and abs(Delta) (``measure.sp4``)
   * - sp_chip
     - benches/ebenor5/sp_chip.spice
     - the sp bench as the chip holds the IP (see `In the chip`_)
   * - noise
     - benches/ebenor5/noise.spice
     - differential noise figure in high gain at 5.15, 5.50 and 5.85 GHz, two noisy 50 ohm sources behind an ideal balun, noiseless 50 ohm loads beside 250 fF
   * - balance
     - benches/ebenor5/balance.spice
     - output amplitude and phase balance at 5.50 GHz with a differential drive, over 20 mismatch samples at tt
   * - power
     - benches/ebenor5/power.spice
     - supply power in high gain from a transient, the supply ramped over 100 ns with the reference rising with it, and the currents of M1 and M4 read from 2.9 to 3.0 us
   * - mode_tran
     - benches/ebenor5/mode_tran.spice
     - transient gain, step and settling of a 5.50 GHz tone at -40 dBm available while mode toggles once each way (``measure.tran``)
   * - enable
     - benches/ebenor5/enable.spice
     - power-down current of the IP's vdd pin and wake-up, with no tone (``measure.enable``)
   * - model
     - python3 -m model.bench5
     - fits the Verilog-A half model from the extraction's four-port, noise and compression runs, and reads its Sdd21 error and its two-tone IIP3

Figures on the extraction
-------------------------

``signoff run signoff/ebenor5.toml`` simulates the core's Magic extraction (capacitance only) with the pad cell's own extraction at each input and the application circuit of ``board5``. It labels every row with the configured netlist, and it met every row at the four corners, the stretch rows included.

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
     - 2.88
     - 3.37
     - 2.25
     - 2.33
   * - s21_hg, least in band (dB)
     - at least 11
     - 13.39
     - 13.04
     - 14.61
     - 13.67
   * - gain_step at 5.50 GHz (dB)
     - 8 to 12
     - 10.60
     - 10.53
     - 10.61
     - 10.66
   * - s11_hg, s11_lg, worst in band (dB)
     - at most -8
     - -16.64, -14.94
     - -15.87, -14.91
     - -17.32, -15.45
     - -17.36, -15.34
   * - k_hg, k_lg, least
     - above 1
     - 44.5, 370
     - 43.3, 353
     - 45.3, 344
     - 48.3, 400
   * - k_cm, least
     - above 1
     - 48.0
     - 46.2
     - 47.9
     - 43.7
   * - function, transient step (dB)
     - 8 to 12
     - 10.57
     - 10.49
     - 10.57
     - 10.63
   * - settle, 100 ns after a toggle (dB)
     - 0.5, stretch
     - 0.003
     - 0.005
     - 0.006
     - 0.001
   * - off_current (uA)
     - at most 1
     - 0.021
     - 0.025
     - 0.0001
     - 0.010
   * - wake_up (us)
     - at most 2
     - 0.38
     - 0.45
     - 0.46
     - 0.31
   * - model_s21 (dB)
     - at most 0.5
     - 0.0008
     - 0.0012
     - 0.0008
     - 0.0008
   * - iip3_hg, on the model (dBm)
     - at least -12
     - -9.74
     - -9.94
     - -11.09
     - -9.19
   * - k_chip_hg, k_chip_lg
     - above 1
     - 44.4, 370
     - 43.3, 353
     - 45.3, 344
     - 48.3, 400
   * - k_chip_cm_hg, k_chip_cm_lg
     - above 1
     - 3.52, 5.43
     - 3.80, 5.86
     - 3.23, 5.01
     - 3.25, 4.99
   * - s21_chip (dB)
     - at least 11
     - 13.39
     - 13.05
     - 14.62
     - 13.68
   * - step_chip (dB)
     - 8 to 12
     - 10.60
     - 10.53
     - 10.61
     - 10.66
   * - s11_chip_hg, s11_chip_lg (dB)
     - at most -8
     - -16.65, -14.93
     - -15.88, -14.92
     - -17.34, -15.44
     - -17.35, -15.33

At tt, power_hg is 11.67 mW (limit 12 mW), function_tt 13.91 dB (limit 11 dB) and nf_hg_tt 2.88 dB (stretch limit 3.0 dB). Over 20 mismatch samples at tt the gain step runs from 10.47 to 10.78 dB, and the output balance at 5.50 GHz is at worst 0.147 dB and 1.05 degrees (limits 0.5 dB and 5 degrees). The largest abs(Delta) (limit below 1) is 0.986 for Sdd in both benches and 0.994 for Scc in the chip, at every corner. It lies at 20 MHz, the first point of the wide sweep, where both ports see their coupling capacitors. The model bench also prints the low-gain intercept, which no row holds, at -1.80 dBm at ss_cold and higher at the other corners.

The follower change left the tightest margins in the intercept (0.91 dB at ss_cold), the power (0.33 mW at tt) and the least Sdd21 (2.04 dB at ss_hot).

In the chip
-----------

In the receiver the IP's vdd and vss reach the package through bond wires of about 1 nH each, the mixer that the outputs drive sits on the IP's own vss, and each RF input is a pad with protection. The chip bench ``benches/ebenor5/sp_chip.spice`` holds the IP that way. It is the sp bench with vdd and vss of the IP each reached through 1 nH in series with 0.05 ohm (ideal parts on the bench), the output ports and the 250 fF loads on the IP's vss, and the input ports, Lg and Ls on the board's ground. Ls has its own return to ground. The sweeps are those of the sp bench. ``measure.sp4`` prints, beside the figures of the sp bench, the least K and the largest abs(Delta) of Scc in each mode, and the rows of the chip (k_chip_hg to s11_chip_lg) hold the same limits as those of the sp bench. Their figures are in `Figures on the extraction`_.

Supply damping
~~~~~~~~~~~~~~

The two wires resonate against the decoupling bank near 1 GHz, and 0.05 ohm of wire loss does not damp that resonance. The differential mode does not see it, but the common mode does. ``ebenor5_damping`` places 15 pF of cap_cmim in series with 16.5 ohm of rppd from vdd to vss beside the bank. The network was sized with the chip bench at tt on the schematic with stand-ins for the pads, before the layout. There the least K of Scc in high gain at 15 pF was 1.98 to 2.15 from 10 to 20 ohm, so the resistor's spread over the corners (15.2 to 17.8 ohm) does not matter. A fourth plate gave up to 2.86 on the same bench for another 3,300 um2. Why 10 pF was not enough is in doc/failures.rst.

Common-mode damping at the gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The IP's vss bounces on its wire with the outputs' common-mode current, and the ESD diodes carry that bounce into both inputs. Without further damping the extracted core's common mode in the chip is unstable near 1.1 to 1.6 GHz. The gate bias therefore damps the common mode. Rb runs from ``nbias``, whose 2 pF holds the centre of the pair at RF ground, and is 5 kOhm, so the common mode sees 2.5 kOhm to ground while the differential mode sees only Rb's noise (0.15 dB of NF at ss_hot when the change was made). The runs that located the cause and sized Rb are in doc/failures.rst.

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
     - gain_step at every corner (3.93 to 3.96 dB), ``signoff/ebenor5.toml``
   * - tests/faults/ebenor5_sink_quarter_width.patch
     - both sinks in fingers of 1.2 um instead of 4.8 um, in the schematic and in the layout script
     - iip3_hg at every corner (-19.15 to -16.89 dBm), ``signoff/ebenor5.toml``
   * - tests/faults/ebenor5_steering_gates_crossed.patch
     - the steering gates of both halves crossed in the layout script alone
     - LVS of the joined top ``ebenor5_ip``, ``signoff/ebenor5_core.toml``

Every entry rebuilds the layout with ``make layout``, so the extraction or LVS sees the slip. The figures are those of ``signoff run signoff/ebenor5.toml`` and ``signoff run signoff/ebenor5_core.toml`` on the changed design.

Bench times on the extraction
-----------------------------

Each bench was timed on the extraction of the final design with ``signoff sim signoff/ebenor5.toml BENCH --corner ss_cold --samples 0`` on one thread (ngspice runs one thread a run), at ss_cold, the slowest corner, while other runs shared the 8 cores. The model bench was timed side by side with a copy of the project that has ``tests/faults/ebenor5_sink_quarter_width.patch`` applied and ``make build`` run, as the faults check builds it. The dump-drain fault reruns only the sp bench, whose faulted time was taken before the follower change.

.. list-table::
   :header-rows: 1

   * - Bench
     - clean, ss_cold (s)
     - faulted, ss_cold (s)
     - cap (min)
   * - sp
     - 14
     - 9.2 (dump-drain, before the follower change)
     - 30
   * - power
     - 17
     -
     - 30
   * - enable
     - 56
     -
     - 30
   * - mode_tran
     - 302
     -
     - 30
   * - model
     - 79
     - 64 (quarter-width sinks)
     - 10

The longest is mode_tran at 5 min 2 s, 17% of its cap and within the 10 minutes that the project allows a bench at a corner. Before the follower change it took 232 s, and the eight added plain-card sink fingers (172 MOS instances against 164) and the other runs on the machine account for the rest. sp_chip, noise and the balance bench took 10 s, 4 s and 8 s (20 samples at tt) before the change.

The whole ``signoff run signoff/ebenor5.toml`` took 6 min 40 s with its two faults (325 s on the rows and 74 s on the faults). The checks of ``signoff run signoff/ebenor5_core.toml`` took 56 s in all (DRC 14 s, LVS 13 s, extraction 3 s, the rows 12 s and the fault 14 s).

Runs outside CI
---------------

These runs are made once, not in CI, through ``benches/ebenor5/outside_ci.toml``, which includes ``signoff/ebenor5.toml`` and adds the crossings of the specification's ranges, the test-chip bench, a bench that reads C_in, the model bench's long compression record and a transistor two-tone (doc/model.rst). The transistor two-tone in high gain at tt (``make twotone5-tt``) gives an IIP3 of -9.88 dBm, 0.14 dB under the model's -9.74 dBm. Every run is on the extraction of the drawn core with its pads unless ``--schematic`` is given. The figures below are from the commands of ``make crossings5``, ``make input-match5``, ``make enable-crossings5`` and ``make test-chip5`` on the changed design, each bench run as ``signoff sim benches/ebenor5/outside_ci.toml BENCH --corner C --samples 0`` on one thread, one after the other, while other runs shared the machine. The four groups took 114 s, 22 s, 43 s and 16 s.

Crossings
~~~~~~~~~

The locked corners pair slow transistors with the low supply and fast transistors with the high supply and the cold end. ``make crossings5`` runs the sp, noise and power benches at the four crossings.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low (ff, 1.08 V, 85 C, bcs)
     - ss_hot_fast_passives (ss, 1.08 V, 85 C, bcs)
     - ff_cold_slow_passives (ff, 1.32 V, -40 C, wcs)
     - ss_cold_high (ss, 1.32 V, -40 C, wcs)
   * - s21_hg, least in band (at least 11 dB)
     - 11.89
     - 11.83
     - 14.87
     - 14.93
   * - gain_step at 5.50 GHz (8 to 12 dB)
     - 10.58
     - 10.57
     - 10.63
     - 10.64
   * - s11_hg, s11_lg, worst in band (at most -8 dB)
     - -15.10, -15.24
     - -15.82, -14.76
     - -17.38, -15.55
     - -16.69, -14.79
   * - k_hg, k_lg, least (above 1)
     - 47.1, 414
     - 56.4, 455
     - 37.1, 310
     - 43.7, 334
   * - k_cm, least (above 1)
     - 47.1
     - 47.4
     - 38.5
     - 46.2
   * - delta, largest (below 1)
     - 0.986
     - 0.986
     - 0.986
     - 0.986
   * - nf_hg, worst of three tones (at most 4.0 dB)
     - 3.51
     - 3.54
     - 2.21
     - 2.21
   * - power_hg (12 mW, stated at tt)
     - 10.71
     - 10.31
     - 13.39
     - 12.65

Every row that binds at every corner holds at the crossings. The hot crossings are the tightest. There the least Sdd21 is 11.83 dB (ss_hot_fast_passives), 0.83 dB above its limit, and the worst noise figure 3.54 dB. The power row is stated at tt only. At the two crossings with the 1.32 V supply the supply draws 13.39 mW (ff_cold_slow_passives) and 12.65 mW (ss_cold_high).

Input capacitance and the match at its extremes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make input-match5`` runs ``benches/ebenor5/input_c.spice`` on the schematic at tt and on the extraction at the four corners and the four crossings. The bench drives the core's two inputs differentially in high gain with M1's sources grounded, reads each input's impedance at 5.50 GHz, and takes a lone copy of Cin at the same corner out of the series pair, which leaves C_in and R_in at M1's gate.

.. list-table::
   :header-rows: 1

   * - Run
     - C_in, p and n (fF)
     - R_in, p and n (ohm)
   * - schematic, tt
     - 266.3, 266.3
     - 16.4, 16.4
   * - extraction, tt
     - 245.5, 245.7
     - 12.6, 12.5
   * - extraction, ss_hot
     - 239.0, 239.1
     - 13.9, 13.7
   * - extraction, ss_cold
     - 250.6, 250.7
     - 11.6, 11.5
   * - extraction, ff_cold
     - 256.0, 256.1
     - 11.2, 11.1
   * - extraction, ff_hot_low
     - 246.1, 246.2
     - 13.3, 13.2
   * - extraction, ss_hot_fast_passives
     - 238.0, 238.2
     - 13.5, 13.4
   * - extraction, ff_cold_slow_passives
     - 257.4, 257.6
     - 11.6, 11.5
   * - extraction, ss_cold_high
     - 247.8, 248.0
     - 11.7, 11.6

The extraction holds 20.8 fF (7.8%) less than the schematic at tt, as ``pre_layout=0`` removes part of M1's overlap capacitance, and the p and n halves differ by at most 0.2 fF. C_in runs from 238.0 fF at ss_hot_fast_passives to 257.6 fF at ff_cold_slow_passives, 8.2% apart. The crossings table above holds Sdd11 at those two extremes: -15.82 and -14.76 dB in high and low gain at the smallest C_in, and -17.38 and -15.55 dB at the largest, against at most -8 dB.

Power-down at the hot fast crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make enable-crossings5`` runs the enable bench at ff and 85 C with bcs passives, at both ends of the supply.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low (1.08 V)
     - ff_hot_high (1.32 V)
   * - off_current (at most 1 uA)
     - 1.12
     - 1.29
   * - V(iref) in power-down (mV)
     - 3.32
     - 2.69
   * - wake_up (at most 2 us)
     - 0.30
     - 0.30

The off_current row holds at the four locked corners and misses at both hot fast crossings. Both load coils return through the IP's vdd pin, so the pin carries the whole leakage of M1 of both halves through the cascode group and of both sinks under the followers, as in Ebenor 2.4. Before the follower change, with 20-finger sinks, the same runs gave 1.03 and 1.18 uA. No mend is built, for the reasons given for Ebenor 2.4 in doc/outside_ci.rst, and the miss stands in ``signoff/pending`` as ``ebenor5_off_current_ff_hot``.

Test chip on the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~

On a test chip the outputs go to 50 ohm instruments on the board's ground while the supplies come through the same wires as in the chip. ``make test-chip5`` runs ``benches/ebenor5/sp_test_chip.spice`` (the chip bench with every port, and 250 fF at each output for its pad and probe, on the board's ground) at tt and ff_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ff_cold
   * - least Sdd21 in the band, high gain (dB)
     - 13.39
     - 13.68
   * - gain step (dB)
     - 10.60
     - 10.66
   * - worst Sdd11, high and low gain (dB)
     - -16.65, -14.93
     - -17.35, -15.33
   * - least K of Sdd, high gain
     - 44.4
     - 48.3
   * - least K of Scc, high gain
     - -0.442
     - -0.414
   * - largest abs(Delta) of Scc, high gain
     - 3.50
     - 2.79
   * - least K of Scc, low gain
     - 1.16
     - 1.18

The differential figures hold, but the common mode in high gain is potentially unstable. On the wide sweep (20 points a decade) the least K of Scc lies at 7.10 GHz and the largest abs(Delta) at 6.32 GHz, where Scc22 reaches +11.1 dB at tt. At those frequencies the bank ties vdd to vss, so the IP's supply floats on the two wires in parallel, and the followers' common-mode output current returns through them. Neither the supply damping nor the gate damping at nbias reaches this mode. Before the follower change the same runs gave a least K of Scc of -0.647 and -0.682 in high gain and 0.982 and 0.973 in low gain.

Copies of the deck were run at tt with one lever each on the schematic before the layout, and not kept. The least K of Scc in either mode was 9.35 with the vdd wire alone made ideal and 7.72 with the vss wire alone made ideal. The other levers gave the following.

- the vss wire halved: 0.47
- both wires halved: 1.02 at tt, 0.97 at ff_cold
- a third of each wire: 1.87 without pads, 0.62 with them
- a quarter of each wire, with pads: 1.19
- 10 ohm in series with each output: 0.04
- the body of M1 on the board's ground: 0.20

A test chip would need three or four bond wires on each supply pin, or its output probes' grounds on the IP's vss as in the chip bench. No cheap mend exists, and the case stands in ``signoff/pending`` as ``ebenor5_test_chip``.
