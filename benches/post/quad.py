# ==============================================================================
# quad.py    Phase error, duty and frequency of the quad bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from tools.lomeasure import edges  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or not supply:
        print("SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 1

    try:
        level = float(supply) / 2
        time, waves = edges.read_waves(os.path.join(folder, "quad_phases.txt"))
        figures = edges.quadrature(time, waves, level)
        if "div16" not in waves:
            raise edges.WaveError("div16 missing")
        figures["div16_mhz"] = 1e-6 * edges.frequency(time, waves["div16"], level)
    except (ValueError, edges.WaveError) as error:
        print(f"quad: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
