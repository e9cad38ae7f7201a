#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import noise, noise_diff, sp, sp4, tran, wrdata  # noqa: E402

# the core is configured from its extraction (parasitics = "c") and the kit inverters from the kit's netlist
SOURCES = {"schematic": "schematic", "configured": "extracted layout"}
MODES = (("hg", "high gain", "tab:blue"), ("lg", "low gain", "tab:orange"))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Sheet:
    product: "Product"
    run: Path
    out: Path
    command: str
    corners: dict
    sources: dict

    def origin(self, bench):
        return self.sources.get((bench, "tt"), "source not recorded")

    def target(self, plot):
        return self.out / "figures" / self.product.figures[plot]


@dataclass(frozen=True)
class Product:
    name: str
    title: str
    description: str
    config: str
    limits: str
    run: str
    core_run: str
    output: str
    band: tuple
    ports: tuple
    board: str
    coil: str
    application_intro: str
    application_rows: tuple
    application_notes: tuple
    sections: tuple
    core: str
    joined: str
    pads: str
    figures: dict
    model_figures: frozenset
    model_note: str
    touchstone: str
    plots: tuple
    printed: tuple = ()


def check_product(product):
    for path in (product.config, product.limits, product.board, product.coil):
        if not (ROOT / path).is_file():
            raise DatasheetError(f"{product.name}: {path} does not exist")
    included = tomllib.loads((ROOT / product.config).read_text()).get("include")
    if included != product.limits:
        raise DatasheetError(f"{product.name}: {product.config} includes {included!r}, not {product.limits}")


def run_sources(spec_rows, values, model_figures):
    """{(bench, where): source of the transistors} as the run labelled each row's netlist."""
    found, model_only = {}, {}
    for row in spec_rows:
        bench = row["figure"].split(".")[0]
        labels = model_only if row["figure"] in model_figures else found
        for record in values.get(row["name"], []):
            labels.setdefault((bench, record["where"]), set()).add(SOURCES.get(record["netlist"], record["netlist"]))

    # a model bench with no transistor row of its own still names the netlist that it fitted
    for key, labels in model_only.items():
        found.setdefault(key, labels)
    return {key: ", ".join(sorted(labels)) for key, labels in found.items()}


def load_config(product):
    merged = {"spec": [], "corner": []}
    for path in (product.limits, product.config):
        text = tomllib.loads((ROOT / path).read_text())
        for key in merged:
            merged[key] += text.get(key, [])
    return merged


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?\w*", text.strip().lower())
    if not match:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def board_params(path):
    params = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
        if match:
            params[match.group(1).lower()] = spice_number(match.group(2))
    return params


def cell_area(report, cell):
    if not report.is_file():
        return None
    return json.loads(report.read_text()).get("figures", {}).get(f"{cell}.area_um2")


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}".rstrip())
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines


def escape(text):
    return re.sub(r"([\\|*`_])", r"\\\1", text)


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def row_source(row, records, product):
    if row["figure"] in product.model_figures:
        return product.model_note
    return ", ".join(sorted({SOURCES.get(record["netlist"], record["netlist"]) for record in records}))


def printed_value(run, bench, corner, figure):
    """A figure that a bench prints without a row, from its printout at one corner, or None."""
    for name in ("command.log", "run.log"):
        path = run / "spec" / bench / corner / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                key, _, value = line.partition("=")
                if key.strip() == figure:
                    return float(value)
    return None


def printed_rows(product, run, corners):
    body = []
    for bench, figure, about, unit, source in product.printed:
        cells = []
        for corner in corners:
            value = printed_value(run, bench, corner, figure)
            cells.append("" if value is None else f"{value:.4g}")
        body.append([escape(f"{bench}.{figure}"), escape(about), unit] + cells + [source])
    return body


def results_rows(spec_rows, corners, values, product):
    body = []
    for row in spec_rows:
        records = [record for record in values.get(row["name"], []) if record["value"]]
        by_where = {record["where"]: float(record["value"]) for record in records}
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")

        cells = [f"{by_where[corner]:.4g}" if corner in by_where else "" for corner in corners]
        samples = [value for where, value in by_where.items() if " sample " in where]
        spread = ""
        if row.get("samples") and samples:
            spread = f"{min(samples):.4g} to {max(samples):.4g} ({len(samples)} samples)"
        origin = row_source(row, records, product) if records else "not measured"

        body.append([name, limit_text(row), row.get("unit", "")] + cells + [spread, origin])
    return body


