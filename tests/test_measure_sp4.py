import subprocess

import numpy as np
import pytest
import skrf

from measure import sp, sp4
from measure.cli import MeasureError
from tests.conftest import assert_refused, rollett, run_main

BAND = 5.15e9 + 1e6 * np.arange(701)
WIDE = np.geomspace(0.1e9, 20e9, 47)
NAMES = ["frequency"] + [f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5)]
FIGURES = ["s21_hg_db", "s21_lg_db", "gain_step_db", "s11_hg_max_db", "s11_lg_max_db",
           "k_hg_min", "k_lg_min", "delta_hg_max", "delta_lg_max", "k_cm_min",
           "k_cm_hg_min", "delta_cm_hg_max", "k_cm_lg_min", "delta_cm_lg_max"]

# rows are d1, d2, c1, c2 in terms of the single-ended waves 1 to 4
MIXING = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / np.sqrt(2)


def linear(db, angle=0.0):
    return 10 ** (np.asarray(db, dtype=float) / 20) * np.exp(1j * np.asarray(angle))


def two_port(s11, s21, s12, s22):
    return {"s11": s11, "s21": s21, "s12": s12, "s22": s22}


def differential(gain_db=15.0):
    return two_port(linear(-12, -1.0), linear(gain_db, 2.0), linear(-30, 0.5), linear(-10, 0.3))


def common(gain_db=5.0):
    return two_port(linear(-3, 0.4), linear(gain_db, 2.0), linear(-25, -0.7), linear(-6, 1.1))


def single_ended(freq, sdd, scc):
    count = len(freq)
    mixed = np.zeros((count, 4, 4), dtype=complex)
    for offset, block in ((0, sdd), (2, scc)):
        for (row, column), key in (((0, 0), "s11"), ((1, 0), "s21"),
                                   ((0, 1), "s12"), ((1, 1), "s22")):
            mixed[:, offset + row, offset + column] = np.broadcast_to(block[key], (count,))
    return MIXING.T @ mixed @ MIXING


def write_sweep(write, path, freq, s):
    columns = [freq] + [s[:, row, column] for row in range(4) for column in range(4)]
    return write(path, NAMES, columns)


def write_run(write, folder, hg=None, lg=None, band=BAND, wide=WIDE, band_ports=None):
    modes = {"hg": hg or (differential(15), common(5)), "lg": lg or (differential(5), common(2))}
    for mode, (sdd, scc) in modes.items():
        band_sdd, band_scc = (band_ports or {}).get(mode, (sdd, scc))
        write_sweep(write, folder / f"sp_{mode}_band.txt", band, single_ended(band, band_sdd, band_scc))
        write_sweep(write, folder / f"sp_{mode}_wide.txt", wide, single_ended(wide, sdd, scc))
    return folder


def renumber(path, order):
    # order[new port] = old port, zero-based
    network = sp.read_network(path, 4)
    index = np.asarray(order)
    return network.f, network.s[:, index][:, :, index]


def run(folder, capsys):
    return run_main(sp4.main, capsys, folder)


