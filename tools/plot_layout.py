# ==============================================================================
# plot_layout.py    PNG of the drawn VCO core
# ==============================================================================

# Generates doc/vco_core_layout.png from build/layout/vco_core.gds with the
# kit's layer colours. Run with the kit's Python (klayout module).

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2",
                                "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py FILE.gds FILE.png", file=sys.stderr)
        return 2
    if not os.path.exists(argv[1]):
        print("plot_layout: no %s" % argv[1], file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(argv[1])
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 900, 900)
    print("plot_layout: wrote %s" % argv[2])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
