Sizing of the input device
==========================

M1 is 320 um wide in 80 fingers of 4 um at L = 0.13 um and carries 4.0 mA, which is
12.5 uA/um, on the RF card (``rfmode=1``), which alone carries the gate resistance and
the non-quasi-static charge. The sizing bench builds it from 20 repeated sg13_lv_nmos
instances of 4 fingers each. The schematic of the IP writes the same 80 fingers as single
fingers in parallel (see the last section). The width comes from a width sweep of the input stage in ngspice with the coil
losses included. It is the narrowest width at which the noise row at ss_hot and the IIP3
row at ff_cold both hold with at least 1 dB of margin. The Lee-Shaeffer
power-constrained optimisation of the reference chapter "Fundamentals of Low Noise
Amplifier" (sections 2.5 and 2.6) is worked with noise coefficients fitted on the kit
device and is reported beside the ngspice optimum.

Every figure in this document outside the section on Ebenor 5 comes from the sizing
bench, schematic devices, and was printed by ::

   python3 sizing/size_input.py --out build/sizing

which ``make sizing`` runs. The script writes ``build/sizing/report.txt`` with every
figure and the plot ``doc/figures/sizing_nf_width.png``. The run recorded here made 453
ngspice runs in 149 s on at most two ngspice processes, each single-threaded. The corner
of each figure is named where it appears.


Recommended M1
--------------

Values at tt (mos_tt, 1.20 V, 27 C), with Lg and Ls matched for Zin = 50 ohm at
2.44 GHz on the sizing bench.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Total width, fingers
     - 320 um, 80 fingers of 4 um
   * - Instances on the sizing bench
     - 20 x ``sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1``
   * - Cascode on the bench
     - 10 x ``sg13_lv_nmos w=16u l=0.13u ng=4 rfmode=1``, gate at vdd
   * - Drain current
     - 4.000 mA
   * - Vgs
     - 0.5419 V (gate bias 0.5448 V, the rest drops on the loss of Ls)
   * - Vx
     - 0.544 V
   * - gm
     - 48.36 mS
   * - gm + gmb of the cascode
     - 40.86 mS
   * - Cgs (Cgg - Cgd, with the small gate-bulk part)
     - 245.5 fF
   * - Cgd
     - 148.7 fF
   * - C_in without the Miller term (Cgs + Cgd)
     - 394.2 fF
   * - C_in with the Miller term
     - 570.3 fF (Miller factor 2.184)
   * - C_in seen by the match
     - 532.1 fF
   * - Qs = 1 / (omega0 Rs C_in)
     - 2.288
   * - Gm = gm Qs / 2
     - 55.3 mS
   * - Ls on the sizing bench
     - 0.469 nH
   * - Lg on the sizing bench
     - 8.237 nH
   * - NF of the sizing bench, tt
     - 1.701 dB
   * - NF of the sizing bench, ss_hot, 4.0 mA, coils matched at ss_hot
     - 2.010 dB
   * - NF of the sizing bench, ss_hot, 4.0 mA, tt coils
     - 1.991 dB (abs(S11) -29.0 dB)

C_in with the Miller term is C_in = Cgs + (1 + gm1 / gm_cascode) Cgd, where gm_cascode
is taken as gm + gmb of the cascode because that is the conductance M1 sees at node x.
Qs, Ls and Gm use it. The capacitance that the matched coils actually resonate,
1 / (omega0^2 (Lg + Ls) - 1 / 6 pF), is 532.1 fF against 570.3 fF, because the cascode
input is not a pure conductance at 2.44 GHz. The coil values hold for this instance form
only. The RF card adds its charge width per finger and its fixed gate resistance per
instance, so a schematic that draws M1 another way has another C_in and must be matched
again.


Kit device fit
--------------

The fit device is one instance of the M1 array (w = 16 um, ng = 4, L = 0.13 um,
``rfmode=1``) at tt, biased at the reference density of 12.5 uA/um (4.0 mA for 320 um).
Vgs is 0.5382 V at Vds = 0.6 V, the source voltage of the cascode. alpha is gm over gd0,
with gd0 the drain conductance at Vds = 0 and the same Vgs. Both terminals are held
shorted through ammeters in ``.noise`` at 1.22 and 2.44 GHz. Noiseless readouts give the
drain noise, the gate noise, and the spectra of id + ig and id + j ig, from which the
cross-spectrum follows. Only the channel pair of PSP 103 is counted (its ``idid`` and
``igig`` sources). The gate resistance and the substrate network are left to the bench.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Coefficient
     - Value
     - Definition
   * - gamma
     - 0.9057
     - S_id / (4 k T gd0) at 2.44 GHz, gd0 = 2.2006 mS
   * - alpha
     - 1.0953
     - gm / gd0, gm = 2.4102 mS
   * - delta
     - 0.7604
     - S_ig / (4 k T omega^2 Cgs,i^2 / (5 gd0))
   * - c
     - +0.0012 +0.4811j
     - S_ig,id / sqrt(S_ig S_id), both currents into the device terminals

