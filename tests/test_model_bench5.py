import math
import subprocess

import numpy as np
import pytest

from measure.sp import read_network
from model import bench5, fit
from model.bench import OSDI, BenchError
from tests.conftest import ROOT, format_wrdata

PRODUCT = fit.EBENOR5
FREQ = np.linspace(*PRODUCT.band, 101)
HALF = {"r_in": 46.0, "l_in": 3.4e-9, "c_in": 0.27e-12, "r_out": 14.0, "l_out": 0.35e-9, "c_out": 2.1e-12,
        "gm": 0.024, "r_tank": 190.0, "c_tank": 0.2e-12}
TERMS = [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]


def four_port(half, freq, reverse=0.01):
    """A pseudo-differential pair of two equal halves with no coupling, ports in_p, in_n, out_p, out_n."""
    s11, s21, s22 = fit.response(half, freq, PRODUCT)
    s = np.zeros((len(freq), 4, 4), dtype=complex)
    for inner, outer in ((0, 2), (1, 3)):
        s[:, inner, inner] = s11
        s[:, outer, outer] = s22
        s[:, outer, inner] = s21
        s[:, inner, outer] = reverse
    return s


def write_four_port(path, freq, s):
    columns = [freq] + [s[:, row, column] for row in range(4) for column in range(4)]
    path.write_text(format_wrdata(["frequency"] + TERMS, columns))
    return path


def test_sdd_of_a_symmetric_pair_is_the_half_circuit(tmp_path):
    path = write_four_port(tmp_path / "pair.txt", FREQ, four_port(HALF, FREQ))
    sdd = bench5.differential(path)
    s11, s21, s22 = fit.response(HALF, FREQ, PRODUCT)
    assert np.allclose(sdd.s[:, 0, 0], s11, atol=1e-9)
    assert np.allclose(sdd.s[:, 1, 0], s21, atol=1e-9)
    assert np.allclose(sdd.s[:, 1, 1], s22, atol=1e-9)
    assert np.allclose(sdd.z0, 100)


def test_half_fit_recovers_the_half_from_the_pair(tmp_path):
    write_four_port(tmp_path / "transistor_sp_hg.txt", FREQ, four_port(HALF, FREQ))
    # a differential density of root 2 times the half's, as two uncorrelated halves give
    half_density = 4e-9
    (tmp_path / "transistor_noise_hg.txt").write_text(
        format_wrdata(["frequency", "onoise_spectrum"], [np.array([PRODUCT.f0]), np.array([half_density * math.sqrt(2)])]))
    found = bench5.half_fit(tmp_path, "hg", 300.0)
    for name, value in HALF.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name
    expected = fit.fit_noise(half_density, 300.0, found, PRODUCT)["noise"]
    assert found["noise"] == pytest.approx(expected, rel=1e-9)


def test_half_fit_names_the_mode_that_fails(tmp_path):
    write_four_port(tmp_path / "transistor_sp_lg.txt", FREQ, four_port(dict(HALF, r_out=-20.0), FREQ))
    (tmp_path / "transistor_noise_lg.txt").write_text(
        format_wrdata(["frequency", "onoise_spectrum"], [np.array([PRODUCT.f0]), np.array([4e-9])]))
    with pytest.raises(BenchError, match="lg: output impedance"):
        bench5.half_fit(tmp_path, "lg", 300.0)


def differential_record(a3, b3, levels, hold, step=5e-12):
    """Differential emf and output of the staircase, each half compressing on half of the emf."""
    gate = abs(fit.gate_transfer(HALF, 2 * np.pi * PRODUCT.f0))
    ends = hold * np.arange(1, len(levels) + 1)
    time = np.arange(0, ends[-1], step)
    omega = 2 * np.pi * PRODUCT.f0
    source, output = np.zeros_like(time), np.zeros_like(time)
    for index, level in enumerate(levels):
        emf = fit.emf_amplitude(level, bench5.DIFFERENTIAL_Z0)
        gain = 3.0 * np.exp(0.5j) * (1 - 0.75 * (a3 + 1j * b3) * (gate * emf / 2) ** 2)
        inside = (time >= (ends[index - 1] if index else 0.0)) & (time < ends[index])
        source[inside] = emf * np.sin(omega * time[inside])
        output[inside] = emf * abs(gain) * np.sin(omega * time[inside] + np.angle(gain))
    return time, source, output


