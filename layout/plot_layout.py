"""PNG of a drawn block for the docs.

Run with a Python that imports KLayout's module: python3 layout/plot_layout.py build/layout/hv_comp.gds doc/hv_comp_layout.png
"""
import pathlib
import sys

import klayout.lay as lay

# layer, colour and stipple (0 solid, 1 hollow, 5 and 9 hatches), drawn bottom up
STYLE = [
    ("64/18", 0x6b8e23, 1),   # deep nwell
    ("64/20", 0x9ad0ec, 1),   # nwell
    ("65/20", 0x3cb043, 0),   # diffusion
    ("66/20", 0xd62728, 0),   # poly
    ("86/20", 0x8c564b, 9),   # poly resistor implant
    ("67/20", 0xb07cc6, 5),   # li
    ("68/20", 0x1f77b4, 5),   # metal1
    ("69/20", 0xff7f0e, 9),   # metal2
    ("70/20", 0x7f7f7f, 5),   # metal3
    ("89/44", 0xe377c2, 1),   # MIM top plate
    ("71/20", 0x17becf, 9),   # metal4
]


def main(gds, png, width=700):
    if not pathlib.Path(gds).is_file():
        sys.exit(f"no layout at {gds}")

    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for source, colour, stipple in STYLE:
        node = lay.LayerProperties()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png [WIDTH]")
    main(sys.argv[1], sys.argv[2], *(int(arg) for arg in sys.argv[3:]))
