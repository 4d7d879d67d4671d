"""ds_sim: what the datasheet checker simulates at each corner, and how the work is spread over processes.

Own planning code; the bench copies are libcheck's (lc_sim.Point / solve: the Liberty's @bench lines, the same
driver, holder, slew targeting, energy window and measurements as signoff/libcheck), the walks ds_swing's.
Per corner one worker process simulates our cells (one deck with the walks and the DC map, then the sampled
bench points, see PLAN in README.md) and, at the comparison corners, one more the kit peers (their DC map, bench
points). Workers run `jobs` at a time, one ngspice each (libcheck's .spiceinit: one thread); a worker's results
come from the cache when the same decks ran before (damage runs simulate nothing).
"""
import concurrent.futures as cf
import itertools
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "libcheck"))
import lc_bench                   # noqa: E402
import lc_liberty as L            # noqa: E402
import lc_model as M              # noqa: E402
import lc_sim as S                # noqa: E402
import libcheck                   # noqa: E402
import ds_kit as K                # noqa: E402
import ds_swing                   # noqa: E402

SLEW = 0.1e-9                     # the datasheet's points (definition): pin slew ...
LOADS = (3e-15, 12e-15)           # ... and output loads (F)
CAL_TMAX = 20e-12                 # largest step of libcheck's calibration runs here (see README: with its 100 ps
                                  # the solver rejects steps and the runs take twice as long; calibration only
                                  # picks the driver capacitor, every figure comes from the measurement runs)


class Plan:
    """What is simulated (README, "Plan"). full: every datasheet point of every cell and kit peer. Sampled (the
    default, for the CPU budget): per corner every three-state group and the one combinational group (of all the
    cells with a page) with the largest delay at the largest datasheet load (the Liberty's value picks it), both
    loads; per corner the
    pin-capacitance copies of the one input (of all cells with a page) with the largest Liberty capacitance; every
    kit peer's DC copies (leakage) and every bench point of every kit peer group (the hd column is the kit's only
    source: it has no Liberty entry of ours to stand on)."""

    def __init__(self, full=False):
        self.full = full


class Corner:
    """One corner: Liberty, bench, our cells of the pages, drivers, netlists, kit peers (hd groups)."""

    def __init__(self, root, libdir, k, reg, cells, folder, peers=False):
        self.k, self.root, self.folder = k, root, folder
        c = reg["corners"][k]
        self.section, self.temp, self.vdd, self.win_ns = c["model"], float(c["temp"]), float(c["vdd"]), float(c["win_ns"])
        self.libpath = os.path.join(libdir, f"lamx__{k}.lib")
        if not os.path.isfile(self.libpath):
            raise L.LibError(f"no Liberty {self.libpath} for corner {k} (run make liberty, or --libdir)")
        self.header, self.lib = L.read(self.libpath)
        self.bench = lc_bench.Bench(self.header, root)
        self.units = M.Units(self.lib)
        if self.units.missing:
            raise L.LibError(f"{self.libpath}: units not declared: {self.units.missing}")
        self.thr = M.thresholds(self.lib)
        tpls = M.templates(self.lib)
        names = M.logic_cells(self.lib)
        miss = [n for n in cells if n not in names]
        if miss:
            raise L.LibError(f"{self.libpath}: no logic cell {miss}")
        self.cells = {g.name: M.Cell(g, tpls, self.units) for g in self.lib.groups("cell") if g.name in cells}
        self.drivers = libcheck.driver_cells(self.bench, self.lib)
        bins = lc_bench.special_nfet_bins(self.bench.models, self.bench.section)
        self.nets = {}
        for n in list(cells) + list(self.drivers):
            if n not in self.bench.netlists:
                raise L.LibError(f"{self.libpath}: no `@bench netlist {n}` line")
            self.nets[n] = lc_bench.Netlist(n, self.bench.netlists[n], bins)
        for n, cl in self.cells.items():
            if set(self.nets[n].pins) != set(cl.ins + cl.outs + list(lc_bench.PG_PINS)):
                raise L.LibError(f"{n}: netlist pins {self.nets[n].pins} differ from the Liberty's")
        self.peers = {}                 # (cell, group index) -> PeerCell
        if peers:
            hd = os.environ.get("HD_DIR", "")
            spice = os.path.join(hd, "spice", "sky130_fd_sc_hd.spice")
            klib = os.path.join(hd, "lib", f"sky130_fd_sc_hd__{k}.lib")
            if not os.path.isfile(klib):    # functions do not change with the corner (compare_hd.tcl does the same)
                cands = sorted(f for f in os.listdir(os.path.join(hd, "lib")) if f.startswith("sky130_fd_sc_hd__"))
                klib = os.path.join(hd, "lib", cands[0])
            for cell in cells:
                for g, grp in enumerate(K.peer_groups(root, cell).get("hd", [])):
                    name = f"dspeer{g + 1}__{cell}"
                    pc, path = K.hd_peer(spice, klib, self.cells[cell].ins, grp, name, os.path.join(folder, "peers"))
                    self.peers[(cell, g)] = pc
                    self.nets[name] = lc_bench.Netlist(name, path, bins)

    def register(self):
        """libcheck's per-process tables: pins of every cell this corner simulates."""
        for n, c in self.cells.items():
            S.CELLPINS[n] = (c.ins, c.outs)
        for pc in self.peers.values():
            S.CELLPINS[pc.name] = (pc.ins, pc.outs)
        S.CELLPINS[libcheck.REF] = (["in"], [])

    def context(self, jobs, step_scale, log, folder=None):
        return S.Context(self.bench, self.nets, self.drivers, self.thr, folder or self.folder, jobs, step_scale, log)


