# Build a DRC test array around one cell (klayout.db).
#
#   python3 phys/mkarray.py MODE CELL_GDS CELL_NAME KIT_GDS OUT_GDS [CELL_GDS CELL_NAME ...] [-kitcells LIST]
#
# MODE taps : tapvpwrvgnd_1 | cell | tapvpwrvgnd_1              (top cell phys_taps)
# MODE alone: the cell by itself, no tap beside it: its nwell holds no N+ tap and its diffusions have no tap within
#             15 um, which Magic's drc(full) reports (nwell.4, LU.2, LU.3) and drc(fast) does not (top cell phys_alone)
# MODE abut : three rows sharing rails (row 0 N, row 1 above it flipped in Y
#             sharing VPWR, row -1 below it flipped in Y sharing VGND); the cell
#             beside itself in every left/right edge pairing, mirrored in X, and
#             beside the kit tap and inv_1; and rows 2..4 where the cell's corners meet its
#             copies' corners across VPWR and VGND                 (top cell phys_abut)
# MODE kitabut : every cell of KIT_GDS beside every given cell (one or more CELL_GDS CELL_NAME
#             pairs) in all four left/right edge pairings: per kit cell K and cell C the row
#             holds  C K C KF C  (KF = K mirrored in X), i.e. C.E|K.W, K.E|C.W, C.E|K.E, K.W|C.W.
#             Rows alternate N and flipped in Y (sharing VGND and VPWR), so each cell also
#             faces kit cells across both rails; a flipped row is the mirror image of an N row,
#             so its left/right pairings are the same checks. A kit tap (tapvpwrvgnd_1) is put
#             in wherever the next cell would end more than TAP_RUN um past the last tap
#             (LU.2/LU.3: 15 um to a tap). -kitcells a,b,c (short or full names) takes a subset.
#             Also writes OUT_GDS.own: one line per instance of a given cell,
#             "NAME x1 y1 x2 y2" (um), the box of all its shapes in the array (its footprint,
#             boundary plus what reaches past it): phys/drc.tcl -own attributes errors by it;
#             and OUT_GDS.cells: the boundary box of every instance, kit cells included.
#                                                                (top cell phys_kitabut)
#
# The array is written flat (one cell): KLayout's deck counts each fault once there. Beside it OUT_GDS with
# .gds replaced by _hier.gds: the same array with its cells as instances (Magic, which flattens it itself, reads
# it in seconds where the flat file of a kitabut array, about 0.9 million shapes, takes two minutes: the same
# errors, box for box).
# Cells are placed by their boundary box (236/0 or Magic's 235/4), which must start at 0,0.
# Kit cells are only instanced from the kit GDS into the array under build/.
import sys
import klayout.db as db
from physlib import boundary

TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hs__inv_1"
TAP_RUN = 26.0      # um from one tap's right edge to the end of the last cell before the next tap
ROW_LEN = 300.0     # um: a kitabut row is closed after the first group that ends past this


def hier_name(out_gds):
    """The hierarchical copy of the array OUT_GDS (x.gds -> x_hier.gds)."""
    return (out_gds[:-4] if out_gds.endswith(".gds") else out_gds) + "_hier.gds"


def fail(msg):
    sys.stderr.write("mkarray: " + msg + "\n")
    sys.exit(2)


