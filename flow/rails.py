# rails.py -- the drawn wires a bench needs as resistors, measured on the GDS (KLayout Python; run
# with $PYTHON_EXE):
#   rails.py ARRAY16_GDS BITCELL_GDS
# Every layer is flattened over the hierarchy and merged; a wire is the merged polygon that holds a
# probe point taken from the GDS itself (the nsrsa cell's VDD / VSS labels as each placement puts
# them, the tile's VDD / VSS pin labels, the bitcell's BL / WL labels). Along the run the polygon is
# cut into slices at its vertices; a slice's width is the cross-section of the piece that holds the
# run's centre line. Per wire:
#   length   the run from its start to its end (um)
#   width    the narrowest slice (um)
#   squares  length / width; "band 1" when a straight band of that width runs inside the polygon
#            over the whole length (then squares is an upper bound of the wire's squares)
#   sq_lo    the sum of slice length / slice width (a lower bound of the wire's squares)
# The tile's supply (the 16 NSR-SA rows, row e = even columns below the bitlines, row o = odd
# columns, flipped, above them):
#   vrail_R / grail_R   VDD / VSS rail of row R over one amplifier pitch (the narrowest width over
#                       the 8 pitch windows of the row, the longest lower bound)
#   vext_R / gext_R     the rail from the right edge of the row's last amplifier (abutment box) to
#                       the junction (the centre of the via cuts the rail ends on)
#   vstrap_R / gstrap_R the strap from the pin label down to the row's junction (the centre of the
#                       via cuts that land on the strap)
#   vstrap_top, vstrap_mid (gstrap_...)  the same strap split: pin label to row o's junction, row o's
#                       junction to row e's
#   junction cuts: every via cut from the rail's layer to the strap's layer inside the strap's
#   footprint that the rail reaches (the pads between two cut levels are left out)
# The cells' read current on its way back (VSS): every column's VSS Metal2 (the wdrv cell's VSS label
# as each write driver is placed; it runs on through the bitcells) climbs a via2-3-4 stack to the
# Metal5 strap across the write-driver row, which lands on the Metal4 VSS strap by via4 cuts (the
# write-driver junction; the Metal5 strap is the one Metal5 polygon those cuts join to the strap):
#   gstrap_mw, gstrap_we the Metal4 VSS strap from row o's junction to the write-driver junction, and
#                       from there to row e's (metal only: the two add up to gstrap_mid)
#   gwrail              the Metal5 strap between two neighbouring columns' stacks (the narrowest width
#                       over the 15 windows, the longest lower bound; the stacks stand one bitcell
#                       pitch apart)
#   gwext               the Metal5 strap from column 15's stack to the write-driver junction
#   via gwjunc          the via4 cuts of the Metal5 strap onto the Metal4 strap
#   via gwstack         one column's stack from its VSS Metal2 to the Metal5 strap (every column's
#                       the same, checked)
# The bitcell: bl_cell (BL over the cell height), wl_cell (WL over the cell width) and vss_cell (VSS
# Metal2 over the cell height), on the prBoundary 189/0 box of the cell.
# Output lines (lengths in um):
#   pitch  BITCELL_PITCH AMP_PITCH
#   amp    NAME COL ROW XLEFT XRIGHT        (one per nsrsa placement, row e / o, from the left)
#   wire   NAME LAYER LENGTH WIDTH SQUARES SQ_LO BAND
#   via    NAME VIALAYER CUTS               (one line per cut level of a junction)
# Exit 0; 2 with one "error:" line on stderr on a bad input (a file, label, polygon or via missing,
# a row that is not one rail).
import sys

import klayout.db as db

import gds_read

METAL = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}   # GDS layer -> name
LEVEL = {8: 1, 10: 2, 30: 3, 50: 4, 67: 5}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}                           # Via n: Metal n - n+1
LAYER_OF_LEVEL = {v: k for k, v in LEVEL.items()}
TEXT_DT = (25, 2, 0)          # label datatypes read
BOUNDARY = (189, 0)           # prBoundary: the abutment box


class Bad(Exception):
    pass


def um(v, dbu):
    return f"{v * dbu:.3f}"


