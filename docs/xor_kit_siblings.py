#!/usr/bin/env python3
"""xor_kit_siblings.py [LIB ...] : the sibling statistic of docs/xor_kit.md, measured with signoff/xor_kit.py's own
measure and kit set. For each kit library (hd, hdll, hs, ...: the part of a cell name between sky130_fd_sc_ or
sky130_ef_sc_ and __; default every library in the kit set), each cell's core is compared with the cores of the
*other* cells of the same library (another name; a cell whose core differs between two files counts once per file),
and the nearest D is kept. Cells that place other cells (galleries such as hdll tap and muxb, hd macro_sparecell)
are left out on both sides. Prints per library: cells, min, 10 %, 25 %, median, 75 %, max of the nearest D
(nearest-rank quantiles), how many are below the threshold, and the closest pairs. Reads the kit only; writes
nothing. Run time: hd about 3 min, hs + hdll about 8 min (one process each).
"""
import sys, os, re

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "signoff"))
import xor_kit as X  # noqa: E402

LIB_OF = re.compile(r"^sky130_[a-z]+_sc_([a-z0-9]+)__")   # a kit cell's library: hd for sky130_{fd,ef}_sc_hd__*


def library_cores(kits):
    """{library: [core, ...]} of the kit set, cells that place other cells left out"""
    libs = {}
    for k in kits:
        for c in k.cores:
            m = LIB_OF.match(c.name)
            if m and not k.layout.cell(c.name).child_cells():
                libs.setdefault(m.group(1), []).append(c)
    return libs


def quantile(vals, p):
    """nearest-rank quantile p (0..1) of a sorted list"""
    return vals[int(round(p * (len(vals) - 1)))]


def siblings(cores, step):
    """[(D, cell, nearest other cell)] for every core: its nearest core of another name in the same list"""
    rows = []
    for o in cores:
        others = [c for c in cores if c.name != o.name]
        _, best, _ = X.nearest(o, others, step, X.THRESHOLD)
        rows.append((best[0], o.name, best[1].name) if best else (1.0, o.name, "none"))
    return rows


def report(lib, rows):
    """one summary line and the closest pairs of a library"""
    vals = sorted(r[0] for r in rows)
    below = sum(v < X.THRESHOLD for v in vals)
    qs = " ".join(f"{name} {quantile(vals, p):.3f}" for name, p in
                  (("min", 0), ("10%", 0.1), ("25%", 0.25), ("median", 0.5), ("75%", 0.75), ("max", 1)))
    print(f"{lib}: {len(vals)} cells, nearest other cell D: {qs}; {below} ({100.0 * below / len(vals):.0f} %) "
          f"below {X.THRESHOLD}")
    for dval, a, b in sorted(rows)[:3]:
        print(f"  {a} vs {b} {dval:.3f}")


def main():
    kits = X.load_kits(X.kit_paths([])[0])
    step = int(round(X.GRID_UM / kits[0].layout.dbu))
    libs = library_cores(kits)
    for lib in sys.argv[1:] or sorted(libs):
        if lib not in libs:
            print(f"xor_kit_siblings: no library {lib} in the kit set ({' '.join(sorted(libs))})", file=sys.stderr)
            return 2
        report(lib, siblings(libs[lib], step))
    return 0


if __name__ == "__main__":
    sys.exit(main())
