# Damaged copies for the physical gates' tests (klayout.db). Writes into build/ only.
#
#   damage.py spacing IN_GDS CELL OUT_GDS LAYER DELTA
#       Add one tab to an existing LAYER (li1|met1) shape of CELL so that it faces another
#       shape at exactly rule+DELTA um (li.3 0.17, m1.2 0.14), e.g. DELTA -0.005 (must fail)
#       or 0 (must pass). The tab is checked here with klayout.db: at DELTA 0 the layer has
#       no new spacing or width fault; at DELTA < 0 the spacing rule+DELTA occurs once.
#   damage.py edgetab IN_GDS CELL OUT_GDS LAYER SIDE DIST
#       Extend one LAYER shape toward the cell edge SIDE (W|E) so that it ends DIST um
#       inside the boundary box (where no shape can be extended: add a lone minimum box
#       there); the cell alone stays clean (checked here). Mirrored
#       beside itself (edge to edge) the spacing is 2*DIST: 0.16 (li1) must fail the
#       abutment array, 0.17 passes.
#   damage.py kitcopy KIT_GDS KIT_CELL NEW_NAME OUT_GDS ORIENT EDIT
#       The kit cell under our name (for the XOR gate), ORIENT N|FN|FS|S, EDIT none |
#       L/D (add a 0.005 x 0.17 sliver to the leftmost shape of layer L/D).
#   damage.py edgemove IN_GDS CELL OUT_GDS LAYER DIR AT DELTA
#       Move the edges of LAYER (a name of physlib.LAYERS, e.g. met1, nwell, nsdm, prBoundary)
#       that face DIR (N|S|E|W: the outside of the shape lies that way) and lie on the line
#       x or y = AT (um from the boundary's lower left; "W+0.19", "H-0.245" count from the
#       boundary's width W or height H) by DELTA um outward (DELTA < 0: inward), e.g.
#       met1 N 0.245 -0.005 narrows the VGND rail by 5 nm on its inner side. Only those
#       edge segments move (a strap joining a rail keeps its width). Fails if none lies there.
#   damage.py edgebox IN_GDS CELL OUT_GDS LAYER SIDE DIST LO HI
#       Add a LAYER box DIST um inside the cell edge SIDE (W|E|S|N; DIST 0: touching it),
#       running along that edge from LO to HI um (y for W/E, x for S/N) and as deep as the
#       layer's width rule (npc.1 0.27, else 0.38), e.g. npc W 0.135 0.2 0.5.
#   damage.py lefmove IN_LEF GDS CELL OUT_LEF PIN DIR SHIFT
#       Move the first port rect of PIN in direction DIR (E|W|N|S) by SHIFT: a number (um),
#       "edge" (as far as it stays on its labelled shape: its edge then lies on the shape
#       edge) or "edge+K" (K grid steps of 0.005 further).
#   damage.py lefobs IN_LEF CELL OUT_LEF drop | shrink LAYER SIDE K | layer FROM TO
#       drop: remove the OBS block. shrink: move side SIDE (N|S|E|W) of the first OBS RECT on
#       LAYER K grid steps (0.005) inward (K < 0: outward). layer: OBS shapes on FROM go to TO.
#   damage.py lefant IN_LEF CELL OUT_LEF KIND FACTOR | KIND drop | KIND add VALUE
#       KIND ANTENNAGATEAREA|ANTENNADIFFAREA. FACTOR/drop: the first pin that has KIND gets it
#       multiplied by FACTOR (printed to 6 decimals) or removed. add: the first signal pin
#       without KIND gets KIND VALUE.
#   damage.py lefattr IN_LEF CELL OUT_LEF PIN KEY VALUE|drop
#       KEY DIRECTION|USE of PIN set to VALUE (words joined by '_' become spaces) or removed.
#       PIN is a name or @KEY=VALUE (the first pin whose KEY statement reads VALUE).
#   damage.py lefpindrop IN_LEF CELL OUT_LEF PIN
#       PIN (a name or @KEY=VALUE) removed from the macro.
#   damage.py lefline IN_LEF CELL OUT_LEF STATEMENT
#       The statement (words joined by '_' become spaces; ' ;' is added) inserted after VERSION.
import sys
import klayout.db as db
import lefcheck
import physlib

