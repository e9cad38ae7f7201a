import math

import numpy as np
import pytest

from measure import tran
from tests.conftest import assert_refused, run_main

TONE = 2.44e9
PERIOD = 1 / TONE
WINDOW = 12 * PERIOD
NAMES = ["time", "v(vs)", "v(rfout)", "v(mode)"]


def envelope_db(t, toggles, gains, tails):
    segment = np.searchsorted(toggles, t, side="right")
    starts = np.concatenate([[0.0], toggles])[segment]
    size = np.array([tail[0] for tail in tails])[segment]
    tau = np.array([tail[1] for tail in tails])[segment]
    return np.asarray(gains)[segment] + size * np.exp(-(t - starts) / tau)


def record(toggles=(10e-9, 310e-9), stop=530e-9, gains=(13.0, 3.0, 13.0),
           tails=((0.0, 1.0), (2.0, 40e-9), (-3.0, 40e-9)), steps=(0.02, 0.09), seed=1,
           tone=TONE):
    rng = np.random.default_rng(seed)
    count = int(stop * tone / steps[0]) + 2
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(*steps, size=count) / tone)])
    time = time[time <= stop]

    toggles = np.asarray(toggles)
    segment = np.searchsorted(toggles, time, side="right")
    phase = np.array([0.7, -0.4, 0.9, 0.1])[segment]
    source_amplitude = 0.02
    output_amplitude = source_amplitude / 2 * 10 ** (envelope_db(time, toggles, gains, tails) / 20)
    omega = 2 * np.pi * tone
    source = source_amplitude * np.cos(omega * time)
    output = 0.6 + output_amplitude * np.cos(omega * time + phase)

    # 1.2 V mode pin with 200 ps ramps, high first
    corners, levels, level = [0.0], [1.2], 1.2
    for moment in toggles:
        corners += [moment - 100e-12, moment + 100e-12]
        levels += [level, 1.2 - level]
        level = 1.2 - level
    corners.append(stop + 1e-9)
    levels.append(level)
    mode = np.interp(time, corners, levels)
    return [time, source, output, mode]


def write_record(write, folder, columns, names=NAMES):
    return write(folder / "mode_tran.txt", names, columns)


def run(folder, capsys, *options):
    return run_main(tran.main, capsys, folder, *options)


def expected_settle(toggles, stop, gains, tails, settle=100e-9):
    def at(t):
        return float(envelope_db(np.array([t]), np.asarray(toggles), gains, tails)[0])
    first, second = toggles
    hg_before = at(first - WINDOW / 2)
    lg_final = at(second - WINDOW / 2)
    hg_final = at(stop - WINDOW / 2)
    lg_settle = at(first + settle + WINDOW / 2)
    hg_settle = at(second + settle + WINDOW / 2)
    return max(abs(lg_settle - lg_final), abs(hg_settle - hg_final), abs(hg_settle - hg_before))


def test_known_gains_and_settling(tmp_path, write_wrdata, capsys):
    tails = ((0.0, 1.0), (2.0, 40e-9), (-3.0, 40e-9))
    write_record(write_wrdata, tmp_path, record(tails=tails))
    figures = run(tmp_path, capsys)
    assert list(figures) == ["gain_hg_db", "step_db", "settle_db"]
    assert figures["gain_hg_db"] == pytest.approx(13.0, abs=0.05)
    assert figures["step_db"] == pytest.approx(10.0, abs=0.05)

    # the undershoot on the return to high gain is the larger tail, near 0.23 dB
    settle = expected_settle((10e-9, 310e-9), 530e-9, (13.0, 3.0, 13.0), tails)
    assert settle == pytest.approx(3 * math.exp(-(100e-9 + WINDOW / 2) / 40e-9), abs=0.02)
    assert figures["settle_db"] == pytest.approx(settle, abs=0.05)


def test_shorter_settle_option(tmp_path, write_wrdata, capsys):
    tails = ((0.0, 1.0), (2.0, 40e-9), (0.0, 1.0))
    write_record(write_wrdata, tmp_path, record(tails=tails))
    figures = run(tmp_path, capsys, "--settle", "50e-9")
    expected = expected_settle((10e-9, 310e-9), 530e-9, (13.0, 3.0, 13.0), tails, 50e-9)
    assert expected == pytest.approx(0.5, abs=0.1)
    assert figures["settle_db"] == pytest.approx(expected, abs=0.05)


