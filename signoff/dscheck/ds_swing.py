"""ds_swing: own transient of every ordered input transition of a cell (the datasheet's output-swing table and
its delay of each input change), for the datasheet checker.

Own code (nothing from char/; decks are run by libcheck's ngspice runner lc_sim._run, raw files read by lc_wave,
static copies written and read by lc_sim._dc_lines / _dc_result).
Definition of the figures (the page's own words; char/simcheck.tcl read for their meaning only): every input is
an ideal linear ramp of RAMP (0-100 %) through R_DRV ohm into the cell pin; every output carries CLOAD; the
inputs walk a closed path through every ordered pair of input states (an Euler circuit of the complete digraph on
the states), one window of WIN_FRAC x the corner's characterisation window each; at the end of each window every
DRIVEN output (three_state false) is read: min high / max low over the windows; a level is a miss when high <
HI_FRAC x VDD or low > LO_FRAC x VDD. Delay of each input change: 50 % of the first switching input (input order)
at the cell pin to 50 % of each output that is driven before and after and changes, both first crossings in their
direction after the window starts.

All cells of one corner share one deck and one time grid (window w of every cell starts at w x W): one ngspice
run per corner. (Static copies do not ride along: every copy of a deck is solved at every one of its ~40000
steps.)
"""
import hashlib
import json
import os

import lc_bench
import lc_sim as S
import lc_wave as W

HI_FRAC = 0.95          # a high level must be >= HI_FRAC x VDD at the window end
LO_FRAC = 0.05          # a low level must be <= LO_FRAC x VDD
CLOAD = 10e-15          # F on every output
RAMP = 100e-12          # s, 0-100 % input ramp
R_DRV = 400.0           # ohm between the ideal source and the cell pin
WIN_FRAC = 2.0 / 3.0    # window = this x the corner's win_ns (char/corners.txt)
READ_BEFORE = 10e-12    # the level is read this long before the window ends (the next ramp starts at the end)
# steps: a comb of breakpoints after every edge (spacing COMB_H0 growing as tau/COMB_GROW up to COMB_HMAX over
# COMB_SPAN), TMAX elsewhere; against a run with every step / 8 (README): delays within 0.06 ps, levels 0.0002 mV
COMB_H0, COMB_GROW, COMB_HMAX, COMB_SPAN, TMAX = 4e-12, 30.0, 40e-12, 1.5e-9, 100e-12
STEP_SCALE = 1.0
VERSION = "ds-swing-3"


