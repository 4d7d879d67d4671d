#!/usr/bin/env python3
"""xor_kit.py OURS.gds [KIT.gds] [--cells a,b] [--show-threshold] : fail if the device core of any cell of OURS is
too similar to the device core of a kit sky130_fd_sc_hd cell (an exact copy, or a copy with small edits), whatever
the row height and rails around it.

Core (identical for our cells and kit cells):
  1. flatten the cell; take the six layers that carry a cell's layout: diff 65/20, poly 66/20, licon 66/44,
     li1 67/20, mcon 67/44, met1 68/20, each merged.
  2. frame = prBoundary 235/4 if the cell has it, else 236/0 (the prBoundary datatype the kit hd GDS uses),
     else areaid.standardc 81/4, else the cell bbox of li1+met1 (a warning is printed).
  3. rails removed: every merged li1 / met1 polygon that touches or crosses the bottom or top frame edge, and every
     li1 / met1 polygon whose x extent spans the full frame width (e.g. the middle rail of double-height cells);
     then every mcon touching a removed li1 or met1 rail. What remains is the "core". A cell whose core is empty on
     all six layers (fill) has nothing to compare.

Similarity measure D (the normalised XOR; 0 = identical, 1 = nothing in common):
  D(ours, kit) = min over alignments of  sum_L area(ours_L XOR kit_L) / sum_L area(ours_L OR kit_L)
  over the six layers L (areas in um^2, so a layer weighs what it covers).
  Alignments: our core in R0, MX, MY or R180, moved so that one corner (lower-left, lower-right, upper-left,
  upper-right) of its diff+poly bbox, or of its all-layer bbox, lands on the same corner of the kit core's (up to
  8 anchors), and each anchor offset by -2..+2 grid steps of 0.005 um in x and in y (25 shifts; they absorb a
  bbox edge moved by up to 0.01 um): at most 4 x 8 x 25 = 800 alignments per pair.
  For a pair, S = sum_L (area ours_L + area kit_L) is fixed and D = 2X / (S + X) grows with the XOR area X, so
  two exact lower bounds skip work without changing the result:
    - per pair, X >= sum_L |area ours_L - area kit_L| (kit cores are visited in order of this bound and skipped
      when it is >= max(threshold, nearest so far), so the nearest kit cell and every pair below the threshold
      are still found exactly);
    - per shift d from an evaluated anchor a, X(a + d) >= X(a) - sum_L area(ours_L XOR (ours_L moved by d))
      (the symmetric difference is a metric).
  Areas are computed exactly in integer dbu^2 from the merged shapes cut into rectangles (numpy), and the
  result of every reported pair is recomputed with KLayout booleans, which must agree to the dbu^2.
  A pair is TOO SIMILAR when D < THRESHOLD = 0.25, i.e. the two cores share three quarters or more of the
  union of their drawn diff/poly/licon/li1/mcon/met1 area after the best alignment. Why 0.25 (docs/xor_kit.md;
  tests t30 / t31 re-measure it): traced kit cores with one 5 nm edit, one added met1 shape or a 5 nm shift score
  D <= 0.03; our own cells score D >= 0.51 against every hd cell (the nearest: our inv_1 vs hd inv_1, an inverter
  leaves little freedom). 0.25 is about half-way: a trace must change a quarter of its union (nine times the
  largest such edit) to pass, and our nearest cell is twice the threshold away. Half of the hd cells have an hd
  sibling they were derived from (drive / lpflow variants) below 0.25.
Exit 0 = no pair below the threshold, 1 = at least one, 2 = usage / input error, 3 = kit GDS missing.
Called through signoff/xor_kit.sh (which checks the kit first). Importable: tests/cases/xor_kit/make_fake.py uses
Core, kit_cores(), nearest() to build damaged copies that land just on each side of THRESHOLD.
"""
import sys, os, time, argparse

try:
    import klayout.db as db
    import numpy as np
except ImportError as e:
    print(f"xor_kit: ERROR: {e} (use $PYTHON_EXE, which has klayout.db and numpy)", file=sys.stderr)
    sys.exit(2)

