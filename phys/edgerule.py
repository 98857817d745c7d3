# Edge rule of the implant-like layers (klayout.db), derived from the hs platform cells and
# checked on our cells.
#
#   python3 phys/edgerule.py CELL_GDS CELL_NAME KIT_GDS REPORT [CELL_GDS CELL_NAME ...]
#
# Layers and their spacing rules (sky130A_mr.drc): npc.2 0.27, nsdm.1 0.38, psdm.1 0.38,
# hvtp.2 0.38, lvtn.2 0.38, nwell.2a 1.27. A neighbour abuts a cell's left/right edge with
# either of its own left/right edges (cells flip in x), so W and E are one group; rows flip in
# y and share rails, so a cell's S edge faces another cell's S edge, N faces N.
# For each kit cell, side and layer: the layer "reaches" the edge (has shapes in the 5 nm strip
# just inside it), or "stays inside" by d (its nearest shape), or is absent.
# Derived rule for our cells, per layer and side group (s = the spacing rule):
#   a shape that does not reach the edge stays at least  req  inside, where
#       req = s                         if any kit cell reaches that edge with the layer,
#       req = max(s - dmin, s/2)        else (dmin = the kit's smallest inside distance; s/2
#                                       for our cell beside its own mirror image), on the grid;
#   a shape that reaches the edge is
#       W/E: where it meets the edge (its y intervals), at y overlapping each kit cell's and
#            each given cell's intervals at the edge or at least s away from them, and at least
#            s (euclidean) from every kit shape that stays less than s inside;
#       N/S: across the whole edge (a neighbour row sits at any x offset), and no kit shape stays
#            less than s inside that edge.
# So: a layer reaches the edge or stays a full spacing rule inside it, unless no kit cell ever
# reaches it (lvtn: the kit keeps it 0.19 inside, half of lvtn.2, and so must we).
# Every given cell is checked; each is also a neighbour of the others and of itself.
# Report: the kit statistics per layer and side, the derived rule, one line per (cell, side,
# layer) "ok|BAD ...", then PASS or FAIL. Exit 0 = all cells keep the rule, 1 = not, 2 = run error.
import math
import os
import sys
import klayout.db as db
import physlib
from physlib import LAYERS

GRID = 5          # dbu
DBU = 0.001
BIG = 10 ** 7
# spacing rule of each layer: (name in the kit deck, dbu)
SPACE = {
    "npc": ("npc.2", 270),
    "nsdm": ("nsdm.1", 380),
    "psdm": ("psdm.1", 380),
    "hvtp": ("hvtp.2", 380),
    "lvtn": ("lvtn.2", 380),
    "nwell": ("nwell.2a", 1270),
}
ORDER = ["npc", "nsdm", "psdm", "hvtp", "lvtn", "nwell"]
SIDES = ["W", "E", "S", "N"]
GROUP = {"W": "WE", "E": "WE", "S": "S", "N": "N"}


def um(v):
    return "%.3f" % (v * DBU)


