#!/usr/bin/env python3
"""libcheck.py LIBERTY [--cells C ...] [--out DIR] [--jobs N] [--step-scale S] [--report FILE]

Independent Liberty checker (see README.md): re-simulates sampled table points, pin capacitances,
leakage and logic of every logic cell with its own decks and compares them with the Liberty.
Exit 0 = every check passed, 1 = a check failed, 2 = usage / input / tool error, 3 = nokit.
"""
import argparse
import itertools
import json
import os
import sys
import time

import lc_bench
import lc_liberty as L
import lc_model as M
import lc_sim as S

REL_TOL = 0.02                       # 2 % of the simulated value ...
FLOOR = {"time": 0.5e-12,            # ... or these absolute floors, whichever is larger (s)
         "cap": 0.05e-15,            # F
         "energy": 0.1e-15,          # J
         "leak": 2e-12}              # W (2 pW: ngspice gmin 1e-12 S across a 1.8 V junction)
SHOW = {"time": (1e-12, "ps"), "cap": (1e-15, "fF"), "energy": (1e-15, "fJ"), "leak": (1e-9, "nW")}
LEVEL_TOL = 0.10                     # DC logic level: within 10 % of VDD of the expected rail
IDENT_TOL = 1e-5                     # capacitance = max(rise, fall): equal to print precision
AVG_TOL = 1e-4                       # cell_leakage_power = average of leakage_power: equal to print precision


class Report:
    """Every check as a row; PASS/FAIL; summary per entry type."""

    def __init__(self):
        self.rows = []

    def add(self, ident, etype, ok, text, lib=None, sim=None, quantity=None, tag=None):
        row = {"id": ident, "type": etype, "ok": bool(ok), "text": text}
        if tag:
            row["tag"] = tag        # three-state entries: summarised and gated apart from the others
        if lib is not None and sim is not None and quantity:
            row.update({"lib": lib, "sim": sim, "q": quantity,
                        "pct": 100.0 * (lib - sim) / abs(sim) if sim else None})
        self.rows.append(row)

    def compare(self, ident, etype, quantity, lib, sim, note="", tag=None):
        """Lib vs sim (SI) within max(2 %, floor)."""
        lim = max(REL_TOL * abs(sim), FLOOR[quantity])
        ok = abs(lib - sim) <= lim
        f, u = SHOW[quantity]
        pct = f"{100.0 * (lib - sim) / abs(sim):+.2f} %" if sim else "n/a"
        txt = (f"lib {lib / f:.5g} {u} sim {sim / f:.5g} {u} diff {(lib - sim) / f:+.4g} {u} ({pct}); "
               f"limit {lim / f:.3g} {u}" + (f"; {note}" if note else ""))
        self.add(ident, etype, ok, txt, lib, sim, quantity, tag)
        return ok

    def failed(self):
        return [r for r in self.rows if not r["ok"]]


def parse_args(argv):
    ap = argparse.ArgumentParser(prog="libcheck.sh", description="independent Liberty checker")
    ap.add_argument("liberty")
    ap.add_argument("--cells", nargs="+", default=None, help="check only these cells")
    ap.add_argument("--out", default=None, help="run folder (default $LAMX_ROOT/build/libcheck)")
    ap.add_argument("--jobs", type=int, default=2, help="parallel ngspice runs (default 2)")
    ap.add_argument("--step-scale", type=float, default=1.0, help="time-step factor (accuracy study: 0.25)")
    ap.add_argument("--report", default=None, help="JSON report file (default OUT/report_<liberty>.json)")
    ap.add_argument("--quiet", action="store_true", help="print only failures and the summary")
    return ap.parse_args(argv)


# ---------------------------------------------------------------- static checks
def check_units(lib, bench, units, rep):
    """Units declared; the Liberty's voltage and temperature agree with the bench."""
    for name in ("time_unit", "capacitive_load_unit", "leakage_power_unit", "voltage_unit"):
        rep.add(f"library/{name}", "units", name not in units.missing,
                f"{name} declared" if name not in units.missing else f"{name} missing or unreadable")
    if units.volt:
        nv = lib.attr("nom_voltage")
        v = L.num(nv, "nom_voltage") * units.volt if nv else None
        rep.add("library/nom_voltage", "bench", v is not None and abs(v - bench.vdd) <= 1e-6 * bench.vdd,
                f"nom_voltage {nv} x voltage_unit = {v} V vs @bench vdd_v {bench.vdd} V")
        for vm in lib.attrs("voltage_map"):
            if len(vm.values) == 2:
                val = L.num(vm.values[1], "voltage_map") * units.volt
                want = bench.vdd if vm.values[0] in ("VPWR", "VPB") else 0.0 if vm.values[0] in ("VGND", "VNB") else None
                if want is not None:
                    rep.add(f"library/voltage_map/{vm.values[0]}", "bench", abs(val - want) <= 1e-6 * max(want, 1),
                            f"voltage_map {vm.values[0]} = {val:g} V vs bench {want:g} V")
    nt = lib.attr("nom_temperature")
    rep.add("library/nom_temperature", "bench", nt is not None and abs(L.num(nt) - bench.temp_c) < 1e-9,
            f"nom_temperature {nt} vs @bench temp_c {bench.temp_c:g}")


def bilinear(xs, ys, vals, x, y):
    """Table value at (x, y) as STA reads it: bilinear between the bracketing indices (x in [xs[0], xs[-1]])."""
    i = max(k for k in range(len(xs) - 1) if xs[k] <= x) if len(xs) > 1 else 0
    j = max(k for k in range(len(ys) - 1) if ys[k] <= y) if len(ys) > 1 else 0
    fx = (x - xs[i]) / (xs[i + 1] - xs[i]) if len(xs) > 1 else 0.0
    fy = (y - ys[j]) / (ys[j + 1] - ys[j]) if len(ys) > 1 else 0.0
    i1, j1 = min(i + 1, len(xs) - 1), min(j + 1, len(ys) - 1)
    return ((1 - fx) * (1 - fy) * vals[i][j] + fx * (1 - fy) * vals[i1][j] +
            (1 - fx) * fy * vals[i][j1] + fx * fy * vals[i1][j1])


