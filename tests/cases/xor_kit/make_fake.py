#!/usr/bin/env python3
"""make_fake.py OUT_DIR [KIT.gds ...] : inputs for signoff/xor_kit.sh (test t31), built from the kit GDS at run time.
Kit set: the one signoff/xor_kit.py reads (default: the required hd GDS and every sky130_fd_sc_*.gds under $PDK_ROOT
and $FLOW_HOME/platforms; KIT.gds given replace it); each source cell below is taken from the first kit file that
holds it, and every D is measured against the whole kit set. Writes into OUT_DIR only (a build/ folder, never
committed):
  caught.gds   kit cells copied or traced, that must be caught (D < threshold), one cell each:
                 hd   lamx__exact_xor2     sky130_fd_sc_hd__xor2_1 traced as is
                      lamx__exact_inv      sky130_fd_sc_hd__inv_1 traced as is
                      lamx__exact_inv_my   sky130_fd_sc_hd__inv_1 traced, mirrored left-right (MY)
                      lamx__grow_li1       xor2_1, its largest core li1 shape grown 0.005 um on every side
                      lamx__add_met1       xor2_1 plus one met1 strap (0.14 um wide) along its largest core li1 shape
                      lamx__shift_li1      xor2_1 with every core li1 shape moved 0.005 um right
                      lamx__shift_core     xor2_1 with its whole core (all six layers) moved 0.005 um right and up
                      lamx__drop_li1       xor2_1 without its smallest core li1 shape
                      lamx__below          xor2_1 plus a met1 sheet just wide enough to bring D just below the threshold
                 hs   lamx__hs_copy_o21ai  sky130_fd_sc_hs__o21ai_1 copied as is (renamed; kit frame and rails kept)
                      lamx__hs_copy_a21oi_mx  sky130_fd_sc_hs__a21oi_1 copied, mirrored top-bottom (MX)
                      lamx__hs_copy_nand2_r180  sky130_fd_sc_hs__nand2_1 copied, rotated 180 degrees
                      lamx__hs_grow_li1    hs xor2_1 traced, its largest core li1 shape grown 0.005 um
                      lamx__hs_below       hs xor2_1 traced plus a met1 sheet bringing D just below the threshold
                 hdll lamx__hdll_exact_nor2   sky130_fd_sc_hdll__nor2_1 traced into our frame as is
                      lamx__hdll_exact_o21ai_my  hdll o21ai_1 traced, mirrored left-right (MY)
                      lamx__hdll_shift_core   hdll xor2_1 traced, whole core moved 0.005 um right and up
  above.gds    lamx__above, lamx__hs_above: the same sheets 0.005 um wider (D just at or above the threshold): pass
  caught.txt   one line per caught.gds cell: cell, kit cell, orientation, what was done
  probe.txt    per limit pair: tag, sheet widths (um) and D (vs every kit cell) of the below / above cells
Copy: the kit cell flattened and renamed, transformed in place (its frame kept), nothing else changed.
Trace: the kit rails (li1/met1 polygons crossing the frame's bottom / top edge) are removed, the core moved up by
(3.33 - kit row height)/2, the rail fingers (source straps) kept and lengthened to the new rails, new rails drawn
(li1 0.17 and met1 0.48 centred on y=0 and y=3.33, rail mcons kept at their x), prBoundary 235/4 = (0,0)-(w,3.33).
The sheet: one met1 rectangle as tall as the core's all-layer bbox (but 0.005 um off the met1 rails), from its left
edge, width stepped in 0.005 um (the grid); D is computed with signoff/xor_kit.py against every kit cell (the
tool's own measure).
"""
import sys, os
import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "signoff"))
import xor_kit as X  # noqa: E402

if len(sys.argv) < 2 or sys.argv[1].startswith("-"):
    print("usage: make_fake.py OUT_DIR [KIT.gds ...]", file=sys.stderr)
    sys.exit(2)
out = sys.argv[1]
os.makedirs(out, exist_ok=True)
try:
    kit_files = X.load_kits(X.kit_paths(sys.argv[2:])[0])
except (X.NoKit, X.InputError) as e:
    print(f"make_fake: {'nokit' if isinstance(e, X.NoKit) else 'ERROR'}: {e}", file=sys.stderr)
    sys.exit(3 if isinstance(e, X.NoKit) else 2)
