# ==============================================================================
# push.py    LO pushing from the push bench record
# ==============================================================================

import math
import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "..", "tools"))

from lomeasure import edges, lo, tank  # noqa: E402

CODES = (0, 4, 7)
POINTS = ("0.1", "vsearch", "1.0")
RIPPLE = 0.020
WINDOW = 20e-9


def fail(message):
    print("push post: %s" % message, file=sys.stderr)
    sys.exit(1)


def params(path, names):
    found = {}
    for line in open(path):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match and match.group(1).lower() in names:
            found[match.group(1).lower()] = tank.spice_number(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        fail("run.sp lacks .param %s" % ", ".join(missing))
    return found


def figures_in_log(path, prefix):
    found = {}
    for line in open(path):
        match = re.match(r"\s*%s(\d+)\s*=\s*(\S+)\s*$" % prefix, line)
        if match:
            try:
                found[int(match.group(1))] = float(match.group(2))
            except ValueError:
                fail("unparsed line %r" % line.strip())
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("SIGNOFF_DIR is not set")
    schedule = params(os.path.join(folder, "run.sp"),
                      ("t_start", "t_point", "t_vreg", "t_vdd", "dv"))
    # each window closes as the next rail step starts
    windows = {"nominal": schedule["t_vreg"], "vreg": schedule["t_vdd"],
               "vdd": schedule["t_point"]}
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
        gain = 10 ** (rejection[code] / 20)
        for k, point in enumerate(POINTS):
            start = schedule["t_start"] + k * schedule["t_point"]
            try:
                f = {name: lo.mean_frequency(time, waves["vd"], 0.0,
                                             start + end - WINDOW, start + end)
                     for name, end in windows.items()}
            except lo.MeasureError as error:
                fail("code %d, vtune %s: %s" % (code, point, error))
            by_vreg = (f["vreg"] - f["nominal"]) / schedule["dv"]
            # vdd is raised on top of the raised vreg
            by_vdd = (f["vdd"] - f["vreg"]) / schedule["dv"]
            shift = RIPPLE * (gain * abs(by_vreg) + abs(by_vdd)) / 2
            print("df_code%d_vtune%d_khz = %.4g" % (code, k, shift / 1e3))
            if worst is None or shift > worst[0]:
                worst = (shift, code, k, by_vreg, by_vdd, gain)

    shift, code, k, by_vreg, by_vdd, gain = worst
    print("dfdvreg_mhz_per_v = %.4g" % (by_vreg / 1e6))
    print("dfdvdd_mhz_per_v = %.4g" % (by_vdd / 1e6))
    print("rejection_db = %.4g" % (20 * math.log10(gain)))
    print("worst_code = %d" % code)
    print("worst_point = %d" % k)
    print("df_lo_khz = %.4g" % (shift / 1e3))


if __name__ == "__main__":
    main()
