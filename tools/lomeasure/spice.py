# ==============================================================================
# spice.py    Batch ngspice runs for command benches
# ==============================================================================

import os
import subprocess

OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    pass


def _spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    osdi = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set ngbehavior=hsa", "set num_threads=1"]
    for name in OSDI:
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise SimulationError("missing %s" % path)
        lines.append("osdi '%s'" % path)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(deck, folder, name, tag=None, timeout=600):
    """Run one deck and return the rows echoed as 'tag v1 v2 ...'."""
    os.makedirs(folder, exist_ok=True)
    _spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(deck)
    # ngspice writes its warnings to stderr unbuffered, so in one file they
    # can land inside an echoed row; rows are read from stdout alone.
    log = os.path.join(folder, name + ".log")
    errors = os.path.join(folder, name + ".err")
    with open(log, "w") as out, open(errors, "w") as err:
        result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder,
                                stdout=out, stderr=err, timeout=timeout)
    with open(log) as out, open(errors) as err:
        text, warnings = out.read(), err.read()
    if result.returncode != 0:
        raise SimulationError("%s: ngspice exit %d, see %s"
                              % (name, result.returncode, log))
    for line in (text + "\n" + warnings).splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal" in low \
                or "simulation(s) aborted" in low \
                or "timestep too small" in low:
            raise SimulationError("%s: %s (see %s and %s)"
                                  % (name, line, log, errors))
    if tag is None:
        return []
    rows = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                rows.append([float(word) for word in words[1:]])
            except ValueError:
                raise SimulationError("%s: unparsed line %r" % (name, line))
    if not rows:
        raise SimulationError("%s: no '%s' rows, see %s" % (name, tag, log))
    return rows


def read_columns(path, columns):
    """Rows of a wrdata file, each with the expected number of columns."""
    if not os.path.isfile(path):
        raise SimulationError("missing %s" % path)
    rows = []
    for line in open(path):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise SimulationError("%s: expected %d columns in %r"
                                  % (path, columns, line.strip()))
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError("%s: unparsed line %r" % (path, line))
    if not rows:
        raise SimulationError("%s is empty" % path)
    return rows
