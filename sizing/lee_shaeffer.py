import numpy as np

from kit import BOLTZMANN, F0, OMEGA0, RS, T0, fill

LONG_CHANNEL = dict(gamma=2 / 3, alpha=1.0, delta=4 / 3, c_abs=0.395)
EPSILON_OXIDE = 3.9 * 8.8541878128e-12


def k_factor(gamma, alpha, delta):
    return delta * alpha ** 2 / (5 * gamma)


def chi(qs, gamma, alpha, delta, c_abs, cross=+1):
    k = k_factor(gamma, alpha, delta)
    return 1 + cross * 2 * c_abs * np.sqrt(k) + k * (1 + qs ** 2)


def excess_noise_shape(qs, gamma, alpha, delta, c_abs, cross=+1):
    # (2-28) at fixed drain current: Qs goes as rho^2 and omega_T as rho (2-32, 2-33),
    # so F - 1 is proportional to chi / Qs^(3/2)
    return chi(qs, gamma, alpha, delta, c_abs, cross) / qs ** 1.5


def qs_opt(gamma, alpha, delta, c_abs, cross=+1):
    k = k_factor(gamma, alpha, delta)
    return float(np.sqrt(3 * (1 + cross * 2 * c_abs * np.sqrt(k) + k) / k))


def qs_opt_numeric(gamma, alpha, delta, c_abs, cross=+1):
    grid = np.geomspace(0.3, 40, 200001)
    shape = excess_noise_shape(grid, gamma, alpha, delta, c_abs, cross)
    return float(grid[np.argmin(shape)])


def qs_opt_as_printed(gamma, alpha, delta, c_abs):
    ratio = 5 * gamma / (delta * alpha ** 2)
    return float(np.sqrt(3) * np.sqrt(1 + 2 * c_abs * np.sqrt(ratio + ratio)))


def oxide_capacitance(tox):
    return EPSILON_OXIDE / tox


def w_opt_textbook(qs, length, cox, omega=OMEGA0, rs=RS):
    return 1 / (omega * rs * qs * (2 / 3) * length * cox)


def w_for_qs(qs, widths, c_in, omega=OMEGA0, rs=RS):
    widths = np.asarray(widths)
    per_width = np.asarray(c_in) / widths
    width = widths[len(widths) // 2]
    for _ in range(20):
        width = 1 / (omega * rs * qs * np.interp(width, widths, per_width))
    return float(width)


def qs_from_capacitance(c_in, omega, rs):
    return 1 / (omega * rs * c_in)


def capacitance_from_qs(qs, omega, rs):
    return 1 / (omega * rs * qs)


def coil_terms(qs, ls, omega, rs, coil_q, kelvin):
    # Lg + Ls = Qs Rs / omega0, each coil with series loss omega0 L / Q at the corner temperature
    lg = qs * rs / omega - ls
    scale = kelvin / T0 / (rs * coil_q)
    return omega * lg * scale, omega * ls * scale


def coil_loss(qs, coil_q, kelvin):
    return qs / coil_q * kelvin / T0


def bias_resistor_term(qs, rs, rb, kelvin):
    # a shunt resistor at the gate sees the source transformed up to about Rs (1 + Qs^2)
    return rs * (1 + qs ** 2) / rb * kelvin / T0


def gate_resistance_term(rg, rs, kelvin):
    return rg / rs * kelvin / T0


def m1_terms(qs, gamma, alpha, delta, c_abs, omega, omega_t, kelvin, cross=+1):
    # (2-28) split along chi of (2-25): drain channel noise, gate-induced noise and their correlation
    k = k_factor(gamma, alpha, delta)
    scale = gamma / alpha / qs * omega / omega_t * kelvin / T0
    return dict(channel=scale, gate_induced=scale * k * (1 + qs ** 2),
                correlation=scale * cross * 2 * c_abs * np.sqrt(k))


def s11_detuned(qs, frequency, centre, rs=RS):
    # series resonant input matched at the centre: Zin = Rs + jX with X = Rs Qs (f / f0 - f0 / f)
    reactance = rs * qs * (frequency / centre - centre / frequency)
    return float(20 * np.log10(abs(1j * reactance / (2 * rs + 1j * reactance))))


def correlation_sign_check(runner):
    capacitance, gm, gd, beta = 0.5e-12, 0.05, 1e-3, 2e-4
    omega_t = gm / capacitance
    ls = RS / omega_t
    lg = 1 / (OMEGA0 ** 2 * capacitance) - ls
    qs = 1 / (OMEGA0 * RS * capacitance)
    name = "correlation_sign"
    text = fill("correlation_sign.cir", LG=f"{lg:.6e}", CGS=f"{capacitance:.6e}", GM=f"{gm:g}",
                LS=f"{ls:.6e}", GD=f"{gd:g}", CX=f"{1 / OMEGA0:.6e}", BETA=f"{beta:g}",
                FREQ=f"{F0:g}", NAME=name)
    runner.run(name, text)
    simulated = float(runner.raw(name, "noise")["onoise_rn"][0].real) ** 2
    source = 4 * BOLTZMANN * 300.15 * 1e3
    root_k = beta / gd * omega_t / OMEGA0
    # drain current per unit id is (1 + j c sqrt(k) (1 + j Qs)) / 2, here with |c| = 1
    predicted = {cross: abs(1 + cross * root_k - 1j * root_k * qs) ** 2 / 4 * gd ** 2 * source
                 for cross in (+1, -1)}
    return dict(simulated=simulated, plus=predicted[+1], minus=predicted[-1],
                error_plus=simulated / predicted[+1] - 1, error_minus=simulated / predicted[-1] - 1)
