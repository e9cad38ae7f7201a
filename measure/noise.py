import math
import os

import numpy as np

from measure import wrdata
from measure.cli import MeasureError, Parser, main_wrapper, number, run_dir

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15
CENTRE = 2.44e9
POINT_TOLERANCE = 1e3


def noise_figure_db(inoise_density, temp_kelvin, rs=50):
    if not temp_kelvin > 0:
        raise MeasureError(f"temperature of {temp_kelvin} K is not above absolute zero")
    if not rs > 0:
        raise MeasureError(f"source resistance of {rs} ohm is not positive")
    if not inoise_density >= 0:
        raise MeasureError(f"input noise {inoise_density} is not a spectral density")

    # the bench's source resistor sits at the corner temperature, the IEEE source at 290 K
    source_power = 4 * BOLTZMANN * temp_kelvin * rs
    reference_power = 4 * BOLTZMANN * T0 * rs
    factor = 1 + (inoise_density**2 - source_power) / reference_power

    # a noiseless source resistor would leave inoise below its own thermal noise
    if factor < 1 - 1e-6:
        raise MeasureError(
            f"input noise {inoise_density:.4g} V/rtHz is below the source resistor's "
            f"{math.sqrt(source_power):.4g} V/rtHz, so the source is not noisy")
    return 10 * math.log10(factor)


def corner_kelvin(option):
    if option is not None:
        return number(option, "--temp") + ZERO_CELSIUS
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None or not text.strip():
        raise MeasureError("no temperature: give --temp or set SIGNOFF_TEMP")
    return number(text, "SIGNOFF_TEMP") + ZERO_CELSIUS


def read_table(folder):
    table = wrdata.read(folder / "noise.txt")
    if table.scale_name != "frequency":
        raise MeasureError(f"{table.source}: scale is {table.scale_name}, not frequency")
    table.require("inoise_spectrum", "real")
    return table


def density_at(table, freq):
    row = int(np.argmin(np.abs(table.scale - freq)))
    if abs(table.scale[row] - freq) > POINT_TOLERANCE:
        raise MeasureError(f"{table.source}: no row within 1 kHz of {freq / 1e9:g} GHz")
    return float(table["inoise_spectrum"][row])


def figures(folder, temp_kelvin, rs):
    table = read_table(folder)
    return {"nf_hg_db": noise_figure_db(density_at(table, CENTRE), temp_kelvin, rs)}


def body(argv):
    parser = Parser(prog="measure.noise")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--temp", help="corner temperature in Celsius")
    parser.add_argument("--rs", default="50", help="source resistance in ohm")
    args = parser.parse_args(argv)
    folder = run_dir(args.folder)
    return figures(folder, corner_kelvin(args.temp), number(args.rs, "--rs"))


def main(argv=None):
    return main_wrapper("measure.noise", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
