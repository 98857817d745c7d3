# gds_prep.py IN.gds TOP OUT.gds: check that the flow wrote its routing on the kit's GDS layers,
# then copy the top cell's pin shapes (datatype 16) to drawing (20) for DRC. (klayout.db)
# The flow draws IO pin metal on x/16 only: without the copy the DRC deck sees cut wire ends.
# Gate (one line, exit 1 on FAIL): every shape in the top cell and in the flow's via cells (VIA_*)
# is on a kit routing layer below, and the top cell holds wires on met1 and met2 with vias.
import sys
import klayout.db as db

KIT = {  # layer/datatype -> name, the only ones the flow may write itself
    (67, 20): "li1", (67, 44): "mcon", (68, 20): "met1", (68, 44): "via", (69, 20): "met2",
    (69, 44): "via2", (70, 20): "met3", (70, 44): "via3", (71, 20): "met4", (71, 44): "via4",
    (72, 20): "met5", (235, 4): "prBoundary",
}
KIT.update({(n, 16): "pin" for n in range(67, 73)})
KIT.update({(n, 5): "label" for n in range(67, 73)})
NEED = [(68, 20), (69, 20)]  # signal wires in the top cell
NEED_VIA = [(67, 44), (68, 44)]  # li1-met1 and met1-met2 cuts in the via cells

def main(src, top, dst):
    ly = db.Layout()
    ly.read(src)
    t = ly.cell(top)
    if t is None:
        print(f"FAIL layers: no cell {top} in {src}")
        return 1
    own = [t] + [ly.cell(i.cell_index) for i in t.each_inst() if ly.cell(i.cell_index).name.startswith("VIA_")]
    own = list({c.cell_index(): c for c in own}.values())
    bad, count = [], {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        key = (info.layer, info.datatype)
        for c in own:
            n = c.shapes(li).size()
            if n == 0:
                continue
            count[(key, c is t)] = count.get((key, c is t), 0) + n
            if key not in KIT:
                bad.append(f"{n} shape(s) on {key[0]}/{key[1]} in {c.name}")
    miss = [f"{l}/{d}" for (l, d) in NEED if count.get(((l, d), True), 0) == 0]
    miss += [f"{l}/{d} (vias)" for (l, d) in NEED_VIA if count.get(((l, d), False), 0) + count.get(((l, d), True), 0) == 0]
    # pins x/16 -> x/20 in the top cell
    copied = 0
    for n in range(67, 73):
        src_li = ly.find_layer(n, 16)
        if src_li is None:
            continue
        dst_li = ly.layer(n, 20)
        for s in t.shapes(src_li).each():
            if s.is_box() or s.is_polygon() or s.is_path():
                t.shapes(dst_li).insert(s)
                copied += 1
    ly.write(dst)
    wires = ", ".join(f"{KIT[k]} {v}" for (k, top_), v in sorted(count.items()) if top_ and k[1] == 20)
    if bad or miss:
        print("FAIL layers: " + "; ".join(bad[:6] + [f"no shapes on {m}" for m in miss]))
        return 1
    print(f"PASS layers: routing on kit layers only (top cell: {wires}); {copied} pin shapes copied to x/20")
    return 0

if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:4]))
