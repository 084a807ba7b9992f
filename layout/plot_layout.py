# Writes doc/layout_CELL.png for each drawn core cell, from the GDS in build/gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["vouchop_chopper", "vouchop_stage1", "vouchop_trimdac"]
GDS_DIR = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
DOC_DIR = sys.argv[2] if len(sys.argv) > 2 else "doc"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                "sg13g2.lyp")

missing = []
for cell in CELLS:
    gds = os.path.join(GDS_DIR, cell + ".gds")
    if not os.path.exists(gds):
        missing.append(gds)
        continue
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    # The size follows the cell's aspect ratio, so that small cells are not mostly border.
    box = view.active_cellview().cell.dbbox()
    scale = 900 / max(box.width(), box.height(), 1e-3)
    width = max(200, int(box.width() * scale))
    height = max(200, int(box.height() * scale))
    path = os.path.join(DOC_DIR, f"layout_{cell}.png")
    view.save_image_with_options(path, width, height, 0, 0, 0, db.DBox(), False)
    print(f"plot_layout: wrote {path}, {box.width():.1f} x {box.height():.1f} um")

if missing:
    sys.exit("plot_layout: not there: " + ", ".join(missing))
