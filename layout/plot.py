# ============================================================================
# plot.py   Draw a drawn cell's GDS as a PNG
# ============================================================================
"""Usage: plot.py CELL.gds OUT.png"""

import os
import sys

import klayout.lay as lay

WIDTH  = 1600
HEIGHT = 1000

# Metal and MIM layers only, so the plates and the wiring stay readable
SHOWN = {(70, 20), (71, 20), (72, 20), (69, 20), (89, 44), (68, 20),
         (70, 44), (71, 44), (69, 44)}


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        sys.exit(f"plot.py: no layout {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                         "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(props)
    view.max_hier()

    # Hide every layer that is not listed
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv)
