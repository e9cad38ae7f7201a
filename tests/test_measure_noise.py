import math
import subprocess

import numpy as np
import pytest

from measure import noise
from measure.cli import MeasureError
from tests.conftest import GARBLED_NOISE_FILES, assert_refused

BOLTZMANN = 1.380649e-23
RS = 50.0


def pad_resistors(loss):
    # matched T pad of power loss L between 50 ohm ports
    k = math.sqrt(loss)
    series = RS * (k - 1) / (k + 1)
    shunt = 2 * RS * k / (loss - 1)
    return series, shunt


def pad_inoise(loss, kelvin):
    # nodal analysis: source resistor, series, shunt, series, noiseless 50 ohm load
    series, shunt = pad_resistors(loss)
    resistors = [(0, None, RS), (0, 1, series), (1, None, shunt), (1, 2, series)]
    admittance = np.zeros((3, 3))
    for first, second, value in resistors + [(2, None, RS)]:
        admittance[first, first] += 1 / value
        if second is not None:
            admittance[second, second] += 1 / value
            admittance[first, second] -= 1 / value
            admittance[second, first] -= 1 / value
    impedance = np.linalg.inv(admittance)

    onoise_power = 0.0
    for first, second, value in resistors:
        transfer = impedance[2, first] - (impedance[2, second] if second is not None else 0.0)
        onoise_power += 4 * BOLTZMANN * kelvin / value * transfer**2
    gain = impedance[2, 0] / RS
    return math.sqrt(onoise_power) / abs(gain), math.sqrt(onoise_power)


def write_noise(write, folder, inoise, onoise=1e-9, freq=2.44e9):
    return write(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [np.array([freq]), np.array([inoise]), np.array([onoise])])


def test_pad_reference_is_a_plain_thermal_source():
    # the pad and its source look like a 50 ohm resistor at T from the output
    inoise, onoise = pad_inoise(2.0, 358.0)
    assert onoise == pytest.approx(math.sqrt(BOLTZMANN * 358.0 * RS))
    assert inoise == pytest.approx(math.sqrt(4 * BOLTZMANN * 358.0 * RS * 2.0))


@pytest.mark.parametrize("kelvin, expected", [(358.0, 3.49), (290.0, 3.01)])
def test_three_db_pad(kelvin, expected):
    inoise, _ = pad_inoise(2.0, kelvin)
    assert noise.noise_figure_db(inoise, kelvin) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("loss_db, kelvin", [(1.0, 233.15), (6.0, 300.15), (10.0, 358.15)])
def test_pads_follow_one_plus_loss_excess(loss_db, kelvin):
    loss = 10 ** (loss_db / 10)
    inoise, _ = pad_inoise(loss, kelvin)
    expected = 10 * math.log10(1 + (loss - 1) * kelvin / 290)
    assert noise.noise_figure_db(inoise, kelvin) == pytest.approx(expected, abs=1e-6)


def test_source_resistance_option():
    kelvin = 300.0
    inoise = math.sqrt(4 * BOLTZMANN * kelvin * 75.0 * 2.0)
    expected = 10 * math.log10(1 + kelvin / 290)
    assert noise.noise_figure_db(inoise, kelvin, rs=75) == pytest.approx(expected, abs=1e-6)


def test_noiseless_source_is_refused():
    with pytest.raises(MeasureError, match="not noisy"):
        noise.noise_figure_db(0.5 * math.sqrt(4 * BOLTZMANN * 300 * RS), 300.0)


def test_corner_temperature_from_the_environment(tmp_path, write_wrdata, run_module):
    write_noise(write_wrdata, tmp_path, pad_inoise(2.0, 358.0)[0])
    result = run_module("noise", tmp_path, env={"SIGNOFF_TEMP": "84.85"})
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    assert name == "nf_hg_db"
    assert float(value) == pytest.approx(3.49, abs=0.01)


def test_temperature_option_wins(tmp_path, write_wrdata, monkeypatch, capsys):
    write_noise(write_wrdata, tmp_path, pad_inoise(2.0, 290.0)[0])
    monkeypatch.setenv("SIGNOFF_TEMP", "84.85")
    assert noise.main([str(tmp_path), "--temp", "16.85"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(3.01, abs=0.01)


def test_missing_temperature_fails(tmp_path, write_wrdata, run_module):
    write_noise(write_wrdata, tmp_path, pad_inoise(2.0, 300.0)[0])
    assert_refused(run_module("noise", tmp_path), "SIGNOFF_TEMP")


@pytest.mark.parametrize("temp", ["", "hot", "nan", "-300"])
def test_bad_temperature_fails(tmp_path, write_wrdata, capsys, monkeypatch, temp):
    write_noise(write_wrdata, tmp_path, pad_inoise(2.0, 300.0)[0])
    monkeypatch.setenv("SIGNOFF_TEMP", temp)
    assert noise.main([str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_row_away_from_2440_mhz_fails(tmp_path, write_wrdata, capsys):
    write_noise(write_wrdata, tmp_path, pad_inoise(2.0, 300.0)[0], freq=2.44e9 + 2e3)
    assert noise.main([str(tmp_path), "--temp", "27"]) == 1
    assert "2.44 GHz" in capsys.readouterr().err


@pytest.mark.parametrize("text", GARBLED_NOISE_FILES)
def test_garbled_noise_file_fails(tmp_path, run_module, text):
    (tmp_path / "noise.txt").write_text(text)
    assert_refused(run_module("noise", tmp_path, "--temp", "27"), "noise.txt")


def test_missing_noise_file_fails(tmp_path, capsys):
    assert noise.main([str(tmp_path), "--temp", "27"]) == 1
    assert "noise.txt" in capsys.readouterr().err


PAD_DECK = """matched 3 dB pad at 84.85 C
.option temp=84.85
vsource in 0 dc 0 ac 1
rs in a 50
r1 a b {series}
r2 b 0 {shunt}
r3 b out {series}
rl out 0 50 noisy=0
.control
set wr_singlescale
set wr_vecnames
noise v(out) vsource lin 1 2.44e9 2.44e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


def test_pad_simulated_by_ngspice(tmp_path, capsys):
    series, shunt = pad_resistors(2.0)
    (tmp_path / "pad.cir").write_text(PAD_DECK.format(series=f"{series:.6f}", shunt=f"{shunt:.6f}"))
    subprocess.run(["ngspice", "-b", "pad.cir"], cwd=tmp_path, capture_output=True, timeout=60)
    assert noise.main([str(tmp_path), "--temp", "84.85"]) == 0
    assert float(capsys.readouterr().out.split(" = ")[1]) == pytest.approx(3.49, abs=0.01)
