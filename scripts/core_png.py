import os
import sys

try:
    import pya as db
    lay = db
except ImportError:
    import klayout.db as db
    import klayout.lay as lay

gds = globals().get("gds") or sys.argv[1]
png = globals().get("png") or sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1100)
