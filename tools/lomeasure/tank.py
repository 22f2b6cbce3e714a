# ==============================================================================
# tank.py    Tank arithmetic and netlist reading for the sizing
# ==============================================================================

import math
import re

from . import deck


class NetlistError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def parallel_resistance(inductance, series_resistance, frequency):
    """Differential RP of the series L-R tank, (wL)^2/R."""
    if inductance <= 0 or series_resistance <= 0 or frequency <= 0:
        raise ValueError("tank values must be positive")
    reactance = 2 * math.pi * frequency * inductance
    return reactance ** 2 / series_resistance


def node_capacitance(inductance, series_resistance, frequency):
    """Single-ended node capacitance 2/(w^2 Lp) with Lp = L(1 + 1/Q^2)."""
    if inductance <= 0 or series_resistance <= 0 or frequency <= 0:
        raise ValueError("tank values must be positive")
    omega = 2 * math.pi * frequency
    quality = omega * inductance / series_resistance
    parallel_inductance = inductance * (1 + 1 / quality ** 2)
    return 2 / (omega ** 2 * parallel_inductance)


def frequency_for(capacitance_ref, frequency_ref, capacitance):
    """Tank frequency after the node capacitance moves from the reference."""
    if capacitance <= 0 or capacitance_ref <= 0:
        raise ValueError("capacitance must be positive")
    return frequency_ref * math.sqrt(capacitance_ref / capacitance)


# ------------------------------------------------------------------------------
# First-harmonic capacitance
# ------------------------------------------------------------------------------

def interpolate(xs, ys, x):
    if len(xs) != len(ys) or len(xs) < 2:
        raise ValueError("need at least two points")
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise ValueError("abscissae must rise")
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    for i in range(1, len(xs)):
        if x <= xs[i]:
            t = (x - xs[i - 1]) / (xs[i] - xs[i - 1])
            return ys[i - 1] + t * (ys[i] - ys[i - 1])
    return ys[-1]


def first_harmonic_capacitance(voltages, capacitances, centre, amplitude,
                               steps=720):
    """Small-signal C-V weighted by sin^2 over one cycle of the swing.

    Outside the swept range the end values hold, so the sweep must span
    centre +- amplitude.
    """
    if amplitude < 0:
        raise ValueError("amplitude must not be negative")
    if (centre - amplitude < voltages[0] - 1e-9
            or centre + amplitude > voltages[-1] + 1e-9):
        raise ValueError("C-V sweep does not span the swing")
    total = 0.0
    for k in range(steps):
        theta = 2 * math.pi * (k + 0.5) / steps
        c = interpolate(voltages, capacitances,
                        centre + amplitude * math.cos(theta))
        total += c * math.sin(theta) ** 2
    return total * 2 / steps


def series(a, b):
    return a * b / (a + b)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def spice_number(text):
    try:
        return deck.number(text)
    except deck.DeckError as error:
        raise NetlistError(str(error)) from error


def subckt_lines(text, name):
    """Instance lines of one subcircuit, continuation lines joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    body = None
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 \
                and words[1].lower() == name.lower():
            body = []
            continue
        if body is not None:
            if words[0].lower().startswith(".ends"):
                return body
            if not line.startswith("*"):
                body.append(line.split(";")[0].strip())
    raise NetlistError("subcircuit %s not found or not closed" % name)


def instance(text, subckt, name):
    """Nodes, model and parameters of one instance."""
    for line in subckt_lines(text, subckt):
        words = line.split()
        if words and words[0].lower() == name.lower():
            params = {}
            nodes = []
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
                else:
                    nodes.append(word)
            if not nodes:
                raise NetlistError("instance %s has no nodes" % name)
            return nodes[:-1], nodes[-1], params
    raise NetlistError("instance %s not in %s" % (name, subckt))


def element_value(text, subckt, name):
    """Value of a plain element such as l_p 1n."""
    nodes, model, _ = instance(text, subckt, name)
    return spice_number(model)
