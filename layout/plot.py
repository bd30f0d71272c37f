"""Write a PNG of one cell of a GDS file, drawn with the kit's KLayout layer colours."""

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--layers", default=os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)

    # CELL AND VIEWPORT
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        raise SystemExit(f"no cell {args.cell} in {args.gds}")
    view.cellview(0).cell = cell
    view.max_hier()
    box = cell.dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))

    # Hidden layers in the kit's file (implants, boundaries) stay hidden, so only drawn
    # layers and labels reach the picture.
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