THRESHOLD = 0.25          # D below this = too similar (see the header)
DIFF, POLY, LICON, LI1, MCON, MET1 = (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20)
LAYERS = [DIFF, POLY, LICON, LI1, MCON, MET1]
LAYER_NAMES = {DIFF: "diff", POLY: "poly", LICON: "licon", LI1: "li1", MCON: "mcon", MET1: "met1"}
RAIL_LAYERS = (LI1, MET1)
FRAME_LAYERS = [((235, 4), "prBoundary 235/4"), ((236, 0), "prBoundary 236/0"), ((81, 4), "areaid.sc 81/4")]
GRID_UM = 0.005           # shift step, um (the manufacturing grid)
SHIFT_STEPS = 2           # shifts -SHIFT_STEPS..+SHIFT_STEPS grid steps in x and in y around each anchor
ORIENTS = [("R0", db.Trans.R0), ("MX", db.Trans.M0), ("MY", db.Trans.M90), ("R180", db.Trans.R180)]


class InputError(Exception):
    """bad input: reported as an error, exit 2"""


def load(path):
    """read a GDS into a new Layout"""
    ly = db.Layout()
    try:
        ly.read(path)
    except Exception as e:
        raise InputError(f"cannot read {path}: {e}")
    return ly


def rects_of(region, what):
    """(n, 4) int64 array [x1 y1 x2 y2] of non-overlapping boxes covering a merged rectilinear region"""
    boxes = []
    for p in region.decompose_trapezoids_to_region().each():
        if not p.is_box():
            raise InputError(f"{what}: non-rectilinear shape {p} (the exact area method needs rectangles)")
        b = p.bbox()
        boxes.append((b.left, b.bottom, b.right, b.top))
    a = np.array(boxes, dtype=np.int64).reshape(-1, 4)
    if int(((a[:, 2] - a[:, 0]) * (a[:, 3] - a[:, 1])).sum()) != region.area():
        raise InputError(f"{what}: rectangle cut does not cover the region area")
    return a


def overlap(a, b, vs):
    """total overlap area (dbu^2) of boxes a moved by each vector of vs (nv, 2) with boxes b: (nv,) int64"""
    if len(a) == 0 or len(b) == 0 or len(vs) == 0:
        return np.zeros(len(vs), dtype=np.int64)
    vx, vy = vs[:, 0, None, None], vs[:, 1, None, None]
    w = np.minimum(a[None, :, None, 2] + vx, b[None, None, :, 2]) - np.maximum(a[None, :, None, 0] + vx, b[None, None, :, 0])
    h = np.minimum(a[None, :, None, 3] + vy, b[None, None, :, 3]) - np.maximum(a[None, :, None, 1] + vy, b[None, None, :, 1])
    return (np.clip(w, 0, None) * np.clip(h, 0, None)).sum(axis=(1, 2))


class Core:
    """Device core of one cell: merged regions per layer (rails removed) in the layout's dbu, their rectangles and
    areas (dbu^2), the diff+poly bbox and the all-layer bbox. regs= builds a core from given regions instead."""

    def __init__(self, ly=None, cell=None, name=None, regs=None, frame_src="given"):
        self.name = name or cell.name
        self.removed = 0
        if regs is not None:
            self.frame_src = frame_src
            self.set_regions(regs)
            return

        def region(ld):
            li = ly.find_layer(*ld)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            r.merge()
            return r

        self.frame_src = None
        frame = db.Box()
        for ld, what in FRAME_LAYERS:
            fr = region(ld)
            if not fr.is_empty():
                frame, self.frame_src = fr.bbox(), what
                break
        if self.frame_src is None:
            frame = region(LI1).bbox() + region(MET1).bbox()
            self.frame_src = "li1+met1 bbox (no boundary layer)"
        regs, rails_all = {}, db.Region()
        for ld in LAYERS:
            r = region(ld)
            if ld in RAIL_LAYERS and not frame.empty():
                # 1-dbu strips just inside the bottom / top edge lines (zero-height boxes make no region)
                edges = db.Region([db.Box(frame.left, frame.bottom, frame.right, frame.bottom + 1),
                                   db.Box(frame.left, frame.top - 1, frame.right, frame.top)])
                rails = r.interacting(edges)
                rails += db.Region([p for p in r.each()
                                    if p.bbox().left <= frame.left and p.bbox().right >= frame.right])
                rails.merge()
                self.removed += rails.count()
                rails_all += rails
                r = r - rails
            regs[ld] = r
        # rails cut into trapezoids first: the same interaction, without testing every mcon against one polygon of
        # thousands of vertices (a kit gallery cell holding a whole library)
        regs[MCON] = regs[MCON].not_interacting(rails_all.decompose_trapezoids_to_region())
        self.set_regions(regs)

    def set_regions(self, regs):
        """(re)set the core regions (merged); rectangles, areas and anchor bboxes follow"""
        self.regs = {ld: regs[ld].merged() for ld in LAYERS}
        self.rects = {ld: rects_of(self.regs[ld], f"{self.name} {LAYER_NAMES[ld]}") for ld in LAYERS}
        self.area = {ld: self.regs[ld].area() for ld in LAYERS}
        self.dp_bbox = self.regs[DIFF].bbox() + self.regs[POLY].bbox()
        self.all_bbox = db.Box()
        for ld in LAYERS:
            self.all_bbox += self.regs[ld].bbox()

    def empty(self):
        return self.all_bbox.empty()


