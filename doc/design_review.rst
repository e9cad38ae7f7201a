Design review
=============

The plan was reviewed before design against the requirements alone, and a second time before the core was drawn. Each finding below gives the failing case that was shown, its severity, the fix taken into the design and the run that covers it. Where the covering part is not built yet, the row says so, and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Qs, Gm and the S21 budget taken with Cgs alone. At 400 um and 4 mA the Miller term doubles Cgd, and S21 falls to 10.1 dB at ss_hot.
     - high
     - Sizing and matching use C_in = Cgs + (1 + gm1/gm_cascode) Cgd. The load is set for about 13 dB at tt.
     - The sizing script prints C_in with and without the Miller term (doc/sizing.rst). The sp bench gives S21 of 13.28 dB at ss_hot on the schematic.
   * - 2
     - Noise budget without the Lg loss, Rb, the output stages and the 85 C source. NF at ss_hot reaches 3.6 to 4.4 dB.
     - high
     - Qs optimised with coil loss at ss_hot, Cin of 6 pF, Rb of 30 kOhm.
     - The noise bench gives 2.37 dB at ss_hot on the schematic. The width sweep with coil loss is in doc/sizing.rst.
   * - 3
     - ngspice sources and ports add no noise in ``.noise``, so subtracting a source share reads far too low.
     - medium
     - Plain voltage source with an explicit noisy 50 ohm resistor, output load ``noisy=0``, source share rescaled to 290 K.
     - Measurement test: a matched 3 dB pad at 358 K reads 3.49 dB, also through a real ngspice run.
   * - 4
     - A 0.1 to 10 GHz log sweep misses 2.44 GHz and the band edges.
     - medium
     - A linear sweep per mode from 2.400 to 2.4835 GHz in 0.5 MHz steps, the log sweep kept for K and Delta.
     - Measurement tests: a sweep without 2.44 GHz, without a band edge, too coarse or truncated is refused.
   * - 5
     - IIP3 budget worked at tt with a 0 dBm input stage. At ff_cold it falls to -11 to -14.7 dBm.
     - high
     - M1's g3 against gate voltage at every corner, with the current density chosen with IIP3 in view. Follower at 3.0 to 3.5 mA (3.38 mA at tt).
     - The g3 table is in doc/sizing.rst. The model bench at ff_cold and the transistor two-tone are not built yet.
   * - 6
     - The default card has no gate resistance or NQS charge.
     - medium
     - ``rfmode=1`` on M1, M2, Msl, Msd and M3, and on the mirror devices that copy them. The RF card's 40 ohm gate offset is applied once per instance, so every RF device is written as single fingers in parallel, as the drawn core will be extracted (doc/failures.rst).
     - Netlist reading of every block. A check at 2.44 GHz gives a real gate impedance of 1.36 ohm for 80 single fingers against 41.3 ohm for one instance of 80 fingers. The noise budget (doc/design.rst) puts the gate resistance of M1 at 0.018 of F - 1 at tt.
   * - 7
     - The mirror currents follow the drain voltages of M1 and M4 over supply and temperature.
     - medium
     - I(M1) and I(M4) printed at every corner. The planned cascode bias from a diode stack does not fit under 1.08 V at ss_cold and was not built.
     - The power bench and the stretch rows ``mirror_m1`` and ``mirror_m4``. At ss_cold both currents fall 15.8% and 15.9% below tt, which is outside the 15% bound and stays open. Every binding row holds there.
   * - 8
     - Cout of 2 pF costs 0.86 dB of S21.
     - medium
     - Cout of 4 pF.
     - The sp bench at ss_hot on the schematic.
   * - 9
     - A cubic fitted through the 1 dB point misstates IM3.
     - medium
     - Complex cubic with its sign, fitted below 0.3 dB of gain change, and a transistor two-tone at tt and ff_cold.
     - ``model/fit.py`` fits the complex cubic on the levels within 0.3 dB of the smallest (doc/model.rst), and ``tests/test_model_fit.py`` recovers planted cubics of either sign. The model bench gives IIP3 from -10.36 dBm (ss_cold) to -7.62 dBm (ff_cold) on the extraction. The transistor two-tone on the extraction gives -8.47 dBm at tt and -7.71 dBm at ff_cold, against -8.40 and -7.62 dBm from the model (doc/outside_ci.rst).
   * - 10
     - CI time counted on the schematic. The extracted core has several hundred PSP instances.
     - medium
     - Time one extracted mode_tran and one model run at tt before the bench list is fixed.
     - With the architecture's levers in place (M3 as 16 fingers of 20 um, the cascode group as 6, 14 and 14 fingers of 8 um, M4 on the plain card), one extracted mode_tran at tt took 264 s on one thread alone, against the 12.4 minutes measured finger by finger before them. Within a whole run on 8 cores the four locked corners took 279 s (tt), 268 s (ss_hot), 530 s (ss_cold) and 309 s (ff_cold), so the largest step of mode_tran was left at 10 ps. ``.ci/run`` on a clean clone took 12 min 23 s on 8 cores (45 min of processor time) with the model bench, and 9 min 57 s before it. One model run at tt took 157 s on one thread, 144 s of it in the transistor compression record.
   * - 11
     - Extraction sets ``pre_layout=0`` and removes 20 to 30% of the overlap capacitance, which moves the input match.
     - medium
     - Print M1's capacitance from schematic and extraction side by side, and match Lg and Ls again on the drawn core.
     - ``make input-match`` prints C_in of M1 from ``benches/input_c.spice``: 721 fF on the schematic and 628 fF on the extraction at tt. Lg was matched again on the extraction (8.2 nH), and the extracted S11 is at most -19.1 dB at the four corners.

   * - 12
     - Once ebenor_lna has a layout key, a circuit fault patched into spice/ alone leaves the extraction unchanged, so the faults check fails.
     - high
     - The planted fault carries its slip into the layout script as well, and its entry rebuilds the GDS with ``build = "make layout"``.
     - The faults check of ``signoff run signoff/ebenor.toml``: with Msd's drain on ld in the netlist and in the drawn array, gain_step fails on the extraction (a step of 0.006 dB at tt).
   * - 13
     - Extraction lowers C_in of M1, which moves the match, Qs and S21.
     - medium
     - C_in printed from both netlists, Lg matched again, Ct re-centred on the extraction, Rq kept.
     - ``make input-match``: C_in of 721 fF on the schematic and 628 fF on the extraction, S21 peak at 2.438 GHz at tt on the extraction, and Rq trimmed by 0.8 dB of S21 for IIP3 margin (doc/failures.rst). The crossings were run again on the extraction (doc/outside_ci.rst), where S21 at ss_hot_fast_passives is 12.96 dB. The transistor two-tone on the extraction gives -8.47 dBm at tt and -7.71 dBm at ff_cold, so IIP3 keeps 3.5 to 4.3 dB over the limit there.
   * - 14
     - MB at the centre of M1's row cannot share its diffusion, and a dummy between different nets is an extra device that LVS keeps.
     - medium
     - MB and MR in their own diffusions, every dummy a one-finger device in its own diffusion with every terminal on vss.
     - LVS of ``signoff run signoff/ebenor_core.toml`` matches the layout to the schematic.
   * - 15
     - Msd's drains are shared by Msd fingers alone, so an odd count leaves no symmetric pattern.
     - medium
     - Even steering counts (14 and 14 fingers of 8 um against 6 in M2), with the row starting and ending on an Msd drain on vdd.
     - gain_step on the extraction from 10.15 to 10.22 dB at the four corners, and gain_step_mismatch from 10.07 to 10.33 dB over 20 samples.
   * - 16
     - A device probe raises an ngspice error on the flat, renumbered extraction and voids the run.
     - medium
     - Benches in CI read currents through sources. The operating-point and noise-budget benches stay on the schematic with ``--schematic``.
     - The power bench on the extraction at every corner, and ``make budget`` on the schematic.
   * - 17
     - A sense source in the IP's vdd pin misses M1's current, which reaches vdd through the external Ld, so power_hg would read 4.49 mW instead of 9.32 mW.
     - high
     - The power bench senses the supply that feeds the pin, Ld and the reference. Ld now returns at the IP's vdd pin, so the enable bench senses the pin alone, which carries M1's current too, and feeds the reference apart, so off_current counts the IP and its coil alone.
     - The power bench of ``signoff run signoff/ebenor.toml`` at tt. The enable bench gives 7.64 mA in the pin and 4.03 mA in M1 at tt on the extraction (``signoff sim signoff/ebenor.toml enable --corner tt``).
   * - 18
     - A wake-up read from a 2.44 GHz tone needs a 2.5 us record at the tone's step, about 40 minutes at tt on the extraction.
     - high
     - The enable bench carries no tone and reads M1's current and the pin's current within 2% of final, with a 1 ns largest step.
     - The enable bench took 33 s at tt on one thread on the extraction, and gives 1.12 us at tt and 1.39 us at ss_cold. With a 2.44 GHz tone at tt outside CI (``make wake-up-tone``, 2436 s on one thread), the output is 0.07 dB under its final value at 1.12 us (doc/outside_ci.rst).
   * - 19
     - off_current fails at the crossing of ff, 85 C and 1.32 V with a 100 um switch, and a 1 um switch leaves 72 mV at iref, which biases M1 and M4.
     - medium
     - The switch is 24 um (six fingers of 4 um) on vss, driven by one inverter from en.
     - The enable bench at the four corners on the extraction: V(iref) in power-down 2.63, 3.65, 3.05 and 2.11 mV and off_current 0.024, 0.029, 0.0001 and 0.010 uA at tt, ss_hot, ss_cold and ff_cold. ``make enable-crossings`` at ff and 85 C on the extraction gives 1.29 uA at 1.08 V and 1.48 uA at 1.32 V (doc/outside_ci.rst). It is not mended and stands in ``signoff/pending`` as off_current_ff_hot.