DBU = 0.001
GRID = 5  # dbu
RULES = {"li1": ((67, 20), 170, 170), "met1": ((68, 20), 140, 140)}  # layer, space, width


def die(msg):
    sys.stderr.write("damage: " + msg + "\n")
    sys.exit(2)


def read_cell(path, name):
    ly = db.Layout()
    ly.read(path)
    if not ly.has_cell(name):
        die("no cell %s in %s" % (name, path))
    if abs(ly.dbu - DBU) > 1e-9:
        die("dbu %g in %s" % (ly.dbu, path))
    return ly, ly.cell(name)


def boundary(ly, cell):
    bb, _, err = physlib.boundary(ly, cell)
    if bb is None:
        die("%s: %s" % (cell.name, err))
    return bb


def space_pairs(region, d):
    return region.space_check(d, False, db.Metrics.Euclidian).count()


def spacing(argv):
    src, name, out, layer, delta = argv
    if layer not in RULES:
        die("layer %s: one of %s" % (layer, " ".join(RULES)))
    (ln, dt), rule, width = RULES[layer]
    target = rule + int(round(float(delta) / DBU))
    if target % GRID or target <= 0 or target > rule:
        die("target spacing %d dbu not on grid or not in (0, rule]" % target)
    ly, cell = read_cell(src, name)
    cell.flatten(True)
    li = ly.layer(ln, dt)
    reg = db.Region(cell.shapes(li))
    reg.merge()
    if space_pairs(reg, rule) or reg.width_check(width).count():
        die("%s of %s already has width/space faults" % (layer, name))
    inner = boundary(ly, cell).enlarged(-200, -200)
    tw = width + 30       # tab width along the edge
    reach = 4000          # look this far for a facing shape (across a 3.33 row)
    # edges of merged polygons run clockwise: the outside is on the left
    for e in sorted(reg.edges().each(), key=lambda e: (e.p1.y, e.p1.x, e.p2.y, e.p2.x)):
        dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
        if dx and dy:
            continue
        length = abs(dx) + abs(dy)
        if length < tw:
            continue
        # outward unit normal (left of the direction of travel)
        nx, ny = (-1 if dy > 0 else 1, 0) if dx == 0 else (0, 1 if dx > 0 else -1)
        lo = min(e.p1.y, e.p2.y) if dx == 0 else min(e.p1.x, e.p2.x)
        for k in range(0, (length - tw) // 50 + 1):   # windows every 0.05 um, count-limited
            a = lo + 50 * k
            if dx == 0:
                x = e.p1.x
                strip = db.Box(x, a, x + nx * reach, a + tw)
            else:
                y = e.p1.y
                strip = db.Box(a, y, a + tw, y + ny * reach)
            hit = reg & db.Region(strip)
            if hit.is_empty():
                continue
            hb = hit.bbox()
            if dx == 0:
                gap = (hb.left - x) if nx > 0 else (x - hb.right)
            else:
                gap = (hb.bottom - y) if ny > 0 else (y - hb.top)
            # the same place must take both the limit (rule) and the damage (rule-0.005),
            # so that a pass/fail pair differs only in the one spacing
            if gap - rule < GRID:
                continue
            tabs = {}
            for tg in sorted({rule, rule - GRID, target}):
                L = gap - tg
                if dx == 0:
                    tabs[tg] = db.Box(x, a, x + nx * L, a + tw)
                else:
                    tabs[tg] = db.Box(a, y, a + tw, y + ny * L)
            if not all(inner.contains(t.p1) and inner.contains(t.p2) for t in tabs.values()):
                continue
            ok = True
            for tg, t in tabs.items():
                new = (reg + db.Region(t)).merged()
                if new.width_check(width).count():
                    ok = False
                elif tg == rule:
                    ok = ok and space_pairs(new, rule) == 0
                else:
                    ok = ok and space_pairs(new, rule) == 1 and space_pairs(new, tg) == 0
            if not ok:
                continue
            tab = tabs[target]
            cell.shapes(li).insert(tab)
            opts = db.SaveLayoutOptions()
            opts.select_cell(cell.cell_index())
            ly.write(out, opts)
            print("damage spacing %s: tab %s, spacing %.3f um (rule %.3f)" % (
                layer, tab.to_dtype(DBU), target * DBU, rule * DBU))
            return 0
    die("no place for a %s tab at spacing %d dbu in %s" % (layer, target, name))


def edgetab(argv):
    src, name, out, layer, side, dist = argv
    if layer not in RULES or side not in ("W", "E"):
        die("edgetab LAYER li1|met1, SIDE W|E")
    (ln, dt), rule, width = RULES[layer]
    d = int(round(float(dist) / DBU))
    ly, cell = read_cell(src, name)
    cell.flatten(True)
    li = ly.layer(ln, dt)
    reg = db.Region(cell.shapes(li)).merged()
    bb = boundary(ly, cell)
    tw = width + 30
    # the place must also take the limit distance (half the rule, so mirrored edge to edge
    # the spacing is exactly the rule) so that the pass/fail pair differs in 0.005 only
    half = -(-rule // 2 // GRID) * GRID
    dists = sorted({d, half})
    ends = [bb.left + v if side == "W" else bb.right - v for v in dists]
    for e in sorted(reg.edges().each(), key=lambda e: (e.p1.y, e.p1.x)):
        if e.p1.x != e.p2.x:
            continue
        going_up = e.p2.y > e.p1.y
        if (side == "W") != going_up:    # outside on the left of travel: up = faces west
            continue
        x = e.p1.x
        if min(abs(x - xe) for xe in ends) < GRID or any((xe >= x) if side == "W" else (xe <= x) for xe in ends):
            continue
        lo, hi = sorted((e.p1.y, e.p2.y))
        for k in range(0, max(0, (hi - lo - tw)) // 50 + 1):
            a = lo + 50 * k
            if a + tw > hi:
                break
            good = True
            for xe in ends:
                tab = db.Box(min(x, xe), a, max(x, xe), a + tw)
                # the tab touches its own shape only
                if not (reg & db.Region(tab)).is_empty() or reg.interacting(db.Region(tab)).count() != 1:
                    good = False
                    break
                new = (reg + db.Region(tab)).merged()
                if new.width_check(width).count() or space_pairs(new, rule):
                    good = False
                    break
            if not good:
                continue
            xe = ends[dists.index(d)]
            tab = db.Box(min(x, xe), a, max(x, xe), a + tw)
            cell.shapes(li).insert(tab)
            opts = db.SaveLayoutOptions()
            opts.select_cell(cell.cell_index())
            ly.write(out, opts)
            print("damage edgetab %s: tab %s ends %.3f um from the %s edge" % (
                layer, tab.to_dtype(DBU), d * DBU, side))
            return 0
    # no shape to extend: a lone box of minimum width (and li1/met1 minimum area) instead
    bw, bh = width, 340
    ins = bb.enlarged(0, -200)
    for k in range(0, (ins.height() - bh) // 50 + 1):
        y = ins.bottom + 50 * k
        good = True
        for xe in ends:
            box = db.Box(xe, y, xe + bw, y + bh) if side == "W" else db.Box(xe - bw, y, xe, y + bh)
            new = (reg + db.Region(box)).merged()
            if not reg.interacting(db.Region(box)).is_empty() or new.width_check(width).count() \
                    or space_pairs(new, rule):
                good = False
                break
        if good:
            xe = ends[dists.index(d)]
            box = db.Box(xe, y, xe + bw, y + bh) if side == "W" else db.Box(xe - bw, y, xe, y + bh)
            cell.shapes(li).insert(box)
            opts = db.SaveLayoutOptions()
            opts.select_cell(cell.cell_index())
            ly.write(out, opts)
            print("damage edgetab %s: box %s ends %.3f um from the %s edge" % (
                layer, box.to_dtype(DBU), d * DBU, side))
            return 0
    die("no place for a %s tab to %.3f um from the %s edge" % (layer, d * DBU, side))


def coord(text, bb):
    """um text, optionally "W+x" / "H-x" (from the boundary width / height), to dbu."""
    base = 0
    if text[:1] in ("W", "H"):
        base = bb.width() if text[0] == "W" else bb.height()
        text = text[1:] or "0"
    try:
        return base + int(round(float(text) / DBU))
    except ValueError:
        die("bad coordinate %s" % text)


def write_cell(ly, cell, out):
    opts = db.SaveLayoutOptions()
    opts.select_cell(cell.cell_index())
    ly.write(out, opts)


def edgemove(argv):
    src, name, out, layer, d, at, delta = argv
    if layer not in physlib.LAYERS or d not in ("N", "S", "E", "W"):
        die("edgemove LAYER (%s) DIR N|S|E|W AT DELTA" % " ".join(physlib.LAYERS))
    ly, cell = read_cell(src, name)
    cell.flatten(True)
    bb = boundary(ly, cell)
    li = ly.layer(*physlib.LAYERS[layer])
    reg = db.Region(cell.shapes(li)).merged()
    pos = coord(at, bb.moved(-bb.left, -bb.bottom)) + (bb.left if d in "EW" else bb.bottom)
    dd = int(round(float(delta) / DBU))
    if dd == 0 or dd % GRID:
        die("DELTA %s: a non-zero multiple of 0.005" % delta)
    # merged polygon edges run clockwise, the outside on their left
    facing = {"N": (1, 0), "S": (-1, 0), "E": (0, -1), "W": (0, 1)}[d]
    add, cut = db.Region(), db.Region()
    n = 0
    for e in reg.edges().each():
        dx, dy = e.p2.x - e.p1.x, e.p2.y - e.p1.y
        if (dx > 0) - (dx < 0) != facing[0] or (dy > 0) - (dy < 0) != facing[1]:
            continue
        if d in "NS" and e.p1.y != pos or d in "EW" and e.p1.x != pos:
            continue
        n += 1
        sign = 1 if d in "NE" else -1     # outward along the axis
        if d in "NS":
            b = db.Box(min(e.p1.x, e.p2.x), pos, max(e.p1.x, e.p2.x), pos + sign * dd)
        else:
            b = db.Box(pos, min(e.p1.y, e.p2.y), pos + sign * dd, max(e.p1.y, e.p2.y))
        (add if dd > 0 else cut).insert(b)
    if not n:
        die("no %s edge facing %s at %s" % (layer, d, at))
    new = ((reg + add) - cut).merged()
    cell.shapes(li).clear()
    cell.shapes(li).insert(new)
    write_cell(ly, cell, out)
    print("damage edgemove %s: %d edge(s) facing %s at %s moved %s um %s" % (
        layer, n, d, at, abs(float(delta)), "outward" if dd > 0 else "inward"))
    return 0


def edgebox(argv):
    src, name, out, layer, side, dist, lo, hi = argv
    if layer not in physlib.LAYERS or side not in ("N", "S", "E", "W"):
        die("edgebox LAYER SIDE N|S|E|W DIST LO HI")
    depth = 270 if layer == "npc" else 380
    ly, cell = read_cell(src, name)
    cell.flatten(True)
    bb = boundary(ly, cell)
    d, a, b = (int(round(float(v) / DBU)) for v in (dist, lo, hi))
    if b <= a or d < 0:
        die("edgebox: LO < HI and DIST >= 0")
    box = {"W": db.Box(bb.left + d, bb.bottom + a, bb.left + d + depth, bb.bottom + b),
           "E": db.Box(bb.right - d - depth, bb.bottom + a, bb.right - d, bb.bottom + b),
           "S": db.Box(bb.left + a, bb.bottom + d, bb.left + b, bb.bottom + d + depth),
           "N": db.Box(bb.left + a, bb.top - d - depth, bb.left + b, bb.top - d)}[side]
    cell.shapes(ly.layer(*physlib.LAYERS[layer])).insert(box)
    write_cell(ly, cell, out)
    print("damage edgebox %s: box %s, %.3f um inside the %s edge" % (layer, box.to_dtype(DBU), d * DBU, side))
    return 0


def lefsize(argv):
    src, name, out, dw, dh = argv
    lines = open(src).read().split("\n")
    in_macro, done = False, False
    for i, l in enumerate(lines):
        w = l.split()
        if w[:2] == ["MACRO", name]:
            in_macro = True
        elif in_macro and w[:2] == ["END", name]:
            in_macro = False
        elif in_macro and w[:1] == ["SIZE"] and not done:
            indent = l[:len(l) - len(l.lstrip())]
            lines[i] = indent + "SIZE %.3f BY %.3f ;" % (float(w[1]) + float(dw), float(w[3]) + float(dh))
            done = True
    if not done:
        die("no SIZE in MACRO %s" % name)
    open(out, "w").write("\n".join(lines))
    print("damage lefsize: SIZE changed by %s x %s" % (dw, dh))
    return 0


def kitcopy(argv):
    kit, kname, new, out, orient, edit = argv
    ly, cell = read_cell(kit, kname)
    o = db.Layout()
    o.dbu = DBU
    c = o.create_cell(new)
    c.copy_tree(cell)
    c.flatten(True)
    trans = {"N": db.Trans(0, False, 0, 0), "FN": db.Trans(2, True, 0, 0),
             "FS": db.Trans(0, True, 0, 0), "S": db.Trans(2, False, 0, 0)}
    if orient not in trans:
        die("orientation %s" % orient)
    bb = boundary(o, c)
    t = trans[orient]
    tb = bb.transformed(t)
    c.transform(db.Trans(-tb.left, -tb.bottom) * t)
    if edit != "none":
        ln, dt = (int(v) for v in edit.split("/"))
        li = o.layer(ln, dt)
        r = db.Region(c.shapes(li)).merged()
        if r.is_empty():
            die("no %s in %s" % (edit, kname))
        p = min(r.each(), key=lambda p: (p.bbox().left, p.bbox().bottom))
        b = p.bbox()
        c.shapes(li).insert(db.Box(b.left - GRID, b.bottom, b.left, b.bottom + min(170, b.height())))
    o.write(out)
    print("damage kitcopy: %s as %s, %s, edit %s" % (kname, new, orient, edit))
    return 0


def lefmove(argv):
    src, gds, name, out, pin, d, shift = argv
    vec = {"E": (1, 0), "W": (-1, 0), "N": (0, 1), "S": (0, -1)}.get(d)
    if vec is None:
        die("direction %s" % d)
    m = lefcheck.parse_macro(lefcheck.tokens(src), name)
    if m is not None and pin.startswith("@"):
        pick = [p for p in m["pin_order"] if m["pins"][p] and m["pins"][p][0][0] == pin[1:]]
        if not pick:
            die("no pin on layer %s" % pin[1:])
        pin = pick[0]
    if m is None or not m["pins"].get(pin):
        die("no pin %s of %s in %s" % (pin, name, src))
    layer, poly = m["pins"][pin][0]
    if not poly.is_box():
        die("first port shape of %s is not a RECT" % pin)
    if shift.startswith("edge"):
        ly, cell = read_cell(gds, name)
        nets = lefcheck.layout_nets(ly, cell, boundary(ly, cell))
        own = [db.Region(p) for p, nm in nets.get(layer, []) if pin in nm]
        home = [r for r in own if (db.Region(poly) - r).is_empty()]
        if not home:
            die("pin %s rect is not on its shape to start with" % pin)
        s = 0
        for _ in range(4000):       # at most 20 um, count-limited
            moved = poly.moved(vec[0] * (s + GRID), vec[1] * (s + GRID))
            if not (db.Region(moved) - home[0]).is_empty():
                break
            s += GRID
        k = int(shift[5:] or 0) if shift != "edge" else 0
        dist = s + k * GRID
    else:
        dist = int(round(float(shift) / DBU))
    # rewrite the first RECT line of PIN in MACRO name
    lines = open(src).read().split("\n")
    in_macro = in_pin = False
    done = False
    for i, l in enumerate(lines):
        w = l.split()
        if w[:2] == ["MACRO", name]:
            in_macro = True
        elif in_macro and w[:2] == ["END", name]:
            in_macro = False
        elif in_macro and w[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and w[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and not done and w and w[0] == "RECT":
            if w[1] == "MASK":
                die("RECT MASK is not handled")
            vals = [float(v) for v in w[1:5]]
            dx, dy = vec[0] * dist * DBU, vec[1] * dist * DBU
            vals = [vals[0] + dx, vals[1] + dy, vals[2] + dx, vals[3] + dy]
            indent = l[:len(l) - len(l.lstrip())]
            lines[i] = indent + "RECT %.3f %.3f %.3f %.3f ;" % tuple(vals)
            done = True
    if not done:
        die("no RECT for pin %s (MASK or POLYGON ports are not handled)" % pin)
    open(out, "w").write("\n".join(lines))
    print("damage lefmove: pin %s rect moved %s by %.3f um" % (pin, d, dist * DBU))
    return 0


def macro_lines(src, name):
    """(lines, first, last): the LEF's lines and the index range of MACRO name (END line included)."""
    lines = open(src).read().split("\n")
    first = last = None
    for i, l in enumerate(lines):
        w = l.split()
        if w[:2] == ["MACRO", name] and first is None:
            first = i
        elif first is not None and w[:2] == ["END", name]:
            last = i
            break
    if first is None or last is None:
        die("no MACRO %s in %s" % (name, src))
    return lines, first, last


def pin_blocks(lines, first, last):
    """[(pin, start, end)] of the PIN blocks in lines[first:last] (end = the END PIN line)."""
    out, cur = [], None
    for i in range(first, last):
        w = lines[i].split()
        if w[:1] == ["PIN"] and cur is None:
            cur = (w[1], i)
        elif cur is not None and w[:2] == ["END", cur[0]]:
            out.append((cur[0], cur[1], i))
            cur = None
    return out


def stmt(lines, a, b, key):
    """Index of the first line in [a, b) whose statement starts with key, or None."""
    for i in range(a, b):
        if lines[i].split()[:1] == [key]:
            return i
    return None


def pick_pin(lines, blocks, sel):
    """The block of PIN sel: a name or @KEY=VALUE (first pin whose KEY statement reads VALUE)."""
    for pin, a, b in blocks:
        if not sel.startswith("@"):
            if pin == sel:
                return pin, a, b
            continue
        key, _, val = sel[1:].partition("=")
        i = stmt(lines, a, b, key)
        if i is not None and " ".join(lines[i].replace(";", " ").split()[1:]) == val.replace("_", " "):
            return pin, a, b
    die("no pin %s" % sel)


def write_lines(out, lines):
    open(out, "w").write("\n".join(lines))


def lefobs(argv):
    src, name, out, op = argv[:4]
    rest = argv[4:]
    lines, first, last = macro_lines(src, name)
    a = stmt(lines, first, last, "OBS")
    if a is None:
        die("no OBS in MACRO %s" % name)
    b = stmt(lines, a + 1, last, "END")
    if op == "drop" and not rest:
        del lines[a:b + 1]
        print("damage lefobs: OBS block (%d lines) removed" % (b - a - 1))
    elif op == "layer" and len(rest) == 2:
        n = 0
        for i in range(a, b):
            w = lines[i].split()
            if w[:2] == ["LAYER", rest[0]]:
                lines[i] = lines[i].replace("LAYER %s" % rest[0], "LAYER %s" % rest[1])
                n += 1
        if not n:
            die("no OBS LAYER %s" % rest[0])
        print("damage lefobs: OBS on %s moved to %s" % (rest[0], rest[1]))
    elif op == "shrink" and len(rest) == 3:
        layer, side, k = rest[0], rest[1], int(rest[2])
        if side not in ("N", "S", "E", "W"):
            die("side %s" % side)
        cur = None
        for i in range(a, b):
            w = lines[i].split()
            if w[:1] == ["LAYER"]:
                cur = w[1]
            elif w[:1] == ["RECT"] and cur == layer:
                if w[1] == "MASK":
                    die("RECT MASK is not handled")
                x1, y1, x2, y2 = (float(v) for v in w[1:5])
                d = k * GRID * DBU
                if side == "N":
                    y2 -= d
                elif side == "S":
                    y1 += d
                elif side == "E":
                    x2 -= d
                else:
                    x1 += d
                if x2 <= x1 or y2 <= y1:
                    die("rect vanishes")
                indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
                old = lines[i].strip()
                lines[i] = indent + "RECT %.3f %.3f %.3f %.3f ;" % (x1, y1, x2, y2)
                print("damage lefobs: %s -> %s (side %s %d grid steps in)" % (old, lines[i].strip(), side, k))
                break
        else:
            die("no OBS RECT on %s" % layer)
    else:
        die("lefobs drop | shrink LAYER SIDE K | layer FROM TO")
    write_lines(out, lines)
    return 0


def lefant(argv):
    src, name, out, kind = argv[:4]
    rest = argv[4:]
    if kind not in ("ANTENNAGATEAREA", "ANTENNADIFFAREA") or not rest:
        die("lefant KIND FACTOR|drop|add VALUE")
    lines, first, last = macro_lines(src, name)
    for pin, a, b in pin_blocks(lines, first, last):
        i = stmt(lines, a, b, kind)
        if rest[0] == "add":
            u = stmt(lines, a, b, "USE")
            if i is not None or u is None or lines[u].split()[1] not in ("SIGNAL", "CLOCK"):
                continue
            v = float(rest[1])
            indent = lines[u][:len(lines[u]) - len(lines[u].lstrip())]
            lines.insert(u + 1, indent + "%s %.6f ;" % (kind, v))
            print("damage lefant: pin %s gets %s %.6f" % (pin, kind, v))
            break
        if i is None:
            continue
        old = float(lines[i].split()[1])
        if rest[0] == "drop":
            del lines[i]
            print("damage lefant: pin %s %s %.6f removed" % (pin, kind, old))
        else:
            new = round(old * float(rest[0]), 6)
            indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
            lines[i] = indent + "%s %.6f ;" % (kind, new)
            print("damage lefant: pin %s %s %.6f -> %.6f (x%s, %+.4f%%)" % (
                pin, kind, old, new, rest[0], 100.0 * (new - old) / old))
        break
    else:
        die("no pin for %s %s" % (kind, " ".join(rest)))
    write_lines(out, lines)
    return 0


def lefattr(argv):
    src, name, out, sel, key, val = argv
    if key not in ("DIRECTION", "USE"):
        die("lefattr KEY DIRECTION|USE")
    lines, first, last = macro_lines(src, name)
    pin, a, b = pick_pin(lines, pin_blocks(lines, first, last), sel)
    i = stmt(lines, a, b, key)
    if i is None:
        die("pin %s has no %s" % (pin, key))
    old = lines[i].strip()
    if val == "drop":
        del lines[i]
        print("damage lefattr: pin %s: '%s' removed" % (pin, old))
    else:
        indent = lines[i][:len(lines[i]) - len(lines[i].lstrip())]
        lines[i] = indent + "%s %s ;" % (key, val.replace("_", " "))
        print("damage lefattr: pin %s: '%s' -> '%s'" % (pin, old, lines[i].strip()))
    write_lines(out, lines)
    return 0


def lefpindrop(argv):
    src, name, out, sel = argv
    lines, first, last = macro_lines(src, name)
    pin, a, b = pick_pin(lines, pin_blocks(lines, first, last), sel)
    del lines[a:b + 1]
    print("damage lefpindrop: pin %s removed" % pin)
    write_lines(out, lines)
    return 0


def lefline(argv):
    src, name, out, text = argv
    macro_lines(src, name)
    lines = open(src).read().split("\n")
    for i, l in enumerate(lines):
        if l.split()[:1] == ["VERSION"]:
            lines.insert(i + 1, "  %s ;" % text.replace("_", " "))
            print("damage lefline: '%s' inserted" % lines[i + 1].strip())
            write_lines(out, lines)
            return 0
    die("no VERSION line in %s" % src)


def main(argv):
    # mode: (function, allowed argument counts)
    modes = {"spacing": (spacing, (5,)), "edgetab": (edgetab, (6,)), "kitcopy": (kitcopy, (6,)),
             "lefmove": (lefmove, (7,)), "lefsize": (lefsize, (5,)), "lefobs": (lefobs, (4, 6, 7)),
             "lefant": (lefant, (5, 6)), "lefattr": (lefattr, (6,)), "lefpindrop": (lefpindrop, (4,)), "lefline": (lefline, (4,)),
             "edgemove": (edgemove, (7,)), "edgebox": (edgebox, (8,))}
    if len(argv) < 2 or argv[1] not in modes or len(argv) - 2 not in modes[argv[1]][1]:
        die("usage: see the head of phys/damage.py")
    f, _ = modes[argv[1]]
    return f(argv[2:])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
