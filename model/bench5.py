import argparse
import json
import math
import sys

import numpy as np

from measure import wrdata
from measure.sp import read_network
from measure.sp4 import mixed_mode
from measure.twotone import iip3_dbm
from model import fit
from model.bench import (OSDI, ROOT, STDCELLS, BenchError, control, environment, joined_top, noise_density, report,
                         simulate)

PRODUCT = fit.EBENOR5
DIFFERENTIAL_Z0 = 2 * fit.Z0
POINTS = (5.15e9, 5.85e9)
TONES = (5.500e9, 5.501e9)
TONE_DBM = -35
FIT_POINTS = 101
READ_CYCLES = 8
S_TERMS = " ".join(f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

# levels in dBm available from the 100 ohm differential source. Only the cubic is read, so the records
# need no 1 dB point, and the lowest levels keep two points under 0.3 dB of compression even with a
# quarter of the sink current. The short record is the bench's; the long one is its reference outside
# CI, against which 3 ns holds moved iip3_hg by 0.03 dB at ss_cold and 2.5 ns holds by 2.7 dB
RECORDS = {
    "short": {"levels": {"hg": (-45, -42, -39, -36, -33, -30), "lg": (-40, -30, -24, -18)},
              "hold": 3e-9, "step": 5e-12},
    "long": {"levels": {"hg": (-60, -55, -50, -45, -42, -39, -36, -33, -30, -27),
                        "lg": (-50, -40, -34, -30, -27, -24, -21, -18, -15)},
             "hold": 12e-9, "step": 2.5e-12},
}
TWO_TONE_STOP = 1.02e-6
TWO_TONE_STEP = 5e-12


def transistor_head(title):
    return "\n".join([
        f"* {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
        f".include {STDCELLS}",
        f".include {ROOT / 'spice/ebenor5/coil_q10_5g5.spice'}",
        joined_top(ROOT / "spice/ebenor5/ebenor5_ip.spice", "ebenor5_ip"),
        f".include {ROOT / 'benches/ebenor5/board.spice'}",
        "vsupply vdd 0 dc {vdd}",
        "",
    ])


def model_head(title, parameters):
    values = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return "\n".join([
        f"* {title}",
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {ROOT / 'veriloga/ebenor5_model.spice'}",
        f".model ebenor5_half ebenor_lna {values}",
        "vsupply vdd 0 dc {vdd}",
        "xmodel rfport_p rfport_n rfout_p rfout_n mode vdd 0 ebenor5_model",
        "",
    ])


def sp_lines(prefix, mode_on, mode_off):
    start, stop = PRODUCT.band
    lines = []
    for mode, command in (("hg", mode_on), ("lg", mode_off)):
        lines += [command,
                  f"sp lin {FIT_POINTS} {start:.6g} {stop:.6g}",
                  f"wrdata {prefix}_sp_{mode}.txt {S_TERMS}",
                  f"sp lin 2 {POINTS[0]:.6g} {POINTS[1]:.6g}",
                  f"wrdata {prefix}_points_{mode}.txt {S_TERMS}"]
    return lines


def four_ports(first, second):
    return [
        f"vport1 {first}_p 0 dc 0 ac 1 portnum 1 z0 50",
        f"vport2 {first}_n 0 dc 0 ac 1 portnum 2 z0 50",
        f"vport3 {second}_p 0 dc 0 ac 1 portnum 3 z0 50",
        f"vport4 {second}_n 0 dc 0 ac 1 portnum 4 z0 50",
    ]


# the bench balun splits the differential emf v(vs) into two halves behind 50 ohm each
BALUN = [
    "bsource_p vs_p 0 v = v(vs) / 2",
    "bsource_n vs_n 0 v = -v(vs) / 2",
    "rsource_p vs_p {port}_p 50",
    "rsource_n vs_n {port}_n 50",
]
LOADS = ["cmixer_p rfout_p 0 250f", "cmixer_n rfout_n 0 250f", "rload_p rfout_p 0 50", "rload_n rfout_n 0 50"]
BOARD = "xboard in_p in_n rfout_p rfout_n drive mode 0 en vdd vdd 0 0 board5"


def transistor_decks(record):
    sp = transistor_head("transistor four-port s-parameters, 5.0 to 6.0 GHz") + "\n".join([
        ".csparam supply = {vdd}",
        "vdrive drive 0 dc 0",
        *four_ports("in", "rfout"),
        "cmixer_p rfout_p 0 250f",
        "cmixer_n rfout_n 0 250f",
        BOARD,
    ]) + "\n" + control(*sp_lines("transistor", "alter vdrive dc = 0", "alter vdrive dc = supply"))

    noise = transistor_head("transistor differential output noise at 5.50 GHz") + "\n".join([
        ".csparam supply = {vdd}",
        "vdrive drive 0 dc 0",
        "vsource source 0 dc 0 ac 1",
        "esplit_p source_p 0 source 0 0.5",
        "esplit_n source_n 0 source 0 -0.5",
        "rsource_p source_p in_p 50",
        "rsource_n source_n in_n 50",
        "cmixer_p rfout_p 0 250f",
        "cmixer_n rfout_n 0 250f",
        "rload_p rfout_p 0 50 noisy=0",
        "rload_n rfout_n 0 50 noisy=0",
        BOARD,
        "",
    ]) + control(f"noise v(rfout_p, rfout_n) vsource lin 1 {PRODUCT.f0:.6g} {PRODUCT.f0:.6g}",
                 "wrdata transistor_noise_hg.txt onoise_spectrum",
                 "alter vdrive dc = supply",
                 f"noise v(rfout_p, rfout_n) vsource lin 1 {PRODUCT.f0:.6g} {PRODUCT.f0:.6g}",
                 "wrdata transistor_noise_lg.txt onoise_spectrum")

    decks = {"transistor_sp": sp, "transistor_noise": noise}
    hold, step = record["hold"], record["step"]
    for mode, drive in (("hg", "0"), ("lg", "{vdd}")):
        levels = record["levels"][mode]
        steps = []
        for index, level in enumerate(levels):
            amplitude = fit.emf_amplitude(level, DIFFERENTIAL_Z0)
            start = index * hold + 0.5e-9 if index else 0.0
            steps += [f"{start:.6g}", f"{amplitude:.6g}", f"{(index + 1) * hold:.6g}", f"{amplitude:.6g}"]
        title = {"hg": "high", "lg": "low"}[mode]
        decks[f"transistor_compression_{mode}"] = transistor_head(
            f"transistor differential single-tone compression in {title} gain") + "\n".join([
                f"vdrive drive 0 dc {drive}",
                f"vlevel level 0 pwl({' '.join(steps)})",
                f"bemf vs 0 v = v(level) * sin(2 * pi * {PRODUCT.f0:.6g} * time)",
                *(line.format(port="in") for line in BALUN),
                *LOADS,
                BOARD,
                "",
            ]) + control(f"tran {step:.3g} {len(levels) * hold:.6g} 0 {step:.3g}",
                         "let out = v(rfout_p) - v(rfout_n)",
                         f"wrdata transistor_compression_{mode}.txt v(vs) out")
    return decks


def model_decks(parameters):
    supply = environment("SIGNOFF_VDD")
    sp = model_head("model four-port s-parameters", parameters) + "\n".join([
        f"vmode mode 0 dc {supply}",
        *four_ports("rfport", "rfout"),
        "cmixer_p rfout_p 0 250f",
        "cmixer_n rfout_n 0 250f",
        "",
    ]) + control(*sp_lines("model", f"alter vmode dc = {supply}", "alter vmode dc = 0"), osdi=True)

    tone = fit.emf_amplitude(TONE_DBM, DIFFERENTIAL_Z0) / 2
    twotone = model_head("model differential two-tone in both modes", parameters) + "\n".join([
        f"vmode mode 0 dc {supply}",
        f"vlower vs upper dc 0 sin(0 {tone:.6g} {TONES[0]:.6g})",
        f"vupper upper 0 dc 0 sin(0 {tone:.6g} {TONES[1]:.6g})",
        *(line.format(port="rfport") for line in BALUN),
        *LOADS,
        "",
    ]) + control(f"tran {TWO_TONE_STEP:.3g} {TWO_TONE_STOP:.6g} 0 {TWO_TONE_STEP:.3g}",
                 "let out = v(rfout_p) - v(rfout_n)",
                 "wrdata model_twotone_hg.txt v(vs) out",
                 "alter vmode dc = 0",
                 f"tran {TWO_TONE_STEP:.3g} {TWO_TONE_STOP:.6g} 0 {TWO_TONE_STEP:.3g}",
                 "let out = v(rfout_p) - v(rfout_n)",
                 "wrdata model_twotone_lg.txt v(vs) out", osdi=True)
    return {"model_sp": sp, "model_twotone": twotone}


def differential(path):
    """Sdd of a four-port sweep, against 100 ohm, which is the half circuit's S against 50 ohm."""
    sdd, _ = mixed_mode(read_network(path, 4))
    return sdd


def sdd21_points(folder, prefix, mode):
    sdd = differential(folder / f"{prefix}_points_{mode}.txt")
    for target, found in zip(POINTS, sdd.f):
        if abs(found - target) > 1e3:
            raise BenchError(f"{prefix}_points_{mode}.txt: no point at {target / 1e9:.4f} GHz")
    return 20 * np.log10(np.abs(sdd.s[:, 1, 0]))


def half_fit(folder, mode, temp_kelvin):
    sdd = differential(folder / f"transistor_sp_{mode}.txt")
    s = sdd.s
    try:
        params = fit.fit_input(sdd.f, s[:, 0, 0], PRODUCT)
        params.update(fit.fit_output(sdd.f, s[:, 1, 1], PRODUCT))
        params.update(fit.fit_gain(sdd.f, s[:, 1, 0], params, PRODUCT))
        # the halves' noise is uncorrelated, so one half gives the differential density over root 2
        onoise = noise_density(folder / f"transistor_noise_{mode}.txt") / math.sqrt(2)
        params.update(fit.fit_noise(onoise, temp_kelvin, params, PRODUCT))
    except fit.FitError as error:
        raise BenchError(f"{mode}: {error}") from None
    return params


def cubic_fit(folder, mode, params, record):
    """The half's cubic: each half sees half of the differential emf through its own 50 ohm."""
    levels = record["levels"][mode]
    name = f"transistor_compression_{mode}.txt"
    table = wrdata.read(folder / name)
    try:
        gains = fit.compression_gains(table.scale, table.require("v(vs)", "real"), table.require("out", "real"),
                                      record["hold"], len(levels), tone=PRODUCT.f0, cycles=READ_CYCLES)
        amplitudes = [fit.emf_amplitude(level, DIFFERENTIAL_Z0) / 2 for level in levels]
        cubic = fit.fit_cubic(amplitudes, gains, params, PRODUCT.f0)
    except fit.FitError as error:
        raise BenchError(f"{name}: {error}") from None
    change = 20 * np.log10(np.abs(gains / gains[np.argmin(levels)]))
    return cubic, float(change[np.argmax(levels)])


def run(folder, record):
    temp_kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; run make build")

    for name, text in transistor_decks(record).items():
        simulate(folder, name, text)

    modes, figures = {}, {}
    for mode in fit.MODES:
        modes[mode] = half_fit(folder, mode, temp_kelvin)
        cubic, figures[f"compression_{mode}_db"] = cubic_fit(folder, mode, modes[mode], record)
        modes[mode].update(cubic)
    parameters = fit.model_parameters(modes, PRODUCT)
    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, text in model_decks(parameters).items():
        simulate(folder, name, text)

    errors = []
    for mode in fit.MODES:
        errors += list(np.abs(sdd21_points(folder, "model", mode) - sdd21_points(folder, "transistor", mode)))
    figures = {"s21_err_db": max(errors), **figures}
    for mode in fit.MODES:
        table = wrdata.read(folder / f"model_twotone_{mode}.txt")
        figures[f"iip3_{mode}_dbm"] = iip3_dbm(table.scale, table.require("v(vs)", "real"),
                                               table.require("out", "real"), *TONES, r0=DIFFERENTIAL_Z0)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="model.bench5")
    parser.add_argument("--record", choices=sorted(RECORDS), default="short")
    options = parser.parse_args(argv)
    return report(lambda folder: run(folder, RECORDS[options.record]))


if __name__ == "__main__":
    sys.exit(main())