def refused(folder, capsys, *words):
    assert sp4.main([str(folder)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    for word in words:
        assert word in captured.err
    return captured.err


def test_skrf_pairs_one_with_two_and_three_with_four():
    rng = np.random.default_rng(7)
    s = 0.3 * (rng.normal(size=(3, 4, 4)) + 1j * rng.normal(size=(3, 4, 4)))
    network = skrf.Network(frequency=skrf.Frequency.from_f([1e9, 2e9, 3e9], unit="Hz"),
                           s=s, z0=50, name="random")
    sdd, scc = sp4.mixed_mode(network)
    expected = MIXING @ s @ MIXING.T
    assert np.allclose(sdd.s, expected[:, :2, :2], atol=1e-12)
    assert np.allclose(scc.s, expected[:, 2:, 2:], atol=1e-12)
    assert np.allclose(sdd.z0, 100) and np.allclose(scc.z0, 25)


def test_balanced_network(tmp_path, write_wrdata, capsys):
    figures = run(write_run(write_wrdata, tmp_path), capsys)
    assert list(figures) == FIGURES
    assert figures["s21_hg_db"] == pytest.approx(15, abs=1e-5)
    assert figures["s21_lg_db"] == pytest.approx(5, abs=1e-5)
    assert figures["gain_step_db"] == pytest.approx(10, abs=1e-5)
    assert figures["s11_hg_max_db"] == pytest.approx(-12, abs=1e-5)
    assert figures["s11_lg_max_db"] == pytest.approx(-12, abs=1e-5)
    for mode, gain in (("hg", 15), ("lg", 5)):
        k, delta = rollett(differential(gain))
        assert figures[f"k_{mode}_min"] == pytest.approx(k, rel=1e-5)
        assert figures[f"delta_{mode}_max"] == pytest.approx(delta, rel=1e-5)
    assert figures["k_cm_min"] == pytest.approx(rollett(common(5))[0], rel=1e-5)
    for mode, gain in (("hg", 5), ("lg", 2)):
        k, delta = rollett(common(gain))
        assert figures[f"k_cm_{mode}_min"] == pytest.approx(k, rel=1e-5)
        assert figures[f"delta_cm_{mode}_max"] == pytest.approx(delta, rel=1e-5)


def test_common_mode_gain_does_not_reach_sdd(tmp_path, write_wrdata, capsys):
    quiet = run(write_run(write_wrdata, tmp_path), capsys)
    (tmp_path / "loud").mkdir()
    loud = run(write_run(write_wrdata, tmp_path / "loud", hg=(differential(15), common(12))), capsys)
    assert loud["s21_hg_db"] == pytest.approx(quiet["s21_hg_db"], abs=1e-6)
    assert loud["k_cm_min"] == pytest.approx(rollett(common(12))[0], rel=1e-5)
    assert loud["k_cm_min"] < quiet["k_cm_min"]


@pytest.mark.parametrize("order, name", [
    ([0, 1, 3, 2], "S41"),
    ([1, 0, 2, 3], "S41"),
    ([2, 3, 0, 1], "S13"),
])
def test_wrong_port_order_is_refused(tmp_path, write_wrdata, capsys, order, name):
    write_run(write_wrdata, tmp_path)
    path = tmp_path / "sp_hg_band.txt"
    write_sweep(write_wrdata, path, *renumber(path, order))
    assert name in refused(tmp_path, capsys, "sp_hg_band.txt", "in_p, in_n, out_p, out_n")


def test_swapped_output_pair_keeps_every_magnitude():
    # the refusal above is the only guard, since the mixed-mode magnitudes cannot tell
    s = single_ended(BAND[:1], differential(15), common(5))
    network = skrf.Network(frequency=skrf.Frequency.from_f(BAND[:1], unit="Hz"), s=s, z0=50)
    swapped = skrf.Network(frequency=network.frequency, s=s[:, [0, 1, 3, 2]][:, :, [0, 1, 3, 2]], z0=50)
    (right, _), (wrong, _) = sp4.mixed_mode(network), sp4.mixed_mode(swapped)
    assert np.allclose(np.abs(right.s), np.abs(wrong.s))
    assert np.allclose(wrong.s[:, 1, 0], -right.s[:, 1, 0])


def test_low_gain_file_is_checked_too(tmp_path, write_wrdata, capsys):
    write_run(write_wrdata, tmp_path)
    path = tmp_path / "sp_lg_band.txt"
    write_sweep(write_wrdata, path, *renumber(path, [0, 1, 3, 2]))
    refused(tmp_path, capsys, "sp_lg_band.txt", "S41")


def test_missing_port_is_refused(tmp_path, write_wrdata, capsys):
    write_run(write_wrdata, tmp_path)
    freq, s = renumber(tmp_path / "sp_lg_wide.txt", [0, 1, 2, 3])
    names = ["frequency"] + [f"s_{row}_{column}" for row in range(1, 4) for column in range(1, 4)]
    columns = [freq] + [s[:, row, column] for row in range(3) for column in range(3)]
    write_wrdata(tmp_path / "sp_lg_wide.txt", names, columns)
    refused(tmp_path, capsys, "sp_lg_wide.txt", "no column s_1_4")


def test_band_checks_accept():
    sp.check_band(BAND, "band", sp4.BAND)
    sp.check_band(np.linspace(5.15e9, 5.85e9, 1401), "band", sp4.BAND)
    sp.check_wide(WIDE, "wide", sp4.WIDE_START, sp4.WIDE_STOP)


@pytest.mark.parametrize("freq, reason", [
    (BAND[1:], "5.1500"),
    (BAND[:-1], "5.8500"),
    (np.linspace(5.15e9, 5.85e9, 800), "5.5000"),
    (np.where(np.isclose(BAND, 5.5e9), 5.5e9 + 2e3, BAND), "5.5000"),
    (np.linspace(5.15e9, 5.85e9, 351), "coarser than 1 MHz"),
    (BAND + 0.6e6, "5.1500"),
])
def test_band_checks_refuse(freq, reason):
    with pytest.raises(MeasureError, match=reason):
        sp.check_band(freq, "band", sp4.BAND)


def test_edges_within_half_a_step_pass():
    # end points 0.4 MHz inside the band, with steps of at most 1 MHz
    freq = np.concatenate([[5.1504e9], 5.151e9 + 1e6 * np.arange(699), [5.8496e9]])
    sp.check_band(freq, "band", sp4.BAND)


@pytest.mark.parametrize("wide, reason", [
    (np.geomspace(0.1e9, 19.9e9, 47), "short of 20 GHz"),
    (np.geomspace(0.2e9, 20e9, 47), "above 0.1 GHz"),
])
def test_short_wide_sweep_is_refused(tmp_path, write_wrdata, capsys, wide, reason):
    write_run(write_wrdata, tmp_path, wide=wide)
    refused(tmp_path, capsys, "sp_hg_wide.txt", reason)


def test_band_file_without_centre_is_refused(tmp_path, write_wrdata, capsys):
    write_run(write_wrdata, tmp_path, band=np.linspace(5.15e9, 5.85e9, 800))
    refused(tmp_path, capsys, "sp_hg_band.txt", "5.5000")


@pytest.mark.parametrize("peak", ["low", "high"])
def test_worst_s11_and_least_s21_at_either_edge(tmp_path, write_wrdata, capsys, peak):
    ramp = np.linspace(0, 1, len(BAND))
    if peak == "low":
        ramp = ramp[::-1]
    sdd = differential(15)
    sdd["s11"] = linear(-16 + 6 * ramp, -1.0)
    sdd["s21"] = linear(16 - 2 * ramp, 2.0)
    figures = run(write_run(write_wrdata, tmp_path, band_ports={"hg": (sdd, common(5))}), capsys)
    assert figures["s11_hg_max_db"] == pytest.approx(-10, abs=1e-5)
    assert figures["s21_hg_db"] == pytest.approx(14, abs=1e-5)
    assert figures["gain_step_db"] == pytest.approx(15 - 5, abs=1e-5)
    assert figures["s11_lg_max_db"] == pytest.approx(-12, abs=1e-5)


def test_points_outside_the_band_count_for_stability_only(tmp_path, write_wrdata, capsys):
    band = 5.10e9 + 1e6 * np.arange(801)
    outside = ~sp4.BAND.inside(band)
    sdd = differential(15)
    sdd["s11"] = linear(np.where(outside, -3.0, -12.0), -1.0)
    sdd["s21"] = linear(np.where(outside, 6.0, 15.0), 2.0)
    sdd["s12"] = linear(np.where(outside, -15.0, -30.0), 0.5)
    write_run(write_wrdata, tmp_path, band=band, band_ports={"hg": (sdd, common(5))})
    figures = run(tmp_path, capsys)
    assert figures["s11_hg_max_db"] == pytest.approx(-12, abs=1e-5)
    assert figures["s21_hg_db"] == pytest.approx(15, abs=1e-5)
    k_outside, _ = rollett(two_port(linear(-3, -1.0), linear(6, 2.0), linear(-15, 0.5), sdd["s22"]))
    assert k_outside < rollett(differential(15))[0]
    assert figures["k_hg_min"] == pytest.approx(k_outside, rel=1e-5)


def weak_common_mode():
    return two_port(linear(-2, 0.4), linear(10, 2.0), linear(-12, -0.7), linear(-3, 1.1))


@pytest.mark.parametrize("weak", ["hg", "lg"])
def test_least_common_mode_k_in_either_mode(tmp_path, write_wrdata, capsys, weak):
    modes = {"hg": (differential(15), common(5)), "lg": (differential(5), common(5))}
    modes[weak] = (modes[weak][0], weak_common_mode())
    figures = run(write_run(write_wrdata, tmp_path, **modes), capsys)
    assert figures["k_cm_min"] == pytest.approx(rollett(weak_common_mode())[0], rel=1e-5)
    assert figures["k_cm_min"] < rollett(common(5))[0]

    other = "lg" if weak == "hg" else "hg"
    k_weak, delta_weak = rollett(weak_common_mode())
    k_other, delta_other = rollett(common(5))
    assert delta_weak > delta_other
    assert figures[f"k_cm_{weak}_min"] == pytest.approx(k_weak, rel=1e-5)
    assert figures[f"delta_cm_{weak}_max"] == pytest.approx(delta_weak, rel=1e-5)
    assert figures[f"k_cm_{other}_min"] == pytest.approx(k_other, rel=1e-5)
    assert figures[f"delta_cm_{other}_max"] == pytest.approx(delta_other, rel=1e-5)


def potentially_unstable():
    return two_port(0.9 + 0j, 5 + 0j, 0.05j, 0.8 + 0j)


@pytest.mark.parametrize("mode", ["hg", "lg"])
@pytest.mark.parametrize("where", ["wide", "band"])
def test_least_k_and_largest_delta_in_either_mode_and_sweep(tmp_path, write_wrdata, capsys,
                                                            mode, where):
    write_run(write_wrdata, tmp_path)
    freq = WIDE if where == "wide" else BAND
    odd = np.zeros(len(freq), dtype=bool)
    odd[len(freq) // 3] = True
    gain = 15 if mode == "hg" else 5
    sdd = {key: np.where(odd, potentially_unstable()[key], differential(gain)[key])
           for key in ("s11", "s21", "s12", "s22")}
    write_sweep(write_wrdata, tmp_path / f"sp_{mode}_{where}.txt", freq,
                single_ended(freq, sdd, common(5)))
    figures = run(tmp_path, capsys)

    k, delta = rollett(potentially_unstable())
    other = "lg" if mode == "hg" else "hg"
    assert figures[f"k_{mode}_min"] == pytest.approx(k, rel=1e-6)
    assert figures[f"delta_{mode}_max"] == pytest.approx(delta, rel=1e-6)
    assert figures[f"k_{other}_min"] == pytest.approx(
        rollett(differential(15 if other == "hg" else 5))[0], rel=1e-6)


@pytest.mark.parametrize("mode", ["hg", "lg"])
@pytest.mark.parametrize("where", ["wide", "band"])
def test_least_common_mode_k_and_largest_delta_in_either_mode_and_sweep(tmp_path, write_wrdata, capsys,
                                                                       mode, where):
    write_run(write_wrdata, tmp_path)
    freq = WIDE if where == "wide" else BAND
    odd = np.zeros(len(freq), dtype=bool)
    odd[2 * len(freq) // 3] = True
    gain = 15 if mode == "hg" else 5
    common_gain = 5 if mode == "hg" else 2
    scc = {key: np.where(odd, potentially_unstable()[key], common(common_gain)[key])
           for key in ("s11", "s21", "s12", "s22")}
    write_sweep(write_wrdata, tmp_path / f"sp_{mode}_{where}.txt", freq,
                single_ended(freq, differential(gain), scc))
    figures = run(tmp_path, capsys)

    k, delta = rollett(potentially_unstable())
    other = "lg" if mode == "hg" else "hg"
    k_other, delta_other = rollett(common(2 if other == "lg" else 5))
    assert figures[f"k_cm_{mode}_min"] == pytest.approx(k, rel=1e-5)
    assert figures[f"delta_cm_{mode}_max"] == pytest.approx(delta, rel=1e-5)
    assert figures["k_cm_min"] == pytest.approx(k, rel=1e-5)
    assert figures[f"k_cm_{other}_min"] == pytest.approx(k_other, rel=1e-5)
    assert figures[f"delta_cm_{other}_max"] == pytest.approx(delta_other, rel=1e-5)
    assert figures[f"k_{mode}_min"] == pytest.approx(rollett(differential(gain))[0], rel=1e-5)


def test_unilateral_common_mode_in_one_mode_is_refused(tmp_path, write_wrdata, capsys):
    silent = two_port(linear(-3), linear(5, 2.0), 0j, linear(-6))
    write_run(write_wrdata, tmp_path, lg=(differential(5), silent))
    refused(tmp_path, capsys, "Scc, lg", "infinite")


def test_unilateral_common_mode_is_refused(tmp_path, write_wrdata, capsys):
    silent = two_port(linear(-3), linear(5, 2.0), 0j, linear(-6))
    write_run(write_wrdata, tmp_path, hg=(differential(15), silent), lg=(differential(5), silent))
    refused(tmp_path, capsys, "Scc", "infinite")


@pytest.mark.parametrize("name", ["sp_hg_band.txt", "sp_lg_wide.txt"])
@pytest.mark.parametrize("damage", ["field", "row", "header"])
def test_garbled_file_fails_from_the_command_line(tmp_path, write_wrdata, run_module, damage, name):
    path = write_run(write_wrdata, tmp_path) / name
    lines = path.read_text().splitlines()
    if damage == "field":
        lines[30] = lines[30].replace("e-", "x-", 1)
    elif damage == "row":
        lines[-1] = lines[-1][:lines[-1].rstrip().rfind(" ")]
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines) + "\n")
    assert_refused(run_module("sp4", tmp_path), name)


def test_missing_file_fails_from_the_command_line(tmp_path, write_wrdata, run_module):
    (write_run(write_wrdata, tmp_path) / "sp_lg_wide.txt").unlink()
    assert_refused(run_module("sp4", tmp_path), "sp_lg_wide.txt")


BALANCED_DECK = """balanced amplifier of controlled sources, {mode}
v1 in_p 0 dc 0 ac 1 portnum 1 z0 50
v2 in_n 0 dc 0 ac 1 portnum 2 z0 50
v3 out_p 0 dc 0 ac 1 portnum 3 z0 50
v4 out_n 0 dc 0 ac 1 portnum 4 z0 50
rip in_p 0 60
rin in_n 0 60
rd in_p in_n 200
rfp in_p out_p 2k
rfn in_n out_n 2k
gpp out_p 0 in_p 0 {same}
gpn out_p 0 in_n 0 {cross}
gnn out_n 0 in_n 0 {same}
gnp out_n 0 in_p 0 {cross}
rop out_p 0 40
ron out_n 0 40
cop out_p 0 0.3p
con out_n 0 0.3p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 701 5.15e9 5.85e9
wrdata sp_{mode}_band.txt {vectors}
sp dec 20 2e7 2e10
wrdata sp_{mode}_wide.txt {vectors}
.endc
.end
"""

# differential and common-mode transconductance of each mode
TRANSCONDUCTANCE = {"hg": (0.08, 0.02), "lg": (0.025, 0.01)}


def balanced_admittance(freq, gd, gc):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    same, cross = gd + gc / 2, gc / 2 - gd
    y = np.zeros((len(omega), 4, 4), dtype=complex)
    for node in range(4):
        y[:, node, node] = 1 / 60 if node < 2 else 1 / 40 + 1j * omega * 0.3e-12
    for first, second, conductance in ((0, 1, 1 / 200), (0, 2, 1 / 2000), (1, 3, 1 / 2000)):
        y[:, first, first] += conductance
        y[:, second, second] += conductance
        y[:, first, second] -= conductance
        y[:, second, first] -= conductance
    for output, source, value in ((2, 0, same), (2, 1, cross), (3, 1, same), (3, 0, cross)):
        y[:, output, source] += value
    return y


def balanced_mixed_mode(freq, gd, gc):
    unit = np.eye(4)
    y = 50 * balanced_admittance(freq, gd, gc)
    s = (unit - y) @ np.linalg.inv(unit + y)
    return MIXING @ s @ MIXING.T


def test_balanced_amplifier_simulated_by_ngspice(tmp_path, capsys):
    vectors = " ".join(NAMES[1:])
    for mode, (gd, gc) in TRANSCONDUCTANCE.items():
        deck = tmp_path / f"{mode}.cir"
        deck.write_text(BALANCED_DECK.format(mode=mode, vectors=vectors,
                                             same=gd + gc / 2, cross=gc / 2 - gd))
        subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, timeout=60)
    figures = run(tmp_path, capsys)

    wide = np.geomspace(2e7, 2e10, 61)
    both = np.concatenate([BAND, wide])
    centre = {}
    for mode, (gd, gc) in TRANSCONDUCTANCE.items():
        band_s = balanced_mixed_mode(BAND, gd, gc)
        all_s = balanced_mixed_mode(both, gd, gc)
        sdd21 = 20 * np.log10(abs(band_s[:, 1, 0]))
        centre[mode] = sdd21[350]
        sdd = two_port(all_s[:, 0, 0], all_s[:, 1, 0], all_s[:, 0, 1], all_s[:, 1, 1])
        k, delta = rollett(sdd)
        assert figures[f"s21_{mode}_db"] == pytest.approx(np.min(sdd21), abs=1e-4)
        assert figures[f"s11_{mode}_max_db"] == pytest.approx(
            np.max(20 * np.log10(abs(band_s[:, 0, 0]))), abs=1e-4)
        assert figures[f"k_{mode}_min"] == pytest.approx(np.min(k), rel=1e-4)
        assert figures[f"delta_{mode}_max"] == pytest.approx(np.max(delta), rel=1e-4)
    assert figures["gain_step_db"] == pytest.approx(centre["hg"] - centre["lg"], abs=1e-4)

    k_cm = [rollett(two_port(s[:, 2, 2], s[:, 3, 2], s[:, 2, 3], s[:, 3, 3]))[0]
            for s in (balanced_mixed_mode(both, *TRANSCONDUCTANCE[mode]) for mode in ("hg", "lg"))]
    assert figures["k_cm_min"] == pytest.approx(np.min(np.concatenate(k_cm)), rel=1e-4)

    for mode, (gd, gc) in TRANSCONDUCTANCE.items():
        s = balanced_mixed_mode(both, gd, gc)
        k, delta = rollett(two_port(s[:, 2, 2], s[:, 3, 2], s[:, 2, 3], s[:, 3, 3]))
        assert figures[f"k_cm_{mode}_min"] == pytest.approx(np.min(k), rel=1e-4)
        assert figures[f"delta_cm_{mode}_max"] == pytest.approx(np.max(delta), rel=1e-4)
