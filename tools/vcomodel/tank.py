# ==============================================================================
# tank.py    Tank C-V reduction and phase-noise estimate
# ==============================================================================

import math

from lomeasure import tank as lotank

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Capacitance
# ------------------------------------------------------------------------------

def first_harmonic(voltages, capacitances, amplitude):
    """Small-signal C-V about zero weighted by 2 sin^2 over one cycle."""
    try:
        return lotank.first_harmonic_capacitance(voltages, capacitances, 0.0,
                                                 amplitude)
    except ValueError as error:
        raise ModelError(str(error)) from error


def branch_curve(channel_voltages, ratios, coupler):
    """Varactor branch C-V against the tank voltage.

    ratios[k] is the small-signal transfer from the tank node to the channel
    node with the channel held at channel_voltages[k]. The tank moves by
    du/H for every du of the channel, so the tank voltage is the integral of
    1/H from the channel's rest point at 0 V. The branch passes the coupler
    current, C = coupler (1 - H).
    """
    if len(channel_voltages) != len(ratios) or len(ratios) < 3:
        raise ModelError("channel sweep and ratios differ or are too short")
    if any(b <= a for a, b in zip(channel_voltages, channel_voltages[1:])):
        raise ModelError("channel voltages must rise")
    if not channel_voltages[0] < 0 < channel_voltages[-1]:
        raise ModelError("channel sweep must span 0 V")
    if coupler <= 0 or any(not 0 < h < 1 for h in ratios):
        raise ModelError("coupler must be positive and each ratio in (0, 1)")

    # trapezoid integral of 1/H, anchored where the channel is at 0 V
    tank = [0.0]
    for k in range(1, len(ratios)):
        step = channel_voltages[k] - channel_voltages[k - 1]
        tank.append(tank[-1] + 0.5 * step * (1 / ratios[k] + 1 / ratios[k - 1]))
    rest = lotank.interpolate(channel_voltages, tank, 0.0)
    tank = [v - rest for v in tank]
    branch = [coupler * (1 - h) for h in ratios]
    return tank, branch


def resample(xs, ys, grid):
    """Linear resampling onto a grid that must lie inside xs."""
    if grid[0] < xs[0] - 1e-12 or grid[-1] > xs[-1] + 1e-12:
        raise ModelError("grid %.3g..%.3g V lies outside the sweep %.3g..%.3g V"
                         % (grid[0], grid[-1], xs[0], xs[-1]))
    return [lotank.interpolate(xs, ys, x) for x in grid]


F_QUALITY = 4.9e9           # inductor_q is given at this frequency


def tank_frequency(inductance, quality, node_capacitance):
    """Series R-L across C/2, w^2 = 2/(L C) - (R/L)^2, C of one tank node.

    R/L = 2 pi F_QUALITY / Q, so the inductor's Q scales with the frequency.
    """
    if inductance <= 0 or quality <= 0 or node_capacitance <= 0:
        raise ModelError("inductance, Q and capacitance must be positive")
    square = (2 / (inductance * node_capacitance)
              - (2 * math.pi * F_QUALITY / quality) ** 2)
    if not square > 0:
        raise ModelError("the tank does not resonate")
    return math.sqrt(square) / (2 * math.pi)


def parallel_inductance(inductance, quality, frequency):
    """Lp = L (1 + 1/Q(f)^2), Q(f) = Q f / F_QUALITY."""
    if inductance <= 0 or quality <= 0 or frequency <= 0:
        raise ModelError("inductance, Q and frequency must be positive")
    return inductance * (1 + (F_QUALITY / (quality * frequency)) ** 2)


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def leeson_dbc(f0, offset, loaded_q, power, temperature, noise_factor):
    """Leeson's 1/f^2 region, 10 log10((2 F k T / Ps)(f0/(2 QL df))^2)."""
    for value, label in ((f0, "f0"), (offset, "offset"), (loaded_q, "QL"),
                         (power, "power"), (temperature, "temperature"),
                         (noise_factor, "F")):
        if not value > 0 or not math.isfinite(value):
            raise ModelError("%s must be positive, got %r" % (label, value))
    ratio = 2 * noise_factor * BOLTZMANN * temperature / power
    return 10 * math.log10(ratio * (f0 / (2 * loaded_q * offset)) ** 2)


def tank_power(swing, rp):
    """Power in the tank loss for a single-ended peak swing.

    The differential peak is twice the single-ended one and sits across the
    differential RP, so Ps = (2 swing)^2 / (2 RP).
    """
    if swing <= 0 or rp <= 0:
        raise ModelError("swing and RP must be positive")
    return (2 * swing) ** 2 / (2 * rp)


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def worst_error_pct(model, transistor):
    """Largest |f_model - f_transistor| / f_transistor in %, and its index."""
    if len(model) != len(transistor) or not model:
        raise ModelError("model and transistor lists differ or are empty")
    worst = None
    for index, (fm, ft) in enumerate(zip(model, transistor)):
        if not (ft > 0 and fm > 0) or not math.isfinite(fm + ft):
            raise ModelError("frequency %d is not positive" % index)
        error = abs(fm - ft) / ft * 100
        if worst is None or error > worst[0]:
            worst = (error, index)
    return worst