def table_max(t, s_hi, c_hi):
    """(max, slew, load) of the bilinear surface of table t over slew [smallest index, s_hi] x load
    [smallest index, c_hi] (SI), or None when s_hi / c_hi lie beyond the largest index (extrapolated).
    Exact: a bilinear surface peaks at a corner of one of its cells cut by the rectangle, i.e. at the
    grid points inside, the crossings of the boundary lines s = s_hi, c = c_hi with the grid lines, and
    the corner (s_hi, c_hi). A limit below the smallest index evaluates the smallest index (more, not less)."""
    if s_hi > t.slews[-1] * (1 + 1e-9) or c_hi > t.loads[-1] * (1 + 1e-9):
        return None
    s_hi, c_hi = min(max(s_hi, t.slews[0]), t.slews[-1]), min(max(c_hi, t.loads[0]), t.loads[-1])
    ss = [s for s in t.slews if s < s_hi] + [s_hi]
    cs = [c for c in t.loads if c < c_hi] + [c_hi]
    return max((bilinear(t.slews, t.loads, t.vals, s, c), s, c) for s in ss for c in cs)


def check_limits(cell, model, rep, lib):
    """max_capacitance <= largest load index; every transition STA can read (bilinear, load <= the
    output's max_capacitance, slew <= the related input's max_transition) <= the output's max_transition;
    a limit beyond the table's largest index (extrapolation) is a FAIL."""
    dflt_tr = lib.attr("default_max_transition")
    for o in cell.outs:
        pin = cell.pin[o]
        tabs = [(lbl, t) for (lbl, kind), t in cell.tables.items() if lbl.startswith(o + "/")]
        if not tabs:
            continue
        mc = pin.attr("max_capacitance")
        mc_si = L.num(mc) * model.units.cap if mc is not None else float("inf")
        top = min(max(t.loads) for _, t in tabs)
        rep.add(f"{cell.name}/{o}/max_capacitance", "max_capacitance", mc_si <= top * (1 + 1e-9),
                f"max_capacitance {mc_si * 1e15:.6g} fF vs largest load index {top * 1e15:.6g} fF")
        mt = pin.attr("max_transition", dflt_tr)
        mt_si = L.num(mt) * model.units.time if mt is not None else float("inf")
        worst, where, extra = 0.0, "", []
        for lbl, t in tabs:
            if t.name not in ("rise_transition", "fall_transition"):
                continue
            if t.slews != sorted(t.slews) or t.loads != sorted(t.loads) or len(set(t.slews)) < len(t.slews) \
                    or len(set(t.loads)) < len(t.loads):
                extra.append(f"{lbl} {t.name}: indices not strictly increasing")
                continue
            rel = lbl.split("[", 1)[1].split("|")[0].rstrip("]")
            rp = cell.pin.get(rel)
            it = rp.attr("max_transition", dflt_tr) if rp is not None else dflt_tr
            it_si = L.num(it) * model.units.time if it is not None else float("inf")
            m = table_max(t, it_si, mc_si)
            if m is None:
                extra.append(f"{lbl} {t.name} extrapolated: slew limit {it_si * 1e9:.6g} ns (largest index "
                             f"{t.slews[-1] * 1e9:.6g}), load limit {mc_si * 1e15:.6g} fF (largest index "
                             f"{t.loads[-1] * 1e15:.6g})")
            elif m[0] > worst:
                worst, where = m[0], f"{lbl} {t.name} at {m[1] * 1e9:.6g} ns, {m[2] * 1e15:.6g} fF"
        ok = not extra and worst <= mt_si * (1 + 1e-9)
        rep.add(f"{cell.name}/{o}/max_transition", "max_transition", ok,
                f"largest readable transition {worst * 1e9:.6g} ns ({where}) vs max_transition "
                f"{mt_si * 1e9:.6g} ns" + (f"; REFUSED: {'; '.join(extra)}" if extra else ""))


def check_static_arcs(cell, rep):
    """related_pin is an input, `when` names side inputs only and can be true, timing_type supported."""
    for p in cell.problems:
        rep.add(f"{cell.name}/cell", "arc_static", False, p)
    for a in cell.arcs:
        probs = list(a.problems)
        if a.kind == "timing" and a.ttype not in M.TIMING_TYPES:
            probs.append(f"timing_type {a.ttype} not supported by the checker")
        if not a.problems and not a.side_states(cell.ins):
            probs.append(f"when {a.when!r} is never true")
        rep.add(f"{cell.name}/{a.label}/static", "arc_static", not probs,
                "; ".join(probs) or "related_pin is an input, when names side inputs only")


# ---------------------------------------------------------------- DC map (driven / undriven outputs)
def classify(v_dn, v_up, vdd):
    """An output's state from its DC level pulled through PULL_R to VGND (v_dn) and to VDD (v_up): 1 / 0 when
    both are within LEVEL_TOL x VDD of that rail (driven against either pull), 'Z' when it follows the pull
    (v_dn within LEVEL_TOL of VGND and v_up within LEVEL_TOL of VDD: undriven), else None (neither)."""
    lo, hi = LEVEL_TOL * vdd, (1 - LEVEL_TOL) * vdd
    if v_dn >= hi and v_up >= hi:
        return 1
    if v_dn <= lo and v_up <= lo:
        return 0
    if v_dn <= lo and v_up >= hi:
        return "Z"
    return None


MAP_MODES = ("open", "pull_dn", "pull_up")     # static copies of every input vector (function, map, leakage)
HOLD_MODES = ("hold_lo", "hold_hi")            # ... and of every vector with an undriven output (leakage)


def map_specs(cell):
    return [S.dc_spec(cell.bits(v), m) for v in cell.vectors() for m in MAP_MODES]


def drive_map(cell, specs, dc, vdd):
    """{bits: {output: 1 | 0 | 'Z' | None}} from the pulled static copies (classify)."""
    lv = {}
    for (b, m, _), r in zip(specs, dc):
        lv.setdefault(b, {})[m] = r["out"]
    return {b: {o: classify(d["pull_dn"][o], d["pull_up"][o], vdd) for o in cell.outs} for b, d in lv.items()}


def hold_specs(cell):
    """Leakage copies of the vectors in which an output is undriven (contract: tristate_leakage): every
    undriven output held at 0 V and, in the other copy, at VDD."""
    out = []
    for b, d in sorted(S.DRIVEN[cell.name].items()):
        und = [o for o, v in d.items() if v == "Z"]
        if und:
            out += [S.dc_spec(b, m, und) for m in HOLD_MODES]
    return out


