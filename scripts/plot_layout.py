"""Picture of the drawn first resonator, every layer of the kit's layer properties shown.

Runs under the Python that carries the klayout module ($PYTHON_EXE on the project's machines).

Usage: $PYTHON_EXE scripts/plot_layout.py build/layout/resonator1.gds doc/plots/resonator1_layout.png
"""

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--pixels", type=int, default=900)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds} (make layout builds it)")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.isfile(properties):
        sys.exit(f"plot_layout: no layer properties at {properties}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.pixels, args.pixels)


if __name__ == "__main__":
    main()
