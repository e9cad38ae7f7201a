#!/usr/bin/env python3
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from measure import noise, sp, tran, wrdata  # noqa: E402

# the core is configured from its extraction (parasitics = "c") and the kit inverters from the kit's netlist
SOURCES = {"schematic": "schematic", "configured": "extracted layout"}
# figures of the model itself; the 1 dB points come from the transistor record of the same bench
MODEL_FIGURES = {"model.s21_err_db", "model.iip3_hg_dbm", "model.iip3_lg_dbm"}
BAND = (2.400, 2.4835)
MODES = (("hg", "high gain", "tab:blue"), ("lg", "low gain", "tab:orange"))
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

PORTS = [
    ("rfin", "input", "AC, 0 V through Lg", "RF pad after the external Lg, with the diodes of rf_esd to vdd and vss"),
    ("src", "return", "0 V through Ls", "source of the input device, to the external Ls"),
    ("ld", "output", "vdd through Ld", "load node, to the external Ld, which returns at the IP's vdd pin"),
    ("rfout", "output", "AC-coupled", "drives 50 ohm and the 250 fF mixer input"),
    ("mode", "input", "CMOS, 0 to vdd", "vdd selects high gain, 0 the low-gain step"),
    ("en", "input", "CMOS, 0 to vdd", "vdd runs the amplifier, 0 powers it down"),
    ("iref", "input", "sinks 100 uA near 0.55 V", "reference current for the bias mirror"),
    ("vdd", "supply", "1.08 to 1.32 V", "supply, through a bond wire in the receiver"),
    ("vss", "supply", "0 V", "ground and substrate, through a bond wire; the mixer returns here"),
]

DESCRIPTION = (
    "Ebenor is a 2.4 GHz low-noise amplifier IP for Bluetooth and IEEE 802.11 receivers on IHP SG13G2, "
    "built from sg13_lv devices on a 1.2 V supply. It has a high-gain mode and a low-gain step of about "
    "10 dB, selected by the mode pin, and drives a mixer input of 250 fF. The coils Lg, Ls and Ld are "
    "placed outside the IP."
)


def run_sources(spec_rows, values):
    """{(bench, where): source of the transistors} as the run labelled each row's netlist."""
    found = {}
    for row in spec_rows:
        if row["figure"] in MODEL_FIGURES:
            continue
        bench = row["figure"].split(".")[0]
        for record in values.get(row["name"], []):
            found.setdefault((bench, record["where"]), set()).add(SOURCES.get(record["netlist"], record["netlist"]))
    return {key: ", ".join(sorted(labels)) for key, labels in found.items()}


def load_config(config):
    merged = {"spec": [], "corner": []}
    for path in (config.parent / "ebenor.limits.toml", config):
        text = tomllib.loads(path.read_text())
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


def cell_area(report, cell="ebenor_lna"):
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


def row_source(row, records):
    labels = {"model" if row["figure"] in MODEL_FIGURES else SOURCES.get(record["netlist"], record["netlist"])
              for record in records}
    return ", ".join(sorted(labels))


def results_rows(spec_rows, corners, values):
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
        origin = row_source(row, records) if records else "not measured"

        body.append([name, limit_text(row), row.get("unit", "")] + cells + [spread, origin])
    return body


def figure_block(name, caption):
    return ["", f".. figure:: figures/{name}", "   :width: 100%", "", f"   {caption}"]


def plot_sp(folder, target, command, origin):
    figure, (wide_axes, band_axes) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for mode, label, colour in MODES:
        for axes, sweep in ((wide_axes, "wide"), (band_axes, "band")):
            network = sp.read_network(folder / f"sp_{mode}_{sweep}.txt")
            freq = network.f / 1e9
            axes.plot(freq, 20 * np.log10(np.abs(network.s[:, 1, 0])), color=colour, label=f"S21 {label}")
            axes.plot(freq, 20 * np.log10(np.abs(network.s[:, 0, 0])), color=colour, linestyle="--", label=f"S11 {label}")
    wide_axes.set_xscale("log")
    wide_axes.set_xlim(0.1, 10)
    wide_axes.set_ylim(-40, 20)
    band_axes.set_xlim(*BAND)
    band_axes.set_ylim(-35, 20)
    for axes in (wide_axes, band_axes):
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel("dB")
        axes.grid(True, which="both", alpha=0.3)
    band_axes.legend(fontsize=7, loc="lower left")
    figure.suptitle(f"S-parameters at tt, {origin}, {command}", fontsize=9)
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