kcores = [c for k in kit_files for c in k.cores]
DBU = kit_files[0].layout.dbu
U = int(round(1 / DBU))                           # dbu per um
G = int(round(X.GRID_UM * U))                     # one grid step, dbu
H_OURS = int(round(3.33 * U))                     # our row height, dbu
RAIL_HALF = {X.LI1: int(0.085 * U), X.MET1: int(0.24 * U)}
M1_W = int(0.14 * U)                              # met1 strap width
# orientation name -> transformation of a (w x h) frame onto itself (the orientations xor_kit.py tries)
ORIENT = {"R0": lambda w, h: db.Trans(db.Trans.R0, 0, 0), "MX": lambda w, h: db.Trans(db.Trans.M0, 0, h),
          "MY": lambda w, h: db.Trans(db.Trans.M90, w, 0), "R180": lambda w, h: db.Trans(db.Trans.R180, w, h)}


def kit_cell(name):
    """(layout, cell, frame box in dbu) of the named kit cell, from the first kit file that holds it"""
    for k in kit_files:
        c = k.layout.cell(name)
        if c is not None:
            for ld, _ in X.FRAME_LAYERS:
                li = k.layout.find_layer(*ld)
                if li is not None and not c.bbox_per_layer(li).empty():
                    return k.layout, c, c.bbox_per_layer(li)
            sys.exit(f"make_fake: {name} has no boundary layer")
    sys.exit(f"make_fake: no kit cell {name} in {' '.join(k.path for k in kit_files)}")


