Design failures
===============

Each failure met while the schematic was brought up and the core was drawn is listed with its cause and fix. Figures come from ``signoff sim signoff/ebenor.toml BENCH --corner tt``, on the schematic until the core was drawn and on the extraction after, unless another corner or source is named.

Bias block left the reference port open
---------------------------------------

The first sp run gave S21 of -65.8 dB. The mirror diode had its drain and gate on an inner node while the ``iref`` port of ``lna_bias`` went nowhere, so the gate of M1 sat at 51 mV and M1 was off. The diode is now placed on ``iref`` itself, Rb runs from ``iref`` to the gate of M1, and the sink gate ``nbias`` is taken from ``iref`` through its own RC filter.

Gate resistance of the RF card on a many-finger device
------------------------------------------------------

With M1 written as one instance of ``ng=80`` on the RF card, the noise figure was 4.37 dB at tt. The ``.noise`` summary showed the gate resistance of M1 alone adding 0.76 to F - 1. The RF card sets ``rgo = 40`` ohm, and PSP adds it once per instance without dividing it by the number of fingers. A direct check at 2.44 GHz gave a real gate impedance of 41.3 ohm for ``ng=80`` against 1.36 ohm for the same width written as ``m=80`` single fingers. The drawn core is extracted one device per finger, so every RF device is now written as single fingers in parallel (``m`` on the kit device) with the diffusion areas of a shared-diffusion layout. The noise figure fell to 1.88 dB, and S21 rose by 2.3 dB because the gate loss was gone.

Input match moved with the gate resistance
------------------------------------------

With the 40 ohm gate resistance, Re(Zin) stayed near 65 to 78 ohm whatever Ls was. Once the fingers were written singly it fell to 30 ohm with Ls of 0.25 nH. Ls was raised to 0.65 nH and Lg lowered to 6.75 nH, which gives S11 of -29 dB in high gain and -24 dB in low gain at 2.44 GHz.

Load tuned below the band
-------------------------

The first load put the S21 peak at 2.29 GHz, because the device and wire capacitance at ``ld`` was about 0.19 pF more than the estimate. Ct was cut to a 22.5 um square, and the peak moved to about 2.51 GHz, above the band.

Coil model would not evaluate
-----------------------------

ngspice did not know ``pi`` inside a subcircuit parameter, so the coil's series resistance was undefined and every run stopped. The constant is now written out in ``coil_q10``.

Slow transient with tight tolerances
------------------------------------

With ``method=gear reltol=1e-4`` for every run, mode_tran took 2.5 minutes at tt and averaged about 1 ps a step. A 100 ns slice with the default options agreed within 0.02 dB in every 5 ns window and ran 13 times faster, so the configuration now uses ngspice's defaults.

Mirror currents at the slow cold corner
---------------------------------------

The power bench gave I(M1) 3.20 mA and I(M4) 2.84 mA at ss_cold, 15.8% and 15.9% under their tt values of 3.80 mA and 3.38 mA. The mirror diode sat at Vds = Vgs while M1 sits at Vx = vdd - Vgs(M2), which falls with the supply. A stack of two diodes for the cascode gates needs about 1.1 to 1.2 V at ss_cold and cannot be built from 1.08 V.

One replica of the cascode was then tried: a single 4 um finger (``xmr``) with its gate at vdd, its drain on iref and its source on the drain of MB, whose gate stays on iref. It carries the 100 uA at the current density of M2, so the drain of MB sits near node x at every corner. With ``signoff sim signoff/ebenor.toml power`` on the schematic, I(M1) is 4.00 mA at tt, 3.82 mA at ss_cold and 4.21 mA at ff_cold (-4.5% and +5.2%), and I(M4) is 3.57, 3.42 and 3.73 mA. The mirror ratio at tt is now the drawn 40, so I(M1) rose from 3.80 mA to 4.00 mA and the power at tt from 8.74 mW to 9.21 mW. The replica is kept, and the stretch rows ``mirror_m1`` and ``mirror_m4`` now hold each current within 9% of its new typical value.

Reference current ahead of the supply
-------------------------------------

