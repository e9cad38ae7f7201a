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
     - load nodes, each to its own external Ld and vdd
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
     - 3.2 nH, Q = 10 at 5.50 GHz
   * - Ls
     - 0.5 nH, Q = 10
   * - Ld
     - 4.0 nH, Q = 10, from ld to vdd
   * - iref
     - 100 uA into the iref pin (one for both halves)
   * - source
     - 50 ohm on each input, 100 ohm differential from an external balun
   * - load
     - 250 fF and 50 ohm at each output

The coil model with its series loss fixed for Q = 10 at 5.50 GHz is ``coil5_q10`` in ``spice/ebenor5/coil_q10_5g5.spice``.

First-cut figures
-----------------

Every figure below is from the schematic at tt (mos_tt, res_typ, cap_typ, 1.20 V, 27 C) with the kit's models and OSDI loaded as ``signoff sim`` loads them. The decks were run as ``ngspice -b DECK`` on one thread from a scratch folder of the working copy. They are not part of the project. The benches under ``benches/ebenor5/`` now give the figures of the next section. Each drives mode and en from ideal sources unless stated.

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

``signoff run signoff/ebenor5.toml`` runs the benches under ``benches/ebenor5/`` at the four corners of Ebenor 2.4, on the schematic with the estimated wire loads, with the application circuit of ``benches/ebenor5/board.spice`` (Lg 3.2 nH, Ls 0.5 nH, Ld 4 nH a half, 100 uA reference). Every binding row is met. The two model rows are not built.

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
     - 2.58
     - 3.05
     - 2.06
     - 2.06
   * - s21_hg, least in band (dB)
     - at least 11
     - 16.01
     - 15.66
     - 17.31
     - 16.41
   * - gain_step at 5.50 GHz (dB)
     - 8 to 12
     - 10.47
     - 10.35
     - 10.49
     - 10.57
   * - s11_hg, worst in band (dB)
     - at most -8
     - -13.89
     - -14.40
     - -13.13
     - -13.17
   * - s11_lg, worst in band (dB)
     - at most -8
     - -15.52
     - -15.00
     - -16.33
     - -16.77
   * - k_hg, least
     - above 1
     - 13.8
     - 13.7
     - 14.2
     - 14.8
   * - k_cm, least
     - above 1
     - 12.1
     - 12.3
     - 12.0
     - 12.4
   * - delta_hg, largest
     - below 1
     - 0.9969
     - 0.9971
     - 0.9971
     - 0.9967
   * - function, transient step (dB)
     - 8 to 12
     - 10.35
     - 10.22
     - 10.36
     - 10.46
   * - off_current (uA)
     - at most 1
     - 0.015
     - 0.017
     - 0.0001
     - 0.009
   * - wake_up (us)
     - at most 2
     - 0.58
     - 0.71
     - 0.72
     - 0.48

At tt, power_hg is 10.85 mW (limit 12 mW) and function_tt 16.44 dB (limit 11 dB). Over 20 mismatch samples at tt the gain step runs from 10.36 to 10.69 dB, and the output balance is at worst 0.24 dB and 2.5 degrees (limits 0.5 dB and 5 degrees). The largest abs(Delta) lies at 20 MHz, the first point of the wide sweep, where both ports see their coupling capacitors. From 0.1 GHz up it is at most 0.990 at tt. The planted fault ``tests/faults/ebenor5_dump_drain_p.patch`` (the dump-side drain of the p half on its load) gives a gain step of 4.25 dB at tt, and the faults check of the same run counts it as caught. The patch changes ``spice/`` alone, which the rows see only while they run on the schematic. Once the core is drawn, the slip must go into the layout script as well, and the fault entry must rebuild the layout, as with the faults of Ebenor 2.4.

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

The balance bench with its 20 mismatch samples took 5.8 s at tt. The drawn core will make each run about twice as slow, and mode_tran is the longest at about a minute a corner. The whole run of ``signoff/ebenor5.toml``, with the fault, took 36 s on the 8 cores.

