# Build a DRC test array around one cell (klayout.db).
#
#   python3 phys/mkarray.py MODE CELL_GDS CELL_NAME KIT_GDS OUT_GDS
#
# MODE taps : tapvpwrvgnd_1 | cell | tapvpwrvgnd_1              (top cell phys_taps)
# MODE abut : three rows sharing rails (row 0 N, row 1 above it flipped in Y
#             sharing VPWR, row -1 below it flipped in Y sharing VGND); the cell
#             beside itself in every left/right edge pairing, mirrored in X, and
#             beside the kit tap and inv_1                       (top cell phys_abut)
#
# The array is written flat (one cell).
# Cells are placed by their boundary box (236/0 or Magic's 235/4), which must start at 0,0.
# Kit cells are only instanced from the kit GDS into the array under build/.
import sys
import klayout.db as db
from physlib import boundary

TAP = "sky130_fd_sc_hs__tapvpwrvgnd_1"
INV = "sky130_fd_sc_hs__inv_1"


def fail(msg):
    sys.stderr.write("mkarray: " + msg + "\n")
    sys.exit(2)


def main(argv):
    if len(argv) != 6 or argv[1] not in ("taps", "abut"):
        fail("usage: mkarray.py taps|abut CELL_GDS CELL_NAME KIT_GDS OUT_GDS")
    mode, cell_gds, cell_name, kit_gds, out_gds = argv[1:]

    out = db.Layout()
    out.dbu = 0.001
    kinds = {}  # key -> (cell index in out, width, height) in dbu of out

    def take(path, name, key):
        src = db.Layout()
        src.read(path)
        if not src.has_cell(name):
            fail("no cell %s in %s" % (name, path))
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

    take(cell_gds, cell_name, "C")
    take(kit_gds, TAP, "T")
    if mode == "abut":
        take(kit_gds, INV, "I")

    top = out.create_cell("phys_" + mode)
    H = kinds["C"][2]
    for k, (_, _, h) in kinds.items():
        if h != H:
            fail("cell heights differ (%s: %d vs %d dbu)" % (k, h, H))

    def row(y0, flipped, items):
        """items: string like 'T C CF I' ; suffix F = mirrored in X."""
        x = 0
        for it in items.split():
            key, mx = it[0], it.endswith("F")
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
            x += w

    if mode == "taps":
        row(0, False, "T C T")
    else:
        # Every left|right edge pairing of the cell (R|L, R|R, L|L, L|R) and the cell's
        # both edges against the tap and inv_1; taps at most two cells apart (LU.2/LU.3).
        row(0, False, "T C C CF C T CF I C I T")
        row(H, True, "T CF T I CF C T C CF T")
        row(-H, True, "T I C C T CF CF I T")

    # flat: the kit deck in deep mode reports one fault once per cell context,
    # so a flat array makes its <item> count the number of faults
    top.flatten(-1, True)
    out.write(out_gds)


if __name__ == "__main__":
    main(sys.argv)