# ---------------------------------------------------------------- planning
def states(pins):
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


def events(cell, dmap):
    """[(pin, side state, {out: 'sw'|'en'|'dis'})] of a cell: the side states in which the pin's edge switches
    an output (driven to different levels before and after) or enables / disables one, per the DC map."""
    out = []
    for p in cell.ins:
        for st in states([q for q in cell.ins if q != p]):
            lv = [dmap[cell.bits(dict(st, **{p: x}))] for x in (0, 1)]
            what = {}
            for o in cell.outs:
                a, b = lv[0][o], lv[1][o]
                if a in (0, 1) and b in (0, 1) and a != b:
                    what[o] = "sw"
                elif "Z" in (a, b) and (a in (0, 1) or b in (0, 1)):
                    what[o] = "en/dis"
            if what:
                out.append((p, st, what))
    return out


def table_point(cell, pin, st, out, load, bench):
    loads = {o: (load if o == out else bench.other_load) for o in cell.outs}
    return S.Point(cell.name, pin, st, SLEW, loads, "t")


def capm_points(cell, pin, st, bench, loads_by_kind):
    """The pin-capacitance copies of pin in side state st (@bench pincap: per load kind and extra capacitor)."""
    out = []
    for lk in bench.pincap_loads:
        loads = {o: loads_by_kind[lk][o] for o in cell.outs}
        for x in bench.pincap_extras:
            out.append(((lk, x), S.Point(cell.name, pin, st, bench.pincap_slew, loads, "capm", cext=x)))
    return out


def our_pincap_loads(cell, corner):
    """min_load = the smallest load index of each output's tables; max_capacitance = its declared max_capacitance
    (the @bench pincap loads, as libcheck reads them)."""
    class _Mo:
        units = corner.units
    return {lk: {o: libcheck._pincap_load(cell, o, lk, _Mo) for o in cell.outs} for lk in corner.bench.pincap_loads}


def peer_pincap_loads(pc, corner, cell):
    """A kit peer declares no max_capacitance on our bench: min_load = the smallest load index of our cell's tables,
    max_capacitance = the largest (compare_hd.tcl's definition)."""
    tabs = list(cell.tables.values())
    lo, hi = min(min(t.loads) for t in tabs), max(max(t.loads) for t in tabs)
    return {"min_load": {o: lo for o in pc.outs}, "max_capacitance": {o: hi for o in pc.outs}}


def chosen_arcs(cells, plan):
    """{cell: [timing groups]} whose datasheet points are simulated: every group (full plan); else every
    three-state group and the one combinational group of all the cells with the largest delay at the largest
    datasheet load (the Liberty's own value picks it)."""
    out = {}
    best = None
    for name, cell in sorted(cells.items()):
        groups = [a for a in cell.arcs if a.kind == "timing" and not a.problems]
        if plan.full:
            out[name] = groups
            continue
        out[name] = [a for a in groups if a.ttype != "combinational"]
        comb = [(_worst(cell, a), name, a) for a in groups if a.ttype == "combinational"]
        if not comb:
            continue
        w = max(comb, key=lambda x: x[0])
        if best is None or w[0] > best[0]:
            best = w
    if best is not None:
        out[best[1]].append(best[2])
    return out


def _worst(cell, a):
    v = 0.0
    for tn in ("cell_rise", "cell_fall"):
        t = cell.tables.get((a.label, tn))
        if t is not None:
            try:
                v = max(v, t.vals[_idx(t.slews, SLEW)][_idx(t.loads, max(LOADS))])
            except KeyError:
                pass
    return v


def _idx(xs, x):
    for i, v in enumerate(xs):
        if abs(v - x) <= 1e-9 * max(abs(x), 1e-30):
            return i
    raise KeyError(x)


