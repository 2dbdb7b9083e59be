"""Simplified EKV relations used for sizing by inversion coefficient.

The transistor is described by its slope factor n, its specific current
I_spec = I_spec_square * W_eff / L_eff and its inversion coefficient
IC = I_D / I_spec in saturation. The relations follow C. Enz, F. Chicco and
A. Pezzotta, "Nanoscale MOSFET Modeling, Part 1: The Simplified EKV Model for
the Design of Low-Power Analog Circuits" (IEEE Solid-State Circuits Magazine,
2017), where the transconductance efficiency is extended to velocity saturation.

Every quantity is in SI units.
"""

import math

BOLTZMANN = 1.380649e-23
ELEMENTARY_CHARGE = 1.602176634e-19


class InfeasibleError(ValueError):
    """A specification that no inversion coefficient can meet."""


def thermal_voltage(temperature_celsius):
    """U_T = k T / q."""
    return BOLTZMANN * (temperature_celsius + 273.15) / ELEMENTARY_CHARGE


def transconductance_efficiency(ic, lambda_c=0.0):
    """Normalised transconductance efficiency G_m n U_T / I_D versus IC.

        G_m n U_T / I_D = (sqrt((lambda_c IC + 1)^2 + 4 IC) - 1)
                          / (IC (lambda_c (lambda_c IC + 1) + 2))

    with lambda_c = L_sat / L_eff accounting for velocity saturation. For
    lambda_c = 0 it reduces to 1 / (0.5 + sqrt(0.25 + IC)), it tends to 1 in
    weak inversion and to 1 / (lambda_c IC) in strong inversion.
    """
    if ic <= 0 or lambda_c < 0:
        raise ValueError(f"need IC > 0 and lambda_c >= 0, got {ic}, {lambda_c}")

    # rationalised form of the expression above, exact as IC -> 0
    root = math.sqrt((lambda_c * ic + 1) ** 2 + 4 * ic)
    numerator = lambda_c ** 2 * ic + 2 * lambda_c + 4
    denominator = (root + 1) * (lambda_c * (lambda_c * ic + 1) + 2)
    return numerator / denominator


def normalized_transconductance(ic, lambda_c=0.0):
    """g_ms = G_ms / G_spec = n U_T G_m / I_spec = IC * (G_m n U_T / I_D)."""
    return ic * transconductance_efficiency(ic, lambda_c)


def inversion_coefficient(efficiency, lambda_c=0.0):
    """IC for a given G_m n U_T / I_D, the inverse of transconductance_efficiency.

    Without velocity saturation IC = 1 / e^2 - 1 / e. Otherwise the root is
    found by bisection on log(IC), because the efficiency falls monotonically
    with IC. An efficiency of 1 or more asks for G_m / I_D at or above the
    weak-inversion limit 1 / (n U_T) and raises InfeasibleError.
    """
    if not efficiency > 0:
        raise ValueError(f"G_m n U_T / I_D must be positive, got {efficiency}")
    if efficiency >= 1:
        raise InfeasibleError(
            f"G_m n U_T / I_D = {efficiency:.4g} is at or above 1, so G_m / I_D "
            "exceeds the weak-inversion limit 1 / (n U_T)")

    if lambda_c == 0:
        return 1 / efficiency ** 2 - 1 / efficiency

    low, high = math.log(1e-12), math.log(1e12)
    if transconductance_efficiency(math.exp(high), lambda_c) > efficiency:
        raise InfeasibleError(
            f"G_m n U_T / I_D = {efficiency:.4g} needs IC above 1e12")
    for _ in range(200):
        middle = 0.5 * (low + high)
        if transconductance_efficiency(math.exp(middle), lambda_c) > efficiency:
            low = middle
        else:
            high = middle
    return math.exp(0.5 * (low + high))


def specific_current(ispec_square, weff, leff):
    """I_spec = I_spec_square * W_eff / L_eff."""
    return ispec_square * weff / leff


def aspect_ratio(drain_current, ic, ispec_square):
    """W_eff / L_eff = I_D / (IC * I_spec_square)."""
    return drain_current / (ic * ispec_square)


def transconductance_for_bandwidth(unity_gain_frequency, load):
    """G_m = 2 pi f_u C_L."""
    return 2 * math.pi * unity_gain_frequency * load


