import math

import numpy as np
import pytest

from measure import enable_tone
from measure.cli import MeasureError

NAMES = ["time", "v(en)", "v(vs)", "v(rfout)", "i(vreturn)", "i(vpin)"]
TONE = 2.44e9
EDGE = 50e-9
RAMP = 0.2e-9
STEP = 20e-12
EMF = 11.25e-3


def record(tau_m1=30e-9, tau_pin=20e-9, tau_gain=30e-9, ripple=0.2, stop=600e-9, rising=True):
    time = np.arange(0, stop + STEP / 2, STEP)
    ramp = np.clip((time - EDGE) / RAMP, 0, 1)
    en = 1.2 * (ramp if rising else 1 - ramp)
    after = np.clip(time - (EDGE + RAMP / 2), 0, None)
    phase = 2 * np.pi * TONE * time
    source = EMF * np.sin(phase)
    envelope = 2.0 * (1 - np.exp(-after / tau_gain))
    output = EMF / 2 * envelope * np.sin(phase + 0.8)
    m1 = 4e-3 * (1 - np.exp(-after / tau_m1)) * (1 + ripple * np.sin(phase + 0.3))
    pin = 3.6e-3 * (1 - np.exp(-after / tau_pin)) * (1 + ripple * np.cos(phase))
    return [time, en, source, output, m1, pin]


def write(folder, write_wrdata, columns, names=NAMES):
    write_wrdata(folder / "enable_tone.txt", names, columns)
    return folder


def test_wake_up_through_the_tone_ripple(tmp_path, write_wrdata):
    figures = enable_tone.figures(write(tmp_path, write_wrdata, record()))
    # a 20 % ripple on either current would hold it outside the 2 % band without the cycle mean
    assert figures["wake_up_tone_us"] == pytest.approx(30e-9 * math.log(50) * 1e6, rel=0.02)
    assert figures["gain_final_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)


@pytest.mark.parametrize("taus", [(30e-9, 15e-9), (15e-9, 30e-9)], ids=["m1_slower", "pin_slower"])
def test_the_slower_current_sets_the_wake_up_in_either_order(tmp_path, write_wrdata, taus):
    figures = enable_tone.figures(write(tmp_path, write_wrdata, record(*taus)))
    assert figures["wake_up_tone_us"] == pytest.approx(30e-9 * math.log(50) * 1e6, rel=0.02)


def test_gain_at_wake_up_against_final(tmp_path, write_wrdata):
    # the output envelope is 1 - exp(-t / tau) with tau twice the currents', so at their wake-up
    # it stands at 1 - 50 ** -0.5, about -1.3 dB, and the sign says it is still rising
    figures = enable_tone.figures(write(tmp_path, write_wrdata, record(tau_m1=20e-9, tau_pin=20e-9, tau_gain=40e-9)))
    expected = 20 * math.log10(1 - 50 ** -0.5)
    assert figures["gain_at_wake_up_db"] == pytest.approx(expected, abs=0.1)


def test_gain_at_a_given_wake_up(tmp_path, write_wrdata):
    folder = write(tmp_path, write_wrdata, record(tau_gain=30e-9))
    figures = enable_tone.figures(folder, wake_up_us=0.06)
    assert figures["gain_at_given_wake_up_db"] == pytest.approx(20 * math.log10(1 - math.exp(-2)), abs=0.05)
    with pytest.raises(MeasureError, match="outside the record"):
        enable_tone.figures(folder, wake_up_us=2.0)


def test_a_falling_en_fails(tmp_path, write_wrdata):
    with pytest.raises(MeasureError, match="falling"):
        enable_tone.figures(write(tmp_path, write_wrdata, record(rising=False)))


def test_a_missing_output_fails(tmp_path, write_wrdata):
    columns = record()
    names = NAMES[:3] + NAMES[4:]
    with pytest.raises(Exception, match="v\\(rfout\\)"):
        enable_tone.figures(write(tmp_path, write_wrdata, columns[:3] + columns[4:], names))


def test_a_record_that_never_settles_fails(tmp_path, write_wrdata):
    with pytest.raises(MeasureError, match="settle"):
        enable_tone.figures(write(tmp_path, write_wrdata, record(tau_m1=300e-9)))


def test_the_command_fails_on_a_garbled_file(tmp_path, run_module):
    (tmp_path / "enable_tone.txt").write_text(" time v(en)\n 0.0 oops\n")
    result = run_module("measure.enable_tone", str(tmp_path))
    assert result.returncode != 0
    assert "measure.enable_tone" in result.stderr
