import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from measure.resample import resample

Z0 = 50.0
BOLTZMANN = 1.380649e-23
MODES = ("hg", "lg")

# the cubic is read where the gain has moved by less than this, never near the 1 dB point
COMPRESSION_LIMIT_DB = 0.3
MIN_CUBIC_POINTS = 2
# and at or below this drive, since low gain moves by under 0.3 dB up to a few dB short of its
# 1 dB point, where terms above the third already move its gain
CUBIC_TOP_DBM = -24.0
COMPRESSION_POINT_DB = 1.0
POINTS_PER_CYCLE = 64


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Product:
    """Band constants of one IP; a differential IP is fitted as its half circuit."""
    name: str
    f0: float
    l_tank: float
    band: tuple
    c_mixer: float


EBENOR = Product("ebenor", 2.44e9, 3e-9, (2.3e9, 2.6e9), 250e-15)
EBENOR5 = Product("ebenor5", 5.5e9, 4e-9, (5.0e9, 6.0e9), 250e-15)
PRODUCTS = {product.name: product for product in (EBENOR, EBENOR5)}


def impedance(s11):
    return Z0 * (1 + s11) / (1 - s11)


def tank_impedance(params, omega, product=EBENOR):
    return 1 / (1 / params["r_tank"] + 1j * omega * params["c_tank"] + 1 / (1j * omega * product.l_tank))


def output_branch(params, omega):
    return params["r_out"] + 1j * omega * params.get("l_out", 0.0) + 1 / (1j * omega * params["c_out"])


def load_impedance(omega, product=EBENOR):
    return 1 / (1 / Z0 + 1j * omega * product.c_mixer)


def gate_transfer(params, omega):
    """Gate voltage over source EMF, with the 50 ohm source."""
    z_in = params["r_in"] + 1j * omega * params["l_in"] + 1 / (1j * omega * params["c_in"])
    return 1 / ((Z0 + z_in) * 1j * omega * params["c_in"])


def output_transfer(params, omega, product=EBENOR):
    """rfout over tank voltage, into 50 ohm and the mixer."""
    load = load_impedance(omega, product)
    return load / (output_branch(params, omega) + load)


def response(params, freq, product=EBENOR):
    """S11, S21 and S22 of the model with 250 fF across port 2, as the benches see it."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z_in = params["r_in"] + 1j * omega * params["l_in"] + 1 / (1j * omega * params["c_in"])
    s11 = (z_in - Z0) / (z_in + Z0)
    s21 = -2 * params["gm"] * gate_transfer(params, omega) * tank_impedance(params, omega, product) \
        * output_transfer(params, omega, product)
    z_out = 1 / (1 / output_branch(params, omega) + 1j * omega * product.c_mixer)
    s22 = (z_out - Z0) / (z_out + Z0)
    return s11, s21, s22


def series_reactance(omega, reactance, centre):
    """Series L and elastance from a reactance by two-term least squares, centred for scaling."""
    basis = np.column_stack([omega / centre, -centre / omega])
    (inductive, capacitive), *_ = np.linalg.lstsq(basis, reactance, rcond=None)
    return inductive / centre, capacitive * centre


def fit_input(freq, s11, product=EBENOR):
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z = impedance(np.asarray(s11))
    inductance, elastance = series_reactance(omega, z.imag, 2 * np.pi * product.f0)
    resistance = float(np.mean(z.real))
    if not (resistance > 0 and inductance > 0 and elastance > 0):
        raise FitError(f"input impedance gives no series R, L, C (R {resistance:.3g} ohm, "
                       f"L {inductance:.3g} H, 1/C {elastance:.3g} 1/F)")
    return {"r_in": resistance, "l_in": float(inductance), "c_in": float(1 / elastance)}


def fit_output(freq, s22, product=EBENOR):
    """Series R, L and C of the branch behind the mixer load, with L held at zero where it fits below."""
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    z = impedance(np.asarray(s22))
    branch = 1 / (1 / z - 1j * omega * product.c_mixer)
    inductance, elastance = series_reactance(omega, branch.imag, 2 * np.pi * product.f0)
    if inductance < 0:
        basis = -1 / omega
        inductance, elastance = 0.0, float(np.dot(basis, branch.imag) / np.dot(basis, basis))
    resistance = float(np.mean(branch.real))
    if not (resistance > 0 and elastance > 0):
        raise FitError(f"output impedance gives no series R, L and C (R {resistance:.3g} ohm, "
                       f"L {inductance:.3g} H, 1/C {elastance:.3g} 1/F)")
    return {"r_out": resistance, "l_out": float(inductance), "c_out": float(1 / elastance)}


def fit_gain(freq, s21, params, product=EBENOR):
    """gm and the tank's R and C from |S21|, with the input and output already fitted."""
    freq = np.asarray(freq, dtype=float)
    target = 20 * np.log10(np.abs(s21))
    guess = {"gm": 0.05, "r_tank": 100.0, "c_tank": 1 / ((2 * np.pi * product.f0) ** 2 * product.l_tank)}
    trial = dict(params, **guess)
    level = np.median(target - 20 * np.log10(np.abs(response(trial, freq, product)[1])))
    guess["gm"] *= 10 ** (level / 20)

    names = ("gm", "r_tank", "c_tank")

    def residual(logs):
        trial = dict(params, **{name: math.exp(value) for name, value in zip(names, logs)})
        return 20 * np.log10(np.abs(response(trial, freq, product)[1])) - target

    start = [math.log(guess[name]) for name in names]
    result = least_squares(residual, start, x_scale=1.0, max_nfev=2000)
    if not result.success:
        raise FitError(f"gain fit did not converge: {result.message}")
    return {name: math.exp(value) for name, value in zip(names, result.x)}


