# Shared by the phys/ scripts (klayout.db).
import klayout.db as db

# The abutment box: kit cells carry it on 236/0; Magic writes a cell's FIXED_BBOX on
# 235/4 (the PDK's prBoundary.boundary). Either is taken; with both they must agree.
BOUNDARY_LAYERS = [(236, 0), (235, 4)]


def boundary(layout, cell):
    """Return (box, 'L/D', error). box is None when there is no boundary or the layers disagree."""
    found = []
    for ln, dt in BOUNDARY_LAYERS:
        li = layout.find_layer(ln, dt)
        if li is None:
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        if not r.is_empty():
            found.append((r.bbox(), "%d/%d" % (ln, dt)))
    if not found:
        return None, "", "no boundary on 236/0 or 235/4"
    if len(found) > 1 and found[0][0] != found[1][0]:
        return None, "", "boundary 236/0 %s differs from 235/4 %s" % (found[0][0], found[1][0])
    return found[0][0], " ".join(f[1] for f in found), ""


# Drawn layers of the kit (GDS layer/datatype) named as in the kit's KLayout deck.
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "hvtp": (78, 44), "lvtn": (125, 44),
    "areaid.sc": (81, 4), "prBoundary": (235, 4), "boundary": (236, 0),
}


def layer_region(layout, cell, name):
    """Merged region of a named layer (LAYERS) in cell, hierarchy flattened; empty if absent."""
    ln, dt = LAYERS[name]
    li = layout.find_layer(ln, dt)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()