def test_return_is_compared_with_the_earlier_high_gain(tmp_path, write_wrdata, capsys):
    flat = ((0.0, 1.0),) * 3
    write_record(write_wrdata, tmp_path, record(gains=(13.0, 3.0, 12.8), tails=flat))
    figures = run(tmp_path, capsys)
    assert figures["gain_hg_db"] == pytest.approx(13.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_db"] == pytest.approx(0.2, abs=0.01)


def test_command_line_run(tmp_path, write_wrdata, run_module):
    write_record(write_wrdata, tmp_path, record())
    result = run_module("tran", tmp_path)
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["gain_hg_db", "step_db", "settle_db"]


def refusal(tmp_path, write_wrdata, run_module, columns, names=NAMES):
    write_record(write_wrdata, tmp_path, columns, names)
    return assert_refused(run_module("tran", tmp_path))


def test_third_toggle_fails(tmp_path, write_wrdata, run_module):
    columns = record(toggles=(10e-9, 310e-9, 420e-9), gains=(13.0, 3.0, 13.0, 3.0),
                     tails=((0.0, 1.0),) * 4)
    assert "found 3 mode toggles" in refusal(tmp_path, write_wrdata, run_module, columns)


def test_single_toggle_fails(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, record(toggles=(10e-9,), stop=200e-9))
    assert tran.main([str(tmp_path)]) == 1
    assert "found 1 mode toggles" in capsys.readouterr().err


def test_record_ending_before_the_last_window_fails(tmp_path, write_wrdata, run_module):
    columns = record(stop=310e-9 + 100e-9 + 1.5 * WINDOW)
    assert "ends before the last window" in refusal(tmp_path, write_wrdata, run_module, columns)


def test_first_window_too_short_fails(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, record(toggles=(3e-9, 303e-9)))
    assert tran.main([str(tmp_path)]) == 1
    assert "too short" in capsys.readouterr().err


def test_toggles_too_close_fail(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, record(toggles=(10e-9, 112e-9), stop=330e-9))
    assert tran.main([str(tmp_path)]) == 1
    assert "too close" in capsys.readouterr().err


def test_missing_column_fails(tmp_path, write_wrdata, run_module):
    columns = record()[:3]
    assert "v(mode)" in refusal(tmp_path, write_wrdata, run_module, columns, NAMES[:3])


def test_start_in_low_gain_fails(tmp_path, write_wrdata, capsys):
    columns = record()
    columns[3] = 1.2 - columns[3]
    write_record(write_wrdata, tmp_path, columns)
    assert tran.main([str(tmp_path)]) == 1
    assert "high gain" in capsys.readouterr().err


def test_coarse_time_steps_fail(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, record(steps=(0.05, 0.2)))
    assert tran.main([str(tmp_path)]) == 1
    assert "too coarse" in capsys.readouterr().err


def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(0.02, 0.09, 4000) * PERIOD)])
    values = 0.3 + 0.25 * np.sin(2 * np.pi * TONE * time + 1.1)
    amplitude = tran.tone_amplitude(time, values, 20 * PERIOD, TONE, 12)
    assert amplitude == pytest.approx(0.25, rel=2e-3)


def test_toggle_times_and_edge_starts():
    time = np.linspace(0, 40e-9, 4001)
    mode = np.interp(time, [0, 10.0e-9, 10.2e-9, 30.0e-9, 30.4e-9], [1.2, 1.2, 0.0, 0.0, 1.2])
    falling, rising = tran.find_toggles(time, mode)
    assert (falling.direction, rising.direction) == (-1, 1)
    assert falling.time == pytest.approx(10.1e-9, abs=1e-15)
    assert falling.start == pytest.approx(10.02e-9, abs=1e-15)
    assert rising.time == pytest.approx(30.2e-9, abs=1e-15)
    assert rising.start == pytest.approx(30.04e-9, abs=1e-15)


DIFFERENTIAL_NAMES = ["time", "v(vs)", "v(rfout_p)", "v(rfout_n)", "v(mode)"]


def differential_record(tone=5.5e9):
    time, source, output, mode = record(tails=((0.0, 1.0),) * 3, tone=tone)

    # a common-mode tone three times the differential one must cancel
    common = 0.6 + 0.3 * np.cos(2 * np.pi * tone * time + 0.3)
    half = (output - 0.6) / 2
    return [time, source, common + half, common - half, mode]


def test_differential_output_at_5500_mhz(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, differential_record(), DIFFERENTIAL_NAMES)
    figures = run(tmp_path, capsys, "--tone", "5.5e9", "--differential")
    assert list(figures) == ["gain_hg_db", "step_db", "settle_db"]
    assert figures["gain_hg_db"] == pytest.approx(13.0, abs=0.01)
    assert figures["step_db"] == pytest.approx(10.0, abs=0.01)
    assert figures["settle_db"] == pytest.approx(0.0, abs=0.01)


def test_differential_record_needs_the_option(tmp_path, write_wrdata, capsys):
    write_record(write_wrdata, tmp_path, differential_record(), DIFFERENTIAL_NAMES)
    assert tran.main([str(tmp_path), "--tone", "5.5e9"]) == 1
    assert "no column v(rfout)" in capsys.readouterr().err


def test_differential_option_needs_both_outputs(tmp_path, write_wrdata, capsys):
    columns = differential_record()
    del columns[3]
    write_record(write_wrdata, tmp_path, columns, DIFFERENTIAL_NAMES[:3] + DIFFERENTIAL_NAMES[4:])
    assert tran.main([str(tmp_path), "--tone", "5.5e9", "--differential"]) == 1
    assert "v(rfout_n)" in capsys.readouterr().err
