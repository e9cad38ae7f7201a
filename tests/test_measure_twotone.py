import math

import numpy as np
import pytest

from measure import twotone
from measure.cli import MeasureError

F1, F2 = 2.440e9, 2.441e9
R0 = 50.0
A1 = 4.0


def cubic_for(iip3_dbm):
    # y = a1 x + a3 x^3 has its input intercept at A^2 = 4/3 |a1/a3|
    amplitude_squared = 2 * R0 * 1e-3 * 10 ** (iip3_dbm / 10)
    return -4 / 3 * A1 / amplitude_squared


def two_tone(a3, pin_dbm=-40.0, f1=F1, f2=F2, beats=1.0, points=2**16, jitter=0.0, seed=3):
    window = beats / (f2 - f1)
    count = round(points * beats)
    time = np.arange(count + 1) * (window / count)
    if jitter:
        rng = np.random.default_rng(seed)
        time[1:-1] += rng.uniform(-jitter, jitter, count - 1) * (window / count)

    # x is the voltage at a matched input, half the source EMF
    per_tone = math.sqrt(2 * R0 * 1e-3 * 10 ** (pin_dbm / 10))
    x = per_tone * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.3))
    return time, 2 * x, A1 * x + a3 * x**3


def test_planted_cubic_intercept():
    time, source, output = two_tone(cubic_for(-10.0))
    assert twotone.iip3_dbm(time, source, output, F1, F2) == pytest.approx(-10.0, abs=0.1)


def test_planted_cubic_on_uneven_steps():
    time, source, output = two_tone(cubic_for(-10.0), jitter=0.4)
    assert twotone.iip3_dbm(time, source, output, F1, F2) == pytest.approx(-10.0, abs=0.1)


def test_doubling_a3_lowers_the_intercept_by_3_db():
    a3 = cubic_for(-10.0)
    base = twotone.iip3_dbm(*two_tone(a3), F1, F2)
    doubled = twotone.iip3_dbm(*two_tone(2 * a3), F1, F2)
    assert base - doubled == pytest.approx(10 * math.log10(2), abs=0.02)


def test_reference_resistance_scales_the_input_power():
    time, source, output = two_tone(cubic_for(-10.0))
    at_50 = twotone.iip3_dbm(time, source, output, F1, F2)
    at_100 = twotone.iip3_dbm(time, source, output, F1, F2, r0=100)
    assert at_50 - at_100 == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_later_beat_period_is_used():
    # a start-up burst in the first beat period must not reach the result
    time, source, output = two_tone(cubic_for(-10.0), beats=1.5)
    output = output + np.where(time < 0.4e-6, 0.05 * np.cos(2 * np.pi * 2.439e9 * time), 0.0)
    assert twotone.iip3_dbm(time, source, output, F1, F2) == pytest.approx(-10.0, abs=0.1)


def test_record_shorter_than_a_beat_period_fails():
    time, source, output = two_tone(cubic_for(-10.0))
    cut = len(time) * 9 // 10
    with pytest.raises(MeasureError, match="shorter than"):
        twotone.iip3_dbm(time[:cut], source[:cut], output[:cut], F1, F2)


def test_linear_amplifier_has_no_intercept():
    time, source, output = two_tone(0.0)
    with pytest.raises(MeasureError, match="numerical floor"):
        twotone.iip3_dbm(time, source, output, F1, F2)


def test_tones_off_the_beat_grid_fail():
    time, source, output = two_tone(cubic_for(-10.0))
    with pytest.raises(MeasureError, match="whole multiple"):
        twotone.iip3_dbm(time, source, output, F1 + 0.3e6, F2)


def test_command_line(tmp_path, write_wrdata, run_module):
    f1, f2 = 2.0e9, 2.1e9
    time, source, output = two_tone(cubic_for(-8.0), f1=f1, f2=f2, points=512)
    path = write_wrdata(tmp_path / "two_tone.txt", ["time", "v(vs)", "v(rfout)"],
                        [time, source, output])
    result = run_module("twotone", path, "--f1", f1, "--f2", f2, "--name", "iip3_hg_dbm")
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "iip3_hg_dbm"
    assert float(value) == pytest.approx(-8.0, abs=0.1)

    path.write_text(path.read_text().replace("v(rfout)", "v(out)"))
    result = run_module("twotone", path, "--f1", f1, "--f2", f2)
    assert result.returncode != 0
    assert result.stdout == ""
