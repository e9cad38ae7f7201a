import math
import subprocess

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import WrdataError
from model import fit
from model.bench import OSDI
from tests.conftest import ROOT, format_wrdata

FREQ = np.linspace(2.3e9, 2.6e9, 61)
HIGH = {"r_in": 47.0, "l_in": 8.3e-9, "c_in": 0.53e-12, "r_out": 18.0, "c_out": 4.6e-12,
        "gm": 0.031, "r_tank": 110.0, "c_tank": 1.26e-12}
LOW = {"r_in": 50.5, "l_in": 7.9e-9, "c_in": 0.52e-12, "r_out": 17.0, "c_out": 4.7e-12,
       "gm": 0.0093, "r_tank": 117.0, "c_tank": 1.22e-12}
LEVELS = (-55, -50, -45, -40, -36, -33, -30, -27, -24, -21)
SEGMENT = 12e-9


def fitted(params):
    s11, s21, s22 = fit.response(params, FREQ)
    found = fit.fit_input(FREQ, s11)
    found.update(fit.fit_output(FREQ, s22))
    found.update(fit.fit_gain(FREQ, s21, found))
    return found


@pytest.mark.parametrize("params", [HIGH, LOW], ids=["high", "low"])
def test_resonant_response_recovered(params):
    found = fitted(params)
    for name, value in params.items():
        assert found[name] == pytest.approx(value, rel=1e-3), name


def test_input_without_a_series_resonance_fails():
    s11 = np.full(len(FREQ), 0.5 + 0.0j)
    with pytest.raises(fit.FitError):
        fit.fit_input(FREQ, s11)


def compression_record(params, a3, b3, levels=LEVELS, step=10e-12):
    """Source and output of a model whose gain moves as 1 - 3/4 (a3 + j b3) |v|^2."""
    time = np.arange(0, len(levels) * SEGMENT, step)
    omega = 2 * np.pi * fit.F0
    gate = abs(fit.gate_transfer(params, omega))
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        amplitude = fit.emf_amplitude(level)
        inside = (time >= index * SEGMENT) & (time < (index + 1) * SEGMENT)
        gain = 4.0 * np.exp(0.7j) * (1 - 0.75 * (a3 + 1j * b3) * (gate * amplitude) ** 2)
        source[inside] = amplitude * np.cos(omega * time[inside])
        output[inside] = amplitude * np.abs(gain) * np.cos(omega * time[inside] + np.angle(gain))
    return time, source, output


@pytest.mark.parametrize("a3, b3", [(17.0, 3.3), (-17.0, 3.3), (17.0, -3.3), (34.0, 6.6)])
def test_planted_cubic_recovered(a3, b3):
    time, source, output = compression_record(HIGH, a3, b3)
    gains = fit.compression_gains(time, source, output, SEGMENT, len(LEVELS))
    found = fit.fit_cubic([fit.emf_amplitude(level) for level in LEVELS], gains, HIGH)

    # a factor of two or a flipped sign must land outside these bounds
    assert found["a3"] == pytest.approx(a3, rel=0.1)
    assert found["b3"] == pytest.approx(b3, rel=0.15)


def test_cubic_needs_levels_below_the_limit():
    time, source, output = compression_record(HIGH, 3000.0, 0.0)
    gains = fit.compression_gains(time, source, output, SEGMENT, len(LEVELS))
    with pytest.raises(fit.FitError):
        fit.fit_cubic([fit.emf_amplitude(level) for level in LEVELS], gains, HIGH)


def test_truncated_compression_record_fails():
    time, source, output = compression_record(HIGH, 17.0, 3.3)
    keep = time < 0.6 * time[-1]
    with pytest.raises(fit.FitError):
        fit.compression_gains(time[keep], source[keep], output[keep], SEGMENT, len(LEVELS))


def test_garbled_compression_record_fails(tmp_path):
    path = tmp_path / "transistor_compression.txt"
    time, source, output = compression_record(HIGH, 17.0, 3.3)
    text = format_wrdata(["time", "v(vs)", "v(rfout)"], [time, source, output])
    lines = text.splitlines()
    lines[len(lines) // 2] = "1.0e-09 0.5 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises((WrdataError, fit.FitError)):
        record = wrdata.read(path)
        fit.compression_gains(record.scale, record.require("v(vs)", "real"),
                              record.require("v(rfout)", "real"), SEGMENT, len(LEVELS))


def test_modes_in_either_order_give_the_same_parameters():
    forward = fit.model_parameters({"hg": dict(HIGH, noise=1e-22, a3=1.0, b3=0.0),
                                    "lg": dict(LOW, noise=2e-22, a3=1.0, b3=0.0)})
    backward = fit.model_parameters({"lg": dict(LOW, noise=2e-22, a3=1.0, b3=0.0),
                                     "hg": dict(HIGH, noise=1e-22, a3=1.0, b3=0.0)})
    assert forward == backward
    assert forward["gm_hg"] == HIGH["gm"] and forward["gm_lg"] == LOW["gm"]


def test_fits_of_swapped_modes_stay_with_their_mode():
    high, low = fitted(HIGH), fitted(LOW)
    assert high["gm"] == pytest.approx(HIGH["gm"], rel=1e-3)
    assert low["gm"] == pytest.approx(LOW["gm"], rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.model_parameters({"hg": high})


def test_noise_below_the_source_fails():
    with pytest.raises(fit.FitError):
        fit.fit_noise(1e-12, fit.F0, 300.0, HIGH)


def test_compiled_model_matches_its_equations(tmp_path):
    """The Verilog-A model in ngspice gives the S-parameters that the fit assumes."""
    assert OSDI.is_file(), f"{OSDI} is missing; run make build"
    values = {"f0": fit.F0, "l_tank": fit.L_TANK}
    for mode, params in (("hg", HIGH), ("lg", LOW)):
        values.update({f"{name}_{mode}": value for name, value in params.items()})
    text = "\n".join([
        "* model against its equations",
        ".model lna ebenor_lna " + " ".join(f"{name}={value:.9g}" for name, value in values.items()),
        "vsupply vdd 0 dc 1.2",
        "vmode mode 0 dc 1.2",
        "nlna rfport rfout mode vdd 0 lna",
        "vport1 rfport 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50",
        "cmixer rfout 0 250f",
        ".control",
        f"pre_osdi {OSDI}",
        "set wr_singlescale",
        "set wr_vecnames",
        "sp lin 61 2.3e9 2.6e9",
        "wrdata hg.txt s_1_1 s_2_1 s_1_2 s_2_2",
        "alter vmode dc = 0",
        "sp lin 61 2.3e9 2.6e9",
        "wrdata lg.txt s_1_1 s_2_1 s_1_2 s_2_2",
        ".endc",
        ".end",
        "",
    ])
    (tmp_path / "model.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "model.sp"], cwd=tmp_path, check=True, capture_output=True,
                   timeout=120)
    from measure.sp import read_network
    for mode, params in (("hg", HIGH), ("lg", LOW)):
        network = read_network(tmp_path / f"{mode}.txt")
        expected = fit.response(params, network.f)
        for index, (row, column) in enumerate(((0, 0), (1, 0), (1, 1))):
            assert np.allclose(network.s[:, row, column], expected[index], rtol=1e-3, atol=1e-4), \
                (mode, row, column)
