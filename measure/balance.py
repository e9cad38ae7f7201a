import numpy as np

from measure import wrdata
from measure.cli import MeasureError, folder_main
from measure.sp import point_index

CENTRE = 5.50e9


def balance(positive, negative):
    if positive == 0 or negative == 0:
        raise MeasureError("an output is exactly zero, so the pair has no ratio")

    # the phase of -Vp/Vn is the deviation from 180 degrees, already wrapped to -180..180
    ratio = positive / negative
    gain_db = 20 * np.log10(abs(ratio))
    phase_deg = np.degrees(np.angle(-ratio))
    return abs(float(gain_db)), abs(float(phase_deg))


def figures(folder):
    table = wrdata.read(folder / "balance.txt")
    if table.scale_name != "frequency":
        raise MeasureError(f"{table.source}: scale is {table.scale_name}, not frequency")
    positive = table.require("v(rfout_p)", "complex")
    negative = table.require("v(rfout_n)", "complex")
    row = point_index(table.scale, CENTRE, table.source)

    try:
        gain_db, phase_deg = balance(complex(positive[row]), complex(negative[row]))
    except MeasureError as error:
        raise MeasureError(f"{table.source}: {error}") from None
    return {"balance_gain_db": gain_db, "balance_phase_deg": phase_deg}


def main(argv=None):
    return folder_main("measure.balance", figures, argv)


if __name__ == "__main__":
    raise SystemExit(main())
