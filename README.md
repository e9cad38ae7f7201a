# Ebenor

Ebenor is low-noise amplifier IP for the front end of a Bluetooth and IEEE 802.11 receiver on IHP SG13G2, in two versions. Ebenor 2.4 is single-ended for the 2.4 GHz band and is drawn and signed off on its extraction. Ebenor 5 is its differential version for the 5 GHz band (5.15 to 5.85 GHz), drawn, judged on its extraction and modelled as well (see [Ebenor 5](#ebenor-5) below). One Verilog-A module models both.

Ebenor 2.4 is built from sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -40 to 85 C), has a high-gain mode and a low-gain step of about 10 dB selected by a CMOS mode pin, a power-down pin, and drives a mixer input of 250 fF. The input device is inductively degenerated and sized by the Lee-Shaeffer power-constrained noise optimisation. The gain step diverts part of the signal current to the supply through a steering pair split from the cascode, so the current and the input impedance of the input device do not change between modes. The coils Lg, Ls and Ld are part of the application circuit, modelled with Q = 10 at 2.44 GHz. All figures are untrimmed.

## Block diagram

```
 RF port --- Lg* --- rfin ---||--- g --- M1 gate          M1: drain x, source src --- Ls* --- vss
                     |      Cin    |
                     rf_esd: diodes to vdd and vss
 iref --+-- Rb 30k ----------------+
        +-- MR replica (gate vdd) --- MB (gate iref) --- vss
        +-- 5k, 2 pF filter --- nbias
        +-- power-down switch (gate = not en) --- vss

 x --+-- M2  (gate vdd) --------+
     +-- Msl (gate = mode) -----+-- ld --- Ld* --- vdd pin  Ct and Rq from ld to vdd
     +-- Msd (gate = not mode) ---- vdd

 ld --- M3 follower (drain vdd) --- s ---||--- rfout --- mixer, 250 fF
                                    |   Cout
                                    M4 sink (gate nbias) --- vss

 vdd --- decoupling 10.4 pF --- vss      vdd --- 10 pF --- 22 ohm --- vss (damping)

 * external coil, Q = 10 at 2.44 GHz; Ld returns at the IP's vdd pin
```

| block | file | devices |
|---|---|---|
| input device | spice/lna_input.spice | M1, Cin |
| main cascode | spice/lna_cascode.spice | M2 |
| gain step and mode driver | spice/lna_gain_step.spice | Msl, Msd, two inverters, gate bypass |
| current-mirror bias and power-down | spice/lna_bias.spice | MB, MR, Rb (rppd), sink gate filter, power-down switch and its inverter |
| tuned load and follower | spice/lna_load_follower.spice | Ct, Rq (rppd), M3, M4, Cout |
| supply decoupling | spice/lna_decap.spice | four cap_cmim plates, 10.4 pF from vdd to vss |
| supply damping | spice/lna_damping.spice | three cap_cmim plates in series with an rppd, 10.0 pF and 22.0 ohm from vdd to vss |
| top | spice/ebenor_lna.spice | the five blocks, the decoupling bank and the damping network |
| RF pad protection | spice/rf_esd.spice | the kit's diodevdd_2kv and diodevss_2kv at rfin, drawn by layout/pads.py |
| joined top | spice/ebenor_ip.spice | the core and rf_esd, drawn by layout/ebenor_lna.py beside the core |
| layout | layout/ebenor_lna.py | the drawn core, one function a block and a top function |
| application coil | spice/coil_q10.spice | L with its Q = 10 series loss, outside the IP |
| behavioural model | veriloga/ebenor_lna.va | the amplifier with its application circuit, fitted at each corner by model/fit.py |

| port | direction | level | use |
|---|---|---|---|
| rfin | input | AC, 0 V through Lg | RF pad after the external Lg, protected by rf_esd (84.6 fF at tt) |
| src | return | 0 V through Ls | source of M1, to the external Ls |
| ld | output | vdd through Ld | load node, to the external Ld, whose top returns at the IP's vdd pin |
| rfout | output | AC-coupled | drives 50 ohm and the mixer's 250 fF |
| mode | input | CMOS, 0 to vdd | vdd selects high gain, 0 the low-gain step |
| en | input | CMOS, 0 to vdd | vdd runs the amplifier, 0 powers it down |
| iref | input | sinks 100 uA, about 0.55 V | reference current for the mirror |
| vdd | supply | 1.08 to 1.32 V | supply, through a bond wire in the receiver |
| vss | supply | 0 V | ground and substrate, through a bond wire; the mixer returns here |

## Results at tt

Every figure comes from `signoff run signoff/ebenor.toml` at the tt corner (1.2 V, 27 C), on the extracted layout of the drawn core (capacitance only) with the pad cell rf_esd at rfin on its own extraction, and with the application circuit of doc/design.rst (Lg 7.3 nH, Ls 0.75 nH, Ld 3 nH returned at the IP's vdd pin). The rows at every corner, the ports, the application circuit and the plots are in doc/datasheet.rst, which `make datasheet` writes from that run.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| NF at 2.44 GHz, high gain | at most 4.0 dB (3.0 dB stretch) | 1.87 dB | 2.17 dB, ss_hot | extracted |
| S21 at 2.44 GHz, high gain | at least 11 dB | 13.78 dB | 13.52 dB, ff_cold | extracted |
| gain step at 2.44 GHz | 8 to 12 dB | 10.22 dB | 10.17 dB, ss_cold | extracted |
| gain step, 20 mismatch samples | 8 to 12 dB | 10.10 to 10.38 dB | | extracted |
| worst S11 in band, high gain | at most -8 dB | -18.3 dB | -18.2 dB, ss_hot | extracted |
| worst S11 in band, low gain | at most -8 dB | -19.6 dB | -18.6 dB, ss_hot | extracted |
| least K, 0.1 to 10 GHz, high and low gain | above 1 | 65.8 and 731 | 65.8, tt | extracted |
| largest abs(Delta), 0.1 to 10 GHz | below 1 | 0.986 | 0.988, ff_cold | extracted |
| power in high gain | at most 10 mW | 9.28 mW | stated at tt | extracted |
| transient gain, high gain | at least 11 dB | 13.77 dB | stated at tt | extracted |
| transient gain step | 8 to 12 dB | 10.20 dB | 10.16 dB, ss_hot | extracted |
| settling 100 ns after a toggle | 0.5 dB stretch | 0.007 dB | 0.008 dB, ss_hot | extracted |
| idle current of M1 | 3.64 to 4.36 mA stretch | 4.03 mA | 4.22 mA, ff_cold | extracted |
| idle current of the sink M4 | 3.25 to 3.89 mA stretch | 3.61 mA | 3.77 mA, ff_cold | extracted |
| IIP3, high gain, tones at 2.440 and 2.441 GHz | at least -12 dBm | -7.72 dBm | -9.71 dBm, ss_cold | model fitted to the extraction |
| model S21 against transistors, 2.400 and 2.4835 GHz | within 0.5 dB | 0.0008 dB | 0.0012 dB, ss_hot | model and extraction |

The receiver rows below are the project's own (signoff/ebenor.toml), judged in the same run.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| supply current in power-down, pin with the load coil | at most 1 uA | 0.024 uA | 0.029 uA, ss_hot | extracted |
| wake-up, en to 2% of the final M1 and pin currents | at most 2 us | 1.12 us | 1.39 us, ss_cold | extracted |
| S21 at 2.44 GHz in power-down, worse mode | at most -20 dB | -54.6 dB | -54.0 dB, ss_cold | extracted |
| IIP3, low gain, tones at 2.440 and 2.441 GHz | at least -12 dBm | 2.33 dBm | -1.60 dBm, ss_cold | model fitted to the extraction |
| input 1 dB compression, high gain | -20 dBm stretch | -18.67 dBm | -20.49 dBm, ss_cold (missed) | extracted |
| input 1 dB compression, low gain | -10 dBm stretch | -8.55 dBm | -11.44 dBm, ss_cold (missed) | extracted |

The chip rows hold the IP as the receiver does (benches/sp_chip.spice): vdd and vss each through 1 nH in series with 0.05 ohm, Ld's top on the IP's vdd pin, the output port and the 250 fF on the IP's vss, and the input port, Lg and Ls on the board's ground. They are the project's own, judged in the same run.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| least K, 0.1 to 10 GHz, high and low gain | above 1 | 1.74 and 3.81 | 1.67, ff_cold | extracted |
| largest abs(Delta), 0.1 to 10 GHz | below 1 | 0.986 | 0.988, ff_cold | extracted |
| S21 at 2.44 GHz, high gain | at least 11 dB | 13.34 dB | 12.88 dB, ff_cold | extracted |
| gain step at 2.44 GHz | 8 to 12 dB | 9.38 dB | 9.29 dB, ss_cold | extracted |
| worst S11 in band, high and low gain | at most -8 dB | -10.0 and -9.3 dB | -9.29 dB, tt | extracted |

The pad lowers S21 by 0.68 dB at tt, against 14.46 dB before it was placed, and leaves the noise figure at 1.87 dB at tt and 2.17 dB at ss_hot. The pad adds 84.6 fF at rfin at tt.

Outside CI (doc/outside_ci.rst), every binding row holds on the extraction with the pad at the four crossings of the ranges, with the least S21 at 12.24 dB at ss_hot_fast_passives, and C_in of M1 runs from 608 to 663 fF with S11 at most -17.97 dB at its extremes. The off current reaches 1.48 uA at ff, 85 C and 1.32 V, and a test chip whose output goes to a 50 ohm instrument on the board's ground is potentially unstable with 1 nH supply wires (least K 0.674 at tt), so its probes must be grounded at the IP's vss. The transistor two-tone in high gain gives -7.87 dBm at tt and -7.19 dBm at ff_cold on the extraction with the pad, 0.16 dB under the model's -7.72 and -7.04 dBm.

The drawn core, without the three coils, measures 261.4 by 145.1 um (37,925 um2), the pad cell rf_esd 904.76 um2, and the joined top ebenor_ip with the pad beside rfin 43,636 um2. All three are DRC and LVS clean and pass the project's rule script (`signoff run signoff/ebenor_core.toml`), and doc/layout.rst describes them.

![layout of the core](doc/figures/layout.png)

The Verilog-A model (doc/model.rst) is fitted at each corner to the extracted transistors by the model bench, which judges the model rows. The board's kit inverters are taken from the kit's standard-cell netlist, so every row of the run is on the extraction. signoff/pending lists every part that is not built, not met or not run yet, each with its reason, and CI prints it. The pad cell rf_esd carries the kit's ESD diodes, which Magic cannot extract, so it is simulated from its own extraction (spice/rf_esd_extracted.spice, the two diodes and Magic's wiring capacitance between its three ports).

## Ebenor 5

Ebenor 5 is the same amplifier made differential for the 5 GHz band of IEEE 802.11 (5.15 to 5.85 GHz, centre 5.50 GHz). Each half is Ebenor 2.4's inductively degenerated cascode with its current-steering gain step and source follower, and the two halves are pseudo-differential: each source returns to vss through its own Ls, with no tail. One mirror biases both halves, and the en switch powers both down. The input is 100 ohm differential from an external balun, each output drives 50 ohm and a 250 fF mixer input, and the coils Lg, Ls and Ld of each half are outside the IP, modelled with Q = 10 at 5.50 GHz (spice/ebenor5/coil_q10_5g5.spice). The core is drawn by layout/ebenor5_lna.py, its two halves mirror images about the centre line, and every figure is on its extraction. doc/ebenor5_design.rst gives the devices and their reasons, the layout and the runs.

```
 half p (half n mirrors it)

 rfin_p --- Lg_p* --- ||--- g_p --- M1p gate         M1p: drain x_p, source src_p --- Ls_p* --- vss
                      Cin    |
 iref --+-- MR replica --- MB --- vss                one mirror for both halves
        +-- 5k --- nbias --- 2 pF --- vss            sink gates of both halves
        |            +-- Rb_p 5k --- g_p             (Rb_n to g_n): the pair's centre at rf ground
        +-- power-down switch (gate = not en) --- vss

 x_p --+-- M2p  (gate vdd) ------+
       +-- Mslp (gate = mode) ---+-- ld_p --- Ld_p* --- vdd pin  Ct and Rq from ld_p to vdd
       +-- Msdp (gate = not mode) --- vdd

 ld_p --- M3p follower --- s_p ---||--- rfout_p --- mixer, 250 fF
                           |     Cout
                           M4p sink (gate nbias) --- vss

 * external coil, Q = 10 at 5.50 GHz
```

| block | file |
|---|---|
| input pair with Cin | spice/ebenor5/ebenor5_input.spice |
| cascode pair | spice/ebenor5/ebenor5_cascode.spice |
| gain step of both halves and the mode driver | spice/ebenor5/ebenor5_gain_step.spice |
| mirror for both halves, Rb per half and power-down | spice/ebenor5/ebenor5_bias.spice |
| tuned loads and followers | spice/ebenor5/ebenor5_load_follower.spice |
| supply decoupling | spice/ebenor5/ebenor5_decap.spice |
| supply damping, a series RC beside the decoupling | spice/ebenor5/ebenor5_damping.spice |
| top | spice/ebenor5/ebenor5_lna.spice |
| core with a pad cell rf_esd at each input | spice/ebenor5/ebenor5_ip.spice |
| layout of the core and of the joined top with its pads | layout/ebenor5_lna.py, with the helpers of layout/drawing.py |
| benches and the application circuit | benches/ebenor5/ |

| port | direction | level | use |
|---|---|---|---|
| rfin_p, rfin_n | input | AC, 0 V through Lg | RF pads after the external Lg of each half, each protected by an rf_esd |
| src_p, src_n | return | 0 V through Ls | sources of M1p and M1n, each to its own external Ls |
| ld_p, ld_n | output | vdd through Ld | load nodes, each to its own external Ld, whose top returns at the IP's vdd pin |
| rfout_p, rfout_n | output | AC-coupled | each drives 50 ohm and a 250 fF mixer input |
| mode | input | CMOS, 0 to vdd | vdd selects high gain, 0 the low-gain step |
| en | input | CMOS, 0 to vdd | vdd runs the amplifier, 0 powers it down |
| iref | input | sinks 100 uA | reference current for the mirror of both halves |
| vdd | supply | 1.08 to 1.32 V | supply |
| vss | supply | 0 V | ground and substrate |

The layout (doc/figures/ebenor5_layout.png) is 167.5 um by 279.5 um, 46,825 um2 for the core and 63,488 um2 with its two pad cells. From the bottom up it holds the power-down switch, the input row (Cin at each outer edge, M1p, the mirror and M1n in one row), the cascode and steering row of both halves, the two loads, and the decoupling and damping bank. `signoff run signoff/ebenor5_core.toml` ends in SIGNOFF PASS: the kit's DRC and LVS, the extraction, the project's rule script on the core and the joined top, and the least Sdd21 of the extracted core (13.02 dB at ss_hot against 11 dB).

The limits are the project's own (signoff/ebenor5.limits.toml, written from the architecture's table and never eased). Every figure below comes from `signoff run signoff/ebenor5.toml` at the four corners on the core's extraction (capacitance only) with the pad cell rf_esd at each input on its own extraction, the mixed-mode figures through scikit-rf with ports in the order in_p, in_n, out_p, out_n. Lg (3.1 nH) and Ls (0.9 nH) are matched on the extraction with the pads, and Ld returns at the IP's vdd pin. The chip rows come from the sp_chip bench, which reaches vdd and vss through 1 nH and 0.05 ohm each and puts the outputs on the IP's vss. doc/ebenor5_datasheet.rst, which `make datasheet` writes from that run, gives every row at every corner with its source, the ports, the application circuit and the plots.

