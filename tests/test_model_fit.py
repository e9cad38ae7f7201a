import math
import subprocess

import numpy as np
import pytest

from measure import wrdata
from measure.wrdata import WrdataError
from model import fit
from model import bench
from model.bench import OSDI
from tests.conftest import ROOT, format_wrdata

FREQ = np.linspace(2.3e9, 2.6e9, 61)
HIGH = {"r_in": 47.0, "l_in": 8.3e-9, "c_in": 0.53e-12, "r_out": 18.0, "c_out": 4.6e-12,
        "gm": 0.031, "r_tank": 110.0, "c_tank": 1.26e-12}
LOW = {"r_in": 50.5, "l_in": 7.9e-9, "c_in": 0.52e-12, "r_out": 17.0, "c_out": 4.7e-12,
       "gm": 0.0093, "r_tank": 117.0, "c_tank": 1.22e-12}
LEVELS = (-55, -50, -45, -40, -36, -33, -30, -27, -24, -21)
SEGMENT = 12e-9


# one half of Ebenor 5 at 5.50 GHz, whose follower output is inductive
FREQ5 = np.linspace(*fit.EBENOR5.band, 101)
HALF = {"r_in": 46.0, "l_in": 3.4e-9, "c_in": 0.27e-12, "r_out": 14.0, "l_out": 0.35e-9, "c_out": 2.1e-12,
        "gm": 0.024, "r_tank": 190.0, "c_tank": 0.2e-12}


def fitted(params, freq=FREQ, product=fit.EBENOR):
    s11, s21, s22 = fit.response(params, freq, product)
    found = fit.fit_input(freq, s11, product)
    found.update(fit.fit_output(freq, s22, product))
    found.update(fit.fit_gain(freq, s21, found, product))
    return found


@pytest.mark.parametrize("params", [HIGH, LOW], ids=["high", "low"])
def test_resonant_response_recovered(params):
    found = fitted(params)
    for name, value in params.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_capacitive_output_fits_no_inductance():
    assert fitted(HIGH)["l_out"] == pytest.approx(0.0, abs=1e-13)


@pytest.mark.parametrize("l_out", [0.35e-9, 1.2e-9])
def test_inductive_output_recovered(l_out):
    params = dict(HALF, l_out=l_out)
    found = fitted(params, FREQ5, fit.EBENOR5)
    for name, value in params.items():
        assert found[name] == pytest.approx(value, rel=1e-3, abs=0), name


def test_inductive_output_read_with_the_other_product_misses():
    # the band constants are the product's, so Ebenor 2.4's tank and band do not reproduce Ebenor 5
    s11, s21, s22 = fit.response(HALF, FREQ5, fit.EBENOR5)
    found = fit.fit_input(FREQ5, s11, fit.EBENOR)
    found.update(fit.fit_output(FREQ5, s22, fit.EBENOR))
    found.update(fit.fit_gain(FREQ5, s21, found, fit.EBENOR))
    assert found["c_tank"] != pytest.approx(HALF["c_tank"], rel=0.1, abs=0)


def test_output_that_is_neither_capacitive_nor_inductive_fails():
    # an output branch of negative resistance has no series R, L and C
    s22 = fit.response(dict(HALF, r_out=-20.0), FREQ5, fit.EBENOR5)[2]
    with pytest.raises(fit.FitError):
        fit.fit_output(FREQ5, s22, fit.EBENOR5)


def test_products_keep_their_band_constants():
    assert fit.PRODUCTS["ebenor"].f0 == 2.44e9 and fit.PRODUCTS["ebenor5"].f0 == 5.5e9
    assert fit.EBENOR5.band[0] < fit.EBENOR5.f0 < fit.EBENOR5.band[1]
    values = fit.model_parameters({"hg": dict(HALF, noise=1e-22, a3=1.0, b3=0.0),
                                   "lg": dict(HALF, noise=1e-22, a3=1.0, b3=0.0)}, fit.EBENOR5)
    assert values["f0"] == 5.5e9 and values["l_tank"] == 4e-9 and values["l_out_hg"] == HALF["l_out"]


def test_input_without_a_series_resonance_fails():
    s11 = np.full(len(FREQ), 0.5 + 0.0j)
    with pytest.raises(fit.FitError):
        fit.fit_input(FREQ, s11)


def cubic_gain(params, a3, b3, extra=None):
    """Gain of a model that moves as 1 - 3/4 (a3 + j b3) |v|^2, with extra dB against the level."""
    gate = abs(fit.gate_transfer(params, 2 * np.pi * fit.EBENOR.f0))

    def gain(level):
        amplitude = fit.emf_amplitude(level)
        value = 4.0 * np.exp(0.7j) * (1 - 0.75 * (a3 + 1j * b3) * (gate * amplitude) ** 2)
        return value * 10 ** ((extra(level) if extra else 0.0) / 20)
    return gain