def figure_block(name, caption):
    return ["", f".. figure:: figures/{name}", "   :width: 100%", "", f"   {caption}"]


def decibels(values):
    return 20 * np.log10(np.abs(values))


def draw_sp(curves, target, title, prefix, wide_stop, band, legend):
    figure, (wide_axes, band_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for label, colour, wide, narrow in curves:
        for axes, network in ((wide_axes, wide), (band_axes, narrow)):
            freq = network.f / 1e9
            axes.plot(freq, decibels(network.s[:, 1, 0]), color=colour, label=f"{prefix}21 {label}")
            axes.plot(freq, decibels(network.s[:, 0, 0]), color=colour, linestyle="--", label=f"{prefix}11 {label}")
    wide_axes.set_xscale("log")
    wide_axes.set_xlim(0.1, wide_stop)
    wide_axes.set_ylim(-40, 20)
    band_axes.set_xlim(*band)
    band_axes.set_ylim(-35, 20)
    for axes in (wide_axes, band_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("dB")
        axes.grid(True, which="both", alpha=0.3)
    band_axes.legend(fontsize=7, **legend)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def finish(figure, axes, xlabel, ylabel, title, target):
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, alpha=0.3)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target)
    plt.close(figure)


def model_files(folder):
    return [folder / f"{kind}_sp_{mode}.txt" for kind in ("transistor", "model") for mode, _, _ in MODES]


# plots of Ebenor 2.4

def sp_plot(sheet):
    folder = sheet.run / "spec" / "sp" / "tt"
    origin = sheet.origin("sp")
    curves = [(label, colour, sp.read_network(folder / f"sp_{mode}_wide.txt"),
               sp.read_network(folder / f"sp_{mode}_band.txt")) for mode, label, colour in MODES]
    draw_sp(curves, sheet.target("sp"), f"S-parameters at tt, {origin}, {sheet.command}", "S", 10, sheet.product.band,
            {"loc": "lower left"})
    return figure_block(sheet.product.figures["sp"], f"S21 (solid) and S11 (dashed) in both modes at tt, from the "
                                                     f"sp bench of ``{sheet.command}`` ({origin}).")


def noise_plot(sheet):
    folder = sheet.run / "spec" / "noise" / "tt"
    origin = sheet.origin("noise")
    temp_kelvin = sheet.corners["tt"]["temp"] + noise.ZERO_CELSIUS
    table = wrdata.read(folder / "noise.txt")
    freq = table.scale / 1e9
    figure_db = [noise.noise_figure_db(float(density), temp_kelvin) for density in table.require("inoise_spectrum", "real")]

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.axvspan(*sheet.product.band, color="0.9", label="2.400 to 2.4835 GHz")
    axes.plot(freq, figure_db, marker="o" if len(freq) == 1 else None, label="high gain")
    if len(freq) == 1:
        axes.set_xlim(2.29, 2.59)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, "frequency (GHz)", "NF (dB)", f"noise figure at tt, {origin}, {sheet.command}",
           sheet.target("noise"))

    caption = f"Noise figure in high gain at tt, from the noise bench of ``{sheet.command}`` ({origin})."
    if len(freq) == 1:
        caption += " The run swept a single frequency, so the plot shows one point."
    return figure_block(sheet.product.figures["noise"], caption)


def mode_tran_plot(sheet):
    folder = sheet.run / "spec" / "mode_tran" / "tt"
    origin = sheet.origin("mode_tran")
    table = wrdata.read(folder / "mode_tran.txt")
    time = table.scale
    drive, output = table.require("v(vs)", "real"), table.require("v(rfout)", "real")
    tone, cycles = 2.44e9, 12
    starts = np.arange(time[0], time[-1] - cycles / tone, 1e-9)
    gain = [20 * np.log10(2 * tran.tone_amplitude(time, output, start, tone, cycles)
                          / tran.tone_amplitude(time, drive, start, tone, cycles)) for start in starts]
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.plot((starts + cycles / tone / 2) * 1e9, gain)
    finish(figure, axes, "time (ns)", "gain (dB)",
           f"gain through two mode toggles at tt, {origin}, {sheet.command}", sheet.target("mode_tran"))
    return figure_block(sheet.product.figures["mode_tran"], f"Gain through two mode toggles at tt in 5 ns windows, "
                                                            f"from the mode_tran bench of ``{sheet.command}`` "
                                                            f"({origin}).")