| figure | limit | tt | worst corner | source |
|---|---|---|---|---|
| differential NF, worst of 5.15, 5.50 and 5.85 GHz, high gain | at most 4.0 dB (3.0 dB stretch at tt) | 2.88 dB | 3.37 dB, ss_hot | extraction |
| least Sdd21, 5.15 to 5.85 GHz, high gain | at least 11 dB | 13.39 dB | 13.04 dB, ss_hot | extraction |
| gain step at 5.50 GHz | 8 to 12 dB | 10.60 dB | 10.66 dB, ff_cold | extraction |
| gain step, 20 mismatch samples | 8 to 12 dB | 10.47 to 10.78 dB | | extraction |
| worst Sdd11 in band, high and low gain | at most -8 dB | -16.6 and -14.9 dB | -14.9 dB, ss_hot | extraction |
| least K of Sdd, 0.1 to 20 GHz, high and low gain | above 1 | 44.5 and 370 | 43.3, ss_hot | extraction |
| largest abs(Delta) of Sdd, 0.1 to 20 GHz | below 1 | 0.986 | 0.986, ss_hot | extraction |
| least K of Scc, 0.1 to 20 GHz, both modes | above 1 | 48.0 | 43.7, ff_cold | extraction |
| output balance at 5.50 GHz, 20 mismatch samples | at most 0.5 dB and 5 degrees | 0.15 dB and 1.05 degrees at worst | | extraction |
| power in high gain | at most 12 mW | 11.67 mW | stated at tt | extraction |
| transient differential gain, high gain | at least 11 dB | 13.91 dB | stated at tt | extraction |
| transient gain step | 8 to 12 dB | 10.57 dB | 10.49 dB, ss_hot | extraction |
| settling 100 ns after a toggle | 0.5 dB stretch | 0.003 dB | 0.006 dB, ss_cold | extraction |
| supply current of the vdd pin in power-down, load coils included | at most 1 uA | 0.021 uA | 0.025 uA, ss_hot | extraction |
| wake-up, en to 2% of the final M1 and pin currents | at most 2 us | 0.38 us | 0.46 us, ss_cold | extraction |
| in the chip: least K of Sdd, both modes | above 1 | 44.4 | 43.3, ss_hot | extraction |
| in the chip: least K of Scc, high and low gain | above 1 | 3.52 and 5.43 | 3.23, ss_cold | extraction |
| in the chip: largest abs(Delta) of Sdd and Scc | below 1 | 0.994 | 0.994, ff_cold | extraction |
| in the chip: least Sdd21 in band, gain step | at least 11 dB, 8 to 12 dB | 13.39 dB, 10.60 dB | 13.05 dB, ss_hot | extraction |
| in the chip: worst Sdd11 in band, high and low gain | at most -8 dB | -16.7 and -14.9 dB | -14.9 dB, ss_hot | extraction |
| differential IIP3, high gain, tones at 5.500 and 5.501 GHz | at least -12 dBm | -9.74 dBm | -11.09 dBm, ss_cold | model fitted to the extraction |
| model Sdd21 against transistors, 5.15 and 5.85 GHz, both modes | within 0.5 dB | 0.0008 dB | 0.0012 dB, ss_hot | model and extraction |