def edge_kind(cev, st, pin, e, m, o):
    """What output o does in the copy of `pin`'s edge e with the side inputs at st: its measured direction
    ('rise' / 'fall' / None) where it is driven before and after; en1 / en0 where the edge enables it (driven
    to 1 / 0 after), dis1 / dis0 where it disables it (driven to 1 / 0 before); None where it stays undriven.
    Which of these it is comes from the checker's DC map (S.edge_setup)."""
    s = S.edge_setup(cev.cell.name, st, pin, e)[o]
    if s[0] == "drv":
        return m["outs"][o].get("dir") if m is not None else None
    return f"{s[0]}{s[1]}" if s[0] in ("en", "dis") else None


POWER_DIR = {"rise": "rise", "en1": "rise", "dis0": "rise", "fall": "fall", "en0": "fall", "dis1": "fall"}


def ts_events(cell, a):
    """[(side state, edge, V)] of a three-state group: the group's side states in which the related pin's
    edge enables (three_state_enable: output driven to V after) / disables (three_state_disable: driven to V
    before) the output, per the DC map; and the group's side states in which no edge does."""
    want = "en" if a.ttype == M.TS_ENABLE else "dis"
    hits, missing = [], []
    for st in a.side_states(cell.ins):
        hit = [(st, e, s[1]) for e in "rf" for s in [S.edge_setup(cell.name, st, a.related, e)[a.out]] if s[0] == want]
        hits += hit
        if not hit:
            missing.append(st)
    return hits, missing


TS_TABLES = {M.TS_ENABLE: {"cell_rise": 1, "rise_transition": 1, "cell_fall": 0, "fall_transition": 0},
             M.TS_DISABLE: {"cell_rise": 0, "cell_fall": 1}}    # table -> driven level V of its events


def is_ts(a):
    return a.kind == "timing" and a.ttype in (M.TS_ENABLE, M.TS_DISABLE)


def ts_power(cell, a):
    """True when an internal_power group holds events that enable or disable its output."""
    return a.kind == "internal_power" and any(
        S.edge_setup(cell.name, st, a.related, e)[a.out][0] in ("en", "dis")
        for st in a.side_states(cell.ins) for e in "rf")


def enable_pin(cell, p):
    """True when some edge of input p enables or disables an output (in some side state)."""
    return any(s[0] in ("en", "dis") for st in _states([q for q in cell.ins if q != p]) for e in "rf"
               for s in S.edge_setup(cell.name, st, p, e).values())


# ---------------------------------------------------------------- planning
def plan(cell, bench, model):
    """Points to simulate for one cell: pin capacitance per input and side state, sampled table points
    (three-state groups: in the side states whose edge enables / disables the output)."""
    pts = {}
    for p in cell.ins:
        for st in _states([q for q in cell.ins if q != p]):
            for _, pt in _pincap_points(cell, p, st, bench, model):
                pts[pt.ident()] = pt
    for pt in ref_points(bench):
        pts[pt.ident()] = pt
    for a in cell.arcs:
        if a.problems:
            continue
        states = [st for st, _, _ in ts_events(cell, a)[0]] if is_ts(a) else a.side_states(cell.ins)
        for tname in (M.TIMING_TABLES if a.kind == "timing" else M.POWER_TABLES):
            t = cell.tables.get((a.label, tname))
            if t is None:
                continue
            for (i, j) in t.sample_points():
                for st in states:
                    pt = _table_point(cell, a, st, t, i, j, bench)
                    pts[pt.ident()] = pt
    return pts


def _states(pins):
    return [dict(zip(pins, v)) for v in itertools.product((0, 1), repeat=len(pins))]


REF = "ref"      # pseudo cell of the pin-capacitance reference copies (driver into a capacitor)


def ref_points(bench, extra=None):
    """Reference copies of the match pin capacitance: the driver, with each extra capacitor (or only
    `extra`) on its output, into each reference capacitor."""
    xs = bench.pincap_extras if extra is None else [extra]
    return [S.Point(REF, "in", {}, bench.pincap_slew, {"in": c}, "ref", cext=x) for x in xs
            for c in bench.pincap_refs]


def _pincap_points(cell, p, st, bench, model):
    """[((load kind, extra capacitor F), point)]: the copies whose driver delay / pin slew give p's
    capacitance in side state st, one per @bench pincap load kind and extra capacitor."""
    out = []
    for lk in bench.pincap_loads:
        loads = {o: _pincap_load(cell, o, lk, model) for o in cell.outs}
        for x in bench.pincap_extras:
            out.append(((lk, x), S.Point(cell.name, p, st, bench.pincap_slew, loads, "capm", cext=x)))
    return out


def _pincap_load(cell, o, kind, model):
    """Load (F) on output o in a pin-capacitance copy: min_load = the smallest load index of o's tables;
    max_capacitance = o's declared max_capacitance."""
    if kind == "min_load":
        tabs = [t for (lbl, _), t in cell.tables.items() if lbl.startswith(o + "/")]
        if not tabs:
            raise L.LibError(f"{cell.name}/{o}: @bench pincap load min_load but the output has no table")
        return min(min(t.loads) for t in tabs)
    mc = cell.pin[o].attr("max_capacitance")
    if mc is None:
        raise L.LibError(f"{cell.name}/{o}: @bench pincap load max_capacitance but the pin has none")
    return L.num(mc, "max_capacitance") * model.units.cap


def _table_point(cell, arc, st, t, i, j, bench):
    loads = {o: (t.loads[j] if o == arc.out else bench.other_load) for o in cell.outs}
    return S.Point(cell.name, arc.related, st, t.slews[i], loads, "t")


