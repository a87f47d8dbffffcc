"""Picture of a drawn block for the docs: python3 render.py BLOCK.gds OUT.png (KLayout's Python)."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layer colours: wells and diffusion pale, poly red, metals from blue to brown
COLOURS = {
    (64, 20): 0xd8d8ff, (65, 20): 0x60c060, (66, 20): 0xe03030, (67, 20): 0x909090,
    (68, 20): 0x3050ff, (69, 20): 0xd020d0, (70, 20): 0x00a0a0, (71, 20): 0xb07000,
}

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    colour = COLOURS.get((node.source_layer, node.source_datatype))
    node.visible = colour is not None
    if colour is not None:
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 0 if node.source_layer == 64 else 1
    layer.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 950)