The model of Ebenor 5 (doc/model.rst) is the subcircuit ebenor5_model, two instances of the one Verilog-A module, one a half, fitted at each corner from the extracted transistors' Sdd, their differential noise and a differential compression record. It stands for differential signals only and carries no mismatch. In low gain its differential IIP3 is -0.40 dBm at tt and -1.80 dBm at ss_cold. A two-tone on the extracted transistors at tt gives -9.88 dBm in high gain, 0.14 dB under the model (`make twotone5-tt`, outside CI). The intercept first came out at -13.4 dBm at tt and -14.9 dBm at ss_cold, because each 2.0 mA follower ran out of current into its 50 ohm and 250 fF load. The followers now sink 2.4 mA each and the tank resistor Rq is 342 ohm instead of 503 ohm, which spends 2.0 dB of the surplus gain and 0.94 mW of the power margin (doc/failures.rst).

The abs(Delta) of 0.986 is read at the lowest point of the wide sweep (20 MHz), where the output coupling makes S11 and S22 near 1. The gate bias resistors run from the filtered sink bias, which damps the common mode: without that, the extracted core's common mode in the chip was unstable near 1.2 GHz (doc/failures.rst). Outside CI (doc/ebenor5_design.rst), every binding row holds at the four crossings of the ranges, with the least Sdd21 at 11.83 dB at ss_hot_fast_passives. Two cases miss and stand in signoff/pending: on a test chip whose outputs go to instruments on the board's ground, the common mode in high gain is potentially unstable (`make test-chip5`), and at ff and 85 C the power-down current exceeds 1 uA (`make enable-crossings5`). At 1.32 V the supply draws more than 12 mW; the 12 mW row is stated at tt.

