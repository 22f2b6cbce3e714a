# ==============================================================================
# edges.py    Edge timing of the four LO phases
# ==============================================================================

import math

PHASES = ("lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n")
MIN_CYCLES = 3


class WaveError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read_waves(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}") from error

    rows = [line for line in lines if line.strip()]
    if len(rows) < 2:
        raise WaveError(f"{path}: no data")

    names = [_strip_name(name) for name in rows[0].split()]
    if names[0] != "time" or len(names) < 2:
        raise WaveError(f"{path}: header must start with time, got {rows[0]!r}")

    columns = [[] for _ in names]
    for number, line in enumerate(rows[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise WaveError(f"{path}:{number}: expected {len(names)} fields, got {len(fields)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise WaveError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: value is not finite")
        for column, value in zip(columns, values):
            column.append(value)

    time = columns[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: time does not increase")
    return time, dict(zip(names[1:], columns[1:]))


def _strip_name(name):
    # ngspice writes v(lo_i_p); keep the node name only
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising):
    """Times where the wave crosses level in one direction, linearly interpolated."""
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            fraction = (level - before) / (after - before)
            found.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def period(edges):
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(time, values, level):
    edges = crossings(time, values, level, rising=True)
    if len(edges) < 2:
        raise WaveError("signal does not toggle")
    return 1.0 / period(edges)


def duty(rises, falls):
    """Mean share of each full cycle spent high."""
    shares = []
    for start, end in zip(rises, rises[1:]):
        fall = next((edge for edge in falls if start < edge < end), None)
        if fall is None:
            raise WaveError("cycle without a falling edge")
        shares.append((fall - start) / (end - start))
    return sum(shares) / len(shares)


def cycle_extremes(time, values, level):
    """Lowest peak and highest trough over the whole cycles between rising crossings."""
    rises = crossings(time, values, level, rising=True)
    if len(rises) < 2:
        raise WaveError("signal does not toggle")
    peaks, troughs = [], []
    index = 0
    for start, end in zip(rises, rises[1:]):
        while time[index] < start:
            index += 1
        cycle = []
        while index < len(time) and time[index] <= end:
            cycle.append(values[index])
            index += 1
        peaks.append(max(cycle))
        troughs.append(min(cycle))
    return min(peaks), max(troughs)


def swing(time, waves, level):
    """Worst peak and trough of the four phases, each over its own whole cycles."""
    peaks, troughs = [], []
    for name in PHASES:
        if name not in waves:
            raise WaveError(f"phase {name} missing")
        peak, trough = cycle_extremes(time, waves[name], level)
        peaks.append(peak)
        troughs.append(trough)
    return min(peaks), max(troughs)


def ratio_error(measured, expected):
    """Relative deviation of a measured frequency from the expected one."""
    if expected <= 0:
        raise WaveError(f"expected frequency {expected} is not positive")
    return abs(measured / expected - 1.0)


def least_ratio_error(time, values, level, expected):
    """Deviation of a wave's frequency from the expected one, or its least bound.

    With two rising crossings or more the frequency is measured. With fewer,
    the rising edges are more than half the record T apart, so the frequency
    is below 2/T and the deviation at least 1 - 2/(T expected): a stopped
    divider reads as a large error, not as a record that can't be read. A
    record shorter than three expected periods can't bound it and fails.
    """
    if expected <= 0:
        raise WaveError(f"expected frequency {expected} is not positive")
    rises = crossings(time, values, level, rising=True)
    if len(rises) >= 2:
        return ratio_error(1.0 / period(rises), expected)
    span = time[-1] - time[0]
    if span * expected < 3:
        raise WaveError(f"record of {span:.3g} s holds fewer than three expected periods")
    return 1.0 - 2.0 / (span * expected)


def quadrature(time, waves, level):
    """Phase error, duty range and frequency of the four phases in order."""
    rises, falls = [], []
    for name in PHASES:
        if name not in waves:
            raise WaveError(f"phase {name} missing")
        up = crossings(time, waves[name], level, rising=True)
        down = crossings(time, waves[name], level, rising=False)
        if len(up) < MIN_CYCLES + 1 or len(down) < MIN_CYCLES:
            raise WaveError(f"phase {name} does not toggle")
        rises.append(up)
        falls.append(down)

    periods = [period(edges) for edges in rises]
    mean_period = sum(periods) / len(periods)

    # spacing from each rising edge to the next one of the following phase
    errors = []
    for index, edges in enumerate(rises):
        following = rises[(index + 1) % len(rises)]
        spacings = []
        for edge in edges:
            later = next((other for other in following if other > edge), None)
            if later is not None:
                spacings.append(360.0 * (later - edge) / mean_period)
        if len(spacings) < MIN_CYCLES:
            raise WaveError(f"phase {PHASES[index]} has too few cycles")
        errors.append(abs(sum(spacings) / len(spacings) - 90.0))

    duties = [100.0 * duty(up, down) for up, down in zip(rises, falls)]
    return {
        "phase_error_deg": max(errors),
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "f_lo_ghz": 1e-9 / mean_period,
    }