def model_plot(sheet):
    folder = sheet.run / "spec" / "model" / "tt"
    origin = sheet.origin("model")
    # a plot left from an earlier run would show a model that this run never simulated
    if not all(path.is_file() for path in model_files(folder)):
        sheet.target("model").unlink(missing_ok=True)
        return ["", "The model bench has not run, so the model is not compared with the transistors here."]

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for mode, label, colour in MODES:
        for kind, style in (("transistor", "-"), ("model", "--")):
            network = sp.read_network(folder / f"{kind}_sp_{mode}.txt")
            kept = (network.f >= 2.3e9) & (network.f <= 2.6e9)
            axes.plot(network.f[kept] / 1e9, 20 * np.log10(np.abs(network.s[kept, 1, 0])),
                      color=colour, linestyle=style, label=f"{kind} {label}")
    axes.set_xlim(2.3, 2.6)
    axes.legend(fontsize=7, loc="center right")
    finish(figure, axes, "frequency (GHz)", "|S21| (dB)",
           f"model against transistors ({origin}) at tt, {sheet.command}", sheet.target("model"))
    return figure_block(sheet.product.figures["model"], f"S21 of the transistors ({origin}, solid) and of the model "
                                                        f"(dashed) in both modes at tt, from the model bench of "
                                                        f"``{sheet.command}``.")


def layout_plot(sheet):
    name = sheet.product.figures["layout"]
    if not sheet.target("layout").is_file():
        raise DatasheetError(f"{sheet.target('layout')} is missing; make layout-plot draws it")
    return figure_block(name, f"The drawn core, from ``make layout-plot`` (``layout/plot_layout.py`` on "
                              f"``build/gds/{sheet.product.core}.gds``).")


# plots of Ebenor 5, from the four-port sweeps in mixed mode

def mixed_sweeps(sheet):
    folder = sheet.run / "spec" / "sp" / "tt"
    return {mode: sp4.mode_networks(folder, mode) for mode, _, _ in MODES}


def sp_differential_plot(sheet):
    origin = sheet.origin("sp")
    sweeps = mixed_sweeps(sheet)
    curves = [(label, colour, sweeps[mode][1][0], sweeps[mode][0][0]) for mode, label, colour in MODES]
    draw_sp(curves, sheet.target("sp"), f"mixed-mode S-parameters at tt, {origin}, {sheet.command}", "Sdd",
            sp4.WIDE_STOP / 1e9, sheet.product.band, {"loc": "center", "ncol": 2})
    return figure_block(sheet.product.figures["sp"], f"Sdd21 (solid) and Sdd11 (dashed) in both modes at tt, over "
                                                     f"the wide sweep (left) and the band (right), from the sp bench "
                                                     f"of ``{sheet.command}`` ({origin}).")


def stability_plot(sheet):
    origin = sheet.origin("sp")
    sweeps = mixed_sweeps(sheet)
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for mode, label, colour in MODES:
        wide_dd, wide_cc = sweeps[mode][1]
        for network, kind, style in ((wide_dd, "Sdd", "-"), (wide_cc, "Scc", "--")):
            kept = network.f >= sp4.WIDE_START
            k = network.stability[kept]
            axes.plot(network.f[kept] / 1e9, np.where(np.isfinite(k), k, np.nan), color=colour, linestyle=style,
                      label=f"{kind} {label}")
    axes.axhline(1, color="black", linewidth=0.8)
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlim(sp4.WIDE_START / 1e9, sp4.WIDE_STOP / 1e9)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, "frequency (GHz)", "Rollett K", f"stability at tt, {origin}, {sheet.command}",
           sheet.target("stability"))
    return figure_block(sheet.product.figures["stability"], f"Rollett K of Sdd (solid) and of Scc (dashed) in both "
                                                            f"modes at tt from 0.1 to 20 GHz, from the sp bench of "
                                                            f"``{sheet.command}`` ({origin}). The black line is "
                                                            f"K = 1.")


