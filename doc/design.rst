Circuit
=======

Ebenor is a cascoded common-source amplifier with inductive source degeneration, a current-steering gain step and a source-follower output. Every RF device is an sg13_lv_nmos on the kit's RF card (``rfmode=1``) at L = 0.13 um. The RF devices are written as single fingers in parallel, because the card's 40 ohm gate offset is added once per instance and the drawn core is extracted one device per finger (doc/failures.rst).

Devices
-------

.. list-table::
   :header-rows: 1
   :widths: 12 22 30 36

   * - Device
     - Block
     - Size
     - Reason
   * - M1
     - lna_input
     - 80 fingers of 4 um
     - Lee-Shaeffer sizing with coil losses, 320 um (doc/sizing.rst)
   * - Cin
     - lna_input
     - cap_cmim 63.2 um square, 6.0 pF
     - 11 ohm at 2.44 GHz, bottom plate on rfin
   * - M2
     - lna_cascode
     - 6 fingers of 8 um
     - the share of the signal kept in low gain
   * - Msl, Msd
     - lna_gain_step
     - 14 fingers of 8 um each
     - 20 log(20/6) = 10.5 dB, 20 fingers at node x in both modes, even counts for a symmetric array
   * - inverters
     - lna_gain_step
     - 1 um n, 2 um p
     - about 2 kOhm against the 2 pF bypass
   * - gate bypass
     - lna_gain_step
     - two cap_cmim of 2 pF
     - RF ground for the gate of the conducting steering device
   * - MB
     - lna_bias
     - 2 fingers of 4 um
     - M1 / 40 with the same fingers and card
   * - MR
     - lna_bias
     - 1 finger of 4 um, gate at vdd
     - replica of the cascode, holds the drain of MB near node x
   * - Rb
     - lna_bias
     - rppd 0.5 um by 57.7 um, 30 kOhm
     - adds 0.011 to F - 1 at tt
   * - sink filter
     - lna_bias
     - rppd 5 kOhm and cap_cmim 2 pF
     - 16 MHz corner on the gate of M4
   * - Ct
     - lna_load_follower
     - cap_cmim 24.8 um square, 0.92 pF
     - centres the S21 peak of the extracted core on 2.44 GHz with 3 nH
   * - Rq
     - lna_load_follower
     - rppd 10 um by 4.8 um, 132 ohm at tt
     - sets the load near 103 ohm beside the coil's 460 ohm, which balances the margins of S21 and IIP3
   * - M3
     - lna_load_follower
     - 16 fingers of 20 um
     - follower into 50 ohm and 250 fF, gm 45 mS at tt
   * - M4
     - lna_load_follower
     - 64 fingers of 4 um, plain card
     - 32 times MB, 3.61 mA at tt
   * - Cout
     - lna_load_follower
     - cap_cmim 51.6 um square, 4.0 pF
     - 16 ohm at 2.44 GHz

The top cell carries no estimated wire loads, because every row is judged on the extracted core (doc/layout.rst). M4 is on the plain card, since its gate is at RF ground and the RF card's charge model only costs simulation time there. The DC currents on both cards agree to five digits at tt, ss_cold and ff_cold.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Lg
     - 7.3 nH, Q = 10 at 2.44 GHz, from the RF port to the pad rfin
   * - Ls
     - 0.75 nH, Q = 10, from src to the board's ground
   * - Ld
     - 3.0 nH, Q = 10, from ld to the IP's vdd pin
   * - iref
     - 100 uA into the iref pin
   * - mode driver
     - sg13g2_inv_1 on vdd
   * - load
     - 250 fF and 50 ohm at rfout, returned to the IP's vss in the receiver
   * - supply wires, chip rows only
     - 1 nH in series with 0.05 ohm on vdd and on vss