## Use

```
make setup                    # Python packages of requirements.txt
make build                    # draws build/gds/ebenor_lna.gds and checks the configurations
make sim BENCH=sp CORNER=tt   # one bench at one corner, on the extraction
make typical                  # sp, noise, power and mode_tran at tt
make check                    # signoff run on every configuration in signoff/ (two side by side), the tests, and the pending list
```

`make test` runs the tests alone (the measurement package, the layout rule script and the sizing arithmetic). `make layout-plot` redraws doc/figures/layout.png and doc/figures/ebenor5_layout.png from the GDS, `make rules` prints the project's own two rule figures, and `make datasheet` writes doc/datasheet.rst and doc/ebenor5_datasheet.rst with their plots in doc/figures/ from the last `signoff run` of each IP. `make touchstone` writes build/touchstone/ebenor_lna_CORNER_MODE.s2p and build/touchstone/ebenor5_lna_CORNER_MODE.s4p for every corner and both modes from the extracted sp benches (generated, never committed). xschem symbols of both tops are in xschem/ (doc/views.rst). The runs outside CI are `make crossings`, `make input-match`, `make twotone`, `make budget`, `make receiver` and `make sizing` (doc/outside_ci.rst), `make sizing5` sizes the input device of Ebenor 5 at 5.50 GHz (doc/sizing.rst), and `make crossings5`, `make input-match5`, `make enable-crossings5`, `make test-chip5`, `make twotone5-CORNER` and `make model5-records CORNER=C` (the model bench against its long reference record) are Ebenor 5's runs outside CI (doc/ebenor5_design.rst, doc/model.rst). `.ci/run` installs what it needs and then runs `make build` and `make check`.

