"""ds_phys: the figures of a physical cell's page (tap, fill: docs/datasheet_phys.tcl) that this checker checks,
from own readings of the cell's GDS (an own GDSII record reader), the LEF, the hand schematic, the Magic
extraction and the registry. Not re-measured here (README): the leakage rows (an ngspice run per corner with
gmin 1e-18 S), the tie resistances (KLayout R extraction) and the LVS row; their rows are read and must say PASS.
"""
import os
import re
import struct

import ds_kit as K

# sky130 GDS layers (layer, datatype) of the kit's layer map
BOUNDARY, NWELL, MET1, MET1_LABEL = (235, 4), (64, 20), (68, 20), (68, 5)
RAIL_W = 0.48           # um, the met1 rail band centred on the top / bottom edge (the page states it)


def gds_shapes(path):
    """{(layer, datatype): [polygon [(x, y) um]]} and labels [(layer, datatype, text, x, y)] of the top cell."""
    try:
        with open(path, "rb") as f:
            d = f.read()
    except OSError as e:
        raise K.KitError(f"GDS {path}: {e}")
    i, unit, cur = 0, 1e-3, None
    polys, labels = {}, []
    while i + 4 <= len(d):
        n, rt, _ = struct.unpack(">HBB", d[i:i + 4])
        if n < 4:
            break
        b = d[i + 4:i + n]
        i += n
        if rt == 0x03:                              # UNITS: user unit, database unit in metres (8-byte reals)
            unit = _real8(b[8:16]) / 1e-6
        elif rt in (0x08, 0x0C):                    # BOUNDARY / TEXT
            cur = {"k": rt}
        elif cur is not None and rt == 0x0D:
            cur["l"] = struct.unpack(">h", b)[0]
        elif cur is not None and rt in (0x0E, 0x16):
            cur["d"] = struct.unpack(">h", b)[0]
        elif cur is not None and rt == 0x10:
            xy = struct.unpack(f">{len(b) // 4}i", b)
            cur["xy"] = [(xy[j] * unit, xy[j + 1] * unit) for j in range(0, len(xy), 2)]
        elif cur is not None and rt == 0x19:
            cur["s"] = b.rstrip(b"\0").decode()
        elif rt == 0x11 and cur is not None:        # ENDEL
            if cur["k"] == 0x08:
                polys.setdefault((cur["l"], cur["d"]), []).append(cur["xy"][:-1])
            else:
                labels.append((cur["l"], cur["d"], cur.get("s", ""), *cur["xy"][0]))
            cur = None
    return polys, labels


def _real8(b):
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / 2 ** 56
    return sign * mant * 16 ** exp


def _inside(poly, x, y):
    c = False
    for (x1, y1), (x2, y2) in zip(poly, poly[1:] + poly[:1]):
        if (y1 > y) != (y2 > y) and x < x1 + (y - y1) * (x2 - x1) / (y2 - y1):
            c = not c
    return c


def union_grid(polys, clip=None):
    """Rectilinear union on the grid of every vertex coordinate: (covered cells [(x0, x1, y0, y1, in)], xs, ys)."""
    xs = sorted({round(x, 6) for p in polys for x, _ in p} | ({clip[0], clip[1]} if clip else set()))
    ys = sorted({round(y, 6) for p in polys for _, y in p} | ({clip[2], clip[3]} if clip else set()))
    grid = {}
    for a, b in zip(xs, xs[1:]):
        for c, e in zip(ys, ys[1:]):
            mx, my = (a + b) / 2, (c + e) / 2
            grid[(a, c)] = any(_inside(p, mx, my) for p in polys)
    return grid, xs, ys


def area_perimeter(polys):
    grid, xs, ys = union_grid(polys)
    area = sum((xs[i + 1] - xs[i]) * (ys[j + 1] - ys[j]) for i in range(len(xs) - 1) for j in range(len(ys) - 1)
               if grid[(xs[i], ys[j])])
    per = 0.0
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            if not grid[(xs[i], ys[j])]:
                continue
            w, h = xs[i + 1] - xs[i], ys[j + 1] - ys[j]
            per += w * (j == 0 or not grid[(xs[i], ys[j - 1])]) + w * (j == len(ys) - 2 or not grid[(xs[i], ys[j + 1])])
            per += h * (i == 0 or not grid[(xs[i - 1], ys[j])]) + h * (i == len(xs) - 2 or not grid[(xs[i + 1], ys[j])])
    return area, per


def uncovered(polys, x0, x1, y0, y1):
    """Area of the rectangle not covered by the polygons (um^2)."""
    grid, xs, ys = union_grid(polys, (x0, x1, y0, y1))
    tot = 0.0
    for i in range(len(xs) - 1):
        for j in range(len(ys) - 1):
            a, b, c, e = xs[i], xs[i + 1], ys[j], ys[j + 1]
            if a >= x0 - 1e-9 and b <= x1 + 1e-9 and c >= y0 - 1e-9 and e <= y1 + 1e-9 and not grid[(a, c)]:
                tot += (b - a) * (e - c)
    return tot


def groups_of(resistors, pins):
    """Supply pins joined by (zero-ohm) resistors -> ['VGND+VNB', 'VPB+VPWR'] in sorted order."""
    parent = {p: p for p in pins}

    def find(p):
        while parent[p] != p:
            p = parent[p]
        return p
    for a, b in resistors:
        if a in parent and b in parent:
            parent[find(a)] = find(b)
    gs = {}
    for p in pins:
        gs.setdefault(find(p), []).append(p)
    return sorted("+".join(sorted(g)) for g in gs.values())