With the replica in place, the power bench first read I(M1) of 5.02 mA at ss_cold against 3.82 mA from an operating point. The bench ramps the supply from zero while the ideal 100 uA reference was already flowing. At zero supply the replica is off, so the reference charged iref, and the gate of M1 through Rb, to about 8 V, and the gate had not come back down when the current was read at 1.4 us. The bench reference now rises with the supply (``iref_start`` in ``benches/board.spice``, zero in the power bench), as one fed from vdd would, and the idle current is read from 2.9 to 3.0 us. The slowest settling is at ss_cold, where the gate approaches its final value with a time constant near 240 ns.

Instance temperature on a resistor in .noise
--------------------------------------------

The first noise budget held its source resistor at 290 K with ``temp=16.85`` and gave F - 1 of 0.525 at tt, against 0.574 from the noise bench. The resistor's noise corresponded to 317 K, the circuit temperature plus 16.85 K, so ngspice applied the instance temperature as an offset. The budget now takes the 290 K reference as 4 k 290 K Rs times the squared gain from the source, read from the same run, and its total agrees with the noise bench at tt and ss_hot.

Input match moved on the extracted core
---------------------------------------

The first sp run on the extraction gave S11 of -12.1 dB in high gain and -10.8 dB in low gain at tt, against -25.2 and -19.6 dB on the schematic. The extraction sets ``pre_layout=0`` on every finger, which removes part of the overlap capacitance, and the input capacitance of M1 (``benches/input_c.spice`` at tt) fell from 721 fF on the schematic to 623 fF. Lg was swept on the extraction at tt and raised from 6.75 nH to 8.2 nH, with Ls kept at 0.65 nH, which gives -22.7 dB in high gain and -22.5 dB in low gain.

Tank tuned above the band on the extraction
-------------------------------------------

With Ct of 22.5 um square the S21 peak on the extraction sat at 2.566 GHz at tt (``benches/peak.spice``), since the extraction carries less device capacitance at ``ld`` than the schematic. Ct was raised to 24.9 um square (0.93 pF), which puts the peak at 2.446 GHz at tt, 2.400 GHz at ss_hot and 2.486 GHz at ff_cold, and raised S21 at 2.44 GHz from 14.7 to 15.3 dB at tt.


Planted fault missed on the drawn core
--------------------------------------

