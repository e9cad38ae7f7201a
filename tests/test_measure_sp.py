import math
import subprocess

import numpy as np
import pytest

from measure import sp
from measure.cli import MeasureError
from tests.conftest import assert_refused, rollett, run_main

BAND = 2.400e9 + 0.5e6 * np.arange(168)
WIDE = np.geomspace(0.1e9, 10e9, 41)
NAMES = ["frequency", "s_1_1", "s_2_1", "s_1_2", "s_2_2"]
FIGURES = ["s21_hg_db", "s21_lg_db", "gain_step_db", "s11_hg_max_db", "s11_lg_max_db",
           "k_hg_min", "k_lg_min", "delta_hg_max", "delta_lg_max"]


def linear(db, angle=0.0):
    return 10 ** (np.asarray(db, dtype=float) / 20) * np.exp(1j * angle)


def amplifier(gain_db):
    return {"s11": linear(-12, -1.0), "s21": linear(gain_db, 2.0),
            "s12": linear(-35, 0.5), "s22": linear(-10, 0.3)}


def matched_pad():
    # a 3.01 dB pad, matched to -120 dB so S11 still reads in dB
    return {"s11": 1e-6 + 0j, "s21": 2 ** -0.5, "s12": 2 ** -0.5, "s22": 1e-6 + 0j}


def swapped(ports):
    return {"s11": ports["s22"], "s21": ports["s12"], "s12": ports["s21"], "s22": ports["s11"]}


def write_sweep(write, path, freq, ports):
    columns = [freq] + [np.broadcast_to(np.asarray(ports[key], dtype=complex), freq.shape)
                        for key in ("s11", "s21", "s12", "s22")]
    return write(path, NAMES, columns)


def write_run(write, folder, hg=None, lg=None, band=BAND, wide=WIDE, band_ports=None):
    for mode, ports in (("hg", hg or amplifier(13)), ("lg", lg or amplifier(3))):
        band_mode = (band_ports or {}).get(mode, ports)
        write_sweep(write, folder / f"sp_{mode}_band.txt", band, band_mode)
        write_sweep(write, folder / f"sp_{mode}_wide.txt", wide, ports)
    return folder


def run(folder, capsys):
    return run_main(sp.main, capsys, folder)


def test_figures_of_a_plain_amplifier(tmp_path, write_wrdata, capsys):
    figures = run(write_run(write_wrdata, tmp_path), capsys)
    assert list(figures) == FIGURES
    assert figures["s21_hg_db"] == pytest.approx(13, abs=1e-4)
    assert figures["s21_lg_db"] == pytest.approx(3, abs=1e-4)
    assert figures["gain_step_db"] == pytest.approx(10, abs=1e-4)
    assert figures["s11_hg_max_db"] == pytest.approx(-12, abs=1e-4)
    k, delta = rollett(amplifier(13))
    assert figures["k_hg_min"] == pytest.approx(k, rel=1e-4)
    assert figures["delta_hg_max"] == pytest.approx(delta, rel=1e-4)
    k, delta = rollett(amplifier(3))
    assert figures["k_lg_min"] == pytest.approx(k, rel=1e-4)
    assert figures["delta_lg_max"] == pytest.approx(delta, rel=1e-4)


def test_s21_is_read_at_2440_mhz(tmp_path, write_wrdata, capsys):
    sloped = amplifier(13)
    sloped["s21"] = linear(12 + 2 * (BAND - BAND[0]) / (BAND[-1] - BAND[0]), 2.0)
    figures = run(write_run(write_wrdata, tmp_path, band_ports={"hg": sloped}), capsys)
    assert figures["s21_hg_db"] == pytest.approx(12 + 2 * 40 / 83.5, abs=1e-4)


def test_ports_swapped_read_the_reverse_path(tmp_path, write_wrdata, capsys):
    (tmp_path / "forward").mkdir()
    (tmp_path / "reverse").mkdir()
    forward = run(write_run(write_wrdata, tmp_path / "forward"), capsys)
    reverse = run(write_run(write_wrdata, tmp_path / "reverse", hg=swapped(amplifier(13))), capsys)
    assert forward["s21_hg_db"] == pytest.approx(13, abs=1e-4)
    assert reverse["s21_hg_db"] == pytest.approx(-35, abs=1e-4)
    assert reverse["s11_hg_max_db"] == pytest.approx(-10, abs=1e-4)
    assert reverse["gain_step_db"] == pytest.approx(-38, abs=1e-4)
    assert reverse["k_hg_min"] == pytest.approx(forward["k_hg_min"], rel=1e-6)
    assert reverse["delta_hg_max"] == pytest.approx(forward["delta_hg_max"], rel=1e-6)