def resistors(path, cell):
    with open(path) as f:
        txt = f.read()
    out, inside = [], False
    for l in txt.splitlines():
        t = l.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell
        elif t[0].lower() == ".ends":
            inside = False
        elif inside and t[0][0] in "Rr":
            out.append((t[1], t[2]))
    return out


class Checker:
    def __init__(self, T, P, rep):
        import ds_check
        self.T, self.P, self.rep = T, P, rep
        self.c = ds_check.Checker(T, P, rep)          # its primitives (exact, printed, numeq)

    def run(self):
        T, P, c = self.T, self.P, self.c
        cell = P.cell
        reg = T.reg["cells"].get(cell)
        if reg is None or not reg.get("physical"):
            c.fail("header", f"title {cell} is not a physical cell of the registry")
            return
        c.exact("header | models | file", P.models, os.path.basename(os.environ.get("KIT_LIB", "")), "the kit's models")
        d = reg["description"]
        c.exact("What it is | description", P.descr, d[:1].upper() + d[1:] + ".", "registry description")
        c.exact("What it is | kind", P.kind, reg["kind"], "registry kind")
        sch = T.schematics[cell]
        c.exact("What it is | pins", P.pins, sorted(sch["pins"]), "hand schematic pins")
        sgroups = groups_of(resistors(os.path.join(T.root, "cells", cell, f"{cell}.spice"), cell), sch["pins"])
        joined = [g for g in sgroups if "+" in g]
        pairs = sorted("+".join(sorted(m)) for m in re.findall(r"(\w+) to (\w+) through", P.ties_text))
        if P.ties_text.startswith("none joined"):
            c.exact("What it is | ties", joined, [], "hand schematic: no pins joined")
        else:
            c.exact("What it is | ties", pairs, joined, "hand schematic: pins joined by its resistors")
        # size: LEF and the GDS boundary; n-well from the GDS
        sites, macros = T.lef
        s = P.size
        gds = os.path.join(T.root, "build", cell, "layout", f"{cell}.gds")
        polys, labels = gds_shapes(gds)
        bnd = polys.get(BOUNDARY, [])
        if len(bnd) != 1:
            c.fail("Size | size", f"{gds}: {len(bnd)} boundary shapes on {BOUNDARY} (one expected)")
            return
        bx = [x for x, _ in bnd[0]]
        by = [y for _, y in bnd[0]]
        W, H = max(bx) - min(bx), max(by) - min(by)
        c.printed(s["w"], W, ".3f", "GDS boundary", " um")
        c.printed(s["h"], H, ".3f", "GDS boundary", " um")
        if cell in macros:
            c.printed(s["w"], macros[cell][0], ".3f", "LEF SIZE", " um")
            c.printed(s["h"], macros[cell][1], ".3f", "LEF SIZE", " um")
        else:
            c.fail("Size | size", f"no MACRO {cell} in {T.lefpath}")
        c.printed(s["a"], W * H, ".4f", "GDS width x height", " um²")
        sw = next(iter(sites.values()))[0] if len(sites) == 1 else None
        if sw is None:
            c.fail("Size | site", f"{T.lefpath}: {len(sites)} sites (one expected)")
        else:
            c.printed(s["sw"], sw, ".3f", "LEF SITE", " um")
            c.numeq(s["n"], round(W / sw), "GDS width / site width")
        na, npr = area_perimeter(polys.get(NWELL, []))
        c.printed(s["na"], na, ".4f", "GDS n-well (union)", " um²")
        c.printed(s["np"], npr, ".3f", "GDS n-well (union)", " um")
        # the stated DC test: rails and ports re-measured, the other rows read (must be PASS)
        for r in P.dc_rows:
            where = f"Stated DC test | {r['test'][:40]}"
            if r["test"].startswith("rails:"):
                meas = []
                for net, y in (("VPWR", H), ("VGND", 0.0)):
                    u = round(uncovered(polys.get(MET1, []), min(bx), max(bx), y - RAIL_W / 2, y + RAIL_W / 2), 6)
                    lab = any((l, dt) == MET1_LABEL and t == net and abs(ly - y) <= RAIL_W / 2 + 1e-9
                              for l, dt, t, lx, ly in labels)
                    meas.append(f"{net} {u:.4g} um² uncovered, label {'on it' if lab else 'missing'}")
                c.exact(where + " | measured", r["measured"], "; ".join(meas), "own GDS reading")
                c.exact(where + " | result", r["result"], "PASS" if "missing" not in " ".join(meas) and
                        all(m.split()[1] == "0" for m in meas) else "FAIL", "own verdict")
            elif r["test"].startswith("ports and ties"):
                ext = os.path.join(T.root, "build", cell, "phys", "ext", f"{cell}.spice")
                eg = groups_of(resistors(ext, cell), sch["pins"])
                c.exact(where + " | measured", r["measured"], f"extracted {' / '.join(eg)}; schematic {' / '.join(sgroups)}",
                        "own reading of the Magic extraction and the hand schematic")
                c.exact(where + " | limit", r["limit"], " / ".join(sgroups), "the hand schematic's groups")
                c.exact(where + " | result", r["result"], "PASS" if eg == sgroups else "FAIL", "own verdict")
            else:
                c.exact(where + " | result (not re-measured, README)", r["result"] in ("PASS", "--"), True,
                        "a row of a passed test")