A whole `.ci/run` on a clean clone with an empty HOME took 1207 s on 8 cores, with nothing else running but two short Touchstone runs during its first minute. `make check` runs the four configurations two at a time (SIGNOFF_JOBS=2), longest first, and each one's time below is from that run, beside the other. For Ebenor 2.4, `signoff run signoff/ebenor.toml` took 1147 s, 737 s on its rows and 409 s on its three faults, and `signoff/ebenor_core.toml` (the core, the pad cell and the joined top) 31 s. For Ebenor 5, `signoff run signoff/ebenor5.toml` on the extraction took 635 s, 556 s on its rows and 78 s on its two faults (400 s when it ran alone), and `signoff/ebenor5_core.toml` 31 s. The tests (359) took 32 s.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner and mismatch sample and holds each figure to the specification; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench, with the kit's OSDI models |
| IHP SG13G2 PDK under PDK_ROOT | sg13_lv devices, rppd, cap_cmim and the sg13g2_inv_1 standard cell that drives the mode and en pins in the benches |
| Python 3.11 with numpy, scipy, scikit-rf, matplotlib and pytest | the measurement package, the model fit, the sizing script and the datasheet |
| OpenVAF | compiles veriloga/ebenor_lna.va to an OSDI library for ngspice |
| xschem 3.4 | reads the symbols of both IP tops in a batch netlist test |
| KLayout 0.30 Python module (klayout on PyPI) with the kit's PCell library | draws the layout, measures the project's two rules and plots the layout |