The fitted values are used. The extraction was checked in three ways. The readout gives
c = +1.000000j on a test circuit with a known ig = j id. The model's own operating-point
outputs agree (``sid`` gives gamma = 0.9057 and ``cigid`` gives 0.4812), and S_ig grows by
3.9993 from 1.22 to 2.44 GHz where f^2 predicts 4. On a long device (L = 1 um,
Vgs = 1.0 V, Vds = 1.2 V, 200 MHz) the same extraction gives gamma 0.736, alpha 0.833,
delta 1.194 and abs(c) 0.361, close to the long-channel values.

delta depends on which capacitance gg is referred to. Cgs,i is the intrinsic gate-source
capacitance, Cgg - Cgd - Cgb from AC less the source overlap ``cgsol`` of the model
(3.73 fF of the 12.23 fF of Cgs). Referred to Cgg - Cgd instead, delta would be 0.0709.
alpha above 1 is real at this density, since the current at Vds = 0.6 V is raised by
drain-induced barrier lowering while gd0 is taken at Vds = 0.

Note that the capacitance outputs of the operating point (``cgg``, ``cgs``, ``cgd``) leave
out the charge of the NQS card and read 1.289 fF for Cgg against 19.59 fF from AC, so
every capacitance here is taken from AC at 2.44 GHz. The card also adds its ``rgo`` of
40 ohm once per instance whatever its ng (the fit instance shows 48.5 ohm), which is why
M1 is split into instances.


Lee-Shaeffer optimum
--------------------

The noise factor of the matched stage is (2-28) of the reference chapter,
F - 1 = (gamma / alpha) (chi / Qs) (omega0 / omega_T), with chi from (2-25),
chi = 1 + 2 abs(c) sqrt(k) + k (1 + Qs^2) and k = delta alpha^2 / (5 gamma). The square
on omega0 / omega_T in (2-27) is a misprint, since (2-26) with g_d0 R_s = omega_T /
(alpha omega0 Qs) leaves the first power. At a fixed drain current Qs goes as rho^2 and
omega_T as rho ((2-32) and (2-33)), so F - 1 is proportional to chi / Qs^1.5. Setting its
derivative to zero gives

   Qs,opt = sqrt(3 (1 + 2 abs(c) sqrt(k) + k) / k)

which the script checks against a numerical minimum. (2-30) read with its brackets as
printed gives 2.881 for the long-channel values, against 3.775 from the corrected form.
Wopt follows from Qs = 1 / (omega0 Rs Cgs) with Cgs = (2/3) W L Cox, L = 0.13 um and
Cox = 15.413 fF/um^2.

.. list-table::
   :header-rows: 1

   * - Case
     - gamma
     - alpha
     - delta
     - abs(c)
     - k
     - Qs,opt
     - Wopt
   * - Long channel
     - 0.6667
     - 1.0000
     - 1.3333
     - 0.3950
     - 0.4000
     - 3.775
     - 259 um
   * - Fitted, tt
     - 0.9057
     - 1.0953
     - 0.7604
     - 0.4811
     - 0.2015
     - 4.932
     - 198 um

Applied to the kit's C_in with the Miller term instead of (2/3) W L Cox, Qs,opt = 4.932
gives 140 um, and 208 um on Cgs + Cgd.