def fit_noise(onoise, temp_kelvin, params, product=EBENOR):
    """White current density at the tank that gives the transistors' output noise at the band centre."""
    omega = 2 * np.pi * product.f0
    transfer = abs(tank_impedance(params, omega, product) * output_transfer(params, omega, product))
    source = 4 * BOLTZMANN * temp_kelvin * Z0 * abs(response(params, [product.f0], product)[1][0] / 2) ** 2
    excess = onoise ** 2 - source
    if not excess > 0:
        raise FitError(f"output noise {onoise:.3g} V/rtHz is not above the source's own "
                       f"{math.sqrt(source):.3g} V/rtHz through the fitted gain")
    return {"noise": excess / transfer ** 2}


def phasor(time, values, start, tone, cycles):
    """Complex amplitude of one tone over whole cycles from start."""
    count = cycles * POINTS_PER_CYCLE
    stop = start + cycles / tone
    if start < time[0] or stop > time[-1]:
        raise FitError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the record "
                       f"({time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns)")
    grid = start + np.arange(count) * ((stop - start) / count)
    sampled = resample(time, values, grid)
    phase = 2 * np.pi * tone * grid
    basis = np.column_stack([np.ones(count), np.cos(phase), np.sin(phase)])
    (_, cosine, sine), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return complex(cosine, -sine)


def compression_gains(time, source, output, segment, count, tone=EBENOR.f0, cycles=12, margin=0.5e-9):
    """Complex gain of each drive level, read over the last whole cycles of its segment.

    segment is the hold of every level, or a sequence of count holds in the order of the record.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 4 or np.any(np.diff(time) < 0):
        raise FitError("the compression record is not a rising time series")
    segments = np.asarray(segment, dtype=float)
    if segments.ndim == 0:
        segments = np.full(count, float(segments))
    if segments.shape != (count,) or not np.all(segments > 0):
        raise FitError(f"{count} levels were given with holds {segment}")
    ends = np.cumsum(segments)
    gains = []
    for index in range(count):
        start = ends[index] - margin - cycles / tone
        drive = phasor(time, np.asarray(source), start, tone, cycles)
        if abs(drive) == 0:
            raise FitError(f"level {index} has no drive")
        gains.append(phasor(time, np.asarray(output), start, tone, cycles) / drive)
    return np.array(gains)


def fit_cubic(amplitudes, gains, params, freq=EBENOR.f0):
    """In-phase and quadrature cubic on the gate voltage from gains against source EMF amplitude.

    The gain moves as 1 - 3/4 (a3 + j b3) |v|^2, so a line through the origin in |v|^2 is fitted
    to the levels that stay within COMPRESSION_LIMIT_DB of the smallest one.
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if len(amplitudes) != len(gains) or len(gains) < MIN_CUBIC_POINTS + 1:
        raise FitError("the compression record holds too few levels")
    order = np.argsort(amplitudes)
    amplitudes, gains = amplitudes[order], gains[order]
    ratio = gains / gains[0]
    change = np.abs(20 * np.log10(np.abs(ratio)))
    keep = change < COMPRESSION_LIMIT_DB
    keep[0] = False
    if np.count_nonzero(keep) < MIN_CUBIC_POINTS:
        raise FitError(f"only {np.count_nonzero(keep)} levels lie within "
                       f"{COMPRESSION_LIMIT_DB} dB of the smallest")
    gate = np.abs(gate_transfer(params, 2 * np.pi * freq)) * amplitudes
    x = gate[keep] ** 2 - gate[0] ** 2
    slope = complex(np.dot(x, ratio[keep] - 1) / np.dot(x, x))
    return {"a3": -4 / 3 * slope.real, "b3": -4 / 3 * slope.imag}