# ---------------------------------------------------------------- evaluation
class CellEval:
    """Simulation results of one cell turned into Liberty quantities."""

    def __init__(self, cell, bench, res, specs, dc):
        self.cell, self.bench, self.res = cell, bench, res
        self.dcv = {}           # bits -> {mode: static copy result}
        for (b, m, _), r in zip(specs, dc):
            self.dcv.setdefault(b, {})[m] = r
        self.pincap = {}

    def undriven(self, vec):
        return [o for o, v in S.DRIVEN[self.cell.name][self.cell.bits(vec)].items() if v == "Z"]

    def leak(self, vec):
        """The state's leakage power (contract): DC power of all sources with the outputs open; where an
        output is undriven, the larger of the copies with every undriven output held at 0 V / at VDD."""
        d = self.dcv[self.cell.bits(vec)]
        if self.undriven(vec):
            return max(d["hold_lo"]["power"], d["hold_hi"]["power"])
        return d["open"]["power"]


def eval_dc(cev, rep):
    """Every input vector, DC (sources through 400 ohm): function with the outputs open where the output is
    driven (per the Liberty's three_state); and against a PULL_R pull to VGND and to VDD: a three-state
    output follows the pull (within LEVEL_TOL x VDD of the pulled rail) where its three_state is true and is
    driven to its function where it is false; every other output is driven to its function."""
    cell, vdd = cev.cell, cev.bench.vdd
    for vec in cell.vectors():
        vs = "".join(f"{p}={vec[p]}" for p in cell.ins)
        d = cev.dcv[cell.bits(vec)]
        for o in cell.outs:
            f, e = cell.func.get(o), cell.tristate.get(o)
            und = e is not None and bool(e.eval(vec))
            cls = S.DRIVEN[cell.name][cell.bits(vec)][o]
            pulled = (f"pulled through {S.PULL_R / 1e6:g} Mohm to VGND {d['pull_dn']['out'][o]:.4f} V, to VDD "
                      f"{d['pull_up']['out'][o]:.4f} V (VDD {vdd:g} V, within {LEVEL_TOL:.0%} of a rail)")
            got = {"Z": "undriven (follows the pull)", None: "neither driven nor undriven"}.get(cls, f"driven to {cls}")
            if e is not None:
                want = "Z" if und else (f.eval(vec) if f is not None else None)
                rep.add(f"{cell.name}/{o}/three_state[{vs}]", "three_state", want is not None and cls == want,
                        f"three_state {e.text} = {int(und)}: expected "
                        f"{'undriven' if und else f'driven to {want} (function)'}, simulated {got}; {pulled}",
                        tag="three_state")
            elif f is not None:
                want = f.eval(vec)
                rep.add(f"{cell.name}/{o}/driven[{vs}]", "function_pull", cls == want,
                        f"function {f.text} = {want}, no three_state: expected driven to {want}, simulated {got}; "
                        f"{pulled}")
            if f is None or und:
                continue
            want = f.eval(vec)
            v = d["open"]["out"][o]
            ok = (v >= (1 - LEVEL_TOL) * vdd) if want else (v <= LEVEL_TOL * vdd)
            rep.add(f"{cell.name}/{o}/function[{vs}]", "function", ok,
                    f"function {f.text} = {want}, DC output {v:.4f} V (VDD {vdd:g} V)")


def eval_leakage(cev, model, rep):
    cell = cev.cell
    groups = cell.grp.groups("leakage_power")
    vecs = cell.vectors()
    cover = [0] * len(vecs)
    lib_sum, n_lib = 0.0, 0
    for g in groups:
        w = g.attr("when")
        expr = L.Expr(w) if w else None
        sel = [k for k, v in enumerate(vecs) if expr is None or expr.eval(v)]
        for k in sel:
            cover[k] += 1
        val = L.num(g.attr("value"), "leakage_power value") * model.units.leak
        if not sel:
            rep.add(f"{cell.name}/leakage_power[{w}]", "leakage_power", False, f"when {w!r} is never true")
            continue
        sim = sum(cev.leak(vecs[k]) for k in sel) / len(sel)
        und = sorted({o for k in sel for o in cev.undriven(vecs[k])})
        rep.compare(f"{cell.name}/leakage_power[{w}]", "leakage_power", "leak", val, sim,
                    f"{'/'.join(und)} undriven: the larger of held at 0 V / VDD" if und else "",
                    tag="undriven" if und else None)
        lib_sum += val * len(sel)
        n_lib += len(sel)
    if groups:
        ok = all(c == 1 for c in cover)
        rep.add(f"{cell.name}/leakage_power/cover", "leakage_cover", ok,
                "leakage_power when states cover every input vector once" if ok else
                f"leakage_power when states cover the vectors {cover} times (each must be 1)")
    clp = cell.grp.attr("cell_leakage_power")
    if clp is None:
        rep.add(f"{cell.name}/cell_leakage_power", "cell_leakage_power", False, "cell_leakage_power missing")
        return
    clp_si = L.num(clp) * model.units.leak
    sim_avg = sum(cev.leak(v) for v in vecs) / len(vecs)
    rep.compare(f"{cell.name}/cell_leakage_power", "cell_leakage_power", "leak", clp_si, sim_avg,
                "simulated average over all input vectors")
    if n_lib:
        avg = lib_sum / n_lib
        ok = abs(clp_si - avg) <= AVG_TOL * abs(avg) + 1e-30
        rep.add(f"{cell.name}/cell_leakage_power/average", "leakage_identity", ok,
                f"cell_leakage_power {clp_si * 1e9:.6g} nW vs average of its leakage_power values "
                f"{avg * 1e9:.6g} nW (rel. limit {AVG_TOL:g})")