def main(argv):
    args = argv[1:]
    subset = None
    if "-kitcells" in args:
        i = args.index("-kitcells")
        if i + 1 >= len(args):
            fail("-kitcells needs a list")
        subset = [s for s in args[i + 1].split(",") if s]
        del args[i:i + 2]
    for a in args:
        if a.startswith("-"):
            fail("unknown option %s" % a)
    if len(args) < 5 or args[0] not in ("taps", "alone", "abut", "kitabut") or (len(args) - 5) % 2:
        fail("usage: mkarray.py taps|alone|abut|kitabut CELL_GDS CELL_NAME KIT_GDS OUT_GDS "
             "[CELL_GDS CELL_NAME ...] [-kitcells LIST]")
    mode, cell_gds, cell_name, kit_gds, out_gds = args[:5]
    cells = [(cell_gds, cell_name)] + [tuple(args[i:i + 2]) for i in range(5, len(args), 2)]
    if mode != "kitabut" and (len(cells) > 1 or subset is not None):
        fail("more cells and -kitcells are for kitabut only")

    out = db.Layout()
    out.dbu = 0.001
    kinds = {}  # key -> (cell index in out, width, height) in dbu of out

    def take(src, name, key):
        if not src.has_cell(name):
            fail("no cell %s in %s" % (name, src.filename if hasattr(src, "filename") else "input"))
        sc = src.cell(name)
        bb, _, err = boundary(src, sc)
        if bb is None:
            fail("cell %s: %s" % (name, err))
        if bb.left != 0 or bb.bottom != 0:
            fail("cell %s boundary does not start at 0,0: %s" % (name, bb.to_dtype(src.dbu)))
        tc = out.create_cell(name)
        tc.copy_tree(sc)
        w = int(round(bb.width() * src.dbu / out.dbu))
        h = int(round(bb.height() * src.dbu / out.dbu))
        kinds[key] = (tc.cell_index(), w, h)

    def read(path):
        ly = db.Layout()
        ly.read(path)
        return ly

    kit = read(kit_gds)
    own = []
    for i, (g, n) in enumerate(cells):
        key = "C" if i == 0 else "C%d" % i
        if n in [c[1] for c in cells[:i]]:
            fail("cell %s given twice" % n)
        take(read(g), n, key)
        own.append(key)
    take(kit, TAP, "T")
    if mode == "abut":
        take(kit, INV, "I")
    kit_keys = []
    if mode == "kitabut":
        names = sorted(c.name for c in kit.each_cell()
                       if c.is_top() and boundary(kit, c)[0] is not None)
        if subset is not None:
            pick = []
            for s in subset:
                full = [n for n in names if n == s or n.endswith("__" + s)]
                if len(full) != 1:
                    fail("-kitcells: %s is not one cell of %s" % (s, kit_gds))
                pick.append(full[0])
            names = pick
        for k, n in enumerate(names):
            key = "K%d" % k
            if n == TAP:
                kinds[key] = kinds["T"]
            else:
                take(kit, n, key)
            kit_keys.append(key)

    top = out.create_cell("phys_" + mode)
    H = kinds["C"][2]
    for k, (_, _, h) in kinds.items():
        if h != H:
            fail("cell heights differ (%s: %d vs %d dbu)" % (k, h, H))

    placed = []   # (key, Trans) of every instance

    def place(key, x, y0, flipped, mx):
        ci, w, h = kinds[key]
        if not flipped and not mx:
            t = db.Trans(0, False, x, y0)
        elif not flipped and mx:      # FN: x mirrored
            t = db.Trans(2, True, x + w, y0)  # M90
        elif flipped and not mx:      # FS: y mirrored
            t = db.Trans(0, True, x, y0 + h)  # M0
        else:                         # S: rotated 180
            t = db.Trans(2, False, x + w, y0 + h)  # R180
        top.insert(db.CellInstArray(ci, t))
        placed.append((key, t))
        return w

    def row(y0, flipped, items):
        """items: string like 'T C CF I' ; suffix F = mirrored in X."""
        x = 0
        for it in items.split():
            key, mx = it.rstrip("F"), it.endswith("F")
            x += place(key, x, y0, flipped, mx)

    if mode == "taps":
        row(0, False, "T C T")
    elif mode == "alone":
        row(0, False, "C")
        out.delete_cell(kinds["T"][0])   # read for the height check only: no tap in the file
    elif mode == "abut":
        # Every left|right edge pairing of the cell (R|L, R|R, L|L, L|R) and the cell's
        # both edges against the tap and inv_1; taps at most two cells apart (LU.2/LU.3).
        row(0, False, "T C C CF C T CF I C I T")
        row(H, True, "T CF T I CF C T C CF T")
        row(-H, True, "T I C C T CF CF I T")
        # corners: rows 2..4 put the cell's corners on its neighbours' corners across VPWR
        # (rows 2|3) and VGND (rows 3|4), padded with taps (the cell is whole sites wide)
        n = kinds["C"][1] // kinds["T"][1]
        if n * kinds["T"][1] != kinds["C"][1]:
            fail("cell width is not a whole number of tap widths")
        pad = " ".join(["T"] * n)
        row(2 * H, False, "T %s C T %s" % (pad, pad))
        row(3 * H, True, "T C %s C T" % pad)
        row(4 * H, False, "T %s C T %s" % (pad, pad))
    else:
        # groups "C K C KF" per (cell, kit cell), each cell's run closed by one more C;
        # rows of about ROW_LEN, alternately N and flipped, stacked sharing rails
        groups = []
        for c in own:
            for k in kit_keys:
                groups.append([c, k, c, k + "F"])
            groups.append([c])
        run = db.DBox(0, 0, TAP_RUN, 0).width() / out.dbu
        rows, cur, length = [], [], 0
        for g in groups:
            cur.append(g)
            length += sum(kinds[i.rstrip("F")][1] for i in g)
            if length > ROW_LEN / out.dbu:
                rows.append(cur)
                cur, length = [], 0
        if cur:
            rows.append(cur)
        for r, grs in enumerate(rows):
            y0, flipped = r * H, bool(r % 2)
            x = place("T", 0, y0, flipped, False)
            last_tap = x
            for g in grs:
                for it in g:
                    key, mx = it.rstrip("F"), it.endswith("F")
                    if x + kinds[key][1] - last_tap > run:
                        x += place("T", x, y0, flipped, False)
                        last_tap = x
                    x += place(key, x, y0, flipped, mx)
            place("T", x, y0, flipped, False)
        sys.stdout.write("mkarray kitabut: %d kit cells x %d cell(s), %d rows, %d instances\n"
                         % (len(kit_keys), len(own), len(rows), len(placed)))

    if mode == "kitabut":
        # footprints of our instances (all shapes, not only the boundary); and the boundary
        # box of every instance, so that a report can name the kit cell an error lies in
        lines, every = [], []
        for key, t in placed:
            c = out.cell(kinds[key][0])
            bb = db.Box(0, 0, kinds[key][1], kinds[key][2]).transformed(t).to_dtype(out.dbu)
            every.append("%s %.3f %.3f %.3f %.3f" % (c.name, bb.left, bb.bottom, bb.right, bb.top))
            if key in own:
                fb = c.bbox().transformed(t).to_dtype(out.dbu)
                lines.append("%s %.3f %.3f %.3f %.3f" % (c.name, fb.left, fb.bottom, fb.right, fb.top))
        with open(out_gds + ".own.tmp", "w") as f:
            f.write("\n".join(lines) + "\n")
        with open(out_gds + ".cells", "w") as f:
            f.write("\n".join(every) + "\n")

    # hierarchical for Magic; flat: the kit deck in deep mode reports one fault once per cell context,
    # so a flat array makes its <item> count the number of faults
    out.write(hier_name(out_gds))
    top.flatten(-1, True)
    out.write(out_gds)
    if mode == "kitabut":
        import os
        os.replace(out_gds + ".own.tmp", out_gds + ".own")


if __name__ == "__main__":
    main(sys.argv)
