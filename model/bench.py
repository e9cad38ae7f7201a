import json
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import wrdata
from measure.sp import read_network
from measure.twotone import iip3_dbm
from model import fit

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STDCELLS = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ROOT / "build/veriloga/ebenor_lna.osdi"

POINTS = (2.400e9, 2.4835e9)
# each mode's own record: levels up to fit.CUBIC_TOP_DBM for its cubic, then 3 dB steps past its
# 1 dB point (about -18 dBm in high gain and -7 dBm in low gain at tt on the schematic)
# the low-gain record ends at -5 dBm, because at -4 dBm it stopped at ff_cold on a too small step at the mode pin
LEVELS_DBM = {
    "hg": (-55, -40, -36, -33, -30, -27, -24, -21, -18, -15),
    "lg": (-40, -30, -24, -13, -10, -7, -5),
}
# the gain settles within 0.01 dB some 2 ns after a step, so a level holds for 6 ns and its
# last 8 cycles are read; past the cubic the bias still drifts, and low gain's 1 dB point moved by
# 0.11 dB at ff_cold against 12 ns holds, so those levels of low gain hold for 8 ns
SEGMENT = 6e-9
LONG_SEGMENT = {"hg": 6e-9, "lg": 8e-9}
READ_CYCLES = 8


def holds(mode):
    return [SEGMENT if level <= fit.CUBIC_TOP_DBM else LONG_SEGMENT[mode] for level in LEVELS_DBM[mode]]
TONE_DBM = -35


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench from signoff")
    return value


def joined_top(path=ROOT / "spice/ebenor_ip.spice", name="ebenor_ip"):
    """The joined top's subcircuit alone, since its file also includes the schematics of its leaf cells."""
    lines = path.read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {name} "))
    stop = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    return "\n".join(lines[start:stop + 1])


def transistor_head(title):
    return "\n".join([
        f"* {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/coil_q10.spice'}",
        joined_top(),
        f".include {ROOT / 'benches/board.spice'}",
        "vsupply vdd 0 dc {vdd}",
        "",
    ])


