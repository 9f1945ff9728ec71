# gap.py -- the gap between two shapes of one layer in a GDS (KLayout Python; run with $PYTHON_EXE).
#   gap.py GDS LAYER DATATYPE X1 Y1 X2 Y2 [--top CELL]
# The layer is merged over the whole hierarchy; the polygon holding point (X1, Y1) and the one
# holding (X2, Y2) (microns) must each be found once and be two different polygons. Prints
# "gap D" (microns, the Euclidean distance between the two polygons' edges) and exits 0;
# exit 2 when the file, the top cell or a polygon at a point is missing, or both points lie in
# one polygon. Used by the planted spacing faults (faults/*_spacing*.tcl) to state the gap that
# their Magic edit really produced in the GDS the DRC reads.
import argparse
import math
import sys

import klayout.db as db

import gds_read


def seg_dist(a, b, c, d):
    """Distance between the segments a-b and c-d (integer points; 0 when they cross or touch)."""
    def pt_seg(p, s, t):
        dx, dy = t.x - s.x, t.y - s.y
        if dx == 0 and dy == 0:
            return math.hypot(p.x - s.x, p.y - s.y)
        u = max(0.0, min(1.0, ((p.x - s.x) * dx + (p.y - s.y) * dy) / float(dx * dx + dy * dy)))
        return math.hypot(p.x - (s.x + u * dx), p.y - (s.y + u * dy))

    def orient(p, q, r):
        v = (q.x - p.x) * (r.y - p.y) - (q.y - p.y) * (r.x - p.x)
        return (v > 0) - (v < 0)

    o1, o2, o3, o4 = orient(a, b, c), orient(a, b, d), orient(c, d, a), orient(c, d, b)
    if o1 != o2 and o3 != o4 and 0 not in (o1, o2, o3, o4):
        return 0.0
    return min(pt_seg(a, c, d), pt_seg(b, c, d), pt_seg(c, a, b), pt_seg(d, a, b))


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("layer", type=int)
    ap.add_argument("datatype", type=int)
    ap.add_argument("coords", type=float, nargs=4)
    ap.add_argument("--top")
    a = ap.parse_args()
    got = gds_read.load_top(a.gds, a.top)
    if got is None:
        return 2
    ly, top = got
    li = ly.find_layer(a.layer, a.datatype)
    if li is None:
        print(f"error: no layer {a.layer}/{a.datatype} in {a.gds}", file=sys.stderr)
        return 2
    dbu = ly.dbu
    reg = db.Region(top.begin_shapes_rec(li))
    reg.merge()
    found = []
    for x, y in ((a.coords[0], a.coords[1]), (a.coords[2], a.coords[3])):
        p = db.Point(int(round(x / dbu)), int(round(y / dbu)))
        hits = [q for q in reg.interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).each()]
        if len(hits) != 1:
            print(f"error: {len(hits)} polygons of {a.layer}/{a.datatype} at ({x}, {y})", file=sys.stderr)
            return 2
        found.append(hits[0])
    if found[0] == found[1]:
        print("error: both points lie in one polygon (no gap)", file=sys.stderr)
        return 2
    d = min(seg_dist(e.p1, e.p2, f.p1, f.p2) for e in found[0].each_edge() for f in found[1].each_edge())
    print(f"gap {d * dbu:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
