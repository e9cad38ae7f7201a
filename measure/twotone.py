import math

import numpy as np

from measure import wrdata
from measure.cli import MeasureError, Parser, main_wrapper, number
from measure.resample import resample

RELATIVE_FLOOR = 1e-9
FLOOR_MARGIN = 10.0
TONE_BALANCE_DB = 1.0
MIN_POINTS_PER_CYCLE = 16


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def amplitudes(grid, values, start, freqs):
    count = len(grid)
    offset = grid - start
    return [2 / count * abs(np.dot(values, np.exp(-2j * np.pi * f * offset))) for f in freqs]


def iip3_dbm(time, v_source, v_out, f1, f2, r0=50, periods=1):
    time = np.asarray(time, dtype=float)
    v_source = np.asarray(v_source, dtype=float)
    v_out = np.asarray(v_out, dtype=float)
    if not (time.shape == v_source.shape == v_out.shape) or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time, source and output must be equal one-dimensional records")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    if not 0 < f1 < f2:
        raise MeasureError(f"tones must satisfy 0 < f1 < f2 (got {f1:g} and {f2:g} Hz)")
    if not r0 > 0:
        raise MeasureError(f"reference resistance of {r0} ohm is not positive")

    # both tones must repeat over one beat period or their bins leak
    spacing = f2 - f1
    harmonic = f1 / spacing
    if abs(harmonic - round(harmonic)) > 1e-6:
        raise MeasureError(f"f1 = {f1:g} Hz is not a whole multiple of f2 - f1 = {spacing:g} Hz")

    window = periods / spacing
    duration = time[-1] - time[0]
    if duration < window * (1 - 1e-9):
        raise MeasureError(
            f"record of {duration * 1e9:.4g} ns is shorter than {periods} beat period(s) "
            f"of {1e9 / spacing:.4g} ns")

    # the last whole beat periods are used, to stay clear of the start-up transient
    stop = time[-1]
    start = stop - window
    slack = 1e-9 * window
    steps = int(np.count_nonzero((time >= start - slack) & (time <= stop + slack))) - 1
    upper = 2 * f2 - f1
    count = max(steps, math.ceil(MIN_POINTS_PER_CYCLE * upper * window))
    grid = start + np.arange(count) * (window / count)

    freqs = [f1, f2, 2 * f1 - f2, upper]
    source = amplitudes(grid, resample(time, v_source, grid), start, freqs)
    output = amplitudes(grid, resample(time, v_out, grid), start, freqs)

    if min(source[:2]) <= 0 or min(output[:2]) <= 0:
        raise MeasureError("a fundamental tone is missing from the source or the output")
    balance = 20 * math.log10(source[0] / source[1])
    if abs(balance) > TONE_BALANCE_DB:
        raise MeasureError(f"source tones differ by {balance:.2f} dB, equal tones are needed")

    # the ideal source shows what interpolation and rounding leave in the product bins
    source_floor = max(source[2:]) / min(source[:2])
    floor = max(source_floor, RELATIVE_FLOOR) * max(output[:2])
    if min(output[2:]) <= FLOOR_MARGIN * floor:
        raise MeasureError(
            f"third-order products ({min(output[2:]):.3g} V) are not above the numerical "
            f"floor ({floor:.3g} V), so no intercept can be read")

    intercepts = []
    for fundamental, drive, product in ((output[0], source[0], output[2]),
                                        (output[1], source[1], output[3])):
        pin = dbm((drive / 2) ** 2 / (2 * r0))
        intercepts.append(pin + 20 * math.log10(fundamental / product) / 2)
    return sum(intercepts) / 2


def body(argv):
    parser = Parser(prog="measure.twotone")
    parser.add_argument("file")
    parser.add_argument("--f1", required=True, help="lower tone in Hz")
    parser.add_argument("--f2", required=True, help="upper tone in Hz")
    parser.add_argument("--r0", default="50", help="source resistance in ohm")
    parser.add_argument("--name", default="iip3_dbm", help="figure name to print")
    args = parser.parse_args(argv)

    if not args.name.isidentifier():
        raise MeasureError(f"--name {args.name!r} is not a plain figure name")
    table = wrdata.read(args.file)
    if table.scale_name != "time":
        raise MeasureError(f"{table.source}: scale is {table.scale_name}, not time")
    value = iip3_dbm(
        table.scale,
        table.require("v(vs)", "real"),
        table.require("v(rfout)", "real"),
        number(args.f1, "--f1"),
        number(args.f2, "--f2"),
        number(args.r0, "--r0"),
    )
    return {args.name: value}


def main(argv=None):
    return main_wrapper("measure.twotone", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
