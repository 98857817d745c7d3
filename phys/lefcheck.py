# LEF-against-layout gate (klayout.db).
#
#   python3 phys/lefcheck.py GDS CELL_NAME REPORT LEF [LEF ...]
#
# For the macro CELL_NAME in each LEF:
#  - SIZE must equal the boundary box (236/0 as in the kit cells, or 235/4, the PDK's
#    prBoundary.boundary that Magic writes; with both they must agree), ORIGIN must be 0 0 and the box must
#    start at 0,0 (hs row convention, so LEF and GDS coordinates coincide);
#  - every PIN has at least one port shape, and every port RECT/POLYGON lies wholly on
#    one merged same-layer drawing shape of the GDS that carries a label of the pin's
#    name and no label of another net.
# Layer map (LEF layer: drawing shapes; label texts):
#   li1 67/20; 67/5 67/16 67/20     met1 68/20; 68/5 68/16 68/20
#   met2 69/20; 69/5 69/16 69/20    nwell 64/20; 64/5 64/16 64/20
#   pwell: the p substrate, i.e. (boundary box - nwell 64/20) + pwell 64/44; 64/59 122/16 64/44
# A pin on any other layer fails (it cannot be checked).
#  - OBS: every li1, met1 and met2 drawing shape (67/20, 68/20, 69/20) not under a port shape of a
#    pin lies under OBS rects of its own layer (see OBS_LAYERS; no shape is exempt);
#  - antenna: for each signal pin (USE SIGNAL or CLOCK) ANTENNAGATEAREA and ANTENNADIFFAREA equal the
#    gate and source/drain diffusion areas of its net, computed from the GDS geometry (see
#    layout_antenna), within ANT_TOL (1 %); an entry the layout needs must be there, an entry the
#    layout has no area for must not;
#  - no obsolete statement (NOWIREEXTENSIONATPIN).
# DIRECTION and USE are checked against the Liberty by phys/lefpins.py.
# Exit 0 = pass, 1 = a check failed, 2 = run error.
import sys
import os
import klayout.db as db
from physlib import boundary

DBU = 0.001
MAP = {
    "li1": ([(67, 20)], [(67, 5), (67, 16), (67, 20)]),
    "met1": ([(68, 20)], [(68, 5), (68, 16), (68, 20)]),
    "met2": ([(69, 20)], [(69, 5), (69, 16), (69, 20)]),
    "nwell": ([(64, 20)], [(64, 5), (64, 16), (64, 20)]),
    "pwell": ([(64, 44)], [(64, 59), (122, 16), (64, 44)]),
}

# Body pins: the hs cells' LEF (and ours, so the cells abut and connect alike in OpenROAD) give VNB and
# VPB as small met1 squares on the VGND and VPWR rails; the platform's tech LEF has no well layers.
# Such a square passes when it lies wholly on one met1 shape labelled with its supply and nothing else.
BODY_RAIL = {"VNB": "VGND", "VPB": "VPWR"}


def tokens(path):
    out = []
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0]
            out.extend(line.replace(";", " ; ").split())
    return out