@pytest.mark.parametrize("a3, b3", [(60.0, 12.0), (-60.0, 12.0), (120.0, -24.0)])
def test_half_cubic_recovered_from_the_differential_record(tmp_path, a3, b3):
    record = bench5.RECORDS["short"]
    levels = record["levels"]["hg"]
    time, source, output = differential_record(a3, b3, levels, record["hold"])
    (tmp_path / "transistor_compression_hg.txt").write_text(
        format_wrdata(["time", "v(vs)", "out"], [time, source, output]))
    cubic, _ = bench5.cubic_fit(tmp_path, "hg", HALF, record)
    # read on the whole differential emf, the cubic would come out four times too large
    assert cubic["a3"] == pytest.approx(a3, rel=0.1)
    assert cubic["b3"] == pytest.approx(b3, rel=0.15)


def test_truncated_differential_record_fails(tmp_path):
    record = bench5.RECORDS["short"]
    levels = record["levels"]["hg"]
    time, source, output = differential_record(60.0, 12.0, levels, record["hold"])
    keep = time < 0.7 * time[-1]
    (tmp_path / "transistor_compression_hg.txt").write_text(
        format_wrdata(["time", "v(vs)", "out"], [time[keep], source[keep], output[keep]]))
    with pytest.raises(BenchError, match="transistor_compression_hg.txt"):
        bench5.cubic_fit(tmp_path, "hg", HALF, record)


def test_compiled_pair_gives_the_half_as_sdd(tmp_path):
    """Two module instances in veriloga/ebenor5_model.spice give the half's response as Sdd."""
    assert OSDI.is_file(), f"{OSDI} is missing; run make build"
    values = {"f0": PRODUCT.f0, "l_tank": PRODUCT.l_tank}
    low = dict(HALF, gm=0.008, l_out=0.0)
    for mode, params in (("hg", HALF), ("lg", low)):
        values.update({f"{name}_{mode}": value for name, value in params.items()})
    text = "\n".join([
        "* ebenor 5 model pair against the half's equations",
        f".include {ROOT / 'veriloga/ebenor5_model.spice'}",
        ".model ebenor5_half ebenor_lna " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
        "vsupply vdd 0 dc 1.2",
        "vmode mode 0 dc 1.2",
        "xmodel rfport_p rfport_n rfout_p rfout_n mode vdd 0 ebenor5_model",
        *bench5.four_ports("rfport", "rfout"),
        "cmixer_p rfout_p 0 250f",
        "cmixer_n rfout_n 0 250f",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "sp lin 21 5.0e9 6.0e9",
        f"wrdata hg.txt {' '.join(TERMS)}",
        "alter vmode dc = 0",
        "sp lin 21 5.0e9 6.0e9",
        f"wrdata lg.txt {' '.join(TERMS)}",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "pair.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "pair.sp"], cwd=tmp_path, check=True, capture_output=True, timeout=120)
    for mode, params in (("hg", HALF), ("lg", low)):
        sdd = bench5.differential(tmp_path / f"{mode}.txt")
        expected = fit.response(params, sdd.f, PRODUCT)
        for index, (row, column) in enumerate(((0, 0), (1, 0), (1, 1))):
            assert np.allclose(sdd.s[:, row, column], expected[index], rtol=1e-3, atol=1e-4), (mode, row, column)
        # each half alone is the same network against 50 ohm
        single = read_network(tmp_path / f"{mode}.txt", 4)
        assert np.allclose(single.s[:, 2, 0], expected[1], rtol=1e-3, atol=1e-4)
