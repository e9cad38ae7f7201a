import sys

import numpy as np

from measure import wrdata
from measure.cli import MeasureError, Parser, main_wrapper, run_dir

TOLERANCE = 0.02
FINAL_WINDOW = 100e-9
OFF_WINDOW = 100e-9
EDGE_GUARD = 10e-9


def window_mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def rising_edge(time, en):
    """Time of en's one rising crossing of half its swing, and the time it left its low level."""
    low, high = float(np.min(en)), float(np.max(en))
    if not high - low > 0:
        raise MeasureError("en never moves")
    above = en > low + (high - low) / 2
    steps = np.nonzero(above[1:] != above[:-1])[0]
    if len(steps) != 1 or above[steps[0]]:
        raise MeasureError(f"en must rise once and never fall; it crosses half its swing {len(steps)} times"
                           + ("" if len(steps) != 1 else ", falling"))
    index = steps[0]
    level = low + (high - low) / 2
    moment = time[index] + (level - en[index]) * (time[index + 1] - time[index]) / (en[index + 1] - en[index])
    start = time[np.nonzero(en[:index + 1] <= low + 0.1 * (high - low))[0][-1]]
    return float(moment), float(start)


def settle_time(time, values, start, tolerance=TOLERANCE, final_window=FINAL_WINDOW):
    """Time after which values stay within tolerance of their mean over the final window."""
    final = window_mean(time, values, time[-1] - final_window, time[-1])
    if final == 0:
        raise MeasureError("the final current is zero")

    # a record cut short still approaches a final value, so the last windows must agree
    before = window_mean(time, values, time[-1] - 2 * final_window, time[-1] - final_window)
    if abs(final - before) > tolerance / 10 * abs(final):
        raise MeasureError(f"the current does not settle: it moves by {abs(final - before) / abs(final):.2%} "
                           f"over the final {final_window * 1e9:.0f} ns of the record")
    band = tolerance * abs(final)
    outside = np.nonzero((np.abs(values - final) > band) & (time >= start))[0]
    if len(outside) == 0:
        return start, final
    last = outside[-1]
    if last + 1 >= len(time) or time[last + 1] > time[-1] - final_window:
        raise MeasureError(f"the current does not settle within {tolerance:.0%} of {final:.4g} A "
                           f"before the final {final_window * 1e9:.0f} ns of the record")

    # the band edge between the last sample outside and the first inside
    edge = final + np.sign(values[last] - final) * band
    t0, t1 = time[last], time[last + 1]
    v0, v1 = values[last], values[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0)), final


def time_record(path):
    table = wrdata.read(path)
    if table.scale_name != "time":
        raise MeasureError(f"{table.source}: scale is {table.scale_name}, not time")
    time = np.asarray(table.scale, dtype=float)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{table.source}: time is not a rising series")
    return table, time


def figures(folder, partial=False):
    table, time = time_record(folder / "enable.txt")
    en = table.require("v(en)", "real")
    iref = table.require("v(xboard.iref)", "real")
    m1 = table.require("i(vreturn)", "real")
    pin = table.require("i(vpin)", "real")

    # the load coils return through the ip's pin; a board that still feeds them apart writes i(vcoil),
    # which then counts as supply current too
    coil = table.require("i(vcoil)", "real") if "i(vcoil)" in table else None

    crossing, edge_start = rising_edge(time, en)
    off_stop = edge_start - EDGE_GUARD
    off_start = off_stop - OFF_WINDOW
    if off_start < time[0]:
        raise MeasureError(f"the off interval before {edge_start * 1e9:.1f} ns is shorter than "
                           f"{(OFF_WINDOW + EDGE_GUARD) * 1e9:.0f} ns")
    off_pin = window_mean(time, pin, off_start, off_stop)
    off_coil = 0.0 if coil is None else window_mean(time, coil, off_start, off_stop)

    result = {
        "off_current_ua": (off_pin + off_coil) * 1e6,
        "off_pin_ua": off_pin * 1e6,
        "v_iref_off_mv": window_mean(time, iref, off_start, off_stop) * 1e3,
        "on_m1_ma": window_mean(time, m1, time[-1] - FINAL_WINDOW, time[-1]) * 1e3,
        "on_pin_ma": window_mean(time, pin, time[-1] - FINAL_WINDOW, time[-1]) * 1e3,
    }
    if coil is not None:
        result["off_coil_ua"] = off_coil * 1e6
        result["on_coil_ma"] = window_mean(time, coil, time[-1] - FINAL_WINDOW, time[-1]) * 1e3

    # an amplifier that never settles still has its off current judged; the wake-up is then left out
    try:
        settled = max(settle_time(time, m1, crossing)[0], settle_time(time, pin, crossing)[0])
    except MeasureError as error:
        if not partial:
            raise
        print(f"measure.enable: no wake_up_us: {error}", file=sys.stderr)
        return result
    result["wake_up_us"] = (settled - crossing) * 1e6
    return result


def body(argv):
    parser = Parser(prog="measure.enable")
    parser.add_argument("folder", nargs="?")
    args = parser.parse_args(argv)
    return figures(run_dir(args.folder), partial=True)


def main(argv=None):
    return main_wrapper("measure.enable", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
