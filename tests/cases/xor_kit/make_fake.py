#!/usr/bin/env python3
"""make_fake.py KIT.gds OUT_DIR : inputs for signoff/xor_kit.sh (test t31), built from the kit GDS at run time.
Writes into OUT_DIR only (a build/ folder, never committed):
  caught.gds   traced kit cores that must be caught (D < threshold), one cell each:
                 lamx__exact_xor2     sky130_fd_sc_hd__xor2_1 as is
                 lamx__exact_inv      sky130_fd_sc_hd__inv_1 as is
                 lamx__exact_inv_my   sky130_fd_sc_hd__inv_1 mirrored left-right (MY)
                 lamx__grow_li1       xor2_1, its largest core li1 shape grown 0.005 um on every side
                 lamx__add_met1       xor2_1 plus one met1 strap (0.14 um wide) along its largest core li1 shape
                 lamx__shift_li1      xor2_1 with every core li1 shape moved 0.005 um right
                 lamx__shift_core     xor2_1 with its whole core (all six layers) moved 0.005 um right and up
                 lamx__drop_li1       xor2_1 without its smallest core li1 shape
                 lamx__below          xor2_1 plus a met1 sheet just wide enough to bring D just below the threshold
  above.gds    lamx__above          the same sheet 0.005 um wider: D just at or above the threshold, must pass
  caught.txt   one line per caught.gds cell: cell, kit cell, orientation, what was done
  probe.txt    sheet widths (um) and D (vs every kit cell) of lamx__below and lamx__above, and the threshold
Trace: the kit rails (li1/met1 polygons crossing y=0 / y=2.72) are removed, the core moved up by (3.33-2.72)/2,
the rail fingers (source straps) kept and lengthened to the new rails, new rails drawn (li1 0.17 and met1 0.48
centred on y=0 and y=3.33, rail mcons kept at their x), prBoundary 235/4 = (0,0)-(w,3.33).
The sheet: one met1 rectangle as tall as the core's all-layer bbox, from its left edge, width stepped in 0.005 um
(the grid); D is computed with signoff/xor_kit.py against every kit cell (the tool's own measure).
"""
import sys, os
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "signoff"))
import xor_kit as X  # noqa: E402

if len(sys.argv) != 3:
    print("usage: make_fake.py KIT.gds OUT_DIR", file=sys.stderr)
    sys.exit(2)
kitpath, out = sys.argv[1], sys.argv[2]
os.makedirs(out, exist_ok=True)
kit, kcores, _ = X.kit_cores(kitpath)
U = int(round(1 / kit.dbu))                       # dbu per um
G = int(round(X.GRID_UM * U))                     # one grid step, dbu
H_KIT, H_OURS = int(2.72 * U), int(3.33 * U)
DY = (H_OURS - H_KIT) // 2
RAIL_HALF = {X.LI1: int(0.085 * U), X.MET1: int(0.24 * U)}
M1_W = int(0.14 * U)                              # met1 strap width


def trace(name, mirror=False):
    """kit cell core traced into our frame: (width, {layer: region incl. rails}, {layer: core-only region})"""
    c = kit.cell(name)
    w = int(round(c.dbbox_per_layer(kit.find_layer(236, 0)).width() * U))
    edges = db.Region([db.Box(0, 0, w, 1), db.Box(0, H_KIT - 1, w, H_KIT)])
    regs, core, rails_all = {}, {}, db.Region()
    for ld in X.LAYERS:
        li = kit.find_layer(*ld)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        r.merge()
        if ld in RAIL_HALF:
            h = RAIL_HALF[ld]
            rails = r.interacting(edges)
            rails_all += rails
            core[ld] = (r - rails).moved(0, DY)
            fingers = rails - db.Region([db.Box(-U, -U, w + U, h), db.Box(-U, H_KIT - h, w + U, H_KIT + U)])
            fingers.merge()
            r = core[ld] + fingers.moved(0, DY)
            for p in (fingers & db.Region(db.Box(0, h, w, h + 1))).each():
                r.insert(db.Box(p.bbox().left, h, p.bbox().right, h + DY))
            for p in (fingers & db.Region(db.Box(0, H_KIT - h - 1, w, H_KIT - h))).each():
                r.insert(db.Box(p.bbox().left, H_KIT - h + DY, p.bbox().right, H_OURS - h))
            r.insert(db.Box(0, -h, w, h))
            r.insert(db.Box(0, H_OURS - h, w, H_OURS + h))
        elif ld == X.MCON:
            continue
        else:
            core[ld] = r.moved(0, DY)
            r = core[ld].dup()
        regs[ld] = r
    li = kit.find_layer(*X.MCON)
    m = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
    onrail = m.interacting(rails_all)
    core[X.MCON] = (m - onrail).moved(0, DY)
    top = onrail & db.Region(db.Box(-U, H_KIT // 2, w + U, H_KIT + U))
    regs[X.MCON] = core[X.MCON] + (onrail - top) + top.moved(0, H_OURS - H_KIT)
    if mirror:
        t = db.Trans(db.Trans.M90, w, 0)  # x -> w - x
        regs = {ld: r.transformed(t) for ld, r in regs.items()}
        core = {ld: r.transformed(t) for ld, r in core.items()}
    return w, {ld: r.merged() for ld, r in regs.items()}, {ld: r.merged() for ld, r in core.items()}


def edited(tr, ld, new_core_ld):
    """a copy of trace tr with the core shapes of layer ld replaced by new_core_ld (rails and fingers kept)"""
    w, regs, core = tr
    regs = dict(regs)
    regs[ld] = ((regs[ld] - core[ld]) + new_core_ld).merged()
    core = dict(core)
    core[ld] = new_core_ld.merged()
    return w, regs, core


def added(tr, ld, shape):
    """a copy of trace tr with a region added to layer ld"""
    w, regs, core = tr
    regs, core = dict(regs), dict(core)
    regs[ld], core[ld] = (regs[ld] + shape).merged(), (core[ld] + shape).merged()
    return w, regs, core


def to_layout(cells):
    """Layout holding the named traces: {name: (w, regs, core)}"""
    ly = db.Layout()
    ly.dbu = kit.dbu
    for name, (w, regs, _) in cells.items():
        c = ly.create_cell(name)
        for ld, r in regs.items():
            c.shapes(ly.layer(*ld)).insert(r)
        c.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, w, H_OURS))
    return ly


