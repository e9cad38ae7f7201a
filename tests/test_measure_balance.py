import subprocess

import numpy as np
import pytest

from measure import balance
from tests.conftest import assert_refused, run_main

NAMES = ["frequency", "v(rfout_p)", "v(rfout_n)"]


def outputs(gain_db, phase_deg, scale=0.7 * np.exp(0.9j)):
    # v(rfout_p) leads the inverse of v(rfout_n) by phase_deg
    negative = scale
    positive = -negative * 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))
    return positive, negative


def write_balance(write, folder, positive, negative, freq=(5.5e9,)):
    count = len(freq)
    return write(folder / "balance.txt", NAMES,
                 [np.asarray(freq, dtype=float), np.full(count, positive, dtype=complex),
                  np.full(count, negative, dtype=complex)])


def run(folder, capsys):
    return run_main(balance.main, capsys, folder)


@pytest.mark.parametrize("gain_db, phase_deg", [
    (0.3, 4.0), (-0.3, 4.0), (0.3, -4.0), (-0.3, -4.0), (0.0, 0.0), (1.7, 0.25),
])
def test_known_ratio_and_phase(tmp_path, write_wrdata, capsys, gain_db, phase_deg):
    write_balance(write_wrdata, tmp_path, *outputs(gain_db, phase_deg))
    figures = run(tmp_path, capsys)
    assert list(figures) == ["balance_gain_db", "balance_phase_deg"]
    assert figures["balance_gain_db"] == pytest.approx(abs(gain_db), abs=1e-6)
    assert figures["balance_phase_deg"] == pytest.approx(abs(phase_deg), abs=1e-6)


@pytest.mark.parametrize("phase_deg, expected", [(178.0, 2.0), (-178.0, 2.0), (90.0, 90.0),
                                                  (-135.0, 45.0)])
def test_phase_difference_is_wrapped(phase_deg, expected):
    # phase_deg here is the plain difference of the two phases
    positive = 0.5 * np.exp(1j * np.radians(30 + phase_deg))
    negative = 0.5 * np.exp(1j * np.radians(30))
    assert balance.balance(positive, negative)[1] == pytest.approx(expected, abs=1e-9)


def test_outputs_in_phase_read_180_degrees():
    assert balance.balance(0.4 + 0.1j, 0.4 + 0.1j) == pytest.approx((0.0, 180.0), abs=1e-9)


def test_row_at_5500_mhz_is_used(tmp_path, write_wrdata, capsys):
    freq = [5.4e9, 5.5e9, 5.6e9]
    parts = [outputs(2.0, 20.0), outputs(0.2, -3.0), outputs(-2.0, -20.0)]
    write_wrdata(tmp_path / "balance.txt", NAMES,
                 [np.array(freq), np.array([p for p, _ in parts]), np.array([n for _, n in parts])])
    figures = run(tmp_path, capsys)
    assert figures["balance_gain_db"] == pytest.approx(0.2, abs=1e-6)
    assert figures["balance_phase_deg"] == pytest.approx(3.0, abs=1e-6)


def refused(tmp_path, run_module, *words):
    assert_refused(run_module("balance", tmp_path), *words)


def test_missing_row_fails(tmp_path, write_wrdata, run_module):
    write_balance(write_wrdata, tmp_path, *outputs(0.1, 1.0), freq=(5.5e9 + 2e3,))
    refused(tmp_path, run_module, "balance.txt", "5.5000 GHz")


def test_zero_output_fails(tmp_path, write_wrdata, run_module):
    write_balance(write_wrdata, tmp_path, 0.5 + 0.1j, 0j)
    refused(tmp_path, run_module, "balance.txt", "zero")


def test_missing_column_fails(tmp_path, write_wrdata, run_module):
    write_wrdata(tmp_path / "balance.txt", NAMES[:2], [np.array([5.5e9]), np.array([0.5 + 0.1j])])
    refused(tmp_path, run_module, "v(rfout_n)")


def test_real_column_fails(tmp_path, write_wrdata, run_module):
    write_wrdata(tmp_path / "balance.txt", NAMES,
                 [np.array([5.5e9]), np.array([0.5 + 0.1j]), np.array([-0.5])])
    refused(tmp_path, run_module, "v(rfout_n)", "complex")


@pytest.mark.parametrize("text", [
    "",
    " frequency v(rfout_p) v(rfout_p) v(rfout_n) v(rfout_n)\n 5.5e9 0.1 0.2 -0.1\n",
    " frequency v(rfout_p) v(rfout_p) v(rfout_n) v(rfout_n)\n 5.5e9 0.1 0.2 -0.1 x.2\n",
    " 5.5e9 0.1 0.2 -0.1 -0.2\n",
])
def test_garbled_file_fails(tmp_path, run_module, text):
    (tmp_path / "balance.txt").write_text(text)
    refused(tmp_path, run_module, "balance.txt")


def test_missing_file_fails(tmp_path, run_module):
    refused(tmp_path, run_module, "balance.txt")


BALANCE_DECK = """differential drive of an unbalanced pair
vsource in 0 dc 0 ac 1
ep sp 0 in 0 0.5
en sn 0 in 0 -0.5
rp sp rfout_p 50
cp rfout_p 0 0.6p
rn sn rfout_n 50
cn rfout_n 0 0.5p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 5.5e9 5.5e9
wrdata balance.txt v(rfout_p) v(rfout_n)
.endc
.end
"""


def test_rc_pair_simulated_by_ngspice(tmp_path, capsys):
    (tmp_path / "balance.cir").write_text(BALANCE_DECK)
    subprocess.run(["ngspice", "-b", "balance.cir"], cwd=tmp_path, capture_output=True, timeout=60)
    figures = run(tmp_path, capsys)

    omega = 2 * np.pi * 5.5e9
    positive = 0.5 / (1 + 1j * omega * 50 * 0.6e-12)
    negative = -0.5 / (1 + 1j * omega * 50 * 0.5e-12)
    gain_db = abs(20 * np.log10(abs(positive / negative)))
    phase_deg = abs(np.degrees(np.angle(-positive / negative)))
    assert gain_db == pytest.approx(0.748, abs=0.001)
    assert figures["balance_gain_db"] == pytest.approx(gain_db, abs=1e-5)
    assert figures["balance_phase_deg"] == pytest.approx(phase_deg, abs=1e-4)
