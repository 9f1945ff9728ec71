# guardring.py -- guard-ring check on an SG13G2 GDS (KLayout Python; run with $PYTHON_EXE).
#   guardring.py GDS [--top CELL] [--vss VSS] [--vdd VDD] [--out REPORT]
# Every MOS active region (Activ polygon under a gate) must lie inside a hole of one closed tie
# ring: a p+ substrate tie (Activ & pSD outside NWell) on the VSS net, or an n+ well tie
# (Activ in NWell without pSD) on the VDD net. "Closed" is geometric: the MOS region must be
# inside a hole of the merged tie polygon (a ring with a gap has no hole). The net of a ring is
# found by extraction (tie - Cont - Metal1 - Via1 - ... - TopMetal1 and the text labels).
# Exit 0: every MOS region enclosed by a supply-tied ring; 1: some region is not; 2: bad input.
import argparse
import sys

import klayout.db as db

import gds_read

GDS = {  # SG13G2 layer/datatype
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
}
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]   # Metal1..Metal5, TopMetal1
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0)]             # Via1..Via4, TopVia1
TEXT_DT = (25, 2, 0)                                              # label datatypes to read


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("--top")
    ap.add_argument("--vss", default="VSS")
    ap.add_argument("--vdd", default="VDD")
    ap.add_argument("--out")
    a = ap.parse_args()

    got = gds_read.load_top(a.gds, a.top)
    if got is None:
        return 2
    ly, top = got
    dbu = ly.dbu

    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))

    def lay(name, ld):
        return l2n.make_layer(ly.layer(*ld), name)

    activ = lay("activ", GDS["Activ"])
    poly = lay("poly", GDS["GatPoly"])
    cont = lay("cont", GDS["Cont"])
    psd = lay("psd", GDS["pSD"])
    nwell = lay("nwell", GDS["NWell"])
    metals = [lay(f"m{i}", ld) for i, ld in enumerate(METALS)]
    vias = [lay(f"v{i}", ld) for i, ld in enumerate(VIAS)]

    mos = activ.interacting(poly & activ)          # active regions carrying a gate
    tie = activ.not_interacting(poly)              # active without a gate: taps / ties
    ptie = (tie & psd) - nwell
    ntie = (tie & nwell) - psd
    l2n.register(ptie, "ptie")
    l2n.register(ntie, "ntie")

    for lyr in [ptie, ntie, cont] + metals + vias:
        l2n.connect(lyr)                          # intra-layer connectivity
    l2n.connect(ptie, cont)
    l2n.connect(ntie, cont)
    l2n.connect(cont, metals[0])
    for i, v in enumerate(vias):
        l2n.connect(metals[i], v)
        l2n.connect(v, metals[i + 1])
    for i, (ln, _) in enumerate(METALS):
        for dt in TEXT_DT:
            li = ly.find_layer(ln, dt)
            if li is not None:
                t = l2n.make_text_layer(li, f"t{i}_{dt}")
                l2n.connect(metals[i], t)
    l2n.extract_netlist()

    # rings: merged tie polygons, each with its net (probed at a contact inside it)
    rings = []
    for kind, reg, want in (("p+", ptie, a.vss), ("n+", ntie, a.vdd)):
        for p in reg.merged().each():
            inside = cont.interacting(db.Region(p))
            net = None
            for c in inside.each():
                b = c.bbox().center()
                net = l2n.probe_net(reg, db.DPoint(b.x * dbu, b.y * dbu))
                if net is not None:
                    break
            name = net.expanded_name() if net is not None else None
            holes = [db.Polygon(list(p.each_point_hole(h))) for h in range(p.holes())]
            rings.append({"kind": kind, "poly": p, "holes": holes, "net": name, "want": want})

    lines = [f"# guard-ring check of {a.gds} (top {top.name})",
             f"# tie polygons: {sum(r['kind'] == 'p+' for r in rings)} p+ (want {a.vss}), "
             f"{sum(r['kind'] == 'n+' for r in rings)} n+ in NWell (want {a.vdd})"]
    for r in rings:
        bb = r["poly"].bbox()
        lines.append(f"tie {r['kind']} net={r['net']} holes={len(r['holes'])} bbox="
                     f"({bb.left*dbu:.2f},{bb.bottom*dbu:.2f})-({bb.right*dbu:.2f},{bb.top*dbu:.2f})")
    nbad = 0
    nmos = 0
    for p in mos.merged().each():
        nmos += 1
        rp = db.Region(p)
        kind = "pMOS" if not (rp & nwell).is_empty() else "nMOS"
        ok_by = None
        enclosed_wrong_net = None
        for r in rings:
            for h in r["holes"]:
                if (rp - db.Region(h)).is_empty():
                    if r["net"] == r["want"]:
                        ok_by = r
                    else:
                        enclosed_wrong_net = r
                    break
            if ok_by:
                break
        bb = p.bbox()
        where = f"({bb.left*dbu:.2f},{bb.bottom*dbu:.2f})-({bb.right*dbu:.2f},{bb.top*dbu:.2f})"
        if ok_by:
            lines.append(f"ok   {kind} active {where} inside closed {ok_by['kind']} ring on {ok_by['net']}")
        else:
            nbad += 1
            why = "no closed tie ring around it"
            if enclosed_wrong_net:
                why = (f"enclosed by a {enclosed_wrong_net['kind']} ring on net "
                       f"{enclosed_wrong_net['net']}, not {enclosed_wrong_net['want']}")
            lines.append(f"FAIL {kind} active {where}: {why}")
    if nmos == 0:
        lines.append("FAIL no MOS active region found")
        nbad = 1
    lines.append(f"{top.name} guardring_mos_regions {nmos}")
    lines.append(f"{top.name} guardring_failures {nbad}")
    text = "\n".join(lines) + "\n"
    if a.out:
        with open(a.out, "w") as f:
            f.write(text)
    sys.stdout.write(text)
    return 1 if nbad else 0


if __name__ == "__main__":
    sys.exit(main())