def noise_differential_plot(sheet):
    folder = sheet.run / "spec" / "noise" / "tt"
    origin = sheet.origin("noise")
    temp_kelvin = sheet.corners["tt"]["temp"] + noise.ZERO_CELSIUS
    table = noise.read_table(folder)
    freq = np.array(noise_diff.FREQUENCIES)
    figure_db = [noise.noise_figure_db(noise.density_at(table, point), temp_kelvin, noise_diff.SOURCE_RESISTANCE)
                 for point in freq]

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.axvspan(*sheet.product.band, color="0.9", label="5.15 to 5.85 GHz")
    axes.plot(freq / 1e9, figure_db, marker="o", label="high gain")
    axes.set_xlim(5.0, 6.0)
    axes.legend(fontsize=7, loc="lower right")
    finish(figure, axes, "frequency (GHz)", "NF (dB)", f"noise figure at tt, {origin}, {sheet.command}",
           sheet.target("noise"))
    return figure_block(sheet.product.figures["noise"], f"Differential noise figure in high gain at tt at 5.15, 5.50 "
                                                        f"and 5.85 GHz with a 100 ohm source, from the noise bench of "
                                                        f"``{sheet.command}`` ({origin}).")


def model_differential_plot(sheet):
    folder = sheet.run / "spec" / "model" / "tt"
    origin = sheet.origin("model")
    if not all(path.is_file() for path in model_files(folder)):
        sheet.target("model").unlink(missing_ok=True)
        return ["", "The model bench has not run, so the model is not compared with the transistors here."]

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for mode, label, colour in MODES:
        # the transistors' line is wide and pale, so the model's dashes stay visible where the two agree
        for kind, style in (("transistor", {"linewidth": 4, "alpha": 0.4}), ("model", {"linestyle": "--"})):
            sdd, _ = sp4.mixed_mode(sp.read_network(folder / f"{kind}_sp_{mode}.txt", 4))
            axes.plot(sdd.f / 1e9, decibels(sdd.s[:, 1, 0]), color=colour, label=f"{kind} {label}", **style)
    axes.set_xlim(5.0, 6.0)
    axes.legend(fontsize=7, loc="center", ncol=2)
    finish(figure, axes, "frequency (GHz)", "|Sdd21| (dB)",
           f"model against transistors ({origin}) at tt, {sheet.command}", sheet.target("model"))
    return figure_block(sheet.product.figures["model"], f"Sdd21 of the transistors ({origin}, wide) and of the model "
                                                        f"(dashed) in both modes at tt, from the model bench of "
                                                        f"``{sheet.command}``.")