def unity_gain_frequency(transconductance, load):
    """f_u = G_m / (2 pi C_L)."""
    return transconductance / (2 * math.pi * load)


def output_conductance(drain_current, lambda_per_length, leff):
    """G_ds = I_D / V_A with the Early voltage V_A = lambda * L_eff (lambda in V/m)."""
    return drain_current / (lambda_per_length * leff)


def dc_gain(transconductance, conductance):
    """A_dc = G_m / G_ds."""
    return transconductance / conductance


def thermal_noise_psd(transconductance, gamma, ut):
    """Input-referred thermal noise S_nth = 4 k T gamma / G_m in V^2/Hz.

    gamma is the excess noise factor referred to G_m (n times the factor
    gamma_n referred to G_ms), and k T is taken as q U_T.
    """
    return 4 * ELEMENTARY_CHARGE * ut * gamma / transconductance


def transconductance_for_noise(snth, gamma, ut):
    """G_m = 4 k T gamma / S_nth, the inverse of thermal_noise_psd."""
    return 4 * ELEMENTARY_CHARGE * ut * gamma / snth


def flicker_noise_area(kf, cox, snth, corner_frequency):
    """Gate area W_eff L_eff that puts the flicker corner at f_k.

    The input-referred flicker noise S_nfl = K_F / (C_ox W_eff L_eff f)
    equals S_nth at f = f_k, so W_eff L_eff = K_F / (C_ox S_nth f_k).
    """
    return kf / (cox * snth * corner_frequency)


def self_loaded_current(ic, unity_gain_frequency, cl0, cw, leff, n, ut,
                        ispec_square, lambda_c=0.0):
    """Bias current that reaches f_u at a given IC with self-loading.

    The load is C_L = C_L0 + C_W W_eff with W_eff = L_eff I_D / (IC I_spec_square),
    so G_m = I_D (G_m n U_T / I_D) / (n U_T) = 2 pi f_u C_L gives

        I_D = 2 pi f_u C_L0 n U_T / (e(IC) - 2 pi f_u C_W L_eff n U_T / (IC I_spec_square))

    Returns math.inf where the denominator is not positive, i.e. where the
    device loads itself faster than its transconductance grows.
    """
    omega = 2 * math.pi * unity_gain_frequency
    margin = (transconductance_efficiency(ic, lambda_c)
              - omega * cw * leff * n * ut / (ic * ispec_square))
    if margin <= 0:
        return math.inf
    return omega * cl0 * n * ut / margin


def gain_length(ic, gain, n, ut, lambda_per_length, lsat):
    """L_eff that sets the intrinsic gain A_dc = G_m / G_ds at a given IC.

    A_dc = e(IC) lambda L_eff / (n U_T) with lambda_c = L_sat / L_eff, solved
    by fixed-point iteration because e depends on L_eff through lambda_c.
    """
    leff = gain * n * ut / lambda_per_length
    for _ in range(200):
        updated = gain * n * ut / (
            lambda_per_length * transconductance_efficiency(ic, lsat / leff))
        if abs(updated - leff) <= 1e-12 * leff:
            return updated
        leff = updated
    raise ArithmeticError(f"L_eff for A_dc = {gain:g} at IC = {ic:g} did not converge")


def minimize_log(function, low=1e-4, high=1e4, points=400):
    """Minimum of function(x) over [low, high], searched on a log grid then refined.

    Returns (x, value). The value is math.inf when no point is finite, and a
    minimum on either end of the range raises InfeasibleError.
    """
    step = (math.log(high) - math.log(low)) / (points - 1)
    grid = [math.exp(math.log(low) + k * step) for k in range(points)]
    values = [function(x) for x in grid]
    best = min(range(points), key=values.__getitem__)
    if math.isinf(values[best]):
        return grid[best], math.inf
    if best in (0, points - 1):
        raise InfeasibleError(f"the minimum lies at the edge of the range {low:g} to {high:g}")

    # golden section between the neighbours of the grid minimum
    left = math.log(grid[max(best - 1, 0)])
    right = math.log(grid[min(best + 1, points - 1)])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(80):
        first = right - ratio * (right - left)
        second = left + ratio * (right - left)
        if function(math.exp(first)) < function(math.exp(second)):
            right = second
        else:
            left = first
    x = math.exp(0.5 * (left + right))
    return x, function(x)
