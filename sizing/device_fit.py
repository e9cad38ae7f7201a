from dataclasses import asdict, dataclass

import numpy as np

from kit import BOLTZMANN, F0, OMEGA0, corner_header, echoed, fill

CHANNEL_SOURCES = ("idid", "igig")


@dataclass
class DeviceFit:
    width: float
    fingers: int
    length: float
    frequency: float
    vds: float
    density: float
    vgs: float
    ids: float
    gm: float
    gmb: float
    gds: float
    gd0: float
    cgs: float
    cgs_intrinsic: float
    cgs_overlap: float
    cgd: float
    cgb: float
    cgg: float
    rg_op: float
    cgg_op: float
    cgs_op: float
    cgd_op: float
    overlap_op: float
    sid_op: float
    cigid_op: float
    s_dd: float
    s_gg: float
    s_dd_terminal: float
    s_gg_terminal: float
    s_dd_half: float
    s_gg_half: float
    s_dg: complex
    gamma: float
    gamma_terminal: float
    gamma_op: float
    alpha: float
    delta: float
    delta_terminal: float
    c: complex

    def table(self):
        return asdict(self)


def solve_vgs(runner, corner, width, fingers, target, vds=0.6, name="device_dc", length=0.13e-6):
    text = fill("device_dc.cir", HEADER=corner_header(corner), VDS=f"{vds:g}", LENGTH=f"{length * 1e6:g}u",
                WIDTH=f"{width * 1e6:g}u", NG=fingers, VSTART=0.2, VSTOP=0.9,
                VSTEP=0.001, NAME=name)
    runner.run(name, text)
    sweep = runner.raw(name, "dc")
    vgs = sweep["v(v-sweep)"]
    ids = -sweep["i(vd)"]
    return float(np.interp(target, ids, vgs))


def spectra(runner, name, tag, device, sources):
    data = runner.raw(name, tag)
    selected = 0.0
    total = 0.0
    prefix = f"onoise_n.{device}.nsg13_lv_nmos_"
    for key, value in data.items():
        if not key.startswith(prefix):
            continue
        power = value.real ** 2
        total = total + power
        if key[len(prefix):] in sources:
            selected = selected + power
    return selected, total


def cross_spectrum(s_dd, s_gg, s_sum, s_j):
    # s_sum = |id + ig|^2 and s_j = |id + j ig|^2 give <id ig*>, whose conjugate <ig id*> is returned
    real = (s_sum - s_dd - s_gg) / 2
    imag = (s_j - s_dd - s_gg) / 2
    return complex(real, -imag)


def phase_check(runner):
    name = "phase_check"
    text = fill("phase_check.cir", C1=f"{1 / OMEGA0:.6e}", LJ=f"{1 / OMEGA0:.6e}",
                FREQ=f"{F0:g}", NAME=name)
    runner.run(name, text)
    power = {tag: runner.raw(name, tag)["onoise_spectrum"][0].real ** 2
             for tag in ("nd", "ng", "ns", "nj")}
    s_gd = cross_spectrum(power["nd"], power["ng"], power["ns"], power["nj"])
    return s_gd / np.sqrt(power["nd"] * power["ng"])


def fit_device(runner, corner, width, fingers, density=None, vds=0.6, length=0.13e-6, frequency=F0,
               vgs=None, name="device_noise"):
    kelvin = corner.kelvin
    omega = 2 * np.pi * frequency
    if vgs is None:
        vgs = solve_vgs(runner, corner, width, fingers, density * width, vds, f"{name}_dc", length)

    text = fill("device_noise.cir", HEADER=corner_header(corner), VGS=f"{vgs:.6f}",
                VDS=f"{vds:g}", WIDTH=f"{width * 1e6:g}u", NG=fingers, LENGTH=f"{length * 1e6:g}u",
                LJ=f"{1 / omega:.6e}", FREQ=f"{frequency:g}", FHALF=f"{frequency / 2:g}", NAME=name)
    op = echoed(runner.run(name, text))

    ac = runner.raw(name, "ac")
    y11 = ac["i(viga)"][0]
    y12 = -ac["i(vgb)"][0]
    y_bg = -ac["i(vba)"][0]
    cgg = y11.imag / omega
    cgd = -y12.imag / omega
    cgb = -y_bg.imag / omega

    # channel pair only, idid and igig, while the terminal figures add Rg and the substrate network
    power = {}
    terminal = {}
    half = {}
    for tag in ("nd", "ng", "ns", "nj"):
        selected, total = spectra(runner, name, tag, "xna", CHANNEL_SOURCES)
        power[tag] = selected[-1]
        terminal[tag] = total[-1]
        half[tag] = selected[0]
    s_dg = cross_spectrum(power["nd"], power["ng"], power["ns"], power["nj"])
    c = s_dg / np.sqrt(power["nd"] * power["ng"])

    four_kt = 4 * BOLTZMANN * kelvin
    gd0 = op["gd0"]
    cgs = cgg - cgd
    cgs_intrinsic = cgs - cgb - op["cgsol_op"]
    gg = omega ** 2 * cgs_intrinsic ** 2 / (5 * gd0)
    gg_terminal = omega ** 2 * cgs ** 2 / (5 * gd0)
    return DeviceFit(
        width=width, fingers=fingers, length=length, frequency=frequency, vds=vds,
        density=op["ids"] / width, vgs=vgs,
        ids=op["ids"], gm=op["gm"], gmb=op["gmb"], gds=op["gds"], gd0=gd0,
        cgs=cgs, cgs_intrinsic=cgs_intrinsic, cgs_overlap=op["cgsol_op"], cgd=cgd, cgb=cgb, cgg=cgg,
        rg_op=op["rg_op"],
        cgg_op=op["cgg_op"], cgs_op=op["cgs_op"], cgd_op=op["cgd_op"],
        overlap_op=op["cgsol_op"] + op["cgdol_op"],
        sid_op=op["sid_op"], cigid_op=op["cigid_op"],
        s_dd=power["nd"], s_gg=power["ng"],
        s_dd_terminal=terminal["nd"], s_gg_terminal=terminal["ng"],
        s_dd_half=half["nd"], s_gg_half=half["ng"], s_dg=s_dg,
        gamma=power["nd"] / (four_kt * gd0),
        gamma_terminal=terminal["nd"] / (four_kt * gd0),
        gamma_op=op["sid_op"] / (four_kt * gd0),
        alpha=op["gm"] / gd0,
        delta=power["ng"] / (four_kt * gg),
        delta_terminal=power["ng"] / (four_kt * gg_terminal),
        c=c,
    )
