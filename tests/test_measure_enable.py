import math

import numpy as np
import pytest

from measure import enable
from measure.cli import MeasureError

NAMES = ["time", "v(en)", "v(xboard.iref)", "i(vreturn)", "i(vpin)"]
COIL_NAMES = NAMES + ["i(vcoil)"]
EDGE = 0.5e-6
RAMP = 0.2e-9


def record(tau_m1=240e-9, tau_pin=300e-9, stop=4e-6, rising=True, off=(20e-9, 15e-9), final=(4e-3, 7.5e-3),
           coil=False):
    time = np.unique(np.round(np.concatenate([np.arange(0, EDGE, 1e-9), np.arange(EDGE, EDGE + RAMP, 0.02e-9),
                                              np.arange(EDGE + RAMP, stop + 1e-12, 1e-9)]), 13))
    ramp = np.clip((time - EDGE) / RAMP, 0, 1)
    en = 1.2 * (ramp if rising else 1 - ramp)
    crossing = EDGE + RAMP / 2
    after = np.clip(time - crossing, 0, None)
    m1 = final[0] * (1 - np.exp(-after / tau_m1))
    pin = off[0] + (final[1] - off[0]) * (1 - np.exp(-after / tau_pin))
    iref = np.where(time < crossing, 2.6e-3, 0.55)
    columns = [en, iref, m1, pin]
    if coil:
        columns.append(off[1] + (3.9e-3 - off[1]) * (1 - np.exp(-after / tau_m1)))
    return time, columns


def write(folder, write_wrdata, columns, names=NAMES):
    write_wrdata(folder / "enable.txt", names, columns)
    return folder


def test_settle_time_of_a_known_exponential(tmp_path, write_wrdata):
    time, columns = record(tau_m1=240e-9, tau_pin=100e-9)
    figures = enable.figures(write(tmp_path, write_wrdata, [time] + columns))
    assert figures["wake_up_us"] == pytest.approx(240e-9 * math.log(50) * 1e6, rel=0.01)


def test_the_slower_current_sets_the_wake_up_in_either_order(tmp_path, write_wrdata):
    slow_pin = enable.figures(write(tmp_path, write_wrdata, [record(100e-9, 300e-9)[0]] + record(100e-9, 300e-9)[1]))
    slow_m1 = enable.figures(write(tmp_path, write_wrdata, [record(300e-9, 100e-9)[0]] + record(300e-9, 100e-9)[1]))
    expected = 300e-9 * math.log(50) * 1e6
    assert slow_pin["wake_up_us"] == pytest.approx(expected, rel=0.01)
    assert slow_m1["wake_up_us"] == pytest.approx(expected, rel=0.01)


def test_off_current_is_the_pin_current(tmp_path, write_wrdata):
    time, columns = record(off=(20e-9, 5e-9))
    figures = enable.figures(write(tmp_path, write_wrdata, [time] + columns))
    assert figures["off_pin_ua"] == pytest.approx(0.020, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.020, rel=1e-3)
    assert "off_coil_ua" not in figures
    assert figures["v_iref_off_mv"] == pytest.approx(2.6, rel=1e-3)
    assert figures["on_m1_ma"] == pytest.approx(4.0, rel=1e-3)
    assert figures["on_pin_ma"] == pytest.approx(7.5, rel=1e-3)


def test_a_coil_fed_apart_adds_to_the_off_current(tmp_path, write_wrdata):
    time, columns = record(off=(20e-9, 5e-9), final=(4e-3, 3.6e-3), coil=True)
    figures = enable.figures(write(tmp_path, write_wrdata, [time] + columns, names=COIL_NAMES))
    assert figures["off_pin_ua"] == pytest.approx(0.020, rel=1e-3)
    assert figures["off_coil_ua"] == pytest.approx(0.005, rel=1e-3)
    assert figures["off_current_ua"] == pytest.approx(0.025, rel=1e-3)
    assert figures["on_pin_ma"] == pytest.approx(3.6, rel=1e-3)
    assert figures["on_coil_ma"] == pytest.approx(3.9, rel=1e-3)


def test_a_falling_en_fails(tmp_path, write_wrdata):
    time, columns = record(rising=False)
    with pytest.raises(MeasureError, match="falling"):
        enable.figures(write(tmp_path, write_wrdata, [time] + columns))


def test_a_record_too_short_to_settle_fails(tmp_path, write_wrdata):
    time, columns = record(tau_m1=240e-9, stop=1.4e-6)
    with pytest.raises(MeasureError, match="does not settle"):
        enable.figures(write(tmp_path, write_wrdata, [time] + columns))


def test_a_missing_pin_current_fails(tmp_path, write_wrdata):
    time, columns = record()
    with pytest.raises(Exception, match="i\\(vpin\\)"):
        enable.figures(write(tmp_path, write_wrdata, [time] + columns[:3], names=NAMES[:4]))


def test_a_coil_current_alone_does_not_stand_for_the_pin(tmp_path, write_wrdata):
    time, columns = record(coil=True)
    with pytest.raises(Exception, match="i\\(vpin\\)"):
        enable.figures(write(tmp_path, write_wrdata, [time] + columns[:3] + columns[4:],
                             names=COIL_NAMES[:4] + COIL_NAMES[5:]))


def test_a_garbled_file_fails(tmp_path, run_module):
    (tmp_path / "enable.txt").write_text(" time v(en)\n 0.0 zero\n")
    result = run_module("enable", tmp_path)
    assert result.returncode != 0
    assert "measure.enable" in result.stderr


def test_an_unsettled_record_still_gives_its_off_current_from_the_command(tmp_path, write_wrdata, run_module):
    time, columns = record(tau_m1=240e-9, stop=1.4e-6)
    write(tmp_path, write_wrdata, [time] + columns)
    result = run_module("enable", tmp_path)
    assert result.returncode == 0
    assert "off_current_ua = 0.02" in result.stdout
    assert "wake_up_us" not in result.stdout
    assert "does not settle" in result.stderr
