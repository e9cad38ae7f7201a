import numpy as np

from kit import OMEGA0, RS, corner_header, echoed, fill
from width_sweep import DRAIN_CURRENT, EBENOR_24, FINGERS_PER_INSTANCE, Stage

VDS = 0.6
STEP = 0.0005
WINDOW = 20
CHECK_WINDOW = 50


def local_derivatives(voltage, current, half, order=5):
    offsets = np.arange(-half, half + 1)
    basis = np.linalg.pinv(np.vander(offsets, order + 1, increasing=True))
    step = voltage[1] - voltage[0]
    coefficient = [np.convolve(current, basis[n][::-1], mode="valid") for n in range(order + 1)]
    centre = voltage[half:-half]
    return centre, coefficient[1] / step, coefficient[3] / step ** 3


def instance_sweep(runner, corner, finger, name, per_instance=FINGERS_PER_INSTANCE):
    text = fill("device_dc.cir", HEADER=corner_header(corner), VDS=f"{VDS:g}",
                WIDTH=f"{finger * per_instance * 1e6:g}u", NG=per_instance, LENGTH="0.13u",
                VSTART=0.2, VSTOP=0.9, VSTEP=STEP, NAME=name)
    runner.run(name, text)
    sweep = runner.raw(name, "dc")
    return sweep["v(v-sweep)"], -sweep["i(vd)"]


def corner_capacitance(runner, corner, stages, bias, name, circuit=EBENOR_24):
    band = circuit.band
    lines = [f"vdd vdd 0 {corner.vdd:g}"]
    echoes = []
    for index, stage in enumerate(stages):
        vgs = bias[index]
        lines += [
            f"vga{index} gsrc{index} 0 {vgs:.6f} ac 1", f"viga{index} gsrc{index} ga{index} 0",
            f"vda{index} da{index} 0 {VDS:g}", stage.device(f"xa{index}", f"da{index}", f"ga{index}", "0"),
            f"vgb{index} gb{index} 0 {vgs:.6f}", f"vdb{index} db{index} 0 {VDS:g} ac 1",
            stage.device(f"xb{index}", f"db{index}", f"gb{index}", "0"),
            f"icas{index} xc{index} 0 dc {circuit.drain_current / stage.cascode_instances:.6e}",
            stage.cascode.device(f"xc{index}", "vdd", "vdd", f"xc{index}"),
            f".nodeset v(xc{index})={corner.vdd - 0.6:.3f}",
        ]
        echoes += [f"echo @@ gm1_{index} $&@n.xa{index}.nsg13_lv_nmos[gm]",
                   f"echo @@ gm2_{index} $&@n.xc{index}.nsg13_lv_nmos[gm]",
                   f"echo @@ gmb2_{index} $&@n.xc{index}.nsg13_lv_nmos[gmb]",
                   f"echo @@ vx_{index} $&v(xc{index})"]
    text = fill("device_ac.cir", HEADER=corner_header(corner), COPIES="\n".join(lines),
                ECHOES="\n".join(echoes), FREQ=f"{band.frequency:g}", NAME=name)
    op = echoed(runner.run(name, text))
    ac = runner.raw(name, "ac")
    rows = []
    for index, stage in enumerate(stages):
        cgg = ac[f"i(viga{index})"][0].imag / band.omega
        cgd = ac[f"i(vgb{index})"][0].imag / band.omega
        gm1 = stage.instances * op[f"gm1_{index}"]
        gm_cascode = stage.cascode_instances * (op[f"gm2_{index}"] + op[f"gmb2_{index}"])
        cgs = stage.instances * (cgg - cgd)
        cgd = stage.instances * cgd
        c_in = cgs + (1 + gm1 / gm_cascode) * cgd
        rows.append(dict(cgs=cgs, cgd=cgd, c_in=c_in, gm1_ac=gm1, gm_cascode=gm_cascode,
                         vx=op[f"vx_{index}"]))
    return rows


def iip3_dbm(g1, g3, qs):
    amplitude_squared = 4 / 3 * g1 / abs(g3)
    power = amplitude_squared / (2 * RS * qs ** 2)
    return 10 * np.log10(power / 1e-3), np.sqrt(amplitude_squared)


def combine_dbm(*levels):
    return -10 * np.log10(sum(10 ** (-level / 10) for level in levels))


def corner_linearity(runner, corner, widths, finger):
    stages = [Stage(width, finger) for width in widths]
    voltage, current = instance_sweep(runner, corner, finger, f"{corner.name}_g3")
    centre, g1, g3 = local_derivatives(voltage, current, WINDOW)
    check_centre, _, g3_check = local_derivatives(voltage, current, CHECK_WINDOW)
    current_centre = current[WINDOW:-WINDOW]
    # the zero search skips the subthreshold tail, where g3 is tiny and its sign means nothing
    signs = np.where(current_centre > 0.01 * DRAIN_CURRENT / stages[0].instances, np.sign(g3), 0)
    crossing = np.where(signs[:-1] * signs[1:] < 0)[0]
    zero = [float(np.interp(0, [g3[i + 1], g3[i]], [centre[i + 1], centre[i]])) for i in crossing]

    bias = [float(np.interp(DRAIN_CURRENT / stage.instances, current, voltage)) for stage in stages]
    caps = corner_capacitance(runner, corner, stages, bias, f"{corner.name}_cap")
    rows = []
    for stage, vgs, cap in zip(stages, bias, caps):
        count = stage.instances
        g1_bias = count * float(np.interp(vgs, centre, g1))
        g3_bias = count * float(np.interp(vgs, centre, g3))
        g3_other = count * float(np.interp(vgs, check_centre, g3_check))
        qs = 1 / (OMEGA0 * RS * cap["c_in"])
        level, amplitude = iip3_dbm(g1_bias, g3_bias, qs)
        rows.append(dict(corner=corner.name, width=stage.width, vgs=vgs, g1=g1_bias, g3=g3_bias,
                         g3_window_spread=abs(g3_other / g3_bias - 1), qs=qs, amplitude=amplitude,
                         iip3_input=level, zero_current=[count * float(np.interp(z, voltage, current))
                                                         for z in zero], **cap))
    curve = dict(vgs=centre, g1=g1, g3=g3, current=current_centre)
    return dict(corner=corner.name, zero=zero, curve=curve, rows=rows)