def plot_noise(folder, target, command, origin, temp_kelvin):
    table = wrdata.read(folder / "noise.txt")
    freq = table.scale / 1e9
    figure_db = [noise.noise_figure_db(float(density), temp_kelvin) for density in table.require("inoise_spectrum", "real")]

    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    axes.axvspan(*BAND, color="0.9", label="2.400 to 2.4835 GHz")
    axes.plot(freq, figure_db, marker="o" if len(freq) == 1 else None, label="high gain")
    if len(freq) == 1:
        axes.set_xlim(2.29, 2.59)
    axes.legend(fontsize=7, loc="upper right")
    finish(figure, axes, "frequency (GHz)", "NF (dB)", f"noise figure at tt, {origin}, {command}", target)
    return len(freq)


def plot_mode_tran(folder, target, command, origin):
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
           f"gain through two mode toggles at tt, {origin}, {command}", target)


def model_files(folder):
    return [folder / f"{kind}_sp_{mode}.txt" for kind in ("transistor", "model") for mode, _, _ in MODES]


def plot_model(folder, target, command, origin):
    origin = f"transistors ({origin})"
    figure, axes = plt.subplots(figsize=(6, 2.8), dpi=100)
    for mode, label, colour in MODES:
        for kind, style in (("transistor", "-"), ("model", "--")):
            network = sp.read_network(folder / f"{kind}_sp_{mode}.txt")
            kept = (network.f >= 2.3e9) & (network.f <= 2.6e9)
            axes.plot(network.f[kept] / 1e9, 20 * np.log10(np.abs(network.s[kept, 1, 0])),
                      color=colour, linestyle=style, label=f"{kind} {label}")
    axes.set_xlim(2.3, 2.6)
    axes.legend(fontsize=7, loc="center right")
    finish(figure, axes, "frequency (GHz)", "|S21| (dB)", f"model against {origin} at tt, {command}", target)


def write_plots(run, out, command, corners, sources):
    spec = run / "spec"
    blocks = []

    def origin(bench):
        return sources.get((bench, "tt"), "source not recorded")

    folder = spec / "sp" / "tt"
    plot_sp(folder, out / "figures" / "sp_tt.png", command, origin("sp"))
    blocks += figure_block("sp_tt.png", f"S21 (solid) and S11 (dashed) in both modes at tt, from the sp bench of "
                                        f"``{command}`` ({origin('sp')}).")

    folder = spec / "noise" / "tt"
    points = plot_noise(folder, out / "figures" / "nf_tt.png", command, origin("noise"),
                        corners["tt"]["temp"] + noise.ZERO_CELSIUS)
    caption = f"Noise figure in high gain at tt, from the noise bench of ``{command}`` ({origin('noise')})."
    if points == 1:
        caption += " The run swept a single frequency, so the plot shows one point."
    blocks += figure_block("nf_tt.png", caption)

    folder = spec / "mode_tran" / "tt"
    plot_mode_tran(folder, out / "figures" / "mode_tran_tt.png", command, origin("mode_tran"))
    blocks += figure_block("mode_tran_tt.png", f"Gain through two mode toggles at tt in 5 ns windows, from the "
                                               f"mode_tran bench of ``{command}`` ({origin('mode_tran')}).")

    # a plot left from an earlier run would show a model that this run never simulated
    folder = spec / "model" / "tt"
    target = out / "figures" / "model_tt.png"
    if all(path.is_file() for path in model_files(folder)):
        plot_model(folder, target, command, origin("model"))
        blocks += figure_block("model_tt.png", f"S21 of the transistors ({origin('model')}, solid) and of the model "
                                               f"(dashed) in both modes at tt, from the model bench of ``{command}``.")
    else:
        target.unlink(missing_ok=True)
        blocks += ["", "The model bench has not run, so the model is not compared with the transistors here."]

    blocks += figure_block("layout.png", "The drawn core, from ``make layout-plot`` "
                                         "(``layout/plot_layout.py`` on ``build/gds/ebenor_lna.gds``).")
    return blocks


