# ==============================================================================
# rules.py    Latch-up tie distance and wide-metal spacing of a GDS
# ==============================================================================

# Two of the kit's rules measured on our own, beside the kit's deck:
#   LU.b   every part of an N+ area outside a well lies within 20 um of a
#          substrate tie
#   wide   the space beside a wide line over a parallel run
# Layer numbers are the kit's GDS map.

import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
GATPOLY = (5, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
          "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# layer, width above which a line is wide, least space, parallel run above
WIDE_RULES = (
    ("Metal1", 0.30, 0.22, 1.0),
    ("Metal2", 0.39, 0.24, 1.0),
    ("Metal3", 0.39, 0.24, 1.0),
    ("Metal4", 0.39, 0.24, 1.0),
    ("Metal5", 0.39, 0.24, 1.0),
    ("Metal1", 10.0, 0.60, 10.0),
    ("Metal2", 10.0, 0.60, 10.0),
    ("Metal3", 10.0, 0.60, 10.0),
    ("Metal4", 10.0, 0.60, 10.0),
    ("Metal5", 10.0, 0.60, 10.0),
    ("TopMetal2", 5.0, 5.0, 50.0),
)


class RuleError(ValueError):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError("cannot read %s: %s" % (path, error)) from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError("%s has %d top cells" % (path, len(tops)))
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def micron(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def far_from_ties(layout, top, reach=TIE_REACH):
    """N+ active outside a well farther than reach from every tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    cont = region(layout, top, CONT)
    gate = region(layout, top, GATPOLY)
    nplus = (activ - psd) - nwell
    ties = (((activ & psd) - nwell) - gate).interacting(cont)
    covered = ties.sized(micron(layout, reach))
    return nplus - covered


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_spacing(layout, top, name, width, space, run):
    """Edge pairs closer than space with a run above run, one side wide."""
    metal = region(layout, top, METALS[name])
    half = micron(layout, width / 2) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []
    pairs = metal.space_check(micron(layout, space), False, db.Metrics.Projection,
                              None, micron(layout, run) + 1)
    wide_edges = wide.edges()
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            if not db.Edges([edge]).interacting(wide.sized(1)).is_empty() and \
                    not wide_edges.interacting(db.Region(pair.bbox().enlarged(1, 1))).is_empty():
                found.append(pair)
                break
    return found


def check(path):
    layout, top = load(path)
    report = []
    far = far_from_ties(layout, top)
    report.append(("LU.b", [p.bbox() for p in far.each()]))
    for name, width, space, run in WIDE_RULES:
        pairs = wide_spacing(layout, top, name, width, space, run)
        report.append(("%s space %.2f beside width > %.2f, run > %g"
                       % (name, space, width, run), [p.bbox() for p in pairs]))
    return layout, report


def main(argv):
    if len(argv) != 2:
        print("usage: rules.py FILE.gds", file=sys.stderr)
        return 2
    try:
        layout, report = check(argv[1])
    except RuleError as error:
        print("rules: %s" % error, file=sys.stderr)
        return 1
    failed = 0
    for rule, boxes in report:
        print("%-52s %d" % (rule, len(boxes)))
        for box in boxes[:5]:
            print("    at %.3f %.3f .. %.3f %.3f um" % (
                box.left * layout.dbu, box.bottom * layout.dbu,
                box.right * layout.dbu, box.top * layout.dbu))
        failed += len(boxes)
    print("violations = %d" % failed)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
