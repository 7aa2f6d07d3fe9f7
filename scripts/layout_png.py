# Picture of a drawn cell

import argparse
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 layers shown, bottom to top, with their fill colours
LAYERS = [
    ("64/20", "nwell", 0xc8c8ff),
    ("65/20", "diff", 0x40c040),
    ("65/44", "tap", 0x80ff80),
    ("66/20", "poly", 0xff4040),
    ("67/20", "li1", 0xa060ff),
    ("68/20", "met1", 0x4080ff),
    ("69/20", "met2", 0xff80ff),
    ("70/20", "met3", 0x40e0e0),
    ("89/44", "capm", 0xffb000),
    ("71/20", "met4", 0x808000),
    ("72/20", "met5", 0xff8040),
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG file")
    parser.add_argument("gds", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1400)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    args = parser.parse_args()
    if not args.gds.is_file():
        sys.exit(f"layout_png: missing {args.gds}")

    print(f"layout_png: reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.max_hier()
    for spec, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = spec
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
    if args.window:
        box = db.DBox(*args.window)
    height = int(args.width * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(args.png), args.width, height, 0, 0, 0, box, False)
    print(f"layout_png: wrote {args.png}")


if __name__ == "__main__":
    main()