The review found the mode toggle, stability, S11 at every corner, the gain step under mismatch and the power at tt sound, and the runs agree. On the extraction the settle figure is 0.007 dB at worst, K is at least 60.2, S11 is at most -19.1 dB, the step over 20 mismatch samples runs from 10.07 to 10.33 dB, and power at tt is 9.32 mW.

Ebenor 5
--------

Three findings of the later rounds bear on Ebenor 5. Its core is not drawn yet, so each is covered on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - A wake-up read from a tone, and a mode_tran record like Ebenor 2.4's at 5.50 GHz, would take about 21 minutes at tt and 40 at ss_cold on one thread once the core is drawn.
     - high
     - The enable bench of Ebenor 5 carries no tone. Its mode_tran toggles once each way in a 254 ns record (toggles at 30 and 142 ns), the shortest that a settle window 100 ns after each toggle and a final window before the next allow.
     - Each bench of ``signoff/ebenor5.toml`` was timed at tt and ss_cold on one thread on the schematic: mode_tran took 27 s at tt and 22 s at ss_cold, the rest under 7 s. On the extraction of the drawn core mode_tran takes 302 s at ss_cold (doc/ebenor5_design.rst).
   * - 20
     - A swapped output pair leaves every mixed-mode magnitude unchanged and flips Sdd21 and Sdc21 together, and exchanged pairs make Sdd11 report Sdd22.
     - medium
     - ``measure.sp4`` refuses a file unless, at 5.50 GHz in each mode, abs(S31) and abs(S42) exceed abs(S41) and abs(S32) and exceed abs(S13) and abs(S24), and refuses a band sweep without both edges and 5.50 GHz.
     - ``tests/test_measure_sp4.py``: an ideal balanced network passes with its known Sdd21 and Scc21, the same file with ports 3 and 4 renumbered and with its pairs exchanged fails, a file with a port missing fails, and sweeps without a band edge or 5.50 GHz fail. The sp bench of every ``signoff run signoff/ebenor5.toml`` passes the check.
   * - 21
     - Sized from a width, M1 of 60 to 100 um gives Qs 2.9 to 4.8 with the Miller term, and the noise budget had the Lg loss and the M1 term wrong, so NF would reach 4.77 dB at ss_hot.
     - medium
     - M1 is sized from Qs to C_in to the width with the loss terms restated (``make sizing5``, doc/sizing.rst): 112 um, Qs 2.29, C_in 252.8 fF. The circuit uses 120 um (C_in 261 fF, Qs 2.4).
     - ``tests/test_sizing.py`` for the Qs, C_in and loss arithmetic, and the noise bench of ``signoff run signoff/ebenor5.toml`` at the four corners.

