from dataclasses import dataclass

import numpy as np

from kit import BAND_24, BAND_5, BOLTZMANN, T0, Band, corner_header, echoed, fill

FINGERS_PER_INSTANCE = 4
MATCH_PASSES = 8
MATCH_TOLERANCE = 0.01
# diffusion per finger as the schematic writes single fingers: half of a shared 0.38 um strip a side
SHARED_DIFFUSION = 0.19e-6


@dataclass(frozen=True)
class HalfCircuit:
    name: str
    band: Band
    drain_current: float
    load_inductance: float
    load_capacitance: float
    load_shunt: float
    block_capacitance: float = 6e-12
    first_ls: tuple = (0.3e-9, 0.6e-9)
    bias_ls: float = 0.4e-9


def tank_capacitance(band, inductance):
    return 1 / (band.omega ** 2 * inductance)


def tank_shunt(band, inductance, parallel):
    # the shunt that brings the coil's own parallel loss down to the wanted tank resistance
    coil = band.omega * inductance / band.coil_q * (1 + band.coil_q ** 2)
    return 1 / (1 / parallel - 1 / coil)


EBENOR_24 = HalfCircuit("Ebenor 2.4", BAND_24, 4.0e-3, 3e-9, 1.3e-12, 112.0)
EBENOR_5 = HalfCircuit("Ebenor 5", BAND_5, 2.5e-3, 3e-9, tank_capacitance(BAND_5, 3e-9),
                       tank_shunt(BAND_5, 3e-9, 250.0))

DRAIN_CURRENT = EBENOR_24.drain_current
BLOCK_CAPACITANCE = EBENOR_24.block_capacitance
LOAD_INDUCTANCE = EBENOR_24.load_inductance
LOAD_CAPACITANCE = EBENOR_24.load_capacitance
LOAD_SHUNT = EBENOR_24.load_shunt


@dataclass(frozen=True)
class Stage:
    width: float
    finger: float
    per_instance: int = FINGERS_PER_INSTANCE
    # "instances" repeats a w = per_instance * finger, ng = per_instance device; "fingers" writes
    # one single-finger device with m equal to the finger count, as the schematic of the IP does
    form: str = "instances"

    def __post_init__(self):
        if self.form not in ("instances", "fingers"):
            raise ValueError(f"unknown device form {self.form!r}")
        if self.form == "fingers" and self.per_instance != 1:
            raise ValueError("the single-finger form has one finger a device")

    @classmethod
    def single_fingers(cls, width, finger):
        return cls(width, finger, per_instance=1, form="fingers")

    @property
    def instances(self):
        count = self.width / (self.finger * self.per_instance)
        if abs(count - round(count)) > 1e-6:
            raise ValueError(f"{self.width} m is not a whole number of {self.per_instance}-finger instances")
        return int(round(count))

    @property
    def op_scale(self):
        # the kit passes m to the model as mult, and the operating-point outputs already carry it
        return 1 if self.form == "fingers" else self.instances

    @property
    def cascode(self):
        if self.form == "fingers":
            return Stage.single_fingers(max(1, int(round(self.instances / 2))) * self.finger, self.finger)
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

    def device(self, name, drain, gate, source, bulk="0", count=1):
        if self.form == "fingers":
            area = self.finger * SHARED_DIFFUSION
            perimeter = self.finger + 2 * SHARED_DIFFUSION
            return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={self.finger * 1e6:g}u l=0.13u "
                    f"m={count} as={area * 1e12:.4g}p ad={area * 1e12:.4g}p ps={perimeter * 1e6:.4g}u "
                    f"pd={perimeter * 1e6:.4g}u rfmode=1")
        return (f"{name} {drain} {gate} {source} {bulk} sg13_lv_nmos w={self.instance_width * 1e6:g}u "
                f"l=0.13u ng={self.per_instance} rfmode=1")

    def lines(self, prefix, drain, gate, source):
        if self.form == "fingers":
            return self.device(f"{prefix}_1", drain, gate, source, count=self.instances)
        return "\n".join(self.device(f"{prefix}_{k + 1}", drain, gate, source) for k in range(self.instances))

    def m1_lines(self):
        return self.lines("xm1", "x", "g", "src")

    def m2_lines(self):
        return self.cascode.lines("xm2", "ld", "vdd", "x")