def model_head(title, parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([
        f"* {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".model lna ebenor_lna {values}",
        "vsupply vdd 0 dc {vdd}",
        "nlna rfport rfout mode vdd 0 lna",
        "",
    ])


def control(*lines, osdi=False):
    body = [".control", f"pre_osdi {OSDI}"] if osdi else [".control"]
    return "\n".join(body + ["set wr_singlescale", "set wr_vecnames", *lines, ".endc", ".end", ""])


def sp_lines(prefix, mode_on, mode_off):
    lines = []
    for mode, command in (("hg", mode_on), ("lg", mode_off)):
        lines += [command,
                  "sp lin 61 2.3e9 2.6e9",
                  f"wrdata {prefix}_sp_{mode}.txt s_1_1 s_2_1 s_1_2 s_2_2",
                  f"sp lin 2 {POINTS[0]:.6g} {POINTS[1]:.6g}",
                  f"wrdata {prefix}_points_{mode}.txt s_1_1 s_2_1 s_1_2 s_2_2"]
    return lines


def transistor_decks():
    ports = "\n".join([
        ".csparam supply = {vdd}",
        "vdrive drive 0 dc 0",
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
        "cmixer rfout 0 250f",
        "xboard in rfout drive mode 0 en vdd vdd 0 0 board",
    ])
    # the board's inverter drives mode, so drive low selects high gain
    sp = transistor_head("transistor s-parameters, 2.3 to 2.6 GHz") + ports + "\n" + control(
        *sp_lines("transistor", "alter vdrive dc = 0", "alter vdrive dc = supply"))

    noise = transistor_head("transistor output noise at 2.44 GHz") + "\n".join([
        ".csparam supply = {vdd}",
        "vdrive drive 0 dc 0",
        "vsource source 0 dc 0 ac 1",
        "rsource source in 50",
        "cmixer rfout 0 250f",
        "rload rfout 0 50 noisy=0",
        "xboard in rfout drive mode 0 en vdd vdd 0 0 board",
        "",
    ]) + control("noise v(rfout) vsource lin 1 2.44e9 2.44e9", "wrdata transistor_noise_hg.txt onoise_spectrum",
                 "alter vdrive dc = supply",
                 "noise v(rfout) vsource lin 1 2.44e9 2.44e9", "wrdata transistor_noise_lg.txt onoise_spectrum")

    decks = {"transistor_sp": sp, "transistor_noise": noise}
    for mode, drive in (("hg", "0"), ("lg", "{vdd}")):
        levels = LEVELS_DBM[mode]
        ends = np.cumsum(holds(mode))
        steps = []
        for index, level in enumerate(levels):
            amplitude = fit.emf_amplitude(level)
            start = ends[index - 1] + 0.5e-9 if index else 0.0
            steps += [f"{start:.6g}", f"{amplitude:.6g}", f"{ends[index]:.6g}", f"{amplitude:.6g}"]
        title = {"hg": "high", "lg": "low"}[mode]
        decks[f"transistor_compression_{mode}"] = transistor_head(
            f"transistor single-tone compression in {title} gain") + "\n".join([
                f"vdrive drive 0 dc {drive}",
                f"vlevel level 0 pwl({' '.join(steps)})",
                "bsource vs 0 v = v(level) * sin(2 * pi * 2.44e9 * time)",
                "rsource vs in 50",
                "cmixer rfout 0 250f",
                "rload rfout 0 50",
                "xboard in rfout drive mode 0 en vdd vdd 0 0 board",
                "",
            ]) + control(f"tran 10p {ends[-1]:.6g} 0 10p",
                         f"wrdata transistor_compression_{mode}.txt v(vs) v(rfout)")
    return decks


def model_decks(parameters):
    supply = environment("SIGNOFF_VDD")
    sp = model_head("model s-parameters", parameters) + "\n".join([
        f"vmode mode 0 dc {supply}",
        "vport1 rfport 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
        "cmixer rfout 0 250f",
        "",
    ]) + control(*sp_lines("model", f"alter vmode dc = {supply}", "alter vmode dc = 0"), osdi=True)

    tone = fit.emf_amplitude(TONE_DBM) / 2
    twotone = model_head("model two-tone in both modes", parameters) + "\n".join([
        f"vmode mode 0 dc {supply}",
        f"vlower vs upper dc 0 sin(0 {tone:.6g} 2.440e9)",
        f"vupper upper 0 dc 0 sin(0 {tone:.6g} 2.441e9)",
        "rsource vs rfport 50",
        "cmixer rfout 0 250f",
        "rload rfout 0 50",
        "",
    ]) + control("tran 10p 1.05u 0 10p", "wrdata model_twotone_hg.txt v(vs) v(rfout)",
                 "alter vmode dc = 0",
                 "tran 10p 1.05u 0 10p", "wrdata model_twotone_lg.txt v(vs) v(rfout)", osdi=True)
    return {"model_sp": sp, "model_twotone": twotone}


def simulate(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    text = log.read_text(errors="replace")
    failed = [line for line in text.splitlines()
              if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit code {result.returncode}"
        raise BenchError(f"{deck.name}: {reason}; see {log}")


def noise_density(path):
    table = wrdata.read(path)
    values = table.require("onoise_spectrum", "real")
    if len(values) != 1:
        raise BenchError(f"{path}: expected one noise point, found {len(values)}")
    return float(values[0])


def s21_points(folder, prefix, mode):
    network = read_network(folder / f"{prefix}_points_{mode}.txt")
    for target, found in zip(POINTS, network.f):
        if abs(found - target) > 1e3:
            raise BenchError(f"{prefix}_points_{mode}.txt: no point at {target / 1e9:.4f} GHz")
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def compression_fits(folder, modes):
    """Fit each mode's cubic from its own compression record into modes, and return its 1 dB point."""
    points = {}
    for mode in fit.MODES:
        levels = LEVELS_DBM[mode]
        name = f"transistor_compression_{mode}.txt"
        record = wrdata.read(folder / name)
        try:
            gains = fit.compression_gains(record.scale, record.require("v(vs)", "real"),
                                          record.require("v(rfout)", "real"), holds(mode), len(levels),
                                          cycles=READ_CYCLES)
            cubic, points[mode] = fit.mode_compression(levels, gains, modes[mode])
        except fit.FitError as error:
            raise BenchError(f"{name}: {error}") from None
        modes[mode].update(cubic)
    return points


def run(folder):
    temp_kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make build")

    for name, text in transistor_decks().items():
        simulate(folder, name, text)

    modes = {}
    for mode in fit.MODES:
        network = read_network(folder / f"transistor_sp_{mode}.txt")
        s = network.s
        params = fit.fit_input(network.f, s[:, 0, 0])
        params.update(fit.fit_output(network.f, s[:, 1, 1]))
        params.update(fit.fit_gain(network.f, s[:, 1, 0], params))
        modes[mode] = params
    for mode in fit.MODES:
        onoise = noise_density(folder / f"transistor_noise_{mode}.txt")
        modes[mode].update(fit.fit_noise(onoise, temp_kelvin, modes[mode]))

    points = compression_fits(folder, modes)
    parameters = fit.model_parameters(modes)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, text in model_decks(parameters).items():
        simulate(folder, name, text)

    errors = []
    for mode in fit.MODES:
        errors += list(np.abs(s21_points(folder, "model", mode) - s21_points(folder, "transistor", mode)))
    figures = {"s21_err_db": max(errors)}
    for mode in fit.MODES:
        record = wrdata.read(folder / f"model_twotone_{mode}.txt")
        figures[f"iip3_{mode}_dbm"] = iip3_dbm(record.scale, record.require("v(vs)", "real"),
                                               record.require("v(rfout)", "real"), 2.440e9, 2.441e9)
    for mode in fit.MODES:
        figures[f"p1db_{mode}_dbm"] = points[mode]
    return figures


def report(measure):
    """Run measure on the bench's folder and print its figures, or one line of error and exit 1."""
    try:
        folder = Path(environment("SIGNOFF_DIR"))
        figures = measure(folder)
    except Exception as error:
        reason = " ".join(str(error).split())
        print(f"model bench: {type(error).__name__}: {reason}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"model bench: {name} came out as {value}", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main():
    return report(run)


if __name__ == "__main__":
    sys.exit(main())