def measure(name, tr):
    """D of the trace against every kit cell, as the tool computes it from the written GDS: (D, kit cell)"""
    ly = to_layout({name: tr})
    o = X.Core(ly, ly.cell(name))
    _, best, _ = X.nearest(o, kcores, G, X.THRESHOLD)
    return best[0], best[1].name


def write(path, cells):
    to_layout(cells).write(path + ".tmp.gds")
    os.replace(path + ".tmp.gds", path)


def write_text(path, text):
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def core_shapes(tr, ld):
    return sorted(tr[2][ld].each(), key=lambda p: (p.area(), p.bbox().left, p.bbox().bottom))


XOR, INV = "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1"
xor = trace(XOR)
cells, manifest = {}, []


def add_case(name, tr, kitcell, orient, what):
    cells[name] = tr
    manifest.append(f"{name} {kitcell} {orient} {what}")


add_case("lamx__exact_xor2", xor, XOR, "R0", "exact copy")
add_case("lamx__exact_inv", trace(INV), INV, "R0", "exact copy")
add_case("lamx__exact_inv_my", trace(INV, mirror=True), INV, "MY", "exact copy mirrored left-right")
big = core_shapes(xor, X.LI1)[-1]
li_grown = (xor[2][X.LI1] - db.Region(big)) + db.Region(big).sized(G)
add_case("lamx__grow_li1", edited(xor, X.LI1, li_grown), XOR, "R0", "largest core li1 shape grown 0.005 um")
bb = big.bbox()
strap = db.Region(db.Box(bb.center().x - M1_W // 2, bb.bottom, bb.center().x + M1_W // 2, bb.top))
add_case("lamx__add_met1", added(xor, X.MET1, strap), XOR, "R0",
         f"one met1 strap {M1_W / U:.2f}x{bb.height() / U:.3f} um added")
add_case("lamx__shift_li1", edited(xor, X.LI1, xor[2][X.LI1].moved(G, 0)), XOR, "R0", "core li1 moved 0.005 um right")
sc = xor
for ld in X.LAYERS:
    sc = edited(sc, ld, xor[2][ld].moved(G, G))
add_case("lamx__shift_core", sc, XOR, "R0", "whole core moved 0.005 um right and up")
small = core_shapes(xor, X.LI1)[0]
add_case("lamx__drop_li1", edited(xor, X.LI1, xor[2][X.LI1] - db.Region(small)), XOR, "R0",
         f"smallest core li1 shape ({small.area() / U / U:.4f} um2) removed")

# threshold probe: met1 sheet over the core, width n grid steps; find the n where D crosses the threshold
cb = X.Core(regs=xor[2], name="xor").all_bbox


def sheet(n):
    return added(xor, X.MET1, db.Region(db.Box(cb.left, cb.bottom, cb.left + n * G, cb.top)))


lo, hi = 0, cb.width() // G                        # D(lo) < threshold (lo = exact copy), D(hi) >= threshold
d_lo, d_hi = measure("p", sheet(lo))[0], measure("p", sheet(hi))[0]
if not (d_lo < X.THRESHOLD <= d_hi):
    print(f"make_fake: ERROR: sheet cannot bracket the threshold (D {d_lo:.4f} .. {d_hi:.4f})", file=sys.stderr)
    sys.exit(1)
steps = 0
while hi - lo > 1:                                  # bisection on the grid: at most log2(width / 0.005) steps
    mid = (lo + hi) // 2
    if measure("p", sheet(mid))[0] < X.THRESHOLD:
        lo = mid
    else:
        hi = mid
    steps += 1
(d_lo, k_lo), (d_hi, k_hi) = measure("lamx__below", sheet(lo)), measure("lamx__above", sheet(hi))
if not (d_lo < X.THRESHOLD <= d_hi):
    print(f"make_fake: ERROR: probe pair not monotone: D({lo}) {d_lo:.5f}, D({hi}) {d_hi:.5f}", file=sys.stderr)
    sys.exit(1)
add_case("lamx__below", sheet(lo), XOR, "R0", f"met1 sheet {lo * G / U:.3f} um wide")

write(os.path.join(out, "caught.gds"), cells)
write(os.path.join(out, "above.gds"), {"lamx__above": sheet(hi)})
write_text(os.path.join(out, "caught.txt"), "\n".join(manifest) + "\n")
write_text(os.path.join(out, "probe.txt"), f"threshold {X.THRESHOLD}\nbelow {lo * G / U:.3f} {d_lo:.5f} {k_lo}\n"
           f"above {hi * G / U:.3f} {d_hi:.5f} {k_hi}\n")
print(f"make_fake: wrote {out}/caught.gds ({len(cells)} cells), {out}/above.gds; threshold probe after {steps} "
      f"bisection steps: sheet {lo * G / U:.3f} um D={d_lo:.5f} ({k_lo}), {hi * G / U:.3f} um D={d_hi:.5f} ({k_hi})")