def datasheet(config, run, out, report, board):
    command = f"signoff run {config}"
    merged = load_config(config)
    corners = {corner["name"]: corner for corner in merged["corner"]}
    names = list(corners)
    values = read_values(run / "spec" / "values.csv")

    lines = [
        f".. generated by doc/datasheet.py from {run}, the last ``{command}``; do not edit",
        "",
        "Ebenor datasheet",
        "================",
        "",
        DESCRIPTION,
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
                        results_rows(merged["spec"], names, values))
    lines += ["", "The rows are defined as follows.", ""]
    lines += list_table(["Row", "Definition"], [[row["name"], escape(row.get("about", ""))] for row in merged["spec"]])

    area, joined = cell_area(report), cell_area(report, "ebenor_ip")
    lines += [""]
    if area is None or joined is None:
        lines += [f"The area of the drawn core is not known, because ``{report}`` is missing or lacks it."]
    else:
        lines += [f"The drawn core measures {area:,.0f} um2 without the coils, and with its pad cell the joined "
                  f"top ebenor_ip measures {joined:,.0f} um2 (``{report}``)."]

    lines += ["", "Ports", "-----", ""]
    lines += list_table(["Port", "Direction", "Level", "Use"], [list(port) for port in PORTS])

    params = board_params(board)
    lines += ["", "Application circuit", "-------------------", "",
              "The coils are modelled with Q = 10 at 2.44 GHz (``spice/coil_q10.spice``), and their values are "
              f"read from ``{board.name}``, the circuit around the IP in every bench.", ""]
    lines += list_table(["Part", "Value", "Connection"], [
        ["Lg", f"{params['lg'] * 1e9:g} nH", "RF port to rfin"],
        ["Ls", f"{params['ls'] * 1e9:g} nH", "src to ground"],
        ["Ld", f"{params['ld'] * 1e9:g} nH", "ld to the IP's vdd pin"],
        ["reference", "100 uA", "sunk by iref"],
        ["mode and enable drivers", "CMOS gates on vdd (sg13g2_inv_1 in the benches)", "mode, en"],
        ["load", "50 ohm and 250 fF", "rfout to the IP's vss"],
        ["bond wires in the chip rows", "1 nH in series with 0.05 ohm", "vdd and vss pins to the package"],
    ])

    lines += ["", "Ld must return at the IP's own vdd pin, as a coil beside the IP would, so that the load tank "
              "closes on one node. In the receiver the vdd and vss pins each reach the package through a bond "
              "wire of about 1 nH, and the mixer that rfout drives returns to the IP's vss. The rows named "
              "``*_chip`` judge that case with 1 nH in series with 0.05 ohm on each supply pin "
              "(``benches/sp_chip.spice``). A test chip whose output goes to a 50 ohm instrument on the board's "
              "ground is potentially unstable with such wires (doc/outside_ci.rst), so its probe grounds must be "
              "taken at the IP's vss. rfin carries the kit's diodevdd_2kv and diodevss_2kv in the pad cell "
              "rf_esd, which adds about 85 fF at rfin. The supply clamp that completes the protection belongs "
              "to the chip.",
              "",
              "Touchstone files of both modes at the four corners are made with ``make touchstone`` from the "
              "extracted sp bench (``build/touchstone/ebenor_lna_CORNER_MODE.s2p``). They are generated and not "
              "committed."]

    lines += ["", "Plots", "-----"]
    lines += write_plots(run, out, command, corners, run_sources(merged["spec"], values))
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/ebenor.toml")
    parser.add_argument("--run", default="build/signoff/ebenor")
    parser.add_argument("--out", default="doc")
    parser.add_argument("--core", help="report.json of the core's run (default: ebenor_core beside --run)")
    parser.add_argument("--board", default=str(ROOT / "benches" / "board.spice"))
    options = parser.parse_args()

    config, run, out = Path(options.config), Path(options.run), Path(options.out)
    report = Path(options.core) if options.core else run.parent / "ebenor_core" / "report.json"
    (out / "figures").mkdir(parents=True, exist_ok=True)
    (out / "datasheet.rst").write_text(datasheet(config, run, out, report, Path(options.board)))


if __name__ == "__main__":
    main()
