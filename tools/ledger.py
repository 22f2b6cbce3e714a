# ==============================================================================
# ledger.py    Run time of every simulation in a sign-off folder
# ==============================================================================

import os
import sys


STARTS = ("run.log.cmd", "command.log.cmd")


class LedgerError(ValueError):
    pass


def runs(root):
    """(folder relative to root, seconds) for every run under root.

    A run starts when signoff writes run.log.cmd (a deck) or command.log.cmd
    (a command bench) and ends with the last file written in its folder.
    Each ngspice run has one thread, so on a machine with a core free for
    every run the time is its CPU time.
    """
    if not os.path.isdir(root):
        raise LedgerError("no folder %s" % root)
    found = []
    for folder, _, files in os.walk(root):
        starts = [name for name in STARTS if name in files]
        if not starts:
            continue
        start = min(os.path.getmtime(os.path.join(folder, name)) for name in starts)
        end = max(os.path.getmtime(os.path.join(folder, name)) for name in files)
        found.append((os.path.relpath(folder, root), end - start))
    if not found:
        raise LedgerError("no runs under %s" % root)
    return sorted(found)


def by_bench(found):
    """Total seconds and run count of each bench, the folder's first part
    below spec (spec/BENCH/...) or else its first part."""
    totals = {}
    for folder, seconds in found:
        parts = folder.split(os.sep)
        bench = parts[parts.index("spec") + 1] if "spec" in parts[:-1] \
            else parts[0]
        total, count = totals.get(bench, (0.0, 0))
        totals[bench] = (total + seconds, count + 1)
    return totals


def main(argv):
    if len(argv) != 2:
        print("usage: ledger.py FOLDER", file=sys.stderr)
        return 2
    try:
        found = runs(argv[1])
    except LedgerError as error:
        print("ledger: %s" % error, file=sys.stderr)
        return 1
    totals = by_bench(found)
    print("%-24s %6s %10s" % ("bench", "runs", "minutes"))
    for bench in sorted(totals, key=lambda name: -totals[name][0]):
        seconds, count = totals[bench]
        print("%-24s %6d %10.1f" % (bench, count, seconds / 60))
    print("%-24s %6d %10.1f" % ("total", len(found),
                                sum(s for _, s in found) / 60))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
