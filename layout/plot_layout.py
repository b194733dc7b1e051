"""Render a cell's GDS to a PNG with KLayout's Python module (run with $PYTHON_EXE, which has klayout).

    $PYTHON_EXE layout/plot_layout.py build/gds/vasseg_unit.gds doc/vasseg_unit_layout.png

Layers are shown with the kit's KLayout colours where its .lyp is found, else with KLayout's own.
Options: --width and --height in pixels (default 900 by 1100), --cell (default the top cell),
--layers "68/20,69/20" to show only those.
"""

import argparse
import os
import sys

import klayout.lay as lay

# Layers worth seeing, bottom to top; cuts above licon, implants, markers and the hvi are left out.
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/44", "67/20", "68/20", "69/20", "70/20", "71/20"]
OUTLINED = {"70/20", "71/20"}  # metals 3 and 4 drawn hollow, so that the rows show through the straps


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1100)
    parser.add_argument("--layers", default=",".join(SHOWN))
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    if args.cell:
        view.cellview(index).cell = layout.cell(args.cell)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    wanted = set(args.layers.split(","))
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        name = f"{node.source_layer}/{node.source_datatype}"
        node.visible = name in wanted
        if name in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
        iterator.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png} ({os.path.getsize(args.png) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
