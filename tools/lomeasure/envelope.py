# ==============================================================================
# envelope.py    Per-cycle envelope and step overshoot of a tank waveform
# ==============================================================================

import math


class MeasureError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read_columns(path, count, min_rows=2):
    """Read an ngspice wrdata file into `count` lists of floats.

    wrdata repeats the time column before every vector, so a file of n
    vectors has 2n columns and the odd ones are dropped.
    """
    try:
        handle = open(path)
    except OSError as error:
        raise MeasureError(f"{path}: cannot open ({error.strerror})")
    time = []
    values = [[] for _ in range(count)]
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2 * count:
                raise MeasureError(f"{path}:{number}: expected {2 * count} columns, found {len(fields)}")
            try:
                numbers = [float(field) for field in fields]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number")
            if not all(math.isfinite(x) for x in numbers):
                raise MeasureError(f"{path}:{number}: value is not finite")
            if time and numbers[0] < time[-1]:
                raise MeasureError(f"{path}:{number}: time goes backwards")
            time.append(numbers[0])
            for column in range(count):
                values[column].append(numbers[2 * column + 1])
    if len(time) < min_rows:
        raise MeasureError(f"{path}: {len(time)} rows, need at least {min_rows}")
    return time, values


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

def cycle_peaks(time, signal):
    """Peak of each full cycle between rising zero crossings.

    Returns (times, peaks) with the time of each peak. The signal must
    swing about zero, as a differential tank voltage does.
    """
    if len(time) != len(signal):
        raise MeasureError("time and signal differ in length")
    crossings = [k for k in range(1, len(signal)) if signal[k - 1] < 0 <= signal[k]]
    times, peaks = [], []
    for start, stop in zip(crossings, crossings[1:]):
        top = max(range(start, stop), key=lambda k: signal[k])
        times.append(time[top])
        peaks.append(signal[top])
    return times, peaks


def step_time(time, reference):
    """First time the reference crosses halfway between its start and end."""
    first, last = reference[0], reference[-1]
    if abs(last - first) <= 1e-6 * max(abs(first), abs(last), 1e-12):
        raise MeasureError("the reference does not step")
    middle = 0.5 * (first + last)
    rising = last > first
    for k in range(1, len(reference)):
        if (reference[k] >= middle) if rising else (reference[k] <= middle):
            return time[k]
    raise MeasureError("the reference never reaches its midpoint")


def mean_between(times, values, start, stop):
    chosen = [v for t, v in zip(times, values) if start <= t <= stop]
    if len(chosen) < 3:
        raise MeasureError(f"fewer than 3 envelope points between {start:.4g} and {stop:.4g} s")
    return sum(chosen) / len(chosen)


# ------------------------------------------------------------------------------
# Step response
# ------------------------------------------------------------------------------

def step_response(times, envelope, t_step, window):
    """Settled levels before and after a step, and the overshoot in percent.

    The level before is the mean over `window` ahead of the step, the level
    after is the mean over the last `window` of the record. Overshoot is
    the furthest excursion past the level after, in the direction of the
    step, as a share of the step. It is 0 when the response never passes
    the final level.
    """
    if times[-1] - t_step < 2 * window:
        raise MeasureError("record ends too soon after the step")
    if t_step - times[0] < window:
        raise MeasureError("record starts too late before the step")
    before = mean_between(times, envelope, t_step - window, t_step)
    after = mean_between(times, envelope, times[-1] - window, times[-1])
    step = after - before
    if abs(step) < 1e-3 * max(abs(before), abs(after)):
        raise MeasureError("the envelope does not step")
    sign = 1.0 if step > 0 else -1.0
    following = [v for t, v in zip(times, envelope) if t > t_step]
    excursion = max(sign * (v - after) for v in following)
    overshoot = max(excursion, 0.0) / abs(step) * 100.0
    return before, after, overshoot


# ------------------------------------------------------------------------------
# Least swing
# ------------------------------------------------------------------------------

def least_swing(times, peaks, start, stop, longest_period):
    """Least single-ended swing between start and stop, and its time.

    The peaks are differential, so each is halved. A gap between cycles
    longer than `longest_period`, or at either end of the window, means the
    tank stopped there, and the swing reads 0 at the start of the gap.
    """
    if stop - start < 2 * longest_period:
        raise MeasureError("window shorter than two periods")
    inside = [(t, v) for t, v in zip(times, peaks) if start <= t <= stop]
    if len(inside) < 2:
        raise MeasureError("fewer than two cycles in the window")
    edges = [start] + [t for t, _ in inside] + [stop]
    for earlier, later in zip(edges, edges[1:]):
        if later - earlier > longest_period:
            return 0.0, earlier
    time, value = min(inside, key=lambda pair: pair[1])
    return value / 2, time
