# Row-template check (klayout.db): a cell's rails, nwell, implant edges, everything past its
# boundary and the boundary itself must be those of the hs row, read from the platform GDS.
#
#   python3 phys/rowcheck.py CELL_GDS CELL_NAME KIT_GDS REPORT
#
# The hs row template is read from the kit's tap (one site wide) and inv_1 (a logic cell);
# the two must agree on every figure below (else: run error, exit 2). Figures, all exact
# (coordinates are on the 5 nm grid; a 5 nm difference fails):
#   boundary     236/0 or 235/4 box starts at 0,0; height = hs height; width a whole number
#                of sites; areaid.sc (81/4) = the boundary box
#   rails        met1 and li1, VGND (y = 0) and VPWR (y = height): the y interval over which
#                the layer covers the whole cell width (0..W) around the rail's centre line.
#                Straps joining a rail do not count; a rail narrowed anywhere does.
#   nwell        one box; its four edges (left/right relative to 0 and W)
#   outside      for every drawn layer, the part past the boundary on each side (S, N, W, E;
#                corners belong to S and N) = the hs part: the tap's, its middle repeated per
#                site (mcons on the rails), its W and E parts kept at the cell's edges
#                hvtp, which no hs cell draws, is an implant over the pfets: where it reaches an
#                edge it must go on past it exactly as psdm does (past the top edge by 0.19, not
#                past the side edges), so that hvtp corners of cells in rows sharing VPWR overlap
#                rather than touch at a point (hvtp.1).
#   implants     nsdm and psdm where they meet the left and right edges (the 5 nm strip just
#                inside): the y intervals of inv_1 (a logic cell: nsdm -0.19..1.66, psdm 1.66..3.52)
# Report: one line per figure "ok|BAD NAME hs-value cell-value", then PASS or FAIL.
# Exit 0 = all figures match, 1 = a figure differs, 2 = run error.
import sys
import klayout.db as db
import physlib
from physlib import LAYERS

TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"     # one site: rails, nwell, what lies past the edges
LOGIC = "sky130_fd_sc_hs__inv_1"           # a logic cell: implant edges
GRID = 5                                   # dbu (5 nm)
DBU = 0.001
BIG = 10 ** 7
NOT_MASKS = {LAYERS["boundary"], LAYERS["prBoundary"], LAYERS["areaid.sc"]}
NOT_DRAWN_PURPOSES = {5, 16}               # labels and pins: not mask shapes
RAILS = [("met1", "VGND", False), ("met1", "VPWR", True), ("li1", "VGND", False), ("li1", "VPWR", True)]
EDGE_IMPLANTS = ["nsdm", "psdm"]
# a layer no hs cell draws, and the hs implant whose row template it takes where it reaches an edge
IMPLANT_OF = {LAYERS["hvtp"]: LAYERS["psdm"]}
NAMES = {v: k for k, v in LAYERS.items()}


class RunError(Exception):
    pass


def um(v):
    return "%.3f" % (v * DBU)


def box_text(b):
    return "none" if b is None else "%s..%s x %s..%s" % (um(b.left), um(b.right), um(b.bottom), um(b.top))


def drawn_layers(layout, cell):
    """(l, d) of every mask layer with shapes in cell."""
    out = set()
    for li in layout.layer_indices():
        info = layout.get_info(li)
        key = (info.layer, info.datatype)
        if key in NOT_MASKS or info.datatype in NOT_DRAWN_PURPOSES:
            continue
        if not db.Region(cell.begin_shapes_rec(li)).is_empty():
            out.add(key)
    return out


def region(layout, cell, key):
    li = layout.find_layer(*key)
    if li is None:
        return db.Region()
    r = db.Region(cell.begin_shapes_rec(li))
    if abs(layout.dbu - DBU) > 1e-9:
        r = r.transformed(db.ICplxTrans(layout.dbu / DBU))
    return r.merged()


def sides(w, h):
    """The four bands past a w x h boundary at 0,0 (corners in S and N)."""
    return {"S": db.Box(-BIG, -BIG, BIG, 0), "N": db.Box(-BIG, h, BIG, BIG),
            "W": db.Box(-BIG, 0, 0, h), "E": db.Box(w, 0, BIG, h)}


