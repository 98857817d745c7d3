# LEF pins against the Liberty: the same pins, each with the DIRECTION and USE its Liberty asks for.
#
#   python3 phys/lefpins.py CELL_NAME REPORT --lib LIBERTY [--lib LIBERTY ...] LEF [LEF ...]
#
# For the macro CELL_NAME in each LEF and the cell CELL_NAME in each Liberty:
#  - the LEF's pins are the Liberty's pin and pg_pin groups (pins of direction internal excluded);
#  - each pin has exactly one DIRECTION and one USE statement;
#  - pin:    DIRECTION INPUT | OUTPUT | INOUT from `direction : input | output | inout`
#            (OUTPUT TRISTATE when the pin has three_state); USE CLOCK if `clock : true`, else SIGNAL;
#  - pg_pin: USE POWER for pg_type primary_power backup_power internal_power nwell deepnwell,
#            USE GROUND for primary_ground backup_ground internal_ground pwell deeppwell;
#            DIRECTION from the pg_pin's `direction` if it has one, else INOUT (as the kit's hs LEF
#            gives every supply and body pin).
# Bus and bundle groups are refused (not handled). Exit 0 = pass, 1 = a check failed, 2 = run error.
import os
import re
import sys
from lefcheck import parse_macro, tokens, write_report

PG_USE = {"primary_power": "POWER", "backup_power": "POWER", "internal_power": "POWER",
          "nwell": "POWER", "deepnwell": "POWER",
          "primary_ground": "GROUND", "backup_ground": "GROUND", "internal_ground": "GROUND",
          "pwell": "GROUND", "deeppwell": "GROUND"}
LEF_DIR = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}


class LibError(Exception):
    pass


def lib_tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = text.replace("\\\n", " ")
    return re.findall(r'"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', text)


def unq(t):
    return t[1:-1] if t.startswith('"') else t


def parse_groups(toks):
    """Top-level groups as (type, args, attrs dict of simple attributes, child groups)."""
    pos = 0
    n = len(toks)

    def group(pos):
        # at NAME ( args ) {
        gtype = toks[pos]
        pos += 2
        args = []
        while toks[pos] != ")":
            if toks[pos] != ",":
                args.append(unq(toks[pos]))
            pos += 1
        pos += 1
        if toks[pos] != "{":
            raise LibError("group %s(%s) has no body" % (gtype, ",".join(args)))
        pos += 1
        attrs, kids = {}, []
        while pos < n and toks[pos] != "}":
            t = toks[pos]
            nxt = toks[pos + 1] if pos + 1 < n else ""
            if t == ";":
                pos += 1
            elif nxt == ":":
                pos += 2
                vals = []
                while pos < n and toks[pos] not in (";", "}"):
                    vals.append(unq(toks[pos]))
                    pos += 1
                if pos < n and toks[pos] == ";":
                    pos += 1
                attrs[t] = " ".join(vals)
            elif nxt == "(":
                # complex attribute NAME (...) ; or a group NAME (...) { ... }
                j = pos + 2
                depth = 1
                while j < n and depth:
                    depth += {"(": 1, ")": -1}.get(toks[j], 0)
                    j += 1
                if j < n and toks[j] == "{":
                    pos, g = group(pos)
                    kids.append(g)
                else:
                    pos = j + 1 if j < n and toks[j] == ";" else j
            else:
                raise LibError("unexpected token %r" % t)
        if pos >= n:
            raise LibError("group %s(%s) not closed" % (gtype, ",".join(args)))
        return pos + 1, (gtype, args, attrs, kids)

    out = []
    while pos < n:
        if pos + 1 < n and toks[pos + 1] == "(":
            pos, g = group(pos)
            out.append(g)
        else:
            raise LibError("unexpected token %r at top level" % toks[pos])
    return out