def corners(b):
    """lower-left, lower-right, upper-left, upper-right corner of a box"""
    return [(b.left, b.bottom), (b.right, b.bottom), (b.left, b.top), (b.right, b.top)]


class Oriented:
    """our core in one orientation: regions, rectangles, anchor bboxes, and for each grid shift d the XOR area of
    the core with itself moved by d (the triangle bound)."""

    def __init__(self, core, oname, code, step):
        self.oname, self.tr = oname, db.Trans(code)
        self.regs = {ld: core.regs[ld].transformed(self.tr) for ld in LAYERS}
        self.rects = {ld: rects_of(self.regs[ld], f"{core.name} {oname}") for ld in LAYERS}
        self.area = core.area
        self.dp_bbox = core.dp_bbox.transformed(self.tr) if not core.dp_bbox.empty() else db.Box()
        self.all_bbox = core.all_bbox.transformed(self.tr)
        n = SHIFT_STEPS
        self.shifts = np.array([(i * step, j * step) for i in range(-n, n + 1) for j in range(-n, n + 1) if i or j],
                               dtype=np.int64)
        same = sum(overlap(self.rects[ld], self.rects[ld], self.shifts) for ld in LAYERS)
        self.self_xor = 2 * sum(self.area.values()) - 2 * same


def xor_areas(oo, k, vs):
    """total XOR area (dbu^2) of our oriented core moved by each vector of vs against kit core k: (nv,) int64"""
    s = sum(oo.area[ld] + k.area[ld] for ld in LAYERS)
    return s - 2 * sum(overlap(oo.rects[ld], k.rects[ld], vs) for ld in LAYERS)


def xor_per_layer_klayout(oo, k, v):
    """XOR area (dbu^2) per layer by KLayout booleans (the cross-check of the reported pairs)"""
    return {ld: (oo.regs[ld].moved(db.Vector(*v)) ^ k.regs[ld]).area() for ld in LAYERS}


def d_of(x, s):
    """the measure D from the total XOR area x and the area sum s (dbu^2)"""
    return 0.0 if s + x == 0 else 2.0 * x / (s + x)


def x_for(dval, s):
    """the XOR area (dbu^2) below which D < dval for area sum s"""
    return dval * s / (2.0 - dval)


def area_sum(o, k):
    return sum(o.area[ld] + k.area[ld] for ld in LAYERS)


def area_bound(o, k):
    """exact lower bound of the total XOR area of a pair from the per-layer areas alone"""
    return sum(abs(o.area[ld] - k.area[ld]) for ld in LAYERS)