def compression_record(params, a3, b3, levels=LEVELS, step=10e-12, gain=None, segment=SEGMENT):
    """Source and output of a stepped single tone through a gain given against the level in dBm."""
    gain = gain or cubic_gain(params, a3, b3)
    ends = np.cumsum(np.broadcast_to(np.asarray(segment, dtype=float), (len(levels),)))
    time = np.arange(0, ends[-1], step)
    omega = 2 * np.pi * fit.EBENOR.f0
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, level in enumerate(levels):
        amplitude = fit.emf_amplitude(level)
        inside = (time >= (ends[index - 1] if index else 0.0)) & (time < ends[index])
        value = gain(level)
        source[inside] = amplitude * np.cos(omega * time[inside])
        output[inside] = amplitude * np.abs(value) * np.cos(omega * time[inside] + np.angle(value))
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
        fit.fit_noise(1e-12, 300.0, HIGH)


def test_compiled_model_matches_its_equations(tmp_path):
    """The Verilog-A model in ngspice gives the S-parameters that the fit assumes."""
    assert OSDI.is_file(), f"{OSDI} is missing; run make build"
    values = {"f0": fit.EBENOR.f0, "l_tank": fit.EBENOR.l_tank}
    inductive = dict(LOW, l_out=1.5e-9)
    for mode, params in (("hg", HIGH), ("lg", inductive)):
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
    for mode, params in (("hg", HIGH), ("lg", inductive)):
        network = read_network(tmp_path / f"{mode}.txt")
        expected = fit.response(params, network.f)
        for index, (row, column) in enumerate(((0, 0), (1, 0), (1, 1))):
            assert np.allclose(network.s[:, row, column], expected[index], rtol=1e-3, atol=1e-4), \
                (mode, row, column)


# a gain that falls linearly in dB from -30 dBm and by 1 dB at -16.4 dBm, so that interpolation
# between any two levels above -30 dBm finds that point exactly
PLANTED_P1DB = -16.4
P1DB_LEVELS = (-40, -30, -24, -19, -15, -11)


def linear_fall(level):
    return -max(0.0, level + 30) / (PLANTED_P1DB + 30)


def record_gains(levels, gain):
    time, source, output = compression_record(HIGH, 0, 0, levels=levels, gain=gain)
    return fit.compression_gains(time, source, output, SEGMENT, len(levels))


@pytest.mark.parametrize("levels", [P1DB_LEVELS, P1DB_LEVELS[::-1]], ids=["rising", "falling"])
def test_planted_compression_point_recovered(levels):
    gains = record_gains(levels, lambda level: 3.0 * np.exp(0.4j) * 10 ** (linear_fall(level) / 20))
    # a factor of two in power is 3 dB and a flipped sign finds no fall at all
    assert fit.compression_point(levels, gains) == pytest.approx(PLANTED_P1DB, abs=0.01)


def test_compression_point_of_a_cubic_lies_where_its_gain_falls_1_db():
    a3 = 17.0
    levels = np.arange(-40.0, -9.0, 3.0)
    gains = record_gains(levels, cubic_gain(HIGH, a3, 0.0))
    # |1 - 3/4 a3 v^2| = 10^(-1/20) on the gate, less the smallest level's own fall
    gate = abs(fit.gate_transfer(HIGH, 2 * np.pi * fit.EBENOR.f0))
    floor = 1 - 0.75 * a3 * (gate * fit.emf_amplitude(levels[0])) ** 2
    amplitude = math.sqrt((1 - 10 ** (-1 / 20) * floor) / (0.75 * a3)) / gate
    expected = 10 * math.log10((amplitude / 2) ** 2 / (2 * fit.Z0) / 1e-3)
    assert fit.compression_point(levels, gains) == pytest.approx(expected, abs=0.3)


@pytest.mark.parametrize("change", [-0.9, 1.5], ids=["short", "rising"])
def test_record_without_a_1_db_fall_fails(change):
    # the gain moves by change dB from the smallest level to the largest
    gains = record_gains(P1DB_LEVELS, lambda level: 10 ** (change * (level + 40) / 29 / 20))
    with pytest.raises(fit.FitError, match="never falls"):
        fit.compression_point(P1DB_LEVELS, gains)


@pytest.mark.parametrize("levels, gains", [
    ((-40, -30, -20), (1.0, 0.9)),
    ((-40, -30, -30, -20), (1.0, 0.99, 0.98, 0.5)),
    ((-40, -30, -20), (1.0, float("nan"), 0.5)),
    ((-40, -30, -20), (1.0, 0.0, 0.5)),
    ((-40,), (1.0,)),
], ids=["lengths", "repeated", "nan", "dead", "single"])
def test_garbled_levels_or_gains_fail(levels, gains):
    with pytest.raises(fit.FitError):
        fit.compression_point(levels, gains)


