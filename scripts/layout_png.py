# renders build/layout/integ1.gds for doc/plots/integ1-layout.png (make layout-png); the PNG is generated
import os
import sys

import klayout.lay as lay


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py CELL.gds OUT.png WIDTH")
    gds, png, width = sys.argv[1], sys.argv[2], int(sys.argv[3])
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.exists(gds) or not os.path.exists(layers):
        sys.exit(f"layout_png: missing {gds if not os.path.exists(gds) else layers}")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # wells, implants and markers hide the devices at this size
    hidden = ("nwell", "pwell", "nsdm", "psdm", "hvtp", "lvtn", "areaid", "npc", "pr", "boundary", "text", "label", "pin")
    for layer in view.each_layer():
        if any(word in layer.name.lower() for word in hidden):
            layer.visible = False

    height = int(width * view.box().height() / max(view.box().width(), 1))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