def outside(r, w, h):
    out = r - db.Region(db.Box(0, 0, w, h))
    return {s: (out & db.Region(b)).merged() for s, b in sides(w, h).items()}


def stretch(tap_out, site, w, h):
    """The tap's outside parts for a cell w wide: W/E parts kept at the edges, the part over
    the site (0..site) repeated once per site."""
    n = w // site
    res = {}
    for s, part in tap_out.items():
        left = part & db.Region(db.Box(-BIG, -BIG, 0, BIG))
        right = (part & db.Region(db.Box(site, -BIG, BIG, BIG))).moved(w - site, 0)
        mid = part & db.Region(db.Box(0, -BIG, site, BIG))
        r = left + right
        for k in range(n):
            r += mid.moved(k * site, 0)
        res[s] = r.merged()
    return res


def rail_span(r, w, yc, reach=1000):
    """(lo, hi): the y interval around yc over which r covers x = 0..w entirely, or None."""
    holes = db.Region(db.Box(0, yc - reach, w, yc + reach)) - r
    lo, hi = yc - reach, yc + reach
    for p in holes.each():
        b = p.bbox()      # a hole's y range is its bbox's: no full-width cover inside it
        if b.bottom < yc < b.top:
            return None
        if b.top <= yc:
            lo = max(lo, b.top)
        if b.bottom >= yc:
            hi = min(hi, b.bottom)
    if lo == hi:
        return None
    return lo, hi


def reaches(r, w, h):
    """Per side, the band across the edge (and beyond) over the stretch where r reaches it
    (r in the 5 nm strip just inside the edge)."""
    strips = {"S": db.Box(0, 0, w, GRID), "N": db.Box(0, h - GRID, w, h),
              "W": db.Box(0, 0, GRID, h), "E": db.Box(w - GRID, 0, w, h)}
    out = {}
    for s, b in strips.items():
        band = db.Region()
        for p in (r & db.Region(b)).merged().each():
            pb = p.bbox()
            band.insert(db.Box(pb.left, -BIG, pb.right, BIG) if s in "SN" else db.Box(-BIG, pb.bottom, BIG, pb.top))
        out[s] = band
    return out


def edge_profile(r, w, side):
    """y intervals of r in the 5 nm strip just inside the left (W) or right (E) edge."""
    x1 = 0 if side == "W" else w - GRID
    strip = r & db.Region(db.Box(x1, -BIG, x1 + GRID, BIG))
    return sorted((p.bbox().bottom, p.bbox().top) for p in strip.merged().each())


def profile_text(iv):
    return "none" if not iv else " ".join("%s..%s" % (um(a), um(b)) for a, b in iv)


def read_cell(path, name):
    ly = db.Layout()
    ly.read(path)
    if not ly.has_cell(name):
        raise RunError("no cell %s in %s" % (name, path))
    c = ly.cell(name)
    bb, layers, err = physlib.boundary(ly, c)
    if bb is None:
        raise RunError("%s: %s" % (name, err))
    if abs(ly.dbu - DBU) > 1e-9:
        bb = bb.transformed(db.ICplxTrans(ly.dbu / DBU))
    return ly, c, bb, layers


def measure(ly, c, bb):
    """Every figure of one cell, coordinates relative to its boundary's lower left."""
    t = db.Trans(-bb.left, -bb.bottom)
    w, h = bb.width(), bb.height()
    regs = {k: region(ly, c, k).transformed(t) for k in drawn_layers(ly, c)}
    f = {"w": w, "h": h, "regs": regs}
    f["rails"] = {}
    for layer, net, top in RAILS:
        r = regs.get(LAYERS[layer], db.Region())
        f["rails"][(layer, net)] = rail_span(r, w, h if top else 0)
    nw = regs.get(LAYERS["nwell"], db.Region())
    f["nwell_box"] = None if nw.is_empty() else nw.bbox()
    f["nwell_one_box"] = nw.count() == 1 and nw.area() == nw.bbox().area()
    f["outside"] = {k: outside(r, w, h) for k, r in regs.items()}
    f["profiles"] = {}
    for layer in EDGE_IMPLANTS:
        r = regs.get(LAYERS[layer], db.Region())
        for s in ("W", "E"):
            f["profiles"][(layer, s)] = edge_profile(r, w, s)
    area = region(ly, c, LAYERS["areaid.sc"]).transformed(t)
    f["areaid_is_boundary"] = area.count() == 1 and area.area() == w * h and area.bbox() == db.Box(0, 0, w, h)
    return f


