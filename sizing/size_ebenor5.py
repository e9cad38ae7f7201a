#!/usr/bin/env python3
import time
from pathlib import Path

import numpy as np

import lee_shaeffer as lee
from device_fit import fit_device, phase_check
from kit import CORNERS, Runner
from linearity import VDS, corner_capacitance, instance_sweep
from size_input import (LENGTH, NF_LIMIT, OTHER_STAGES, TOXO, WORKERS, Report, command_line, parallel,
                        report_sweeps, save_width_plot, width_axes, write_results)
from width_sweep import EBENOR_5, Stage, evaluate, evaluate_fixed_coils, load_resistance

CIRCUIT = EBENOR_5
BAND = CIRCUIT.band
CURRENT = CIRCUIT.drain_current
FINGER = 4e-6
RB = 30e3
REFERENCE_WIDTH = 120e-6
FIT_WIDTHS = [value * 1e-6 for value in (48, 64, 84, 100, 120, 144, 176, 208, 256)]
TABLE_WIDTHS = [value * 1e-6 for value in range(48, 257, 8)]
SWEEP_WIDTHS = [value * 1e-6 for value in range(64, 225, 16)]
QS_GRID = np.round(np.arange(1.20, 5.801, 0.01), 2)
QS_SHOWN = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0)
# widths whose bench NF at ss_hot lies this close to the least are taken as equal
NF_FLAT = 0.1
SDD11_LIMIT = -8.0
CORNER_NAMES = ("tt", "ss_hot")


def fingers_of(width):
    return int(round(width / FINGER))


def cross_sign(sign_check, c):
    # the ideal stage fixes which sign of the cross term belongs to c = +j; the fit's phase then decides
    plus_j = -1 if abs(sign_check["error_minus"]) < abs(sign_check["error_plus"]) else +1
    return plus_j * (1 if c.imag >= 0 else -1)


def interpolate(widths, values, width):
    return float(np.interp(width, widths, values))


def hand_terms(qs, corner, table, fits, cross):
    omega, rs = BAND.omega, BAND.rs
    widths = [row["width"] for row in table]
    c_in = lee.capacitance_from_qs(qs, omega, rs)
    width = lee.w_for_qs(qs, widths, [row["c_in"] for row in table], omega, rs)
    gm = interpolate(widths, [row["gm1_ac"] for row in table], width)
    omega_t = gm / c_in

    coefficient = {key: interpolate(FIT_WIDTHS, [getattr(fit, key) for fit in fits], width)
                   for key in ("gamma", "alpha", "delta")}
    coefficient["c_abs"] = interpolate(FIT_WIDTHS, [abs(fit.c) for fit in fits], width)
    rg = interpolate(FIT_WIDTHS, [fit.rg_op for fit in fits], width) / (width / FINGER)

    kelvin = corner.kelvin
    ls = rs / omega_t
    lg_term, ls_term = lee.coil_terms(qs, ls, omega, rs, BAND.coil_q, kelvin)
    terms = dict(lg_coil=lg_term, ls_coil=ls_term, rb=lee.bias_resistor_term(qs, rs, RB, kelvin),
                 m1_gate_resistance=lee.gate_resistance_term(rg, rs, kelvin))
    m1 = lee.m1_terms(qs, **coefficient, omega=omega, omega_t=omega_t, kelvin=kelvin, cross=cross)
    terms.update(m1_channel=m1["channel"], m1_gate_induced=m1["gate_induced"], m1_correlation=m1["correlation"])
    total = sum(terms.values())
    return dict(qs=float(qs), c_in=c_in, width=width, fingers=width / FINGER, density=CURRENT / width, gm=gm,
                omega_t=omega_t, ls=ls, lg=qs * rs / omega - ls, rg=rg, terms=terms, factor_minus_one=total,
                nf_db=10 * np.log10(1 + total), **coefficient)


def fit_corner(runner, corner):
    return parallel(lambda width: fit_device(runner, corner, FINGER, 1, CURRENT / width, vds=VDS,
                                             frequency=BAND.frequency, name=f"{corner.name}_fit_w{width * 1e6:.0f}"),
                    [(width,) for width in FIT_WIDTHS])


