import math
import subprocess

import numpy as np
import pytest

from measure import noise_diff
from tests.conftest import GARBLED_NOISE_FILES, assert_refused

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 100.0
FREQUENCIES = [5.15e9, 5.50e9, 5.85e9]


def inoise(factor, kelvin):
    # the source pair at the corner temperature plus the amplifier's own share at 290 K
    return math.sqrt(4 * BOLTZMANN * kelvin * RS + (factor - 1) * 4 * BOLTZMANN * T0 * RS)


def write_noise(write, folder, densities, freq=FREQUENCIES):
    return write(folder / "noise.txt", ["frequency", "inoise_spectrum", "onoise_spectrum"],
                 [np.asarray(freq, dtype=float), np.asarray(densities, dtype=float),
                  np.full(len(freq), 1e-9)])


def run(folder, capsys, temp="84.85"):
    code = noise_diff.main([str(folder), "--temp", temp])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    name, value = captured.out.strip().split(" = ")
    assert name == "nf_hg_db"
    return float(value)


@pytest.mark.parametrize("temp", ["-40", "26.85", "84.85"])
def test_noiseless_amplifier_reads_zero(tmp_path, write_wrdata, capsys, temp):
    kelvin = float(temp) + 273.15
    write_noise(write_wrdata, tmp_path, [inoise(1.0, kelvin)] * 3)
    assert run(tmp_path, capsys, temp) == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("factor", [1.5, 2.0, 3.2])
def test_known_added_noise(tmp_path, write_wrdata, capsys, factor):
    write_noise(write_wrdata, tmp_path, [inoise(factor, 358.0)] * 3)
    assert run(tmp_path, capsys) == pytest.approx(10 * math.log10(factor), abs=1e-4)


@pytest.mark.parametrize("factors", [(2.2, 1.8, 1.5), (1.5, 1.8, 2.2), (1.8, 2.2, 1.5)])
def test_worst_of_three_frequencies(tmp_path, write_wrdata, capsys, factors):
    write_noise(write_wrdata, tmp_path, [inoise(factor, 358.0) for factor in factors])
    assert run(tmp_path, capsys) == pytest.approx(10 * math.log10(2.2), abs=1e-4)


def test_density_referred_to_one_leg_is_refused(tmp_path, write_wrdata, capsys):
    # a balun of +-V instead of +-V/2 halves the density, which falls below the 100 ohm source
    write_noise(write_wrdata, tmp_path, [inoise(2.0, 358.0) / 2] * 3)
    assert noise_diff.main([str(tmp_path), "--temp", "84.85"]) == 1
    assert "not noisy" in capsys.readouterr().err


@pytest.mark.parametrize("freq, missing", [
    ([5.15e9, 5.50e9], "5.85 GHz"),
    ([5.15e9, 5.85e9], "5.5 GHz"),
    ([5.15e9 + 2e3, 5.50e9, 5.85e9], "5.15 GHz"),
])
def test_missing_frequency_is_refused(tmp_path, write_wrdata, capsys, freq, missing):
    write_noise(write_wrdata, tmp_path, [inoise(2.0, 358.0)] * len(freq), freq=freq)
    assert noise_diff.main([str(tmp_path), "--temp", "84.85"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert missing in captured.err


def test_temperature_from_the_environment(tmp_path, write_wrdata, run_module):
    write_noise(write_wrdata, tmp_path, [inoise(2.0, 233.15)] * 3)
    result = run_module("noise_diff", tmp_path, env={"SIGNOFF_TEMP": "-40"})
    assert result.returncode == 0, result.stderr
    assert float(result.stdout.split(" = ")[1]) == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_missing_temperature_fails(tmp_path, write_wrdata, run_module):
    write_noise(write_wrdata, tmp_path, [inoise(2.0, 300.0)] * 3)
    assert_refused(run_module("noise_diff", tmp_path), "SIGNOFF_TEMP")


@pytest.mark.parametrize("text", GARBLED_NOISE_FILES)
def test_garbled_noise_file_fails(tmp_path, run_module, text):
    (tmp_path / "noise.txt").write_text(text)
    assert_refused(run_module("noise_diff", tmp_path, "--temp", "27"), "noise.txt")


BALUN_DECK = """differential source through an ideal balun at 84.85 C
.option temp=84.85
vsource in 0 dc 0 ac 1
ep sp 0 in 0 0.5
en sn 0 in 0 -0.5
rsp sp inp 50
rsn sn inn 50
{termination}
eamp outp outn inp inn 4
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp, outn) vsource lin 3 5.15e9 5.85e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
"""


@pytest.mark.parametrize("termination, factor", [
    ("* no termination", 1.0),
    ("rterm inp inn 100", 1 + 358.0 / T0),
])
def test_balun_simulated_by_ngspice(tmp_path, capsys, termination, factor):
    (tmp_path / "balun.cir").write_text(BALUN_DECK.format(termination=termination))
    subprocess.run(["ngspice", "-b", "balun.cir"], cwd=tmp_path, capture_output=True, timeout=60)
    assert run(tmp_path, capsys) == pytest.approx(10 * math.log10(factor), abs=0.01)