def nwell_edges(b, w):
    """left/right relative to 0 and W, bottom, top; None if no nwell."""
    if b is None:
        return None
    return {"left": b.left, "right": b.right - w, "bottom": b.bottom, "top": b.top}


def template(kit):
    tl, tc, tbb, _ = read_cell(kit, TAP)
    il, ic, ibb, _ = read_cell(kit, LOGIC)
    tap = measure(tl, tc, tbb)
    inv = measure(il, ic, ibb)
    site, h = tap["w"], tap["h"]
    if inv["h"] != h or inv["w"] % site:
        raise RunError("kit row template: %s is %s x %s, %s is %s x %s" % (
            TAP, um(site), um(h), LOGIC, um(inv["w"]), um(inv["h"])))
    for k in tap["rails"]:
        if tap["rails"][k] != inv["rails"][k] or tap["rails"][k] is None:
            raise RunError("kit row template: %s %s rail differs between tap and inv_1" % k)
    if not (tap["nwell_one_box"] and inv["nwell_one_box"]) or \
            nwell_edges(tap["nwell_box"], site) != nwell_edges(inv["nwell_box"], inv["w"]):
        raise RunError("kit row template: nwell differs between tap and inv_1")
    if not (tap["areaid_is_boundary"] and inv["areaid_is_boundary"]):
        raise RunError("kit row template: areaid.sc is not the boundary box")
    tap_out = tap["outside"]
    layers = set(tap_out) | set(inv["outside"])
    for k in layers:
        want = stretch(tap_out.get(k, outside(db.Region(), site, h)), site, inv["w"], h)
        got = inv["outside"].get(k, outside(db.Region(), inv["w"], h))
        for s in want:
            if not (want[s] ^ got[s]).is_empty():
                raise RunError("kit row template: what lies past the %s edge on %s differs between "
                               "tap and inv_1" % (s, NAMES.get(k, "%d/%d" % k)))
    return {"site": site, "h": h, "tap": tap, "inv": inv}


