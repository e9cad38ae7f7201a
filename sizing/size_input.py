#!/usr/bin/env python3
import argparse
import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import lee_shaeffer as lee
from device_fit import fit_device, phase_check
from kit import CORNERS, OMEGA0, RS, Runner
from linearity import combine_dbm, corner_linearity
from width_sweep import DRAIN_CURRENT, FINGERS_PER_INSTANCE, Stage, evaluate, evaluate_fixed_coils, load_resistance

REFERENCE_WIDTH = 320e-6
FINGER = 4e-6
WIDTHS = [value * 1e-6 for value in range(128, 641, 32)]
FINGER_STUDY = (2e-6, 2.5e-6, 4e-6, 5e-6)
TOXO = 2.2404e-9
LENGTH = 0.13e-6
LINEARITY_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

NF_LIMIT = 4.0
IIP3_LIMIT = -12.0
OTHER_STAGES = 0.2
FOLLOWER_SHARE = (-10.0, -6.0)
NF_MARGIN = 1.0
IIP3_MARGIN = 1.0
WORKERS = 2


class Report:
    def __init__(self):
        self.lines = []

    def __call__(self, text=""):
        print(text, flush=True)
        self.lines.append(text)

    def table(self, header, rows, indent="  "):
        widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
        for row in [header] + rows:
            self(indent + "  ".join(str(item).rjust(width) for item, width in zip(row, widths)))

    def write(self, path):
        Path(path).write_text("\n".join(self.lines) + "\n")


def parallel(function, jobs):
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: function(*job), jobs))


def command_line(out, figure):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=out)
    parser.add_argument("--figure", default=str(Path(__file__).resolve().parent.parent / "doc" / "figures" / figure))
    arguments = parser.parse_args()
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    return arguments, folder


def write_results(path, summary):
    path.write_text(json.dumps(summary, indent=1, default=lambda value: (
        [value.real, value.imag] if isinstance(value, complex) else str(value))))


def report_sweeps(say, sweeps, table, suffix=""):
    for label, rows in sweeps.items():
        say()
        say(f"  {label}{suffix}")
        table(say, rows)
    gap = max(abs(row["unaccounted"]) for rows in sweeps.values() for row in rows)
    say(f"  the noise shares of every row add up to the total output noise within {gap:.1e}")


def width_axes():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(figsize=(6.0, 3.6), dpi=100)


