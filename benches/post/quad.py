# ==============================================================================
# quad.py    Phase error, duty and frequency of the quad bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from tools.lomeasure import deck, edges, post  # noqa: E402
from tools.lomeasure.post import PostError  # noqa: E402

RATIO_TOLERANCE = 0.01


def source_frequency(path):
    try:
        return deck.read(path, ["f_src"])["f_src"]
    except deck.DeckError as error:
        raise PostError(str(error)) from error


def measure(folder, vdd):
    f_src = source_frequency(os.path.join(folder, "run.sp"))
    level = vdd / 2
    time, waves = edges.read_waves(os.path.join(folder, "quad_phases.txt"))
    figures = edges.quadrature(time, waves, level)
    if "div16" not in waves:
        raise PostError("div16 missing")
    try:
        figures["div16_mhz"] = 1e-6 * edges.frequency(time, waves["div16"], level)
    except edges.WaveError as error:
        raise PostError(f"div16: {error}") from error

    # division ratios
    f_lo = 1e9 * figures["f_lo_ghz"]
    if edges.ratio_error(f_lo, f_src / 2) > RATIO_TOLERANCE:
        raise PostError(f"f_lo is {f_lo / 1e9:.4f} GHz, not half of {f_src / 1e9:.4f} GHz")
    f_div16 = 1e6 * figures["div16_mhz"]
    if edges.ratio_error(f_div16, f_src / 16) > RATIO_TOLERANCE:
        raise PostError(f"div16 is {f_div16 / 1e6:.2f} MHz, not a sixteenth of "
                        f"{f_src / 1e9:.4f} GHz")

    # Worst swing over every cycle, as a share of vdd. The whole-circuit
    # bench judges full swing (lo.lo_valid_ns), so a short pulse is printed
    # here and leaves the phase and duty figures standing.
    peak, trough = edges.swing(time, waves, level)
    figures["lo_peak_pct"] = 100.0 * peak / vdd
    figures["lo_trough_pct"] = 100.0 * trough / vdd
    return figures


if __name__ == "__main__":
    sys.exit(post.run("quad", measure))
