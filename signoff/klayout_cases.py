#!/usr/bin/env python3
"""klayout_cases.py OUTDIR NAME=GDS:TOP [NAME=GDS:TOP ...] : run the kit KLayout deck ONCE on several test cases and
give each case its own verdict.

Each case's top cell (with its whole cell tree, copied under new names so no cell is shared between cases) is
placed in its own cell case_NAME; the case cells are stacked in y, CASE_GAP_UM apart (far beyond any rule
distance of the deck), under one top cell "cases" in OUTDIR/cases.gds. signoff/klayout_drc.sh runs on that top.
The deck runs in deep mode, so each marker sits in the cell where it was found: a marker in case_NAME or in a
cell of its tree belongs to case NAME. A marker in the top cell "cases" (an interaction between cases) or in an
unknown cell cannot be attributed: that is an error (exit 2), as is a per-case sum that differs from the deck's
total. Output, one line per case:
  KLAYOUT_CASE NAME <markers> <rule:count,...|->
Exit 0 when the deck ran and every marker was attributed (whatever it found), 2 on any error.
"""
import sys, os, subprocess

try:
    import klayout.db as db
    import klayout.rdb as rdb
except ImportError as e:
    print(f"klayout_cases: ERROR: {e} (use $PYTHON_EXE)", file=sys.stderr)
    sys.exit(2)

CASE_GAP_UM = 20.0  # empty band between stacked cases, um
TOP = "cases"


def fail(msg):
    print(f"klayout_cases: ERROR: {msg}", file=sys.stderr)
    sys.exit(2)


def parse_case(arg):
    """NAME=GDS:TOP -> (name, gds, top)"""
    if "=" not in arg or ":" not in arg.split("=", 1)[1]:
        fail(f"bad case '{arg}' (NAME=GDS:TOP expected)")
    name, rest = arg.split("=", 1)
    gds, top = rest.rsplit(":", 1)
    if not name or not os.path.isfile(gds):
        fail(f"case '{arg}': no name or GDS not found")
    return name, gds, top


def build(cases, path):
    """write the stacked GDS; return {cell name: case name} for every cell below the top"""
    ly = db.Layout()
    owner, y = {}, 0.0
    top = ly.create_cell(TOP)
    for name, gds, topname in cases:
        src = db.Layout()
        try:
            src.read(gds)
        except Exception as e:
            fail(f"case {name}: cannot read {gds}: {e}")
        if not owner:
            ly.dbu = src.dbu
        elif abs(ly.dbu - src.dbu) > 1e-12:
            fail(f"case {name}: dbu {src.dbu} differs from {ly.dbu}")
        sc = src.cell(topname)
        if sc is None:
            fail(f"case {name}: no cell {topname} in {gds}")
        before = set(c.cell_index() for c in ly.each_cell())
        cc = ly.create_cell(f"case_{name}")
        cc.copy_tree(sc)
        for c in ly.each_cell():
            if c.cell_index() not in before:
                owner[c.name] = name
        bb = cc.dbbox()
        top.insert(db.DCellInstArray(cc.cell_index(), db.DTrans(0, y - bb.bottom)))
        y += bb.height() + CASE_GAP_UM
    ly.write(path + ".tmp.gds")
    os.replace(path + ".tmp.gds", path)
    return owner


def main():
    if len(sys.argv) < 3:
        print("usage: klayout_cases.py OUTDIR NAME=GDS:TOP [NAME=GDS:TOP ...]", file=sys.stderr)
        return 2
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    cases = [parse_case(a) for a in sys.argv[2:]]
    if len(set(c[0] for c in cases)) != len(cases):
        fail("case names must be unique")
    gds = os.path.join(out, "cases.gds")
    owner = build(cases, gds)
    here = os.path.dirname(os.path.abspath(__file__))
    kdir = os.path.join(out, "klayout")
    p = subprocess.run(["bash", os.path.join(here, "klayout_drc.sh"), gds, TOP, kdir],
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(out, "klayout.out"), "w") as f:
        f.write(p.stdout)
    if p.returncode not in (0, 1):
        print(p.stdout[-2000:], file=sys.stderr)
        fail(f"klayout_drc.sh exited {p.returncode}")
    total = None
    for line in p.stdout.splitlines():
        if line.startswith(f"klayout_drc: {TOP}: TOTAL "):
            total = int(line.split()[3])
    if total is None:
        fail("no TOTAL line from klayout_drc.sh")
    rep = rdb.ReportDatabase("")
    rep.load(os.path.join(kdir, f"{TOP}.lyrdb"))
    per = {c[0]: {} for c in cases}
    lost = []
    for it in rep.each_item():
        cat = rep.category_by_id(it.category_id())
        rule = cat.name() if cat.parent() is None else cat.path()
        cell = rep.cell_by_id(it.cell_id()).name()
        name = owner.get(cell)
        if name is None:
            lost.append(f"{rule} in {cell}")
            continue
        per[name][rule] = per[name].get(rule, 0) + 1
    if lost:
        fail(f"{len(lost)} marker(s) not attributable to one case: {', '.join(lost[:5])}")
    got = sum(sum(r.values()) for r in per.values())
    if got != total:
        fail(f"per-case markers sum to {got}, the deck reported {total}")
    for name, _, _ in cases:
        r = per[name]
        rules = ",".join(f"{k}:{v}" for k, v in sorted(r.items())) or "-"
        print(f"KLAYOUT_CASE {name} {sum(r.values())} {rules}")
    print(f"klayout_cases: {len(cases)} cases, one deck run, {total} markers, all attributed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
