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

RATIO_TOLERANCE = 0.01


def measure(folder, vdd):
    f_src = source_frequency(os.path.join(folder, "run.sp"))
    time, waves = edges.read_waves(os.path.join(folder, "toggle_waves.txt"))
    level = vdd / 2

    figures = {}
    for name, ratio in (("lo_i_p", 2), ("div16", 16)):
        if name not in waves:
            raise PostError(f"{name} missing")
        try:
            measured = edges.frequency(time, waves[name], level)
        except edges.WaveError as error:
            raise PostError(f"{name}: {error}") from error
        figures[f"{name}_ratio_error_pct"] = 100.0 * edges.ratio_error(measured, f_src / ratio)

    # worst cycle of the four phases, printed beside the row's ratios
    try:
        peak, trough = edges.swing(time, waves, level)
    except edges.WaveError as error:
        raise PostError(str(error)) from error
    figures["lo_peak_pct"] = 100.0 * peak / vdd
    figures["lo_trough_pct"] = 100.0 * trough / vdd
    return figures


def judge(figures):
    wrong = [name for name, value in figures.items()
             if name.endswith("_ratio_error_pct") and value > 100.0 * RATIO_TOLERANCE]
    return f"division is wrong ({', '.join(wrong)})" if wrong else None


if __name__ == "__main__":
    sys.exit(post.run("toggle", measure, judge=judge))
