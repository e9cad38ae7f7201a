import sys

import numpy as np
import pytest

from tests.conftest import ROOT

if str(ROOT / "sizing") not in sys.path:
    sys.path.insert(0, str(ROOT / "sizing"))

import lee_shaeffer as lee
import size_ebenor5
import width_sweep
from kit import BAND_24, BAND_5, T0, Band, fill

OMEGA_5 = 2 * np.pi * 5.5e9
HOT = 358.15


def test_qs_from_capacitance_hand_figure():
    # 1 / (2 pi 5.5 GHz 50 ohm 0.25 pF)
    assert lee.qs_from_capacitance(0.25e-12, OMEGA_5, 50.0) == pytest.approx(2.3150, abs=2e-4)
    assert lee.qs_from_capacitance(0.25e-12, OMEGA_5, 100.0) == pytest.approx(1.1575, abs=2e-4)


def test_capacitance_from_qs_round_trip():
    assert lee.capacitance_from_qs(2.0, OMEGA_5, 50.0) == pytest.approx(289.36e-15, rel=1e-4)
    assert lee.capacitance_from_qs(3.0, OMEGA_5, 50.0) == pytest.approx(192.91e-15, rel=1e-4)
    for qs in (1.5, 2.7):
        c_in = lee.capacitance_from_qs(qs, OMEGA_5, 50.0)
        assert lee.qs_from_capacitance(c_in, OMEGA_5, 50.0) == pytest.approx(qs)


def test_coil_loss_hand_figures_at_85_c():
    assert lee.coil_loss(1.5, 10.0, HOT) == pytest.approx(0.1852, abs=2e-4)
    assert lee.coil_loss(3.0, 10.0, HOT) == pytest.approx(0.3705, abs=2e-4)
    assert lee.coil_loss(3.0, 10.0, T0) == pytest.approx(0.3)


def test_coil_terms_split_lg_and_ls():
    # Lg + Ls = 3 * 50 / omega0 = 4.3405 nH, Lg = 3.8405 nH with Ls = 0.5 nH
    lg_term, ls_term = lee.coil_terms(3.0, 0.5e-9, OMEGA_5, 50.0, 10.0, HOT)
    assert lg_term == pytest.approx(0.3278, abs=3e-4)
    assert ls_term == pytest.approx(0.04268, abs=5e-5)
    assert lg_term + ls_term == pytest.approx(lee.coil_loss(3.0, 10.0, HOT))


def test_m1_terms_long_channel_hand_figures():
    terms = lee.m1_terms(2.0, gamma=2 / 3, alpha=1.0, delta=4 / 3, c_abs=0.395, omega=1.0, omega_t=2.0,
                         kelvin=T0, cross=-1)
    assert terms["channel"] == pytest.approx(1 / 6, rel=1e-6)
    assert terms["gate_induced"] == pytest.approx(1 / 3, rel=1e-6)
    assert terms["correlation"] == pytest.approx(-0.083273, abs=2e-6)
    plus = lee.m1_terms(2.0, gamma=2 / 3, alpha=1.0, delta=4 / 3, c_abs=0.395, omega=1.0, omega_t=2.0,
                        kelvin=T0, cross=+1)
    assert plus["correlation"] == pytest.approx(+0.083273, abs=2e-6)
    chi = lee.chi(2.0, 2 / 3, 1.0, 4 / 3, 0.395, cross=-1)
    assert sum(terms.values()) == pytest.approx((2 / 3) * chi / 2.0 * 0.5)


def test_m1_terms_scale_with_omega_t_and_temperature():
    base = lee.m1_terms(2.0, 0.8, 1.0, 0.9, 0.45, omega=1.0, omega_t=3.0, kelvin=T0)
    slower = lee.m1_terms(2.0, 0.8, 1.0, 0.9, 0.45, omega=1.0, omega_t=1.5, kelvin=T0)
    hot = lee.m1_terms(2.0, 0.8, 1.0, 0.9, 0.45, omega=1.0, omega_t=3.0, kelvin=HOT)
    for key in base:
        assert slower[key] == pytest.approx(2 * base[key])
        assert hot[key] == pytest.approx(base[key] * HOT / T0)


def test_bias_and_gate_resistance_terms():
    assert lee.bias_resistor_term(2.0, 50.0, 30e3, T0) == pytest.approx(0.008333, abs=1e-6)
    assert lee.gate_resistance_term(2.64, 50.0, HOT) == pytest.approx(0.06521, abs=2e-5)


def test_s11_detuned_band_edges():
    assert lee.s11_detuned(2.0, 5.15e9, 5.5e9, 50.0) == pytest.approx(-17.69, abs=0.01)
    assert lee.s11_detuned(2.0, 5.85e9, 5.5e9, 50.0) == pytest.approx(-18.24, abs=0.01)
    assert lee.s11_detuned(3.0, 5.15e9, 5.5e9, 50.0) == pytest.approx(-14.26, abs=0.01)


def test_band_sweeps():
    assert BAND_24.sweep() == "lin 1 2.44e+09 2.44e+09"
    assert BAND_24.centre == 0
    assert BAND_5.sweep() == "lin 3 5.15e+09 5.85e+09"
    assert BAND_5.frequencies == [5.15e9, 5.5e9, 5.85e9]
    assert BAND_5.centre == 1


