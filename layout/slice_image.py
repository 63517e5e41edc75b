"""Render a drawn cell of the slice from its GDS to a PNG, with the kit's layer colours.

A tall cell is cut between rows into segments that stand side by side, read from left to right
starting at the array edge, and each group of rows carries the name that the floorplan of
layout/lean_column_slice.tcl gives it, as the cell's build log lists them.
"""
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}
TEXT = (255, 0)
ROW = re.compile(r"^row +(\d+) (\w+) y +([\d.]+) to +([\d.]+) +channel below +([\d.]+) with +\d+ tracks +(\S+)")


def read_rows(log):
    """Rows of the build log: (bottom of the channel below, top of the row, group), bottom up."""
    rows = []
    with open(log) as file:
        for line in file:
            match = ROW.match(line)
            if match:
                rows.append((float(match.group(5)), float(match.group(4)), match.group(6)))
    if not rows:
        raise SystemExit(f"{log} lists no rows: run make layout first")
    return rows


def cuts(rows, height, segments):
    """Heights at which to cut, each at the channel under the row nearest an even share."""
    edges = [bottom for bottom, _, _ in rows]
    chosen = [0.0]
    for k in range(1, segments):
        target = height * k / segments
        chosen.append(min(edges, key=lambda y: abs(y - target)))
    chosen.append(height)
    return sorted(set(chosen))


def groups(rows):
    """Each group of consecutive rows with its lowest and highest edge."""
    out = []
    for bottom, top, name in rows:
        if out and out[-1][0] == name:
            out[-1][2] = top
        else:
            out.append([name, bottom, top])
    return out


def render(gds, log, png, segments=4, pixels_per_um=10.0):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds} not found: run make layout first")
    rows = read_rows(log)
    layout = db.Layout()
    layout.read(gds)
    slice_cell = layout.top_cell()
    box = slice_cell.dbbox()
    width, height = box.width(), box.height()
    text_layer = layout.layer(*TEXT)
    image = layout.create_cell("image")
    pitch = width + 26.0
    heights = cuts(rows, height, segments)
    # The array edge is at the top of the slice: the first segment is the top one.
    spans = list(reversed(list(zip(heights[:-1], heights[1:]))))
    top_of_image = max(high - low for low, high in spans)
    named = groups(rows)
    for index, (low, high) in enumerate(spans):
        clip = layout.clip(slice_cell.cell_index(), db.DBox(box.left, low, box.right, high).to_itype(layout.dbu))
        shift = db.DTrans(index * pitch - box.left, top_of_image - high)
        image.insert(db.DCellInstArray(clip, shift))
        for name, bottom, top in named:
            if top <= low or bottom >= high:
                continue
            middle = (max(bottom, low) + min(top, high)) / 2
            text = db.DText(name, db.DTrans(index * pitch + width + 1.0, middle + top_of_image - high))
            text.size = 2.5
            image.shapes(text_layer).insert(text)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    view.show_layout(layout, True)
    view.active_cellview().cell = image
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    # Wells, diffusion, poly and the wiring layers only, so the routing stays readable.
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    names = lay.LayerPropertiesNode()
    names.source = f"{TEXT[0]}/{TEXT[1]}@1"
    names.frame_color = 0x000000
    view.insert_layer(view.end_layers(), names)
    extent = image.dbbox().enlarged(1.0)
    extent.right += 18.0
    view.zoom_box(extent)
    pixels_x = int(extent.width() * pixels_per_um)
    pixels_y = int(extent.height() * pixels_per_um)
    view.save_image(png, pixels_x, pixels_y)
    print(f"wrote {png}: {pixels_x} x {pixels_y} px, {len(spans)} segments of a {width:.2f} x {height:.2f} um cell")


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: slice_image.py GDS LOG PNG [SEGMENTS]")
    render(*sys.argv[1:4], *(int(count) for count in sys.argv[4:5]))
