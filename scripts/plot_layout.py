"""Layout picture of the drawn conversion stage"""

import os
import sys

import pya

# KLayout passes the file names in as globals with -rd
SOURCE = globals().get("gds", "build/core/tac_integrator.gds")
TARGET = globals().get("png", "doc/plots/tac_integrator_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 700

if not os.path.isfile(SOURCE) or os.path.getsize(SOURCE) == 0:
    print(f"plot_layout: {SOURCE} is missing; run make core first")
    sys.exit(1)

print(f"plot_layout: reading {SOURCE}")
view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(LAYERS)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# keep the aspect ratio of the cell
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(TARGET, WIDTH, height, 0, 0, 0, box, False)
print(f"plot_layout: wrote {TARGET} ({os.path.getsize(TARGET) // 1024} kB)")
