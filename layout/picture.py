import os
import sys
from pathlib import Path

import klayout.lay as lay

# drawn layers, bottom up: (layer, datatype), colour, filled; the via3 cuts would hide the capm
LAYERS = [((69, 20), 0x2050d0, True), ((70, 20), 0x60b060, True), ((89, 44), 0xe09030, True),
          ((71, 20), 0xa02070, False), ((69, 44), 0x000000, True)]


def main(gds, png, width=800, layers=LAYERS):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, filled in layers:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 0 if filled else 1
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box)
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cdac_array.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/cdac_array.png"
    if not Path(gds).exists():
        sys.exit(f"picture: no layout at {gds}; run make layout first")
    main(gds, png)
    print(f"wrote {png} ({os.path.getsize(png)} bytes)")