def best_alignment(oriented, k, limit):
    """smallest D of our core (its Oriented list) against kit core k over the alignment set. Every anchor is
    evaluated; a shift is skipped when its lower bound is >= limit (a D value) or >= the best so far, so the result
    is exact whenever it is below limit. Returns (D, orient, dx, dy, per-layer XOR area dict, alignments evaluated)."""
    s = area_sum(oriented[0], k)
    xlim = x_for(limit, s)
    evals, found = 0, []
    anchors = []
    for oo in oriented:
        a = set()
        for ob, kb in ((oo.dp_bbox, k.dp_bbox), (oo.all_bbox, k.all_bbox)):
            if not ob.empty() and not kb.empty():
                a |= {(pk[0] - po[0], pk[1] - po[1]) for po, pk in zip(corners(ob), corners(kb))}
        av = np.array(sorted(a), dtype=np.int64).reshape(-1, 2)
        x0 = xor_areas(oo, k, av); evals += len(av)
        anchors.append((oo, av, x0))
        i = int(np.argmin(x0))
        found.append((int(x0[i]), oo, int(av[i, 0]), int(av[i, 1])))
    best = min(found, key=lambda f: f[0])
    for oo, av, x0 in anchors:
        bar = min(xlim, best[0])
        todo = set()
        for (ax, ay), xa in zip(av.tolist(), x0.tolist()):
            ok = xa - oo.self_xor < bar
            todo |= {(ax + int(dx), ay + int(dy)) for (dx, dy), o in zip(oo.shifts.tolist(), ok) if o}
        todo -= {tuple(v) for v in av.tolist()}
        if todo:
            vs = np.array(sorted(todo), dtype=np.int64)
            xs = xor_areas(oo, k, vs); evals += len(vs)
            i = int(np.argmin(xs))
            if xs[i] < best[0]:
                best = (int(xs[i]), oo, int(vs[i, 0]), int(vs[i, 1]))
    x, oo, dx, dy = best
    return d_of(x, s), oo, dx, dy, x, evals


def kit_cores(path):
    """kit layout, its Core list (cells with an empty core dropped), and the names of cells without a frame"""
    kit = load(path)
    cores = [Core(kit, c) for c in kit.each_cell()]
    noframe = [c.name for c in cores if not c.frame_src.startswith(("prBoundary", "areaid"))]
    return kit, [c for c in cores if not c.empty()], noframe


def nearest(o, kcores, step, threshold):
    """every kit core with D < threshold, and the nearest kit core (exact), for our core o.
    Returns (hits, nearest, stats); hits / nearest are rows (D, kit core, Oriented, dx, dy, per-layer XOR)."""
    oriented = [Oriented(o, on, code, step) for on, code in ORIENTS]
    order = sorted(kcores, key=lambda k: d_of(area_bound(o, k), area_sum(o, k)))
    best, hits, st = None, [], {"pairs": 0, "pruned_area": 0, "evals": 0}
    for k in order:
        limit = max(threshold, best[0] if best else 1.0)
        if d_of(area_bound(o, k), area_sum(o, k)) >= limit:
            st["pruned_area"] += 1
            continue
        st["pairs"] += 1
        dval, oo, dx, dy, x, ev = best_alignment(oriented, k, limit)
        st["evals"] += ev
        row = (dval, k, oo, dx, dy, x)
        if dval < threshold:
            hits.append(row)
        if best is None or dval < best[0]:
            best = row
    return [verified(r) for r in hits], (verified(best) if best else None), st


def verified(row):
    """the row with its per-layer XOR areas recomputed by KLayout booleans; they must sum to the numpy total"""
    dval, k, oo, dx, dy, x = row
    per = xor_per_layer_klayout(oo, k, (dx, dy))
    if sum(per.values()) != x:
        raise RuntimeError(f"internal: KLayout XOR {sum(per.values())} != rectangle XOR {x} dbu^2 "
                           f"({oo.oname} vs {k.name})")
    return dval, k, oo, dx, dy, per


def describe(row, dbu):
    """one text fragment for a verified row: D, kit cell, alignment, and XOR/OR per layer"""
    dval, k, oo, dx, dy, per = row
    parts = []
    for ld in LAYERS:
        union = (oo.area[ld] + k.area[ld] + per[ld]) / 2.0
        parts.append(f"{LAYER_NAMES[ld]}={'-' if union == 0 else f'{per[ld] / union:.3f}'}")
    return (f"D={dval:.5f} vs {k.name} {oo.oname} shift=({dx * dbu:.3f},{dy * dbu:.3f}) "
            f"[XOR/OR per layer: {' '.join(parts)}]")


