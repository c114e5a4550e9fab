# Makes doc/figures/cdac_layout.png, the datasheet's picture of the DAC array, from
# build/gds/cdac.gds (make layout first). Runs under $PYTHON_EXE, which has the klayout module.
import os
import pathlib

import klayout.db as db
import klayout.lay as lay

SHOWN = {(69, 20), (70, 20), (89, 44), (71, 20)}

layout = db.Layout()
layout.read("build/gds/cdac.gds")
top = layout.top_cell()

# lay the column on its side so that the figure is wide
top.transform(db.Trans(db.Trans.R90))
rotated = pathlib.Path("build/gds/cdac_rotated.gds")
layout.write(str(rotated))

view = lay.LayoutView()
view.load_layout(str(rotated), True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

output = pathlib.Path("doc/figures/cdac_layout.png")
output.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(output), 1600, 260)
print(f"wrote {output}")
