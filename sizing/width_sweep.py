from dataclasses import dataclass

import numpy as np

from kit import BOLTZMANN, COIL_Q, F0, OMEGA0, RS, T0, corner_header, echoed, fill

DRAIN_CURRENT = 4.0e-3
FINGERS_PER_INSTANCE = 4
BLOCK_CAPACITANCE = 6e-12
LOAD_INDUCTANCE = 3e-9
LOAD_CAPACITANCE = 1.3e-12
LOAD_SHUNT = 112.0
MATCH_PASSES = 8
MATCH_TOLERANCE = 0.01
FIRST_LS = (0.3e-9, 0.6e-9)
BIAS_LS = 0.4e-9


@dataclass(frozen=True)
class Stage:
    width: float
    finger: float
    per_instance: int = FINGERS_PER_INSTANCE

    @property
    def instances(self):
        count = self.width / (self.finger * self.per_instance)
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"{self.width} m is not a whole number of {self.per_instance}-finger instances")
        return int(round(count))

    @property
    def cascode(self):
        unit = self.finger * FINGERS_PER_INSTANCE
        count = max(1, int(round(self.width / 2 / unit)))
        return Stage(count * unit, self.finger)

    @property
    def cascode_instances(self):
        return self.cascode.instances

    @property
    def instance_width(self):
        return self.finger * self.per_instance

    @property
    def fingers(self):
        return self.instances * self.per_instance

    def device(self, name, drain, gate, source, bulk="0"):
        return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={self.instance_width * 1e6:g}u "
                f"l=0.13u ng={self.per_instance} rfmode=1")

    def m1_lines(self):
        return "\n".join(self.device(f"xm1_{k + 1}", "x", "g", "src") for k in range(self.instances))

    def m2_lines(self):
        cascode = self.cascode
        return "\n".join(cascode.device(f"xm2_{k + 1}", "ld", "vdd", "x") for k in range(cascode.instances))


def coil_resistance(inductance):
    return OMEGA0 * inductance / COIL_Q


def load_resistance():
    coil = coil_resistance(LOAD_INDUCTANCE) * (1 + COIL_Q ** 2)
    return 1 / (1 / coil + 1 / LOAD_SHUNT)


def bench_values(corner, stage, **extra):
    values = dict(
        HEADER=corner_header(corner), VDD=f"{corner.vdd:g}", M1=stage.m1_lines(), M2=stage.m2_lines(),
        LD=f"{LOAD_INDUCTANCE:.6e}", RLD=f"{coil_resistance(LOAD_INDUCTANCE):.6g}",
        CT=f"{LOAD_CAPACITANCE:.6e}", RQ=f"{LOAD_SHUNT:g}", FREQ=f"{F0:g}",
    )
    values.update(extra)
    return values


def solve_bias(runner, corner, stage, name, ls=BIAS_LS):
    text = fill("bench_bias.cir", **bench_values(
        corner, stage, LS=f"{ls:.6e}", RLS=f"{coil_resistance(ls):.6g}",
        VSTART=0.30, VSTOP=0.80, VSTEP=0.001, NAME=name))
    runner.run(name, text)
    sweep = runner.raw(name, "dc")
    vbias = sweep["v(v-sweep)"]
    current = -sweep["i(vdd)"]
    if not current.min() < DRAIN_CURRENT < current.max():
        raise RuntimeError(f"{name}: 4.0 mA is outside the bias sweep")
    return float(np.interp(DRAIN_CURRENT, current, vbias))


def impedance_behind_lg(runner, corner, stage, vbias, ls, name):
    text = fill("bench_zin.cir", **bench_values(
        corner, stage, VBIAS=f"{vbias:.6f}", LS=f"{ls:.6e}", RLS=f"{coil_resistance(ls):.6g}", NAME=name))
    log = runner.run(name, text)
    return complex(runner.raw(name, "ac")["v(rfin)"][0]), echoed(log)


def match_error(z_rest):
    # Lg cancels Im(z_rest) exactly and brings its own loss of X/Q
    return z_rest.real - z_rest.imag / COIL_Q - RS


def tracking_bias(vbias, ls):
    # the gate draws no current, so raising the gate by I R(Ls) holds the drain current
    return vbias + DRAIN_CURRENT * (coil_resistance(ls) - coil_resistance(BIAS_LS))


