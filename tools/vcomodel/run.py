# ==============================================================================
# run.py    Inputs of command benches and Icarus runs of the model
# ==============================================================================

import os
import resource
import subprocess

from lomeasure import deck

from .tank import ModelError


def env(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError("%s is not set" % name)
    return value


def corner():
    """Folder, header text, netlist text, vdd and temperature of this run."""
    folder = env("SIGNOFF_DIR")
    if not os.path.isdir(folder):
        raise ModelError("SIGNOFF_DIR %s is not a folder" % folder)
    with open(env("SIGNOFF_HEADER")) as handle:
        header = handle.read()
    with open(env("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    return folder, header, netlist, float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP"))


def vsearch(root):
    try:
        return deck.read(os.path.join(root, "benches", "design.param"),
                         ["vsearch"])["vsearch"]
    except deck.DeckError as error:
        raise ModelError(str(error)) from error


def icarus(root, folder, top, name, plusargs, extra=()):
    """Compile the model with a top in Icarus, run it and return its lines."""
    binary = os.path.join(folder, name + ".vvp")
    sources = [os.path.join(root, "model", "lo_vco.sv")] + list(extra) + [top]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError("iverilog: %s" % result.stderr.strip())
    result = subprocess.run(["vvp", "-n", binary] + list(plusargs),
                            capture_output=True, text=True, cwd=folder)
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ModelError("%s: model run failed, see %s.log" % (name, name))
    return result.stdout.splitlines()


def cpu_seconds():
    """CPU time of this process and the simulators it has waited for."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
