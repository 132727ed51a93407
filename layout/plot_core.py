import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["bias", "ea", "buffer", "miller", "divider"]
GAP_UM = 10.0

gds_folder, png = sys.argv[1], sys.argv[2]
present = [name for name in CELLS if os.path.exists(os.path.join(gds_folder, f"{name}.gds"))]
if not present:
    sys.exit(f"no drawn cell in {gds_folder}")

# ROW OF CELLS
# Each GDS is read into its own layout and copied in, so that Magic's generated subcell names,
# which repeat between files, cannot collide.
layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("drawn_core")
x = 0.0
for name in present:
    part = db.Layout()
    part.read(os.path.join(gds_folder, f"{name}.gds"))
    source = part.top_cell()
    target = layout.create_cell(name)
    target.copy_tree(source)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM

# RENDER
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
handle = view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1600, 500)
print(f"{png}: {', '.join(present)}")