def chosen_pins(cells, plan):
    """{cell: [inputs]} whose pin-capacitance copies are simulated: every input (full), else the one input of all
    the cells with the largest Liberty capacitance (max of rise and fall; the first in cell and pin order on a tie)."""
    if plan.full:
        return {n: list(c.ins) for n, c in cells.items()}

    def cap(c, p):
        vals = [L.num(c.pin[p].attr(n)) for n in ("rise_capacitance", "fall_capacitance") if c.pin[p].attr(n) is not None]
        return max(vals) if vals else 0.0
    best = max(((cap(c, p), n, p) for n, c in sorted(cells.items()) for p in c.ins), key=lambda x: x[0], default=None)
    return {best[1]: [best[2]]} if best else {}


def plan_ours(corner, plan, dmaps, page_cells):
    """Bench points of our cells (those with a page) at this corner: {ident: Point}."""
    b = corner.bench
    pts = {}
    mine = {n: c for n, c in corner.cells.items() if n in page_cells}
    pins = chosen_pins(mine, plan)
    arcs = chosen_arcs(mine, plan)
    for name, cell in corner.cells.items():
        S.DRIVEN[name] = dmaps[name]
        if name not in page_cells:
            continue
        for a in arcs.get(name, []):
            sts = [st for st, _, _ in libcheck.ts_events(cell, a)[0]] if libcheck.is_ts(a) else a.side_states(cell.ins)
            for st in sts:
                for ld in LOADS:
                    pt = table_point(cell, a.related, st, a.out, ld, b)
                    pts[pt.ident()] = pt
        lbk = our_pincap_loads(cell, corner)
        evs = events(cell, dmaps[name])
        for p in pins.get(name, []):
            for q, st, _ in evs:
                if q == p:
                    for _, pt in capm_points(cell, p, st, b, lbk):
                        pts[pt.ident()] = pt
    for pt in libcheck.ref_points(b):
        pts[pt.ident()] = pt
    return pts


def plan_peers(corner, plan, dmaps, page_cells):
    """Bench points of the kit peers: every event at both datasheet loads (the measured output at the load, the
    others at other_load), every event's pin-capacitance copies."""
    b = corner.bench
    pts = {}
    for (cell, g), pc in corner.peers.items():
        S.DRIVEN[pc.name] = dmaps[pc.name]
        if cell not in page_cells:
            continue
        lbk = peer_pincap_loads(pc, corner, corner.cells[cell])
        mine = {}
        for p, st, what in events(pc, dmaps[pc.name]):
            for o, w in what.items():
                if w == "sw":
                    for ld in LOADS:
                        pt = table_point(pc, p, st, o, ld, b)
                        mine[pt.ident()] = pt
            for _, pt in capm_points(pc, p, st, b, lbk):
                mine[pt.ident()] = pt
        pts.update(mine)
    return pts


def hold_specs_of(cell, dmap):
    out = []
    for bits, d in sorted(dmap.items()):
        und = [o for o, v in d.items() if v == "Z"]
        if und:
            out += [S.dc_spec(bits, m, und) for m in libcheck.HOLD_MODES]
    return out


def map_specs(cell):
    return [S.dc_spec(cell.bits(v), m) for v in cell.vectors() for m in libcheck.MAP_MODES]


def dc_map(cell, specs, dc, vdd):
    return libcheck.drive_map(cell, specs, dc, vdd)


# ---------------------------------------------------------------- fixed copies without calibration
FIXED_ACTIVE = 1.5e-9     # s: the dense-step region of a fixed copy's measurement deck covers this span after the
                          # edge (x 1.3 + 0.1 ns, libcheck's rule); libcheck takes it from a calibration run, which
                          # for a fixed copy (its driver capacitor is given) is otherwise a wasted run


def solve_fixed(ctx, points, log):
    """Pin-capacitance copies and references ('fixed': measured at their own driver capacitor) measured in one
    libcheck measurement stage (lc_sim._run_batch: same decks, splitting and measurements as lc_sim.solve), without
    the calibration run; cached in the context's own folder. Returns {ident: {'r': edge, 'f': edge}}."""
    res, todo = {}, []
    for pt in points:
        c = S.cache_get(ctx, pt)
        if c is not None:
            res[pt.ident()] = c
        else:
            todo.append(pt)
    if not todo:
        return res
    log(f"  {len(todo)} fixed copies to simulate ({len(points) - len(todo)} cached)")
    tries = {pt.ident(): {e: [(pt.cext, {"ok": True, "t_active": FIXED_ACTIVE, "slew": pt.slew})] for e in "rf"}
             for pt in todo}
    meas, _ = S._run_batch(ctx, [(pt, pt.cext, pt.cext) for pt in todo], "m1", tries)
    for pt, m in zip(todo, meas):
        r = {}
        for e in "rf":
            me = m[e]
            r[e] = dict(me, runs=1, floored=False, stage="m1") if me.get("ok") else {"error": me.get("why", "failed")}
        res[pt.ident()] = r
        S.cache_put(ctx, pt, r)
    return res


