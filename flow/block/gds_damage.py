# gds_damage.py CASE IN.gds TOP OUT.gds: a damaged copy of the block's merged GDS for the DRC/LVS gate
# tests (klayout.db). CASE (tests/cases/block/*.case) holds one operation per line ('#' comments):
#   add L D X1 Y1 X2 Y2         add a rectangle on L/D, um, relative to the top cell's lower-left corner
#   delete_longest L D          delete the top cell's longest shape on L/D (cuts a routed wire: an open)
#   bridge_labels LL LD L D W   join the two nearest labels (on LL/LD) of different text with a W-wide
#                               rectangle on L/D (shorts two ports)
#   stub_rail L D LEN H         add a LEN x H rectangle abutting the left end of the top cell's widest
#                               shape on L/D (a follow-pin rail): connected metal, no new net
#   delete_in_cell CELL L D     delete every shape on L/D of the cell CELL (a master: every instance of it loses
#                               them), e.g. the diffusion and contacts of the hs tap cell
#   expect PASS|FAIL            what the gate must say (read by the test, ignored here)
#   expect_text TEXT            the gate's report holds TEXT (read by the test, ignored here)
import sys
import klayout.db as db

def main(case, src, top, dst):
    ly = db.Layout()
    ly.read(src)
    t = ly.cell(top)
    if t is None:
        raise SystemExit(f"no cell {top} in {src}")
    um = ly.dbu
    box = t.bbox()
    done = []
    for line in open(case):
        w = line.split("#")[0].split()
        if not w or w[0] in ("expect", "expect_text"):
            continue
        op, a = w[0], w[1:]
        if op == "add":
            l, d = int(a[0]), int(a[1])
            x1, y1, x2, y2 = (float(v) for v in a[2:6])
            r = db.Box(box.left + round(x1 / um), box.bottom + round(y1 / um), box.left + round(x2 / um), box.bottom + round(y2 / um))
            t.shapes(ly.layer(l, d)).insert(r)
            done.append(f"added {l}/{d} {r}")
        elif op == "stub_rail":
            li = ly.find_layer(int(a[0]), int(a[1]))
            shapes = list(t.shapes(li).each()) if li is not None else []
            if not shapes:
                raise SystemExit(f"no shapes on {a[0]}/{a[1]} in {top}")
            rail = max(shapes, key=lambda s: s.bbox().width()).bbox()
            yc = (rail.bottom + rail.top) // 2
            hh = round(float(a[3]) / um / 2)
            r = db.Box(rail.left - round(float(a[2]) / um), yc - hh, rail.left, yc + hh)
            t.shapes(li).insert(r)
            done.append(f"stub {a[0]}/{a[1]} {r} on rail {rail}")
        elif op == "delete_longest":
            li = ly.find_layer(int(a[0]), int(a[1]))
            shapes = list(t.shapes(li).each()) if li is not None else []
            if not shapes:
                raise SystemExit(f"no shapes on {a[0]}/{a[1]} in {top}")
            s = max(shapes, key=lambda s: max(s.bbox().width(), s.bbox().height()))
            done.append(f"deleted {a[0]}/{a[1]} {s.bbox()}")
            t.shapes(li).erase(s)
        elif op == "bridge_labels":
            li = ly.find_layer(int(a[0]), int(a[1]))
            texts = [(s.text.string, s.text.trans.disp) for s in t.shapes(li).each() if s.is_text()] if li is not None else []
            best = None
            for i, (n1, p1) in enumerate(texts):
                for n2, p2 in texts[i + 1:]:
                    if n1 != n2:
                        dist = (p1 - p2).length()
                        if best is None or dist < best[0]:
                            best = (dist, n1, p1, n2, p2)
            if best is None:
                raise SystemExit(f"no two labels on {a[0]}/{a[1]}")
            _, n1, p1, n2, p2 = best
            hw = round(float(a[4]) / um / 2)
            r = db.Box(min(p1.x, p2.x) - hw, min(p1.y, p2.y) - hw, max(p1.x, p2.x) + hw, max(p1.y, p2.y) + hw)
            t.shapes(ly.layer(int(a[2]), int(a[3]))).insert(r)
            done.append(f"bridged {n1} and {n2} on {a[2]}/{a[3]} {r}")
        elif op == "delete_in_cell":
            c = ly.cell(a[0])
            if c is None:
                raise SystemExit(f"no cell {a[0]} in {src}")
            li = ly.find_layer(int(a[1]), int(a[2]))
            k = c.shapes(li).size() if li is not None else 0
            if not k:
                raise SystemExit(f"no shapes on {a[1]}/{a[2]} in {a[0]}")
            c.shapes(li).clear()
            inst = sum(1 for _ in t.each_inst() if _.cell_index == c.cell_index())
            done.append(f"deleted {k} shape(s) on {a[1]}/{a[2]} of {a[0]} ({inst} instance(s) in {top})")
        else:
            raise SystemExit(f"{case}: unknown operation {op}")
    ly.write(dst)
    print("; ".join(done))

if __name__ == "__main__":
    main(*sys.argv[1:5])
