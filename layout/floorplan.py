"""Area and pin tables of the macro for the README and the datasheet: python3 floorplan.py MACRO.gds
(KLayout's Python).

Each block's outline is its bounding box in the macro, and its devices are the bounding boxes of
the device and standard cells placed in it (kit cells and the generators' devices). Utilisation
is the devices' share of the outline, and for the macro the blocks' share of its own outline. Pins
are the top cell's port labels, each at the middle of its metal where it meets the edge."""
import sys

import klayout.db as db

ORDER = ["groca_inmux", "groca_divider", "groca_core", "groca_stage2", "groca_feedback", "groca_bias",
         "groca_ctrl"]
SKIP = ("sky130_fd_sc_hd__fill", "sky130_fd_sc_hd__tap", "VIA_")


def device_area(cell):
    """Area of the device or standard cells placed directly in a block, fill and taps left out."""
    total = 0.0
    for inst in cell.each_inst():
        name = inst.cell.name
        if name.startswith(SKIP):
            continue
        total += inst.dbbox().area()
    return total


layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
blocks = {inst.cell.name: inst for inst in top.each_inst()}
print("| Block | Outline (um) | Area (um2) | Devices (um2) | Utilisation |")
print("|---|---|---|---|---|")
placed = 0.0
for name in ORDER:
    inst = blocks[name]
    box = inst.dbbox()
    devices = device_area(inst.cell)
    placed += box.area()
    print(f"| {name} | {box.width():.1f} x {box.height():.1f} | {box.area():,.0f} | {devices:,.0f} | "
          f"{devices / box.area():.0%} |")
box = top.dbbox()
print(f"| groca | {box.width():.1f} x {box.height():.1f} | {box.area():,.0f} | {placed:,.0f} in blocks | "
      f"{placed / box.area():.0%} |")

METALS = {(70, 5): "met3", (71, 5): "met4"}
DRAWING = {"met3": (70, 20), "met4": (71, 20)}
print()
print("| Pin | Edge | Layer | x (um) | y (um) | Width (um) |")
print("|---|---|---|---|---|---|")
rows = []
for (number, datatype), metal in METALS.items():
    index = layout.find_layer(number, datatype)
    if index is None:
        continue
    shapes = db.Region(top.shapes(layout.find_layer(*DRAWING[metal])))
    for text in top.shapes(index).each():
        if not text.is_text():
            continue
        label = text.dtext
        at = db.DPoint(label.x, label.y)
        piece = [p for p in shapes.each() if p.to_dtype(layout.dbu).bbox().contains(at)]
        edge_box = piece[0].to_dtype(layout.dbu).bbox() if piece else None
        if label.x < 1:
            edge, width = "left", edge_box.height() if edge_box else 0
        elif label.x > box.right - 1:
            edge, width = "right", edge_box.height() if edge_box else 0
        elif label.y < 1:
            edge, width = "bottom", edge_box.width() if edge_box else 0
        else:
            edge, width = "top", edge_box.width() if edge_box else 0
        x = {"left": box.left, "right": box.right}.get(edge, label.x)
        y = {"bottom": box.bottom, "top": box.top}.get(edge, label.y)
        rows.append((edge, x if edge in ("bottom", "top") else y, label.string, metal, x, y, width))
for edge, _, name, metal, x, y, width in sorted(rows):
    print(f"| {name} | {edge} | {metal} | {x:.2f} | {y:.2f} | {width:.2f} |")