def eval_pincap(cev, model, bench, rep):
    """rise/fall_capacitance per the @bench pincap match: the largest over the side states in which the pin's
    edge makes an output switch, enables or disables one, the load kinds and the extra capacitors;
    capacitance = max(rise, fall) and equal to the max of the Liberty's own rise and fall."""
    cell = cev.cell
    for p in cell.ins:
        vals = {"r": [], "f": []}
        tag = "enable pin" if enable_pin(cell, p) else None
        for st in _states([q for q in cell.ins if q != p]):
            for (lk, x), pt in _pincap_points(cell, p, st, bench, model):
                r = cev.res[pt.ident()]
                where = f"{_st(st)} load {lk} extra {x * 1e15:g} fF"
                for e in "rf":
                    m = r[e]
                    if "error" in m or not m.get("ok", True):
                        rep.add(f"{cell.name}/{p}/pincap[{where}]/{e}", "sim", False,
                                "simulation: " + m.get("error", m.get("why", "")))
                        continue
                    c, why = _pin_cap_of(cev, m, e, bench, x)
                    if c is None:
                        rep.add(f"{cell.name}/{p}/pincap[{where}]/{e}", "sim", False, why)
                        continue
                    switched = any(edge_kind(cev, st, p, e, m, o) for o in cell.outs)
                    vals[e].append((switched, c, f"{where}, {why}"))
        sim = {}
        for e, name in (("r", "rise_capacitance"), ("f", "fall_capacitance")):
            use = [(c, w) for sw, c, w in vals[e] if sw] or [(c, w) for _, c, w in vals[e]]
            if not use:
                continue
            sim[e], where = max(use)
            lib = cell.pin[p].attr(name)
            if lib is None:
                rep.add(f"{cell.name}/{p}/{name}", name, False, f"{name} missing")
                continue
            rep.compare(f"{cell.name}/{p}/{name}", name, "cap", L.num(lib) * model.units.cap, sim[e],
                        f"largest at {where}", tag=tag)
        cev.pincap[p] = sim.get("r")
        cap = cell.pin[p].attr("capacitance")
        if cap is None:
            rep.add(f"{cell.name}/{p}/capacitance", "capacitance", False, "capacitance missing")
            continue
        cap_si = L.num(cap) * model.units.cap
        if len(sim) == 2:
            rep.compare(f"{cell.name}/{p}/capacitance", "capacitance", "cap", cap_si, max(sim.values()), tag=tag)
        rc, fc = cell.pin[p].attr("rise_capacitance"), cell.pin[p].attr("fall_capacitance")
        if rc is not None and fc is not None:
            mx = max(L.num(rc), L.num(fc)) * model.units.cap
            rep.add(f"{cell.name}/{p}/capacitance/max", "capacitance_identity",
                    abs(cap_si - mx) <= IDENT_TOL * mx,
                    f"capacitance {cap_si * 1e15:.6g} fF vs max(rise, fall) {mx * 1e15:.6g} fF")


MATCH_VALUE = {"delay": "drv_delay",     # driver input 50 % -> pin input threshold (s)
               "slew": "slew"}           # pin lower -> upper slew threshold / derate (s)


def _pin_cap_of(cev, m, e, bench, extra):
    """(capacitance F, text) of one edge measurement, or (None, reason): per match kind the reference
    capacitance with the same driver delay / pin slew, linear between the two references around it (driver
    with the same extra capacitor); the kinds combined by the bench's rule (max)."""
    refs = []
    for pt in ref_points(bench, extra):
        rm = cev.res[pt.ident()][e]
        if "error" in rm or not rm.get("ok", True):
            return None, "reference simulation: " + rm.get("error", rm.get("why", ""))
        refs.append((dict(pt.loads)["in"], rm))
    got = {}
    for kind in bench.match_kinds:
        key = MATCH_VALUE[kind]
        pairs = [(rm[key], c) for c, rm in refs]
        if any(b[0] <= a[0] for a, b in zip(pairs, pairs[1:])):
            return None, f"reference {kind}s do not grow with the reference capacitance"
        v = m[key]
        for (v0, c0), (v1, c1) in zip(pairs, pairs[1:]):
            if v0 <= v <= v1:
                got[kind] = c0 + (v - v0) * (c1 - c0) / (v1 - v0)
                break
        else:
            return None, (f"{kind} {v * 1e12:.4g} ps outside the references' {pairs[0][0] * 1e12:.4g}.."
                          f"{pairs[-1][0] * 1e12:.4g} ps")
    c = max(got.values())          # MATCH_COMBINE: max (the only rule the contract defines)
    return c, " ".join(f"{k} {v * 1e15:.4g} fF" for k, v in got.items())


def _st(st):
    return ",".join(f"{k}={v}" for k, v in sorted(st.items())) or "-"


def events(cev, arc, t, i, j):
    """[(side state, input edge 'r'/'f', edge measurement, point)] of an arc at table point (i, j)."""
    out = []
    for st in arc.side_states(cev.cell.ins):
        pt = _table_point(cev.cell, arc, st, t, i, j, cev.bench)
        r = cev.res[pt.ident()]
        for e in "rf":
            out.append((st, e, r[e], pt))
    return out


def energy(cev, st, e, m, pt, related):
    """Internal energy of one event per the @bench energy definition (J), and the count of outputs that
    switch, are enabled or are disabled. Three-state changes (tristate_energy): an output enabled to 1 rises
    (its load's VDD^2 C subtracted), a disabled one never does; for an output disabled from 1, VDD x the
    charge out of the cell's pin over the window is subtracted. Leakage of the final state as defined for
    that state (undriven outputs: the larger of held at 0 V / VDD)."""
    b, cell = cev.bench, cev.cell
    final = dict(st)
    final[related] = 1 if e == "r" else 0
    q = m["q_vdd"] + sum(m["q_in"][p] for p in cell.ins if final[p] == 1)
    en = b.vdd * q - cev.leak(final) * b.window
    loads = dict(pt.loads)
    kinds = {o: edge_kind(cev, st, related, e, m, o) for o in cell.outs}
    en -= b.vdd ** 2 * sum(loads[o] for o, k in kinds.items() if k in ("rise", "en1"))
    if e == "r":
        en -= b.vdd ** 2 * (cev.pincap.get(related) or 0.0)
    en -= b.vdd * sum(m["outs"][o]["q_out"] for o, k in kinds.items() if k == "dis1")
    n = sum(1 for k in kinds.values() if k)
    return en, n


def eval_arcs(cev, rep):
    cell = cev.cell
    for a in cell.arcs:
        if a.problems:
            continue
        if is_ts(a):
            eval_ts_arc(cev, a, rep)
            continue
        names = M.TIMING_TABLES if a.kind == "timing" else M.POWER_TABLES
        tag = "three_state" if ts_power(cell, a) else None
        sense_done = False
        for tname in names:
            t = cell.tables.get((a.label, tname))
            if t is None:
                rep.add(f"{cell.name}/{a.label}/{tname}", tname, False, f"{tname} table missing")
                continue
            for (i, j) in t.sample_points():
                ev = events(cev, a, t, i, j)
                errs = [m.get("error") or m.get("why") for _, _, m, _ in ev if "error" in m or not m.get("ok", True)]
                ident = f"{cell.name}/{a.label}/{tname}[{i},{j}]"
                if errs:
                    rep.add(ident, "sim", False, "simulation: " + errs[0])
                    continue
                if a.kind == "timing" and not sense_done:
                    eval_sense(cev, a, ev, rep)
                    sense_done = True
                eval_entry(cev, a, tname, t, i, j, ev, ident, rep, tag)