def match(runner, corner, stage, vbias, name, track):
    trials = []
    for attempt in range(MATCH_PASSES):
        if attempt < len(FIRST_LS):
            ls = FIRST_LS[attempt]
        else:
            (ls_a, error_a, *_), (ls_b, error_b, *_) = trials[-2:]
            slope = (error_b - error_a) / (ls_b - ls_a)
            if slope <= 0:
                raise RuntimeError(f"{name}: Re(Zin) does not rise with Ls, no match")
            ls = ls_b - error_b / slope
            if not 1e-12 <= ls <= 3e-9:
                raise RuntimeError(f"{name}: Ls of {ls * 1e9:.3f} nH needed for 50 ohm, outside 0.001 to 3 nH")
        gate = tracking_bias(vbias, ls) if track else vbias
        z_rest, op = impedance_behind_lg(runner, corner, stage, gate, ls, f"{name}_pass{attempt + 1}")
        trials.append((ls, match_error(z_rest), z_rest, gate, op))
        if attempt >= 1 and abs(trials[-1][1]) < MATCH_TOLERANCE:
            break
    ls, error, z_rest, gate, op = trials[-1]
    return dict(ls=ls, lg=-z_rest.imag / OMEGA0, vbias=gate, match_error=error, passes=len(trials), op=op)


def device_copies(stage, op):
    vg, vs, vx = op["vg"], op["vsrc"], op["vx"]
    lines = [
        f"vga ga0 0 {vg:.6f} ac 1", "viga ga0 ga 0", f"vda da 0 {vx:.6f}", f"vsa sa 0 {vs:.6f}", "vba ba 0 0",
        stage.device("xca", "da", "ga", "sa", "ba"),
        f"vgb gb 0 {vg:.6f}", f"vdb db 0 {vx:.6f} ac 1", f"vsb sb 0 {vs:.6f}",
        stage.device("xcb", "db", "gb", "sb"),
    ]
    return "\n".join(lines)


def input_capacitance(runner, corner, stage, op, name):
    text = fill("device_ac.cir", HEADER=corner_header(corner), COPIES=device_copies(stage, op),
                ECHOES="", FREQ=f"{F0:g}", NAME=name)
    runner.run(name, text)
    ac = runner.raw(name, "ac")
    cgg = ac["i(viga)"][0].imag / OMEGA0
    cgd = ac["i(vgb)"][0].imag / OMEGA0
    cgb = ac["i(vba)"][0].imag / OMEGA0
    count = stage.instances
    return dict(cgg=count * cgg, cgd=count * cgd, cgb=count * cgb, cgs=count * (cgg - cgd))


def group_noise(data):
    groups = {"source": 0.0, "lg_coil": 0.0, "ls_coil": 0.0, "rb": 0.0, "m1_channel": 0.0,
              "m1_gate_resistance": 0.0, "m1_substrate": 0.0, "cascode": 0.0}
    resistors = {"onoise_rsrc": "source", "onoise_rlg": "lg_coil", "onoise_rls": "ls_coil", "onoise_rb": "rb"}
    for key, value in data.items():
        power = float(value[0].real) ** 2
        if key in resistors:
            groups[resistors[key]] += power
        elif key.startswith("onoise_n.xm1_") and "nsg13_lv_nmos_" in key:
            source = key.split("nsg13_lv_nmos_")[1]
            if source in ("idid", "igig"):
                groups["m1_channel"] += power
            elif source == "rgate":
                groups["m1_gate_resistance"] += power
            else:
                groups["m1_substrate"] += power
        elif key.startswith("onoise_n.xm2_") and "nsg13_lv_nmos_" in key:
            groups["cascode"] += power
    return groups