def check(cell_gds, name, kit):
    tpl = template(kit)
    ly, c, bb, blayers = read_cell(cell_gds, name)
    site, H = tpl["site"], tpl["h"]
    cell = measure(ly, c, bb)
    w, h = cell["w"], cell["h"]
    rows = []   # (ok, figure, hs, cell)

    def fig(ok, what, hs, ours):
        rows.append((ok, what, hs, ours))

    # boundary
    fig(bb.left == 0 and bb.bottom == 0, "boundary.origin (%s)" % blayers, "0.000 0.000",
        "%s %s" % (um(bb.left), um(bb.bottom)))
    fig(h == H, "boundary.height", um(H), um(h))
    fig(w % site == 0 and w > 0, "boundary.width", "n x %s" % um(site),
        "%s = %s sites" % (um(w), ("%.3f" % (w / site)).rstrip("0").rstrip(".")))
    fig(cell["areaid_is_boundary"], "areaid.sc", "= boundary", "= boundary" if cell["areaid_is_boundary"] else "differs")
    # rails
    for layer, net, _ in RAILS:
        want = tpl["tap"]["rails"][(layer, net)]
        got = cell["rails"][(layer, net)]
        fig(got == want, "rail.%s.%s (full width)" % (layer, net), "%s..%s" % (um(want[0]), um(want[1])),
            "none" if got is None else "%s..%s" % (um(got[0]), um(got[1])))
    # nwell
    want = nwell_edges(tpl["tap"]["nwell_box"], site)
    got = nwell_edges(cell["nwell_box"], w)
    fig(cell["nwell_one_box"], "nwell.one_box", "yes", "yes" if cell["nwell_one_box"] else "no")
    for k in ("left", "right", "bottom", "top"):
        rel = {"left": "0", "right": "W"}.get(k, "")
        g = None if got is None else got[k]

        def t(v):
            return "none" if v is None else ("%s%+.3f" % (rel, v * DBU) if rel else um(v))
        fig(g == want[k], "nwell.%s" % k, t(want[k]), t(g))
    # everything past the boundary
    layers = sorted(set(tpl["tap"]["outside"]) | set(cell["outside"]), key=lambda k: NAMES.get(k, "%d/%d" % k))
    empty = outside(db.Region(), w, h)
    for k in layers:
        lname = NAMES.get(k, "%d/%d" % k)
        if w % site:
            fig(False, "outside.%s" % lname, "-", "cell width is not whole sites")
            continue
        base = IMPLANT_OF.get(k, k) if k not in tpl["tap"]["outside"] else k
        want_all = stretch(tpl["tap"]["outside"].get(base, outside(db.Region(), site, H)), site, w, H)
        if base != k:
            reach = reaches(cell["regs"].get(k, db.Region()), w, h)
            want_all = {s: want_all[s] & reach[s] for s in want_all}
        got_all = cell["outside"].get(k, empty)
        for s in ("S", "N", "W", "E"):
            a, b = want_all[s], got_all[s]
            if a.is_empty() and b.is_empty():
                continue
            shift = {"E": (-w, 0), "N": (0, -h)}.get(s, (0, 0))
            ta = None if a.is_empty() else a.bbox().moved(*shift)
            tb = None if b.is_empty() else b.bbox().moved(*shift)
            x = a ^ b
            ok = x.is_empty()
            note = "" if ok else " (differs over %s)" % box_text(x.bbox().moved(*shift))
            rel = {"E": " rel. W", "N": " rel. H"}.get(s, "")
            how = "" if base == k else " (as %s)" % NAMES.get(base)
            fig(ok, "outside.%s.%s%s%s" % (s, lname, how, rel), box_text(ta), box_text(tb) + note)
    # implant edges
    for layer in EDGE_IMPLANTS:
        for s in ("W", "E"):
            want = tpl["inv"]["profiles"][(layer, s)]
            got = cell["profiles"][(layer, s)]
            fig(got == want, "edge.%s.%s (y at the edge)" % (s, layer), profile_text(want), profile_text(got))
    return rows


def main(argv):
    if len(argv) != 5:
        sys.stderr.write("usage: rowcheck.py CELL_GDS CELL_NAME KIT_GDS REPORT\n")
        return 2
    cell_gds, name, kit, rpt = argv[1:]
    try:
        rows = check(cell_gds, name, kit)
    except Exception as e:     # any failure is a run error (exit 2), never a verdict
        sys.stderr.write("rowcheck: %s\n" % e)
        with open(rpt, "w") as f:
            f.write("rowcheck %s: RUN FAILED: %s\n" % (name, e))
        return 2
    bad = [r for r in rows if not r[0]]
    wid = max(len(r[1]) for r in rows)
    with open(rpt + ".tmp", "w") as f:
        f.write("rowcheck %s: row template of %s, %s (hs) vs cell, um; exact on the %.3f grid\n"
                % (name, TAP.split("__")[1], LOGIC.split("__")[1], GRID * DBU))
        for ok, what, hs, ours in rows:
            f.write("%-3s %-*s  hs %-34s cell %s\n" % ("ok" if ok else "BAD", wid, what, hs, ours))
        f.write("%d figures, %d differ\n" % (len(rows), len(bad)))
        f.write("PASS\n" if not bad else "FAIL\n")
    import os
    os.replace(rpt + ".tmp", rpt)
    print("rowcheck %s: %d figures, %d differ%s" % (name, len(rows), len(bad),
          "" if not bad else ": " + ", ".join(r[1] for r in bad[:4])))
    return 0 if not bad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
