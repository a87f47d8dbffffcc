"""Picture of drawn blocks for the docs: python3 render.py [--wide] OUT.png BLOCK.gds [BLOCK.gds ...]
(KLayout's Python).

Several blocks are set side by side, left to right in the order given, 10 um apart. With --wide
the picture takes the layout's own proportions at 1100 pixels across."""
import sys

import klayout.db as db
import klayout.lay as lay

# Layer colours: wells and diffusion pale, poly red, metals from blue to brown
COLOURS = {
    (64, 20): 0xd8d8ff, (65, 20): 0x60c060, (66, 20): 0xe03030, (67, 20): 0x909090,
    (68, 20): 0x3050ff, (69, 20): 0xd020d0, (70, 20): 0x00a0a0, (71, 20): 0xb07000,
}
GAP_UM = 10.0

wide = sys.argv[1] == "--wide"
png, paths = sys.argv[1 + wide], sys.argv[2 + wide:]
layout = db.Layout()
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
tops = []
for path in paths:
    before = {cell.cell_index() for cell in layout.top_cells()}
    layout.read(path, options)
    tops += [cell for cell in layout.top_cells() if cell.cell_index() not in before]
row = layout.create_cell("drawn_blocks")
x = 0.0
for cell in tops:
    box = cell.dbbox()
    row.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
index = view.create_layout(True)
view.cellview(index).layout().assign(layout)
view.cellview(index).cell = view.cellview(index).layout().top_cell()
view.add_missing_layers()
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
if wide:
    box = layout.top_cell().dbbox()
    view.save_image(png, 1100, round(1100 * box.height() / box.width()) + 20)
else:
    width = 900 if len(tops) == 1 else 1400
    view.save_image(png, width, 950 if len(tops) == 1 else 500)
