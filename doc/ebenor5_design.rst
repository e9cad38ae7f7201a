Ebenor 5 circuit
================

Ebenor 5 is the differential 5 GHz version of Ebenor 2.4, for the 5.15 to 5.85 GHz band of IEEE 802.11. Each half is the cascoded common-source stage of Ebenor 2.4 with inductive source degeneration, a current-steering gain step and a source-follower output. The halves are pseudo-differential: each source returns to vss through its own Ls, with no tail, so a common-mode signal sees the same match and gain as a differential one. One mirror biases both halves. Every device is an sg13_lv device at L = 0.13 um on a 1.2 V supply. The RF devices (M1, M2, Msl, Msd, M3) use the kit's RF card (``rfmode=1``) and are written as single fingers in parallel (``m`` on the kit device), for the gate-resistance reason given in doc/failures.rst. Capacitors are cap_cmim and resistors rppd with their bulk on vss.

This is the first cut on the schematic. Each block carries its own estimated wire loads (cparasitic to vss), which come out once the core is drawn.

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
     - 50 fingers of 2.4 um (120 um)
     - C_in near 0.26 pF with the Miller term at 2.5 mA, Qs 2.4
   * - Cin
     - ebenor5_input
     - cap_cmim 44.7 um square, 3.0 pF
     - 9.6 ohm at 5.50 GHz, bottom plate on rfin
   * - M2p, M2n
     - ebenor5_cascode
     - 6 fingers of 4 um
     - the share of the signal kept in low gain
   * - Msl, Msd
     - ebenor5_gain_step
     - 14 fingers of 4 um each
     - 20 log(20/6) = 10.5 dB, 20 fingers at node x in both modes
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
     - 2 fingers of 2.4 um
     - M1 / 25 for each half, same finger and card as M1
   * - MR
     - ebenor5_bias
     - 1 finger of 4 um, gate at vdd
     - replica of a cascode finger, holds MB's drain near node x
   * - Rb
     - ebenor5_bias
     - rppd 0.5 um by 57.7 um, 29 kOhm, one to each gate
     - about 0.01 of F - 1 by hand, and a wake-up constant Rb (Cin + C_in) near 100 ns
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
     - cap_cmim 3.5 um square, 19 fF
     - trims the tank, whose capacitance is mostly the 0.18 pF of device and wiring load at ld
   * - Rq
     - ebenor5_load_follower
     - rppd 4 um by 7.5 um, 500 ohm, one to vdd on each side
     - 370 ohm with the coil's loss, tank Q 2.7
   * - M3p, M3n
     - ebenor5_load_follower
     - 16 fingers of 5 um
     - follower into 50 ohm and 250 fF, gm 19 mS at tt
   * - M4p, M4n
     - ebenor5_load_follower
     - 40 fingers of 2.4 um, plain card
     - 20 times MB, 2.0 mA
   * - Cout
     - ebenor5_load_follower
     - cap_cmim 36.5 um square, 2.0 pF
     - 14 ohm at 5.50 GHz
   * - decoupling
     - ebenor5_decap
     - two cap_cmim 60 um square, 10.8 pF
     - supply bypass inside the core
   * - damping capacitor
     - ebenor5_damping
     - three cap_cmim 57.7 um square, 15 pF
     - carries the damping resistor across the supply near 1 GHz
   * - damping resistor
     - ebenor5_damping
     - rppd 20 um by 1 um, 16.5 ohm
     - damps the resonance of the supply wires against the decoupling bank

The finger width of M1 is the parameter ``m1_finger`` at the head of ``ebenor5_input.spice``. MB and the sinks M4 use the same finger, so a new width of M1 keeps the mirror ratios and the currents. With ``m1_finger = 2.0u`` the operating point gives 2.43 mA in M1 and 2.03 mA in M4 at tt, as with 2.4 um.

Rq is one resistor from each load node to vdd, not a differential resistor between ld_p and ld_n. The common mode is then damped like the differential mode, and the half circuit alone describes both.

Ld is 4 nH instead of the 3 nH of the budget. At 3 nH with the same tank Q (Rq 4 um by 5.6 um, Ct 7.5 um square), the least Sdd21 in the band was 13.63 dB at tt. 4 nH raises the load resistance at the same tank Q and gives 16.01 dB.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value, each half
   * - Lg
     - 2.65 nH, Q = 10 at 5.50 GHz
   * - Ls
     - 0.8 nH, Q = 10, returned to the board's ground
   * - Ld
     - 4.0 nH, Q = 10, from ld to the IP's vdd pin
   * - iref
     - 100 uA into the iref pin (one for both halves)
   * - source
     - 50 ohm on each input, 100 ohm differential from an external balun
   * - load
     - 250 fF and 50 ohm at each output

Ld returns at the IP's own vdd pin, as a coil placed beside the IP would. Ct, Rq and the cascode gates return there too, so the tank closes on one node and no supply-wire voltage drives it. Lg and Ls are matched with the pad cell ``rf_esd`` at both inputs (see `In the chip`_), and ``board5`` has no separate supply port for the coils.

The coil model with its series loss fixed for Q = 10 at 5.50 GHz is ``coil5_q10`` in ``spice/ebenor5/coil_q10_5g5.spice``.

First-cut figures
-----------------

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
------------------------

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
-----------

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
~~~~~~~~~~~~~~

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
~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~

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

Bench times
-----------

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

