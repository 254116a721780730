# Drawn core picture
# Run as: klayout -zz -r tools/plot_core.py -rd folder=build/gds -rd out=doc/plots/core.png

import os
import tempfile

import pya

CELLS = ["esd_secondary", "input_mux", "comparator", "trim_dac"]
GAP = 5.0
WIDTH = 900
HEIGHT = 420

# gather the drawn cells side by side
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("cotter_core")
x = 0.0
for name in CELLS:
    path = os.path.join(folder, f"{name}.gds")
    if not os.path.exists(path):
        raise RuntimeError(f"plot_core: no {path}; run make gds first")
    source = pya.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    box = cell.dbbox()
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    print(f"plot_core: {name} {box.width():.1f} um x {box.height():.1f} um")
    x += box.width() + GAP

# render with the kit's layer colours
view = pya.LayoutView()
with tempfile.TemporaryDirectory() as scratch:
    path = os.path.join(scratch, "cotter_core.gds")
    layout.write(path)
    view.load_layout(path, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(out, WIDTH, HEIGHT)
print(f"plot_core: wrote {out}")
