import math

import numpy as np

from measure import enable, tran
from measure.cli import MeasureError, Parser, main_wrapper, number, run_dir
from measure.resample import resample

TONE = 2.44e9
CYCLES = 12
POINTS_PER_CYCLE = 64


def cycle_mean(time, values, tone=TONE):
    """The record averaged over one tone cycle, on an even grid from one cycle after its start."""
    step = 1 / tone / POINTS_PER_CYCLE
    grid = np.arange(time[0], time[-1], step)
    if len(grid) < 4 * POINTS_PER_CYCLE:
        raise MeasureError("the record is shorter than four tone cycles")
    kernel = np.ones(POINTS_PER_CYCLE) / POINTS_PER_CYCLE
    return grid[POINTS_PER_CYCLE - 1:], np.convolve(resample(time, values, grid), kernel, mode="valid")


def gain_db(record, centre, tone=TONE, cycles=CYCLES):
    start = centre - cycles / tone / 2
    source = tran.tone_amplitude(record["time"], record["source"], start, tone, cycles)
    output = tran.tone_amplitude(record["time"], record["output"], start, tone, cycles)
    if source <= 0 or output <= 0:
        raise MeasureError(f"no tone at {centre * 1e9:.1f} ns")
    return 20 * math.log10(2 * output / source)


def figures(folder, wake_up_us=None):
    table, time = enable.time_record(folder / "enable_tone.txt")
    record = {"time": time, "source": table.require("v(vs)", "real"), "output": table.require("v(rfout)", "real")}
    crossing, _ = enable.rising_edge(time, table.require("v(en)", "real"))

    # the tone rides on both currents, so they are judged after averaging over whole cycles
    settled = crossing
    for name in ("i(vreturn)", "i(vpin)"):
        grid, mean = cycle_mean(time, table.require(name, "real"))
        settled = max(settled, enable.settle_time(grid, mean, crossing)[0])

    half = CYCLES / TONE / 2
    final = gain_db(record, time[-1] - half)
    result = {
        "wake_up_tone_us": (settled - crossing) * 1e6,
        "gain_final_db": final,
        "gain_at_wake_up_db": gain_db(record, settled) - final,
    }
    if wake_up_us is not None:
        moment = crossing + wake_up_us * 1e-6
        if not crossing + half <= moment <= time[-1] - half:
            raise MeasureError(f"a wake-up of {wake_up_us:g} us lies outside the record after en rises")
        result["gain_at_given_wake_up_db"] = gain_db(record, moment) - final
    return result


def body(argv):
    parser = Parser(prog="measure.enable_tone")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--wake-up", help="the untoned bench's wake_up_us, where the gain is also read")
    args = parser.parse_args(argv)
    wake_up = None if args.wake_up is None else number(args.wake_up, "--wake-up")
    return figures(run_dir(args.folder), wake_up)


def main(argv=None):
    return main_wrapper("measure.enable_tone", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
