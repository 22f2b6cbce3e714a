# ==============================================================================
# disturb.py    Least tank swing of the disturb bench
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", ".."))

from tools.lomeasure import envelope

# Window from the end of start-up to the end of the record, which must
# reach the bench's end, 45 ns after the last step
START = 140e-9
END = 605e-9
TAIL = 5e-9
SETTLED = (120e-9, 155e-9)

# The VCO never runs below 4 GHz, so a longer gap is a stopped tank
LONGEST_PERIOD = 0.25e-9


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("disturb.py: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        time, (difference,) = envelope.read_columns(os.path.join(folder, "tank.txt"), 1, min_rows=1000)
        if time[-1] < END - 1e-12:
            raise envelope.MeasureError(f"record ends at {time[-1]:.4g} s, before {END:.4g} s")
        stop = time[-1] - TAIL
        times, peaks = envelope.cycle_peaks(time, difference)
        swing, when = envelope.least_swing(times, peaks, START, stop, LONGEST_PERIOD)
        settled = envelope.mean_between(times, peaks, *SETTLED) / 2
    except envelope.MeasureError as error:
        print(f"disturb.py: {error}", file=sys.stderr)
        return 1
    print(f"swing_min_v = {swing:.4f}")
    print(f"swing_min_ns = {when * 1e9:.1f}")
    print(f"swing_settled_v = {settled:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
