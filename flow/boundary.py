# boundary.py -- KLayout batch helper for the abutment box (prBoundary) of the GDS Magic writes.
# Magic's cifoutput writes a cell's FIXED_BBOX (the abutment box, the tiling pitch) only as 189/4;
# the kit's prBoundary is 189/0 (the LEF SIZE and the tiling pitch are this box).
#   klayout -b -r flow/boundary.py -rd mode=add     -rd in=X.gds -rd out=Y.gds
#       every cell of X gets one 189/0 box equal to its 189/4 box (a cell without exactly one
#       189/4 box stops with one line, exit 2); any 189/0 shape already there is replaced
#   klayout -b -r flow/boundary.py -rd mode=measure -rd in=X.gds
#       prints, in um, per cell:  CELL name top(0|1) | BOX0 name x1 y1 x2 y2 (each 189/0 shape,
#       its bbox; POLY0 for a shape that is not a box) | BOX4 name x1 y1 x2 y2 | DRAWN name x1 y1
#       x2 y2 (extent over every layer but 189, subcells included; DRAWN name none if empty);
#       per placement of a subcell:  INST parent child trans bx1 by1 bx2 by2 dx1 dy1 dx2 dy2
#       (the child's 189/0 box, else its 189/4 box, and its drawn extent, both as placed)
#   klayout -b -r flow/boundary.py -rd mode=widen -rd cell=C -rd dx=0.01 -rd in=X.gds -rd out=Y.gds
#       planted fault: the 189/0 box of cell C made DX um wider (to the right)
#   klayout -b -r flow/boundary.py -rd mode=shift -rd cell=C -rd dx=0.01 -rd in=X.gds -rd out=Y.gds
#       planted fault: the first placement of C in the top cell moved DX um to the right
import sys
import klayout.db as db

def die(msg):
    print("error: " + msg, file=sys.stderr)
    sys.exit(2)

arg = globals()
for k in ("mode", "in"):
    if k not in arg:
        die("boundary.py: -rd %s=... missing" % k)
ly = db.Layout()
try:
    ly.read(arg["in"])
except Exception as e:
    die("cannot read %s: %s" % (arg["in"], str(e).splitlines()[0]))
l0 = ly.layer(189, 0)
l4 = ly.layer(189, 4)
um = ly.dbu

def boxes(cell, li):
    return [s.bbox() for s in cell.shapes(li).each()]

def drawn(cell):
    bb = db.Box()
    for li in ly.layer_indexes():
        if ly.get_info(li).layer != 189:
            bb += cell.bbox(li)
    return bb

def fmt(b):
    return "%.3f %.3f %.3f %.3f" % (b.left * um, b.bottom * um, b.right * um, b.top * um)

def write():
    if "out" not in arg:
        die("boundary.py: -rd out=... missing")
    ly.write(arg["out"])

mode = arg["mode"]
if mode == "add":
    for c in ly.each_cell():
        b4 = boxes(c, l4)
        if len(b4) != 1:
            die("%s: cell %s has %d abutment boxes on 189/4 (want one: Magic FIXED_BBOX)" % (arg["in"], c.name, len(b4)))
        c.shapes(l0).clear()
        c.shapes(l0).insert(b4[0])
    write()
elif mode == "measure":
    tops = [c.cell_index() for c in ly.top_cells()]
    for c in ly.each_cell():
        print("CELL %s %d" % (c.name, 1 if c.cell_index() in tops else 0))
        for s in c.shapes(l0).each():
            print("%s %s %s" % ("BOX0" if s.is_box() or (s.is_polygon() and s.polygon.is_box()) else "POLY0", c.name, fmt(s.bbox())))
        for b in boxes(c, l4):
            print("BOX4 %s %s" % (c.name, fmt(b)))
        d = drawn(c)
        print("DRAWN %s %s" % (c.name, fmt(d) if not d.empty() else "none"))
    for c in ly.each_cell():
        for inst in c.each_inst():
            ch = inst.cell
            b = boxes(ch, l0) or boxes(ch, l4)
            d = drawn(ch)
            for t in inst.cell_inst.each_cplx_trans():
                tr = "%s%d" % ("M" if t.is_mirror() else "R", int(round(t.angle)))
                bs = fmt(b[0].transformed(t)) if b else "- - - -"
                ds = fmt(d.transformed(t)) if not d.empty() else "- - - -"
                print("INST %s %s %s %s %s" % (c.name, ch.name, tr, bs, ds))
elif mode in ("widen", "shift"):
    if not ly.has_cell(arg.get("cell", "")):
        die("%s: no cell %s" % (arg["in"], arg.get("cell", "")))
    dx = int(round(float(arg.get("dx", "0.01")) / um))
    c = ly.cell(arg["cell"])
    if mode == "widen":
        b0 = boxes(c, l0)
        if len(b0) != 1:
            die("%s: cell %s has %d boxes on 189/0" % (arg["in"], c.name, len(b0)))
        c.shapes(l0).clear()
        c.shapes(l0).insert(db.Box(b0[0].left, b0[0].bottom, b0[0].right + dx, b0[0].top))
    else:
        top = ly.top_cell()
        insts = [i for i in top.each_inst() if i.cell_index == c.cell_index()]
        if not insts:
            die("%s: no placement of %s in %s" % (arg["in"], c.name, top.name))
        insts[0].transform(db.Trans(dx, 0))
    write()
else:
    die("boundary.py: mode must be add, measure, widen or shift")
