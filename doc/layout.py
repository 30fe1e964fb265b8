"""Writes doc/layout.png, the drawn core, from the GDS that make layout built.

    python3 doc/layout.py build/layout/oshra_core.gds doc/layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 760


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.load_layout(argv[1])
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
