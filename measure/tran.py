import math
from dataclasses import dataclass

import numpy as np

from measure import wrdata
from measure.cli import MeasureError, Parser, main_wrapper, number, run_dir
from measure.resample import resample

TONE = 2.44e9
SETTLE = 100e-9
WINDOW = 5e-9
POINTS_PER_CYCLE = 64
MAX_STEP_CYCLES = 0.1


@dataclass
class Toggle:
    time: float
    start: float
    direction: int


def crossings(time, values, level):
    above = values > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), 1 if above[index + 1] else -1))
    return found


def find_toggles(time, mode):
    low, high = float(np.min(mode)), float(np.max(mode))
    swing = high - low
    if swing <= 0:
        return []

    # a window before a toggle ends where the edge leaves its old level, not at mid-swing
    toggles = []
    for moment, direction in crossings(time, mode, low + swing / 2):
        edge_level = low + (0.9 if direction < 0 else 0.1) * swing
        starts = [t for t, d in crossings(time, mode, edge_level) if d == direction and t <= moment]
        toggles.append(Toggle(moment, starts[-1] if starts else moment, direction))
    return toggles


def tone_amplitude(time, values, start, tone, cycles):
    stop = start + cycles / tone
    slack = 1e-6 / tone
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(
            f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
            f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")

    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    last = min(int(np.searchsorted(time, stop, side="left")), len(time) - 1)
    if last <= first:
        raise MeasureError(f"window at {start * 1e9:.3f} ns holds no time step")
    step = float(np.max(np.diff(time[first:last + 1])))
    if step > MAX_STEP_CYCLES / tone:
        raise MeasureError(
            f"time step of {step * 1e12:.1f} ps near {start * 1e9:.3f} ns is too coarse for "
            f"the tone (at most {MAX_STEP_CYCLES / tone * 1e12:.1f} ps)")

    # an even grid over whole cycles keeps dc, cos and sin orthogonal
    count = cycles * POINTS_PER_CYCLE
    grid = start + np.arange(count) * ((stop - start) / count)
    near = slice(max(first - 1, 0), last + 2)
    sampled = resample(time[near], values[near], grid)
    phase = 2 * np.pi * tone * grid
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    coefficients, *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(math.hypot(coefficients[1], coefficients[2]))


class Record:
    def __init__(self, table, tone, differential=False):
        if table.scale_name != "time":
            raise MeasureError(f"{table.source}: scale is {table.scale_name}, not time")
        self.time = table.scale
        if np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{table.source}: time runs backwards")
        self.source = table.require("v(vs)", "real")
        if differential:
            self.output = table.require("v(rfout_p)", "real") - table.require("v(rfout_n)", "real")
        else:
            self.output = table.require("v(rfout)", "real")
        self.mode = table.require("v(mode)", "real")
        self.name = table.source
        self.tone = tone
        self.cycles = max(1, round(WINDOW * tone))
        self.length = self.cycles / tone

    def gain_db(self, start):
        source = tone_amplitude(self.time, self.source, start, self.tone, self.cycles)
        output = tone_amplitude(self.time, self.output, start, self.tone, self.cycles)
        if source <= 0 or output <= 0:
            raise MeasureError(f"{self.name}: no tone at {start * 1e9:.3f} ns")
        return 20 * math.log10(2 * output / source)


def figures(folder, tone, settle, differential=False):
    record = Record(wrdata.read(folder / "mode_tran.txt"), tone, differential)
    toggles = find_toggles(record.time, record.mode)
    if len(toggles) != 2:
        raise MeasureError(f"{record.name}: found {len(toggles)} mode toggles, two are needed")
    first, second = toggles
    if first.direction > 0:
        raise MeasureError(
            f"{record.name}: the mode pin rises first, but the record must start in high gain")

    # window starts
    length = record.length
    hg_before = first.start - length
    lg_settle = first.time + settle
    lg_final = second.start - length
    hg_settle = second.time + settle
    hg_final = record.time[-1] - length

    if hg_before < record.time[0]:
        raise MeasureError(f"{record.name}: the window before the first toggle is too short")
    if lg_settle + length > lg_final:
        raise MeasureError(
            f"{record.name}: the toggles are too close for a settle window and a final window")
    if hg_settle + length > hg_final:
        raise MeasureError(f"{record.name}: the record ends before the last window")

    gain_hg = record.gain_db(hg_before)
    gain_lg = record.gain_db(lg_final)
    gain_hg_end = record.gain_db(hg_final)
    after_first = record.gain_db(lg_settle)
    after_second = record.gain_db(hg_settle)

    settle_errors = [
        abs(after_first - gain_lg),
        abs(after_second - gain_hg_end),
        abs(after_second - gain_hg),
    ]
    return {
        "gain_hg_db": gain_hg,
        "step_db": gain_hg - gain_lg,
        "settle_db": max(settle_errors),
    }


def body(argv):
    parser = Parser(prog="measure.tran")
    parser.add_argument("folder", nargs="?")
    parser.add_argument("--tone", default=str(TONE), help="tone frequency in Hz")
    parser.add_argument("--settle", default=str(SETTLE), help="settling time in seconds")
    parser.add_argument("--differential", action="store_true",
                        help="read v(rfout_p) less v(rfout_n) as the output")
    args = parser.parse_args(argv)

    tone = number(args.tone, "--tone")
    settle = number(args.settle, "--settle")
    if tone <= 0:
        raise MeasureError("--tone must be positive")
    if settle < 0:
        raise MeasureError("--settle must not be negative")
    return figures(run_dir(args.folder), tone, settle, args.differential)


def main(argv=None):
    return main_wrapper("measure.tran", body, argv)


if __name__ == "__main__":
    raise SystemExit(main())