## Documents

| document | contents |
|---|---|
| doc/design.rst | devices and their reasons, the application circuit, the operating point and the noise budget |
| doc/ebenor5_design.rst | Ebenor 5: blocks, devices and their reasons, the application circuit, the layout, the extracted figures at the four corners and over mismatch, the faults, the bench times and the runs outside CI |
| doc/layout.rst | floorplan, matching, wiring, ports, rule checks and extraction of the drawn core |
| doc/model.rst | the behavioural model's equations, its fit and the model benches of both IPs |
| doc/sizing.rst | Lee-Shaeffer sizing of M1 and the ngspice optimum with coil losses, for Ebenor 2.4 and for Ebenor 5 at 5.50 GHz |
| doc/datasheet.rst, doc/ebenor5_datasheet.rst | every row at every corner with its source, the ports, the application circuit and the plots, generated from the last sign-off run of each IP |
| doc/views.rst | the xschem symbols of both tops and the Touchstone files |
| doc/measurement.rst | the measurement package and the data files that the benches write |
| doc/outside_ci.rst | crossings of the ranges, the transistor two-tones, power-down at the hot fast crossings, supply wires and the toned wake-up, run once outside CI |
| doc/design_review.rst | the review of the plan, with the fix and coverage of each finding |
| doc/failures.rst | design failures met so far, with cause and fix |