class Flat:
    """The merged, flattened layers of one cell of a layout."""

    def __init__(self, ly, top):
        self.ly, self.top, self.cache = ly, top, {}

    def region(self, ld, merged=True):
        key = (ld, merged)
        if key not in self.cache:
            li = self.ly.find_layer(*ld)
            if li is None:
                r = db.Region()
            else:
                r = db.Region(self.top.begin_shapes_rec(li))
            if merged:
                r = r.merged()
            else:
                r.merged_semantics = False       # one polygon per drawn shape (a via cut)
            self.cache[key] = r
        return self.cache[key]

    def metal(self, layer):
        return self.region((layer, 0))

    def poly_at(self, layer, pt, what):
        hits = [p for p in self.metal(layer).each() if p.bbox().contains(pt) and p.inside(pt)]
        if len(hits) != 1:
            raise Bad(f"{what}: {len(hits)} {METAL[layer]} polygons hold the point "
                      f"({pt.x * self.ly.dbu:.3f}, {pt.y * self.ly.dbu:.3f}), expected 1")
        return hits[0]


def labels(ly, cell, name):
    """(metal layer, point) of each text NAME drawn in CELL itself on a metal's label datatypes."""
    out = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in METAL or info.datatype not in TEXT_DT:
            continue
        for s in cell.shapes(li).each():
            if s.is_text() and s.text_string == name:
                t = s.text
                out.append((info.layer, db.Point(t.x, t.y)))
    return out


def one_label(ly, cell, name):
    got = labels(ly, cell, name)
    if len(got) != 1:
        raise Bad(f"cell {cell.name}: {len(got)} labels {name} on the metal layers, expected 1")
    return got[0]


def box_of(ly, cell):
    li = ly.find_layer(*BOUNDARY)
    boxes = [] if li is None else [s.bbox() for s in cell.shapes(li).each()]
    if len(boxes) != 1:
        raise Bad(f"cell {cell.name}: {len(boxes)} prBoundary 189/0 shapes, expected 1")
    return boxes[0]


SWAP = db.Trans(db.Trans.M45)     # (x, y) -> (y, x): a vertical run becomes a horizontal one


def run(poly, horizontal, c, a, b, what, dbu):
    """The run of POLY along x (horizontal) or y from A to B on the centre line C (dbu).
    Returns (length, narrowest width, lower-bound squares, band inside, slices)."""
    if not horizontal:
        poly = poly.transformed(SWAP)
    if b < a:
        a, b = b, a
    xs = {a, b}
    for p in poly.each_point_hull():
        if a < p.x < b:
            xs.add(p.x)
    for h in range(poly.holes()):
        for p in poly.each_point_hole(h):
            if a < p.x < b:
                xs.add(p.x)
    xs = sorted(xs)
    pr = db.Region(poly)
    bb = poly.bbox()
    slices = []
    for x0, x1 in zip(xs[:-1], xs[1:]):
        xm = (x0 + x1) // 2
        cut = (pr & db.Region(db.Box(xm, bb.bottom - 1, xm + 1, bb.top + 1))).merged()
        hit = [q.bbox() for q in cut.each() if q.bbox().bottom <= c <= q.bbox().top]
        if len(hit) != 1:
            raise Bad(f"{what}: the wire does not hold its centre line at "
                      f"{'x' if horizontal else 'y'} = {xm * dbu:.3f} um")
        slices.append((x0, x1, hit[0].bottom, hit[0].top))
    if not slices:
        raise Bad(f"{what}: zero length")
    wmin = min(s[3] - s[2] for s in slices)
    sq_lo = sum((s[1] - s[0]) / (s[3] - s[2]) for s in slices)
    narrow = [s for s in slices if s[3] - s[2] == wmin][0]
    band = db.Region(db.Box(a, narrow[2], b, narrow[3])) - pr
    return b - a, wmin, sq_lo, band.is_empty(), slices


def wire_line(name, layer, length, width, sq, sq_lo, band, dbu):
    return (f"wire {name} {METAL[layer]} {um(length, dbu)} {um(width, dbu)} {sq:.4f} {sq_lo:.4f} "
            f"band {1 if band else 0}")