def parse_macro(toks, name):
    """Return dict(size, origin, pins={pin: [(layer, polygon in dbu)]}) or None."""
    def num(s):
        return int(round(float(s) / DBU))

    i, n = 0, len(toks)
    while i < n:
        if toks[i] == "MACRO" and i + 1 < n and toks[i + 1] == name:
            break
        i += 1
    if i >= n:
        return None
    i += 2
    m = {"size": None, "origin": (0, 0), "pins": {}, "pin_order": [], "attrs": {}, "obs": [], "has_obs": False}

    def skip_stmt(i):
        while i < n and toks[i] != ";":
            i += 1
        return i + 1

    def shape_stmt(i, layer, out):
        """RECT/POLYGON statement at i: append (layer, polygon in dbu) to out; return next index."""
        k = toks[i]
        j = i + 1
        if toks[j] == "MASK":
            j += 2
        vals = []
        while toks[j] != ";":
            vals.append(num(toks[j]))
            j += 1
        pts = [db.Point(vals[q], vals[q + 1]) for q in range(0, len(vals) - 1, 2)]
        if k == "RECT":
            out.append((layer, db.Polygon(db.Box(pts[0], pts[1]))))
        else:
            out.append((layer, db.Polygon(pts)))
        return j + 1

    while i < n:
        t = toks[i]
        if t == "END" and i + 1 < n and toks[i + 1] == name:
            return m
        if t == "SIZE":
            m["size"] = (num(toks[i + 1]), num(toks[i + 3]))
            i = skip_stmt(i)
        elif t == "ORIGIN":
            m["origin"] = (num(toks[i + 1]), num(toks[i + 2]))
            i = skip_stmt(i)
        elif t == "PIN":
            pin = toks[i + 1]
            if pin not in m["pins"]:
                m["pin_order"].append(pin)
            shapes = m["pins"].setdefault(pin, [])
            # attrs: DIRECTION / USE -> the statement's words; ANTENNA* -> list of values (um2)
            at = m["attrs"].setdefault(pin, {})
            i += 2
            while i < n and not (toks[i] == "END" and toks[i + 1] == pin):
                if toks[i] == "PORT":
                    i += 1
                    layer = None
                    while i < n and toks[i] != "END":
                        k = toks[i]
                        if k == "LAYER":
                            layer = toks[i + 1]
                            i = skip_stmt(i)
                        elif k in ("RECT", "POLYGON"):
                            i = shape_stmt(i, layer, shapes)
                        else:
                            i = skip_stmt(i)
                    i += 1  # END of PORT
                elif toks[i] in ("DIRECTION", "USE"):
                    j = skip_stmt(i)
                    at.setdefault(toks[i], []).append(" ".join(toks[i + 1:j - 1]))
                    i = j
                elif toks[i] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
                    j = skip_stmt(i)
                    at.setdefault(toks[i], []).append((float(toks[i + 1]), " ".join(toks[i + 2:j - 1])))
                    i = j
                else:
                    i = skip_stmt(i)
            i += 2
        elif t == "OBS":
            m["has_obs"] = True
            i += 1
            layer = None
            while i < n and toks[i] != "END":
                k = toks[i]
                if k == "LAYER":
                    layer = toks[i + 1]
                    i = skip_stmt(i)
                elif k in ("RECT", "POLYGON"):
                    i = shape_stmt(i, layer, m["obs"])
                else:
                    i = skip_stmt(i)
            i += 1
        else:
            i = skip_stmt(i)
    return None


def layout_nets(ly, cell, boundary):
    """layer -> list of (merged polygon region, set of label strings)."""
    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))

    def texts(ld):
        li = ly.find_layer(*ld)
        out = []
        if li is None:
            return out
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, db.Point(t.x, t.y)))
            it.next()
        return out

    nets = {}
    for lname, (draw, labels) in MAP.items():
        r = db.Region()
        for ld in draw:
            r += region(ld)
        if lname == "pwell":
            r += db.Region(boundary) - region((64, 20))
        r.merge()
        tx = [x for ld in labels for x in texts(ld)]
        items = []
        for p in r.each():
            names = set(s for s, pt in tx if p.inside(pt))
            items.append((p, names))
        nets[lname] = items
    return nets


# Statements the LEF must not carry (the kit's LEF reader warns and ignores them).
OBSOLETE = {"NOWIREEXTENSIONATPIN": "obsolete since LEF 5.6, ignored by readers"}


# OBS coverage: every drawing shape of these layers that no pin port covers must lie under the
# OBS of the same layer, or the router takes the place for free and shorts to it. No shape is
# exempt: the li1 rails are not pins (the supply pins are the met1 rails) so they too need OBS.
OBS_LAYERS = ["li1", "met1", "met2"]


def obs_check(tag, m, ly, cell, errs, lines):
    """Drawing shapes of OBS_LAYERS not under a pin port or the OBS of their layer -> errors."""
    if not m["has_obs"]:
        lines.append("info %s: no OBS block" % tag)
    for layer in OBS_LAYERS:
        draw = db.Region()
        for ld in MAP[layer][0]:
            li = ly.find_layer(*ld)
            if li is not None:
                draw += db.Region(cell.begin_shapes_rec(li))
        draw.merge()
        pins = db.Region([poly for pin in m["pins"] for lay, poly in m["pins"][pin] if lay == layer])
        obs = db.Region([poly for lay, poly in m["obs"] if lay == layer])
        left = (draw - pins - obs).merged()
        if draw.is_empty():
            continue
        if left.is_empty():
            lines.append("ok %s: OBS %s: every %s shape not under a pin is under OBS (%.4f um2 drawn, %.4f pins, %.4f OBS)" % (
                tag, layer, layer, draw.area() * DBU * DBU, (draw & pins).area() * DBU * DBU,
                (draw & obs).area() * DBU * DBU))
            continue
        for p in left.each():
            errs.append("%s: OBS %s: %s shape %s (%.6f um2) is under neither a pin nor the %s OBS" % (
                tag, layer, layer, p.bbox().to_dtype(DBU), p.area() * DBU * DBU, layer))


