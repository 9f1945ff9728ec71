# fill_frame.py -- KLayout batch helper around the kit's filler (libs.tech/klayout/tech/scripts/filler.py).
# The kit's fill macros fill only inside EdgeSeal.holes (the chip's seal ring). A tile has no seal
# ring, so before filling we add a thin EdgeSeal (39/0) frame around the layout extent, and after
# filling we remove it again: the frame is only the fill-area marker, it is not part of the tile.
#   klayout -b -r flow/fill_frame.py -rd mode=add   -rd in=X.gds -rd out=Y.gds
#   klayout -b -r flow/fill_frame.py -rd mode=strip -rd in=Y.gds -rd out=Z.gds
import klayout.db as db

ly = db.Layout()
ly.read(globals()["in"])
top = ly.top_cell()
seal = ly.layer(39, 0)
if mode == "add":
    bb = top.bbox()
    inner = db.Box(bb.left, bb.bottom, bb.right, bb.top)
    outer = inner.enlarged(1000, 1000)          # 1 um frame outside the extent (dbu 1 nm)
    frame = db.Region(outer) - db.Region(inner)
    top.shapes(seal).insert(frame)
elif mode == "strip":
    ly.clear_layer(seal)
else:
    raise SystemExit("mode must be add or strip")
ly.write(out)
