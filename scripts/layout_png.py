import os

import pya

LEAVES = ["didt_bias", "didt_stage1", "didt_stage2", "didt_follower"]
GDS = "build/gds"
OUT = "doc/img/didt_core_layout.png"
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# SHEET
# The leaves are read into one layout side by side, with a caption under each.
sheet = pya.Layout()
top = sheet.create_cell("didt_core_leaves")
caption = sheet.layer(63, 0)
x = 0
for name in LEAVES:
    part = pya.Layout()
    part.read(os.path.join(GDS, name + ".gds"))
    source = part.cell(name)
    target = sheet.create_cell(name)
    target.copy_tree(source)
    box = target.bbox()
    top.insert(pya.CellInstArray(target.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    top.shapes(caption).insert(pya.Text(name, pya.Trans(x + box.width() // 2, -3000)))
    x += box.width() + 8000
sheet.write("build/gds/didt_core_leaves.gds")

# PICTURE
view = pya.LayoutView()
view.load_layout("build/gds/didt_core_leaves.gds", True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "1")
view.set_config("default-text-size", "2")
view.zoom_fit()
view.save_image(OUT, 1600, 500)
print(f"wrote {OUT}")