PRODUCTS = {
    "ebenor": Product(
        name="ebenor",
        title="Ebenor datasheet",
        description=(
            "Ebenor is a 2.4 GHz low-noise amplifier IP for Bluetooth and IEEE 802.11 receivers on IHP SG13G2, "
            "built from sg13_lv devices on a 1.2 V supply. It has a high-gain mode and a low-gain step of about "
            "10 dB, selected by the mode pin, and drives a mixer input of 250 fF. The coils Lg, Ls and Ld are "
            "placed outside the IP."),
        config="signoff/ebenor.toml",
        limits="signoff/ebenor.limits.toml",
        run="build/signoff/ebenor",
        core_run="ebenor_core",
        output="datasheet.rst",
        band=(2.400, 2.4835),
        ports=(
            ("rfin", "input", "AC, 0 V through Lg", "RF pad after the external Lg, with the diodes of rf_esd to vdd and vss"),
            ("src", "return", "0 V through Ls", "source of the input device, to the external Ls"),
            ("ld", "output", "vdd through Ld", "load node, to the external Ld, which returns at the IP's vdd pin"),
            ("rfout", "output", "AC-coupled", "drives 50 ohm and the 250 fF mixer input"),
            ("mode", "input", "CMOS, 0 to vdd", "vdd selects high gain, 0 the low-gain step"),
            ("en", "input", "CMOS, 0 to vdd", "vdd runs the amplifier, 0 powers it down"),
            ("iref", "input", "sinks 100 uA near 0.55 V", "reference current for the bias mirror"),
            ("vdd", "supply", "1.08 to 1.32 V", "supply, through a bond wire in the receiver"),
            ("vss", "supply", "0 V", "ground and substrate, through a bond wire; the mixer returns here"),
        ),
        board="benches/board.spice",
        coil="spice/coil_q10.spice",
        application_intro=(
            "The coils are modelled with Q = 10 at 2.44 GHz (``{coil}``), and their values are read from "
            "``{board_name}``, the circuit around the IP in every bench."),
        application_rows=(
            ("Lg", "{lg} nH", "RF port to rfin"),
            ("Ls", "{ls} nH", "src to ground"),
            ("Ld", "{ld} nH", "ld to the IP's vdd pin"),
            ("reference", "100 uA", "sunk by iref"),
            ("mode and enable drivers", "CMOS gates on vdd (sg13g2_inv_1 in the benches)", "mode, en"),
            ("load", "50 ohm and 250 fF", "rfout to the IP's vss"),
            ("bond wires in the chip rows", "1 nH in series with 0.05 ohm", "vdd and vss pins to the package"),
        ),
        application_notes=(
            "Ld must return at the IP's own vdd pin, as a coil beside the IP would, so that the load tank "
            "closes on one node. In the receiver the vdd and vss pins each reach the package through a bond "
            "wire of about 1 nH, and the mixer that rfout drives returns to the IP's vss. The rows named "
            "``*_chip`` judge that case with 1 nH in series with 0.05 ohm on each supply pin "
            "(``benches/sp_chip.spice``). A test chip whose output goes to a 50 ohm instrument on the board's "
            "ground is potentially unstable with such wires (doc/outside_ci.rst), so its probe grounds must be "
            "taken at the IP's vss. rfin carries the kit's diodevdd_2kv and diodevss_2kv in the pad cell "
            "rf_esd, which adds about 85 fF at rfin. The supply clamp that completes the protection belongs "
            "to the chip.",
        ),
        sections=(),
        core="ebenor_lna",
        joined="ebenor_ip",
        pads="its pad cell",
        figures={"sp": "sp_tt.png", "noise": "nf_tt.png", "mode_tran": "mode_tran_tt.png", "model": "model_tt.png",
                 "layout": "layout.png"},
        # figures of the model itself; the 1 dB points come from the transistor record of the same bench
        model_figures=frozenset({"model.s21_err_db", "model.iip3_hg_dbm", "model.iip3_lg_dbm"}),
        model_note="model",
        touchstone=(
            "Touchstone files of both modes at the four corners are made with ``make touchstone`` from the "
            "extracted sp bench (``build/touchstone/ebenor_lna_CORNER_MODE.s2p``, port 1 the board input ahead "
            "of Lg and port 2 rfout with its 250 fF load, 50 ohm). They are generated and not committed."),
        plots=(sp_plot, noise_plot, mode_tran_plot, model_plot, layout_plot),
    ),
    "ebenor5": Product(
        name="ebenor5",
        title="Ebenor 5 datasheet",
        description=(
            "Ebenor 5 is a differential low-noise amplifier IP for the 5.15 to 5.85 GHz band of IEEE 802.11 "
            "receivers on IHP SG13G2, built from sg13_lv devices on a 1.2 V supply. It is the differential "
            "version of Ebenor 2.4, with two pseudo-differential halves and one bias mirror. It has a high-gain "
            "mode and a low-gain step of about 10 dB, selected by the mode pin, and each output drives a mixer "
            "input of 250 fF. The coils Lg, Ls and Ld of both halves are placed outside the IP."),
        config="signoff/ebenor5.toml",
        limits="signoff/ebenor5.limits.toml",
        run="build/signoff/ebenor5",
        core_run="ebenor5_core",
        output="ebenor5_datasheet.rst",
        band=(5.15, 5.85),
        ports=(
            ("rfin_p, rfin_n", "input", "AC, 0 V through Lg",
             "RF pads after the external Lg of each half, each with the diodes of an rf_esd cell to vdd and vss"),
            ("src_p, src_n", "return", "0 V through Ls", "sources of the input devices, each to its own external Ls"),
            ("ld_p, ld_n", "output", "vdd through Ld",
             "load nodes, each to its own external Ld, which returns at the IP's vdd pin"),
            ("rfout_p, rfout_n", "output", "AC-coupled", "each drives 50 ohm and the 250 fF mixer input"),
            ("mode", "input", "CMOS, 0 to vdd", "vdd selects high gain, 0 the low-gain step"),
            ("en", "input", "CMOS, 0 to vdd", "vdd runs the amplifier, 0 powers it down"),
            ("iref", "input", "sinks 100 uA near 0.59 V", "reference current for the bias mirror of both halves"),
            ("vdd", "supply", "1.08 to 1.32 V", "supply, through a bond wire in the receiver"),
            ("vss", "supply", "0 V", "ground and substrate, through a bond wire, and the return of the mixer"),
        ),
        board="benches/ebenor5/board.spice",
        coil="spice/ebenor5/coil_q10_5g5.spice",
        application_intro=(
            "The coils are modelled with Q = 10 at 5.50 GHz (``{coil}``), and their values are read from "
            "``{board}``, the circuit around the IP in every bench. Each half has its own Lg, Ls and Ld. The "
            "benches drive the inputs from 50 ohm each (100 ohm differential), as an external balun would."),
        application_rows=(
            ("Lg", "{lg} nH a half", "RF ports to rfin_p and rfin_n"),
            ("Ls", "{ls} nH a half", "src_p and src_n to ground"),
            ("Ld", "{ld} nH a half", "ld_p and ld_n to the IP's vdd pin"),
            ("reference", "100 uA", "sunk by iref"),
            ("mode and enable drivers", "CMOS gates on vdd (sg13g2_inv_1 in the benches)", "mode, en"),
            ("load", "50 ohm and 250 fF on each output", "rfout_p and rfout_n to the IP's vss"),
            ("bond wires in the chip rows", "1 nH in series with 0.05 ohm", "vdd and vss pins to the package"),
            ("pad cells", "two rf_esd, inside ebenor5_ip", "rfin_p and rfin_n to vdd and vss"),
        ),
        application_notes=(
            "Both Ld must return at the IP's own vdd pin, as coils beside the IP would, so that each load tank "
            "closes on one node. With the coils returned to the board's supply instead, the wire voltage between "
            "the two nodes drives the tanks and the common mode can oscillate near 5 GHz. In the receiver the "
            "vdd and vss pins each reach the package through a bond wire of about 1 nH, and the mixer that the "
            "outputs drive returns to the IP's vss. The rows named ``*_chip`` judge that case with 1 nH in "
            "series with 0.05 ohm on each supply pin (``benches/ebenor5/sp_chip.spice``), and they include the "
            "stability of the common mode (Scc). On a test chip whose outputs go to 50 ohm instruments on the "
            "board's ground, the common mode in high gain is potentially unstable with such wires "
            "(doc/ebenor5_design.rst), so the probe grounds must be taken at the IP's vss.",
            "The joined top ebenor5_ip places the pad cell rf_esd at rfin_p and at rfin_n. Each carries the "
            "kit's diodevdd_2kv and diodevss_2kv and adds about 85 fF at its input. The supply clamp that "
            "completes the protection belongs to the chip.",
        ),
        sections=(
            ("Power-down", (
                "With en at vss the amplifier is powered down. A switch then holds iref within a few millivolts "
                "of vss, which takes the gates of both input devices and of both output sinks to vss. The "
                "off_current and wake_up rows come from the enable bench (``benches/ebenor5/enable.spice``), "
                "where the board's kit inverter drives en. Both load coils return at the vdd pin, so "
                "off_current includes the leakage that flows through them into the core.",
                "At ff and 85 C with bcs passives, a crossing outside the corners of the rows, the off current "
                "exceeds 1 uA: 1.12 uA at 1.08 V and 1.29 uA at 1.32 V (``make enable-crossings5``). This case "
                "is listed in ``signoff/pending``.",
            )),
        ),
        core="ebenor5_lna",
        joined="ebenor5_ip",
        pads="its two pad cells",
        figures={"sp": "ebenor5_sp_tt.png", "stability": "ebenor5_k_tt.png", "noise": "ebenor5_nf_tt.png",
                 "model": "ebenor5_model_tt.png", "layout": "ebenor5_layout.png"},
        model_figures=frozenset({"model.s21_err_db", "model.iip3_hg_dbm", "model.iip3_lg_dbm"}),
        model_note="model (differential signals only, no mismatch)",
        printed=(("model", "iip3_lg_dbm", "differential input third-order intercept in low gain, tones at 5.500 "
                  "and 5.501 GHz, on the model", "dBm", "model (differential signals only, no mismatch)"),),
        touchstone=(
            "Touchstone files of both modes at the four corners are made with ``make touchstone`` from the "
            "extracted sp bench (``build/touchstone/ebenor5_lna_CORNER_MODE.s4p``, single-ended with the ports in "
            "the order in_p, in_n, out_p, out_n, 50 ohm each). The mixed-mode parameters follow from "
            "scikit-rf's ``se2gmm(p=2)``. They are generated and not committed."),
        plots=(sp_differential_plot, stability_plot, noise_differential_plot, model_differential_plot, layout_plot),
    ),
}