In a chip
---------

A fourth round read the plan for both IPs as the receiver holds them, with bond wires on the supplies, the mixer on the IP's vss and protected RF pads. Rows 22 to 25 were covered with the application bench, and row 26 with the drawing of Ebenor 5's core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The load tank returned half to the board's supply (Ld) and half to the IP's vdd (Ct, Rq, cascode gates). With 1 nH on vdd and vss, Ebenor 5's common mode oscillated in band and Ebenor 2.4's step reached 14.9 dB with the output on the IP's vss.
     - high
     - Ld returns at the IP's vdd pin in ``benches/board.spice`` and ``benches/ebenor5/board.spice``, in both application circuits of the README and in doc/datasheet.rst.
     - The sp_chip rows step_chip, k_chip_hg and k_chip_lg of ``signoff run signoff/ebenor.toml`` (extraction) and ``signoff run signoff/ebenor5.toml`` (schematic) at the four corners. Ebenor 2.4's step in the chip is 9.29 to 9.40 dB.
   * - 23
     - The Q = 10 wire model put 1.5 ohm in each wire and hid the 1.05 GHz resonance of 2 nH against the bank. With 0.05 ohm wires Ebenor 2.4's extraction gave K -0.197 at tt, and Ebenor 5's common-mode K was -0.057 at tt.
     - high
     - sp_chip uses 1 nH in series with 0.05 ohm. Ebenor 2.4 carries ``lna_damping`` (10 pF of cmim in series with 22 ohm of rppd), drawn in the core. Ebenor 5 carries ``ebenor5_damping`` (15 pF with 16.5 ohm) on its schematic, sized with its pads.
     - The damping sweep in doc/failures.rst, and the sp_chip rows at the four corners: Ebenor 2.4 least K 1.67 (ff_cold, high gain) on the extraction with its pad, Ebenor 5 least common-mode K 2.31 (tt, high gain) on the schematic with its pads.
   * - 24
     - The sink fault's model bench at ss_cold ran past its 20-minute cap on a clean clone, so the faults check saw no catch and CI ended red.
     - high
     - The compression records hold a level for 6 ns and read its last 8 cycles, and the high-gain record drops its -50 and -45 dBm levels, so they shrink from 144 and 84 ns to 60 and 42 ns.
     - The model bench at ss_cold on one thread took 3 min 50 s unfaulted and 3 min 46 s with the sink fault (``signoff sim signoff/ebenor.toml model --corner ss_cold``), against 7 min 41 s and 10 min 41 s before, and every fitted figure moved by 0.076 dB or less at the four corners (doc/model.rst). The faults check of ``signoff run signoff/ebenor.toml`` catches all three faults in 365 s.
   * - 25
     - Signoff judges leaf cells, so with the pads in their own cell nothing checks the rfin wire from the core to the pad, the space between the cells or LU.b around the diodes.
     - medium
     - ``layout/ebenor_lna.py`` also writes the joined top ``ebenor_ip`` (core, ``rf_esd`` and the wires between them). Its extraction is put together by ``make ip-extracted`` from the core's Magic extraction, the pad cell's own netlist and the top cell's wires.
     - ``signoff run signoff/ebenor_core.toml``: DRC, LVS (through the kit's KLayout deck), pex and the rule script's rows ip_lu_b_far_area and ip_wide_space on ``ebenor_ip``. ``signoff run signoff/ebenor5_core.toml`` does the same for Ebenor 5's joined top ``ebenor5_ip``, with a pad cell at each input.
   * - 26
     - A one-device-per-finger copy of Ebenor 5's schematic (295 MOS, 203 on the RF card) would take about 10 minutes at tt and 23 at ss_cold for mode_tran, over the 10-minute cap, and CI would reach about 44 minutes.
     - medium
     - Fewer and wider RF fingers before the layout: M1 in 25 fingers of 4.8 um, the cascode and steering devices in 8 um fingers, the followers in 4 fingers of 20 um. The extraction has 96 RF-card instances. Every row held on the schematic with them.
     - A one-device-per-finger copy of the schematic (``sizing/finger_copy.py``) took 217 s for mode_tran and 48 s for enable at ss_cold on one thread. On the extraction, ``signoff sim signoff/ebenor5.toml BENCH --corner ss_cold`` took 232 s for mode_tran and 69 s for enable, and 224 s and 103 s with the dump-drain fault, and the whole ``signoff run signoff/ebenor5.toml`` 256 s on 8 cores. With the model bench and its second fault the whole run takes 6 min 40 s, and mode_tran 302 s at ss_cold (doc/ebenor5_design.rst).
   * - 27
     - At ss_cold Ebenor 5's output branch (Sdd22 with the 250 fF taken out) is inductive from 5.3 to 5.9 GHz (+1.1 to +4.2 ohm), so a series R and C output fit stops with a negative elastance and neither model row can be read at a locked corner.
     - high
     - The module's output branch is a series R, L and C with L at least 0, fitted by the input's two-term least squares. Ebenor 2.4 fits an L of 0.09 to 0.35 nH.
     - ``tests/test_model_fit.py`` recovers an inductive output with Ebenor 5's record and holds L at zero for a capacitive one. The model bench of ``signoff run signoff/ebenor5.toml`` fits at the four corners on the extraction (l_out_hg 0.03 to 0.28 nH) and meets model_s21 (0.0012 dB at worst) and iip3_hg (-11.09 dBm at worst, ss_cold). Ebenor 2.4's model rows moved by under 0.0003 dB (doc/model.rst).
   * - 28
     - A range slice with its gate at vdd undoes the power-down mend: with M2 and the mode pair on en, a 4-finger slice at vdd gives 1.447 uA at ff, 85 C, 1.32 V (0.903 uA without it), while the locked ff_cold corner reads 0.011 uA, so CI would not see it.
     - medium
     - Every gate on node x (M2, the mode pair and the range pair) takes its high level from en.
     - Not covered yet: the gain range and the power-down mend are not built. The enable bench at the fast hot crossings with range at 0 and at vdd will cover it; until then ``off_current_ff_hot`` stands in ``signoff/pending``.
   * - 29
     - Fine and deep compression records like today's would bring Ebenor 2.4's model bench to about 7.5 minutes at ss_cold, past its 5-minute bound, and the deep state's 1 dB point lies past the -5 dBm where the low-gain record had to stop.
     - medium
     - No 1 dB point for the fine and deep states, their cubics read at -20 to -10 dBm, or a second command bench for the range states, timed faulted and unfaulted at ss_cold before their rows are written.
     - Not covered yet: the gain range is not built.
   * - 30
     - A sink footer as wide as M4 meets the off budget (0.381 uA) but costs 0.205 dB of S21 at ss_hot with the cascode mend, twice the budget, and cuts the sink current at ss_cold by 12%. With the cascode mend alone the power bench stopped at ss_cold with "timestep too small" at the end of the supply ramp.
     - medium
     - The footer is sized from the S21 budget (about four times M4's width) or M4 is made longer, one budget holds both mends, and the power bench runs at every corner on the mended circuit before the layout.
     - Not covered yet: the power-down mend is not built.
   * - 31
     - The plan's deep-state estimate was wrong in size and cause: simulated, the deep step is 19.40 dB on the bench and 18.75 to 18.81 dB in the chip, so its risk is the 18 dB edge, and a dump pad would move 2.7 to 3.5 mA of DC between the supply wires at every mode change.
     - low
     - The deep step is centred near 20 dB in the chip by the width of M2's fingers, and the dump keeps today's return unless the extraction misses.
     - Not covered yet: the gain range is not built.
