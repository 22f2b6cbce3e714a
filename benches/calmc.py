# ==============================================================================
# calmc.py    Band search on the model, one corner and sample
# ==============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                "..", "tools"))

from lomeasure import spice  # noqa: E402
from vcomodel import blocks, params, run, tank  # noqa: E402

# The amplitude loop holds the swing near its replica set point, so every
# code takes that swing here and no transient runs
SWING = 0.40
VBIAS = 0.60                # settled pair bias, which the pair C-V barely feels
F_LOW = 4.80e9
F_HIGH = 5.00e9


def margin_pct(f_min, f_max):
    """Least of (f_max - 5.00 GHz) and (4.80 GHz - f_min) over the code's range."""
    if not f_max > f_min > 0:
        raise tank.ModelError("code range %g..%g Hz is empty" % (f_min, f_max))
    return min(f_max - F_HIGH, F_LOW - f_min) / (f_max - f_min) * 100


def read_search(lines):
    """Done, fail, code and both range ends from the search top's lines."""
    found = {}
    for line in lines:
        words = line.split()
        try:
            if words[:2] == ["search", "done"] and len(words) == 9:
                found["done"] = int(words[2])
                found["fail"] = int(words[4])
                found["code"] = int(words[6])
                found["time_ns"] = float(words[8])
            elif words[:1] == ["range"] and len(words) == 3:
                found[words[1]] = float(words[2])
        except ValueError:
            raise tank.ModelError("search run printed %r" % line)
    missing = [key for key in ("done", "high", "low", "search") if key not in found]
    if missing:
        raise tank.ModelError("search run lacks %s" % ", ".join(missing))
    return found


def main():
    root = os.getcwd()
    folder, header, netlist, vdd, _ = run.corner()
    vsearch = run.vsearch(root)

    values, _ = blocks.parameters(header, netlist, root, folder, vdd, VBIAS,
                                  vsearch, [SWING] * 8, coarse=True)
    path = os.path.join(folder, "lo_vco.params")
    params.write(path, values, "lo_vco parameters, corner %s, seed %s"
                 % (os.environ.get("SIGNOFF_CORNER", "?"),
                    os.environ.get("SIGNOFF_SEED") or "nominal"))

    lines = run.icarus(root, folder, os.path.join(root, "model", "calmc_top.sv"),
                       "search", ["+vco_params=" + path, "+vsearch=%g" % vsearch],
                       extra=[os.path.join(root, "rtl", "lo_search.sv")])
    found = read_search(lines)
    landed = found["done"] == 1 and found["fail"] == 0
    margin = margin_pct(found["low"], found["high"])

    print("landed = %d" % landed)
    print("code = %d" % found["code"])
    print("f_search_ghz = %.4f" % (found["search"] / 1e9))
    print("f_min_ghz = %.4f" % (found["low"] / 1e9))
    print("f_max_ghz = %.4f" % (found["high"] / 1e9))
    # a failed search has no landed code, so it reads as no margin at all
    print("margin_min_pct = %.2f" % (margin if landed else -100.0))
    print("cpu_s = %.1f" % run.cpu_seconds())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (tank.ModelError, spice.SimulationError, OSError, KeyError) as error:
        print("calmc: %s" % error, file=sys.stderr)
        sys.exit(1)