def datasheet(product, run, out, report):
    check_product(product)
    command = f"signoff run {product.config}"
    merged = load_config(product)
    corners = {corner["name"]: corner for corner in merged["corner"]}
    names = list(corners)
    values = read_values(run / "spec" / "values.csv")
    generator = "doc/datasheet.py" + ("" if product.name == "ebenor" else f" --product {product.name}")

    lines = [
        f".. generated by {generator} from {run}, the last ``{command}``; do not edit",
        "",
        product.title,
        "=" * len(product.title),
        "",
        product.description,
        "",
        "Performance",
        "-----------",
        "",
        f"Every figure comes from ``{command}`` with the application circuit below, at these corners:",
        "",
    ]
    lines += list_table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                        [[name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}"]
                         for name, corner in corners.items()])
    lines += [
        "",
        "The source column names what was simulated: the extracted layout or the schematic of the core, or "
        "the behavioural model, as the run labelled each row. A corner is left blank where the row is "
        "stated at fewer corners. Stretch rows gate nothing, and a row that is not measured has no bench "
        "yet and is listed in ``signoff/pending``.",
        "",
    ]
    lines += list_table(["Row", "Limit", "Unit"] + names + ["Mismatch", "Source"],
                        results_rows(merged["spec"], names, values, product))
    if product.printed:
        lines += ["", "These figures are printed by the same run for the datasheet and judged by no row.", ""]
        lines += list_table(["Figure", "Definition", "Unit"] + names + ["Source"], printed_rows(product, run, names))
    lines += ["", "The rows are defined as follows.", ""]
    lines += list_table(["Row", "Definition"], [[row["name"], escape(row.get("about", ""))] for row in merged["spec"]])

    area, joined = cell_area(report, product.core), cell_area(report, product.joined)
    lines += [""]
    if area is None or joined is None:
        lines += [f"The area of the drawn core is not known, because ``{report}`` is missing or lacks it."]
    else:
        lines += [f"The drawn core measures {area:,.0f} um2 without the coils, and with {product.pads} the joined "
                  f"top {product.joined} measures {joined:,.0f} um2 (``{report}``)."]

    lines += ["", "Ports", "-----", ""]
    lines += list_table(["Port", "Direction", "Level", "Use"], [list(port) for port in product.ports])
    lines += ["", f"An xschem symbol of {product.joined} is in ``xschem/{product.joined}.sym`` (doc/views.rst)."]

    board = ROOT / product.board
    nanohenry = {name: f"{value * 1e9:g}" for name, value in board_params(board).items()}
    lines += ["", "Application circuit", "-------------------", "",
              product.application_intro.format(coil=product.coil, board=product.board, board_name=board.name), ""]
    lines += list_table(["Part", "Value", "Connection"],
                        [[part, value.format(**nanohenry), connection]
                         for part, value, connection in product.application_rows])
    for paragraph in product.application_notes:
        lines += ["", paragraph]
    lines += ["", product.touchstone]

    for heading, paragraphs in product.sections:
        lines += ["", heading, "-" * len(heading)]
        for paragraph in paragraphs:
            lines += ["", paragraph]

    lines += ["", "Plots", "-----"]
    sheet = Sheet(product, run, out, command, corners, run_sources(merged["spec"], values, product.model_figures))
    for plot in product.plots:
        lines += plot(sheet)
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--product", choices=sorted(PRODUCTS), default="ebenor")
    parser.add_argument("--run", help="folder of the product's signoff run (default: the product's build/signoff/NAME)")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--core", help="report.json of the core's run (default: the core's folder beside --run)")
    options = parser.parse_args()

    product = PRODUCTS[options.product]
    run, out = Path(options.run or product.run), Path(options.out)
    report = Path(options.core) if options.core else run.parent / product.core_run / "report.json"
    (out / "figures").mkdir(parents=True, exist_ok=True)
    try:
        text = datasheet(product, run, out, report)
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
    (out / product.output).write_text(text)


if __name__ == "__main__":
    main()
