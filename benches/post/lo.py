# ==============================================================================
# lo.py    Whole-circuit figures of the lo bench
# ==============================================================================

import os
import re
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "..", "tools"))

from lomeasure import edges, lo, tank  # noqa: E402

PHASES = ("lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n")
SCHEDULE = ("t_en", "t_search_end", "t_ramp", "t_high_end", "t_low_end",
            "vsearch")
SETTLE = 20e-9
HOLD_SETTLE = 15e-9


def fail(message):
    print("lo post: %s" % message, file=sys.stderr)
    sys.exit(1)


def schedule(deck):
    found = {}
    for line in open(deck):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.I)
        if match and match.group(1).lower() in SCHEDULE:
            found[match.group(1).lower()] = tank.spice_number(match.group(2))
    missing = [name for name in SCHEDULE if name not in found]
    if missing:
        fail("run.sp lacks .param %s" % ", ".join(missing))
    return found


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    vdd = float(vdd)
    times = schedule(os.path.join(folder, "run.sp"))
    try:
        time, waves = edges.read_waves(os.path.join(folder, "lo_wave.txt"))
    except edges.WaveError as error:
        fail(str(error))
    needed = ("tank_p", "tank_n", "done", "fail", "code2", "code1", "code0",
              "isupply") + PHASES
    missing = [name for name in needed if name not in waves]
    if missing:
        fail("lo_wave.txt lacks %s" % ", ".join(missing))

    differential = [p - n for p, n in zip(waves["tank_p"], waves["tank_n"])]
    t_en = times["t_en"]
    t_search_end = times["t_search_end"]
    t_high_end = times["t_high_end"]
    t_low_end = times["t_low_end"]
    # Each hold is measured once vtune has ramped and settled. Either end of
    # the control range may come first.
    first_end = min(t_high_end, t_low_end)
    high_start = (t_search_end if t_high_end == first_end else t_low_end) \
        + times["t_ramp"] + HOLD_SETTLE
    low_start = (t_search_end if t_low_end == first_end else t_high_end) \
        + times["t_ramp"] + HOLD_SETTLE
    if t_high_end == t_low_end:
        fail("the two holds of the control range end together")
    figures = []
    errors = []

    # search outcome
    try:
        t_done = lo.first_rise(time, waves["done"], vdd / 2, t_en)
    except lo.MeasureError:
        t_done = None
        errors.append("done never rises")
    failed = max(waves["fail"]) > vdd / 2
    code = sum((1 << bit) for bit, name in ((2, "code2"), (1, "code1"),
                                            (0, "code0"))
               if waves[name][-1] > vdd / 2)
    figures.append(("done", 0 if t_done is None else 1))
    figures.append(("fail", 1 if failed else 0))
    figures.append(("code", code))
    if t_done is not None:
        figures.append(("done_ns", (t_done - t_en) * 1e9))
        if t_done + SETTLE > t_search_end:
            errors.append("done at %.1f ns leaves no settled window before "
                          "vtune moves" % (t_done * 1e9))
            t_done = None

    # after the search, vtune at vsearch, then at each end
    if t_done is not None:
        settle = (t_done, t_done + SETTLE)
        try:
            figures.append(("startup_ns",
                            lo.startup_time(time, differential, t_en,
                                            *settle) * 1e9))
        except lo.MeasureError as error:
            errors.append("startup: %s" % error)
        try:
            figures.append(("power_mw",
                            lo.mean_power(time, waves["isupply"], vdd,
                                          *settle) * 1e3))
        except lo.MeasureError as error:
            errors.append("power: %s" % error)
        peaks = [p for t, p in lo.envelope(time, differential)
                 if settle[0] <= t <= settle[1]]
        if peaks:
            figures.append(("swing_v", sum(peaks) / len(peaks) / 2))
        try:
            f_search = lo.mean_frequency(time, differential, 0.0, *settle)
            f_high = lo.mean_frequency(time, differential, 0.0,
                                       high_start, t_high_end)
            f_low = lo.mean_frequency(time, differential, 0.0,
                                      low_start, t_low_end)
            figures.append(("f_search_ghz", f_search / 1e9))
            figures.append(("f_high_ghz", f_high / 1e9))
            figures.append(("f_low_ghz", f_low / 1e9))
            figures.append(("tune_up_mhz", (f_high - f_search) / 1e6))
            figures.append(("tune_down_mhz", (f_search - f_low) / 1e6))
        except lo.MeasureError as error:
            errors.append("tank frequency: %s" % error)
        try:
            low_end = [lo.mean_frequency(time, waves[name], vdd / 2,
                                         low_start, t_low_end)
                       for name in PHASES]
            high_end = [lo.mean_frequency(time, waves[name], vdd / 2,
                                          high_start, t_high_end)
                        for name in PHASES]
            figures.append(("lo_low_ghz", max(low_end) / 1e9))
            figures.append(("lo_high_ghz", min(high_end) / 1e9))
            figures.append(("band_margin_mhz",
                            lo.band_margin(low_end, high_end) / 1e6))
        except lo.MeasureError as error:
            errors.append("LO frequency: %s" % error)

    # LO valid from enable
    # A phase that toggles but never reaches full swing for good is printed
    # as valid only at the end of the record, which fails the row.
    try:
        starts = []
        for name in PHASES:
            try:
                starts.append(lo.valid_from(time, waves[name], vdd))
            except lo.NeverValid as error:
                print("lo post: %s: %s, so lo_valid_ns is the record's end"
                      % (name, error), file=sys.stderr)
                starts.append(time[-1])
        figures.append(("lo_valid_ns", (max(starts) - t_en) * 1e9))
    except lo.MeasureError as error:
        errors.append("LO valid: %s" % error)

    for name, value in figures:
        print("%s = %.6g" % (name, value))
    if failed:
        errors.append("the search raised fail")
    if errors:
        fail("; ".join(errors))


if __name__ == "__main__":
    main()