def liberty_pins(path, name):
    """{pin: (want DIRECTION, want USE, why)} for cell name, or raise LibError."""
    with open(path) as f:
        groups = parse_groups(lib_tokens(f.read()))
    cells = [c for lib in groups if lib[0] == "library" for c in lib[3] if c[0] == "cell" and c[1] == [name]]
    if len(cells) != 1:
        raise LibError("%d cells %s" % (len(cells), name))
    want = {}
    for gtype, args, attrs, kids in cells[0][3]:
        if gtype in ("bus", "bundle"):
            raise LibError("%s group %s: not handled" % (gtype, ",".join(args)))
        if gtype == "pin":
            d = attrs.get("direction", "")
            if d == "internal":
                continue
            if d not in LEF_DIR:
                raise LibError("pin %s: direction %r" % (args[0], d))
            lef_dir = LEF_DIR[d] + (" TRISTATE" if d == "output" and "three_state" in attrs else "")
            clk = attrs.get("clock", "false")
            if clk not in ("true", "false"):
                raise LibError("pin %s: clock %r" % (args[0], clk))
            for pin in args:
                want[pin] = (lef_dir, "CLOCK" if clk == "true" else "SIGNAL",
                             "direction : %s, clock : %s" % (d, clk))
        elif gtype == "pg_pin":
            t = attrs.get("pg_type", "")
            if t not in PG_USE:
                raise LibError("pg_pin %s: pg_type %r" % (args[0], t))
            d = attrs.get("direction", "inout")
            if d not in LEF_DIR:
                raise LibError("pg_pin %s: direction %r" % (args[0], d))
            for pin in args:
                want[pin] = (LEF_DIR[d], PG_USE[t], "pg_type : %s%s" % (
                    t, ", direction : %s" % d if "direction" in attrs else ""))
    return want


def main(argv):
    args = argv[1:]
    libs, lefs, pos = [], [], []
    while args:
        a = args.pop(0)
        if a == "--lib":
            if not args:
                sys.stderr.write("lefpins: --lib needs a file\n")
                return 2
            libs.append(args.pop(0))
        elif a.startswith("-"):
            sys.stderr.write("lefpins: unknown option %s\n" % a)
            return 2
        else:
            pos.append(a)
    if len(pos) < 3 or not libs:
        sys.stderr.write("usage: lefpins.py CELL_NAME REPORT --lib LIBERTY [--lib ...] LEF [LEF ...]\n")
        return 2
    name, rpt, lefs = pos[0], pos[1], pos[2:]
    errs, lines = [], []
    wrong = set()
    wants = []
    for lib in libs:
        try:
            wants.append((os.path.basename(lib), liberty_pins(lib, name)))
        except (OSError, LibError, IndexError) as e:
            sys.stderr.write("lefpins: %s: %s\n" % (lib, e))
            return 2
    for lef in lefs:
        tag = os.path.basename(lef)
        if not os.path.isfile(lef):
            errs.append("%s: no such LEF file" % lef)
            continue
        m = parse_macro(tokens(lef), name)
        if m is None:
            errs.append("%s: no MACRO %s" % (tag, name))
            continue
        for ltag, want in wants:
            for pin in sorted(set(m["pins"]) - set(want)):
                errs.append("%s: pin %s is not in %s" % (tag, pin, ltag))
                wrong.add((tag, pin))
            for pin in sorted(set(want) - set(m["pins"])):
                errs.append("%s: %s pin %s is not in the LEF" % (tag, ltag, pin))
                wrong.add((tag, pin))
            for pin in m["pin_order"]:
                if pin not in want:
                    continue
                wdir, wuse, why = want[pin]
                at = m["attrs"].get(pin, {})
                bad = []
                for key, w in (("DIRECTION", wdir), ("USE", wuse)):
                    got = at.get(key, [])
                    if len(got) != 1:
                        bad.append("%d %s statements" % (len(got), key))
                    elif got[0] != w:
                        bad.append("%s %s, want %s %s" % (key, got[0], key, w))
                if bad:
                    errs.append("%s: pin %s: %s (%s: %s)" % (tag, pin, "; ".join(bad), ltag, why))
                    wrong.add((tag, pin))
                else:
                    lines.append("ok %s: pin %s DIRECTION %s USE %s (%s: %s)" % (tag, pin, wdir, wuse, ltag, why))
    head = ["lefpins %s: LEF %s, Liberty %s" % (name, " ".join(os.path.basename(l) for l in lefs),
                                                " ".join(t for t, _ in wants))]
    # pins found wrong (LEF, pin), however many Liberty files say so
    return write_report(rpt, "lefpins %s" % name, head, errs, lines, ["wrong pins %d" % len(wrong)])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