def save_width_plot(figure, axis, path, chosen, limits, ylabel, title):
    import matplotlib.pyplot as plt

    axis.axvline(chosen * 1e6, color="black", linewidth=0.8, label=f"chosen {chosen * 1e6:.0f} um")
    axis.set_xlim(*limits)
    axis.set_xlabel("M1 total width (um)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    plt.close(figure)


def whole_instances(width, finger):
    count = width / (finger * FINGERS_PER_INSTANCE)
    return abs(count - round(count)) < 1e-6


def choose(nf_total, iip3_total):
    margins = [(NF_LIMIT - nf, iip3 - IIP3_LIMIT) for nf, iip3 in zip(nf_total, iip3_total)]
    passing = [index for index, (nf, iip3) in enumerate(margins) if nf >= NF_MARGIN and iip3 >= IIP3_MARGIN]
    if passing:
        return passing[0], margins, True
    return max(range(len(margins)), key=lambda index: min(margins[index])), margins, False


def report_fit(say, fit, long_fit, density):
    say()
    say("device fit at tt")
    say(f"  reference: M1 of {REFERENCE_WIDTH * 1e6:.0f} um at {DRAIN_CURRENT * 1e3:.1f} mA, {density:.2f} uA/um")
    say(f"  fit device: one sg13_lv_nmos, w = {fit.width * 1e6:g} um, ng = {fit.fingers} "
        f"({fit.width / fit.fingers * 1e6:g} um fingers), L = 0.13 um, rfmode = 1, Vds = {fit.vds} V")
    say(f"  Vgs {fit.vgs:.4f} V, Id {fit.ids * 1e6:.2f} uA ({fit.density:.3f} uA/um)")
    say(f"  gm {fit.gm * 1e3:.4f} mS, gmb {fit.gmb * 1e3:.4f} mS, gds {fit.gds * 1e3:.4f} mS, "
        f"gd0 (Vds = 0) {fit.gd0 * 1e3:.4f} mS")
    say(f"  gate resistance of the instance (op rg) {fit.rg_op:.1f} ohm: the card's rgo of 40 ohm is added once")
    say("    per instance whatever its ng, so M1 is built from repeated instances")
    say(f"  AC at 2.44 GHz: Cgg {fit.cgg * 1e15:.2f} fF, Cgs = Cgg - Cgd {fit.cgs * 1e15:.2f} fF, "
        f"Cgd {fit.cgd * 1e15:.2f} fF, Cgb {fit.cgb * 1e15:.2f} fF")
    say(f"    per um: Cgs {fit.cgs / fit.width * 1e9:.3f} fF/um, Cgd {fit.cgd / fit.width * 1e9:.3f} fF/um")
    say(f"  source overlap (op cgsol) {fit.cgs_overlap * 1e15:.2f} fF, intrinsic Cgs = Cgs - Cgb - cgsol "
        f"{fit.cgs_intrinsic * 1e15:.2f} fF")
    say(f"  op capacitances of the RF card as printed: cgg {fit.cgg_op * 1e15:.3f} fF, cgs "
        f"{fit.cgs_op * 1e15:.3f} fF, cgd {fit.cgd_op * 1e15:.4f} fF")
    say("    these leave out the NQS charge and disagree with AC, so every capacitance here comes from AC")
    say(f"  channel noise (idid + igig) at 2.44 GHz: S_id {fit.s_dd:.4e} A^2/Hz, S_ig {fit.s_gg:.4e} A^2/Hz")
    say(f"    S_id(1.22 GHz) / S_id(2.44 GHz) = {fit.s_dd_half / fit.s_dd:.4f}, "
        f"S_ig(2.44 GHz) / S_ig(1.22 GHz) = {fit.s_gg / fit.s_gg_half:.4f} (4 for f^2)")
    say(f"  all device sources: S_id {fit.s_dd_terminal:.4e}, S_ig {fit.s_gg_terminal:.4e} A^2/Hz")
    say(f"  gamma = S_id / (4 k T gd0)        {fit.gamma:.4f}  (op sid gives {fit.gamma_op:.4f}, "
        f"all device sources {fit.gamma_terminal:.4f})")
    say(f"  alpha = gm / gd0                  {fit.alpha:.4f}")
    say(f"  delta = S_ig / (4 k T gg), gg with the intrinsic Cgs   {fit.delta:.4f}")
    say(f"        (with Cgs = Cgg - Cgd instead: {fit.delta_terminal:.4f})")
    say(f"  c = S_ig,id / sqrt(S_ig S_id)     {fit.c.real:+.4f} {fit.c.imag:+.4f}j, |c| = {abs(fit.c):.4f} "
        f"(op cigid {fit.cigid_op:.4f})")
    say(f"  method check on a long device (L = 1 um, Vgs = 1.0 V, Vds = 1.2 V, 200 MHz): gamma "
        f"{long_fit.gamma:.3f}, alpha {long_fit.alpha:.3f}, delta {long_fit.delta:.3f}, |c| {abs(long_fit.c):.3f}")
    say("  the fitted gamma, alpha, delta and |c| are used below; the long-channel values only as a check")


def report_lee(say, fit, cox):
    fitted = dict(gamma=fit.gamma, alpha=fit.alpha, delta=fit.delta, c_abs=abs(fit.c))
    result = dict(
        q_fit=lee.qs_opt(**fitted), q_fit_numeric=lee.qs_opt_numeric(**fitted),
        q_fit_minus=lee.qs_opt(**fitted, cross=-1), q_long=lee.qs_opt(**lee.LONG_CHANNEL),
        q_long_numeric=lee.qs_opt_numeric(**lee.LONG_CHANNEL),
        q_long_minus=lee.qs_opt(**lee.LONG_CHANNEL, cross=-1), q_printed=lee.qs_opt_as_printed(**lee.LONG_CHANNEL),
    )
    result["w_opt"] = lee.w_opt_textbook(result["q_fit"], LENGTH, cox)
    result["w_opt_minus"] = lee.w_opt_textbook(result["q_fit_minus"], LENGTH, cox)
    w_long = lee.w_opt_textbook(result["q_long"], LENGTH, cox)
    say()
    say("Lee-Shaeffer power-constrained optimum")
    say("  chi = 1 + 2|c| sqrt(k) + k (1 + Qs^2), k = delta alpha^2 / (5 gamma)        (2-25)")
    say("  F - 1 = (gamma / alpha) (chi / Qs) (omega0 / omega_T)                       (2-28)")
    say("  fixed drain current: Qs ~ rho^2 and omega_T ~ rho (2-32, 2-33), so F - 1 ~ chi / Qs^1.5")
    say("  d/dQs = 0 gives Qs,opt = sqrt(3 (1 + 2|c| sqrt(k) + k) / k)")
    long_channel = lee.LONG_CHANNEL
    say.table(["case", "gamma", "alpha", "delta", "|c|", "k", "Qs,opt", "numeric", "Wopt um"], [
        ["long channel", f"{long_channel['gamma']:.4f}", f"{long_channel['alpha']:.4f}",
         f"{long_channel['delta']:.4f}", f"{long_channel['c_abs']:.4f}",
         f"{lee.k_factor(long_channel['gamma'], long_channel['alpha'], long_channel['delta']):.4f}",
         f"{result['q_long']:.3f}", f"{result['q_long_numeric']:.3f}", f"{w_long * 1e6:.0f}"],
        ["fitted, tt", f"{fit.gamma:.4f}", f"{fit.alpha:.4f}", f"{fit.delta:.4f}", f"{abs(fit.c):.4f}",
         f"{lee.k_factor(fit.gamma, fit.alpha, fit.delta):.4f}", f"{result['q_fit']:.3f}",
         f"{result['q_fit_numeric']:.3f}", f"{result['w_opt'] * 1e6:.0f}"],
    ])
    say(f"  (2-30) read with its brackets as printed gives {result['q_printed']:.3f} for the long-channel values")
    say(f"  with the cross term negative, as the kit's phase requires: Qs,opt {result['q_fit_minus']:.3f} fitted "
        f"(Wopt {result['w_opt_minus'] * 1e6:.0f} um), {result['q_long_minus']:.3f} long channel")
    say(f"  Wopt = 1 / (omega0 Rs Qs,opt (2/3) L Cox), L = 0.13 um, Cox = {cox * 1e3:.3f} fF/um^2 "
        f"(toxo {TOXO * 1e9:.4f} nm)")
    return result


def sweep_table(say, rows):
    header = ["W um", "inst", "Vgs V", "Id mA", "Vx V", "gm1 mS", "gm2 mS", "Cgs fF", "Cgd fF", "Cin0 fF",
              "Cin fF", "Cres fF", "Qs", "Gm mS", "Ls nH", "Ls,hand", "Lg nH", "pass", "|S11| dB", "NF dB"]
    say.table(header, [[
        f"{row['width'] * 1e6:.0f}", row["instances"], f"{row['vgs']:.4f}", f"{row['idd'] * 1e3:.3f}",
        f"{row['vx']:.3f}", f"{row['gm1'] * 1e3:.1f}", f"{row['gm_cascode'] * 1e3:.1f}",
        f"{row['cgs'] * 1e15:.0f}", f"{row['cgd'] * 1e15:.0f}", f"{row['c_plain'] * 1e15:.0f}",
        f"{row['c_in'] * 1e15:.0f}", f"{row['c_seen'] * 1e15:.0f}", f"{row['qs']:.2f}",
        f"{row['gm_stage'] * 1e3:.1f}", f"{row['ls'] * 1e9:.3f}", f"{row['ls_hand'] * 1e9:.3f}",
        f"{row['lg'] * 1e9:.2f}", row["passes"], f"{row['s11_db']:.1f}", f"{row['nf_db']:.3f}",
    ] for row in rows])


def report_sweep(say, sweeps, cox, lee_result, w_kit):
    say()
    say("width sweep, sizing bench, schematic devices")
    say("  50 ohm source resistor at the corner temperature, Lg and Ls with R = omega0 L / 10, 6 pF block,")
    say("  Rb 30 kOhm, M1 as repeated instances of 4 fingers of 4 um, cascode of the same card at half width")
    say(f"  (gate at vdd), tuned load of 3 nH (Q = 10), 1.3 pF and 112 ohm, {load_resistance():.1f} ohm at")
    say("  resonance and noiseless. Lg and Ls matched at every width for Zin = 50 ohm at 2.44 GHz.")
    say("  Cin0 = Cgs + Cgd, Cin = Cgs + (1 + gm1 / gm_cascode) Cgd with gm_cascode = gm + gmb of the cascode,")
    say("  Cres = 1 / (omega0^2 (Lg + Ls) - 1 / 6 pF) from the match, Qs = 1 / (omega0 Rs Cin),")
    say("  Gm = gm1 Qs / 2, Ls,hand = Rs Cin / gm1.")
    say("  F = 1 + (inoise^2 - 4 k T Rs) / (4 k 290 K Rs) with T the corner temperature")
    report_sweeps(say, sweeps, sweep_table)

    say()
    say("optimum")
    for label, rows in sweeps.items():
        index = int(np.argmin([row["nf_db"] for row in rows]))
        row = rows[index]
        edge = " (sweep edge)" if index in (0, len(rows) - 1) else ""
        textbook = 1 / (OMEGA0 * RS * (2 / 3) * LENGTH * cox * row["width"])
        say(f"  least NF, {label}: {row['nf_db']:.3f} dB at {row['width'] * 1e6:.0f} um{edge}, Qs {row['qs']:.2f} "
            f"on C_in, {textbook:.2f} on (2/3) W L Cox")
    say(f"  Lee-Shaeffer: Qs,opt {lee_result['q_fit']:.3f}, Wopt {lee_result['w_opt'] * 1e6:.0f} um with "
        f"(2/3) W L Cox, {w_kit['c_in'] * 1e6:.0f} um on the kit's C_in, {w_kit['c_plain'] * 1e6:.0f} um on Cgs + Cgd")
    say(f"  cross term negative: Qs,opt {lee_result['q_fit_minus']:.3f}, Wopt {lee_result['w_opt_minus'] * 1e6:.0f} "
        f"um, {w_kit['minus'] * 1e6:.0f} um on the kit's C_in")


def report_linearity(say, linear, iip3_total, nf_total, margins):
    say()
    say("input stage linearity")
    say("  DC sweep of one 4-finger instance at Vds = 0.6 V, 0.5 mV steps, scaled by the instance count;")
    say("  g1 and g3 = (1/6) d^3 Id / dVgs^3 from a local fifth-order fit over +-10 mV")
    say("  A_iip3 = sqrt(4 g1 / (3 |g3|)) at the gate, P_iip3 = A_iip3^2 / (2 Rs Qs^2) at the 50 ohm port,")
    say("  Qs = 1 / (omega0 Rs Cin) with Cin from AC at the corner (M1 at Vds = 0.6 V, cascode fed 4.0 mA,")
    say("  Vx is the cascode's source voltage there)")
    header = ["W um"] + [f"{name} dBm" for name in LINEARITY_CORNERS] + [
        "ff_cold total", "NF ss_hot total", "NF margin", "IIP3 margin"]
    rows = []
    for index, width in enumerate(WIDTHS):
        rows.append([f"{width * 1e6:.0f}"] + [f"{linear[name]['rows'][index]['iip3_input']:.2f}"
                                             for name in LINEARITY_CORNERS]
                    + [f"{iip3_total[index]:.2f}", f"{nf_total[index]:.3f}", f"{margins[index][0]:.2f}",
                       f"{margins[index][1]:.2f}"])
    say.table(header, rows)
    say(f"  ff_cold total adds the follower's share at {FOLLOWER_SHARE[0]:.0f} dBm referred to the input")
    say("  (the budget's +5 dBm OIP3 less 15 dB)")
    say(f"  NF total adds F - 1 = {OTHER_STAGES} for the later stages to the bench's F at ss_hot")


def report_g3(say, linear, chosen, index):
    say()
    say(f"g3 against gate voltage at {chosen.width * 1e6:.0f} um ({chosen.instances} instances), Vds = 0.6 V")
    grid = np.round(np.arange(0.40, 0.801, 0.025), 3)
    header = ["Vgs V"]
    columns = []
    for name in LINEARITY_CORNERS:
        curve = linear[name]["curve"]
        header += [f"{name} Id mA", f"{name} g1 mS", f"{name} g3 A/V^3"]
        columns.append([chosen.instances * np.interp(grid, curve["vgs"], curve[key])
                        for key in ("current", "g1", "g3")])
    rows = []
    for point, value in enumerate(grid):
        row = [f"{value:.3f}"]
        for current, g1, g3 in columns:
            row += [f"{current[point] * 1e3:.3f}", f"{g1[point] * 1e3:.2f}", f"{g3[point]:+.4f}"]
        rows.append(row)
    say.table(header, rows)
    say()
    header = ["corner", "Vgs bias V", "g1 mS", "g3 A/V^3", "g3 = 0 at V", "Id there mA", "Vx V", "Cin fF", "Qs",
              "A_iip3 V", "IIP3 dBm", "window spread"]
    rows = []
    for name in LINEARITY_CORNERS:
        row = linear[name]["rows"][index]
        rows.append([name, f"{row['vgs']:.4f}", f"{row['g1'] * 1e3:.2f}", f"{row['g3']:+.4f}",
                     ", ".join(f"{value:.3f}" for value in linear[name]["zero"]) or "none",
                     ", ".join(f"{value * 1e3:.2f}" for value in row["zero_current"]) or "none",
                     f"{row['vx']:.3f}", f"{row['c_in'] * 1e15:.0f}", f"{row['qs']:.2f}",
                     f"{row['amplitude']:.3f}", f"{row['iip3_input']:.2f}", f"{row['g3_window_spread']:.1e}"])
    say.table(header, rows)
    say("  window spread: relative change of g3 at the bias point when the fit window grows to +-25 mV")
    level = linear["ff_cold"]["rows"][index]["iip3_input"]
    say(f"  amplifier IIP3 at ff_cold with the follower's share: {combine_dbm(level, FOLLOWER_SHARE[0]):.2f} dBm "
        f"at {FOLLOWER_SHARE[0]:.0f} dBm, {combine_dbm(level, FOLLOWER_SHARE[1]):.2f} dBm at "
        f"{FOLLOWER_SHARE[1]:.0f} dBm (in-phase sum of 1 / IIP3)")


def report_shares(say, cases):
    keys = ["lg_coil", "ls_coil", "rb", "m1_channel", "m1_gate_resistance", "m1_substrate", "cascode"]
    say.table(["case"] + keys + ["F-1", "NF dB"], [
        [label] + [f"{row['shares'][key]:.3f}" for key in keys]
        + [f"{row['factor'] - 1:.3f}", f"{row['nf_db']:.3f}"] for label, row in cases])


def report_recommendation(say, chosen, row, hot_row):
    say()
    say("recommended M1 at tt")
    say.table(["item", "value"], [
        ["total width", f"{chosen.width * 1e6:.0f} um"],
        ["finger width, fingers", f"{chosen.finger * 1e6:g} um, {chosen.fingers}"],
        ["instances", f"{chosen.instances} x (w = {chosen.instance_width * 1e6:g} um, ng = {chosen.per_instance})"],
        ["cascode", f"{chosen.cascode_instances} x (w = {chosen.cascode.instance_width * 1e6:g} um, "
                    f"ng = {chosen.cascode.per_instance})"],
        ["Id", f"{row['idd'] * 1e3:.3f} mA"],
        ["Vgs", f"{row['vgs']:.4f} V (gate bias {row['vbias']:.4f} V)"],
        ["Vx", f"{row['vx']:.3f} V"],
        ["gm", f"{row['gm1'] * 1e3:.2f} mS"],
        ["gm + gmb cascode", f"{row['gm_cascode'] * 1e3:.2f} mS"],
        ["Cgs (Cgg - Cgd)", f"{row['cgs'] * 1e15:.1f} fF"],
        ["Cgd", f"{row['cgd'] * 1e15:.1f} fF"],
        ["C_in with Miller", f"{row['c_in'] * 1e15:.1f} fF (Miller factor {row['miller']:.3f})"],
        ["C_in without Miller", f"{row['c_plain'] * 1e15:.1f} fF"],
        ["C_in from the match", f"{row['c_seen'] * 1e15:.1f} fF"],
        ["Qs", f"{row['qs']:.3f}"],
        ["Gm", f"{row['gm_stage'] * 1e3:.1f} mS"],
        ["Ls", f"{row['ls'] * 1e9:.3f} nH"],
        ["Lg", f"{row['lg'] * 1e9:.3f} nH"],
        ["NF tt", f"{row['nf_db']:.3f} dB"],
        ["NF ss_hot", f"{hot_row['nf_db']:.3f} dB (4.0 mA, coils matched at ss_hot)"],
    ])


def plot(path, sweeps, w_opt, w_opt_kit, chosen):
    styles = {"tt, 4.0 mA": ("o-", "tab:blue", 1.0), "ss_hot, 4.0 mA": ("s-", "tab:red", 1.0),
              "ss_hot, gate bias kept at its tt value": ("^--", "tab:red", 0.6)}
    figure, axis = width_axes()
    for label, rows in sweeps.items():
        marker, colour, alpha = styles[label]
        axis.plot([row["width"] * 1e6 for row in rows], [row["nf_db"] for row in rows], marker, color=colour,
                  alpha=alpha, markersize=3, label=label.replace("gate bias kept at its tt value", "tt gate bias"))
    axis.axvline(w_opt * 1e6, color="gray", linestyle=":", label=f"Wopt {w_opt * 1e6:.0f} um (2/3 W L Cox)")
    axis.axvline(w_opt_kit * 1e6, color="gray", linestyle="-.", label=f"Wopt {w_opt_kit * 1e6:.0f} um (kit C_in)")
    save_width_plot(figure, axis, path, chosen, (100, 660), "input stage NF (dB)",
                    "sizing bench, schematic devices: M1 width at 4.0 mA, coils Q = 10, 2.44 GHz")


def main():
    arguments, out = command_line("build/sizing", "sizing_nf_width.png")
    runner = Runner(out)
    started = time.time()
    tt, hot = CORNERS["tt"], CORNERS["ss_hot"]
    say = Report()

    say("Ebenor input device sizing")
    say(f"command: python3 sizing/size_input.py --out {arguments.out}")
    say("sizing bench, schematic devices: sg13_lv_nmos on the RF card (rfmode=1, gate resistance rshg and rgo,")
    say("NQS charge swnqs=5), L = 0.13 um, 2.44 GHz, Rs = 50 ohm, coils Q = 10 at 2.44 GHz")
    say("decks: sizing/decks/*.cir filled in by the scripts; M1 and device-copy lines are typed out by them")
    say()
    say("corners")
    say.table(["corner", "mos", "res", "cap", "vdd V", "temp C"],
              [[c.name, c.mos, c.res, c.cap, f"{c.vdd:.2f}", f"{c.temp:g}"] for c in CORNERS.values()])
    say("  the sizing benches use ideal passives, so the res and cap corners are loaded but move no figure")

    # readout checks
    phase = phase_check(runner)
    sign = lee.correlation_sign_check(runner)
    say()
    say("readout checks")
    say(f"  correlation readout on a known ig = j id: c = {phase.real:+.2e} {phase.imag:+.6f}j (expected +1j)")
    say(f"  ideal degenerated stage with c = +j: ngspice output noise {sign['simulated']:.5e} V^2/Hz,")
    say(f"    chi with +2|c|sqrt(k) predicts {sign['plus']:.5e} ({sign['error_plus'] * 100:+.2f} %),")
    say(f"    chi with -2|c|sqrt(k) predicts {sign['minus']:.5e} ({sign['error_minus'] * 100:+.2e} %)")

    # device fit and Lee-Shaeffer
    density = DRAIN_CURRENT / REFERENCE_WIDTH
    fit = fit_device(runner, tt, FINGERS_PER_INSTANCE * FINGER, FINGERS_PER_INSTANCE, density)
    long_fit = fit_device(runner, tt, FINGERS_PER_INSTANCE * FINGER, FINGERS_PER_INSTANCE, vds=1.2, length=1e-6,
                          frequency=2e8, vgs=1.0, name="long_channel")
    report_fit(say, fit, long_fit, density)
    cox = lee.oxide_capacitance(TOXO)
    lee_result = report_lee(say, fit, cox)

    # width sweeps
    stages = [Stage(width, FINGER) for width in WIDTHS]
    tt_rows = parallel(lambda stage: evaluate(runner, tt, stage, "own"), [(stage,) for stage in stages])
    hot_rows = parallel(lambda stage: evaluate(runner, hot, stage, "own"), [(stage,) for stage in stages])
    fixed_rows = parallel(lambda stage, row: evaluate(runner, hot, stage, "ttbias", row["vbias"]),
                          list(zip(stages, tt_rows)))
    sweeps = {"tt, 4.0 mA": tt_rows, "ss_hot, 4.0 mA": hot_rows,
              "ss_hot, gate bias kept at its tt value": fixed_rows}
    w_kit = dict(c_in=lee.w_for_qs(lee_result["q_fit"], WIDTHS, [row["c_in"] for row in tt_rows]),
                 c_plain=lee.w_for_qs(lee_result["q_fit"], WIDTHS, [row["c_plain"] for row in tt_rows]),
                 minus=lee.w_for_qs(lee_result["q_fit_minus"], WIDTHS, [row["c_in"] for row in tt_rows]))
    report_sweep(say, sweeps, cox, lee_result, w_kit)

    # linearity and the choice
    linear = dict(zip(LINEARITY_CORNERS, parallel(
        lambda name: corner_linearity(runner, CORNERS[name], WIDTHS, FINGER), [(name,) for name in LINEARITY_CORNERS])))
    nf_total = [10 * np.log10(row["factor"] + OTHER_STAGES) for row in hot_rows]
    iip3_total = [combine_dbm(row["iip3_input"], FOLLOWER_SHARE[0]) for row in linear["ff_cold"]["rows"]]
    index, margins, held = choose(nf_total, iip3_total)
    chosen = stages[index]
    report_linearity(say, linear, iip3_total, nf_total, margins)
    report_g3(say, linear, chosen, index)

    # chosen width
    chosen_tt, chosen_hot = tt_rows[index], hot_rows[index]
    with_tt_coils = evaluate_fixed_coils(runner, hot, chosen, "ttcoils", chosen_tt["lg"], chosen_tt["ls"])
    single = Stage(chosen.width, FINGER, per_instance=chosen.fingers)
    single_tt = evaluate_fixed_coils(runner, tt, single, "single", chosen_tt["lg"], chosen_tt["ls"])
    study = [Stage(chosen.width, finger) for finger in FINGER_STUDY if whole_instances(chosen.width, finger)]
    study_rows = parallel(lambda stage: evaluate(runner, tt, stage, "finger"), [(stage,) for stage in study])

    say()
    if held:
        say(f"chosen width: {chosen.width * 1e6:.0f} um, the narrowest width with NF margin >= {NF_MARGIN} dB "
            f"at ss_hot and IIP3 margin >= {IIP3_MARGIN} dB at ff_cold")
    else:
        say(f"chosen width: {chosen.width * 1e6:.0f} um; no width held both margins, so this is the width whose "
            f"smaller margin is largest")
    say(f"  NF margin at ss_hot {margins[index][0]:.2f} dB, IIP3 margin at ff_cold {margins[index][1]:.2f} dB")
    say()
    say("noise factor shares at the chosen width (F - 1, source at 290 K)")
    report_shares(say, [("tt", chosen_tt), ("ss_hot", chosen_hot), ("ss_hot, tt coils", with_tt_coils),
                        ("tt, one instance", single_tt)])
    say(f"  ss_hot with the tt coils (Lg {chosen_tt['lg'] * 1e9:.3f} nH, Ls {chosen_tt['ls'] * 1e9:.3f} nH): "
        f"NF {with_tt_coils['nf_db']:.3f} dB, |S11| {with_tt_coils['s11_db']:.1f} dB")
    say(f"  M1 as one instance of ng = {single.fingers} with the same coils: NF at tt {single_tt['nf_db']:.3f} dB "
        f"against {chosen_tt['nf_db']:.3f} dB, Zin {single_tt['z_in'].real:.1f} {single_tt['z_in'].imag:+.1f}j ohm, "
        f"|S11| {single_tt['s11_db']:.1f} dB")
    say()
    say("finger width at the chosen width, tt (instances of 4 fingers)")
    say.table(["finger um", "instances", "Cin fF", "Qs", "Lg nH", "Ls nH", "Rg share", "NF dB"], [
        [f"{row['finger'] * 1e6:g}", row["instances"], f"{row['c_in'] * 1e15:.0f}", f"{row['qs']:.2f}",
         f"{row['lg'] * 1e9:.2f}", f"{row['ls'] * 1e9:.3f}", f"{row['shares']['m1_gate_resistance']:.3f}",
         f"{row['nf_db']:.3f}"] for row in study_rows])
    report_recommendation(say, chosen, chosen_tt, chosen_hot)

    say()
    say(f"ngspice runs: {runner.count}, wall time {time.time() - started:.0f} s, {WORKERS} processes at most")
    say.write(out / "report.txt")

    summary = dict(fit=fit.table(), long_channel=long_fit.table(), lee_shaeffer=lee_result, w_opt_kit=w_kit,
                   chosen_width=chosen.width, sweeps=sweeps,
                   linearity={name: linear[name]["rows"] for name in LINEARITY_CORNERS})
    write_results(out / "results.json", summary)
    plot(Path(arguments.figure), sweeps, lee_result["w_opt"], w_kit["c_in"], chosen.width)


if __name__ == "__main__":
    main()