def compression_point(levels_dbm, gains, drop_db=COMPRESSION_POINT_DB):
    """Available source power in dBm where the gain has fallen by drop_db from the smallest level's.

    The levels may come in any order. The gain change in dB is interpolated linearly in dBm between
    the two levels around its first fall past drop_db; a record that never falls that far fails,
    since the point would be an extrapolation.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise FitError(f"{levels.size} levels were given with {gains.size} gains")
    if len(levels) < 2:
        raise FitError("the compression record holds fewer than two levels")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains)) and np.all(gains != 0)):
        raise FitError("the compression record holds a level or gain that is not a finite number")
    order = np.argsort(levels)
    levels, gains = levels[order], gains[order]
    if np.any(np.diff(levels) <= 0):
        raise FitError("the compression record gives one level twice")
    change = 20 * np.log10(np.abs(gains / gains[0]))
    past = np.flatnonzero(change <= -drop_db)
    if len(past) == 0:
        raise FitError(f"the gain never falls by {drop_db:g} dB: {change[-1]:+.3f} dB at the largest "
                       f"level, {levels[-1]:g} dBm, against {levels[0]:g} dBm")
    index = past[0]
    below, above = change[index - 1], change[index]
    return float(levels[index - 1] + (levels[index] - levels[index - 1])
                 * (-drop_db - below) / (above - below))


def mode_compression(levels_dbm, gains, params, freq=EBENOR.f0):
    """Cubic and 1 dB point of one mode from its own single-tone record and input network.

    The cubic is fitted from the levels at or below CUBIC_TOP_DBM and the 1 dB point read from all.
    """
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains, dtype=complex)
    point = compression_point(levels, gains)
    low = levels <= CUBIC_TOP_DBM
    cubic = fit_cubic([emf_amplitude(level) for level in levels[low]], gains[low], params, freq)
    return cubic, point


def fit_mode(freq, s11, s21, s22, onoise, temp_kelvin, product=EBENOR):
    params = fit_input(freq, s11, product)
    params.update(fit_output(freq, s22, product))
    params.update(fit_gain(freq, s21, params, product))
    params.update(fit_noise(onoise, temp_kelvin, params, product))
    return params


def emf_amplitude(dbm, resistance=Z0):
    """Source EMF amplitude for an available power into the source resistance."""
    return 2 * math.sqrt(2 * resistance * 1e-3 * 10 ** (dbm / 10))


def model_parameters(modes, product=EBENOR):
    """Instance parameters of veriloga/ebenor_lna.va from the fitted sets, keyed by mode."""
    missing = [mode for mode in MODES if mode not in modes]
    if missing:
        raise FitError(f"no fit for mode {', '.join(missing)}")
    values = {"f0": product.f0, "l_tank": product.l_tank}
    for mode in MODES:
        for name, value in modes[mode].items():
            if not math.isfinite(value):
                raise FitError(f"{name} of {mode} came out as {value}")
            values[f"{name}_{mode}"] = value
    return values
