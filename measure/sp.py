from dataclasses import dataclass

import numpy as np
import skrf

from measure import wrdata
from measure.cli import MeasureError, folder_main

BAND_START = 2.400e9
BAND_STOP = 2.4835e9
CENTRE = 2.44e9
POINT_TOLERANCE = 1e3
MAX_STEP = 0.5e6
WIDE_START = 0.1e9
WIDE_STOP = 10e9
WIDE_TOLERANCE = 1e-6
Z0 = 50.0
MODES = ("hg", "lg")


@dataclass(frozen=True)
class Band:
    start: float
    centre: float
    stop: float
    max_step: float
    half_step_edges: bool = False

    def edge_tolerance(self, freq):
        if self.half_step_edges:
            return float(np.max(np.diff(freq))) / 2
        return POINT_TOLERANCE

    def inside(self, freq):
        tolerance = self.edge_tolerance(freq)
        return (freq >= self.start - tolerance) & (freq <= self.stop + tolerance)


ISM_BAND = Band(BAND_START, CENTRE, BAND_STOP, MAX_STEP)


def check_increasing(freq, source):
    if len(freq) < 2:
        raise MeasureError(f"{source}: a sweep needs at least two points, found {len(freq)}")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError(f"{source}: frequency does not rise monotonically")


def point_index(freq, target, source, tolerance=POINT_TOLERANCE):
    index = int(np.argmin(np.abs(freq - target)))
    if abs(freq[index] - target) > tolerance:
        raise MeasureError(
            f"{source}: no point within {tolerance / 1e3:.4g} kHz of {target / 1e9:.4f} GHz")
    return index


def check_band(freq, source="band sweep", band=ISM_BAND):
    check_increasing(freq, source)
    edge_tolerance = band.edge_tolerance(freq)
    point_index(freq, band.start, source, edge_tolerance)
    point_index(freq, band.centre, source)
    point_index(freq, band.stop, source, edge_tolerance)

    # ngspice prints nine digits, so a 0.5 MHz step can read a few hertz long
    step = float(np.max(np.diff(freq)))
    if step > band.max_step * (1 + 1e-4):
        raise MeasureError(
            f"{source}: step of {step / 1e6:.4g} MHz is coarser than {band.max_step / 1e6:g} MHz")


def check_wide(freq, source="wide sweep", start=WIDE_START, stop=WIDE_STOP):
    check_increasing(freq, source)
    if freq[0] > start * (1 + WIDE_TOLERANCE):
        raise MeasureError(
            f"{source}: starts at {freq[0] / 1e9:.6g} GHz, above {start / 1e9:g} GHz")
    if freq[-1] < stop * (1 - WIDE_TOLERANCE):
        raise MeasureError(
            f"{source}: stops at {freq[-1] / 1e9:.6g} GHz, short of {stop / 1e9:g} GHz")


def read_network(path, ports=2):
    table = wrdata.read(path)
    if table.scale_name != "frequency":
        raise MeasureError(f"{path}: scale is {table.scale_name}, not frequency")

    s = np.empty((len(table), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            s[:, row, column] = table.require(f"s_{row + 1}_{column + 1}", "complex")

    frequency = skrf.Frequency.from_f(table.scale, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=str(path))


def magnitude_db(values, what):
    magnitude = np.abs(values)
    if np.any(magnitude == 0):
        raise MeasureError(f"{what} is exactly zero, so it has no value in dB")
    return 20 * np.log10(magnitude)


def band_figures(network):
    freq = network.f
    centre = point_index(freq, CENTRE, network.name)
    in_band = ISM_BAND.inside(freq)
    s21_db = float(magnitude_db(network.s[centre, 1, 0], f"{network.name}: S21 at 2.44 GHz"))
    s11_max_db = float(np.max(magnitude_db(network.s[in_band, 0, 0], f"{network.name}: S11")))
    return s21_db, s11_max_db


def determinant_magnitude(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def stability_figures(networks):
    k = np.concatenate([network.stability for network in networks])
    delta = np.concatenate([determinant_magnitude(network) for network in networks])

    # skrf reads K as infinite where S12 S21 vanishes; such points bound nothing
    finite = np.isfinite(k)
    if not np.any(finite):
        raise MeasureError("Rollett K is infinite at every point (S12 S21 is zero)")
    return float(np.min(k[finite])), float(np.max(delta))


def read_sweeps(folder, mode, ports=2, band=ISM_BAND, wide_start=WIDE_START, wide_stop=WIDE_STOP):
    band_network = read_network(folder / f"sp_{mode}_band.txt", ports)
    wide_network = read_network(folder / f"sp_{mode}_wide.txt", ports)
    check_band(band_network.f, band_network.name, band)
    check_wide(wide_network.f, wide_network.name, wide_start, wide_stop)
    return band_network, wide_network


def mode_figures(folder, mode):
    band, wide = read_sweeps(folder, mode)
    s21_db, s11_max_db = band_figures(band)
    k_min, delta_max = stability_figures([wide, band])
    return {"s21": s21_db, "s11_max": s11_max_db, "k_min": k_min, "delta_max": delta_max}


def spec_figures(modes, gain="s21", step="s21"):
    hg, lg = modes["hg"], modes["lg"]
    return {
        "s21_hg_db": hg[gain],
        "s21_lg_db": lg[gain],
        "gain_step_db": hg[step] - lg[step],
        "s11_hg_max_db": hg["s11_max"],
        "s11_lg_max_db": lg["s11_max"],
        "k_hg_min": hg["k_min"],
        "k_lg_min": lg["k_min"],
        "delta_hg_max": hg["delta_max"],
        "delta_lg_max": lg["delta_max"],
    }


def figures(folder):
    return spec_figures({mode: mode_figures(folder, mode) for mode in MODES})


def main(argv=None):
    return folder_main("measure.sp", figures, argv)


if __name__ == "__main__":
    raise SystemExit(main())
