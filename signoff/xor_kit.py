#!/usr/bin/env python3
"""xor_kit.py OURS.gds [KIT.gds ...] [--cells a,b] [--show-threshold] : fail if the device core of any cell of OURS
is too similar to the device core of a cell of any kit standard-cell library on this machine (an exact copy, or a
copy with small edits), whatever the row height and rails around it.

Kit set (default; KIT.gds files given on the command line replace it):
  - the kit hd library $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds, required (missing = nokit,
    exit 3), read first;
  - every file named sky130_fd_sc_*.gds or .gds.gz (any case) found by walking $PDK_ROOT and $FLOW_HOME/platforms
    (symbolic links followed, each real file once), in path order: hd, hdll, hs, ORFS's copies, per-cell GDS files
    of skywater-pdk, whatever is installed. No library is named in the code but hd.
  - every cell of each file is a kit cell; a cell whose name and core (all six layers, same coordinates) equal a
    core already read from an earlier file is read once (ORFS's copy of hd adds only its cells that differ); cells
    with an empty core are dropped. The report lists each file read and the cores it gave.

Core (identical for our cells and kit cells):
  1. flatten the cell; take the six layers that carry a cell's layout: diff 65/20, poly 66/20, licon 66/44,
     li1 67/20, mcon 67/44, met1 68/20, each merged.
  2. frame = prBoundary 235/4 if the cell has it, else 236/0 (the prBoundary datatype the kit GDS files use),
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
  Areas are computed exactly in integer dbu^2 from the merged shapes cut into rectangles (numpy; a kit core is cut
  when first compared), and the result of every reported pair is recomputed with KLayout booleans, which must
  agree to the dbu^2.
  A pair is TOO SIMILAR when D < THRESHOLD = 0.25, i.e. the two cores share three quarters or more of the
  union of their drawn diff/poly/licon/li1/mcon/met1 area after the best alignment. Why 0.25 (docs/xor_kit.md;
  tests t30 / t31 re-measure it): kit cores of hd, hs and hdll copied or traced with one 5 nm edit, one added met1
  shape or a 5 nm shift score D <= 0.03; our own cells score D >= 0.38 against every kit cell (the nearest: our
  inv_1 vs hs inv_1, an inverter leaves little freedom). A trace must change a quarter of its union (about nine
  times the largest such edit) to pass; our nearest cell is 1.5 times the threshold away.
Exit 0 = no pair below the threshold, 1 = at least one, 2 = usage / input error, 3 = a kit GDS missing (nokit).
Called through signoff/xor_kit.sh (which checks the kit first). Importable: tests/cases/xor_kit/make_fake.py uses
Core, kit_paths(), load_kits(), nearest() to build damaged copies that land just on each side of THRESHOLD.
"""
import sys, os, re, time, argparse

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


class NoKit(Exception):
    """a kit GDS is missing: reported with "nokit", exit 3"""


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
    return (np.maximum(w, 0) * np.maximum(h, 0)).sum(axis=(1, 2))


class Core:
    """Device core of one cell: merged regions per layer (rails removed) in the layout's dbu, their rectangles (cut
    when first used: most kit cores are never compared) and areas (dbu^2), the diff+poly bbox and the all-layer bbox.
    regs= builds a core from given regions instead."""

    def __init__(self, ly=None, cell=None, name=None, regs=None, frame_src="given"):
        self.name = name or cell.name
        self.removed = 0
        self.kit = ""             # the kit file label (kit#N) of a kit core; "" for ours
        if regs is not None:
            self.frame_src = frame_src
            self.set_regions(regs)
            return

        def region(ld, merge=True):
            li = ly.find_layer(*ld)
            r = db.Region() if li is None else db.Region(cell.begin_shapes_rec(li))
            if merge:
                r.merge()
            return r

        self.frame_src = None
        frame = db.Box()
        for ld, what in FRAME_LAYERS:
            fr = region(ld, merge=False)       # only its bbox is used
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
        self._rects = None
        self.area = {ld: self.regs[ld].area() for ld in LAYERS}
        self.dp_bbox = self.regs[DIFF].bbox() + self.regs[POLY].bbox()
        self.all_bbox = db.Box()
        for ld in LAYERS:
            self.all_bbox += self.regs[ld].bbox()

    @property
    def rects(self):
        """{layer: (n, 4) int64 boxes} of the core, cut on first use"""
        if self._rects is None:
            self._rects = {ld: rects_of(self.regs[ld], f"{self.name} {LAYER_NAMES[ld]}") for ld in LAYERS}
        return self._rects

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


KIT_FILE = re.compile(r"^sky130_fd_sc_.*\.gds(\.gz)?$", re.IGNORECASE)   # a kit standard-cell library GDS
HD_REL = "libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"                # the required hd GDS, under $PDK_ROOT/$PDK


