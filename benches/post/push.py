# ==============================================================================
# push.py    LO pushing from the push bench record
# ==============================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "..", "tools"))

from lomeasure import deck, edges, lo  # noqa: E402

CODES = (0, 4, 7)
POINTS = 3
STATES = 5
RIPPLE = 0.020
MIN_PERIODS = 2
RIPPLE_CASES = ("supply", "rail")


def fail(message):
    print("push post: %s" % message, file=sys.stderr)
    sys.exit(1)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def params(path, names):
    try:
        return deck.read(path, names)
    except deck.DeckError as error:
        fail(str(error))


def figures_in_log(path, prefix):
    found = {}
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        fail("cannot read %s: %s" % (path, error))
    for line in lines:
        match = re.match(r"\s*%s(\d+)\s*=\s*(\S+)\s*$" % prefix, line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                fail("unparsed line %r" % line.strip())
            if not math.isfinite(value):
                fail("unparsed line %r" % line.strip())
            found[int(match.group(1))] = value
    return found


# ------------------------------------------------------------------------------
# Frequency from zero crossings
# ------------------------------------------------------------------------------

def rising_edges(time, values, start, stop):
    """Rising zero crossings that fill [start, stop] without a gap."""
    rises = lo.window(lo.crossings(time, values, 0.0), start, stop)
    if len(rises) < MIN_PERIODS + 1:
        raise lo.MeasureError("%d periods between %.4g and %.4g s"
                              % (max(len(rises) - 1, 0), start, stop))
    periods = sorted(second - first for first, second in zip(rises, rises[1:]))
    typical = periods[len(periods) // 2]
    if (periods[-1] > 2 * typical or rises[0] - start > 2 * typical
            or stop - rises[-1] > 2 * typical):
        raise lo.MeasureError("oscillation stops between %.4g and %.4g s" % (start, stop))
    return rises


def frequency(time, values, start, stop):
    """Mean frequency of the rising zero crossings inside [start, stop]."""
    rises = rising_edges(time, values, start, stop)
    return (len(rises) - 1) / (rises[-1] - rises[0])


def slopes(freq, dv):
    """Up and down slopes of each rail from the five states of one point.

    The states are nominal, vreg up, vreg and vdd up, vdd up, nominal.
    """
    return {
        "vreg_up": (freq[1] - freq[0]) / dv,
        "vreg_down": (freq[2] - freq[3]) / dv,
        "vdd_up": (freq[2] - freq[1]) / dv,
        "vdd_down": (freq[3] - freq[4]) / dv,
    }


def pushing(by_vreg, by_vdd, rejection_db):
    gain = 10 ** (rejection_db / 20)
    return RIPPLE * (gain * abs(by_vreg) + abs(by_vdd)) / 2


def solve(matrix, vector):
    size = len(vector)
    rows = [list(matrix[k]) + [vector[k]] for k in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda k: abs(rows[k][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise lo.MeasureError("singular fit")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for k in range(column + 1, size):
            factor = rows[k][column] / rows[column][column]
            for j in range(column, size + 1):
                rows[k][j] -= factor * rows[column][j]
    result = [0.0] * size
    for k in reversed(range(size)):
        known = sum(rows[k][j] * result[j] for j in range(k + 1, size))
        result[k] = (rows[k][size] - known) / rows[k][k]
    return result


def deviation(time, values, start, stop, rate):
    """Peak frequency deviation at rate, from the cycle-by-cycle frequency.

    Offset, drift and the tone at rate are fitted together, so a slow settling
    of the bias nodes does not read as deviation.
    """
    rises = rising_edges(time, values, start, stop)
    if (rises[-1] - rises[0]) * rate < 0.5:
        raise lo.MeasureError("the fit covers less than half a ripple period")
    middle = (start + stop) / 2
    normal = [[0.0] * 4 for _ in range(4)]
    right = [0.0] * 4
    for first, second in zip(rises, rises[1:]):
        at = (first + second) / 2
        basis = (1.0, at - middle, math.cos(2 * math.pi * rate * at),
                 math.sin(2 * math.pi * rate * at))
        value = 1.0 / (second - first)
        for j in range(4):
            right[j] += basis[j] * value
            for k in range(4):
                normal[j][k] += basis[j] * basis[k]
    _, _, cosine, sine = solve(normal, right)
    return math.hypot(cosine, sine)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def signoff_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    if not os.path.isdir(folder):
        fail("SIGNOFF_DIR %s is not a folder" % folder)
    return folder


def ripple():
    folder = signoff_dir()
    fit = params(os.path.join(folder, "ripple.sp"),
                 ("f_ripple", "t_fit_start", "t_fit_stop"))
    for case in RIPPLE_CASES:
        try:
            time, waves = edges.read_waves(os.path.join(folder, "ripple_%s" % case))
        except edges.WaveError as error:
            fail(str(error))
        if "vd" not in waves:
            fail("ripple_%s lacks vd" % case)
        if time[-1] < fit["t_fit_stop"]:
            fail("ripple_%s ends before the fit window" % case)
        try:
            peak = deviation(time, waves["vd"], fit["t_fit_start"], fit["t_fit_stop"],
                             fit["f_ripple"])
        except lo.MeasureError as error:
            fail("%s: %s" % (case, error))
        # the LO is the VCO divided by two
        print("ripple_%s_vco_khz = %.4g" % (case, peak / 1e3))
        print("ripple_%s_lo_khz = %.4g" % (case, peak / 2e3))


def main():
    folder = signoff_dir()
    schedule = params(os.path.join(folder, "run.sp"),
                      ("dv", "t_first", "t_state", "t_window"))
    if schedule["dv"] <= 0 or schedule["t_window"] <= 0:
        fail("dv and t_window must be positive")
    rejection = figures_in_log(os.path.join(folder, "run.log"), "psrr_db_")
    if sorted(rejection) != sorted(CODES):
        fail("run.log lacks the rejection of codes %s" % (CODES,))

    worst = None
    for code in CODES:
        try:
            time, waves = edges.read_waves(
                os.path.join(folder, "push_code%d" % code))
        except edges.WaveError as error:
            fail(str(error))
        if "vd" not in waves:
            fail("push_code%d lacks vd" % code)
        last = schedule["t_first"] + (POINTS * STATES - 1) * schedule["t_state"]
        # a record that stops at the last window's end, to rounding, is whole
        if time[-1] < last - 1e-3 * schedule["t_window"]:
            fail("push_code%d ends at %.4g s, before the last state" % (code, time[-1]))

        for point in range(POINTS):
            freq = []
            for state in range(STATES):
                end = schedule["t_first"] + (point * STATES + state) * schedule["t_state"]
                try:
                    freq.append(frequency(time, waves["vd"], end - schedule["t_window"], end))
                except lo.MeasureError as error:
                    fail("code %d, point %d, state %d: %s" % (code, point, state, error))
            step = slopes(freq, schedule["dv"])
            by_vreg = (step["vreg_up"] + step["vreg_down"]) / 2
            by_vdd = (step["vdd_up"] + step["vdd_down"]) / 2
            shift = pushing(by_vreg, by_vdd, rejection[code])

            label = "c%d_p%d" % (code, point)
            print("f_%s_ghz = %.6g" % (label, freq[0] / 1e9))
            for name in ("vreg_up", "vreg_down", "vdd_up", "vdd_down"):
                print("%s_%s_mhz_per_v = %.4g" % (name, label, step[name] / 1e6))
            print("dfdvreg_%s_mhz_per_v = %.4g" % (label, by_vreg / 1e6))
            print("dfdvdd_%s_mhz_per_v = %.4g" % (label, by_vdd / 1e6))
            print("df_%s_khz = %.4g" % (label, shift / 1e3))
            if worst is None or shift > worst[0]:
                worst = (shift, code, point, by_vreg, by_vdd, rejection[code])

    shift, code, point, by_vreg, by_vdd, rejection_db = worst
    print("dfdvreg_mhz_per_v = %.4g" % (by_vreg / 1e6))
    print("dfdvdd_mhz_per_v = %.4g" % (by_vdd / 1e6))
    print("rejection_db = %.4g" % rejection_db)
    print("worst_code = %d" % code)
    print("worst_point = %d" % point)
    print("df_lo_khz = %.4g" % (shift / 1e3))


if __name__ == "__main__":
    if sys.argv[1:] == ["ripple"]:
        ripple()
    elif sys.argv[1:]:
        fail("unknown arguments %s" % " ".join(sys.argv[1:]))
    else:
        main()