def eval_sense(cev, a, ev, rep):
    """The output switches (driven before and after) on every event of the combinational arc, in the
    direction timing_sense says (simulated)."""
    cell = cev.cell
    dirs = []
    for st, e, m, _ in ev:
        k = edge_kind(cev, st, a.related, e, m, a.out)
        d = k if k in ("rise", "fall") else None
        ok = d is not None
        what = f"switches ({d})" if ok else ("does NOT switch" if not k else f"does NOT switch ({k}: "
                                                                          f"{'enabled' if k[:2] == 'en' else 'disabled'})")
        rep.add(f"{cell.name}/{a.label}/switch[{_st(st)},{'rise' if e == 'r' else 'fall'}]", "arc_switch", ok,
                f"{a.out} {what} when {a.related} {'rises' if e == 'r' else 'falls'} with {_st(st)}")
        if ok:
            dirs.append((e == "r") == (d == "rise"))
    if not dirs:
        return
    seen = "positive_unate" if all(dirs) else "negative_unate" if not any(dirs) else "non_unate"
    rep.add(f"{cell.name}/{a.label}/timing_sense", "arc_sense", seen == a.sense,
            f"timing_sense {a.sense}, simulated {seen}")


def eval_entry(cev, a, tname, t, i, j, ev, ident, rep, tag=None):
    want = "rise" if tname in ("cell_rise", "rise_transition", "rise_power") else "fall"
    vals, edges = [], []
    for st, e, m, pt in ev:
        k = edge_kind(cev, st, a.related, e, m, a.out)
        if (POWER_DIR.get(k) if a.kind == "internal_power" else k) != want:
            continue
        edges.append(f"{a.related} {'rises' if e == 'r' else 'falls'}" + (f" ({k})" if k not in ("rise", "fall") else ""))
        om = m["outs"][a.out]
        if tname.startswith("cell_"):
            vals.append(om["delay"])
        elif tname.endswith("_transition"):
            vals.append(om["trans"])
        else:
            if not m.get("settled", True):
                rep.add(ident, tname, False, "energy: " + m["why_energy"], tag=tag)
                return
            en, n = energy(cev, st, e, m, pt, a.related)
            vals.append(en / max(n, 1))
    if not vals:
        rep.add(ident, tname, False, f"no simulated event of this arc makes {a.out} {want}", tag=tag)
        return
    lib = t.vals[i][j]
    if a.kind == "timing":
        rep.compare(ident, tname, "time", lib, max(vals),
                    f"slew {t.slews[i] * 1e12:.4g} ps load {t.loads[j] * 1e15:.4g} fF")
    else:
        rep.compare(ident, tname, "energy", lib, sum(vals) / len(vals),
                    f"slew {t.slews[i] * 1e12:.4g} ps load {t.loads[j] * 1e15:.4g} fF; event: {', '.join(edges)}",
                    tag=tag)


def _edge(e):
    return "rises" if e == "r" else "falls"


def eval_ts_arc(cev, a, rep):
    """A three_state_enable / three_state_disable group (contract, Three-state outputs). By the DC map: the
    related pin's edge enables (disables) the output in the group's side states (every one of them when the
    group has a `when`, some when it has none); timing_sense positive_unate when that edge rises,
    negative_unate when it falls; without `when` each table from exactly one side state. By the bench copies
    at the sampled points: enable cell_rise / rise_transition (output enabled to 1) and cell_fall /
    fall_transition (to 0), delay pin input threshold -> output threshold; disable cell_fall (1 -> Z) and
    cell_rise (0 -> Z), pin input threshold -> the output F x VDD away from its rail; a disable group's
    rise/fall_transition the literal scalar 0."""
    cell, b = cev.cell, cev.bench
    en = a.ttype == M.TS_ENABLE
    word = "enables" if en else "disables"
    hits, missing = ts_events(cell, a)
    desc = "; ".join(f"{a.related} {_edge(e)} with {_st(st)}: {a.out} {word} ({'to' if en else 'from'} {v})"
                     for st, e, v in hits) or f"no edge of {a.related} {word} {a.out} in the group's states"
    bad = f"; NOT in {', '.join(_st(st) for st in missing)} (the group's `when` covers them)" if a.when and missing else ""
    rep.add(f"{cell.name}/{a.label}/events", "arc_three_state", bool(hits) and not bad, desc + bad, tag=a.ttype)
    if not hits:
        return
    edges = {e for _, e, _ in hits}
    seen = "positive_unate" if edges == {"r"} else "negative_unate" if edges == {"f"} else "mixed (one group per state)"
    rep.add(f"{cell.name}/{a.label}/timing_sense", "arc_sense", seen == a.sense,
            f"timing_sense {a.sense}, simulated {seen} (the {word[:-1]}ing edge of {a.related})", tag=a.ttype)
    for tname, v in TS_TABLES[a.ttype].items():
        t = cell.tables.get((a.label, tname))
        contrib = [(st, e) for st, e, vv in hits if vv == v]
        if t is None:
            # a group per side state (with `when`) holds only the edges made in its states (contract, Timing groups)
            ok = bool(a.when) and not contrib
            rep.add(f"{cell.name}/{a.label}/{tname}", tname, ok,
                    f"{tname} absent: no state of the group {word} {a.out} {'to' if en else 'from'} {v}" if ok
                    else f"{tname} table missing", tag=a.ttype)
            continue
        if not contrib:
            rep.add(f"{cell.name}/{a.label}/{tname}", tname, False,
                    f"no side state of the group in which {a.related} {word} {a.out} "
                    f"{'to' if en else 'from'} {v}", tag=a.ttype)
            continue
        if not a.when and len(contrib) > 1:
            rep.add(f"{cell.name}/{a.label}/{tname}/states", "arc_three_state", False,
                    f"{tname} comes from {len(contrib)} side states ({', '.join(_st(st) for st, _ in contrib)}): "
                    f"the contract wants one group per state with `when`", tag=a.ttype)
        for (i, j) in t.sample_points():
            ident = f"{cell.name}/{a.label}/{tname}[{i},{j}]"
            vals, errs = [], []
            for st, e in contrib:
                m = cev.res[_table_point(cell, a, st, t, i, j, b).ident()][e]
                if "error" in m or not m.get("ok", True):
                    errs.append("simulation: " + m.get("error", m.get("why", "")))
                    continue
                om = m["outs"][a.out]
                if en:
                    if om.get("dir") != ("rise" if v else "fall"):
                        errs.append(f"{a.out} does not go from {1 - v} to {v} after {a.related} {_edge(e)} with "
                                    f"{_st(st)} (starts {om['v0']:.3f} V, ends {om['v1']:.3f} V)")
                        continue
                    vals.append(om["delay"] if tname.startswith("cell_") else om["trans"])
                else:
                    if not om.get("start_ok"):
                        errs.append(f"{a.out} starts at {om['v0']:.4f} V against the pull: not within "
                                    f"{b.ts.frac / 2:.0%} of VDD of its rail (the bench refuses the copy)")
                    elif om.get("delay") is None:
                        errs.append(f"{a.out} does not cross {b.ts.frac:.0%} of VDD from its rail within the "
                                    f"{b.window * 1e9:g} ns window after {a.related} {_edge(e)} with {_st(st)}")
                    else:
                        vals.append(om["delay"])
            if errs:
                rep.add(ident, tname if "simulation" not in errs[0] else "sim", False, errs[0], tag=a.ttype)
                continue
            rep.compare(ident, tname, "time", t.vals[i][j], max(vals),
                        f"slew {t.slews[i] * 1e12:.4g} ps load {t.loads[j] * 1e15:.4g} fF; "
                        f"{a.related} {_edge(contrib[0][1])} with {'/'.join(_st(st) for st, _ in contrib)}",
                        tag=a.ttype)
    if not en:
        for tname in M.DISABLE_TRANSITIONS:
            g = cell.ts_trans.get((a.label, tname))
            ident = f"{cell.name}/{a.label}/{tname}"
            if g is None:
                rep.add(ident, "disable_transition", False, f"{tname} missing (the contract's scalar 0; OpenSTA "
                        f"wants both transition groups in a disable arc)", tag=a.ttype)
                continue
            vals = g.attrs("values")
            raw = vals[0].values if vals else []
            try:
                nums = [x for r in raw for x in L.numlist(r)]
            except L.LibError:
                nums = None
            ok = (g.name == "scalar" and len(raw) == 1 and nums == [0.0] and not g.attrs("index_1")
                  and not g.attrs("index_2"))
            rep.add(ident, "disable_transition", ok,
                    f"{tname} ({g.name}) values {raw}: the literal scalar 0 required (an undriven output has no "
                    f"edge)", tag=a.ttype)