With both noise currents taken into the device terminals, the kit gives c = +j abs(c),
and for that phase the cross term of (2-25) enters with a negative sign. An ideal
degenerated stage driven by fully correlated noise currents with c = +j gives an output
noise within 2e-5 % of chi with -2 abs(c) sqrt(k), and 30.88 % below chi with
+2 abs(c) sqrt(k). With the negative cross term, Qs,opt is 3.385 for the fitted values
(Wopt 288 um, 210 um on the kit's C_in) and 2.599 for the long-channel values.


Width sweep with coil losses
----------------------------

The sizing bench is the input stage alone.

- A plain voltage source drives the port through a noisy 50 ohm resistor at the corner
  temperature.
- Lg and Ls are ideal coils with a series resistance of omega0 L / 10 (Q = 10 at
  2.44 GHz), and a 6 pF capacitor blocks DC between Lg and the gate.
- The gate is biased through 30 kOhm. The bias is set for 4.0 mA at each width and
  corner unless stated otherwise.
- M1 is built from 4-finger instances of 4 um fingers, and the cascode from the same
  instances at half the width, with its gate at vdd.
- The load is 3 nH with Q = 10, 1.3 pF and 112 ohm, 90.2 ohm at resonance, with
  ``noisy=0`` on its resistors, so the stages after the input stage are left out.

At each width Lg and Ls are matched again for Zin = 50 + j0 ohm at 2.44 GHz, by a secant
iteration on Ls of at most 8 passes. Lg cancels the reactance behind it and adds its own
loss. The noise figure comes from ``.noise`` at 2.44 GHz as
F = 1 + (inoise^2 - 4 k T Rs) / (4 k 290 K Rs), with T the corner temperature.

.. figure:: figures/sizing_nf_width.png
   :width: 90%

   NF of the input stage against M1 width at tt and ss_hot (mos_ss, 1.08 V, 85 C), with
   Wopt marked. Sizing bench, schematic devices.

.. list-table::
   :header-rows: 1

   * - Width
     - Qs, tt
     - Lg, tt
     - Ls, tt
     - NF, tt
     - NF, ss_hot
     - NF, ss_hot, tt gate bias
   * - 128 um
     - 5.38
     - 18.32 nH
     - 0.065 nH
     - 2.780 dB
     - 3.250 dB
     - 3.356 dB
   * - 192 um
     - 3.69
     - 12.74 nH
     - 0.225 nH
     - 2.173 dB
     - 2.559 dB
     - 2.687 dB
   * - 256 um
     - 2.82
     - 9.92 nH
     - 0.354 nH
     - 1.868 dB
     - 2.207 dB
     - 2.356 dB
   * - 320 um
     - 2.29
     - 8.24 nH
     - 0.469 nH
     - 1.701 dB
     - 2.010 dB
     - 2.181 dB
   * - 384 um
     - 1.93
     - 7.12 nH
     - 0.573 nH
     - 1.609 dB
     - 1.900 dB
     - 2.092 dB
   * - 448 um
     - 1.67
     - 6.33 nH
     - 0.670 nH
     - 1.562 dB
     - 1.843 dB
     - 2.053 dB
   * - 512 um
     - 1.48
     - 5.75 nH
     - 0.760 nH
     - 1.545 dB
     - 1.820 dB
     - 2.048 dB
   * - 544 um
     - 1.39
     - 5.51 nH
     - 0.804 nH
     - 1.544 dB
     - 1.818 dB
     - 2.054 dB
   * - 640 um
     - 1.20
     - 4.97 nH
     - 0.927 nH
     - 1.564 dB
     - 1.838 dB
     - 2.096 dB

The report lists all 17 widths from 128 to 640 um with Vgs, gm, Cgs, Cgd, C_in with and
without the Miller term, Gm and abs(S11) at tt and ss_hot. The least NF is 1.544 dB at
544 um at tt and 1.818 dB at 544 um at ss_hot, at Qs of 1.39 and 1.43 on C_in (1.80 on
(2/3) W L Cox). When the gate bias keeps its tt value at ss_hot, the current falls to
2.74 mA at 320 um and the least NF is 2.047 dB at 480 um.

The ngspice optimum lies at more than twice Wopt. The power-constrained optimum trades
only the channel noise against the induced gate noise, and the model's induced gate
noise is weak (k = 0.2015). On the bench the loss of Lg is the largest share of F - 1
and falls as M1 widens, since Lg shrinks with the larger C_in. The shares at 320 um are
listed below (F - 1 with the source at 290 K).

.. list-table::
   :header-rows: 1

   * - Share of F - 1
     - tt
     - ss_hot
   * - Lg loss
     - 0.261
     - 0.321
   * - Ls loss
     - 0.009
     - 0.011
   * - Rb
     - 0.012
     - 0.015
   * - M1 channel
     - 0.082
     - 0.098
   * - M1 gate resistance
     - 0.050
     - 0.060
   * - M1 substrate network and junctions
     - 0.004
     - 0.005
   * - Cascode
     - 0.061
     - 0.079
   * - Total
     - 0.480
     - 0.589


Linearity of M1
---------------

The third-order transconductance g3 = (1/6) d^3 Id / dVgs^3 is taken from a DC sweep of
one 4-finger instance at Vds = 0.6 V in 0.5 mV steps, through a local fifth-order fit
over +-10 mV, and scaled to the 20 instances. Widening the window to +-25 mV moves g3 at
the bias point by at most 2.7e-5 of its value. The input-stage intercept is estimated as

   A_iip3 = sqrt(4 g1 / (3 abs(g3))) at the gate, P_iip3 = A_iip3^2 / (2 Rs Qs^2)

at the 50 ohm port, where the voltage gain of the matched input network is Qs =
1 / (omega0 Rs C_in), with C_in from AC at each corner. The bias point is the Vgs of
4.0 mA at Vds = 0.6 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Vgs at 4.0 mA
     - g1
     - g3 at the bias point
     - g3 = 0 at
     - C_in
     - Qs
     - Input-stage IIP3
   * - tt (1.20 V, 27 C)
     - 0.5382 V
     - 48.20 mS
     - +0.3022 A/V^3
     - 0.676 V (15.13 mA)
     - 566 fF
     - 2.31
     - -3.98 dBm
   * - ss_hot (1.08 V, 85 C)
     - 0.5631 V
     - 45.64 mS
     - +0.2168 A/V^3
     - 0.658 V (10.05 mA)
     - 542 fF
     - 2.41
     - -3.15 dBm
   * - ss_cold (1.08 V, -40 C)
     - 0.6280 V
     - 53.07 mS
     - +0.2887 A/V^3
     - 0.742 V (13.42 mA)
     - 572 fF
     - 2.28
     - -3.27 dBm
   * - ff_cold (1.32 V, -40 C)
     - 0.5200 V
     - 51.72 mS
     - +0.3533 A/V^3
     - 0.692 V (21.13 mA)
     - 602 fF
     - 2.17
     - -3.82 dBm

g3 is positive at the bias point in every corner, so M1 expands, and its zero lies at
drain currents between 10.05 and 21.13 mA. The report gives g3 against Vgs from 0.40 to
0.80 V in 25 mV steps at all four corners. The amplifier intercept at ff_cold adds the
follower's share of the budget in 1 / IIP3, in phase. With that share at -10 dBm
referred to the input (an OIP3 of +5 dBm less 15 dB of gain), it is -10.94 dBm, and at
-6 dBm it is -8.05 dBm.


Choice of width
---------------

The noise row is taken as the bench NF at ss_hot plus F - 1 = 0.2 for the stages after
the input stage, against 4.0 dB. The IIP3 row is the amplifier intercept at ff_cold with
the follower's share at -10 dBm, against -12 dBm. Both margins grow with width, but
slowly past 320 um, while Gm falls from 55.3 mS at 320 um to 39.1 mS at 544 um (tt). The
narrowest width that holds 1 dB in both rows is therefore taken.

.. list-table::
   :header-rows: 1

   * - Width
     - NF at ss_hot with the later stages
     - NF margin
     - IIP3 at ff_cold with the follower
     - IIP3 margin
   * - 256 um
     - 2.700 dB
     - 1.30 dB
     - -11.09 dBm
     - 0.91 dB
   * - 288 um
     - 2.600 dB
     - 1.40 dB
     - -11.01 dBm
     - 0.99 dB
   * - 320 um
     - 2.525 dB
     - 1.47 dB
     - -10.94 dBm
     - 1.06 dB
   * - 384 um
     - 2.428 dB
     - 1.57 dB
     - -10.81 dBm
     - 1.19 dB
   * - 544 um
     - 2.355 dB
     - 1.65 dB
     - -10.59 dBm
     - 1.41 dB

320 um is the narrowest width of the sweep with both margins at or above 1 dB.


Fingers and instances
---------------------

The card adds a fixed gate resistance of 40 ohm to every instance and a charge width to
every finger. The instance count therefore sets the gate resistance, and the finger
width sets the share of the finger-end capacitance. Instances of fewer than 3 fingers
are avoided because the card shifts their charge length. At 320 um and tt, with
4-finger instances, the finger width gives the following.

.. list-table::
   :header-rows: 1

   * - Finger
     - Instances
     - C_in
     - Qs
     - Lg
     - Ls
     - Gate resistance share
     - NF
   * - 2 um
     - 40
     - 636 fF
     - 2.05
     - 7.52 nH
     - 0.566 nH
     - 0.028
     - 1.596 dB
   * - 2.5 um
     - 32
     - 610 fF
     - 2.14
     - 7.79 nH
     - 0.529 nH
     - 0.033
     - 1.624 dB
   * - 4 um
     - 20
     - 570 fF
     - 2.29
     - 8.24 nH
     - 0.469 nH
     - 0.050
     - 1.701 dB
   * - 5 um
     - 16
     - 557 fF
     - 2.34
     - 8.40 nH
     - 0.445 nH
     - 0.062
     - 1.749 dB

Fingers of 4 um are used. Fingers of 2 um give 1.596 dB against 1.701 dB, but they
double the number of fingers that the layout and its extraction carry and raise C_in,
which lowers Gm. The same 80 fingers drawn as a single instance of ng = 80, with the
coils above, give an NF of 3.929 dB at tt, with 0.840 of F - 1 in the gate resistance,
and a Zin of 86.8 - 2.3j ohm (abs(S11) -11.4 dB).


Limits of the sizing bench
--------------------------

The sizing bench uses ideal passives, so the res and cap corners are loaded with the
models but move no figure here. Its load is noiseless, which is why 0.2 is added to
F - 1 for the later stages. Lg and Ls are matched again at every width and corner.
The g3 sweeps and the corner values of C_in hold M1 at Vds = 0.6 V, while the cascode
leaves M1 0.410 V at ss_hot and 0.362 V at ss_cold. The follower's share of the IIP3
row is a budget figure, not a simulation, and the input-stage intercept is a memoryless
estimate that leaves out the feedback of Ls.


From the sizing bench to the schematic
--------------------------------------

The drawn core is extracted one device per gate finger, so the schematic of the IP
(``spice/lna_input.spice``) writes M1 as 80 single fingers in parallel, ``m=80`` on the
kit device, with the diffusion areas of a shared-diffusion layout. Its gate resistance is
then that of the extracted core, and the RF card's charge width is counted on every
finger as it will be after extraction. Because C_in differs from the 4-finger form, the
coils of the application circuit were matched again on the whole amplifier, first on
the schematic at Lg = 6.75 nH and then on the extracted core at Lg = 8.2 nH, with Ls =
0.65 nH in both.

On the extracted amplifier the noise figure is 1.87 dB at tt and 2.17 dB at ss_hot, from
``signoff run signoff/ebenor.toml`` (doc/datasheet.rst). The later
stages and the rppd load, which the sizing bench leaves out, are counted there. The
follower's share of the IIP3 row, a budget figure above, is replaced by a transistor
two-tone of the whole amplifier outside CI (doc/outside_ci.rst). The IIP3 row itself is
judged on the behavioural model fitted to the extraction (doc/model.rst).


Ebenor 5 at 5.50 GHz
--------------------

Each half of Ebenor 5 carries an M1 of 112 um, written as 28 single fingers of 4 um
(``sg13_lv_nmos w=4u l=0.13u m=28 rfmode=1``) and biased at 2.5 mA, which is
22.3 uA/um. C_in with the Miller term is 252.8 fF and Qs is 2.29 at tt, so the half
circuit is matched by Lg = 3.38 nH and Ls = 0.29 nH. The width was taken from a width
sweep of the half circuit with the coil losses included. The Lee-Shaeffer optimum, worked
from Qs to C_in to the width on coefficients fitted at 5.50 GHz, is reported beside it.

Every figure in this section was printed by ::

   python3 sizing/size_ebenor5.py --out build/sizing5

which ``make sizing5`` runs. The script writes ``build/sizing5/report.txt`` with every
figure and the plot ``doc/figures/sizing5_nf_width.png``. It reuses the modules of the
Ebenor 2.4 sizing (``kit.py``, ``device_fit.py``, ``lee_shaeffer.py``,
``width_sweep.py`` and ``linearity.py``), which take the band and the half circuit as
arguments. The run recorded here made 222 ngspice runs in 19 s on at most two ngspice
processes, each single-threaded. The two corners are tt (mos_tt, 1.20 V, 27 C) and
ss_hot (mos_ss, 1.08 V, 85 C). ``make sizing`` still prints the Ebenor 2.4 report above
unchanged.


Recommended M1 of each half
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Values at tt, with Lg and Ls matched for Zin = 50 ohm at 5.50 GHz on the half circuit.
S11 of the half circuit is Sdd11 of the pseudo-differential pair.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Total width, fingers
     - 112 um, 28 single fingers of 4 um, ``m=28`` on the kit device
   * - Cascode on the bench
     - 14 single fingers of 4 um, gate at vdd
   * - Drain current
     - 2.500 mA (22.32 uA/um)
   * - Vgs
     - 0.5979 V (gate bias 0.6005 V)
   * - gm
     - 25.30 mS
   * - Cgs, Cgd
     - 127.8 fF, 56.7 fF
   * - C_in with the Miller term
     - 252.8 fF (Miller factor 2.204)
   * - C_in seen by the match
     - 236.8 fF
   * - Qs = 1 / (omega0 Rs C_in)
     - 2.289
   * - fT,eff = gm / (2 pi C_in)
     - 15.93 GHz
   * - Gm = gm Qs / 2
     - 29.0 mS
   * - Lg, Ls (Q = 10 at 5.50 GHz)
     - 3.382 nH, 0.294 nH (3.676 nH together)
   * - S11 at 5.15, 5.50 and 5.85 GHz, tt
     - -16.4, -75.0 and -17.6 dB
   * - S11 at 5.15, 5.50 and 5.85 GHz, ss_hot with the tt coils
     - -14.9, -30.8 and -19.4 dB
   * - S11 at 5.15 and 5.85 GHz from Qs alone
     - -16.5 and -17.1 dB
   * - NF at 5.15, 5.50 and 5.85 GHz, tt
     - 2.033, 2.012 and 2.027 dB
   * - NF at 5.15, 5.50 and 5.85 GHz, ss_hot with the tt coils
     - 2.438, 2.411 and 2.428 dB

The NF is that of the half circuit with a noiseless load, so the steering pair, the load
and the follower are left out. With the F - 1 = 0.2 that the Ebenor 2.4 sizing allows for
the later stages, it becomes 2.53 dB at tt and 2.88 dB at ss_hot. The later stages have
not been simulated at 5.50 GHz, and their share is expected to be larger there. The
S11 from Qs alone is abs(jX / (2 Rs + jX)) with X = Rs Qs (f / f0 - f0 / f).

Ls is well below Rs / omega_T,eff = 0.50 nH because the loss of Lg (11.7 ohm at
5.50 GHz), the loss of Ls, the gate resistance of 2.6 ohm and the cascode supply part of
the 50 ohm. The coil values hold for the single-finger form with the diffusion areas of
``spice/lna_input.spice`` (as = ad = 0.76 um^2 and ps = pd = 4.38 um a finger) and must be matched again on the whole amplifier and on the extraction.


Half circuit
~~~~~~~~~~~~

The bench is that of Ebenor 2.4 with the following values.

- A plain voltage source drives the port through a noisy 50 ohm resistor at the corner
  temperature.
- Lg and Ls carry a series resistance of omega0 L / 10, with omega0 at 5.50 GHz. A 6 pF
  capacitor blocks DC between Lg and the gate, and the gate is biased through 30 kOhm.
- M1 and the cascode are single fingers of 4 um with ``m`` on the kit device, as the
  schematic of the IP writes M1. The cascode has half the fingers of M1 and its gate at
  vdd. The bias is set for 2.5 mA at each width and corner.
- The load is Ld = 3 nH with Q = 10, Ct = 0.2791 pF and Rq = 328.4 ohm, which gives
  250 ohm at resonance. Its resistors carry ``noisy=0``.

At each width Lg and Ls are matched again for Zin = 50 + j0 ohm at 5.50 GHz. ``.noise``
and ``.ac`` run at 5.15, 5.50 and 5.85 GHz. The kit passes ``m`` to the model as
``mult``, and the operating-point outputs of a device already include it.


Kit device fit at 5.50 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~

The fit device is one finger as the schematic writes it (w = 4 um, ng = 1,
L = 0.13 um, ``rfmode=1``) at Vds = 0.6 V, and it carries 2.5 mA divided by the finger
count of each listed M1 width. The extraction is that of the Ebenor 2.4 fit above, at
2.75 and 5.50 GHz. Values at tt:

.. list-table::
   :header-rows: 1

   * - M1 width
     - Density
     - Vgs
     - Cgs per um
     - gamma
     - alpha
     - delta
     - abs(c)
   * - 64 um
     - 39.06 uA/um
     - 0.6520 V
     - 1.196 fF
     - 0.7383
     - 0.9197
     - 1.0604
     - 0.4240
   * - 84 um
     - 29.76 uA/um
     - 0.6208 V
     - 1.165 fF
     - 0.7681
     - 0.9533
     - 0.9986
     - 0.4394
   * - 100 um
     - 25.00 uA/um
     - 0.6022 V
     - 1.144 fF
     - 0.7903
     - 0.9764
     - 0.9551
     - 0.4486
   * - 120 um
     - 20.83 uA/um
     - 0.5840 V
     - 1.122 fF
     - 0.8162
     - 1.0028
     - 0.9067
     - 0.4577
   * - 144 um
     - 17.36 uA/um
     - 0.5668 V
     - 1.099 fF
     - 0.8452
     - 1.0320
     - 0.8561
     - 0.4664
   * - 176 um
     - 14.20 uA/um
     - 0.5490 V
     - 1.072 fF
     - 0.8810
     - 1.0688
     - 0.7988
     - 0.4756
   * - 208 um
     - 12.02 uA/um
     - 0.5349 V
     - 1.049 fF
     - 0.9138
     - 1.1040
     - 0.7507
     - 0.4830

The report also lists 48 and 256 um and the same fits at ss_hot, where gamma moves by
less than 0.01 and alpha falls by 0.01 to 0.05. The phase of c is 91 to 92 degrees at
every density, and S_ig at 5.50 GHz is 3.998 to 3.999 times that at 2.75 GHz, where f^2
predicts 4. The operating-point gate resistance of one finger is 73.9 ohm, and ``m`` divides it,
so M1 of 28 fingers shows 2.64 ohm.

C_in per um comes from a second kit table, one ngspice run a corner. For every width from
48 to 256 um in steps of 8 um, it holds a copy of M1 at Vds = 0.6 V and a cascode copy of
half the fingers fed 2.5 mA, with AC at 5.50 GHz. C_in with the Miller term is 2.37 fF/um
at 48 um, 2.22 fF/um at 112 um and 2.10 fF/um at 240 um (tt). Cgs alone is 1.0 to
1.2 fF/um.


Lee-Shaeffer optimum
~~~~~~~~~~~~~~~~~~~~

Qs,opt = sqrt(3 (1 + 2 s abs(c) sqrt(k) + k) / k) is taken from the fit at 120 um
(20.83 uA/um, tt), with s the sign of the cross term. The readout check on an ideal
stage gives s = -1 for the phase of the kit, as for Ebenor 2.4. C_in is then
1 / (omega0 Rs Qs,opt), and the width is the one that has this C_in in the kit table.
The textbook width on (2/3) W L Cox is printed beside it.

.. list-table::
   :header-rows: 1

   * - Case
     - s
     - k
     - Qs,opt
     - C_in
     - W on the kit's C_in
     - W on (2/3) W L Cox
   * - Fitted, tt
     - -1
     - 0.2234
     - 3.259
     - 177.6 fF
     - 78 um
     - 133 um
   * - Fitted, tt
     - +1
     - 0.2234
     - 4.716
     - 122.7 fF
     - 52 um
     - 92 um
   * - Long channel
     - -1
     - 0.4000
     - 2.599
     - 222.7 fF
     - 99 um
     - 167 um
   * - Long channel
     - +1
     - 0.4000
     - 3.775
     - 153.3 fF
     - 66 um
     - 115 um


Noise terms with the losses
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power-constrained optimum leaves out the coils. The script therefore sums the terms
of F - 1 (source at 290 K, T the corner temperature) on a grid of Qs from 1.2 to 5.8 in
steps of 0.01, going from Qs to C_in to the width through the kit table at each step.

- Lg and Ls loss: (Qs / Q_L) T / T0 together, with Lg + Ls = Qs Rs / omega0 and
  Ls = Rs / omega_T,eff.
- Rb: Rs (1 + Qs^2) / Rb T / T0.
- Gate resistance: (73.9 ohm / fingers) / Rs T / T0.
- M1: (gamma / alpha) (chi / Qs) (omega0 / omega_T,eff) T / T0, split into the channel
  term (the 1 of chi), the gate-induced term k (1 + Qs^2) and the correlation term
  2 s abs(c) sqrt(k). omega_T,eff = gm / C_in is taken from the kit table, and gamma,
  alpha, delta and abs(c) are interpolated from the fits at the density of each width.

The cascode is not among these terms.

.. list-table::
   :header-rows: 1

   * - Qs
     - W
     - Lg loss
     - Ls loss
     - Rb
     - Rg
     - M1 channel
     - Gate-induced
     - Correlation
     - F - 1
     - NF
   * - 1.64 (least, tt)
     - 163 um
     - 0.125
     - 0.045
     - 0.006
     - 0.038
     - 0.223
     - 0.174
     - -0.097
     - 0.514
     - 1.800 dB
   * - 2.00, tt
     - 132 um
     - 0.168
     - 0.039
     - 0.009
     - 0.046
     - 0.159
     - 0.175
     - -0.069
     - 0.527
     - 1.840 dB
   * - 2.50, tt
     - 104 um
     - 0.225
     - 0.034
     - 0.013
     - 0.059
     - 0.109
     - 0.182
     - -0.047
     - 0.574
     - 1.971 dB
   * - 3.00, tt
     - 85 um
     - 0.280
     - 0.030
     - 0.017
     - 0.072
     - 0.081
     - 0.191
     - -0.035
     - 0.637
     - 2.140 dB
   * - 1.66 (least, ss_hot)
     - 168 um
     - 0.150
     - 0.055
     - 0.008
     - 0.043
     - 0.278
     - 0.211
     - -0.119
     - 0.626
     - 2.112 dB
   * - 2.00, ss_hot
     - 137 um
     - 0.198
     - 0.049
     - 0.010
     - 0.053
     - 0.204
     - 0.214
     - -0.087
     - 0.642
     - 2.152 dB
   * - 3.00, ss_hot
     - 88 um
     - 0.332
     - 0.038
     - 0.021
     - 0.083
     - 0.106
     - 0.235
     - -0.044
     - 0.771
     - 2.483 dB

With the losses the least F - 1 moves from Qs,opt = 3.26 to Qs = 1.64 at tt and 1.66 at
ss_hot, which is 163 and 168 um. The coil loss grows with Qs, while the M1 term falls
only slowly because omega_T,eff drops from 16.9 to 12.0 GHz as the width grows from 104
to 180 um.


Width sweep with coil losses
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. figure:: figures/sizing5_nf_width.png
   :width: 90%

   NF at 5.50 GHz of the Ebenor 5 half circuit against M1 width at tt and ss_hot, beside
   the sum of the hand terms, with Wopt, the least of the hand terms and the chosen width
   marked.

.. list-table::
   :header-rows: 1

   * - Width
     - Fingers
     - C_in, tt
     - Qs, tt
     - Lg, tt
     - Ls, tt
     - Gm, tt
     - Worst edge S11, tt
     - NF, tt
     - NF, ss_hot
   * - 64 um
     - 16
     - 152 fF
     - 3.81
     - 5.60 nH
     - 0.105 nH
     - 39.3 mS
     - -12.0 dB
     - 2.477 dB
     - 3.003 dB
   * - 80 um
     - 20
     - 186 fF
     - 3.11
     - 4.58 nH
     - 0.177 nH
     - 35.0 mS
     - -13.7 dB
     - 2.240 dB
     - 2.705 dB
   * - 96 um
     - 24
     - 220 fF
     - 2.64
     - 3.88 nH
     - 0.239 nH
     - 31.6 mS
     - -15.2 dB
     - 2.096 dB
     - 2.528 dB
   * - 112 um
     - 28
     - 253 fF
     - 2.29
     - 3.38 nH
     - 0.294 nH
     - 29.0 mS
     - -16.4 dB
     - 2.012 dB
     - 2.421 dB
   * - 128 um
     - 32
     - 286 fF
     - 2.03
     - 3.01 nH
     - 0.344 nH
     - 26.8 mS
     - -17.5 dB
     - 1.967 dB
     - 2.360 dB
   * - 144 um
     - 36
     - 318 fF
     - 1.82
     - 2.71 nH
     - 0.390 nH
     - 24.9 mS
     - -18.6 dB
     - 1.949 dB
     - 2.332 dB
   * - 160 um
     - 40
     - 350 fF
     - 1.65
     - 2.48 nH
     - 0.433 nH
     - 23.4 mS
     - -19.5 dB
     - 1.951 dB
     - 2.328 dB
   * - 192 um
     - 48
     - 414 fF
     - 1.40
     - 2.13 nH
     - 0.509 nH
     - 20.9 mS
     - -21.1 dB
     - 1.996 dB
     - 2.368 dB
   * - 224 um
     - 56
     - 476 fF
     - 1.22
     - 1.89 nH
     - 0.577 nH
     - 19.0 mS
     - -22.6 dB
     - 2.076 dB
     - 2.448 dB

The report lists all 11 widths from 64 to 224 um in steps of 16 um, with Vgs, Vx, gm,
Cgs, Cgd and S11 and NF at each of the three frequencies, at both corners. The NF is
read at 5.50 GHz. The least NF is 1.949 dB at 144 um (Qs 1.82) at tt and 2.328 dB at
160 um (Qs 1.69) at ss_hot, close to the least of the hand terms (163 and 168 um) and
about twice Wopt of the power-constrained optimum (78 um).


Choice of width
~~~~~~~~~~~~~~~

The NF curve is flat near its least, while Gm falls by 7 to 8% for each 16 um step. The
chosen width is the narrowest swept width whose NF at ss_hot lies within 0.1 dB of the
least and whose S11 at tt stays under -8 dB over the band. That width is 112 um, with
2.421 dB at ss_hot against the least of 2.328 dB. Its Gm of 29.0 mS lies above the 26 mS
of the Ebenor 5 gain budget, which 144 um (24.9 mS) would miss. Qs = 2.29, C_in =
0.25 pF, Lg + Ls = 3.68 nH and a density of 22.3 uA/um all lie inside the planned ranges
(Qs 2 to 3, C_in 0.2 to 0.3 pF, 100 to 150 um, 2.9 to 4.3 nH, 17 to 25 uA/um). Ls is the
exception, at 0.29 nH against the planned 0.5 nH, for the reason given above.

The shares of F - 1 at 112 um on the bench, with the source at 290 K, are listed below.
The hand terms at the same Qs of 2.29 are given beside them. The bench counts the
channel pair of M1 (``idid`` and ``igig``) as one share.

.. list-table::
   :header-rows: 1

   * - Share of F - 1
     - Bench, tt
     - Bench, ss_hot, tt coils
     - Hand, tt
     - Hand, ss_hot
   * - Lg loss
     - 0.242
     - 0.289
     - 0.201
     - 0.238
   * - Ls loss
     - 0.013
     - 0.016
     - 0.036
     - 0.045
   * - Rb
     - 0.011
     - 0.013
     - 0.011
     - 0.013
   * - M1 gate resistance
     - 0.055
     - 0.065
     - 0.054
     - 0.062
   * - M1 channel pair
     - 0.157
     - 0.206
     - 0.251
     - 0.313
   * - M1 substrate network and junctions
     - 0.004
     - 0.004
     -
     -
   * - Cascode
     - 0.108
     - 0.148
     -
     -
   * - Total
     - 0.589
     - 0.742
     - 0.552
     - 0.670

The hand M1 term (channel 0.127, gate-induced 0.179 and correlation -0.055 at tt) is
about 60% above the bench's channel pair, while the hand terms leave out the cascode, so
the totals agree within 7% at tt and 10% at ss_hot. The bench's Lg is larger than
Qs Rs / omega0 less Ls, because the coils resonate 236.8 fF rather than the 252.8 fF of
C_in and the 6 pF block is in series, so its loss is larger too. The bench's Ls is
smaller, and so is its loss.


Limits of the Ebenor 5 sizing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The half circuit uses ideal passives and a noiseless load, and it has no steering pair,
follower, balun or bias block. The fits and the kit table hold M1 at Vds = 0.6 V, while
the cascode leaves it 0.48 V at tt and 0.35 V at ss_hot on the bench. The input-stage
linearity of Ebenor 5 was not computed here. S11 for a shifted C_in, the Sdd11 of the
extracted pair and the NF of the whole amplifier are left to the benches of
signoff/ebenor5.toml.


Width in the circuit
~~~~~~~~~~~~~~~~~~~~

The first cut of the circuit was sized from the architecture's budget while this study ran, and it carries 120 um in each half, written as 50 fingers of 2.4 um (``spice/ebenor5/ebenor5_input.spice``), with Lg 3.2 nH and Ls 0.5 nH. Its C_in is 261 fF and its Qs 2.4, one sweep step above the 112 um chosen here and inside the flat part of the NF curve. The 2.4 um finger is shared with the mirror diode and the sinks, so the currents stay fixed when the width moves. In the whole amplifier, ``signoff run signoff/ebenor5.toml`` gives a differential NF of 2.58 dB at tt and 3.05 dB at ss_hot on the schematic, the worst of 5.15, 5.50 and 5.85 GHz. Moving to 28 fingers of 4 um is left for the drawn core.
