# ==============================================================================
# wave.py    Frequency and swing of a tank record in a window
# ==============================================================================

from lomeasure import envelope

from .tank import ModelError

MIN_CYCLES = 20


def window_figures(time, difference, bias, start, stop):
    """Frequency, single-ended peak swing and mean bias between start and stop.

    The frequency comes from the rising zero crossings of the differential
    tank voltage, the swing from its cycle peaks halved.
    """
    if not len(time) == len(difference) == len(bias):
        raise ModelError("record columns differ in length")
    chosen = [k for k, t in enumerate(time) if start <= t <= stop]
    if len(chosen) < 4 * MIN_CYCLES:
        raise ModelError("record misses the window %.4g..%.4g s" % (start, stop))
    t_part = [time[k] for k in chosen]
    d_part = [difference[k] for k in chosen]

    rises = []
    for k in range(1, len(d_part)):
        if d_part[k - 1] < 0 <= d_part[k]:
            fraction = -d_part[k - 1] / (d_part[k] - d_part[k - 1])
            rises.append(t_part[k - 1] + fraction * (t_part[k] - t_part[k - 1]))
    if len(rises) < MIN_CYCLES:
        raise ModelError("the tank does not oscillate in %.4g..%.4g s" % (start, stop))
    frequency = (len(rises) - 1) / (rises[-1] - rises[0])

    _, peaks = envelope.cycle_peaks(t_part, d_part)
    swing = sum(peaks) / len(peaks) / 2
    mean_bias = sum(bias[k] for k in chosen) / len(chosen)
    return frequency, swing, mean_bias
