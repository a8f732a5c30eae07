"""Comparator layout picture"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1], sys.argv[2]
    if not Path(gds).is_file():
        sys.exit(f"render: no layout at {gds}")

    # Load the layout with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.is_file():
        view.load_layer_props(str(colours))

    # Hide the implants and markers that cover the devices
    hidden = {"nsdm", "psdm", "hvtp", "lvtn", "npc", "areaid", "nwell"}
    item = view.begin_layers()
    while not item.at_end():
        node = item.current()
        if any(word in node.name.lower() for word in hidden):
            node.visible = False
        item.next()

    # Frame the whole cell and save a small picture
    view.zoom_fit()
    view.save_image(png, 900, 1100)
    print(f"render: wrote {png} from {gds}")


if __name__ == "__main__":
    main()