def run(ours_path, kit_path, only):
    """check every (selected) cell of ours_path against the kit; print the report; return the exit status"""
    t0 = time.time()
    ours = load(ours_path)
    kit, kcores, noframe = kit_cores(kit_path)
    if abs(ours.dbu - kit.dbu) > 1e-12:
        raise InputError(f"database unit of {ours_path} ({ours.dbu}) differs from the kit's ({kit.dbu})")
    our_cells = [c for c in ours.each_cell() if not only or c.name in only]
    if only - set(c.name for c in our_cells):
        raise InputError(f"cells not in {ours_path}: {sorted(only - set(c.name for c in our_cells))}")
    if not our_cells:
        raise InputError(f"no cells in {ours_path}")
    if noframe:
        print(f"xor_kit: WARNING: {len(noframe)} kit cells without a boundary layer (frame = li1+met1 bbox)")
    step = int(round(GRID_UM / kit.dbu))
    print(f"xor_kit: {len(our_cells)} cells of {os.path.basename(ours_path)} vs {len(kcores)} kit cores; "
          f"D = min over R0/MX/MY/R180 x 8 corner anchors x {(2 * SHIFT_STEPS + 1) ** 2} shifts of "
          f"sum XOR / sum OR on {'/'.join(LAYER_NAMES[ld] for ld in LAYERS)}; too similar when D < {THRESHOLD}")
    all_hits, tot = [], {"pairs": 0, "pruned_area": 0, "evals": 0}
    for oc in our_cells:
        o = Core(ours, oc)
        if o.empty():
            print(f"  {o.name:30s} empty core (no diff/poly/licon/li1/mcon/met1 off the rails): nothing to compare")
            continue
        hits, best, st = nearest(o, kcores, step, THRESHOLD)
        for kk in tot:
            tot[kk] += st[kk]
        near = "none" if best is None else describe(best, kit.dbu)
        print(f"  {o.name:30s} frame={o.frame_src} rails_removed={o.removed} pairs={st['pairs']} "
              f"pruned_by_area={st['pruned_area']} alignments={st['evals']} nearest: {near}")
        all_hits += [(o, h) for h in hits]
    for o, h in all_hits:
        print(f"xor_kit: TOO SIMILAR: our cell {o.name} {describe(h, kit.dbu)} < {THRESHOLD}")
    print(f"xor_kit: {tot['pairs']} pairs compared, {tot['pruned_area']} skipped by the area bound, "
          f"{tot['evals']} alignments evaluated, {time.time() - t0:.1f} s")
    print(f"xor_kit: {'FAIL' if all_hits else 'PASS'}: {len(all_hits)} pair(s) with D < {THRESHOLD}")
    return 1 if all_hits else 0


def main():
    ap = argparse.ArgumentParser(
        description="Compare the device core (diff/poly/licon/li1/mcon/met1 without rails) of every cell in OURS.gds "
                    "with every kit sky130_fd_sc_hd cell: D = min normalised XOR over orientations and shifts; "
                    f"exit 1 if any D < {THRESHOLD}.")
    ap.add_argument("ours", nargs="?", help="our GDS (all cells in it are checked)")
    ap.add_argument("kit", nargs="?", default=None,
                    help="kit GDS (default $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds)")
    ap.add_argument("--cells", default="", help="comma list: only check these cells of OURS (default: all)")
    ap.add_argument("--show-threshold", action="store_true", help="print the threshold and exit")
    a = ap.parse_args()
    if a.show_threshold:
        print(THRESHOLD)
        return 0
    if not a.ours:
        ap.print_usage(sys.stderr)
        return 2
    kitpath = a.kit or os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), os.environ.get("PDK", "sky130A"),
                                    "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")
    if not os.path.isfile(a.ours):
        print(f"xor_kit: ERROR: our GDS not found: {a.ours}", file=sys.stderr)
        return 2
    if not os.path.isfile(kitpath):
        print(f"nokit: kit GDS not found: {kitpath}", file=sys.stderr)
        return 3
    try:
        return run(a.ours, kitpath, set(c for c in a.cells.split(",") if c))
    except InputError as e:
        print(f"xor_kit: ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
