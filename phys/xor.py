# XOR gate: our cell must not equal any kit cell (klayout.db).
#
#   python3 phys/xor.py CELL_GDS CELL_NAME REPORT KIT_GDS [KIT_GDS ...]
#
# Layers diff 65/20, poly 66/20, li1 67/20, met1 68/20. A kit cell is "equal" when
# the XOR of all four layers is empty with the boundary (236/0 or 235/4) lower-left corners
# aligned, in any of the orientations N, FN (mirror x), FS (mirror y), S (rotate 180).
# Cells without a boundary are aligned by their bounding box.
# Also fails when our cell has no shape on one of the four layers (a vacuous compare).
# Exit 0 = no kit cell equal; 1 = equal kit cell found or empty layer; 2 = run error.
import sys
import klayout.db as db
from physlib import boundary

LAYERS = [("diff", 65, 20), ("poly", 66, 20), ("li1", 67, 20), ("met1", 68, 20)]
ORIENT = [("N", db.Trans(0, False, 0, 0)), ("FN", db.Trans(2, True, 0, 0)),
          ("FS", db.Trans(0, True, 0, 0)), ("S", db.Trans(2, False, 0, 0))]
DBU = 0.001


def regions(layout, cell):
    """Merged regions of the four layers, in DBU units, plus the alignment box."""
    out = []
    for _, l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
        if abs(layout.dbu - DBU) > 1e-9:
            r = r.transformed(db.ICplxTrans(layout.dbu / DBU))
        r.merge()
        out.append(r)
    bb, _, _ = boundary(layout, cell)
    if bb is None:
        bb = cell.bbox()
    if abs(layout.dbu - DBU) > 1e-9:
        bb = bb.transformed(db.ICplxTrans(layout.dbu / DBU))
    return out, bb


def main(argv):
    if len(argv) < 5:
        sys.stderr.write("usage: xor.py CELL_GDS CELL_NAME REPORT KIT_GDS...\n")
        return 2
    cell_gds, name, rpt = argv[1:4]
    kits = argv[4:]
    ly = db.Layout()
    ly.read(cell_gds)
    if not ly.has_cell(name):
        sys.stderr.write("xor: no cell %s in %s\n" % (name, cell_gds))
        return 2
    ours, obb = regions(ly, ly.cell(name))
    ours = [r.moved(-obb.left, -obb.bottom) for r in ours]
    empty = [LAYERS[i][0] for i, r in enumerate(ours) if r.is_empty()]

    results = []  # (area um2, kit cell, orientation, per-layer areas)
    ncells = 0
    for path in kits:
        kl = db.Layout()
        kl.read(path)
        for kc in kl.each_cell():
            if kc.is_ghost_cell():
                continue
            regs, bb = regions(kl, kc)
            if bb.empty():
                continue
            ncells += 1
            best = None
            for oname, t in ORIENT:
                tb = bb.transformed(t)
                tt = db.Trans(-tb.left, -tb.bottom) * t
                areas = [(ours[i] ^ regs[i].transformed(tt)).area() * DBU * DBU
                         for i in range(len(LAYERS))]
                a = sum(areas)
                if best is None or a < best[0]:
                    best = (a, kc.name, oname, areas)
            results.append(best)

    results.sort(key=lambda x: (x[0], x[1]))
    equal = [r for r in results if r[0] == 0.0]
    ok = not equal and not empty and ncells > 0
    with open(rpt, "w") as f:
        f.write("xor %s against %d kit cells (%s), layers %s, orientations N FN FS S\n" % (
            name, ncells, " ".join(p.split("/")[-1] for p in kits),
            " ".join("%s %d/%d" % x for x in LAYERS)))
        if empty:
            f.write("our cell has no shapes on: %s\n" % " ".join(empty))
        f.write("equal kit cells %d\n" % len(equal))
        for r in equal:
            f.write("equal %s %s\n" % (r[1], r[2]))
        f.write("closest (area um2, cell, orientation, diff poly li1 met1):\n")
        for r in results[:5]:
            f.write("  %.6f %s %s %s\n" % (r[0], r[1], r[2], " ".join("%.6f" % a for a in r[3])))
        f.write("PASS\n" if ok else "FAIL\n")
    c = results[0] if results else None
    print("xor %s: %d equal kit cells of %d; closest %s %s %.4f um2" % (
        name, len(equal), ncells, c[1] if c else "-", c[2] if c else "-", c[0] if c else 0.0))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
