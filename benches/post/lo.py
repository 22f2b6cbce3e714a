# ==============================================================================
# lo.py    Whole-circuit figures of the lo bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "..", "tools"))

from lomeasure import deck, edges, lo  # noqa: E402

PHASES = ("lo_i_p", "lo_q_p", "lo_i_n", "lo_q_n")
CODE_BITS = ((2, "code2"), (1, "code1"), (0, "code0"))
SCHEDULE = ("t_en", "t_search_end", "t_high_start", "t_high_end",
            "t_low_start", "t_low_end")
SETTLE = 20e-9


def fail(message):
    print("lo post: %s" % message, file=sys.stderr)
    sys.exit(1)


def first_switch(time, waves, level, after):
    """First change of any code bit after the given time."""
    found = []
    for _, name in CODE_BITS:
        for rising in (True, False):
            found.extend(t for t in lo.crossings(time, waves[name], level, rising)
                         if t > after)
    return min(found) if found else None


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        fail("SIGNOFF_DIR and SIGNOFF_VDD must be set")
    try:
        vdd = float(vdd)
        times = deck.read(os.path.join(folder, "run.sp"), SCHEDULE)
        time, waves = edges.read_waves(os.path.join(folder, "lo_wave.txt"))
    except (ValueError, edges.WaveError) as error:
        fail(str(error))
    needed = ("tank_p", "tank_n", "done", "fail", "code2", "code1", "code0",
              "isupply") + PHASES
    missing = [name for name in needed if name not in waves]
    if missing:
        fail("lo_wave.txt lacks %s" % ", ".join(missing))
    if time[-1] < times["t_low_end"] - 1e-12:
        fail("record ends at %.1f ns, before the schedule" % (time[-1] * 1e9))

    differential = [p - n for p, n in zip(waves["tank_p"], waves["tank_n"])]
    t_en = times["t_en"]
    t_search_end = times["t_search_end"]
    level = vdd / 2
    figures = []
    errors = []

    # search outcome
    try:
        t_done = lo.first_rise(time, waves["done"], level, t_en)
    except lo.MeasureError:
        t_done = None
        errors.append("done never rises")
    failed = max(waves["fail"]) > level
    code = sum(1 << bit for bit, name in CODE_BITS if waves[name][-1] > level)
    figures.append(("done", 0 if t_done is None else 1))
    figures.append(("fail", 1 if failed else 0))
    figures.append(("code", code))
    if t_done is not None:
        figures.append(("done_ns", (t_done - t_en) * 1e9))
        if t_done + SETTLE > t_search_end:
            errors.append("done at %.1f ns leaves no settled window before "
                          "vtune moves" % (t_done * 1e9))
            t_done = None

    # start-up, up to the first bank switch
    if t_done is not None:
        settle = (t_done, t_done + SETTLE)
        switch = first_switch(time, waves, level, t_en + 1e-9)
        if switch is None or switch > t_done:
            switch = t_done
        figures.append(("first_switch_ns", (switch - t_en) * 1e9))
        try:
            figures.append(("startup_ns",
                            lo.settled_from(time, differential, t_en, switch,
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

        # tank and LO at vsearch, then at each end of the control range
        high = (times["t_high_start"], times["t_high_end"])
        low = (times["t_low_start"], times["t_low_end"])
        try:
            f_search = lo.mean_frequency(time, differential, 0.0, *settle)
            f_high = lo.mean_frequency(time, differential, 0.0, *high)
            f_low = lo.mean_frequency(time, differential, 0.0, *low)
            figures.append(("f_search_ghz", f_search / 1e9))
            figures.append(("f_high_ghz", f_high / 1e9))
            figures.append(("f_low_ghz", f_low / 1e9))
            figures.append(("tune_up_mhz", (f_high - f_search) / 1e6))
            figures.append(("tune_down_mhz", (f_search - f_low) / 1e6))
        except lo.MeasureError as error:
            errors.append("tank frequency: %s" % error)
        try:
            low_end = [lo.mean_frequency(time, waves[name], level, *low)
                       for name in PHASES]
            high_end = [lo.mean_frequency(time, waves[name], level, *high)
                        for name in PHASES]
            figures.append(("lo_low_ghz", max(low_end) / 1e9))
            figures.append(("lo_high_ghz", min(high_end) / 1e9))
            figures.append(("band_margin_mhz",
                            lo.band_margin(low_end, high_end) / 1e6))
        except lo.MeasureError as error:
            errors.append("LO frequency: %s" % error)

    # LO valid from enable, judged up to the end of the hold at vsearch
    starts = []
    for name in PHASES:
        try:
            starts.append(lo.valid_from(time, waves[name], vdd, t_search_end))
        except lo.MeasureError as error:
            print("lo post: %s: %s, so lo_valid_ns has no figure"
                  % (name, error), file=sys.stderr)
            starts = None
            break
    if starts:
        figures.append(("lo_valid_ns", (max(starts) - t_en) * 1e9))

    for name, value in figures:
        print("%s = %.6g" % (name, value))
    if failed:
        errors.append("the search raised fail")
    if errors:
        fail("; ".join(errors))


if __name__ == "__main__":
    main()