def test_band_refuses_off_centre_or_one_edge():
    with pytest.raises(ValueError):
        Band(5.5e9, 5.15e9, 5.9e9)
    with pytest.raises(ValueError):
        Band(5.5e9, low=5.15e9)


def test_ebenor5_load_tank():
    circuit = width_sweep.EBENOR_5
    omega = circuit.band.omega
    assert 1 / np.sqrt(circuit.load_inductance * circuit.load_capacitance) == pytest.approx(omega)
    assert width_sweep.load_resistance(circuit) == pytest.approx(250.0)
    assert width_sweep.load_resistance() == pytest.approx(90.2, abs=0.05)


def test_single_finger_stage_lines():
    stage = width_sweep.Stage.single_fingers(112e-6, 4e-6)
    assert stage.instances == 28
    assert stage.op_scale == 1
    line = stage.m1_lines()
    assert "\n" not in line
    for part in ("w=4u", "l=0.13u", "m=28", "as=0.76p", "ad=0.76p", "ps=4.38u", "pd=4.38u", "rfmode=1"):
        assert part in line.split()
    assert stage.cascode.instances == 14
    assert "m=14" in stage.m2_lines().split()


def test_instance_stage_unchanged():
    stage = width_sweep.Stage(320e-6, 4e-6)
    assert stage.instances == 20
    assert stage.op_scale == 20
    assert stage.cascode.instances == 10
    assert stage.m1_lines().count("\n") == 19
    assert "ng=4" in stage.m1_lines().splitlines()[0].split()


def test_stage_refuses_bad_form():
    with pytest.raises(ValueError):
        width_sweep.Stage(112e-6, 4e-6, form="stacked")
    with pytest.raises(ValueError):
        width_sweep.Stage(112e-6, 4e-6, per_instance=4, form="fingers")
    with pytest.raises(ValueError):
        width_sweep.Stage.single_fingers(110e-6, 4e-6).instances


def test_cross_sign_follows_check_and_phase():
    minus = dict(error_plus=-0.31, error_minus=2e-7)
    plus = dict(error_plus=2e-7, error_minus=0.31)
    assert size_ebenor5.cross_sign(minus, complex(0.001, 0.46)) == -1
    assert size_ebenor5.cross_sign(minus, complex(0.001, -0.46)) == +1
    assert size_ebenor5.cross_sign(plus, complex(0.001, 0.46)) == +1


def sweep_rows(nf, s11_edge=-15.0):
    return [dict(nf_db=value, s11_band=[s11_edge, -60.0, s11_edge]) for value in nf]


def test_choose_narrowest_near_least_in_both_orders():
    tt = sweep_rows([2.4, 2.1, 2.0, 2.0])
    assert size_ebenor5.choose(tt, sweep_rows([2.60, 2.45, 2.36, 2.34]))[0] == 2
    assert size_ebenor5.choose(tt, sweep_rows([2.34, 2.36, 2.45, 2.60]))[0] == 0


def test_choose_skips_a_poor_match_and_fails_without_one():
    tt = sweep_rows([2.1, 2.0, 2.0])
    tt[0]["s11_band"] = [-7.5, -60.0, -12.0]
    assert size_ebenor5.choose(tt, sweep_rows([2.35, 2.34, 2.50]))[0] == 1
    with pytest.raises(RuntimeError):
        size_ebenor5.choose(sweep_rows([2.0, 2.0], s11_edge=-6.0), sweep_rows([2.3, 2.3]))


class CannedRunner:
    def __init__(self, points):
        self.points = points

    def run(self, name, text):
        return "@@ idd -2.5e-3\n@@ vg 0.60\n@@ vsrc 0.002\n"

    def raw(self, name, tag):
        if tag == "ac":
            return {"v(p)": np.full(self.points, 0.45 + 0.02j)}
        spectrum = np.full(self.points, 1e-9)
        return {"inoise_spectrum": spectrum, "onoise_spectrum": spectrum, "onoise_rsrc": spectrum}


def test_noise_refuses_a_run_with_too_few_frequencies():
    from kit import CORNERS
    stage = width_sweep.Stage.single_fingers(112e-6, 4e-6)
    with pytest.raises(RuntimeError, match="3 frequencies"):
        width_sweep.noise(CannedRunner(1), CORNERS["tt"], stage, 0.6, 3.4e-9, 0.3e-9, "short",
                          width_sweep.EBENOR_5)
    result = width_sweep.noise(CannedRunner(3), CORNERS["tt"], stage, 0.6, 3.4e-9, 0.3e-9, "full",
                               width_sweep.EBENOR_5)
    assert len(result["nf_band"]) == 3


def test_noise_deck_fills_every_field():
    stage = width_sweep.Stage.single_fingers(112e-6, 4e-6)
    from kit import CORNERS
    values = width_sweep.bench_values(CORNERS["tt"], stage, width_sweep.EBENOR_5, VBIAS="0.6", LG="3e-9",
                                      RLG="1", LS="3e-10", RLS="0.1", NAME="deck")
    text = fill("bench_noise.cir", **values)
    assert "noise v(ld) vsrc lin 3 5.15e+09 5.85e+09 1" in text
    del values["SWEEP"]
    with pytest.raises(ValueError):
        fill("bench_noise.cir", **values)
