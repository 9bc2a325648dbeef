"""Render the drawn mixer core to a small PNG for the datasheet."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype), fill colour, dither pattern; drawn bottom first
LAYERS = [
    ((64, 20), 0x8a8a8a, 5, "nwell"),
    ((65, 20), 0x2e9e3a, 0, "diff"),
    ((65, 44), 0x7fbf5a, 0, "tap"),
    ((66, 20), 0xd03030, 0, "poly"),
    ((67, 20), 0x9a5ad8, 0, "li"),
    ((68, 20), 0x3a6fd8, 0, "met1"),
    ((69, 20), 0xd8a03a, 0, "met2"),
    ((70, 20), 0x3ac4c4, 9, "met3"),
    ((89, 44), 0xc83aa0, 2, "capm"),
    ((71, 20), 0xe0e040, 10, "met4"),
]

# port labels, on the metal layers' label purpose
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def render(gds, png, width, cell=None):
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds}: no cell {cell or '(top)'}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-lazy-rendering", "false")
    index = view.load_layout(gds, True)
    view.active_cellview().cell = view.cellview(index).layout().cell(top.name)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    for layer, datatype in LABELS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.frame_color = 0x000000
        props.fill_color = 0x000000
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/layout/samrix_core.gds")
    parser.add_argument("--cell", default="samrix_core")
    parser.add_argument("--out", default="doc/samrix_core.png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    box = render(args.gds, args.out, args.width, args.cell)
    print(f"{args.out}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    sys.exit(main())