def coil_resistance(inductance, band=BAND_24):
    return band.omega * inductance / band.coil_q


def load_resistance(circuit=EBENOR_24):
    band = circuit.band
    coil = coil_resistance(circuit.load_inductance, band) * (1 + band.coil_q ** 2)
    return 1 / (1 / coil + 1 / circuit.load_shunt)


def bench_values(corner, stage, circuit, **extra):
    band = circuit.band
    values = dict(
        HEADER=corner_header(corner), VDD=f"{corner.vdd:g}", M1=stage.m1_lines(), M2=stage.m2_lines(),
        LD=f"{circuit.load_inductance:.6e}", RLD=f"{coil_resistance(circuit.load_inductance, band):.6g}",
        CT=f"{circuit.load_capacitance:.6e}", RQ=f"{circuit.load_shunt:g}", CBLK=f"{circuit.block_capacitance:g}",
        RSRC=f"{band.rs:g}", FREQ=f"{band.frequency:g}", SWEEP=band.sweep(),
    )
    values.update(extra)
    return values


def solve_bias(runner, corner, stage, name, ls=None, circuit=EBENOR_24):
    ls = circuit.bias_ls if ls is None else ls
    text = fill("bench_bias.cir", **bench_values(
        corner, stage, circuit, LS=f"{ls:.6e}", RLS=f"{coil_resistance(ls, circuit.band):.6g}",
        VSTART=0.30, VSTOP=0.80, VSTEP=0.001, NAME=name))
    runner.run(name, text)
    sweep = runner.raw(name, "dc")
    vbias = sweep["v(v-sweep)"]
    current = -sweep["i(vdd)"]
    target = circuit.drain_current
    if not current.min() < target < current.max():
        raise RuntimeError(f"{name}: {target * 1e3:.1f} mA is outside the bias sweep")
    return float(np.interp(target, current, vbias))


def impedance_behind_lg(runner, corner, stage, vbias, ls, name, circuit=EBENOR_24):
    text = fill("bench_zin.cir", **bench_values(
        corner, stage, circuit, VBIAS=f"{vbias:.6f}", LS=f"{ls:.6e}",
        RLS=f"{coil_resistance(ls, circuit.band):.6g}", NAME=name))
    log = runner.run(name, text)
    return complex(runner.raw(name, "ac")["v(rfin)"][0]), echoed(log)


def match_error(z_rest, band=BAND_24):
    # Lg cancels Im(z_rest) exactly and brings its own loss of X/Q
    return z_rest.real - z_rest.imag / band.coil_q - band.rs


def tracking_bias(vbias, ls, circuit=EBENOR_24):
    # the gate draws no current, so raising the gate by I R(Ls) holds the drain current
    band = circuit.band
    return vbias + circuit.drain_current * (coil_resistance(ls, band) - coil_resistance(circuit.bias_ls, band))


def match(runner, corner, stage, vbias, name, track, circuit=EBENOR_24):
    band = circuit.band
    trials = []
    for attempt in range(MATCH_PASSES):
        if attempt < len(circuit.first_ls):
            ls = circuit.first_ls[attempt]
        else:
            (ls_a, error_a, *_), (ls_b, error_b, *_) = trials[-2:]
            slope = (error_b - error_a) / (ls_b - ls_a)
            if slope <= 0:
                raise RuntimeError(f"{name}: Re(Zin) does not rise with Ls, no match")
            ls = ls_b - error_b / slope
            if not 1e-12 <= ls <= 3e-9:
                raise RuntimeError(f"{name}: Ls of {ls * 1e9:.3f} nH needed for 50 ohm, outside 0.001 to 3 nH")
        gate = tracking_bias(vbias, ls, circuit) if track else vbias
        z_rest, op = impedance_behind_lg(runner, corner, stage, gate, ls, f"{name}_pass{attempt + 1}", circuit)
        trials.append((ls, match_error(z_rest, band), z_rest, gate, op))
        if attempt >= 1 and abs(trials[-1][1]) < MATCH_TOLERANCE:
            break
    ls, error, z_rest, gate, op = trials[-1]
    return dict(ls=ls, lg=-z_rest.imag / band.omega, vbias=gate, match_error=error, passes=len(trials), op=op)


