"""doc/plots/layout.png from the delay line's GDS: the drawn layers, KLayout rendering."""

import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype, colour, label) for the layers shown, bottom to top
LAYERS = [(64, 20, 0x80a0ff, "nwell"), (65, 20, 0x40c040, "diff"), (66, 20, 0xff4040, "poly"),
          (67, 20, 0xc080c0, "li"), (68, 20, 0x4080ff, "met1"), (69, 20, 0xff80ff, "met2"),
          (70, 20, 0x40e0e0, "met3"), (71, 20, 0xe0c040, "met4"), (89, 44, 0x806040, "capm")]


def main(gds, png, width=1400):
    ly = db.Layout()
    ly.read(gds)
    top = ly.top_cell()
    if top is None or top.name != "rp_dline":
        raise SystemExit(f"{gds}: top cell is not rp_dline")
    view = lay.LayoutView()
    idx = view.load_layout(gds, True)
    view.max_hier()
    for ln, dt, col, name in LAYERS:
        p = lay.LayerPropertiesNode()
        p.source = f"{ln}/{dt}@{idx + 1}"
        p.fill_color = col
        p.frame_color = col
        p.dither_pattern = 1
        p.name = name
        view.insert_layer(view.end_layers(), p)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    bb = top.dbbox()
    height = int(width * bb.height() / bb.width())
    view.save_image(png, width, height)
    print(f"rp_dline: {bb.width():.1f} x {bb.height():.1f} um, {bb.width() * bb.height():.0f} um2 (bounding box)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