def kit_table(runner, corner):
    voltage, current = instance_sweep(runner, corner, FINGER, f"{corner.name}_finger_dc", per_instance=1)
    stages = [Stage.single_fingers(width, FINGER) for width in TABLE_WIDTHS]
    if not current.min() < CURRENT / stages[-1].instances < CURRENT / stages[0].instances < current.max():
        raise RuntimeError(f"{corner.name}: the finger currents of the table lie outside the DC sweep")
    bias = [float(np.interp(CURRENT / stage.instances, current, voltage)) for stage in stages]
    rows = corner_capacitance(runner, corner, stages, bias, f"{corner.name}_table", circuit=CIRCUIT)
    for stage, vgs, row in zip(stages, bias, rows):
        row.update(width=stage.width, vgs=vgs)
    return rows


def report_fits(say, fits_by_corner):
    say()
    say("device fit, one single finger as the schematic writes M1")
    say(f"  sg13_lv_nmos w = {FINGER * 1e6:g} um, ng = 1, L = 0.13 um, rfmode = 1, Vds = {VDS} V, "
        f"{BAND.frequency / 1e9:.2f} GHz; the finger carries {CURRENT * 1e3:.1f} mA / fingers")
    say("  gamma = S_id / (4 k T gd0), alpha = gm / gd0, delta = S_ig / (4 k T w^2 Cgs,i^2 / (5 gd0)),")
    say("  c = S_ig,id / sqrt(S_ig S_id), channel sources idid and igig only; Cgs,i = Cgg - Cgd - Cgb - cgsol")
    for name, fits in fits_by_corner.items():
        say()
        say(f"  {name}")
        say.table(["M1 um", "uA/um", "Vgs V", "gm uS", "gd0 uS", "Cgs fF/um", "Cgd fF/um", "rg ohm", "gamma",
                   "alpha", "delta", "|c|", "arg c deg", "S_ig f^2"], [
            [f"{width * 1e6:.0f}", f"{fit.density:.2f}", f"{fit.vgs:.4f}", f"{fit.gm * 1e6:.1f}",
             f"{fit.gd0 * 1e6:.1f}", f"{fit.cgs / fit.width * 1e9:.3f}", f"{fit.cgd / fit.width * 1e9:.3f}",
             f"{fit.rg_op:.1f}", f"{fit.gamma:.4f}", f"{fit.alpha:.4f}", f"{fit.delta:.4f}", f"{abs(fit.c):.4f}",
             f"{np.degrees(np.angle(fit.c)):.1f}", f"{fit.s_gg / fit.s_gg_half:.3f}"]
            for width, fit in zip(FIT_WIDTHS, fits)])
    say("  S_ig f^2: S_ig at 5.50 GHz over S_ig at 2.75 GHz, 4 for a pure f^2 law")


def report_table(say, tables):
    say()
    say(f"kit C_in at {CURRENT * 1e3:.1f} mA, single fingers of {FINGER * 1e6:g} um")
    say(f"  M1 copy at Vds = {VDS} V, cascode copy of half the fingers fed {CURRENT * 1e3:.1f} mA, AC at "
        f"{BAND.frequency / 1e9:.2f} GHz; C_in = Cgs + (1 + gm1 / (gm + gmb of the cascode)) Cgd")
    shown = [index for index, row in enumerate(tables["tt"]) if round(row["width"] * 1e6) % 32 == 16]
    header = ["M1 um", "fingers", "uA/um"]
    for name in tables:
        header += [f"{name} C_in fF", f"{name} fF/um", f"{name} gm mS", f"{name} fT,eff GHz"]
    rows = []
    for index in shown:
        row = tables["tt"][index]
        line = [f"{row['width'] * 1e6:.0f}", fingers_of(row["width"]), f"{CURRENT / row['width']:.2f}"]
        for name in tables:
            entry = tables[name][index]
            line += [f"{entry['c_in'] * 1e15:.1f}", f"{entry['c_in'] / entry['width'] * 1e9:.3f}",
                     f"{entry['gm1_ac'] * 1e3:.2f}", f"{entry['gm1_ac'] / entry['c_in'] / (2 * np.pi) / 1e9:.2f}"]
        rows.append(line)
    say.table(header, rows)
    say(f"  the table holds every {TABLE_WIDTHS[1] * 1e6 - TABLE_WIDTHS[0] * 1e6:.0f} um from "
        f"{TABLE_WIDTHS[0] * 1e6:.0f} to {TABLE_WIDTHS[-1] * 1e6:.0f} um; widths between are interpolated")