def device_copies(stage, op):
    vg, vs, vx = op["vg"], op["vsrc"], op["vx"]
    lines = [
        f"vga ga0 0 {vg:.6f} ac 1", "viga ga0 ga 0", f"vda da 0 {vx:.6f}", f"vsa sa 0 {vs:.6f}", "vba ba 0 0",
        stage.device("xca", "da", "ga", "sa", "ba"),
        f"vgb gb 0 {vg:.6f}", f"vdb db 0 {vx:.6f} ac 1", f"vsb sb 0 {vs:.6f}",
        stage.device("xcb", "db", "gb", "sb"),
    ]
    return "\n".join(lines)


def input_capacitance(runner, corner, stage, op, name, band=BAND_24):
    text = fill("device_ac.cir", HEADER=corner_header(corner), COPIES=device_copies(stage, op),
                ECHOES="", FREQ=f"{band.frequency:g}", NAME=name)
    runner.run(name, text)
    ac = runner.raw(name, "ac")
    cgg = ac["i(viga)"][0].imag / band.omega
    cgd = ac["i(vgb)"][0].imag / band.omega
    cgb = ac["i(vba)"][0].imag / band.omega
    count = stage.instances
    return dict(cgg=count * cgg, cgd=count * cgd, cgb=count * cgb, cgs=count * (cgg - cgd))


def group_noise(data, point=0):
    groups = {"source": 0.0, "lg_coil": 0.0, "ls_coil": 0.0, "rb": 0.0, "m1_channel": 0.0,
              "m1_gate_resistance": 0.0, "m1_substrate": 0.0, "cascode": 0.0}
    resistors = {"onoise_rsrc": "source", "onoise_rlg": "lg_coil", "onoise_rls": "ls_coil", "onoise_rb": "rb"}
    for key, value in data.items():
        power = float(value[point].real) ** 2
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


def noise(runner, corner, stage, vbias, lg, ls, name, circuit=EBENOR_24):
    band = circuit.band
    rs = band.rs
    text = fill("bench_noise.cir", **bench_values(
        corner, stage, circuit, VBIAS=f"{vbias:.6f}", LG=f"{lg:.6e}", RLG=f"{coil_resistance(lg, band):.6g}",
        LS=f"{ls:.6e}", RLS=f"{coil_resistance(ls, band):.6g}", NAME=name))
    log = runner.run(name, text)
    data = runner.raw(name, "noise")
    ac = runner.raw(name, "ac")
    v_port = ac["v(p)"].astype(complex)
    if len(v_port) != len(band.frequencies) or len(data["inoise_spectrum"]) != len(band.frequencies):
        raise RuntimeError(f"{name}: expected {len(band.frequencies)} frequencies in the noise and ac runs")
    z_band = rs * v_port / (1 - v_port)
    s11_band = 20 * np.log10(np.abs((z_band - rs) / (z_band + rs)))

    four_k = 4 * BOLTZMANN
    source_density = four_k * corner.kelvin * rs
    input_density = data["inoise_spectrum"].real ** 2
    factor_band = 1 + (input_density - source_density) / (four_k * T0 * rs)

    centre = band.centre
    groups = group_noise(data, centre)
    output_density = float(data["onoise_spectrum"][centre].real) ** 2
    source_share = groups["source"] * T0 / corner.kelvin
    shares = {key: value / source_share for key, value in groups.items() if key != "source"}
    unaccounted = (output_density - sum(groups.values())) / output_density
    op = echoed(log)
    factor = float(factor_band[centre])
    return dict(factor=factor, nf_db=10 * np.log10(factor), z_in=complex(z_band[centre]),
                s11_db=float(s11_band[centre]), shares=shares, unaccounted=unaccounted, idd=-op["idd"],
                vgs=op["vg"] - op["vsrc"], nf_band=[float(value) for value in 10 * np.log10(factor_band)],
                s11_band=[float(value) for value in s11_band])