# Antenna figures from the GDS geometry (klayout.db connectivity; not from Magic's extraction, which
# is what wrote the LEF). Per LEF convention: ANTENNAGATEAREA = gate oxide area (poly 66/20 over
# diff 65/20) of the gates the pin's net reaches; ANTENNADIFFAREA = source/drain diffusion
# (diff 65/20 not under poly) on the pin's net. Nets are named by the pin labels. Connectivity:
# poly/sd - licon 66/44 - li1 67/20 - mcon 67/44 - met1 68/20 - via 68/44 - met2 69/20.
# Taps (65/44) are not counted: they belong to the supplies, which carry no antenna figures.
ANT_TOL = 0.01       # relative: figures are exact areas on the 5 nm grid, 1 % is far below any router margin
ANT_PRINT = 0.5e-6   # um2: LEF figures are printed to 6 decimals
ANT_KINDS = ("ANTENNAGATEAREA", "ANTENNADIFFAREA")


def layout_antenna(ly, cell):
    """{net label: {ANTENNAGATEAREA: um2, ANTENNADIFFAREA: um2}}, and the labels found on more than one net."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, cell, []))

    def lay(ld, name):
        return l2n.make_layer(ly.layer(*ld), name)

    diff = lay((65, 20), "diff")
    poly = lay((66, 20), "poly")
    sd = diff - poly
    l2n.register(sd, "sd")
    chain = [poly, lay((66, 44), "licon"), lay((67, 20), "li1"), lay((67, 44), "mcon"),
             lay((68, 20), "met1"), lay((68, 44), "via"), lay((69, 20), "met2")]
    for a in chain + [sd]:
        l2n.connect(a)
    for a, b in zip(chain, chain[1:]):
        l2n.connect(a, b)
    l2n.connect(sd, chain[1])
    for k, (name, cond) in enumerate([("li1", chain[2]), ("met1", chain[4]), ("met2", chain[6])]):
        for q, ld in enumerate(MAP[name][1]):
            l2n.connect(cond, l2n.make_text_layer(ly.layer(*ld), "lbl%d_%d" % (k, q)))
    l2n.extract_netlist()
    top = l2n.netlist().circuit_by_name(cell.name)
    out, dup = {}, set()
    for net in top.each_net():
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, poly, True) & diff).area() * DBU * DBU
        sdn = l2n.shapes_of_net(net, sd, True).area() * DBU * DBU
        for label in net.name.split(","):
            if label in out:
                dup.add(label)
            out[label] = {"ANTENNAGATEAREA": gate, "ANTENNADIFFAREA": sdn}
    return out, dup


def antenna_check(tag, m, ant, dup, errs, lines):
    for pin in m["pin_order"]:
        at = m["attrs"].get(pin, {})
        use = (at.get("USE") or ["SIGNAL"])[0]
        if use in ("POWER", "GROUND"):
            continue
        if pin in dup:
            errs.append("%s: antenna %s: label %s is on more than one net of the layout" % (tag, pin, pin))
            continue
        if pin not in ant:
            errs.append("%s: antenna %s: no net of the layout is labelled %s" % (tag, pin, pin))
            continue
        for kind in ANT_KINDS:
            got = at.get(kind, [])
            want = ant[pin][kind]
            if len(got) > 1 or (got and got[0][1]):
                errs.append("%s: antenna %s %s: %d entries / a LAYER qualifier: not handled" % (tag, pin, kind, len(got)))
                continue
            lim = max(ANT_TOL * want, ANT_PRINT)
            if not got:
                if want > ANT_PRINT:
                    errs.append("%s: antenna %s %s missing; layout %.6f um2" % (tag, pin, kind, want))
                else:
                    lines.append("ok %s: antenna %s %s none, layout 0" % (tag, pin, kind))
                continue
            v = got[0][0]
            rel = "%+.2f%%" % (100.0 * (v - want) / want) if want > 0 else "layout 0"
            if abs(v - want) > lim:
                errs.append("%s: antenna %s %s %.6f, layout %.6f um2 (%s; tolerance %.0f%%)" % (
                    tag, pin, kind, v, want, rel, 100 * ANT_TOL))
            else:
                lines.append("ok %s: antenna %s %s %.6f, layout %.6f um2 (%s)" % (tag, pin, kind, v, want, rel))


def main(argv):
    if len(argv) < 5:
        sys.stderr.write("usage: lefcheck.py GDS CELL_NAME REPORT LEF...\n")
        return 2
    gds, name, rpt = argv[1:4]
    lefs = argv[4:]
    ly = db.Layout()
    ly.read(gds)
    if abs(ly.dbu - DBU) > 1e-9:
        sys.stderr.write("lefcheck: GDS dbu %g, expected %g\n" % (ly.dbu, DBU))
        return 2
    errs = []
    lines = []
    if not ly.has_cell(name):
        errs.append("no cell %s in %s" % (name, gds))
        nets, bb = {}, None
    else:
        cell = ly.cell(name)
        bb, blayers, err = boundary(ly, cell)
        if bb is None:
            errs.append("GDS cell: " + err)
            nets = {}
        else:
            if bb.left != 0 or bb.bottom != 0:
                errs.append("boundary does not start at 0,0: %s" % bb.to_dtype(DBU))
            nets = layout_nets(ly, cell, bb)
        ant, dup = layout_antenna(ly, cell)

    for lef in lefs:
        tag = lef.split("/")[-1]
        if not os.path.isfile(lef):
            errs.append("%s: no such LEF file" % lef)
            continue
        toks = tokens(lef)
        for key in OBSOLETE:
            if key in toks:
                errs.append("%s: %s: %s" % (tag, key, OBSOLETE[key]))
        m = parse_macro(toks, name)
        if m is None:
            errs.append("%s: no MACRO %s" % (tag, name))
            continue
        if bb is not None:
            if m["size"] != (bb.width(), bb.height()):
                sz = m["size"]
                errs.append("%s: SIZE %s differs from boundary %.3f x %.3f" % (
                    tag, "missing" if sz is None else "%.3f x %.3f" % (sz[0] * DBU, sz[1] * DBU),
                    bb.width() * DBU, bb.height() * DBU))
        if m["origin"] != (0, 0):
            errs.append("%s: ORIGIN %.3f %.3f is not 0 0" % (tag, m["origin"][0] * DBU, m["origin"][1] * DBU))
        if not m["pins"]:
            errs.append("%s: macro has no pins" % tag)
        for pin in sorted(m["pins"]):
            shapes = m["pins"][pin]
            if not shapes:
                errs.append("%s: pin %s has no port shape" % (tag, pin))
            for layer, poly in shapes:
                where = "%s %s %s" % (pin, layer, poly.bbox().to_dtype(DBU))
                if layer not in MAP:
                    errs.append("%s: pin %s: layer not checkable" % (tag, where))
                    continue
                if not nets:
                    continue
                pr = db.Region(poly)
                on = [(p, nm) for p, nm in nets[layer] if (pr - db.Region(p)).is_empty()]
                if not on:
                    # not wholly on one shape: say how far it sticks out of the pin's net
                    own = db.Region()
                    for p, nm in nets[layer]:
                        if pin in nm:
                            own.insert(p)
                    out = (pr - own).area() * DBU * DBU
                    under = sorted(set(x for p, nm in nets[layer] if pr.overlapping(db.Region(p)).count()
                                       for x in (nm or {"(unlabelled)"})))
                    errs.append("%s: pin %s not on one %s shape labelled %s (%.6f um2 outside; overlaps %s)" % (
                        tag, where, layer, pin, out, " ".join(under) or "nothing"))
                    continue
                p, nm = on[0]
                if pin in BODY_RAIL and layer == "met1" and nm == {BODY_RAIL[pin]}:
                    lines.append("ok %s: %s (body pin on its %s rail, hs convention)" % (tag, where, BODY_RAIL[pin]))
                    continue
                if pin not in nm:
                    errs.append("%s: pin %s lies on a %s shape labelled %s, not %s" % (
                        tag, where, layer, " ".join(sorted(nm)) or "nothing", pin))
                elif len(nm) > 1:
                    errs.append("%s: pin %s lies on a %s shape that also carries %s" % (
                        tag, where, layer, " ".join(sorted(nm - {pin}))))
                else:
                    lines.append("ok %s: %s" % (tag, where))
        if nets:
            obs_check(tag, m, ly, cell, errs, lines)
            antenna_check(tag, m, ant, dup, errs, lines)

    head = ["lefcheck %s: GDS %s, LEF %s" % (name, gds.split("/")[-1], " ".join(l.split("/")[-1] for l in lefs))]
    if bb is not None:
        head.append("boundary %.3f x %.3f (layer %s)" % (bb.width() * DBU, bb.height() * DBU, blayers))
    return write_report(rpt, "lefcheck %s" % name, head, errs, lines)


def write_report(rpt, tag, head, errs, lines, extra=()):
    """The report of a LEF gate: head lines, 'errors N', extra lines, 'error ...' lines, the 'ok' lines, then
    PASS or FAIL; written whole (a temporary file renamed). Prints a summary; returns the exit code."""
    tmp = rpt + ".tmp"
    with open(tmp, "w") as f:
        for l in list(head) + ["errors %d" % len(errs)] + list(extra) + ["error " + e for e in errs] + list(lines):
            f.write(l + "\n")
        f.write("PASS\n" if not errs else "FAIL\n")
    os.replace(tmp, rpt)
    print("%s: %d errors, %d checks ok" % (tag, len(errs), len(lines)))
    for e in errs[:5]:
        print("  " + e)
    return 0 if not errs else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