def classical(say, reference, table, cross):
    omega, rs = BAND.omega, BAND.rs
    fitted = dict(gamma=reference.gamma, alpha=reference.alpha, delta=reference.delta, c_abs=abs(reference.c))
    widths = [row["width"] for row in table]
    c_table = [row["c_in"] for row in table]
    cox = lee.oxide_capacitance(TOXO)
    rows = []
    result = {}
    for label, values in (("long channel", lee.LONG_CHANNEL), ("fitted, tt", fitted)):
        for sign in (cross, -cross):
            qs = lee.qs_opt(**values, cross=sign)
            c_in = lee.capacitance_from_qs(qs, omega, rs)
            width = lee.w_for_qs(qs, widths, c_table, omega, rs)
            textbook = lee.w_opt_textbook(qs, LENGTH, cox, omega, rs)
            rows.append([label, f"{sign:+d}", f"{lee.k_factor(values['gamma'], values['alpha'], values['delta']):.4f}",
                         f"{qs:.3f}", f"{lee.qs_opt_numeric(**values, cross=sign):.3f}", f"{c_in * 1e15:.1f}",
                         f"{width * 1e6:.0f}", f"{textbook * 1e6:.0f}"])
            result[(label, sign)] = dict(qs=qs, c_in=c_in, width=width, textbook=textbook)
    say()
    say("Lee-Shaeffer power-constrained optimum at 5.50 GHz")
    say(f"  reference: M1 of {REFERENCE_WIDTH * 1e6:.0f} um at {CURRENT * 1e3:.1f} mA, "
        f"{CURRENT / REFERENCE_WIDTH:.2f} uA/um, coefficients fitted at tt")
    say("  Qs,opt = sqrt(3 (1 + 2 s |c| sqrt(k) + k) / k), k = delta alpha^2 / (5 gamma), s the sign of the cross term")
    say("  C_in = 1 / (omega0 Rs Qs), then the width that has this C_in in the kit table;")
    say(f"  textbook width 1 / (omega0 Rs Qs (2/3) L Cox), Cox = {cox * 1e3:.3f} fF/um^2")
    say.table(["case", "s", "k", "Qs,opt", "numeric", "C_in fF", "W um (kit)", "W um (2/3 W L Cox)"], rows)
    say(f"  the kit's phase and the sign check take s = {cross:+d} for the fitted values")
    return result


def report_terms(say, name, rows, optimum, shown):
    keys = ["lg_coil", "ls_coil", "rb", "m1_gate_resistance", "m1_channel", "m1_gate_induced", "m1_correlation"]
    say()
    say(f"  {name}")
    header = ["Qs", "C_in fF", "W um", "fingers", "uA/um", "fT,eff GHz", "Lg nH", "Ls nH", "gamma", "alpha",
              "delta", "|c|"] + keys + ["F-1", "NF dB"]
    lines = []
    for row in [row for row in rows if row["qs"] in shown] + [optimum]:
        lines.append([f"{row['qs']:.2f}", f"{row['c_in'] * 1e15:.1f}", f"{row['width'] * 1e6:.1f}",
                      f"{row['fingers']:.1f}", f"{row['density']:.2f}", f"{row['omega_t'] / 2 / np.pi / 1e9:.2f}",
                      f"{row['lg'] * 1e9:.3f}", f"{row['ls'] * 1e9:.3f}", f"{row['gamma']:.3f}", f"{row['alpha']:.3f}",
                      f"{row['delta']:.3f}", f"{row['c_abs']:.3f}"]
                     + [f"{row['terms'][key]:+.3f}" for key in keys]
                     + [f"{row['factor_minus_one']:.3f}", f"{row['nf_db']:.3f}"])
    say.table(header, lines)
    say(f"  least F - 1 at Qs {optimum['qs']:.2f} (last row): C_in {optimum['c_in'] * 1e15:.1f} fF, "
        f"W {optimum['width'] * 1e6:.0f} um")


