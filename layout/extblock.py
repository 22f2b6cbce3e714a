# ==============================================================================
# extblock.py    Add EXTBlock over every rppd body of a GDS
# ==============================================================================

# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# see the resistor. The kit's own rppd has EXTBlock over its PolyRes body,
# 0.2 um wider on each side and 0.61 um longer at each head.

import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_X = 0.2
GROW_Y = 0.61


def main(path):
    layout = db.Layout()
    layout.read(path)
    source = layout.find_layer(*POLYRES)
    if source is None:
        print("extblock: %s has no PolyRes layer" % path, file=sys.stderr)
        return 1
    target = layout.layer(*EXTBLOCK)
    grow_x = int(round(GROW_X / layout.dbu))
    grow_y = int(round(GROW_Y / layout.dbu))
    bodies = 0
    for cell in layout.each_cell():
        region = db.Region(cell.shapes(source))
        if region.is_empty():
            continue
        cell.shapes(target).insert(region.sized(grow_x, grow_y))
        bodies += region.count()
    layout.write(path)
    print("extblock: %d rppd bodies in %s" % (bodies, path))
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: extblock.py FILE.gds", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1]))