@pytest.mark.parametrize("peak", ["first", "last"])
def test_worst_s11_in_either_order(tmp_path, write_wrdata, capsys, peak):
    ramp = np.linspace(-15, -9, len(BAND))
    ports = amplifier(13)
    ports["s11"] = linear(ramp if peak == "last" else ramp[::-1], -1.0)
    figures = run(write_run(write_wrdata, tmp_path, band_ports={"hg": ports}), capsys)
    assert figures["s11_hg_max_db"] == pytest.approx(-9, abs=1e-4)
    assert figures["s11_lg_max_db"] == pytest.approx(-12, abs=1e-4)


def test_s11_outside_the_band_is_ignored(tmp_path, write_wrdata, capsys):
    band = 2.390e9 + 0.5e6 * np.arange(208)
    ports = amplifier(13)
    outside = (band < sp.BAND_START - 1) | (band > sp.BAND_STOP + 1)
    ports["s11"] = linear(np.where(outside, -3.0, -12.0), -1.0)
    write_run(write_wrdata, tmp_path, band=band)
    write_sweep(write_wrdata, tmp_path / "sp_hg_band.txt", band, ports)
    figures = run(tmp_path, capsys)
    assert figures["s11_hg_max_db"] == pytest.approx(-12, abs=1e-4)


def test_matched_attenuator_k_and_delta(tmp_path, write_wrdata, capsys):
    # K = (L^2 + 1) / 2L = 1.25 and |Delta| = 1/L = 0.5
    pad = matched_pad()
    figures = run(write_run(write_wrdata, tmp_path, hg=pad, lg=pad), capsys)
    assert figures["k_hg_min"] == pytest.approx(1.25, rel=1e-6)
    assert figures["delta_lg_max"] == pytest.approx(0.5, rel=1e-6)


def test_matched_amplifier_k(tmp_path, write_wrdata, capsys):
    # with S11 = S22 near 0 and x = |S12 S21|, K = (1 + x^2) / 2x and |Delta| = x
    ports = {"s11": linear(-120), "s21": linear(13, 2.0),
             "s12": linear(-35, 0.5), "s22": linear(-120)}
    figures = run(write_run(write_wrdata, tmp_path, hg=ports), capsys)
    x = 10 ** (-22 / 20)
    assert figures["k_hg_min"] == pytest.approx((1 + x * x) / (2 * x), rel=1e-6)
    assert figures["delta_hg_max"] == pytest.approx(x, rel=1e-6)


def conditionally_stable():
    # K = (1 - 0.81 - 0.64 + 0.5809) / 0.5 = 0.2618 and |Delta| = sqrt(0.5809)
    return {"s11": 0.9 + 0j, "s21": 5 + 0j, "s12": 0.05j, "s22": 0.8 + 0j}


