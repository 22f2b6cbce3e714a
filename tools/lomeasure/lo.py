# ==============================================================================
# lo.py    Whole-circuit figures from the lo bench record
# ==============================================================================

MIN_CYCLES = 8


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Crossings and windows
# ------------------------------------------------------------------------------

def crossings(time, values, level, rising=True):
    """Interpolated times where values pass level in one direction."""
    if len(time) != len(values) or len(time) < 2:
        raise MeasureError("record too short")
    found = []
    for k in range(1, len(time)):
        a, b = values[k - 1] - level, values[k] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(time[k - 1] + (time[k] - time[k - 1]) * a / (a - b))
    return found


def window(edges, start, stop):
    return [t for t in edges if start <= t <= stop]


def mean_frequency(time, values, level, start, stop):
    edges = window(crossings(time, values, level), start, stop)
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError("only %d edges between %.3g and %.3g s"
                           % (len(edges), start, stop))
    return (len(edges) - 1) / (edges[-1] - edges[0])


def first_rise(time, values, level, after=0.0):
    for t in crossings(time, values, level):
        if t >= after:
            return t
    raise MeasureError("signal never rises through %g" % level)


# ------------------------------------------------------------------------------
# Tank envelope
# ------------------------------------------------------------------------------

def envelope(time, differential):
    """Peak of |v| in each half cycle, placed at the peak's time."""
    zeros = sorted(crossings(time, differential, 0.0, True)
                   + crossings(time, differential, 0.0, False))
    peaks = []
    k = 0
    for start, stop in zip(zeros, zeros[1:]):
        best, at = 0.0, None
        while k < len(time) and time[k] < start:
            k += 1
        j = k
        while j < len(time) and time[j] <= stop:
            if abs(differential[j]) > best:
                best, at = abs(differential[j]), time[j]
            j += 1
        if at is not None:
            peaks.append((at, best))
    return peaks


def settled_from(time, differential, enable, stop, settle_start, settle_stop):
    """Enable to the time after which the envelope stays at or above 90% of
    its mean over the settle window, judged up to stop."""
    peaks = envelope(time, differential)
    settled = [p for t, p in peaks if settle_start <= t <= settle_stop]
    if len(settled) < 2 * MIN_CYCLES:
        raise MeasureError("tank does not oscillate in the settle window")
    target = 0.9 * sum(settled) / len(settled)
    span = [(t, p) for t, p in peaks if enable <= t <= stop]
    if len(span) < 2:
        raise MeasureError("no tank cycles between enable and %.3g s" % stop)
    if span[-1][1] < target:
        raise MeasureError("envelope is below 90%% at %.3g s" % span[-1][0])
    since = span[0][0]
    for (_, before), (t, _) in zip(span, span[1:]):
        if before < target:
            since = t
    return since - enable


# ------------------------------------------------------------------------------
# LO phases
# ------------------------------------------------------------------------------

class NeverValid(MeasureError):
    """The phase toggles, but its last cycle still misses 10% or 90%."""


def valid_from(time, values, vdd, stop):
    """Start of the first cycle from which every cycle up to stop reaches 10%
    and 90% of vdd.

    A cycle longer than 1.5 median periods is a pause, for example between
    a power-up glitch and the start of the tank, and never counts as valid.
    """
    edges = [t for t in crossings(time, values, vdd / 2) if t <= stop]
    if len(edges) < MIN_CYCLES + 1:
        raise MeasureError("phase does not toggle")
    periods = sorted(b - a for a, b in zip(edges, edges[1:]))
    median = periods[len(periods) // 2]
    if stop - edges[-1] > 2 * median:
        raise NeverValid("phase stops toggling %.3g s before %.3g s"
                         % (stop - edges[-1], stop))
    longest = 1.5 * median
    good_from = None
    k = 0
    for start, end in zip(edges, edges[1:]):
        high, low = -1e9, 1e9
        while k < len(time) and time[k] < start:
            k += 1
        j = k
        while j < len(time) and time[j] <= end:
            high = max(high, values[j])
            low = min(low, values[j])
            j += 1
        if high >= 0.9 * vdd and low <= 0.1 * vdd and end - start <= longest:
            if good_from is None:
                good_from = start
        else:
            good_from = None
    if good_from is None:
        raise NeverValid("last cycle before %.3g s does not swing rail to rail"
                         % stop)
    return good_from


def band_margin(low_end, high_end, band_low=2.40e9, band_high=2.50e9):
    """Least of band_low - f_min and f_max - band_high over the phases, Hz.

    low_end holds each phase's frequency at the high-capacitance end,
    high_end at the low-capacitance end.
    """
    if not low_end or not high_end:
        raise MeasureError("no phase frequencies")
    return min(band_low - max(low_end), min(high_end) - band_high)


def mean_power(time, current, vdd, start, stop):
    """Mean of vdd times the supply current over a window, trapezoidal."""
    total, span = 0.0, 0.0
    for k in range(1, len(time)):
        a, b = max(time[k - 1], start), min(time[k], stop)
        if b <= a:
            continue
        total += 0.5 * (current[k - 1] + current[k]) * (b - a)
        span += b - a
    if span < 0.9 * (stop - start):
        raise MeasureError("record does not cover the power window")
    return vdd * total / span
