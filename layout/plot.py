# Makes doc/figures/CELL_layout.png, the datasheet's pictures of the drawn blocks, from
# build/gds/CELL.gds (make layout first). Runs under $PYTHON_EXE, which has the klayout
# module: `$PYTHON_EXE layout/plot.py cdac preamp ...`.
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# the array shows its plates and wiring, the others their devices too
ARRAY_LAYERS = {(69, 20), (70, 20), (89, 44), (71, 20)}
BLOCK_LAYERS = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20),
                (69, 20), (70, 20), (89, 44)}
ARRAY_LONG_SIDE = 1600
BLOCK_LONG_SIDE = 700


def plot(cell):
    layout = db.Layout()
    layout.read(f"build/gds/{cell}.gds")
    top = layout.top_cell()
    box = top.dbbox()

    # lay a tall block on its side so that the figure is wide
    if box.height() > 2 * box.width():
        top.transform(db.Trans(db.Trans.R90))
        box = top.dbbox()
    flat = pathlib.Path(f"build/gds/{cell}_plot.gds")
    layout.write(str(flat))

    view = lay.LayoutView()
    view.load_layout(str(flat), True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    shown = ARRAY_LAYERS if cell == "cdac" else BLOCK_LAYERS
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in shown
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    long_side = ARRAY_LONG_SIDE if cell == "cdac" else BLOCK_LONG_SIDE
    width = long_side if box.width() >= box.height() else round(long_side * box.width() / box.height())
    height = round(width * box.height() / box.width())
    output = pathlib.Path(f"doc/figures/{cell}_layout.png")
    output.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(output), width, max(height, 100))
    print(f"wrote {output}")


for name in sys.argv[1:] or ["cdac"]:
    plot(name)