def sweep_table(say, rows):
    header = ["W um", "fingers", "uA/um", "Vgs V", "Vx V", "gm1 mS", "Cgs fF", "Cgd fF", "C_in fF", "Cres fF",
              "Qs", "Gm mS", "Lg nH", "Ls nH", "Lg+Ls", "S11 5.15", "S11 5.50", "S11 5.85", "NF 5.15",
              "NF 5.50", "NF 5.85"]
    say.table(header, [[
        f"{row['width'] * 1e6:.0f}", fingers_of(row["width"]), f"{row['density']:.2f}", f"{row['vgs']:.4f}",
        f"{row['vx']:.3f}", f"{row['gm1'] * 1e3:.2f}", f"{row['cgs'] * 1e15:.1f}", f"{row['cgd'] * 1e15:.1f}",
        f"{row['c_in'] * 1e15:.1f}", f"{row['c_seen'] * 1e15:.1f}", f"{row['qs']:.2f}",
        f"{row['gm_stage'] * 1e3:.1f}", f"{row['lg'] * 1e9:.3f}", f"{row['ls'] * 1e9:.3f}",
        f"{(row['lg'] + row['ls']) * 1e9:.3f}"] + [f"{value:.1f}" for value in row["s11_band"]]
        + [f"{value:.3f}" for value in row["nf_band"]] for row in rows])


def report_shares(say, cases):
    keys = ["lg_coil", "ls_coil", "rb", "m1_gate_resistance", "m1_channel", "m1_substrate", "cascode"]
    say.table(["case"] + keys + ["F-1", "NF dB"], [
        [label] + [f"{row['shares'][key]:.3f}" for key in keys]
        + [f"{row['factor'] - 1:.3f}", f"{row['nf_db']:.3f}"] for label, row in cases])


def choose(tt_rows, hot_rows):
    least = min(row["nf_db"] for row in hot_rows)
    for index, (tt_row, hot_row) in enumerate(zip(tt_rows, hot_rows)):
        if hot_row["nf_db"] <= least + NF_FLAT and max(tt_row["s11_band"]) <= SDD11_LIMIT:
            return index, least
    raise RuntimeError("no swept width comes within reach of the least NF with Sdd11 under the limit")


def plot(path, hand, sweeps, classical_width, loss_width, chosen):
    figure, axis = width_axes()
    colours = {"tt": "tab:blue", "ss_hot": "tab:red"}
    for name, rows in sweeps.items():
        axis.plot([row["width"] * 1e6 for row in rows], [row["nf_db"] for row in rows], "o-", color=colours[name],
                  markersize=3, label=f"bench, {name}")
        curve = hand[name]
        axis.plot([row["width"] * 1e6 for row in curve], [row["nf_db"] for row in curve], ":", color=colours[name],
                  label=f"hand terms, {name}")
    axis.axvline(classical_width * 1e6, color="gray", linestyle="-.", label=f"Wopt {classical_width * 1e6:.0f} um")
    axis.axvline(loss_width * 1e6, color="gray", linestyle="--",
                 label=f"least hand F, tt, {loss_width * 1e6:.0f} um")
    save_width_plot(figure, axis, path, chosen, (40, 260), "input stage NF at 5.50 GHz (dB)",
                    "Ebenor 5 half circuit: M1 width at 2.5 mA, coils Q = 10 at 5.50 GHz")


