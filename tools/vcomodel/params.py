# ==============================================================================
# params.py    Parameter file of the lo_vco model
# ==============================================================================

import math

from .tank import ModelError

SCALARS = ("inductance", "inductor_q", "c_fixed", "c_load")
COUNTS = {"c_bit": 3, "swing": 8}
CURVES = ("pair_v", "pair_c", "pair_i", "varactor_v", "common_f")
ROWS = ("varactor_c", "varactor_u", "common_r", "common_x")


def _row(name, values, comment=None):
    text = "%-12s %s" % (name, " ".join("%.6g" % v for v in values))
    if comment:
        text = "%-60s # %s" % (text, comment)
    return text + "\n"


def write(path, values, title):
    """Write a parameter file. values holds every name the model reads."""
    for name in SCALARS + tuple(COUNTS) + CURVES + ROWS:
        if name not in values:
            raise ModelError("parameter %s missing" % name)
    lines = ["# %s\n" % title]
    lines.append(_row("inductance", [values["inductance"]], "H, differential"))
    lines.append(_row("inductor_q", [values["inductor_q"]], "series form"))
    lines.append(_row("c_fixed", [values["c_fixed"]], "F per node"))
    lines.append(_row("c_load", [values["c_load"]], "F per node"))
    lines.append(_row("c_bit", values["c_bit"], "F per node, bit 0 first"))
    lines.append(_row("swing", values["swing"], "V peak per code"))
    lines.append(_row("pair_v", values["pair_v"]))
    lines.append(_row("pair_c", values["pair_c"]))
    lines.append(_row("pair_i", values["pair_i"], "A into one drain"))
    lines.append(_row("varactor_v", values["varactor_v"]))
    for vtune, row in values["varactor_c"]:
        lines.append(_row("varactor_c", [vtune] + list(row)))
    for vtune, row in values["varactor_u"]:
        lines.append(_row("varactor_u", [vtune] + list(row)))
    lines.append(_row("common_f", values["common_f"], "Hz"))
    for name in ("common_r", "common_x"):
        for code, row in values[name]:
            lines.append(_row(name, [code] + list(row)))
    with open(path, "w") as handle:
        handle.writelines(lines)


def read(path):
    """Read a parameter file back, with the checks the model makes."""
    try:
        text = open(path).read()
    except OSError as error:
        raise ModelError("cannot read %s: %s" % (path, error)) from error
    values = {name: [] for name in ROWS}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        name, rest = words[0], words[1:]
        try:
            numbers = [float(word) for word in rest]
        except ValueError:
            raise ModelError("%s:%d: %s holds a word that is not a number"
                             % (path, number, name))
        if not all(math.isfinite(v) for v in numbers):
            raise ModelError("%s:%d: %s is not finite" % (path, number, name))
        if name in ROWS:
            if len(numbers) < 3:
                raise ModelError("%s:%d: %s row too short" % (path, number, name))
            values[name].append((numbers[0], numbers[1:]))
            continue
        if name in values:
            raise ModelError("%s:%d: %s given twice" % (path, number, name))
        if name in SCALARS:
            if len(numbers) != 1:
                raise ModelError("%s:%d: %s needs one value" % (path, number, name))
            values[name] = numbers[0]
        elif name in COUNTS:
            if len(numbers) != COUNTS[name]:
                raise ModelError("%s:%d: %s needs %d values"
                                 % (path, number, name, COUNTS[name]))
            values[name] = numbers
        elif name in CURVES:
            values[name] = numbers
        else:
            raise ModelError("%s:%d: unknown parameter %s" % (path, number, name))
    for name in SCALARS + tuple(COUNTS) + CURVES:
        if name not in values:
            raise ModelError("%s: %s missing" % (path, name))
    if len(values["varactor_c"]) < 2:
        raise ModelError("%s: needs two varactor_c rows" % path)
    if [vt for vt, _ in values["varactor_u"]] != [vt for vt, _ in values["varactor_c"]]:
        raise ModelError("%s: varactor_u rows differ from varactor_c rows" % path)
    for name in ("common_r", "common_x"):
        if [code for code, _ in values[name]] != list(range(8)):
            raise ModelError("%s: %s needs one row per code, 0 to 7" % (path, name))
        if any(len(row) != len(values["common_f"]) for _, row in values[name]):
            raise ModelError("%s: a %s row and common_f differ in length" % (path, name))
    if len(values["pair_v"]) != len(values["pair_c"]) or len(values["pair_i"]) != len(
            values["pair_v"]) or any(
            len(row) != len(values["varactor_v"])
            for _, row in values["varactor_c"] + values["varactor_u"]):
        raise ModelError("%s: a curve and its grid differ in length" % path)
    return values