The coils are in ``benches/board.spice`` and ``spice/coil_q10.spice``. The benches simulate ``ebenor_ip`` (``spice/ebenor_ip.spice``), the core with the pad cell ``rf_esd`` at rfin. Lg and Ls were matched on the extracted core with the pad cell's own netlist at tt (doc/failures.rst). Ld returns at the IP's vdd pin, so the load tank closes on one node whatever the supply wire does. The damping network ``lna_damping`` (10 pF of cmim in series with a 22 ohm rppd, from vdd to vss) holds the loop of the bond wires and the 10.4 pF bank near 1.05 GHz, which the chip rows judge.

Gain step
---------

The three common-gate devices share node x. In high gain Msl conducts beside M2 and Msd is off. In low gain Msl is off and Msd dumps its share into vdd. The conducting width at x is 20 fingers of 8 um in both modes, so the current of M1 and the input match are held. The operating point gives 4.059 mA in M1 in high gain and 4.061 mA in low gain at tt. In high gain M2 carries 1.218 mA and Msl 2.841 mA, which is the 6 to 14 split.

Operating point
---------------

From ``make budget`` (``signoff sim benches/outside_ci.toml operating_point --corner NAME --samples 0 --schematic``), schematic, high gain. The bench reads device probes, which only the schematic has.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (mA)
     - 7.77
     - 7.61
     - 7.44
     - 8.13
   * - gate of M1 (V)
     - 0.546
     - 0.578
     - 0.641
     - 0.526
   * - node x, Vds of M1 (V)
     - 0.559
     - 0.427
     - 0.380
     - 0.685
   * - Vdsat of M1 (V)
     - 0.165
     - 0.175
     - 0.147
     - 0.151
   * - follower source, Vds of M4 (V)
     - 0.632
     - 0.503
     - 0.447
     - 0.755
   * - Vdsat of M4 (V)
     - 0.167
     - 0.177
     - 0.149
     - 0.153
   * - I(M1) (mA)
     - 4.06
     - 3.96
     - 3.88
     - 4.26
   * - I(M4) (mA)
     - 3.61
     - 3.54
     - 3.46
     - 3.77
   * - gm of M1 (mS)
     - 48.8
     - 45.8
     - 52.3
     - 53.8
   * - gm of M3 (mS)
     - 44.9
     - 42.4
     - 48.6
     - 49.3

The tightest headroom is at ss_cold, where M1 keeps 0.23 V and M4 0.30 V above Vdsat. The mirror currents follow the supply through the drain voltages of M1 and M4, which is discussed in doc/failures.rst.

Noise budget
------------

From ``make budget`` (``signoff sim benches/outside_ci.toml noise_budget --corner NAME --samples 0 --schematic``), schematic with the application circuit matched to the extraction, high gain, 2.44 GHz. Each share is that device's part of F - 1 against a 290 K source. The total is the same figure that the noise bench gives on the schematic.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
   * - Lg loss
     - 0.260
     - 0.311
   * - Ls loss
     - 0.010
     - 0.013
   * - Ld loss
     - 0.024
     - 0.031
   * - M1 channel
     - 0.080
     - 0.097
   * - M1 gate resistance
     - 0.019
     - 0.023
   * - M1 in all
     - 0.101
     - 0.122
   * - M2
     - 0.023
     - 0.030
   * - Msl
     - 0.053
     - 0.069
   * - Rb
     - 0.011
     - 0.012
   * - Rq
     - 0.085
     - 0.099
   * - M3
     - 0.034
     - 0.040
   * - M4
     - 0.024
     - 0.029
   * - total F - 1
     - 0.629
     - 0.759
   * - NF
     - 2.12 dB
     - 2.45 dB

The loss of Lg is the largest share, as the sizing predicted. The cascode and steering devices add 0.076 at tt, because the capacitance at node x lets part of their channel noise reach the load, and the rppd load adds 0.085.

Stability
---------

Rollett K is at least 60.2 from 0.1 to 10 GHz in high gain and 655 in low gain, from ``signoff run signoff/ebenor.toml`` on the extraction. abs(Delta) peaks at the bottom of the sweep, 0.986 at tt and 0.988 at ff_cold. There both ports are blocked by Cin and Cout, so abs(Delta) is the product of two nearly total reflections and stays below 1 with a margin set by the coil and capacitor losses rather than by the devices.