The first whole run on the drawn core reported that the planted fault (Msd's drain on ld) no longer failed gain_step. The patch carried the slip into the layout script, but the fault's entry had no build step, so the faulted copy was judged on the unchanged GDS and its extraction. The entry now rebuilds the layout with ``build = "make layout"``, and the faulted extraction gives a step of 0.006 dB at tt.

Rule script not tied to the circuit
-----------------------------------

The first run of ``signoff/ebenor_core.toml`` refused the figures of ``layout/rules.py``, because the command read only the GDS and never the extracted netlist of the run. The script now takes the netlist with ``--netlist`` and fails unless it holds a subcircuit named like the GDS's top cell with one MOS device for each gate drawn (212 on the core), so its two figures belong to the circuit that the other rows judge.

Intercept margin at the slow cold corner
----------------------------------------

The first whole run with the model bench met iip3_hg at every corner, but with -11.22 dBm at ss_cold, 0.78 dB above the -12 dBm limit, while S21 kept 4 dB over its limit at every locked corner. ss_cold has the most gain (16.6 dB), and the re-matched input had raised the gain of the drawn core by about 1.4 dB over the schematic. Rq was shortened from 5.5 um to 4.8 um (150 to 132 ohm at tt), which lowers the load from about 113 to 103 ohm and S21 by 0.8 dB, and Ct went from 24.9 to 24.8 um to keep the peak at 2.438 GHz at tt. The model bench then gave -10.36 dBm at ss_cold.


Layout builds racing in the kit's PCell library
-----------------------------------------------

With two circuit faults, signoff built their faulted layouts side by side, and one build stopped in the import of the kit's PCell library with ``FileNotFoundError: /tmp/via_stack_code_pre.py``. The library writes and then deletes that fixed file while it loads, so two processes that load it at once remove each other's copy. ``layout/ebenor_lna.py`` now holds an exclusive lock on a file in the temp folder from before the import to its exit, so layout builds take turns.

Wake-up read from a record that had not settled
-----------------------------------------------

The first cut of ``measure/enable.py`` took the final current as the mean of the last 100 ns and reported the last time that each current left a 2% band around it. A record cut short still approaches that mean, so a synthetic exponential stopped after 3.75 time constants gave a wake-up well under the true 3.9 time constants. The script now refuses a record whose last two 100 ns windows differ by more than a tenth of the band.

Switch fault voided the enable bench
------------------------------------

With the power-down switch driven from en instead of en_b, the amplifier runs while it should be off and is off after the edge, so no current settles and the first cut of the enable script exited with an error. signoff counts a crashed bench as no catch. The script now prints the power-down figures first and leaves out only wake_up_us, with its reason on stderr, so the fault is caught by off_current (7667 uA at tt) while wake_up still fails as not measured.

Resistor warnings in the extracted operating point
--------------------------------------------------

Every bench on the extraction prints ``OSDI(debug) ...nr1: WARNING: V(i1,c) voltage is greater than specified by vmax`` for two rppd instances, Rb and the sink filter resistor Rn. Both have terminal 1 on iref and their control terminal c on vss, so the voltage is iref against vss. The kit's card sets no vmax, which keeps the r3_cmc default of 9.9e9 V, and the warnings appear in the log of the off-isolation bench at tt only during the first direct Newton attempt, before ngspice reports "Starting dynamic gmin stepping". In that attempt the ideal 100 uA reference source drives iref while MB is still off at its initial guess, so the iterate of iref runs far beyond any real bias. The converged point is right: on the extraction at tt the enable bench reads 4.06 mA in M1 and 3.75 mA in the pin, as the power bench read before the switch was added. The warnings are left as they are, since a start-up resistor or a source ramp would only hide an iteration artefact.

Switch fault stopped the enable bench at the fast cold corner
-------------------------------------------------------------

In the first whole run with the switch fault, the faulted enable bench stopped at ff_cold with "Timestep too small" at 500.14 ns, on the node between Lg and its loss resistor, so signoff saw no catch there. The board's inverter had been driven with a 0.1 ns edge, and under the fault the amplifier's whole current collapses at that edge. The bench now drives the inverter with a 1 ns edge. On a patched copy the faulted bench runs at every corner and gives off_current of 7667, 7508, 7336 and 8026 uA at tt, ss_hot, ss_cold and ff_cold, and the unfaulted bench at ff_cold still gives 0.010 uA and a wake-up of 0.914 us.

Inverter entry took the library's views
---------------------------------------

A ``[[cell]]`` entry for ``sg13g2_inv_1`` with only its netlist key relabelled one ``signoff sim``, but in the whole run every bench stopped with "schematic of sg13g2_inv_1: there is no file spice/sg13g2_inv_1.spice". An entry takes every key of ``[library]`` that it does not set, so the inverter was given the core's schematic and layout patterns. The entry now also points its schematic at the kit's standard-cell netlist and clears its layout and parasitics, and the whole run reports "run with the configured netlist: sg13g2_inv_1" with no row labelled as schematic.

Off current at the hot fast crossings
-------------------------------------

At ff and 85 C the enable bench gives 1.29 uA at 1.08 V and 1.48 uA at 1.32 V against the 1 uA row, which holds at the four locked corners. The switch holds iref within 3.4 mV of vss, and the current is the subthreshold leakage of the sink M4 (pin share) and of M1 through the cascode group (coil share), about half each. No mend is built yet (doc/outside_ci.rst).

Supply wires of 1 nH
--------------------

With 1 nH of Q = 10 wire on both the vdd and the vss pin, K in high gain fell to 0.266 at 2.63 GHz at tt and 0.259 at 2.75 GHz at ff_cold on the extraction, and the datasheet asked for at most 0.5 nH on each supply pin. Two faults of that bench hid the real case. The load coil returned to the bench's ideal supply while Ct, Rq and the cascode gates returned to the IP's vdd, so the wire voltage between the two nodes drove the tank. The output was also taken against the board's ground, while the mixer sits on the IP's vss. The board now returns Ld at the IP's vdd pin, and the chip bench ``benches/sp_chip.spice`` puts the output port and the 250 fF on the IP's vss. The fix of the low-loss resonance is the next note.

Supply loop of the bond wires undamped
--------------------------------------

The Q = 10 coil model put 1.5 ohm in each wire. A bond wire has about 0.05 ohm, and with that loss the 2 nH of the two wires resonate against the 10.4 pF bank near 1.05 GHz. ``signoff sim signoff/ebenor.toml sp_chip --corner tt`` on the extraction gave K of -0.197 in high gain and -0.031 in low gain. A damping network of cap_cmim in series with rppd from vdd to vss was tried at the IP's pins before it was drawn (tt, extraction):

.. list-table::
   :header-rows: 1

   * - Network
     - least K, high gain
     - least K, low gain
     - S21, high gain (dB)
   * - none
     - -0.197
     - -0.031
     - 14.07
   * - 5 pF, 22 ohm
     - 0.901
     - 1.94
     - 14.13
   * - 10 pF, 15 ohm
     - 1.84
     - 3.83
     - 14.15
   * - 10 pF, 22 ohm
     - 1.99
     - 4.28
     - 14.06
   * - 10 pF, 33 ohm
     - 1.76
     - 3.85
     - 14.02
   * - 15 pF, 22 ohm
     - 2.58
     - 5.75
     - 14.03
   * - 20 pF, 15 ohm
     - 3.44
     - 7.64
     - 14.09

10 pF with 22 ohm gave K of at least 1.89 over the four corners and costs 6,650 um2 of MIM, against 13,300 um2 for 20 pF. It is drawn as ``lna_damping`` in a strip along the top of the core, which grew from 114.1 um to 145.1 um in height. With the pad and the new match, the chip rows hold at the four corners with K of at least 1.67 (doc/datasheet.rst).

Model bench past its own time cap
---------------------------------

On a clean clone the faults check failed because the sink fault's model bench at ss_cold had not finished within its 20 minute cap while the other benches shared the cores. The two transistor compression records were 144 ns and 84 ns at a 10 ps largest step, and a faulted record needs more steps where the follower clips. Read from the 12 ns record at ss_cold, the gain at each level settles within 0.003 dB of its final value some 2 ns after its step, so a level now holds for 6 ns and its last 8 cycles are read. The high-gain levels at -50 and -45 dBm were dropped. The levels at -36 and -33 dBm stay, because without them the faulted record at ss_cold has only one level within 0.3 dB of the smallest and the cubic cannot be fitted. A 20 ps largest step was tried and moved iip3_hg by 0.47 dB at ss_cold, so the step stays at 10 ps. The figures before and after are in doc/model.rst.

Low-gain record stopped at the fast cold corner
-----------------------------------------------

With 6 ns levels the low-gain record stopped at ff_cold with "Timestep too small" at 39.28 ns, in the -4 dBm level, on the mode pin. The same deck ran with a largest step of 9 ps, with the top level at -5 dBm, and with reltol of 5e-4. The top level is now -5 dBm. The 1 dB point in low gain lies between -10 and -7 dBm at every corner, so that level only closes the record.

Low-gain intercept set by the solver's tolerance
------------------------------------------------

A run with reltol of 5e-4 on both compression records gave iip3_lg of -0.77 dBm at tt against 2.82 dBm with ngspice's default of 1e-3, while ss_hot and ff_cold moved by under 0.03 dB. In low gain the gain moves by only 0.01 to 0.05 dB up to -24 dBm, the top of the cubic's levels, and a relative error of 1e-3 in the waveform is near 0.01 dB. The figure keeps over 10 dB of margin on the -12 dBm row, and the transistor two-tone at tt gave 2.57 dBm on the extraction before the pad was placed. The records keep the default tolerance, and the sensitivity is listed in doc/model.rst.

Load resistor stated with the wrong value
-----------------------------------------

The comment beside Rq and doc/design.rst gave the 10 um by 4.8 um rppd as 98 ohm. An operating point with 10 mV across it at tt, on the kit's typical resistor card, gives 131.7 ohm (149.8 ohm for the earlier 5.5 um length), so the tank's parallel load is near 103 ohm, not 81 ohm. The circuit and every simulated figure are unchanged, since they always used the kit's device. The comment, doc/design.rst and the note on the intercept margin now give the simulated values.

Ebenor 5 tank tuned below the band
----------------------------------

The first cut of Ebenor 5 had Ct of 10 um square (152 fF) on each load, and Sdd21 on the schematic at tt was 14.26, 13.17 and 11.38 dB at 5.15, 5.50 and 5.85 GHz, with its peak at or below the low band edge. The device and wiring load at ld is about 0.18 pF, which the first estimate had left out. Ct was cut to 3.5 um square (19 fF), and the tank alone now resonates at 5.61 GHz.

Ebenor 5 load of 3 nH short of the gain
---------------------------------------

With Ld of 3 nH, Rq for a tank Q of 2.7 and the best Ct (7.5 um), the least in-band Sdd21 was 13.63 dB at tt on the schematic, short of the 14 dB aimed at for margin over 11 dB at the slow corners. Ld was raised to 4 nH and Rq to 500 ohm, which keeps the tank Q near 2.7 and gives a least Sdd21 of 16.0 dB at tt.

Ebenor 5 input match centred high
---------------------------------

With Lg of 3.1 nH, Sdd11 was -15.7 dB at 5.15 GHz and -21.3 dB at 5.85 GHz on the schematic at tt. Lg was raised to 3.2 nH, which gives a worst in-band Sdd11 of -13.9 dB in high gain.

Low-gain cubic read near compression
------------------------------------

The first fit of the low-gain record took every level whose gain had moved by less than 0.3 dB, as in high gain. In low gain the gain moves by less than 0.3 dB up to about -11 dBm at tt, where terms above the third already act, so the model's iip3_lg came out 1.3 dB low at tt and 3.0 dB low at ff_cold against the transistor two-tone on the schematic. Both modes now fit their cubic from the levels at or below -24 dBm (``fit.CUBIC_TOP_DBM``), and the model gives 2.80 dBm at tt on the extraction against 2.57 dBm from the transistor two-tone (doc/model.rst).

Compression points at the slow corners
--------------------------------------

The stretch rows p1db_hg (at least -20 dBm) and p1db_lg (at least -10 dBm) hold at tt and ff_cold but miss at ss_hot (-20.11 and -10.81 dBm) and ss_cold (-20.99 and -11.88 dBm) in ``signoff run signoff/ebenor.toml``. The slow corners carry the most gain and the least sink current, so the follower runs out of current at a lower input. No change was made for a stretch row, and both stand in ``signoff/pending``. With the pad and the new match the gain is lower, and p1db_hg now misses only at ss_cold (-20.49 dBm), p1db_lg at ss_hot and ss_cold (-10.07 and -11.44 dBm).

Ebenor 5 common mode in the chip
--------------------------------

With 1 nH of Q = 10 wire on vdd and vss and the load coils returned to the bench's supply, the common mode of Ebenor 5 oscillated in band (least K of Scc -0.43 at tt, Scc11 +4.2 dB at 5.02 GHz at ss_cold on the schematic). Its pseudo-differential halves have full common-mode gain, so the wire voltage between the coils' return and the IP's vdd drove both tanks together. The load coils now return at the IP's vdd pin. With 0.05 ohm wires the least K of Scc was still -0.057 at tt near 1 GHz, so Ebenor 5 carries its own damping network, ``ebenor5_damping``.

Ebenor 5 damping too small once the pads were placed
----------------------------------------------------

10 pF with 20 ohm gave a least common-mode K of 2.77 to 3.28 in the chip without pads, but the pads at both inputs tie rfin_p and rfin_n to the supply pins, and the same network then gave 1.36 at tt. The network is now 15 pF (three 57.7 um plates) with an rppd of 20 um by 1 um (16.5 ohm at tt), which gives at least 2.31 in high gain with the drawn pad cell (``signoff run signoff/ebenor5.toml``).

Ebenor 5 input match lost with the pads
---------------------------------------

The pads add about 85 fF at each input. With the first Lg of 3.2 nH and Ls of 0.5 nH, the worst Sdd11 rose to -7.21 dB in high gain at tt, over the -8 dB row. Lg and Ls were stepped from 2.2 to 3.1 nH and 0.6 to 1.0 nH, and the board now uses 2.65 nH and 0.8 nH. With the drawn pad cell the worst Sdd11 is -16.09 dB, at ss_hot, and the least Sdd21 is 14.12 dB.

Ebenor 2.4 input match with the pad
-----------------------------------

The pad adds 84.6 fF at rfin at tt, about 55 fF of it the diodes' junctions and the rest the cell's wiring, more than the 17 fF of wiring that the first estimate held. Lg and Ls were stepped from 7.0 to 7.9 nH and 0.75 to 0.95 nH on the extraction at tt with the pad cell's own netlist, and the board now uses 7.3 nH and 0.75 nH. S21 at 2.44 GHz falls from 14.46 dB to 13.78 dB at tt, the worst S11 is -18.3 dB, and the noise figure stays at 1.87 dB at tt and 2.17 dB at ss_hot. A larger Ls improved S11 further but cost 0.35 dB of S21 for each 0.1 nH.

Joined top read no pin labels
-----------------------------

The first LVS of ``ebenor_ip`` reported that the port rfin had no label on a shape of the top cell, and likewise for every port. LVS of a cell with the kit's ESD diodes runs through the kit's KLayout deck, which reads labels on the pin purpose 25 only. The joined top's labels are now on purpose 25. The same run found a bare via stack under the Metal4 minimum area (M4.d), which is now drawn with a landing pad.


Switch fault stopped the enable bench again
-------------------------------------------

With the pad and the new match, the first whole run caught the switch fault at only three corners: its faulted enable bench stopped at ff_cold with "Timestep too small" at 501.0 ns, on the node of Ls, right at the end of the en edge. Under the fault the amplifier turns off at that edge instead of on, a transition that the unfaulted bench never sees. The bench's 1 ns largest step is longer than the period of the input tank at 2.44 GHz, and the trapezoidal rule rings there. Variants were run faulted and unfaulted at the four corners on the extraction. Gear integration (alone, with a 10 ns edge, and with reltol of 1e-4), more Newton iterations (itl4 of 100, with a 10 ns edge), a 0.25 ns largest step, xmu of 0.3 alone, and 3, 5 or 10 ns input edges each stopped at least one of the eight runs. Moving the 1 ns edge to 0.52 us let all eight finish, but for no reason that would hold after the next change. The bench now takes ``xmu=0.3``, which blends the trapezoidal rule with backward Euler to damp that ringing, and the board inverter's input falls over 10 ns, and all eight runs finish. The unfaulted figures move by under 0.002 us in wake_up and not at all in off_current.

Ebenor 5 fingers too narrow for the extracted transient
-------------------------------------------------------

The first schematic of Ebenor 5 had 203 fingers on the RF card (M1 in 2.4 um fingers, the cascode and steering devices in 4 um, the followers in 5 um). The extraction holds one instance a finger, and the RF card's non-quasi-static charge is most of a transient's cost, so a copy of mode_tran with one device a finger was estimated at 23 minutes at ss_cold, over the 10 minutes that the project allows a bench at a corner. The fingers were widened before the layout, with the widths, the mirror ratios and the gain-step ratio unchanged: M1 to 25 fingers of 4.8 um, M2 to 3 and each steering device to 7 fingers of 8 um, and M3 to 4 fingers of 20 um. Copies written by ``sizing/finger_copy.py``, with every kit MOS of ``m=N`` as N instances, then took 217 s for mode_tran and 48 s for enable at ss_cold with ``ngspice -b`` on one thread, and read the same gain, step and wake-up as the schematic. On the schematic with its estimated wire loads (``signoff run signoff/ebenor5.toml``) the wide fingers moved the least common-mode K in the chip from 2.31 to 1.79 and the worst Sdd11 in low gain from -15.94 to -13.43 dB, and the noise figure at ss_hot from 3.31 to 3.17 dB.

Ebenor 5 power-down switch in 8 um fingers
------------------------------------------

With the wider RF fingers the switch was first written as 3 fingers of 8 um. The shared drawer of the switch block routes the inverter's output across the top of the switch's gates on Metal1, and with an 8 um active that Metal1 fell onto the switch's source and drain columns, so LVS found iref shorted to vss. The switch is not an RF device, so it went back to 6 fingers of 4 um, which the drawer was made for.

Ebenor 5 common mode unstable in the chip on the extraction
-----------------------------------------------------------

The first run of every row on the extraction met each row but the chip's common-mode stability: the least K of Scc was -1.04 in high gain and -2.14 in low gain at ss_hot, near 1.1 to 1.6 GHz, where the schematic had given 1.79. Copies of the chip bench at tt on the extraction located the loss. With the vss wire made ideal K rose to 2.14, and with the pad cells' vss on the board's ground to 4.30, so the bounce of the IP's vss, which the bank ties to vdd and which carries the outputs' common-mode current, reaches both inputs through the ESD diodes. ``pre_layout=0`` on M1 alone, which lowers its overlap capacitance, took K from about 2.6 to 0.89, and the extracted wiring at rfin (the bottom plate of Cin over the substrate) the rest. The damping resistor (8 to 33 ohm) and a larger bank (15 or 30 pF more) left K below 1. A separate ground pin for the pad cells worked in the netlist but is not buildable: the diodevss anode is the substrate, and LVS refused two ports that tap it. The fix damps the common mode at the gates. Rb now runs from the filtered sink bias ``nbias``, whose 2 pF holds the centre of the pair at RF ground, instead of from iref, and is 5 kOhm instead of 29 kOhm. The common mode sees 2.5 kOhm to ground while the differential mode sees only Rb's noise. K of Scc in the chip is now at least 3.19 at every corner, and the noise figure at ss_hot rose by 0.15 dB.

.. list-table::
   :header-rows: 1

   * - Gate bias, chip bench at tt on the extraction
     - least K of Scc, high gain
     - least K of Scc, low gain
   * - 29 kOhm from iref (as first drawn)
     - -1.01
     - -2.12
   * - 7.2 kOhm from iref
     - 1.33
     - 2.55
   * - 14.4 kOhm from nbias
     - 0.09
     - 0.67
   * - 7.2 kOhm from nbias
     - 1.92
     - 3.36
   * - 5 kOhm from nbias
     - 3.10
     - 4.91

Ebenor 5 input and tank off centre on the extraction
----------------------------------------------------

On the extraction the least Sdd11 and the Sdd21 peak both lay above 5.85 GHz at every corner, with the worst Sdd11 -9.87 dB in low gain at ss_hot. The extraction lowers the gate capacitance of M1 (``pre_layout=0``) and carries less capacitance at ld than the estimated wire loads. Ct, Lg and Ls were stepped on the extraction at tt and checked at ss_hot and ff_cold. Ct of 6.3 um square (from 3.5 um) puts the Sdd21 peak at 5.46 GHz in high gain and 5.55 GHz in low gain at tt, and Lg of 3.1 nH with Ls of 0.9 nH (from 2.65 and 0.8 nH) puts the least Sdd11 near 5.45 GHz. The worst Sdd11 in the band is now -14.93 dB, and the noise figure at ss_hot rose from 2.93 to 3.17 dB with the larger Lg.

Ebenor 5 off current at the hot fast crossings
----------------------------------------------

``make enable-crossings5`` on the extraction gives 1.03 uA at ff, 85 C, bcs passives and 1.08 V, and 1.18 uA at 1.32 V, against the 1 uA row, which holds at the four locked corners (at most 0.023 uA). The follower change, with four more sink fingers a half, raised it to 1.12 and 1.29 uA. The switch holds iref within 3.4 mV of vss. Both load coils return at the IP's vdd pin, so the pin carries the subthreshold leakage of both M1 through their cascode groups and of both sinks. No mend is built, for the reasons given for Ebenor 2.4, and the miss stands in ``signoff/pending`` as ``ebenor5_off_current_ff_hot``.

Ebenor 5 test chip still unstable on the extraction
---------------------------------------------------

With the outputs on the board's ground instead of the IP's vss, ``make test-chip5`` on the extraction gives a least K of Scc in high gain of -0.647 at tt and -0.682 at ff_cold at 7.1 GHz (Scc11 +0.84 dB and Scc22 +1.05 dB at tt), against -0.541 and -0.483 on the schematic. The gate damping from nbias, which fixed the chip bench near 1.2 GHz, does not reach this mode, which the supply wires and the outputs' return set. The levers tried on the schematic are listed in doc/ebenor5_design.rst. No mend is built, and the case stands in ``signoff/pending`` as ``ebenor5_test_chip``.

Ebenor 5 leakage at the slow cold corner read as a unit slip
------------------------------------------------------------

A lone ``signoff sim signoff/ebenor5.toml enable --corner ss_cold`` reported off_current as not measured: 0.12 nA, printed as 0.000124 uA, looked to signoff like a figure without its unit's prefix. The figure is right, since the leakage of the sink and M1 falls by orders of magnitude at -40 C. The enable bench now lists ``off_current_ua`` in ``as_printed``, and the limit is unchanged.

Switch fault left behind by the shared drawer
---------------------------------------------

When the power-down drawer moved from ``layout/ebenor_lna.py`` into ``layout/drawing.py``, ``tests/faults/switch_gate_on_en.patch`` still patched the old lines and no longer applied, so the faults check of ``signoff/ebenor.toml`` would have failed. The patch now changes ``draw_enable`` in ``layout/drawing.py``, and its header says that the patched copy carries the slip into both IPs' drawings. Every fault patch was written again against the present scripts and passes ``git apply --check``. A faulted enable at tt gives an off_current of 7636 uA, and the clean-clone CI run caught all three faults of Ebenor 2.4.

Ebenor 5 followers short of current at the intercept drive
----------------------------------------------------------

With the model bench built, the differential IIP3 in high gain came out at -13.37 dBm at tt, -13.40 dBm at ss_hot, -14.86 dBm at ss_cold and -13.04 dBm at ff_cold against at least -12 dBm (``signoff sim signoff/ebenor5.toml model --corner C --samples 0``, extraction). In the extracted transistors' compression record at tt, the tank voltage at ld compressed by only 0.116 dB at -24 dBm available while the follower's output compressed by 0.784 dB, so the follower set the intercept. Each 2.0 mA follower must deliver its whole output current into 50 ohm beside 250 fF (about 46 ohm at 5.50 GHz), and at -24 dBm its peak output current reached the sink current. The fix spends part of the 4 dB of surplus gain and part of the power margin. Rq went from 7.5 um to 4.5 um long (503 to 309 ohm, which takes the tank from 370 to 254 ohm and its Q from 2.7 to 1.8), and each sink M4 from 20 to 24 fingers (2.0 to 2.4 mA). Copies of the extraction with the changes applied by hand, run with ngspice on copies of the model bench decks, gave an IIP3 estimate from the compression record of -9.9 dBm at ss_cold against -14.4 dBm before, and a worst NF over the band of 3.44 dB at ss_hot against 3.17 dB. With Rq of 4.5 um the least Sdd21 at the hot crossings fell to 11.11 dB at ss_hot_fast_passives and 11.19 dB at ff_hot_low (``make crossings5``, extraction), so Rq was lengthened to 5 um (342 ohm, tank 274 ohm, Q 2.0), which gives 11.83 and 11.89 dB there. ``signoff run signoff/ebenor5.toml`` on the extraction of the drawn circuit gives iip3_hg of -9.74, -9.94, -11.09 and -9.19 dBm at tt, ss_hot, ss_cold and ff_cold, a worst noise figure of 3.37 dB and a least Sdd21 of 13.04 dB at ss_hot, and 11.67 mW at tt. The core grew to 46,825 um2 and the joined top to 63,488 um2 (``signoff run signoff/ebenor5_core.toml``).

Sink fault drawn with fewer fingers broke the joined top
--------------------------------------------------------

Ebenor 5's second circuit fault was first planted as both sinks drawn with a quarter of their fingers (6 of 24). The shorter sink row pulled the core's vss strip away from the pad cell's rail, ``layout/ebenor5_lna.py`` stopped on its own check that the two still meet, and the faults check of ``signoff run signoff/ebenor5.toml`` reported a failed build, which is no catch. The slip is now a quarter of the finger width (1.2 um fingers in place of 4.8 um), which keeps the row's length and the floorplan, and the faults check catches it on iip3_hg (-16.89 to -19.15 dBm at the four corners).