def held_noise(runner, corner, stage, vbias, lg, ls, name, gm, circuit=EBENOR_24):
    # the I R(Ls) tracking leaves the body effect out, so the last few uA are trimmed here
    target = circuit.drain_current
    for attempt in range(3):
        result = noise(runner, corner, stage, vbias, lg, ls, f"{name}{attempt + 1}", circuit)
        error = target - result["idd"]
        if abs(error) < 2e-4 * target:
            break
        vbias += error / gm
    return result, vbias


def evaluate(runner, corner, stage, tag, vbias=None, circuit=EBENOR_24):
    band = circuit.band
    name = f"{corner.name}_{tag}_w{stage.width * 1e6:.0f}_f{stage.finger * 1e6:g}"
    track = vbias is None
    if track:
        vbias = solve_bias(runner, corner, stage, f"{name}_bias", circuit=circuit)
    matched = match(runner, corner, stage, vbias, f"{name}_match", track, circuit)
    vbias = matched["vbias"]
    op = matched["op"]
    caps = input_capacitance(runner, corner, stage, op, f"{name}_cap", band)
    gm1 = stage.op_scale * op["gm1"]
    gm_cascode = stage.cascode.op_scale * (op["gm2"] + op["gmb2"])
    miller = 1 + gm1 / gm_cascode
    c_in = caps["cgs"] + miller * caps["cgd"]
    c_plain = caps["cgs"] + caps["cgd"]
    qs = 1 / (band.omega * band.rs * c_in)
    if track:
        result, vbias = held_noise(runner, corner, stage, vbias, matched["lg"], matched["ls"], f"{name}_noise",
                                   gm1, circuit)
    else:
        result = noise(runner, corner, stage, vbias, matched["lg"], matched["ls"], f"{name}_noise", circuit)
    c_seen = 1 / (band.omega ** 2 * (matched["lg"] + matched["ls"]) - 1 / circuit.block_capacitance)
    return dict(
        corner=corner.name, tag=tag, width=stage.width, finger=stage.finger, instances=stage.instances,
        cascode_instances=stage.cascode_instances, vbias=vbias, vgs=result["vgs"], vx=op["vx"],
        idd=result["idd"], density=result["idd"] / stage.width,
        gm1=gm1, gm_cascode=gm_cascode, miller=miller,
        cgs=caps["cgs"], cgd=caps["cgd"], cgb=caps["cgb"], c_in=c_in, c_plain=c_plain, c_seen=c_seen,
        qs=qs, gm_stage=gm1 * qs / 2, ls_hand=band.rs * c_in / gm1,
        lg=matched["lg"], ls=matched["ls"], passes=matched["passes"], match_error=matched["match_error"],
        z_in=result["z_in"], s11_db=result["s11_db"], factor=result["factor"], nf_db=result["nf_db"],
        shares=result["shares"], unaccounted=result["unaccounted"], nf_band=result["nf_band"],
        s11_band=result["s11_band"],
    )


def evaluate_fixed_coils(runner, corner, stage, tag, lg, ls, circuit=EBENOR_24):
    name = f"{corner.name}_{tag}_w{stage.width * 1e6:.0f}_f{stage.finger * 1e6:g}"
    vbias = tracking_bias(solve_bias(runner, corner, stage, f"{name}_bias", circuit=circuit), ls, circuit)
    # gm / Id is near 12 /V at these densities, close enough for the trim
    result, vbias = held_noise(runner, corner, stage, vbias, lg, ls, f"{name}_noise",
                               12 * circuit.drain_current, circuit)
    return dict(corner=corner.name, tag=tag, width=stage.width, vbias=vbias, lg=lg, ls=ls, **result)