def euler_states(n):
    """Closed walk through every ordered pair (u, v), u != v, of the states 0..n-1 (Hierholzer, own)."""
    if n == 2:
        return [0, 1, 0]
    out_edges = {u: [v for v in range(n - 1, -1, -1) if v != u] for u in range(n)}
    stack, walk = [0], []
    while stack:
        u = stack[-1]
        if out_edges[u]:
            stack.append(out_edges[u].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    return walk


def bits_of(s, ins):
    """State number -> {pin: 0/1}, the first input the most significant bit."""
    n = len(ins)
    return {p: (s >> (n - 1 - i)) & 1 for i, p in enumerate(ins)}


def key_of(vec, ins):
    return "".join(str(vec[p]) for p in ins)


def driven(tristate, o, vec):
    return o not in tristate or not tristate[o].eval(vec)


def _comb(t0, span):
    out, tau = [], 0.0
    while tau < span:
        out.append(t0 + tau)
        tau += max(COMB_H0, min(tau / COMB_GROW, COMB_HMAX)) * STEP_SCALE
    return out


class Walk:
    """The walk of one cell: cell name, netlist, pins, functions {out: Expr}, three_state {out: Expr}."""

    def __init__(self, name, net, ins, outs, funcs, tristate):
        self.name, self.net, self.ins, self.outs, self.funcs, self.tristate = name, net, ins, outs, funcs, tristate
        self.states = [bits_of(s, ins) for s in euler_states(1 << len(ins))]

    def lines(self, vdd, Wd, n):
        """Deck lines of walk copy n; (lines, saves, edge times)."""
        k = f"w{n}"
        out, edges = [], []
        for p in self.ins:
            pts = [(0.0, self.states[0][p] * vdd)]
            for w in range(1, len(self.states)):
                a, c = self.states[w - 1][p], self.states[w][p]
                if a != c:
                    t = w * Wd
                    pts += [(t, a * vdd), (t + RAMP, c * vdd)]
                    edges.append(t)
            out.append(f"Vs_{p}_{k} s_{p}_{k} 0 {lc_bench.pwl(pts)}")
            out.append(f"Rs_{p}_{k} s_{p}_{k} p_{p}_{k} {R_DRV:g}")
        out.append(f"Vdd_{k} vdd_{k} 0 {vdd:g}")
        nodes = {"VPWR": f"vdd_{k}", "VPB": f"vdd_{k}", "VGND": "0", "VNB": "0"}
        nodes.update({p: f"p_{p}_{k}" for p in self.ins})
        nodes.update({o: f"o_{o}_{k}" for o in self.outs})
        out.append(lc_bench.instance(f"dut_{k}", self.net, nodes))
        out += [f"Cl_{o}_{k} o_{o}_{k} 0 {CLOAD:.6g}" for o in self.outs]
        saves = [f"v(p_{p}_{k})" for p in self.ins] + [f"v(o_{o}_{k})" for o in self.outs]
        return out, saves, edges

    def measure(self, raw, n, Wd, vdd):
        k = f"w{n}"
        t = raw["time"]
        mid = vdd / 2
        levels, delays, missing = [], {}, []
        st, ins = self.states, self.ins
        for w, vec in enumerate(st):
            frm = key_of(st[w - 1], ins) if w else "init"
            to = key_of(vec, ins)
            for o in self.outs:
                if not driven(self.tristate, o, vec):
                    continue
                v = W.value_at(t, raw[f"v(o_{o}_{k})".lower()], (w + 1) * Wd - READ_BEFORE)
                levels.append((w, frm, to, o, self.funcs[o].eval(vec), v))
            if not w:
                continue
            prev = st[w - 1]
            q = [p for p in ins if prev[p] != vec[p]][0]
            t0, t1 = w * Wd, (w + 1) * Wd
            tin = W.first_crossing(t, raw[f"v(p_{q}_{k})".lower()], mid, vec[q] == 1, t0, t1)
            for o in self.outs:
                if not (driven(self.tristate, o, prev) and driven(self.tristate, o, vec)):
                    continue
                fa, fb = self.funcs[o].eval(prev), self.funcs[o].eval(vec)
                if fa == fb:
                    continue
                tout = W.first_crossing(t, raw[f"v(o_{o}_{k})".lower()], mid, fb == 1, t0, t1)
                if tin is None or tout is None:
                    missing.append((frm, to, o))
                    continue
                delays[(frm, to, o)] = ("rise" if fb else "fall", tout - tin)
        return {"levels": levels, "delays": delays, "switch_missing": missing, "vdd": vdd, "windows": len(st)}


def run(ctx, walks, win_ns, tag):
    """One deck: the walks (list of Walk), from the cache when the same deck was run before.
    Returns {cell: walk result}."""
    b = ctx.bench
    vdd = b.vdd
    Wd = win_ns * 1e-9 * WIN_FRAC
    stop = max(len(w.states) for w in walks) * Wd if walks else 1e-9
    lines = lc_bench.deck_head(b, ctx.includes, f"dscheck walks {tag}")
    lines.append(".options method=gear reltol=1e-4")
    saves, edges = [], set()
    for n, w in enumerate(walks):
        ln, sv, ed = w.lines(vdd, Wd, n)
        lines += ln
        saves += sv
        edges.update(ed)
    comb = {0.0}
    for t in sorted(edges):
        comb.update(round(x, 15) for x in _comb(t, COMB_SPAN))
    comb = sorted(x for x in comb if x < stop)
    lines.append(f"Vcomb comb 0 {lc_bench.pwl([(t, 0.0) for t in comb] + [(stop, 0.0)])}")
    lines.append("Rcomb comb 0 1k")
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran {COMB_H0 * STEP_SCALE / 4:.4g} {stop:.6g} 0 {TMAX * STEP_SCALE:.4g}")
    lines.append(".end")
    text = "\n".join(lines) + "\n"
    key = json.dumps([VERSION, _code_hash(), S.CODE_HASH, b.key(), sorted((n, x.hash) for n, x in ctx.nets.items()),
                      text])
    h = hashlib.sha256(key.encode()).hexdigest()
    cpath = os.path.join(ctx.folder, "cache", "walk_" + h[:32] + ".json")
    res = None
    if os.path.isfile(cpath):
        with open(cpath) as f:
            d = json.load(f)
        if d.get("key") == key:
            res = d["result"]
    if res is None:
        raw = S._run(ctx, f"walk_{tag}_{h[:8]}", text, len(walks))
        res = {"walks": {w.name: _pack(w.measure(raw, n, Wd, vdd)) for n, w in enumerate(walks)}}
        S._atomic_write(cpath, json.dumps({"key": key, "result": res}))
    return {c: _unpack(r) for c, r in res["walks"].items()}


def _pack(r):
    d = dict(r)
    d["delays"] = [[list(k), list(v)] for k, v in r["delays"].items()]
    return d


def _unpack(d):
    d = dict(d)
    d["delays"] = {tuple(k): tuple(v) for k, v in d["delays"]}
    d["levels"] = [tuple(x) for x in d["levels"]]
    d["switch_missing"] = [tuple(x) for x in d["switch_missing"]]
    return d


def _code_hash():
    with open(os.path.abspath(__file__), "rb") as f:
        return hashlib.sha256(f.read()).hexdigest()[:12]
