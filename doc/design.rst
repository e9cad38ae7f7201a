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
     - 12 fingers of 4 um
     - the share of the signal kept in low gain
   * - Msl, Msd
     - lna_gain_step
     - 27 fingers of 4 um each
     - 20 log(39/12) = 10.2 dB, 39 fingers at node x in both modes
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
   * - Rb
     - lna_bias
     - rppd 0.5 um by 57.7 um, 30 kOhm
     - adds under 0.01 to F - 1
   * - sink filter
     - lna_bias
     - rppd 5 kOhm and cap_cmim 2 pF
     - 16 MHz corner on the gate of M4
   * - Ct
     - lna_load_follower
     - cap_cmim 24 um square, 0.86 pF
     - tunes 3 nH with the device load to 2.44 GHz
   * - Rq
     - lna_load_follower
     - rppd 10 um by 5.5 um
     - sets S21 near 13.4 dB at tt
   * - M3
     - lna_load_follower
     - 32 fingers of 10 um
     - follower into 50 ohm and 250 fF
   * - M4
     - lna_load_follower
     - 64 fingers of 4 um
     - 32 times MB, 3.4 mA at tt
   * - Cout
     - lna_load_follower
     - cap_cmim 51.6 um square, 4.0 pF
     - 16 ohm at 2.44 GHz

The top cell adds estimated wire loads (``cparasitic``) of 15 fF on g and src, 25 fF on x, 30 fF on ld and 10 fF on nbias. They will be dropped once the core is drawn.

Application circuit
-------------------

.. list-table::
   :header-rows: 1

   * - Part
     - Value
   * - Lg
     - 6.75 nH, Q = 10 at 2.44 GHz
   * - Ls
     - 0.65 nH, Q = 10
   * - Ld
     - 3.0 nH, Q = 10, from ld to vdd
   * - iref
     - 100 uA into the iref pin
   * - mode driver
     - sg13g2_inv_1 on vdd
   * - load
     - 250 fF and 50 ohm at rfout

The coils are in ``benches/board.spice`` and ``spice/coil_q10.spice``. Lg and Ls were matched on the whole amplifier at tt.

Gain step
---------

The three common-gate devices share node x. In high gain Msl conducts beside M2 and Msd is off. In low gain Msl is off and Msd dumps its share into vdd. The conducting width at x is 39 fingers in both modes, so the current of M1 and the input match are held. The operating point gives 3.802 mA in M1 in high gain and 3.804 mA in low gain at tt. In high gain M2 carries 1.170 mA and Msl 2.632 mA, which is the 12 to 27 split.

Operating point
---------------

From ``signoff sim benches/outside_ci.toml operating_point --corner NAME --samples 0``, schematic, high gain.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - supply current (mA)
     - 7.29
     - 6.55
     - 6.15
     - 7.88
   * - gate of M1 (V)
     - 0.542
     - 0.565
     - 0.627
     - 0.524
   * - node x, Vds of M1 (V)
     - 0.547
     - 0.422
     - 0.378
     - 0.669
   * - Vdsat of M1 (V)
     - 0.163
     - 0.170
     - 0.139
     - 0.150
   * - follower source, Vds of M4 (V)
     - 0.621
     - 0.499
     - 0.446
     - 0.741
   * - Vdsat of M4 (V)
     - 0.164
     - 0.172
     - 0.141
     - 0.152
   * - I(M1) (mA)
     - 3.80
     - 3.41
     - 3.20
     - 4.13
   * - I(M4) (mA)
     - 3.38
     - 3.05
     - 2.84
     - 3.65
   * - gm of M1 (mS)
     - 46.7
     - 41.3
     - 46.0
     - 52.7
   * - gm of M3 (mS)
     - 42.1
     - 37.5
     - 41.7
     - 47.4

The tightest headroom is at ss_cold, where M1 keeps 0.24 V and M4 0.30 V above Vdsat. The mirror currents follow the supply through the drain voltages of M1 and M4, which is discussed in doc/failures.rst.

Noise budget
------------

From ``signoff sim benches/outside_ci.toml noise_budget --corner NAME --samples 0``, schematic, high gain, 2.44 GHz. Each share is that device's part of F - 1 against a 290 K source. The total is the same figure that the noise bench gives.

.. list-table::
   :header-rows: 1

   * - Source
     - tt
     - ss_hot
   * - Lg loss
     - 0.214
     - 0.256
   * - Ls loss
     - 0.012
     - 0.015
   * - Ld loss
     - 0.025
     - 0.035
   * - M1 channel
     - 0.100
     - 0.130
   * - M1 gate resistance
     - 0.018
     - 0.022
   * - M1 in all
     - 0.120
     - 0.154
   * - M2
     - 0.020
     - 0.029
   * - Msl
     - 0.045
     - 0.064
   * - Rb
     - 0.008
     - 0.009
   * - Rq
     - 0.078
     - 0.098
   * - M3
     - 0.026
     - 0.035
   * - M4
     - 0.021
     - 0.029
   * - total F - 1
     - 0.574
     - 0.726
   * - NF
     - 1.97 dB
     - 2.37 dB

The loss of Lg is the largest share, as the sizing predicted. The cascode and steering devices add 0.066 at tt, because the capacitance at node x lets part of their channel noise reach the load, and the rppd load adds 0.078.

Stability
---------

Rollett K is at least 33.6 from 0.1 to 10 GHz in high gain and 412 in low gain, from ``signoff run signoff/ebenor.toml`` on the schematic. Its least value lies near 2.6 GHz, where the gain peaks. abs(Delta) peaks at the bottom of the sweep, 0.985 at tt and 0.988 at ff_cold at 0.1 GHz. There both ports are blocked by Cin and Cout, so abs(S11) is 0.997 and abs(S22) 0.988 to 0.991 while abs(S12 S21) is 3.6e-8. abs(Delta) is then the product of two passive reflections and stays below 1 with a margin set by the coil and capacitor losses rather than by the devices.