@pytest.mark.parametrize("where", ["wide", "band"])
def test_least_k_over_wide_and_band_points(tmp_path, write_wrdata, capsys, where):
    pad = matched_pad()
    write_run(write_wrdata, tmp_path, hg=pad, lg=pad)
    freq = WIDE if where == "wide" else BAND
    odd = np.zeros(len(freq), dtype=bool)
    odd[len(freq) // 3] = True
    ports = {key: np.where(odd, conditionally_stable()[key], pad[key]) for key in pad}
    write_sweep(write_wrdata, tmp_path / f"sp_hg_{where}.txt", freq, ports)
    figures = run(tmp_path, capsys)
    assert figures["k_hg_min"] == pytest.approx(0.2618, rel=1e-6)
    assert figures["delta_hg_max"] == pytest.approx(math.sqrt(0.5809), rel=1e-6)
    assert figures["k_lg_min"] == pytest.approx(1.25, rel=1e-6)


def test_unilateral_network_is_refused(tmp_path, write_wrdata, capsys):
    ports = {"s11": linear(-12), "s21": linear(13), "s12": 0j, "s22": linear(-10)}
    write_run(write_wrdata, tmp_path, hg=ports)
    assert sp.main([str(tmp_path)]) == 1
    assert "infinite" in capsys.readouterr().err


def test_band_checks_accept_a_half_megahertz_sweep():
    sp.check_band(BAND)
    sp.check_band(np.round(BAND, -1))
    sp.check_wide(WIDE)
    sp.check_wide(np.geomspace(0.1e9 * (1 + 1e-7), 10e9 * (1 - 1e-7), 5))


@pytest.mark.parametrize("freq, reason", [
    (np.where(np.isclose(BAND, 2.44e9), 2.44e9 + 2e3, BAND), "2.4400"),
    (BAND[1:], "2.4000"),
    (BAND[:-1], "2.4835"),
    (np.delete(BAND, 20), "coarser"),
    (np.linspace(2.400e9, 2.4835e9, 84), "2.4400"),
    (BAND[::-1], "monotonic"),
])
def test_band_checks_refuse(freq, reason):
    with pytest.raises(MeasureError, match=reason):
        sp.check_band(freq)


@pytest.mark.parametrize("freq, reason", [
    (np.geomspace(0.1e9, 9.9e9, 41), "short of 10 GHz"),
    (np.geomspace(0.2e9, 10e9, 41), "above 0.1 GHz"),
    (np.geomspace(0.1e9, 10e9 * (1 - 1e-5), 41), "short of 10 GHz"),
])
def test_wide_checks_refuse(freq, reason):
    with pytest.raises(MeasureError, match=reason):
        sp.check_wide(freq)


def test_coarse_band_file_is_refused(tmp_path, write_wrdata, capsys):
    write_run(write_wrdata, tmp_path)
    write_sweep(write_wrdata, tmp_path / "sp_lg_band.txt", np.delete(BAND, 50), amplifier(3))
    assert sp.main([str(tmp_path)]) == 1
    assert "sp_lg_band.txt" in capsys.readouterr().err


def test_short_wide_file_is_refused(tmp_path, write_wrdata, capsys):
    write_run(write_wrdata, tmp_path, wide=np.geomspace(0.1e9, 9e9, 41))
    assert sp.main([str(tmp_path)]) == 1
    assert "short of 10 GHz" in capsys.readouterr().err


def test_truncated_sweep_fails_from_the_command_line(tmp_path, write_wrdata, run_module):
    path = write_run(write_wrdata, tmp_path) / "sp_hg_band.txt"
    text = path.read_text()
    path.write_text(text[:text.rstrip().rfind(" ")] + "\n")
    assert_refused(run_module("sp", tmp_path), "fields")


def test_missing_file_fails_from_the_command_line(tmp_path, write_wrdata, run_module):
    (write_run(write_wrdata, tmp_path) / "sp_lg_wide.txt").unlink()
    assert_refused(run_module("sp", tmp_path), "sp_lg_wide.txt")


@pytest.mark.parametrize("damage", ["field", "header"])
def test_garbled_file_fails_from_the_command_line(tmp_path, write_wrdata, run_module, damage):
    path = write_run(write_wrdata, tmp_path) / "sp_hg_wide.txt"
    lines = path.read_text().splitlines()
    if damage == "field":
        lines[5] = lines[5].replace("e-", "x-", 1)
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_module("sp", tmp_path))


def test_run_folder_from_the_environment(tmp_path, write_wrdata, run_module):
    write_run(write_wrdata, tmp_path)
    result = run_module("sp", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == FIGURES


AMPLIFIER_DECK = """feedback transconductance amplifier, {mode}
v1 in 0 dc 0 ac 1 portnum 1 z0 50
v2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 60
rf in out 2k
g1 out 0 in 0 {gm}
rout out 0 40
cout out 0 0.5p
.control
set wr_singlescale
set wr_vecnames
sp lin 168 2.4e9 2.4835e9
wrdata sp_{mode}_band.txt s_1_1 s_2_1 s_1_2 s_2_2
sp dec 20 1e8 1e10
wrdata sp_{mode}_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
"""


def amplifier_s(freq, gm):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    feedback = 1 / 2000
    y = np.zeros((len(omega), 2, 2), dtype=complex)
    y[:, 0, 0] = 1 / 60 + feedback
    y[:, 0, 1] = -feedback
    y[:, 1, 0] = gm - feedback
    y[:, 1, 1] = 1 / 40 + feedback + 1j * omega * 0.5e-12
    unit = np.eye(2)
    return (unit - 50 * y) @ np.linalg.inv(unit + 50 * y)


def test_amplifier_simulated_by_ngspice(tmp_path, capsys):
    for mode, gm in (("hg", 0.1), ("lg", 0.02)):
        deck = tmp_path / f"{mode}.cir"
        deck.write_text(AMPLIFIER_DECK.format(mode=mode, gm=gm))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60)
    figures = run(tmp_path, capsys)

    wide = np.geomspace(1e8, 1e10, 41)
    for mode, gm in (("hg", 0.1), ("lg", 0.02)):
        s = amplifier_s(np.concatenate([BAND, wide]), gm)
        s21 = 20 * np.log10(abs(amplifier_s([2.44e9], gm)[0, 1, 0]))
        s11 = 20 * np.log10(np.max(abs(s[:len(BAND), 0, 0])))
        ports = {"s11": s[:, 0, 0], "s21": s[:, 1, 0], "s12": s[:, 0, 1], "s22": s[:, 1, 1]}
        k, delta = rollett(ports)
        assert figures[f"s21_{mode}_db"] == pytest.approx(s21, abs=1e-4)
        assert figures[f"s11_{mode}_max_db"] == pytest.approx(s11, abs=1e-4)
        assert figures[f"k_{mode}_min"] == pytest.approx(np.min(k), rel=1e-4)
        assert figures[f"delta_{mode}_max"] == pytest.approx(np.max(delta), rel=1e-4)
