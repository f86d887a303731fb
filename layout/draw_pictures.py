# ---------------------------------------------------------------------------
# draw_pictures.py   Pictures of the drawn division networks
# ---------------------------------------------------------------------------
# Reads the GDS that `signoff extract` writes from build/layout (Magic's own
# stream of the drawn cell) and draws it with the kit's layer colours. The
# pictures are only as new as the last `make layout` and `make pictures`.

import os
import sys

import klayout.lay as lay

CELLS = ["transconductor_p3", "transconductor_n3"]
WIDTH = 700

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")

for cell in CELLS:
    source = os.path.join("build", "extracted", cell + ".gds")
    if not os.path.exists(source):
        sys.exit("draw_pictures.py: missing " + source)

    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(kit)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())

    target = os.path.join("doc", cell + ".png")
    view.save_image(target, WIDTH, height)
    print("%s: %.1f x %.1f um, %d bytes" % (target, box.width(), box.height(),
                                            os.path.getsize(target)))
