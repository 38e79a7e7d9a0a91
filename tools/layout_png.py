"""Draw the drawn oscillator core as a small PNG (doc/img/vco_core_layout.png).

Reads the GDS that `make layout` writes (build/layout/vco_core.gds) with KLayout's Python
module and the kit's layer colours, and titles the picture with the commit of the layout script
it was drawn from. This script generated doc/img/vco_core_layout.png.
Run with $PYTHON_EXE (it has the klayout module):
    $PYTHON_EXE tools/layout_png.py [GDS] [PNG] [TITLE]
"""
import os
import subprocess
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/vco_core_layout.png"
if len(sys.argv) > 3:
    title = sys.argv[3]
else:
    rev = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/vco_core.tcl"],
                         capture_output=True, text=True, check=True).stdout.strip()
    title = f"vco_core (make layout, layout/vco_core.tcl at commit {rev})"
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
# the title as a ruler's label just above the cell
box = view.cellview(0).cell.dbbox()
ant = lay.Annotation()
ant.p1 = ant.p2 = db.DPoint(box.left, box.top + 0.04 * box.height())
ant.fmt = title
ant.style = lay.Annotation.StyleLine
ant.outline = lay.Annotation.OutlineDiag
ant.main_position = lay.Annotation.PosLeft if hasattr(lay.Annotation, "PosLeft") else 0
view.insert_annotation(ant)
view.zoom_box(box.enlarged(0.03 * box.width(), 0.08 * box.height()))
view.save_image(png, 760, 800)
print(f"wrote {png} ({os.path.getsize(png)} bytes): {title}")
