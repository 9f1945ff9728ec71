# render_gds.py -- PNG of a GDS top cell with the kit's layer colours (KLayout batch, no display).
#   klayout -zz -r flow/render_gds.py -rd gds=build/array16/array16.gds -rd out=build/plots/array16.png
# optional: -rd lyp=FILE (default: the kit's sg13g2.lyp), -rd width=PIXELS (default 1600)
import os
import klayout.db as db
import klayout.lay as lay

g = globals()
width = int(g.get("width", 1600))
lyp = g.get("lyp") or os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
bb = view.active_cellview().cell.dbbox()
height = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
view.save_image_with_options(out, width, height, 0, 0, 0, db.DBox(), False)
print("wrote %s (%d x %d)" % (out, width, height))
