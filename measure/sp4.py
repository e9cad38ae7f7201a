import numpy as np
import skrf

from measure.cli import MeasureError, folder_main
from measure.sp import MODES, Band, magnitude_db, point_index, read_sweeps, spec_figures, stability_figures

BAND = Band(5.15e9, 5.50e9, 5.85e9, 1e6, half_step_edges=True)
WIDE_START = 0.1e9
WIDE_STOP = 20e9
PORTS = 4

# each term must exceed its partner; indices are zero-based (row, column)
PORT_ORDER_CHECKS = (
    ("S31", (2, 0), "S41", (3, 0)),
    ("S42", (3, 1), "S32", (2, 1)),
    ("S31", (2, 0), "S13", (0, 2)),
    ("S42", (3, 1), "S24", (1, 3)),
)


def check_port_order(network):
    centre = point_index(network.f, BAND.centre, network.name)
    magnitude = np.abs(network.s[centre])
    for name, place, other, other_place in PORT_ORDER_CHECKS:
        if not magnitude[place] > magnitude[other_place]:
            raise MeasureError(
                f"{network.name}: at 5.5 GHz |{name}| ({magnitude[place]:.4g}) does not "
                f"exceed |{other}| ({magnitude[other_place]:.4g}), so the ports are not "
                f"in_p, in_n, out_p, out_n")


def mixed_mode(network):
    # se2gmm pairs ports 1 and 2 into the input, 3 and 4 into the output,
    # and orders the result d1, d2, c1, c2
    converted = network.copy()
    converted.se2gmm(p=2)

    def two_port(rows, suffix):
        return skrf.Network(frequency=network.frequency, s=converted.s[:, rows, rows],
                            z0=converted.z0[:, rows], name=f"{network.name} {suffix}")

    return two_port(slice(0, 2), "Sdd"), two_port(slice(2, 4), "Scc")


def mode_networks(folder, mode):
    band, wide = read_sweeps(folder, mode, PORTS, BAND, WIDE_START, WIDE_STOP)
    check_port_order(band)
    return mixed_mode(band), mixed_mode(wide)


def band_figures(sdd):
    freq = sdd.f
    inside = BAND.inside(freq)
    centre = point_index(freq, BAND.centre, sdd.name)
    return {
        "s21_min": float(np.min(magnitude_db(sdd.s[inside, 1, 0], f"{sdd.name}21"))),
        "s21_centre": float(magnitude_db(sdd.s[centre, 1, 0], f"{sdd.name}21 at 5.5 GHz")),
        "s11_max": float(np.max(magnitude_db(sdd.s[inside, 0, 0], f"{sdd.name}11"))),
    }


def stability(networks, what):
    try:
        return stability_figures(networks)
    except MeasureError as error:
        raise MeasureError(f"{what}: {error}") from None


def figures(folder):
    results = {}
    for mode in MODES:
        (band_dd, band_cc), (wide_dd, wide_cc) = mode_networks(folder, mode)
        result = band_figures(band_dd)
        result["k_min"], result["delta_max"] = stability([wide_dd, band_dd], f"Sdd, {mode}")
        result["k_cm_min"], result["delta_cm_max"] = stability([wide_cc, band_cc], f"Scc, {mode}")
        results[mode] = result

    named = spec_figures(results, gain="s21_min", step="s21_centre")
    named["k_cm_min"] = min(results[mode]["k_cm_min"] for mode in MODES)
    for mode in MODES:
        named[f"k_cm_{mode}_min"] = results[mode]["k_cm_min"]
        named[f"delta_cm_{mode}_max"] = results[mode]["delta_cm_max"]
    return named


def main(argv=None):
    return folder_main("measure.sp4", figures, argv)


if __name__ == "__main__":
    raise SystemExit(main())