def noise(runner, corner, stage, vbias, lg, ls, name):
    text = fill("bench_noise.cir", **bench_values(
        corner, stage, VBIAS=f"{vbias:.6f}", LG=f"{lg:.6e}", RLG=f"{coil_resistance(lg):.6g}",
        LS=f"{ls:.6e}", RLS=f"{coil_resistance(ls):.6g}", NAME=name))
    log = runner.run(name, text)
    data = runner.raw(name, "noise")
    ac = runner.raw(name, "ac")
    v_port = complex(ac["v(p)"][0])
    z_in = RS * v_port / (1 - v_port)
    s11 = (z_in - RS) / (z_in + RS)

    four_k = 4 * BOLTZMANN
    source_density = four_k * corner.kelvin * RS
    input_density = float(data["inoise_spectrum"][0].real) ** 2
    factor = 1 + (input_density - source_density) / (four_k * T0 * RS)

    groups = group_noise(data)
    output_density = float(data["onoise_spectrum"][0].real) ** 2
    source_share = groups["source"] * T0 / corner.kelvin
    shares = {key: value / source_share for key, value in groups.items() if key != "source"}
    unaccounted = (output_density - sum(groups.values())) / output_density
    op = echoed(log)
    return dict(factor=factor, nf_db=10 * np.log10(factor), z_in=z_in, s11_db=20 * np.log10(abs(s11)),
                shares=shares, unaccounted=unaccounted, idd=-op["idd"], vgs=op["vg"] - op["vsrc"])


def held_noise(runner, corner, stage, vbias, lg, ls, name, gm):
    # the I R(Ls) tracking leaves the body effect out, so the last few uA are trimmed here
    for attempt in range(3):
        result = noise(runner, corner, stage, vbias, lg, ls, f"{name}{attempt + 1}")
        error = DRAIN_CURRENT - result["idd"]
        if abs(error) < 2e-4 * DRAIN_CURRENT:
            break
        vbias += error / gm
    return result, vbias


def evaluate(runner, corner, stage, tag, vbias=None):
    name = f"{corner.name}_{tag}_w{stage.width * 1e6:.0f}_f{stage.finger * 1e6:g}"
    track = vbias is None
    if track:
        vbias = solve_bias(runner, corner, stage, f"{name}_bias")
    matched = match(runner, corner, stage, vbias, f"{name}_match", track)
    vbias = matched["vbias"]
    op = matched["op"]
    caps = input_capacitance(runner, corner, stage, op, f"{name}_cap")
    gm1 = stage.instances * op["gm1"]
    gm_cascode = stage.cascode_instances * (op["gm2"] + op["gmb2"])
    miller = 1 + gm1 / gm_cascode
    c_in = caps["cgs"] + miller * caps["cgd"]
    c_plain = caps["cgs"] + caps["cgd"]
    qs = 1 / (OMEGA0 * RS * c_in)
    if track:
        result, vbias = held_noise(runner, corner, stage, vbias, matched["lg"], matched["ls"], f"{name}_noise",
                                   gm1)
    else:
        result = noise(runner, corner, stage, vbias, matched["lg"], matched["ls"], f"{name}_noise")
    c_seen = 1 / (OMEGA0 ** 2 * (matched["lg"] + matched["ls"]) - 1 / BLOCK_CAPACITANCE)
    return dict(
        corner=corner.name, tag=tag, width=stage.width, finger=stage.finger, instances=stage.instances,
        cascode_instances=stage.cascode_instances, vbias=vbias, vgs=result["vgs"], vx=op["vx"],
        idd=result["idd"], density=result["idd"] / stage.width,
        gm1=gm1, gm_cascode=gm_cascode, miller=miller,
        cgs=caps["cgs"], cgd=caps["cgd"], cgb=caps["cgb"], c_in=c_in, c_plain=c_plain, c_seen=c_seen,
        qs=qs, gm_stage=gm1 * qs / 2, ls_hand=RS * c_in / gm1,
        lg=matched["lg"], ls=matched["ls"], passes=matched["passes"], match_error=matched["match_error"],
        z_in=result["z_in"], s11_db=result["s11_db"], factor=result["factor"], nf_db=result["nf_db"],
        shares=result["shares"], unaccounted=result["unaccounted"],
    )


def evaluate_fixed_coils(runner, corner, stage, tag, lg, ls):
    name = f"{corner.name}_{tag}_w{stage.width * 1e6:.0f}_f{stage.finger * 1e6:g}"
    vbias = tracking_bias(solve_bias(runner, corner, stage, f"{name}_bias"), ls)
    # gm / Id is near 12 /V at these densities, close enough for the trim
    result, vbias = held_noise(runner, corner, stage, vbias, lg, ls, f"{name}_noise", 12 * DRAIN_CURRENT)
    return dict(corner=corner.name, tag=tag, width=stage.width, vbias=vbias, lg=lg, ls=ls, **result)
