# ==============================================================================
# post.py    Common entry of the bench post scripts
# ==============================================================================

import os
import sys

from . import deck, edges, envelope


class PostError(Exception):
    pass


FAILURES = (ValueError, PostError, deck.DeckError, edges.WaveError, envelope.MeasureError)


def run(name, measure, needs_vdd=True, judge=None):
    """Runs measure(folder, vdd) on the signoff run folder and prints its figures.

    judge, when given, gets the figures after they are printed and returns
    a reason to fail the run, or None. Returns the exit code.
    """
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder or (needs_vdd and not supply):
        needed = "SIGNOFF_DIR and SIGNOFF_VDD" if needs_vdd else "SIGNOFF_DIR"
        print(f"{name}: {needed} must be set", file=sys.stderr)
        return 1

    try:
        figures = measure(folder, float(supply) if needs_vdd else None)
    except FAILURES as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1

    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")

    reason = judge(figures) if judge else None
    if reason:
        print(f"{name}: {reason}", file=sys.stderr)
        return 1
    return 0
