# ==============================================================================
# merge_fingers.py    Merge parallel MOS fingers of an extracted netlist
# ==============================================================================

# Magic extracts every finger of the kit's MOS generator as a device of its
# own, which triples the device count of the whole-circuit run. Fingers with
# the same model, terminals and length become one device with the summed
# width, junction areas and perimeters, and ng set to the finger count.
# Every other line, parasitic capacitors among them, is kept as it is.

import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "as", "ad", "ps", "pd")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(ValueError):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)",
                         text, re.I)
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SCALE.get(match.group(2).lower(), 1.0)


def parse_mos(line):
    """(name, terminals, model, parameters) of a MOS line, else None."""
    words = line.split()
    models = [k for k, word in enumerate(words) if word in MOS_MODELS]
    if not words or not words[0][0] in "xX" or not models:
        return None
    at = models[0]
    if at != 5:
        raise NetlistError("MOS line without four terminals: %s" % line)
    parameters = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise NetlistError("unnamed MOS parameter %r in: %s" % (word, line))
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise NetlistError("MOS line without w or l: %s" % line)
    return words[0], tuple(words[1:5]), words[at], parameters


def merge(lines):
    """Netlist lines with parallel fingers merged, in first-finger order."""
    groups = {}
    order = []
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        name, terminals, model, parameters = mos
        # drain and source are interchangeable, so fingers drawn the other
        # way round join the same device with their junctions swapped
        drain, gate, source, bulk = terminals
        if source < drain:
            terminals = (source, gate, drain, bulk)
            parameters = dict(parameters)
            for a, b in (("as", "ad"), ("ps", "pd")):
                parameters[a], parameters[b] = parameters.get(b, "0"), parameters.get(a, "0")
        fixed = tuple(sorted((k, v) for k, v in parameters.items()
                             if k not in SUMMED and k != "ng"))
        key = (model, terminals, fixed)
        if key not in groups:
            groups[key] = [name, {k: 0.0 for k in SUMMED}, 0]
            order.append(key)
        group = groups[key]
        fingers = int(number(parameters.get("ng", "1")))
        for k in SUMMED:
            group[1][k] += number(parameters.get(k, "0"))
        group[2] += fingers
    merged = []
    for item in order:
        if isinstance(item, str):
            merged.append(item)
            continue
        model, terminals, fixed = item
        name, sums, fingers = groups[item]
        words = [name] + list(terminals) + [model]
        words += ["%s=%.6g" % (k, sums[k]) for k in SUMMED]
        words += ["ng=%d" % fingers] + ["%s=%s" % kv for kv in fixed]
        merged.append(" ".join(words))
    return merged


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED.spice MERGED.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        if not any(line.lower().startswith(".subckt") for line in lines):
            raise NetlistError("%s holds no subcircuit" % argv[1])
        merged = merge(lines)
    except (OSError, NetlistError) as error:
        print("merge_fingers: %s" % error, file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("\n".join(merged) + "\n")
    before = sum(1 for line in lines if parse_mos(line))
    after = sum(1 for line in merged if parse_mos(line))
    print("merge_fingers: %d MOS fingers into %d devices" % (before, after))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