def eval_cover(cev, rep):
    """Every event the DC map gives has its Liberty group: per output, input and kind the side states in
    which the input's edge switches the output (driven before and after, levels differ: a combinational
    timing group), enables it (three_state_enable) or disables it (three_state_disable) must each lie in the
    side states of a group of that kind with that related_pin; an enabling / disabling edge also needs an
    internal_power group of that related_pin (contract: one per state)."""
    cell = cev.cell
    drv = S.DRIVEN[cell.name]
    for o in cell.outs:
        for p in cell.ins:
            need = {"combinational": [], M.TS_ENABLE: [], M.TS_DISABLE: [], "internal_power": []}
            for st in _states([q for q in cell.ins if q != p]):
                lv = [drv[cell.bits(dict(st, **{p: x}))][o] for x in (0, 1)]
                if lv[0] in (0, 1) and lv[1] in (0, 1) and lv[0] != lv[1]:
                    need["combinational"].append(st)
                elif "Z" in lv and (lv[0] in (0, 1) or lv[1] in (0, 1)):
                    need[M.TS_ENABLE].append(st)
                    need[M.TS_DISABLE].append(st)
                    need["internal_power"].append(st)
            for kind, sts in need.items():
                if not sts:
                    continue
                grp = [a for a in cell.arcs if a.out == o and a.related == p and not a.problems and
                       (a.kind == "internal_power" if kind == "internal_power" else a.kind == "timing" and a.ttype == kind)]
                miss = [st for st in sts if not any(st in a.side_states(cell.ins) for a in grp)]
                rep.add(f"{cell.name}/{o}/cover[{p}]/{kind}", "arc_cover", not miss,
                        f"{kind} events of {p} -> {o} in {', '.join(_st(st) for st in sts)}: "
                        + (f"NO group covers {', '.join(_st(st) for st in miss)}" if miss else
                           f"covered by {len(grp)} group(s)"),
                        tag=None if kind == "combinational" else "three_state")


# ---------------------------------------------------------------- main
def driver_cells(bench, lib):
    """Pins (input, output) of the library inverters named by the drive, a `cell` hold and pincap match."""
    out = {}
    for kind, par in (bench.drive, bench.hold, (bench.pincap_kind, bench.pincap_cell)):
        if kind not in ("cell", "cell_cext", "match"):
            continue
        grp = [c for c in lib.groups("cell") if c.name == par]
        if not grp:
            raise L.LibError(f"@bench {kind} {par}: no such cell in the Liberty")
        pins = grp[0].groups("pin")
        ins = [p.name for p in pins if p.attr("direction") == "input"]
        outs = [p for p in pins if p.attr("direction") == "output"]
        if len(ins) != 1 or len(outs) != 1 or not outs[0].attr("function"):
            raise L.LibError(f"@bench {kind} {par}: not a one-input, one-output cell")
        f = L.Expr(outs[0].attr("function"))
        if [f.eval({ins[0]: 0}), f.eval({ins[0]: 1})] != [1, 0]:
            raise L.LibError(f"@bench {kind} {par}: not an inverter ({outs[0].attr('function')})")
        out[par] = (ins[0], outs[0].name)
    return out


class Model:
    """What the checks need from the library level (units)."""