def junction(fl, rail_layer, rail_poly, strap_layer, strap_poly, what):
    """The via cuts from the rail to the strap inside the strap's footprint: per level (via level,
    cut count), the centre of the first level's cuts (on the rail) and of the last level's (on the
    strap)."""
    foot = db.Region(strap_poly)
    cur = db.Region(rail_poly)
    m = LEVEL[rail_layer]
    goal = LEVEL[strap_layer]
    if m == goal:
        raise Bad(f"{what}: the rail and the strap are both on {METAL[rail_layer]}")
    step = 1 if goal > m else -1
    levels, first, last = [], None, None
    while m != goal:
        n = m + step
        v = min(m, n)
        cuts = fl.region(VIA[v], merged=False).interacting(cur).interacting(foot)
        cnt = cuts.count()
        if cnt == 0:
            raise Bad(f"{what}: no Via{v} cut from {METAL[LAYER_OF_LEVEL[m]]} to "
                      f"{METAL[LAYER_OF_LEVEL[n]]} inside the strap's footprint")
        bb = cuts.bbox()
        centre = db.Point((bb.left + bb.right) // 2, (bb.bottom + bb.top) // 2)
        if first is None:
            first = centre
        last = centre
        levels.append((v, cnt))
        if n == goal:
            if not db.Region(strap_poly).interacting(cuts).count():
                raise Bad(f"{what}: the Via{v} cuts do not land on the strap")
        else:
            cur = fl.metal(LAYER_OF_LEVEL[n]).interacting(cuts)
        m = n
    return levels, first, last


def open_flat(path):
    """The GDS at PATH: its layout, top cell, database unit and flattened layers."""
    got = gds_read.load_top(path)
    if got is None:
        raise Bad(f"cannot read {path}")
    ly, top = got
    return ly, top, ly.dbu, Flat(ly, top)


def tile(path):
    ly, top, dbu, fl = open_flat(path)
    out = []

    bitcell, nsrsa = ly.cell("bitcell"), ly.cell("nsrsa")
    if bitcell is None or nsrsa is None:
        raise Bad(f"{path}: no bitcell or nsrsa cell")
    pitch_bc = box_of(ly, bitcell).width()
    nbox = box_of(ly, nsrsa)

    # the nsrsa placements: name, column, row, abutment box as placed
    amps = []
    for inst in top.each_inst():
        if inst.cell_index != nsrsa.cell_index():
            continue
        if inst.is_regular_array():
            raise Bad(f"{path}: an nsrsa array placement (expected single placements)")
        tr = inst.trans
        b = nbox.transformed(tr)
        name = inst.property(61)
        col = round(b.left / pitch_bc)
        if abs(col * pitch_bc - b.left) > 0:
            raise Bad(f"{path}: nsrsa {name} at x = {b.left * dbu:.3f} um is off the column pitch")
        if name is not None and str(name) != f"SA{col}":
            raise Bad(f"{path}: nsrsa placement {name} sits at column {col}")
        amps.append({"name": str(name) if name is not None else f"SA{col}", "col": col, "box": b, "trans": tr})
    ys = sorted({a["box"].bottom for a in amps})
    if len(ys) != 2 or len(amps) != 16:
        raise Bad(f"{path}: {len(amps)} nsrsa placements in {len(ys)} rows, expected 16 in 2")
    rows = {"e": sorted([a for a in amps if a["box"].bottom == ys[0]], key=lambda a: a["box"].left),
            "o": sorted([a for a in amps if a["box"].bottom == ys[1]], key=lambda a: a["box"].left)}
    for r, par in (("e", 0), ("o", 1)):
        if len(rows[r]) != 8 or any(a["col"] % 2 != par for a in rows[r]):
            raise Bad(f"{path}: row {r} holds columns {[a['col'] for a in rows[r]]}, expected 8 "
                      f"{'even' if par == 0 else 'odd'} ones")
    steps = {rows[r][i + 1]["box"].left - rows[r][i]["box"].left for r in rows for i in range(7)}
    if len(steps) != 1 or steps != {nbox.width()}:
        raise Bad(f"{path}: the nsrsa placements do not abut at one pitch ({sorted(steps)} dbu, "
                  f"box {nbox.width()})")
    pitch = nbox.width()
    out.append(f"pitch {um(pitch_bc, dbu)} {um(pitch, dbu)}")
    for r in ("e", "o"):
        for a in rows[r]:
            out.append(f"amp {a['name']} {a['col']} {r} {um(a['box'].left, dbu)} {um(a['box'].right, dbu)}")

    vss = {}      # the VSS strap: its polygon, layer, pin point and the rows' junction heights
    for net, key in (("VDD", "v"), ("VSS", "g")):
        pin_layer, pin_pt = one_label(ly, top, net)
        strap = fl.poly_at(pin_layer, pin_pt, f"tile pin {net}")
        lab_layer, lab_pt = one_label(ly, nsrsa, net)
        sb = strap.bbox()
        jy = {}
        for r in ("e", "o"):
            pts = [a["trans"] * lab_pt for a in rows[r]]
            if len({p.y for p in pts}) != 1:
                raise Bad(f"{path}: the {net} labels of row {r} are not on one line")
            c = pts[0].y
            rail = fl.poly_at(lab_layer, pts[0], f"{net} rail of row {r}")
            for a, p in zip(rows[r], pts):
                if not (rail.bbox().contains(p) and rail.inside(p)):
                    raise Bad(f"{path}: the {net} label of {a['name']} is not on the rail of row {r}")
            what = f"{net} junction of row {r}"
            levels, j_rail, j_strap = junction(fl, lab_layer, rail, pin_layer, strap, what)
            if not (sb.left <= j_rail.x <= sb.right):
                raise Bad(f"{what}: the junction is off the strap")
            # per amplifier pitch: the narrowest width and the longest lower bound of the 8 windows
            wmin, sq_lo, band = None, 0.0, True
            for a in rows[r]:
                _, w, lo, bd, _ = run(rail, True, c, a["box"].left, a["box"].right,
                                      f"{net} rail of row {r} over {a['name']}", dbu)
                wmin = w if wmin is None else min(wmin, w)
                sq_lo = max(sq_lo, lo)
                band = band and bd
            out.append(wire_line(f"{key}rail_{r}", lab_layer, pitch, wmin, pitch / wmin, sq_lo, band, dbu))
            x_last = rows[r][-1]["box"].right
            if j_rail.x <= x_last:
                raise Bad(f"{what}: the junction lies left of the row's last amplifier")
            ln, w, lo, bd, _ = run(rail, True, c, x_last, j_rail.x, f"{net} extension of row {r}", dbu)
            out.append(wire_line(f"{key}ext_{r}", lab_layer, ln, w, ln / w, lo, bd, dbu))
            ln, w, lo, bd, _ = run(strap, False, pin_pt.x, j_strap.y, pin_pt.y, f"{net} strap to row {r}", dbu)
            out.append(wire_line(f"{key}strap_{r}", pin_layer, ln, w, ln / w, lo, bd, dbu))
            for v, cnt in levels:
                out.append(f"via {key}junc_{r} Via{v} {cnt}")
            jy[r] = j_strap.y
        # the strap split at row o's junction (the one nearer the pin)
        if not (min(jy["e"], pin_pt.y) <= jy["o"] <= max(jy["e"], pin_pt.y)):
            raise Bad(f"{path}: the {net} junction of row o is not between the pin and row e's")
        for nm, y0, y1 in ((f"{key}strap_top", jy["o"], pin_pt.y), (f"{key}strap_mid", jy["e"], jy["o"])):
            ln, w, lo, bd, _ = run(strap, False, pin_pt.x, y0, y1, f"{net} strap {nm}", dbu)
            out.append(wire_line(nm, pin_layer, ln, w, ln / w, lo, bd, dbu))
        if net == "VSS":
            vss = {"strap": strap, "layer": pin_layer, "pin": pin_pt, "jy": jy}
    out += write_driver_vss(path, ly, top, dbu, fl, pitch_bc, vss)
    return out


def write_driver_vss(path, ly, top, dbu, fl, pitch_bc, vss):
    """The columns' VSS return through the Metal5 strap across the write-driver row (see the header)."""
    out = []
    strap, s_layer, pin_pt, jy = vss["strap"], vss["layer"], vss["pin"], vss["jy"]
    m5 = LAYER_OF_LEVEL[5]
    if LEVEL[s_layer] != 4:
        raise Bad(f"{path}: the VSS strap is on {METAL[s_layer]}, expected Metal4 (the write-driver "
                  f"strap lands on it by via4)")
    # the Metal5 strap: the one Metal5 polygon the via4 cuts on the Metal4 VSS strap join to it
    cuts = fl.region(VIA[4], merged=False).interacting(db.Region(strap))
    wstraps = list(fl.metal(m5).interacting(cuts).each())
    if len(wstraps) != 1:
        raise Bad(f"{path}: {len(wstraps)} Metal5 polygons land on the VSS strap by via4, expected 1 "
                  f"(the write-driver row's VSS strap)")
    wstrap = wstraps[0]
    levels, j_w5, j_w4 = junction(fl, m5, wstrap, s_layer, strap, "VSS write-driver junction")
    if not (strap.bbox().left <= j_w5.x <= strap.bbox().right):
        raise Bad(f"{path}: the VSS write-driver junction is off the strap")
    for v, cnt in levels:
        out.append(f"via gwjunc Via{v} {cnt}")
    # the Metal4 strap split at the write-driver junction, which lies between the rows' junctions
    if not (min(jy["e"], jy["o"]) < j_w4.y < max(jy["e"], jy["o"])):
        raise Bad(f"{path}: the VSS write-driver junction (y = {j_w4.y * dbu:.3f} um) is not between "
                  f"the NSR-SA rows' junctions")
    for nm, y0, y1 in (("gstrap_mw", j_w4.y, jy["o"]), ("gstrap_we", jy["e"], j_w4.y)):
        ln, w, lo, bd, _ = run(strap, False, pin_pt.x, y0, y1, f"VSS strap {nm}", dbu)
        out.append(wire_line(nm, s_layer, ln, w, ln / w, lo, bd, dbu))

    # every column's VSS Metal2 (the wdrv VSS label as placed) and its stack to the Metal5 strap
    wdrv = ly.cell("wdrv")
    if wdrv is None:
        raise Bad(f"{path}: no wdrv cell")
    lab_layer, lab_pt = one_label(ly, wdrv, "VSS")
    cols = []
    for inst in top.each_inst():
        if inst.cell_index != wdrv.cell_index():
            continue
        if inst.is_regular_array():
            raise Bad(f"{path}: a wdrv array placement (expected single placements)")
        p = inst.trans * lab_pt
        col = fl.poly_at(lab_layer, p, f"VSS Metal2 of write driver {inst.property(61)}")
        lv, j_col, j_top = junction(fl, lab_layer, col, m5, wstrap,
                                    f"VSS stack of write driver {inst.property(61)}")
        cols.append((j_top.x, inst.property(61), lv))
    if len(cols) != 16:
        raise Bad(f"{path}: {len(cols)} wdrv placements, expected 16")
    cols.sort(key=lambda c: c[0])
    if {tuple(c[2]) for c in cols} != {tuple(cols[0][2])}:
        raise Bad(f"{path}: the columns' VSS stacks differ in their cuts: "
                  + ", ".join(f"{c[1]} {c[2]}" for c in cols))
    steps = {b[0] - a[0] for a, b in zip(cols[:-1], cols[1:])}
    if steps != {pitch_bc}:
        raise Bad(f"{path}: the columns' VSS stacks do not stand one bitcell pitch apart "
                  f"({sorted(steps)} dbu, pitch {pitch_bc})")
    if cols[-1][1] is not None and str(cols[-1][1]) != "WD15":
        raise Bad(f"{path}: the rightmost VSS stack is {cols[-1][1]}'s, expected WD15's")
    for v, cnt in cols[0][2]:
        out.append(f"via gwstack Via{v} {cnt}")
    # the Metal5 strap between neighbouring stacks, and from column 15's to the junction
    c = j_w5.y
    wmin, sq_lo, band = None, 0.0, True
    for a, b in zip(cols[:-1], cols[1:]):
        _, w, lo, bd, _ = run(wstrap, True, c, a[0], b[0], f"VSS Metal5 strap from {a[1]} to {b[1]}", dbu)
        wmin = w if wmin is None else min(wmin, w)
        sq_lo = max(sq_lo, lo)
        band = band and bd
    out.append(wire_line("gwrail", m5, pitch_bc, wmin, pitch_bc / wmin, sq_lo, band, dbu))
    if j_w5.x <= cols[-1][0]:
        raise Bad(f"{path}: the VSS write-driver junction lies left of column 15's stack")
    ln, w, lo, bd, _ = run(wstrap, True, c, cols[-1][0], j_w5.x, "VSS Metal5 strap to the junction", dbu)
    out.append(wire_line("gwext", m5, ln, w, ln / w, lo, bd, dbu))
    return out


def bitcell(path):
    ly, top, dbu, fl = open_flat(path)
    box = box_of(ly, top)
    out = []
    for name, key, horizontal in (("BL", "bl_cell", False), ("WL", "wl_cell", True), ("VSS", "vss_cell", False)):
        layer, pt = one_label(ly, top, name)
        poly = fl.poly_at(layer, pt, f"bitcell {name}")
        if horizontal:
            ln, w, lo, bd, _ = run(poly, True, pt.y, box.left, box.right, f"bitcell {name}", dbu)
        else:
            ln, w, lo, bd, _ = run(poly, False, pt.x, box.bottom, box.top, f"bitcell {name}", dbu)
        out.append(wire_line(key, layer, ln, w, ln / w, lo, bd, dbu))
    return out


def main():
    if len(sys.argv) != 3:
        print("error: usage: rails.py ARRAY16_GDS BITCELL_GDS", file=sys.stderr)
        return 2
    try:
        lines = tile(sys.argv[1]) + bitcell(sys.argv[2])
    except Bad as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
