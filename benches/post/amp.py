# ==============================================================================
# amp.py    Envelope overshoot and swing of the amp bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from tools.lomeasure import envelope

# Settling window before the step and at the end of the record
WINDOW = 40e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("amp.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, (difference, reference) = envelope.read_columns(os.path.join(folder, "tank.txt"), 2, min_rows=1000)
        t_step = envelope.step_time(time, reference)
        times, peaks = envelope.cycle_peaks(time, difference)
        before, after, overshoot = envelope.step_response(times, peaks, t_step, WINDOW)
    except envelope.MeasureError as error:
        print(f"amp.py: {error}", file=sys.stderr)
        return 1
    print(f"overshoot_pct = {overshoot:.3f}")
    print(f"swing_v = {before / 2:.4f}")
    print(f"swing_after_v = {after / 2:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
