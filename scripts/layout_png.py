"""Renders a GDS top cell to a small PNG with the klayout module (run with $PYTHON_EXE)."""
import argparse
import sys

import klayout.lay as lay

# drawn layers of sky130 shown, bottom to top, as (layer, datatype, colour)
LAYERS = [
    (64, 20, "#9bd2ff"),   # nwell
    (65, 20, "#46c846"),   # diffusion
    (66, 20, "#e03030"),   # poly
    (67, 20, "#b060ff"),   # local interconnect
    (68, 20, "#3050ff"),   # metal1
    (69, 20, "#e0a000"),   # metal2
    (70, 20, "#30c0c0"),   # metal3
    (71, 20, "#a0a0a0"),   # metal4
    (89, 44, "#ff70c0"),   # MIM capacitor
    (72, 20, "#ffff60"),   # metal5
]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    cellview = view.active_cellview()
    if cellview.layout().cells() == 0:
        sys.exit(f"{args.gds}: no cells")
    for layer, datatype, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 2
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = cellview.cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