def test_record_with_a_garbled_number_fails():
    time, source, output = compression_record(HIGH, 17.0, 3.3)
    output[len(output) // 2] = np.nan
    gains = fit.compression_gains(time, source, output, SEGMENT, len(LEVELS))
    with pytest.raises(fit.FitError):
        fit.mode_compression(LEVELS, gains, HIGH)


def test_unequal_holds_read_each_level_in_its_own_hold():
    holds = [6e-9] * 6 + [8e-9] * 4
    time, source, output = compression_record(HIGH, 17.0, 3.3, segment=holds)
    gains = fit.compression_gains(time, source, output, holds, len(LEVELS), cycles=8)
    expected = [cubic_gain(HIGH, 17.0, 3.3)(level) for level in LEVELS]
    assert np.allclose(gains, expected, rtol=1e-3)
    # read as equal holds, the last levels are taken from their neighbours
    uniform = fit.compression_gains(time, source, output, 6e-9, len(LEVELS), cycles=8)
    assert not np.allclose(uniform, expected, rtol=1e-3)
    with pytest.raises(fit.FitError):
        fit.compression_gains(time, source, output, holds[:-1], len(LEVELS), cycles=8)


def test_cubic_reads_only_the_levels_below_the_top():
    """Levels above fit.CUBIC_TOP_DBM serve the 1 dB point and leave the cubic alone."""
    levels = (-40, -30, -24, -13, -10, -7, -4)
    # a fall of its own from -20 dBm keeps -13 dBm within 0.3 dB but off the cubic
    gains = record_gains(levels, cubic_gain(LOW, 1.0, -0.3, extra=lambda level: -max(0.0, level + 20) / 100))
    every = fit.fit_cubic([fit.emf_amplitude(level) for level in levels], gains, LOW)
    assert every["a3"] > 1.2
    cubic, point = fit.mode_compression(levels, gains, LOW)
    assert cubic["a3"] == pytest.approx(1.0, rel=0.1)
    assert cubic["b3"] == pytest.approx(-0.3, rel=0.15)
    assert point == pytest.approx(fit.compression_point(levels[::-1], gains[::-1]))


def write_compression(folder, mode, gain, levels=None):
    levels = levels or bench.LEVELS_DBM[mode]
    time, source, output = compression_record(HIGH, 0, 0, levels=levels, gain=gain, segment=bench.holds(mode))
    (folder / f"transistor_compression_{mode}.txt").write_text(
        format_wrdata(["time", "v(vs)", "v(rfout)"], [time, source, output]))


def expected_point(gain, levels):
    fine = np.arange(min(levels), max(levels), 0.001)
    change = 20 * np.log10(np.abs(np.array([gain(level) for level in fine]) / gain(min(levels))))
    return fine[np.argmax(change <= -1)]


def test_each_mode_takes_its_cubic_and_1_db_point_from_its_own_record(tmp_path):
    # the two modes differ in cubic, input network and 1 dB point, so a swap shows; low gain's
    # input gives a third more gate voltage, so its cubic read through the high-gain input is 70% off
    low = dict(LOW, r_in=25.0)
    planted = {"hg": (HIGH, 17.0, 3.3, lambda level: -max(0.0, level + 21) / 4),
               "lg": (low, 1.0, -0.3, lambda level: -max(0.0, level + 10) / 4)}
    gains = {}
    for mode, (params, a3, b3, extra) in planted.items():
        gains[mode] = cubic_gain(params, a3, b3, extra)
        write_compression(tmp_path, mode, gains[mode])
    modes = {"hg": dict(HIGH), "lg": dict(low)}
    points = bench.compression_fits(tmp_path, modes)
    values = fit.model_parameters({mode: dict(found, noise=1e-22) for mode, found in modes.items()})
    for mode, (params, a3, b3, extra) in planted.items():
        assert values[f"a3_{mode}"] == pytest.approx(a3, rel=0.1), mode
        assert values[f"b3_{mode}"] == pytest.approx(b3, rel=0.15), mode
        expected = expected_point(gains[mode], bench.LEVELS_DBM[mode])
        assert points[mode] == pytest.approx(expected, abs=0.3), mode
    assert points["lg"] > points["hg"] + 5


@pytest.mark.parametrize("damage", ["truncated", "garbled", "missing"])
def test_damaged_mode_record_fails(tmp_path, damage):
    for mode in fit.MODES:
        write_compression(tmp_path, mode, cubic_gain(HIGH, 17.0, 3.3, linear_fall))
    path = tmp_path / "transistor_compression_lg.txt"
    lines = path.read_text().splitlines()
    if damage == "truncated":
        path.write_text("\n".join(lines[:len(lines) * 3 // 4]) + "\n")
    elif damage == "garbled":
        lines[len(lines) // 2] = "1.0e-09 0.5 garbled"
        path.write_text("\n".join(lines) + "\n")
    else:
        path.unlink()
    with pytest.raises((WrdataError, bench.BenchError)):
        bench.compression_fits(tmp_path, {"hg": dict(HIGH), "lg": dict(HIGH)})


def test_mode_record_that_never_compresses_1_db_names_its_record(tmp_path):
    write_compression(tmp_path, "hg", cubic_gain(HIGH, 17.0, 3.3, linear_fall))
    write_compression(tmp_path, "lg", cubic_gain(LOW, 0.5, 0.0))
    with pytest.raises(bench.BenchError, match="transistor_compression_lg.txt: the gain never falls"):
        bench.compression_fits(tmp_path, {"hg": dict(HIGH), "lg": dict(LOW)})