def hd_path():
    """the kit hd GDS the check requires: $PDK_ROOT/$PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"""
    return os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), os.environ.get("PDK", "sky130A"), HD_REL)


def kit_roots():
    """the folders searched for kit GDS files: $PDK_ROOT and $FLOW_HOME/platforms, with a note for each one unset"""
    roots, notes = [], []
    for var, sub in (("PDK_ROOT", ""), ("FLOW_HOME", "platforms")):
        if not os.environ.get(var):
            notes.append(f"{var} not set: ${var}/{sub} not searched")
            continue
        d = os.path.normpath(os.path.join(os.environ[var], sub))
        if os.path.isdir(d):
            roots.append(d)
        else:
            notes.append(f"{d} is not a folder: not searched")
    return roots, notes


def discover_kits(roots):
    """every file named sky130_fd_sc_*.gds (or .gds.gz, any case) under the folders roots, symbolic links followed,
    each real file once (first path in sorted order)"""
    found, seen_dirs, seen_files = [], set(), set()
    for root in roots:
        for d, dirs, files in os.walk(root, followlinks=True):
            real = os.path.realpath(d)
            if real in seen_dirs:
                dirs[:] = []
                continue
            seen_dirs.add(real)
            dirs.sort()
            for f in sorted(files):
                path = os.path.join(d, f)
                if KIT_FILE.match(f) and os.path.isfile(path) and os.path.realpath(path) not in seen_files:
                    seen_files.add(os.path.realpath(path))
                    found.append(path)
    return found


def same_core(a, b):
    """True when two cores have equal regions on every layer (same coordinates, no alignment)"""
    return a.area == b.area and all((a.regs[ld] ^ b.regs[ld]).is_empty() for ld in LAYERS)


class KitFile:
    """one kit GDS: its layout, and the cores it adds to the kit set (cells with an empty core, and cells whose name
    and core equal a core already read from an earlier file, are counted, not kept)"""

    def __init__(self, path, number, by_name):
        self.path, self.number, self.label = path, number, f"kit#{number}"
        self.layout = load(path)
        self.cells = self.layout.cells()
        self.cores, self.empty, self.dups, self.noframe = [], 0, 0, []
        for c in self.layout.each_cell():
            k = Core(self.layout, c)
            k.kit = self.label
            if not k.frame_src.startswith(("prBoundary", "areaid")):
                self.noframe.append(k.name)
            if k.empty():
                self.empty += 1
            elif any(same_core(k, o) for o in by_name.get(k.name, [])):
                self.dups += 1
            else:
                by_name.setdefault(k.name, []).append(k)
                self.cores.append(k)

    def summary(self):
        """one report line: file, cells read, cores kept, and why the others were dropped"""
        return (f"{self.label} {self.path}: {self.cells} cells -> {len(self.cores)} cores "
                f"({self.empty} empty, {self.dups} duplicates: name and core as in an earlier file)")


def load_kits(paths):
    """the KitFile of every path, in order (the first file of a duplicated cell keeps it); all must share one dbu"""
    by_name, kits = {}, []
    for i, p in enumerate(paths):
        kits.append(KitFile(p, i + 1, by_name))
        if abs(kits[-1].layout.dbu - kits[0].layout.dbu) > 1e-12:
            raise InputError(f"database unit of {p} ({kits[-1].layout.dbu}) differs from {paths[0]}'s "
                             f"({kits[0].layout.dbu})")
    return kits


def kit_paths(given):
    """the kit GDS files to read: those given, else the required hd GDS and every discovered one (hd first).
    Returns (paths, folders searched, notes on folders not searched); raises NoKit when a given file or the hd GDS
    is missing"""
    if given:
        missing = [p for p in given if not os.path.isfile(p)]
        if missing:
            raise NoKit(f"kit GDS not found: {' '.join(missing)}")
        return list(given), [], []
    hd = hd_path()
    if not os.path.isfile(hd):
        raise NoKit(f"kit GDS not found: {hd}")
    roots, notes = kit_roots()
    rest = [p for p in discover_kits(roots) if os.path.realpath(p) != os.path.realpath(hd)]
    return [hd] + rest, roots, notes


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
            f"[XOR/OR per layer: {' '.join(parts)}] {k.kit}").rstrip()


def report_kits(kits, roots, notes):
    """print where kit GDS files were looked for, each file read and the cores it gave; return all cores"""
    if roots:
        print(f"xor_kit: kit GDS: the hd library {hd_path()} and every sky130_fd_sc_*.gds under {' '.join(roots)}")
    for n in notes:
        print(f"xor_kit: WARNING: {n}")
    for k in kits:
        print(f"xor_kit: {k.summary()}")
    noframe = sum(len(k.noframe) for k in kits)
    if noframe:
        print(f"xor_kit: WARNING: {noframe} kit cells without a boundary layer (frame = li1+met1 bbox)")
    return [c for k in kits for c in k.cores]