# ---------------------------------------------------------------- worker tasks
def _setup(spec):
    tag = f"[{spec['k']} {spec['part']}]"

    def log(x):
        print(f"  {tag}{x}", flush=True)
    S.TMAX_QUIET_CAL = CAL_TMAX
    reg = spec["reg"]
    logic = sorted(n for n, c in reg["cells"].items() if c["kind"] == "logic")
    C = Corner(spec["root"], spec["libdir"], spec["k"], reg, logic, spec["folder"], peers=spec.get("peers", False))
    C.register()
    # bench results in a folder of their own per calibration setting (libcheck's cache key does not hold it)
    folder = spec["folder"] if spec["part"] == "walk" else os.path.join(spec["folder"], f"bench_cal{CAL_TMAX * 1e12:g}ps")
    return C, C.context(1, spec["step_scale"], log, folder), log, reg


def task(spec):
    """One worker: spec = dict(root, libdir, k, reg, cells (with a page), folder, part, full, step_scale, peers).
    part 'walk': the walks of every logic cell of the registry (one deck, shared through the cache by runs on any
    set of pages); part 'bench': the DC map of every logic cell (and kit peer when `peers`), then the planned bench
    points of the cells with a page, one libcheck solve (all slew classes and cells in shared decks).
    Returns the raw results and the run counts."""
    t0 = time.time()
    C, ctx, log, reg = _setup(spec)
    out = {"walks": {}, "dc": {}, "hold": {}, "res": {}}
    if spec["part"] == "walk":
        walks = [ds_swing.Walk(n, C.nets[n], reg["cells"][n]["inputs"], reg["cells"][n]["outputs"],
                               {o: L.Expr(f) for o, f in reg["cells"][n]["functions"].items()},
                               {o: L.Expr(f) for o, f in reg["cells"][n]["three_state"].items()})
                 for n in C.cells]
        out["walks"] = ds_swing.run(ctx, walks, C.win_ns, spec["k"])
    else:
        cells = dict(C.cells)
        cells.update({pc.name: pc for pc in C.peers.values()})
        specs = [(n, map_specs(c)) for n, c in cells.items()]
        out["dc"] = S.solve_dc(ctx, specs)
        dmaps = {n: dc_map(c, dict(specs)[n], out["dc"][n], C.bench.vdd) for n, c in cells.items()}
        plan = Plan(spec["full"])
        pc = set(spec["cells"])
        pts = plan_ours(C, plan, dmaps, pc)
        pts.update(plan_peers(C, plan, dmaps, pc))
        holds = [(n, hold_specs_of(c, dmaps[n])) for n, c in cells.items()]
        holds = [(n, h) for n, h in holds if h]
        fixed = [p for p in pts.values() if p.purpose in ("capm", "ref")]
        timing = [p for p in pts.values() if p.purpose not in ("capm", "ref")]
        log(f" {len(timing)} timing points, {len(fixed)} fixed copies, {sum(len(h) for _, h in holds)} held "
            f"static copies")
        out["res"], out["hold"] = S.solve(ctx, timing, holds)
        fctx = C.context(1, spec["step_scale"], log, os.path.join(spec["folder"], f"fixed_{FIXED_ACTIVE * 1e12:g}ps"))
        out["res"].update(solve_fixed(fctx, fixed, log))
        ctx.runs += fctx.runs
        ctx.copies += fctx.copies
    out["runs"], out["copies"], out["seconds"] = ctx.runs, ctx.copies, time.time() - t0
    log(f" done: {ctx.runs} ngspice runs, {ctx.copies} copies, {out['seconds']:.0f} s")
    return spec["k"], spec["part"], out


def run_tasks(specs, jobs):
    """Run the worker tasks `jobs` at a time (processes, submitted in the given order: the longest first);
    {(corner, part): result}."""
    out = {}
    if jobs <= 1 or len(specs) == 1:
        for sp in specs:
            k, part, r = task(sp)
            out[(k, part)] = r
        return out
    with cf.ProcessPoolExecutor(max_workers=jobs) as ex:
        futs = [ex.submit(task, sp) for sp in specs]
        for f in cf.as_completed(futs):
            k, part, r = f.result()
            out[(k, part)] = r
    return out
