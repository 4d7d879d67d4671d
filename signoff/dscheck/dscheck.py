#!/usr/bin/env python3
"""dscheck.py PAGE.md [PAGE.md ...] [--out DIR] [--jobs N] [--libdir DIR] [--full] [--report FILE] [--quiet]

Independent datasheet checker (README.md): every figure of a committed datasheet page against its source file
(own readings), its definition, and an independent simulation (libcheck's bench, own walks).
Exit 0 = every figure agrees, 1 = a figure disagrees, 2 = usage / input / tool error (a page that cannot be
read is one), 3 = nokit.
"""
import argparse
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(HERE, "..", "libcheck"))
import lc_liberty as L            # noqa: E402
import lc_sim as S                # noqa: E402
import libcheck                   # noqa: E402
import ds_check                   # noqa: E402
import ds_eval                    # noqa: E402
import ds_kit as K                # noqa: E402
import ds_page                    # noqa: E402
import ds_phys                    # noqa: E402
import ds_sim                     # noqa: E402


class Truth:
    """Everything the pages are compared with, computed once (the damage suite evaluates many pages on it)."""

    def __init__(self, root, libdir, folder, cells, jobs, plan, step_scale, log, phys_cells=()):
        self.root, self.libdir, self.folder, self.plan = root, libdir, folder, plan
        self.reg = K.registry(root)
        self.logic = sorted(n for n, c in self.reg["cells"].items() if c["kind"] == "logic")
        self.corners = self.reg["corner_order"]
        self.lefpath = os.path.join(libdir, "lamx.lef")
        self.lef = K.lef_sizes(self.lefpath)
        self.schematics = {c: K.schematic(os.path.join(root, "cells", c, f"{c}.spice"), c)
                           for c in list(cells) + list(phys_cells)}
        self.peers = {c: K.peer_groups(root, c) for c in cells}
        hd = os.environ.get("HD_DIR", "")
        self.hd_lef = K.lef_sizes(os.path.join(hd, "lef", "sky130_fd_sc_hd.lef")) if cells else ({}, {})
        self._hs = {}
        self.corner = {}
        self.runs = self.copies = 0
        if not cells:
            return
        k0 = self.corners[0]
        peers = any(self.peers[c].get("hd") for c in cells)
        specs = []
        for part in ("bench", "walk"):          # the longest first: benches (the comparison corner's first)
            for k in self.corners:
                specs.append(dict(root=root, libdir=libdir, k=k, reg=self.reg, cells=list(cells), folder=folder,
                                  full=plan.full, step_scale=step_scale, part=part,
                                  peers=peers and k == k0 and part == "bench"))
        log(f"dscheck: simulating {len(cells)} cell(s) at {len(self.corners)} corner(s) in {len(specs)} worker "
            f"task(s), {jobs} at a time")
        out = ds_sim.run_tasks(specs, jobs)
        for sp in specs:
            r = out[(sp["k"], sp["part"])]
            self.runs += r["runs"]
            self.copies += r["copies"]
        for k in self.corners:
            C = ds_sim.Corner(root, libdir, k, self.reg, self.logic, folder, peers=peers and k == k0)
            self.corner[k] = ds_eval.CornerEval(C, out[(k, "bench")], out[(k, "walk")]["walks"])

    def hs_lib(self, k):
        if not os.environ.get("FLOW_HOME"):
            raise K.KitError("FLOW_HOME is not set: the hs Liberty (platforms/sky130hs/lib) cannot be found")
        return os.path.join(os.environ.get("FLOW_HOME", ""), "platforms", "sky130hs", "lib", f"sky130_fd_sc_hs__{k}.lib")

    def hs_figures(self, cell, g):
        key = (cell, g)
        if key not in self._hs:
            grp = self.peers[cell]["hs"][g]
            self._hs[key] = K.lib_peer_figures(self.hs_lib(self.corners[0]), grp, ds_sim.SLEW, ds_sim.LOADS)
        return self._hs[key]


def check_page(T, P, rep):
    if isinstance(P, ds_page.PhysPage):
        ds_phys.Checker(T, P, rep).run()
    else:
        ds_check.Checker(T, P, rep).run()


def read_page(path, text=None):
    if text is None:
        with open(path) as f:
            text = f.read()
    name = os.path.basename(path)
    kind = ds_page.read_kind(text)
    return ds_page.read_logic(text, name) if kind == "logic" else ds_page.read_phys(text, name)