def run(ours_path, kit_files, only, roots=(), notes=()):
    """check every (selected) cell of ours_path against the cores of kit_files; print the report; return the exit
    status"""
    t0 = time.time()
    ours = load(ours_path)
    our_cells = [c for c in ours.each_cell() if not only or c.name in only]
    if only - set(c.name for c in our_cells):
        raise InputError(f"cells not in {ours_path}: {sorted(only - set(c.name for c in our_cells))}")
    if not our_cells:
        raise InputError(f"no cells in {ours_path}")
    kits = load_kits(kit_files)
    dbu = kits[0].layout.dbu
    if abs(ours.dbu - dbu) > 1e-12:
        raise InputError(f"database unit of {ours_path} ({ours.dbu}) differs from the kit's ({dbu})")
    kcores = report_kits(kits, roots, notes)
    step = int(round(GRID_UM / dbu))
    print(f"xor_kit: {len(our_cells)} cells of {os.path.basename(ours_path)} vs {len(kcores)} kit cores from "
          f"{len(kits)} kit GDS files; D = min over R0/MX/MY/R180 x 8 corner anchors x {(2 * SHIFT_STEPS + 1) ** 2} "
          f"shifts of sum XOR / sum OR on {'/'.join(LAYER_NAMES[ld] for ld in LAYERS)}; too similar when "
          f"D < {THRESHOLD}")
    all_hits, tot = [], {"pairs": 0, "pruned_area": 0, "evals": 0}
    for oc in our_cells:
        o = Core(ours, oc)
        if o.empty():
            print(f"  {o.name:30s} empty core (no diff/poly/licon/li1/mcon/met1 off the rails): nothing to compare")
            continue
        hits, best, st = nearest(o, kcores, step, THRESHOLD)
        for kk in tot:
            tot[kk] += st[kk]
        near = "none" if best is None else describe(best, dbu)
        print(f"  {o.name:30s} frame={o.frame_src} rails_removed={o.removed} pairs={st['pairs']} "
              f"pruned_by_area={st['pruned_area']} alignments={st['evals']} nearest: {near}")
        all_hits += [(o, h) for h in hits]
    for o, h in all_hits:
        print(f"xor_kit: TOO SIMILAR: our cell {o.name} {describe(h, dbu)} < {THRESHOLD}")
    print(f"xor_kit: {tot['pairs']} pairs compared, {tot['pruned_area']} skipped by the area bound, "
          f"{tot['evals']} alignments evaluated, {time.time() - t0:.1f} s")
    print(f"xor_kit: {'FAIL' if all_hits else 'PASS'}: {len(all_hits)} pair(s) with D < {THRESHOLD}")
    return 1 if all_hits else 0


def main():
    ap = argparse.ArgumentParser(
        description="Compare the device core (diff/poly/licon/li1/mcon/met1 without rails) of every cell in OURS.gds "
                    "with every cell of every kit standard-cell library on this machine: D = min normalised XOR over "
                    f"orientations and shifts; exit 1 if any D < {THRESHOLD}. Exit 0 pass, 1 too similar, "
                    "2 input error, 3 nokit.")
    ap.add_argument("ours", nargs="?", help="our GDS (all cells in it are checked)")
    ap.add_argument("kits", nargs="*", metavar="KIT.gds",
                    help="kit GDS files to compare with, instead of the default: the required "
                         f"$PDK_ROOT/$PDK/{HD_REL} and every sky130_fd_sc_*.gds(.gz) found under $PDK_ROOT and "
                         "$FLOW_HOME/platforms (cells equal in name and core to one read before are read once)")
    ap.add_argument("--cells", default="", help="comma list: only check these cells of OURS (default: all)")
    ap.add_argument("--show-threshold", action="store_true", help="print the threshold and exit")
    a = ap.parse_intermixed_args()
    if a.show_threshold:
        print(THRESHOLD)
        return 0
    if not a.ours:
        ap.print_usage(sys.stderr)
        return 2
    if not os.path.isfile(a.ours):
        print(f"xor_kit: ERROR: our GDS not found: {a.ours}", file=sys.stderr)
        return 2
    try:
        paths, roots, notes = kit_paths(a.kits)
        return run(a.ours, paths, set(c for c in a.cells.split(",") if c), roots, notes)
    except NoKit as e:
        print(f"nokit: {e}", file=sys.stderr)
        return 3
    except InputError as e:
        print(f"xor_kit: ERROR: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