def run(args):
    root = os.environ.get("LAMX_ROOT") or os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
    out = os.path.abspath(args.out or os.path.join(root, "build", "libcheck"))
    t_start = time.time()
    header, lib = L.read(args.liberty)
    bench = lc_bench.Bench(header, root)
    model = Model()
    model.units = M.Units(lib)
    if model.units.missing:
        raise L.LibError("units not declared or unreadable: " + ", ".join(model.units.missing))
    thr = M.thresholds(lib)
    tpls = M.templates(lib)
    names = M.logic_cells(lib)
    if args.cells:
        bad = [c for c in args.cells if c not in names]
        if bad:
            raise L.LibError(f"not logic cells of {args.liberty}: {bad}")
        names = [c for c in names if c in args.cells]
    if not names:
        raise L.LibError("no logic cell (a cell with a pin that has a function) in the Liberty")
    cells = [M.Cell(g, tpls, model.units) for g in lib.groups("cell") if g.name in names]
    drivers = driver_cells(bench, lib)
    bins = lc_bench.special_nfet_bins(bench.models, bench.section)
    nets = {}
    for c in [c.name for c in cells] + list(drivers):
        if c not in bench.netlists:
            raise L.LibError(f"no `@bench netlist {c} = ...` line in the Liberty header")
        nets[c] = lc_bench.Netlist(c, bench.netlists[c], bins)
    for c in cells:
        need = set(c.ins + c.outs + list(lc_bench.PG_PINS))
        if set(nets[c.name].pins) != need:
            raise L.LibError(f"{c.name}: netlist pins {sorted(nets[c.name].pins)} differ from Liberty pins "
                             f"{sorted(need)}")
        S.CELLPINS[c.name] = (c.ins, c.outs)
    S.CELLPINS[REF] = (["in"], [])
    log = (lambda s: None) if args.quiet else (lambda s: print(s, flush=True))
    ctx = S.Context(bench, nets, drivers, thr, out, args.jobs, args.step_scale, log)
    rep = Report()
    check_units(lib, bench, model.units, rep)
    # the DC map first (which outputs each input vector drives): it decides how three-state outputs are set
    # up in the bench copies and which edges enable / disable them
    specs0 = {c.name: map_specs(c) for c in cells}
    dc0 = S.solve_dc(ctx, list(specs0.items()))
    specs1 = {}
    for c in cells:
        S.DRIVEN[c.name] = drive_map(c, specs0[c.name], dc0[c.name], bench.vdd)
        specs1[c.name] = hold_specs(c)
        if c.tristate or specs1[c.name]:
            bench.need_ts(f"{c.name} has a three-state output")
    pts = {}
    for c in cells:
        for n in nets[c.name].mapped:
            log(f"  {c.name}: special nfet outside the kit bins mapped to {lc_bench.PLAIN_NFET}: {n}")
        check_static_arcs(c, rep)
        check_limits(c, model, rep, lib)
        cp = plan(c, bench, model)
        log(f"{c.name}: {len(cp)} bench points, {2 ** len(c.ins)} DC vectors")
        pts.update(cp)
    res, dc1 = S.solve(ctx, list(pts.values()), [(n, sp) for n, sp in specs1.items() if sp])
    for c in cells:
        cev = CellEval(c, bench, res, specs0[c.name] + specs1[c.name], dc0[c.name] + dc1.get(c.name, []))
        eval_dc(cev, rep)
        eval_leakage(cev, model, rep)
        eval_pincap(cev, model, bench, rep)
        eval_arcs(cev, rep)
        eval_cover(cev, rep)
    return rep, ctx, time.time() - t_start, out


def summary(rep):
    """Per entry type (three-state entries apart: `type [tag]`): number of checks, failures, worst |%|
    difference."""
    by = {}
    for r in rep.rows:
        k = r["type"] + (f" [{r['tag']}]" if r.get("tag") else "")
        s = by.setdefault(k, {"n": 0, "fail": 0, "worst": None, "worst_id": ""})
        s["n"] += 1
        s["fail"] += 0 if r["ok"] else 1
        if r.get("pct") is not None and (s["worst"] is None or abs(r["pct"]) > abs(s["worst"])):
            s["worst"], s["worst_id"] = r["pct"], r["id"]
    return by


def no_kit(tool="libcheck"):
    """True (after saying `nokit`) when the process kit set up by scripts/kit.sh is not there (tool: who asks)."""
    kit = os.environ.get("PDKPATH", "")
    if not kit or not os.path.isfile(os.path.join(kit, "libs.tech", "ngspice", "spinit")):
        print(f"nokit: {tool} needs the process kit (source scripts/kit.sh or run {tool}.sh)", file=sys.stderr)
        return True
    return False


def main(argv):
    try:
        args = parse_args(argv)
    except SystemExit as e:
        return 0 if e.code == 0 else 2
    if no_kit():
        return 3
    if not os.path.isfile(args.liberty):
        print(f"libcheck: ERROR: no such Liberty file: {args.liberty}", file=sys.stderr)
        return 2
    try:
        rep, ctx, dt, out = run(args)
    except (L.LibError, S.SimError) as e:
        print(f"libcheck: ERROR: {e}", file=sys.stderr)
        print(f"LIBCHECK ERROR {args.liberty}: {e}")
        return 2
    for r in rep.rows:
        if not args.quiet or not r["ok"]:
            print(f"{'PASS' if r['ok'] else 'FAIL'}  {r['id']}: {r['text']}")
    print("---- per entry type: checks, failures, worst difference (lib - sim) / sim")
    for k, s in sorted(summary(rep).items()):
        w = f"{s['worst']:+.2f} % at {s['worst_id']}" if s["worst"] is not None else "-"
        print(f"  {k:42s} {s['n']:4d} checks {s['fail']:3d} failed   worst {w}")
    nfail = len(rep.failed())
    print(f"---- {len(rep.rows)} checks, {nfail} failed; ngspice runs {ctx.runs} ({ctx.copies} bench copies); "
          f"{dt:.1f} s")
    path = args.report or os.path.join(out, "report_" + os.path.basename(args.liberty) + ".json")
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        json.dump({"liberty": args.liberty, "rows": rep.rows, "runs": ctx.runs, "copies": ctx.copies,
                   "seconds": dt}, f, indent=0)
    os.replace(tmp, path)
    print(f"LIBCHECK {'PASS' if nfail == 0 else 'FAIL'} {args.liberty}: {len(rep.rows)} checks, {nfail} failed")
    return 0 if nfail == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