def parse_args(argv):
    ap = argparse.ArgumentParser(prog="dscheck.sh", description="independent datasheet checker")
    ap.add_argument("pages", nargs="+")
    ap.add_argument("--out", default=None, help="run folder (default $LAMX_ROOT/build/dscheck)")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default 2)")
    ap.add_argument("--libdir", default=None, help="folder with lamx__<corner>.lib and lamx.lef (default build/lib)")
    ap.add_argument("--full", action="store_true", help="simulate every datasheet point (README: Plan)")
    ap.add_argument("--step-scale", type=float, default=1.0, help="time-step factor (accuracy study: 0.25)")
    ap.add_argument("--report", default=None, help="JSON report (default OUT/report.json)")
    ap.add_argument("--quiet", action="store_true", help="print only failures and the summary")
    return ap.parse_args(argv)


def no_kit():
    """True (after saying `nokit`) when the process kit is not there: libcheck's test"""
    return libcheck.no_kit("dscheck")


def summary(rep):
    by = {}
    for r in rep.rows:
        k = r["kind"] + (f" {r['q']}" if r.get("q") else "")
        s = by.setdefault(k, {"n": 0, "fail": 0, "worst": 0.0, "where": ""})
        s["n"] += 1
        s["fail"] += 0 if r["ok"] else 1
        if r.get("limit") and r.get("indep") is not None and r.get("page_v") is not None:
            share = abs(r["page_v"] - r["indep"]) / r["limit"]
            if share >= s["worst"]:
                s["worst"], s["where"] = share, f"{r['page']}: {r['where']}"
    return by


def main(argv):
    try:
        args = parse_args(argv)
    except SystemExit as e:
        return 0 if e.code == 0 else 2
    if no_kit():
        return 3
    root = os.environ.get("LAMX_ROOT") or os.path.abspath(os.path.join(HERE, "..", ".."))
    out = os.path.abspath(args.out or os.path.join(root, "build", "dscheck"))
    libdir = os.path.abspath(args.libdir or os.path.join(root, "build", "lib"))
    t0 = time.time()
    log = (lambda s: None) if args.quiet else (lambda s: print(s, flush=True))
    pages = []
    for p in args.pages:
        try:
            pages.append(read_page(p))
        except (OSError, ds_page.PageError) as e:
            print(f"dscheck: ERROR: {p}: {e}", file=sys.stderr)
            print(f"DSCHECK ERROR {p}: cannot read the page: {e}")
            return 2
    try:
        cells = sorted({P.cell for P in pages if isinstance(P, ds_page.LogicPage)})
        phys = sorted({P.cell for P in pages if isinstance(P, ds_page.PhysPage)})
        T = Truth(root, libdir, out, cells, args.jobs, ds_sim.Plan(args.full), args.step_scale, log, phys)
        rep = ds_check.Report()
        for P in pages:
            check_page(T, P, rep)
    except (L.LibError, S.SimError, K.KitError, OSError) as e:
        print(f"dscheck: ERROR: {e}", file=sys.stderr)
        print(f"DSCHECK ERROR: {e}")
        return 2
    for r in rep.rows:
        if not args.quiet or not r["ok"]:
            print(ds_check.line(r))
    print("---- per kind of check: checks, failures, largest share of its limit")
    for k, s in sorted(summary(rep).items()):
        w = f"{100 * s['worst']:.1f} % at {s['where']}" if s["where"] else "-"
        print(f"  {k:16s} {s['n']:5d} checks {s['fail']:3d} failed   worst {w}")
    if rep.unsim:
        print(f"---- {len(rep.unsim)} figure(s) have no simulation in the sampled plan (their other checks ran; "
              f"--full simulates them): " + "; ".join(f"{p}: {w}" for p, w in rep.unsim[:8])
              + (" ..." if len(rep.unsim) > 8 else ""))
    nfail = len(rep.failed())
    print(f"---- {len(rep.rows)} checks on {len(pages)} page(s), {nfail} failed; ngspice runs {T.runs} "
          f"({T.copies} copies); {time.time() - t0:.1f} s")
    path = args.report or os.path.join(out, "report.json")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump({"pages": args.pages, "rows": rep.rows, "not_simulated": rep.unsim, "runs": T.runs,
                   "copies": T.copies, "full": args.full}, f, indent=0)
    os.replace(tmp, path)
    print(f"DSCHECK {'PASS' if nfail == 0 else 'FAIL'}: {len(pages)} page(s), {len(rep.rows)} checks, {nfail} failed")
    return 0 if nfail == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
