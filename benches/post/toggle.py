# ==============================================================================
# toggle.py    Division ratios of the toggle bench
# ==============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", ".."))
sys.path.insert(0, HERE)

from tools.lomeasure import edges, post  # noqa: E402
from quad import source_frequency  # noqa: E402
from tools.lomeasure.post import PostError  # noqa: E402


def measure(folder, vdd):
    f_src = source_frequency(os.path.join(folder, "run.sp"))
    time, waves = edges.read_waves(os.path.join(folder, "toggle_waves.txt"))
    level = vdd / 2

    # A phase that stops reads as its least ratio error, so a stopped chain
    # fails the rows on these figures rather than leaving them unread.
    figures = {}
    for name, ratio in (("lo_i_p", 2), ("div16", 16)):
        if name not in waves:
            raise PostError(f"{name} missing")
        try:
            error = edges.least_ratio_error(time, waves[name], level, f_src / ratio)
        except edges.WaveError as error:
            raise PostError(f"{name}: {error}") from error
        figures[f"{name}_ratio_error_pct"] = 100.0 * error

    # worst cycle of the four phases, printed beside the rows' ratios when
    # every phase has whole cycles to read it on
    for name in edges.PHASES:
        if name not in waves:
            raise PostError(f"phase {name} missing")
    try:
        peak, trough = edges.swing(time, waves, level)
    except edges.WaveError as error:
        print(f"toggle: swing not read: {error}", file=sys.stderr)
    else:
        figures["lo_peak_pct"] = 100.0 * peak / vdd
        figures["lo_trough_pct"] = 100.0 * trough / vdd
    return figures


if __name__ == "__main__":
    sys.exit(post.run("toggle", measure))
