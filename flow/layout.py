import re
import sys

import klayout.lay as lay

# the platform's colours are pale tints that wash out at this scale, so each routing layer
# gets a colour of its own and everything below M1 is hidden
METAL_COLOURS = {1: 0x4060ff, 2: 0xff4040, 3: 0x40d040, 4: 0xffb000, 5: 0xd040ff, 6: 0x00d0d0, 7: 0xffffff}


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: layout.py GDS LYP PNG")
    gds, lyp, png = sys.argv[1:]

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.load_layout(gds, 0)
    view.load_layer_props(lyp)

    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        props = layers.current()
        match = re.match(r"\s*\d+\s*/\s*0\s+M(\d) drawing", props.name)
        if match and int(match.group(1)) in METAL_COLOURS:
            colour = METAL_COLOURS[int(match.group(1))]
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 1
            props.visible = True
            shown += 1
        else:
            props.visible = False
        layers.next()
    if shown == 0:
        sys.exit(f"layout.py: no metal layers named in {lyp}")

    view.max_hier()
    view.zoom_fit()
    layout = view.cellview(0).layout()
    if layout.top_cell() is None or layout.top_cell().bbox().empty():
        sys.exit(f"layout.py: {gds} holds no drawn cell")
    view.save_image(png, 700, 700)


if __name__ == "__main__":
    main()
