# Run from the repository root after make drawn: klayout -zz -r doc/layout_png.py
import os
import subprocess

import pya

PDK = os.environ["PDK_ROOT"] + "/sky130A/libs.tech"
CELLS = ["gm", "bias"]

# Magic writes each cell's GDS next to its .mag.
tcl = "build/layout/png.tcl"
with open(tcl, "w") as f:
    f.write("cd build/layout\n")
    for cell in CELLS:
        f.write(f"load {cell}\ngds write {cell}.gds\n")
    f.write("quit -noprompt\n")
subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", PDK + "/magic/sky130A.magicrc", tcl],
               check=True, stdout=subprocess.DEVNULL)

for cell in CELLS:
    view = pya.LayoutView()
    view.load_layout(f"build/layout/{cell}.gds", True)
    view.load_layer_props(PDK + "/klayout/tech/sky130A.lyp")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    width = 1000
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(1, 1))
    view.save_image(f"doc/layout_{cell}.png", width, height)
    print(f"doc/layout_{cell}.png: {box.width():.1f} x {box.height():.1f} um, "
          f"{os.path.getsize(f'doc/layout_{cell}.png') // 1024} kB")