def main():
    arguments, out = command_line("build/sizing5", "sizing5_nf_width.png")
    runner = Runner(out)
    started = time.time()
    corners = {name: CORNERS[name] for name in CORNER_NAMES}
    say = Report()

    say("Ebenor 5 input device sizing at 5.50 GHz")
    say(f"command: python3 sizing/size_ebenor5.py --out {arguments.out}")
    say("half circuit, schematic devices: sg13_lv_nmos on the RF card (rfmode=1), L = 0.13 um, M1 and the cascode")
    say(f"as single {FINGER * 1e6:g} um fingers with m on the kit device, Rs = {BAND.rs:g} ohm a half, coils Q = "
        f"{BAND.coil_q:g} at {BAND.frequency / 1e9:.2f} GHz, band {BAND.low / 1e9:.2f} to {BAND.high / 1e9:.2f} GHz")
    say("corners")
    say.table(["corner", "mos", "vdd V", "temp C"],
              [[c.name, c.mos, f"{c.vdd:.2f}", f"{c.temp:g}"] for c in corners.values()])

    # readout checks
    phase = phase_check(runner)
    sign = lee.correlation_sign_check(runner)
    say()
    say("readout checks (ideal circuits at 2.44 GHz, where the frequency does not matter)")
    say(f"  correlation readout on a known ig = j id: c = {phase.real:+.2e} {phase.imag:+.6f}j (expected +1j)")
    say(f"  ideal stage with c = +j: chi with +2|c|sqrt(k) off by {sign['error_plus'] * 100:+.2f} %, "
        f"with -2|c|sqrt(k) off by {sign['error_minus'] * 100:+.2e} %")

    # device fits and the kit table
    fits = {name: fit_corner(runner, corner) for name, corner in corners.items()}
    report_fits(say, fits)
    tables = dict(zip(corners, parallel(lambda corner: kit_table(runner, corner),
                                        [(corner,) for corner in corners.values()])))
    report_table(say, tables)

    # Lee-Shaeffer, then the hand terms with the losses
    reference = fits["tt"][[round(width * 1e6) for width in FIT_WIDTHS].index(round(REFERENCE_WIDTH * 1e6))]
    cross = cross_sign(sign, reference.c)
    textbook = classical(say, reference, tables["tt"], cross)
    q_classical = textbook[("fitted, tt", cross)]
    lowest = max(lee.qs_from_capacitance(tables["tt"][-1]["c_in"], BAND.omega, BAND.rs), QS_GRID[0])
    highest = min(lee.qs_from_capacitance(tables["tt"][0]["c_in"], BAND.omega, BAND.rs), QS_GRID[-1])
    grid = [qs for qs in QS_GRID if lowest <= qs <= highest]
    hand = {name: [hand_terms(qs, corners[name], tables[name], fits[name], cross) for qs in grid]
            for name in corners}
    optimum = {name: min(rows, key=lambda row: row["factor_minus_one"]) for name, rows in hand.items()}
    say()
    say("noise factor terms with the losses, against Qs (F - 1, source at 290 K)")
    say("  lg_coil + ls_coil = (Qs / Q) T / T0 with Lg + Ls = Qs Rs / omega0 and Ls = Rs / omega_T,eff")
    say("  rb = Rs (1 + Qs^2) / Rb T / T0, Rb = 30 kOhm; m1_gate_resistance = (op rg of a finger / fingers) / Rs T / T0")
    say("  M1 = (gamma / alpha) (chi / Qs) (omega0 / omega_T,eff) T / T0, omega_T,eff = gm / C_in from the kit")
    say("  table, chi split into channel (1), gate-induced (k (1 + Qs^2)) and correlation (2 s |c| sqrt(k));")
    say("  gamma, alpha, delta, |c| and rg interpolated from the fits at the density of each width")
    say("  the cascode is not in these terms; the bench below carries it")
    for name in corners:
        report_terms(say, name, hand[name], optimum[name], QS_SHOWN)

    # ngspice sweep with the coil losses
    stages = [Stage.single_fingers(width, FINGER) for width in SWEEP_WIDTHS]
    sweeps = {name: parallel(lambda stage, corner=corner: evaluate(runner, corner, stage, "half", circuit=CIRCUIT),
                             [(stage,) for stage in stages]) for name, corner in corners.items()}
    say()
    say("width sweep, half circuit with coil losses, matched at every width")
    say(f"  noisy {BAND.rs:g} ohm source at the corner temperature, Lg and Ls with R = omega0 L / {BAND.coil_q:g}, "
        f"{CIRCUIT.block_capacitance * 1e12:g} pF block, Rb 30 kOhm,")
    say(f"  M1 at {CURRENT * 1e3:.1f} mA, cascode of half the fingers (gate at vdd), tuned load Ld "
        f"{CIRCUIT.load_inductance * 1e9:g} nH (Q = {BAND.coil_q:g}), Ct {CIRCUIT.load_capacitance * 1e12:.4f} pF, "
        f"Rq {CIRCUIT.load_shunt:.1f} ohm,")
    say(f"  {load_resistance(CIRCUIT):.1f} ohm at resonance and noiseless; Lg and Ls matched for Zin = "
        f"{BAND.rs:g} ohm at 5.50 GHz;")
    say("  Cres = 1 / (omega0^2 (Lg + Ls) - 1 / Cblock) from the match; S11 in dB and NF in dB at 5.15, 5.50, 5.85 GHz")
    report_sweeps(say, sweeps, sweep_table, f", {CURRENT * 1e3:.1f} mA")

    # choice
    index, least = choose(sweeps["tt"], sweeps["ss_hot"])
    chosen = stages[index]
    best = {name: min(rows, key=lambda row: row["nf_db"]) for name, rows in sweeps.items()}
    chosen_tt, chosen_hot = sweeps["tt"][index], sweeps["ss_hot"][index]
    hot_tt_coils = evaluate_fixed_coils(runner, corners["ss_hot"], chosen, "ttcoils", chosen_tt["lg"],
                                        chosen_tt["ls"], circuit=CIRCUIT)
    say()
    say("optimum")
    for name in corners:
        row = best[name]
        edge = " (sweep edge)" if row is sweeps[name][0] or row is sweeps[name][-1] else ""
        say(f"  least bench NF, {name}: {row['nf_db']:.3f} dB at {row['width'] * 1e6:.0f} um{edge}, Qs {row['qs']:.2f}")
        say(f"  least hand F, {name}: NF {optimum[name]['nf_db']:.3f} dB at Qs {optimum[name]['qs']:.2f}, "
            f"{optimum[name]['width'] * 1e6:.0f} um")
    say(f"  Lee-Shaeffer without losses: Qs,opt {q_classical['qs']:.3f}, C_in {q_classical['c_in'] * 1e15:.1f} fF, "
        f"Wopt {q_classical['width'] * 1e6:.0f} um on the kit's C_in, {q_classical['textbook'] * 1e6:.0f} um on "
        f"(2/3) W L Cox")
    say()
    say(f"chosen width: {chosen.width * 1e6:.0f} um, the narrowest swept width whose NF at ss_hot lies within "
        f"{NF_FLAT} dB of the least ({least:.3f} dB)")
    say(f"  and whose S11 at tt stays under {SDD11_LIMIT:g} dB over the band")

    say()
    say("noise factor shares at the chosen width, bench (F - 1, source at 290 K)")
    report_shares(say, [("tt", chosen_tt), ("ss_hot", chosen_hot), ("ss_hot, tt coils", hot_tt_coils)])
    hand_chosen = {name: hand_terms(chosen_tt["qs"], corners[name], tables[name], fits[name], cross)
                   for name in corners}
    say(f"  hand terms at the bench's Qs {chosen_tt['qs']:.2f}:")
    for name, row in hand_chosen.items():
        say("    " + name + ": " + ", ".join(f"{key} {value:+.3f}" for key, value in row["terms"].items())
            + f", F - 1 {row['factor_minus_one']:.3f}, NF {row['nf_db']:.3f} dB")

    edges = [lee.s11_detuned(chosen_tt["qs"], frequency, BAND.frequency, BAND.rs) for frequency in (BAND.low, BAND.high)]
    say()
    say("recommended M1 of each half")
    stage_nf = {name: row["nf_db"] for name, row in (("tt", chosen_tt), ("ss_hot", hot_tt_coils))}
    with_later = {name: 10 * np.log10(10 ** (value / 10) + OTHER_STAGES) for name, value in stage_nf.items()}
    say.table(["item", "value"], [
        ["total width", f"{chosen.width * 1e6:.0f} um"],
        ["fingers", f"{chosen.instances} of {FINGER * 1e6:g} um, sg13_lv_nmos w=4u l=0.13u m={chosen.instances} "
                    f"rfmode=1"],
        ["cascode", f"{chosen.cascode.instances} fingers of {FINGER * 1e6:g} um, gate at vdd"],
        ["Id", f"{chosen_tt['idd'] * 1e3:.3f} mA ({chosen_tt['density']:.2f} uA/um)"],
        ["Vgs", f"{chosen_tt['vgs']:.4f} V (gate bias {chosen_tt['vbias']:.4f} V)"],
        ["gm", f"{chosen_tt['gm1'] * 1e3:.2f} mS"],
        ["Cgs, Cgd", f"{chosen_tt['cgs'] * 1e15:.1f} fF, {chosen_tt['cgd'] * 1e15:.1f} fF"],
        ["C_in with Miller", f"{chosen_tt['c_in'] * 1e15:.1f} fF (Miller factor {chosen_tt['miller']:.3f})"],
        ["C_in from the match", f"{chosen_tt['c_seen'] * 1e15:.1f} fF"],
        ["Qs", f"{chosen_tt['qs']:.3f}"],
        ["fT,eff = gm / (2 pi C_in)", f"{chosen_tt['gm1'] / chosen_tt['c_in'] / 2 / np.pi / 1e9:.2f} GHz"],
        ["Gm = gm Qs / 2", f"{chosen_tt['gm_stage'] * 1e3:.1f} mS"],
        ["Lg, Ls (matched at tt)", f"{chosen_tt['lg'] * 1e9:.3f} nH, {chosen_tt['ls'] * 1e9:.3f} nH"],
        ["Lg + Ls", f"{(chosen_tt['lg'] + chosen_tt['ls']) * 1e9:.3f} nH"],
        ["S11 tt, 5.15 / 5.50 / 5.85 GHz", " / ".join(f"{value:.1f}" for value in chosen_tt["s11_band"]) + " dB"],
        ["S11 ss_hot, tt coils", " / ".join(f"{value:.1f}" for value in hot_tt_coils["s11_band"]) + " dB"],
        ["S11 from Qs alone, 5.15 / 5.85 GHz", " / ".join(f"{value:.1f}" for value in edges) + " dB"],
        ["NF tt, 5.15 / 5.50 / 5.85 GHz", " / ".join(f"{value:.3f}" for value in chosen_tt["nf_band"]) + " dB"],
        ["NF ss_hot, tt coils", " / ".join(f"{value:.3f}" for value in hot_tt_coils["nf_band"]) + " dB"],
        [f"NF with Ebenor 2.4's F - 1 = {OTHER_STAGES} for later stages", f"{with_later['tt']:.3f} dB tt, "
                                                            f"{with_later['ss_hot']:.3f} dB ss_hot (limit {NF_LIMIT} dB)"],
    ])
    say("  S11 of the half circuit is Sdd11 of the pseudo-differential pair")

    elapsed = time.time() - started
    say()
    say(f"ngspice runs: {runner.count}, wall time {elapsed:.0f} s, {WORKERS} processes at most")
    say.write(out / "report.txt")

    summary = dict(
        fit_widths=FIT_WIDTHS, fits={name: [fit.table() for fit in rows] for name, rows in fits.items()},
        table=tables, cross=cross, lee_shaeffer={f"{label}, s {sign:+d}": value
                                                 for (label, sign), value in textbook.items()},
        hand_optimum=optimum, sweeps=sweeps, chosen_width=chosen.width, chosen_fingers=chosen.instances,
        ss_hot_tt_coils=hot_tt_coils, s11_from_qs=edges, runs=runner.count, seconds=elapsed)
    write_results(out / "results.json", summary)
    plot(Path(arguments.figure), hand, sweeps, q_classical["width"], optimum["tt"]["width"], chosen.width)


if __name__ == "__main__":
    main()