def on_grid_up(v):
    return -(-v // GRID) * GRID


def to_edge(bb, side):
    """Transformation putting the side's edge on x = 0 with the cell at x > 0 and the edge
    running along y from 0 to its length; and that length."""
    w, h = bb.width(), bb.height()
    t = {"W": db.Trans(db.Trans.R0, db.Vector(0, 0)),       # (x, y)
         "E": db.Trans(db.Trans.M90, db.Vector(w, 0)),      # (w - x, y)
         "S": db.Trans(db.Trans.M45, db.Vector(0, 0)),      # (y, x)
         "N": db.Trans(db.Trans.R90, db.Vector(h, 0))}[side]  # (h - y, x)
    return t * db.Trans(-bb.left, -bb.bottom), (h if side in "WE" else w)


def side_facts(r, bb, side):
    """(touch intervals along the edge, [(d, lo, hi)] of shapes not reaching it, edge length)."""
    t, length = to_edge(bb, side)
    rr = r.transformed(t)
    strip = db.Region(db.Box(-BIG, -BIG, GRID, BIG))
    touch = (rr & strip).merged()
    iv = sorted((p.bbox().bottom, p.bbox().top) for p in touch.each())
    inside = []
    for p in rr.each():
        if db.Region(p).interacting(strip).is_empty():
            b = p.bbox()
            inside.append((b.left, b.bottom, b.top))
    return iv, inside, length


def cell_facts(ly, c):
    bb, _, err = physlib.boundary(ly, c)
    if bb is None:
        return None
    if abs(ly.dbu - DBU) > 1e-9:
        raise RuntimeError("dbu %g" % ly.dbu)
    out = {}
    for layer in ORDER:
        r = physlib.layer_region(ly, c, layer)
        if r.is_empty():
            continue
        for s in SIDES:
            out[(layer, s)] = side_facts(r, bb, s)
    return out


def overlap_or_apart(a, b, c, d, s):
    return max(a, c) <= min(b, d) or max(c - b, a - d) >= s


def derive(kit):
    """Kit statistics and the derived rule per (layer, group)."""
    stats = {}      # (layer, side) -> dict
    profiles = {}   # group -> [(cell, side, intervals)] of the kit, for reaching shapes
    near = {}       # group -> [(cell, side, d, lo, hi)] kit shapes not reaching, d < s
    for layer in ORDER:
        for s in SIDES:
            stats[(layer, s)] = {"reach": 0, "inside": 0, "absent": 0, "dmin": None, "dmin_cell": "",
                                 "also": None, "also_cell": ""}
    for c in kit["cells"]:
        f = kit["facts"][c]
        for layer in ORDER:
            sp = SPACE[layer][1]
            for s in SIDES:
                st = stats[(layer, s)]
                if (layer, s) not in f:
                    st["absent"] += 1
                    continue
                iv, inside, _ = f[(layer, s)]
                g = GROUP[s]
                if iv:
                    st["reach"] += 1
                    profiles.setdefault((layer, g), []).append((c, s, iv))
                    if inside:
                        d = min(x[0] for x in inside)
                        if st["also"] is None or d < st["also"]:
                            st["also"], st["also_cell"] = d, c
                else:
                    st["inside"] += 1
                    d = min(x[0] for x in inside)
                    if st["dmin"] is None or d < st["dmin"]:
                        st["dmin"], st["dmin_cell"] = d, c
                for d, lo, hi in inside:
                    if d < sp:
                        near.setdefault((layer, g), []).append((c, s, d, lo, hi))
    rule = {}
    for layer in ORDER:
        sp = SPACE[layer][1]
        for g, members in (("WE", "WE"), ("S", "S"), ("N", "N")):
            reach = any(stats[(layer, s)]["reach"] for s in members)
            ds = [stats[(layer, s)][k] for s in members for k in ("dmin", "also")
                  if stats[(layer, s)][k] is not None]
            dmin = min(ds) if ds else None
            if reach:
                req = sp
            else:
                req = max(on_grid_up(sp // 2 + sp % 2), sp - dmin if dmin is not None else 0)
                req = on_grid_up(req)
            rule[(layer, g)] = {"req": req, "kit_reach": reach,
                                "kit_near_min": min([n[2] for n in near.get((layer, g), [])] or [None])
                                if near.get((layer, g)) else None}
    return stats, profiles, near, rule


def check_cell(name, facts, others, stats, profiles, near, rule):
    """Lines (ok, text) for one cell. others: {name: facts} of the given cells (incl. itself)."""
    lines = []
    for layer in ORDER:
        dname, sp = SPACE[layer]
        for s in SIDES:
            g = GROUP[s]
            if (layer, s) not in facts:
                lines.append((True, "%s %s.%s absent" % (name, layer, s)))
                continue
            iv, inside, length = facts[(layer, s)]
            req = rule[(layer, g)]["req"]
            why = []
            close = [x for x in inside if x[0] < req]
            if close:
                d = min(x[0] for x in close)
                if rule[(layer, g)]["kit_reach"]:
                    how = "reach the edge or stay >= %s inside, %s %s" % (um(req), dname, um(sp))
                else:
                    how = "stay >= %s inside: no kit cell reaches this edge, %s %s" % (um(req), dname, um(sp))
                why.append("a shape %s inside the edge (rule: %s)" % (um(d), how))
            if iv:
                if g == "WE":
                    theirs = list(profiles.get((layer, g), []))
                    for on, of in others.items():
                        for s2 in ("W", "E"):
                            if (layer, s2) in of and of[(layer, s2)][0]:
                                theirs.append((on, s2, of[(layer, s2)][0]))
                    bad = None
                    for c, s2, iv2 in theirs:
                        for a, b in iv:
                            for c1, d1 in iv2:
                                if not overlap_or_apart(a, b, c1, d1, sp):
                                    bad = bad or (c, s2, a, b, c1, d1)
                    if bad:
                        why.append("at the edge %s..%s, %s %s edge at %s..%s: %s apart (%s %s)" % (
                            um(bad[2]), um(bad[3]), bad[0], bad[1], um(bad[4]), um(bad[5]),
                            um(max(bad[4] - bad[3], bad[2] - bad[5])), dname, um(sp)))
                    kn = None
                    for c, s2, d, lo, hi in near.get((layer, g), []):
                        for a, b in iv:
                            gap = max(0, lo - b, a - hi)
                            dist = math.hypot(d, gap)
                            if dist < sp and (kn is None or dist < kn[0]):
                                kn = (dist, c, s2, d, lo, hi, a, b)
                    if kn:
                        why.append("at the edge %s..%s, %s %s has a shape %s inside at %s..%s: %.3f apart"
                                   % (um(kn[6]), um(kn[7]), kn[1], kn[2], um(kn[3]), um(kn[4]), um(kn[5]),
                                      kn[0] * DBU))
                else:
                    full = iv[0][0] <= 0 and iv[0][1] >= length and len(iv) == 1
                    if not full:
                        why.append("reaches the %s edge only over %s (a neighbour row sits at any offset: "
                                   "across the whole edge or not at all)"
                                   % (s, " ".join("%s..%s" % (um(a), um(b)) for a, b in iv)))
                    kn = rule[(layer, g)]["kit_near_min"]
                    if kn is not None:
                        why.append("reaches the %s edge, where kit shapes stay %s inside (< %s)"
                                   % (s, um(kn), um(sp)))
            state = ("reaches at %s" % " ".join("%s..%s" % (um(a), um(b)) for a, b in iv)) if iv else \
                "stays %s inside" % um(min(x[0] for x in inside))
            if iv and inside:
                state += ", other shapes %s inside" % um(min(x[0] for x in inside))
            lines.append((not why, "%s %s.%s %s%s" % (name, layer, s, state,
                                                     "" if not why else ": " + "; ".join(why))))
    return lines


def main(argv):
    if len(argv) < 5 or (len(argv) - 5) % 2:
        sys.stderr.write("usage: edgerule.py CELL_GDS CELL_NAME KIT_GDS REPORT [CELL_GDS CELL_NAME ...]\n")
        return 2
    cell_gds, name, kit_gds, rpt = argv[1:5]
    given = [(cell_gds, name)] + [tuple(argv[i:i + 2]) for i in range(5, len(argv), 2)]
    try:
        kl = db.Layout()
        kl.read(kit_gds)
        kit = {"cells": [], "facts": {}}
        for c in sorted(kl.each_cell(), key=lambda c: c.name):
            if not c.is_top():
                continue
            f = cell_facts(kl, c)
            if f is None:
                continue
            kit["cells"].append(c.name)
            kit["facts"][c.name] = f
        if not kit["cells"]:
            raise RuntimeError("no cell with a boundary in %s" % kit_gds)
        ours = {}
        for g, n in given:
            ly = db.Layout()
            ly.read(g)
            if not ly.has_cell(n):
                raise RuntimeError("no cell %s in %s" % (n, g))
            f = cell_facts(ly, ly.cell(n))
            if f is None:
                raise RuntimeError("%s has no boundary" % n)
            ours[n] = f
        stats, profiles, near, rule = derive(kit)
        lines = []
        for n in ours:
            lines += check_cell(n, ours[n], ours, stats, profiles, near, rule)
    except Exception as e:      # any failure is a run error (exit 2), never a verdict
        sys.stderr.write("edgerule: %s\n" % e)
        with open(rpt, "w") as f:
            f.write("edgerule: RUN FAILED: %s\n" % e)
        return 2

    bad = [t for ok, t in lines if not ok]
    with open(rpt + ".tmp", "w") as f:
        f.write("edgerule: %d kit cells of %s; W/E one group (cells flip in x), S faces S, N faces N\n"
                % (len(kit["cells"]), os.path.basename(kit_gds)))
        f.write("kit: per layer and side, cells whose layer reaches the edge / stays inside "
                "(smallest distance) / has none; 'also': smallest distance of a shape that does not "
                "reach the edge in a cell whose layer does\n")
        for layer in ORDER:
            for s in SIDES:
                st = stats[(layer, s)]
                f.write("kit %-5s %s reach %3d  inside %3d%s  absent %3d%s\n" % (
                    layer, s, st["reach"], st["inside"],
                    "" if st["dmin"] is None else " (min %s %s)" % (um(st["dmin"]), st["dmin_cell"]),
                    st["absent"],
                    "" if st["also"] is None else "  also %s %s" % (um(st["also"]), st["also_cell"])))
        f.write("rule: a shape that does not reach the edge stays >= req inside; one that reaches it "
                "must fit every neighbour's shapes at that edge (see the head of phys/edgerule.py)\n")
        for layer in ORDER:
            dname, sp = SPACE[layer]
            for g in ("WE", "S", "N"):
                r = rule[(layer, g)]
                f.write("rule %-5s %-2s req %s (%s %s)%s\n" % (
                    layer, g, um(r["req"]), dname, um(sp),
                    "" if r["kit_reach"] else "  no kit cell reaches this edge"))
        for ok, t in lines:
            f.write("%-3s %s\n" % ("ok" if ok else "BAD", t))
        f.write("%d checks, %d break the edge rule\n" % (len(lines), len(bad)))
        f.write("PASS\n" if not bad else "FAIL\n")
    os.replace(rpt + ".tmp", rpt)
    print("edgerule: %d kit cells, %d checks on %s, %d break the rule%s" % (
        len(kit["cells"]), len(lines), " ".join(ours), len(bad), "" if not bad else ": " + bad[0]))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
