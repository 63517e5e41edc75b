"""Render the drawn sense slice from its GDS to a PNG, with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20)}


def render(gds, png, pixels_per_um=10.0):
    if not os.path.isfile(gds):
        raise SystemExit(f"{gds} not found: run make layout first")
    layout = db.Layout()
    layout.read(gds)
    slice_cell = layout.top_cell()
    # The slice is tall and narrow: turn it so the bitline edge lies on the right.
    image = layout.create_cell("image")
    image.insert(db.CellInstArray(slice_cell.cell_index(), db.Trans(db.Trans.R270)))
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, True)
    view.active_cellview().cell = image
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    # Wells, diffusion, poly and the wiring layers only, so the routing stays readable.
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    box = image.dbbox()
    view.zoom_box(box)
    width = int(box.width() * pixels_per_um)
    height = int(box.height() * pixels_per_um)
    view.save_image(png, width, height)
    print(f"wrote {png}: {width} x {height} px, {box.height():.2f} x {box.width():.2f} um")


if __name__ == "__main__":
    render(*sys.argv[1:3])