def trace(name, orient="R0"):
    """kit cell core traced into our frame: (width, {layer: region incl. rails}, {layer: core-only region}), all
    dbu; orient (R0, MX, MY, R180) transforms the result within our frame"""
    kit, c, fr = kit_cell(name)
    if fr.left != 0 or fr.bottom != 0:
        sys.exit(f"make_fake: {name} frame {fr} does not start at (0,0)")
    w, h_kit = fr.width(), fr.height()
    dy = (H_OURS - h_kit) // 2
    edges = db.Region([db.Box(0, 0, w, 1), db.Box(0, h_kit - 1, w, h_kit)])
    regs, core, rails_all = {}, {}, db.Region()
    for ld in X.LAYERS:
        li = kit.find_layer(*ld)
        r = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
        r.merge()
        if ld in RAIL_HALF:
            h = RAIL_HALF[ld]
            rails = r.interacting(edges)
            rails_all += rails
            core[ld] = (r - rails).moved(0, dy)
            fingers = rails - db.Region([db.Box(-U, -U, w + U, h), db.Box(-U, h_kit - h, w + U, h_kit + U)])
            fingers.merge()
            r = core[ld] + fingers.moved(0, dy)
            for p in (fingers & db.Region(db.Box(0, h, w, h + 1))).each():
                r.insert(db.Box(p.bbox().left, h, p.bbox().right, h + dy))
            for p in (fingers & db.Region(db.Box(0, h_kit - h - 1, w, h_kit - h))).each():
                r.insert(db.Box(p.bbox().left, h_kit - h + dy, p.bbox().right, H_OURS - h))
            r.insert(db.Box(0, -h, w, h))
            r.insert(db.Box(0, H_OURS - h, w, H_OURS + h))
        elif ld == X.MCON:
            continue
        else:
            core[ld] = r.moved(0, dy)
            r = core[ld].dup()
        regs[ld] = r
    li = kit.find_layer(*X.MCON)
    m = db.Region() if li is None else db.Region(c.begin_shapes_rec(li))
    onrail = m.interacting(rails_all)
    core[X.MCON] = (m - onrail).moved(0, dy)
    top = onrail & db.Region(db.Box(-U, h_kit // 2, w + U, h_kit + U))
    regs[X.MCON] = core[X.MCON] + (onrail - top) + top.moved(0, H_OURS - h_kit)
    t = ORIENT[orient](w, H_OURS)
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


def copy_into(ly, new_name, name, orient):
    """the kit cell flattened into layout ly as new_name, every layer, transformed by orient within its frame"""
    kit, c, fr = kit_cell(name)
    src = ly.create_cell(new_name + "_src")
    src.copy_tree(c)
    top = ly.create_cell(new_name)
    t = ORIENT[orient](fr.width(), fr.height()) * db.Trans(-fr.left, -fr.bottom)
    top.insert(db.CellInstArray(src.cell_index(), t))
    top.flatten(-1, True)                          # prunes the source cells, which only this instance used


def to_layout(cells, copies=None):
    """Layout holding the named traces {name: (w, regs, core)} and kit copies {name: (kit cell, orient)}"""
    ly = db.Layout()
    ly.dbu = DBU
    for name, (w, regs, _) in cells.items():
        c = ly.create_cell(name)
        for ld, r in regs.items():
            c.shapes(ly.layer(*ld)).insert(r)
        c.shapes(ly.layer(235, 4)).insert(db.Box(0, 0, w, H_OURS))
    for name, (kname, orient) in (copies or {}).items():
        copy_into(ly, name, kname, orient)
    return ly


def measure(name, tr):
    """D of the trace against every kit cell, as the tool computes it from the written GDS: (D, kit cell)"""
    ly = to_layout({name: tr})
    o = X.Core(ly, ly.cell(name))
    _, best, _ = X.nearest(o, kcores, G, X.THRESHOLD)
    return best[0], best[1].name


def write(path, cells, copies=None):
    to_layout(cells, copies).write(path + ".tmp.gds")
    os.replace(path + ".tmp.gds", path)


def write_text(path, text):
    with open(path + ".tmp", "w") as f:
        f.write(text)
    os.replace(path + ".tmp", path)


def core_shapes(tr, ld):
    return sorted(tr[2][ld].each(), key=lambda p: (p.area(), p.bbox().left, p.bbox().bottom))


def grown_li1(tr):
    """trace tr with its largest core li1 shape grown one grid step on every side"""
    big = core_shapes(tr, X.LI1)[-1]
    return edited(tr, X.LI1, (tr[2][X.LI1] - db.Region(big)) + db.Region(big).sized(G))


def shifted_core(tr):
    """trace tr with its whole core (all six layers) moved one grid step right and up"""
    for ld in X.LAYERS:
        tr = edited(tr, ld, tr[2][ld].moved(G, G))
    return tr


def sheet(tr, n):
    """trace tr plus a met1 sheet as tall as its core's all-layer bbox but one grid step off the met1 rails (a sheet
    touching a rail would be removed with it), n grid steps wide from the bbox's left edge"""
    cb = X.Core(regs=tr[2], name="probe").all_bbox
    rails = [p.bbox() for p in (tr[1][X.MET1] - tr[2][X.MET1]).merged().each()]
    y1 = max([cb.bottom] + [b.top + G for b in rails if b.center().y < H_OURS // 2])
    y2 = min([cb.top] + [b.bottom - G for b in rails if b.center().y >= H_OURS // 2])
    return added(tr, X.MET1, db.Region(db.Box(cb.left, y1, cb.left + n * G, y2)))


def limit_pair(tr):
    """bisection on the grid for the sheet width where D crosses the threshold: (lo, D(lo), nearest, hi, D(hi),
    nearest, bisection steps) with D(lo) < threshold <= D(hi), hi = lo + 1 grid step"""
    lo, hi = 0, X.Core(regs=tr[2], name="probe").all_bbox.width() // G   # lo: the trace itself; hi: a full sheet
    d_lo, d_hi = measure("p", sheet(tr, lo))[0], measure("p", sheet(tr, hi))[0]
    if not (d_lo < X.THRESHOLD <= d_hi):
        sys.exit(f"make_fake: ERROR: sheet cannot bracket the threshold (D {d_lo:.4f} .. {d_hi:.4f})")
    steps = 0
    while hi - lo > 1:                              # at most log2(width / 0.005) steps
        mid = (lo + hi) // 2
        if measure("p", sheet(tr, mid))[0] < X.THRESHOLD:
            lo = mid
        else:
            hi = mid
        steps += 1
    (d_lo, k_lo), (d_hi, k_hi) = measure("p", sheet(tr, lo)), measure("p", sheet(tr, hi))
    if not (d_lo < X.THRESHOLD <= d_hi):
        sys.exit(f"make_fake: ERROR: probe pair not monotone: D({lo}) {d_lo:.5f}, D({hi}) {d_hi:.5f}")
    return lo, d_lo, k_lo, hi, d_hi, k_hi, steps


cells, copies, above, manifest, probes = {}, {}, {}, [], []


def add_case(name, tr, kitcell, orient, what):
    """a traced cell that must be caught as kitcell in orientation orient"""
    cells[name] = tr
    manifest.append(f"{name} {kitcell} {orient} {what}")


def add_copy(name, kitcell, orient):
    """a kit cell copied (renamed, flattened) in orientation orient, that must be caught as kitcell, orient"""
    copies[name] = (kitcell, orient)
    manifest.append(f"{name} {kitcell} {orient} exact copy renamed, {orient}")


def add_limit(tag, below, above_name, tr, kitcell):
    """the limit pair of trace tr: below (caught) and above_name (passes), one probe.txt row each"""
    lo, d_lo, k_lo, hi, d_hi, k_hi, steps = limit_pair(tr)
    add_case(below, sheet(tr, lo), kitcell, "R0", f"met1 sheet {lo * G / U:.3f} um wide")
    above[above_name] = sheet(tr, hi)
    probes.append(f"{tag} {below} {lo * G / U:.3f} {d_lo:.5f} {k_lo} {above_name} {hi * G / U:.3f} {d_hi:.5f} {k_hi}")
    print(f"make_fake: limit {tag} after {steps} bisection steps: sheet {lo * G / U:.3f} um D={d_lo:.5f} ({k_lo}), "
          f"{hi * G / U:.3f} um D={d_hi:.5f} ({k_hi})")


# hd: traces into our frame, exact, mirrored and with one small edit each, and the limit pair
XOR, INV = "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__inv_1"
xor = trace(XOR)
add_case("lamx__exact_xor2", xor, XOR, "R0", "exact copy")
add_case("lamx__exact_inv", trace(INV), INV, "R0", "exact copy")
add_case("lamx__exact_inv_my", trace(INV, "MY"), INV, "MY", "exact copy mirrored left-right")
add_case("lamx__grow_li1", grown_li1(xor), XOR, "R0", "largest core li1 shape grown 0.005 um")
bb = core_shapes(xor, X.LI1)[-1].bbox()
strap = db.Region(db.Box(bb.center().x - M1_W // 2, bb.bottom, bb.center().x + M1_W // 2, bb.top))
add_case("lamx__add_met1", added(xor, X.MET1, strap), XOR, "R0",
         f"one met1 strap {M1_W / U:.2f}x{bb.height() / U:.3f} um added")
add_case("lamx__shift_li1", edited(xor, X.LI1, xor[2][X.LI1].moved(G, 0)), XOR, "R0", "core li1 moved 0.005 um right")
add_case("lamx__shift_core", shifted_core(xor), XOR, "R0", "whole core moved 0.005 um right and up")
small = core_shapes(xor, X.LI1)[0]
add_case("lamx__drop_li1", edited(xor, X.LI1, xor[2][X.LI1] - db.Region(small)), XOR, "R0",
         f"smallest core li1 shape ({small.area() / U / U:.4f} um2) removed")
add_limit("hd", "lamx__below", "lamx__above", xor, XOR)

# hs (our 3.33 um site): renamed copies in three orientations, a trace with one small edit, and the limit pair
add_copy("lamx__hs_copy_o21ai", "sky130_fd_sc_hs__o21ai_1", "R0")
add_copy("lamx__hs_copy_a21oi_mx", "sky130_fd_sc_hs__a21oi_1", "MX")
add_copy("lamx__hs_copy_nand2_r180", "sky130_fd_sc_hs__nand2_1", "R180")
HS_XOR = "sky130_fd_sc_hs__xor2_1"
hs_xor = trace(HS_XOR)
add_case("lamx__hs_grow_li1", grown_li1(hs_xor), HS_XOR, "R0", "largest core li1 shape grown 0.005 um")
add_limit("hs", "lamx__hs_below", "lamx__hs_above", hs_xor, HS_XOR)

# hdll: traces into our frame, exact, mirrored and with the whole core moved
add_case("lamx__hdll_exact_nor2", trace("sky130_fd_sc_hdll__nor2_1"), "sky130_fd_sc_hdll__nor2_1", "R0", "exact copy")
add_case("lamx__hdll_exact_o21ai_my", trace("sky130_fd_sc_hdll__o21ai_1", "MY"), "sky130_fd_sc_hdll__o21ai_1", "MY",
         "exact copy mirrored left-right")
add_case("lamx__hdll_shift_core", shifted_core(trace("sky130_fd_sc_hdll__xor2_1")), "sky130_fd_sc_hdll__xor2_1", "R0",
         "whole core moved 0.005 um right and up")

write(os.path.join(out, "caught.gds"), cells, copies)
write(os.path.join(out, "above.gds"), above)
write_text(os.path.join(out, "caught.txt"), "\n".join(manifest) + "\n")
write_text(os.path.join(out, "probe.txt"), "\n".join(probes) + "\n")
print(f"make_fake: wrote {out}/caught.gds ({len(cells) + len(copies)} cells), {out}/above.gds ({len(above)} cells), "
      f"from {len(kit_files)} kit GDS files")
