"""ds_check: every figure of a parsed datasheet page against its independent value (ds_eval), its source file
(own readings) or its definition; one row per check.

Kinds of check (README, "What is checked"):
  exact     words, names, lists, counts, edges, table shapes: equal
  printed   a figure that is a number of a file (Liberty, LEF, hand schematic, kit Liberty): equal to that number
            to the page's printed precision (half a unit of the last printed digit of the generator's format)
  sim       a simulated figure: within libcheck's limit max(2 % of the simulated value, floor) (time 0.5 ps,
            capacitance 0.05 fF, energy 0.1 fJ, leakage 2 pW); a level (swing table) within V_TOL
  ratio     ours/peer: the printed ratio rounds a value within the interval the printed ours and peer allow
A page figure that is missing, not a number where one is due, or a row / column / section the definition does
not have (or lacks one it has) is a FAIL.
"""
import math
import os

import libcheck
import lc_liberty as L
import ds_eval as E
import ds_sim
import ds_swing as SW

REL_TOL, FLOOR = libcheck.REL_TOL, libcheck.FLOOR      # the Liberty checker's limits, never wider
V_TOL = 0.5e-3          # V: a settled level (swing table); two independent benches agree to <= 0.05 mV
                        # (measured), the page prints 0.1 mV; 0.5 mV = 5 print steps, 0.03 % of VDD
UNIT = {"time": (1e-12, "ps"), "energy": (1e-15, "fJ"), "cap": (1e-15, "fF"), "leak": (1e-9, "nW"),
        "volt": (1.0, "V")}
FMT_DELAY, FMT_ENERGY, FMT_CAP, FMT_LEAK, FMT_CMP, FMT_RATIO = ".1f", ".2f", ".2f", ".3g", ".4g", ".2f"


class Report:
    def __init__(self):
        self.rows = []
        self.unsim = []         # figures whose simulation is not in the (sampled) plan: (page, where)

    def add(self, page, where, ok, text, kind, quantity=None, page_v=None, indep=None, limit=None, fig=None):
        self.rows.append({"page": page, "where": where, "ok": bool(ok), "text": text, "kind": kind, "q": quantity,
                          "page_v": page_v, "indep": indep, "limit": limit,
                          "line": fig.line if fig is not None else None})
        return ok

    def failed(self):
        return [r for r in self.rows if not r["ok"]]


def line(r):
    return f"{'PASS' if r['ok'] else 'FAIL'} {r['page']}: {r['where']}: {r['text']}"


def half_unit(fmt, ref):
    """Half a unit of the last digit `fmt` prints of ref ('.1f' -> 0.05; '.4g' -> of the 4th significant digit)."""
    n = int(fmt[1:-1])
    if fmt.endswith("f"):
        return 0.5 * 10 ** (-n)
    if ref == 0:
        return 0.5 * 10 ** (-n)
    e = math.floor(math.log10(abs(float(f"{ref:{fmt}}")) or abs(ref)))
    return 0.5 * 10 ** (e - n + 1)


class Checker:
    def __init__(self, T, P, rep):
        self.T, self.P, self.rep = T, P, rep
        self.pg = P.name

    # ------------------------------------------------------------ primitives
    def exact(self, where, got, want, what=""):
        ok = got == want
        return self.rep.add(self.pg, where, ok, f"page {got!r} {'=' if ok else '!='} {what + ' ' if what else ''}"
                            f"{want!r}", "exact", page_v=str(got), indep=str(want))

    def printed(self, fig, ref, fmt, src, unit=""):
        """Page figure (display units) equals ref (display units) to the print precision of fmt."""
        where = fig.where()
        if fig.value is None:
            return self.rep.add(self.pg, where, False, f"page {fig.text!r} is not a number; {src} {ref:.6g}{unit}",
                                "printed", fig=fig)
        lim = half_unit(fmt, ref) * (1 + 1e-9) + 1e-12 * abs(ref)
        d = fig.value - ref
        ok = abs(d) <= lim
        return self.rep.add(self.pg, where, ok, f"page {fig.text}{unit} {src} {ref:.6g}{unit} diff {d:+.4g} "
                            f"limit {lim:.3g} (printed {fmt})", "printed", page_v=fig.value, indep=ref, limit=lim,
                            fig=fig)

    def simc(self, fig, val, q, src="sim"):
        """Page figure (display units of q) against an independent Value (SI)."""
        f, u = UNIT[q]
        where = fig.where()
        if not val:
            if val.why == E.NOT_PLANNED:
                self.rep.unsim.append((self.pg, where))
                return None     # counted apart: not simulated in the sampled plan (README)
            return self.rep.add(self.pg, where, False, f"page {fig.text} {u}; {src}: {val.why}", "sim", q, fig=fig)
        if fig.value is None:
            return self.rep.add(self.pg, where, False, f"page {fig.text!r} is not a number; {src} "
                                f"{val.v / f:.5g} {u}", "sim", q, fig=fig)
        pv = fig.value * f
        lim = V_TOL if q == "volt" else max(REL_TOL * abs(val.v), FLOOR[q])
        d = pv - val.v
        ok = abs(d) <= lim
        pct = f" ({100 * d / abs(val.v):+.2f} %)" if val.v and q != "volt" else ""
        return self.rep.add(self.pg, where, ok, f"page {fig.text} {u} {src} {val.v / f:.5g} {u} diff {d / f:+.4g} {u}"
                            f"{pct} limit {lim / f:.3g} {u}", "sim", q, page_v=pv, indep=val.v, limit=lim, fig=fig)

    def numeq(self, fig, want, src, unit=""):
        """A figure that restates a definition or a file's number exactly (to 1e-9 relative)."""
        if fig.value is None:
            return self.rep.add(self.pg, fig.where(), False, f"page {fig.text!r} is not a number; {src} {want:g}",
                                "exact", fig=fig)
        ok = abs(fig.value - want) <= 1e-9 * max(abs(want), 1e-30) + 1e-15
        return self.rep.add(self.pg, fig.where(), ok, f"page {fig.text}{unit} {'=' if ok else '!='} {src} {want:g}{unit}",
                            "exact", page_v=fig.value, indep=want, fig=fig)

    def corner_rows(self, where, rows):
        """The rows' corners (key "k") against the registry's, in order; then (row, corner, its Corner) for every
        row of a corner the checker has."""
        T = self.T
        self.exact(where, [r["k"] for r in rows], T.corners, "registry corners")
        return [(r, r["k"], T.corner[r["k"]]) for r in rows if r["k"] in T.corner]

    def fail(self, where, text, kind="exact"):
        return self.rep.add(self.pg, where, False, text, kind)

    # ------------------------------------------------------------ the page
    def run(self):
        T, P = self.T, self.P
        if P.cell not in T.logic:
            self.fail("header", f"title {P.cell} is not a logic cell of the registry ({', '.join(T.logic)})")
            return
        self.cell = P.cell
        self.reg = T.reg["cells"][P.cell]
        self.header()
        self.function()
        self.driving()
        self.size()
        self.swing()
        self.liberty()
        self.per_change()
        self.compare()

    def header(self):
        T, P = self.T, self.P
        self.exact("header | models | file", P.models, os.path.basename(T.corner[T.corners[0]].C.bench.models),
                   "@bench models file")
        for c, k, ce in self.corner_rows("header | corners | names", P.corners):
            C = ce.C
            self.exact(f"header | {c['k']} | model section", c["sec"], C.section, "registry model")
            self.exact(f"header | {c['k']} | @bench section", c["sec"], C.bench.section, "@bench section")
            self.numeq(c["temp"], C.temp, "registry temp")
            self.numeq(c["temp"], C.bench.temp_c, "@bench temp_c")
            self.printed(c["vdd"], C.vdd, ".2f", "registry vdd", " V")
            self.printed(c["vdd"], C.bench.vdd, ".2f", "@bench vdd_v", " V")
        for text, target in P.notes:
            path = os.path.normpath(os.path.join(T.root, "docs", "datasheets", target))
            self.exact(f"header | design notes | {text}", os.path.isfile(path), True, f"file {target} exists")

    def function(self):
        T, P, reg = self.T, self.P, self.reg
        sec = "Function and pins"
        self.exact(f"{sec} | pins | inputs", P.ins, reg["inputs"], "registry inputs")
        self.exact(f"{sec} | pins | outputs", P.outs, reg["outputs"], "registry outputs")
        self.exact(f"{sec} | functions | outputs", [o for o, _, _ in P.functions], reg["outputs"], "registry outputs")
        sch = T.schematics[self.cell]
        sig = set(reg["inputs"]) | set(reg["outputs"])
        self.exact(f"{sec} | pins | supply/body", P.supplies, [p for p in sch["pins"] if p not in sig],
                   "hand schematic's other pins")
        self.exact(f"{sec} | pins | schematic order", P.order, sch["pins"], "hand schematic .subckt")
        ins = reg["inputs"]
        vecs = [dict(zip(ins, [int(b) for b in format(s, f"0{len(ins)}b")])) for s in range(1 << len(ins))]
        fn = {o: L.Expr(f) for o, f in reg["functions"].items()}
        ts = {o: L.Expr(f) for o, f in reg["three_state"].items()}
        for o, f, t in P.functions:
            self.exact(f"{sec} | {o} | function", f, reg["functions"].get(o), "registry function")
            self.exact(f"{sec} | {o} | three_state", t, reg["three_state"].get(o), "registry three_state")
            for k in T.corners:
                cell = T.corner[k].C.cells[self.cell]
                lf, lt = cell.func.get(o), cell.tristate.get(o)
                same = lf is not None and o in fn and all(lf.eval(v) == fn[o].eval(v) for v in vecs)
                self.exact(f"{sec} | {o} | Liberty function {k}", same, True, "Liberty function equivalent")
                same = (lt is None and t is None) or (lt is not None and t is not None and
                                                       all(lt.eval(v) == L.Expr(t).eval(v) for v in vecs))
                self.exact(f"{sec} | {o} | Liberty three_state {k}", same, True, "Liberty three_state equivalent")
        self.exact(f"{sec} | truth table | header", P.truth_header,
                   ["".join(ins)] + ["".join(str(v[p]) for p in ins) for v in vecs], "inputs and every vector")
        self.exact(f"{sec} | truth table | rows", [o for o, _ in P.truth], reg["outputs"], "registry outputs")
        for o, figs in P.truth:
            if o not in fn:
                continue
            for v, fig in zip(vecs, figs):
                want = "z" if o in ts and ts[o].eval(v) else str(fn[o].eval(v))
                w = f"{sec} | {o} | {fig.col}"
                self.rep.add(self.pg, w + " .func", fig.text == want, f"page {fig.text} .func {want}", "exact",
                             fig=fig)
                for k in T.corners:
                    ce = T.corner[k]
                    got = ce.maps[self.cell][ce.C.cells[self.cell].bits(v)][o]
                    sim = {"Z": "z", None: "neither driven nor undriven"}.get(got, str(got))
                    self.rep.add(self.pg, w + f" DC {k}", fig.text == sim,
                                 f"page {fig.text} DC operating point of the extracted netlist (1 Mohm pulls) {sim}",
                                 "sim", fig=fig)

    def driving(self):
        T, P, reg = self.T, self.P, self.reg
        sec = "Driving the inputs"
        sch = T.schematics[self.cell]
        diff = [p for p in reg["inputs"] if any(p in (d[4][0], d[4][2]) for d in sch["devs"])]
        self.exact(f"{sec} | inputs on a diffusion | pins", P.drive["diff"], diff, "hand schematic (source/drain)")
        if not P.drive["diff"]:
            return
        for k in T.corners:
            b = T.corner[k].C.bench
            hk, hv = b.hold
            self.exact(f"{sec} | driver | {k}", P.drive["drv"], b.drive[1], "@bench drive cell")
            self.exact(f"{sec} | holder | {k}", P.drive["hold"], f"the output of {hv}" if hk == "cell" else None,
                       "@bench hold")
            self.exact(f"{sec} | at least | {k}", P.drive["least"], hv if hk == "cell" else None, "@bench hold cell")
            cell = T.corner[k].C.cells[self.cell]
            self.exact(f"{sec} | max_capacitance | outputs {k}", [o for o, _ in P.drive["mc"]], reg["outputs"],
                       "registry outputs")
            for o, fig in P.drive["mc"]:
                mc = cell.pin[o].attr("max_capacitance") if o in cell.pin else None
                if mc is None:
                    self.fail(fig.where(), f"{o} has no max_capacitance in the {k} Liberty")
                    continue
                self.printed(fig, L.num(mc) * T.corner[k].C.units.cap / 1e-15, ".6g", f"Liberty {k}", " fF")
        mt = reg["max_transition"]
        if P.maxtr is None:
            if mt:
                self.fail(f"{sec} | max_transition", f"no max_transition line; the registry declares {mt}")
            return
        self.exact(f"{sec} | max_transition | pins", [p for p, _ in P.maxtr], [p for p in reg["inputs"] if p in mt],
                   "registry max_transition")
        for p, fig in P.maxtr:
            for k in T.corners:
                cell = T.corner[k].C.cells[self.cell]
                v = cell.pin[p].attr("max_transition") if p in cell.pin else None
                if v is None:
                    self.fail(fig.where(), f"{p} has no max_transition in the {k} Liberty")
                    continue
                self.printed(fig, L.num(v) * T.corner[k].C.units.time / 1e-9, ".6g", f"Liberty {k}", " ns")

    def size(self):
        T, P = self.T, self.P
        sites, macros = T.lef
        if self.cell not in macros:
            self.fail("Size and transistors | size", f"no MACRO {self.cell} in {T.lefpath}")
            return
        w, h, st = macros[self.cell]
        s = P.size
        self.printed(s["w"], w, ".3f", "LEF SIZE", " um")
        self.printed(s["h"], h, ".3f", "LEF SIZE", " um")
        self.printed(s["a"], w * h, ".4g", "LEF width x height", " um²")
        for k in T.corners:
            a = T.corner[k].C.cells[self.cell].grp.attr("area")
            self.printed(s["a"], L.num(a), ".4g", f"Liberty {k} area", " um²")
        if len(st) != 1 or st[0] not in sites:
            self.fail(s["sw"].where(), f"MACRO {self.cell} names SITE {st}, not one site of {T.lefpath}")
            return
        sw = sites[st[0]][0]
        self.printed(s["sw"], sw, ".3f", f"LEF SITE {st[0]}", " um")
        self.numeq(s["n"], round(w / sw), "LEF width / site width")
        self.exact("Size and transistors | size | whole sites", abs(w / sw - round(w / sw)) < 1e-6, True,
                   "LEF width a whole number of sites")
        sch = T.schematics[self.cell]
        self.numeq(P.ntrans, len(sch["devs"]), "transistors in the hand schematic")
        self.exact("Size and transistors | transistors | file", P.trans_file, f"cells/{self.cell}/{self.cell}.spice",
                   "hand schematic")
        types = [ty for ty in ("nfet", "pfet") if any(d[1] == ty for d in sch["devs"])]
        self.exact("Size and transistors | transistors | types", [t["ty"] for t in P.trans], types, "hand schematic")
        for t in P.trans:
            ds = [d for d in sch["devs"] if d[1] == t["ty"]]
            self.numeq(t["n"], len(ds), f"{t['ty']} in the hand schematic")
            self.exact(f"Size and transistors | {t['ty']} | names", [n for n, _ in t["ws"]], [d[0] for d in ds],
                       "hand schematic, in its order")
            for (n, fig), d in zip(t["ws"], ds):
                self.printed(fig, d[2], ".2f", f"hand schematic W of {d[0]}", " um")
            self.printed(t["tot"], sum(d[2] for d in ds), ".2f", "hand schematic total W", " um")
            ls = sorted({round(d[3], 9) for d in ds})
            if len(ls) == 1:
                self.printed(t["l"], ls[0], ".2f", "hand schematic L", " um")
            else:
                self.exact(t["l"].where(), t["l"].text, "/".join(f"{x:g}" for x in ls), "hand schematic L values")

    def swing(self):
        T, P = self.T, self.P
        sec = "Output swing"
        self.numeq(P.swing_def["cl"], SW.CLOAD / 1e-15, "load of the definition", " fF")
        self.numeq(P.swing_def["hf"], SW.HI_FRAC, "high limit of the definition")
        self.numeq(P.swing_def["lf"], SW.LO_FRAC, "low limit of the definition")
        for r, k, ce in self.corner_rows(f"{sec} | rows | corners", P.swing):
            V = ce.C.vdd
            self.printed(r["VDD"], V, ".2f", "registry vdd", " V")
            self.printed(r["high limit"], SW.HI_FRAC * V, ".3f", f"{SW.HI_FRAC} x VDD", " V")
            self.printed(r["low limit"], SW.LO_FRAC * V, ".3f", f"{SW.LO_FRAC} x VDD", " V")
            w = ce.walks.get(self.cell)
            if w is None:
                self.fail(f"{sec} | {k}", "no walk simulated")
                continue
            hi = [v for *_, e, v in w["levels"] if e == 1]
            lo = [v for *_, e, v in w["levels"] if e == 0]
            self.simc(r["min high"], E.Value(min(hi)) if hi else E.Value(None, "no high level"), "volt",
                      "own walk min")
            self.simc(r["max low"], E.Value(max(lo)) if lo else E.Value(None, "no low level"), "volt",
                      "own walk max")
            self.numeq(r["levels checked"], len(w["levels"]), "levels read in the own walk")
            miss = sum(1 for *_, e, v in w["levels"] if (v < SW.HI_FRAC * V if e == 1 else v > SW.LO_FRAC * V))
            miss += len(w["switch_missing"])
            miss += self.dc_misses(ce)
            self.numeq(r["misses"], miss, "own walk misses + three-state DC check misses")

    def dc_misses(self, ce):
        """The three-state DC check (1 Mohm pulls, inputs through 400 ohm: libcheck's DC map copies): where the
        registry's three_state is true the output must follow each pull to within LO_FRAC of its rail, where false
        it must hold its function against either pull (HI_FRAC / LO_FRAC)."""
        cell = ce.C.cells[self.cell]
        V = ce.C.vdd
        n = 0
        for o, t in self.reg["three_state"].items():
            te, fe = L.Expr(t), L.Expr(self.reg["functions"][o])
            for v in cell.vectors():
                d = ce.cev[self.cell].dcv[cell.bits(v)]
                dn, up = d["pull_dn"]["out"][o], d["pull_up"]["out"][o]
                if te.eval(v):
                    n += (dn > SW.LO_FRAC * V) + (up < SW.HI_FRAC * V)
                elif fe.eval(v):
                    n += (dn < SW.HI_FRAC * V) + (up < SW.HI_FRAC * V)
                else:
                    n += (dn > SW.LO_FRAC * V) + (up > SW.LO_FRAC * V)
        return n

    # ------------------------------------------------------------ Liberty table
    def liberty(self):
        T, P = self.T, self.P
        sec = "Delay and internal energy (Liberty)"
        self.numeq(P.lib_slew, ds_sim.SLEW / 1e-12, "datasheet point", " ps")
        self.exact(f"{sec} | points | loads", [f.value for f in P.lib_loads], [round(x / 1e-15, 9) for x in ds_sim.LOADS],
                   "datasheet loads (fF)")
        for k in T.corners:
            thr = T.corner[k].C.thr
            for f, names in zip(P.lib_th, (("input_threshold_pct_rise", "input_threshold_pct_fall"),
                                           ("output_threshold_pct_rise", "output_threshold_pct_fall"))):
                for nm in names:
                    self.numeq(f, thr[nm], f"Liberty {k} {nm}")
        want_cols = [(k, kind) for k in T.corners for kind in ("rise", "fall")] + \
                    [(k, kind) for k in T.corners for kind in ("E rise", "E fall")]
        self.exact(f"{sec} | table | columns", P.lib_cols, want_cols, "corners x rise, fall; corners x E rise, E fall")
        k0 = T.corners[0]
        cell0 = T.corner[k0].C.cells[self.cell]
        groups = [a for a in cell0.arcs if a.kind == "timing"]
        want = [self.arc_key(a) for a in groups]
        have = [(r["pin"], r["out"], r["type"], r["when"]) for r in P.lib_rows]
        self.exact(f"{sec} | table | rows", sorted(have), sorted(want), "the Liberty's timing groups")
        for r in P.lib_rows:
            key = (r["pin"], r["out"], r["type"], r["when"])
            for k in T.corners:
                ce = T.corner[k]
                cell = ce.C.cells[self.cell]
                arc = next((a for a in cell.arcs if a.kind == "timing" and self.arc_key(a) == key), None)
                parc = next((a for a in cell.arcs if a.kind == "internal_power" and a.related == r["pin"]
                             and a.out == r["out"] and (a.when or "") == r["when"]), None)
                if arc is None:
                    self.fail(f"{sec} | {r['label']} | {k}", f"no timing group {key} in the {k} Liberty")
                    continue
                for kind, tname in (("rise", "cell_rise"), ("fall", "cell_fall")):
                    figs = r["vals"].get((k, kind))
                    t = cell.tables.get((arc.label, tname))
                    self.entry(ce, figs, t, f"{sec} | {r['label']} | {k} {kind}", "time", FMT_DELAY,
                               lambda ld, a=arc, tn=tname: ce.delay(self.cell, a, tn, ld))
                for kind, tname in (("E rise", "rise_power"), ("E fall", "fall_power")):
                    figs = r["vals"].get((k, kind))
                    if libcheck.is_ts(arc):
                        if figs is not None:
                            self.fail(f"{sec} | {r['label']} | {k} {kind}", "a three-state group's energy is '–' here "
                                      "(listed per side state below the table)")
                        continue
                    t = cell.tables.get((parc.label, tname)) if parc is not None else None
                    self.entry(ce, figs, t, f"{sec} | {r['label']} | {k} {kind}", "energy", FMT_ENERGY,
                               lambda ld, a=parc, tn=tname: ce.energy(self.cell, a, tn, ld))
        self.ts_paragraph()
        self.caps_line()

    @staticmethod
    def arc_key(a):
        return (a.related, a.out, a.ttype, a.when or "")

    def entry(self, ce, figs, t, where, q, fmt, simf):
        """One cell of the Liberty table: '–' exactly where the Liberty has no such table; else one figure per
        datasheet load: printed = the table's entry at (SLEW, load) and sim = the independent simulation."""
        if t is None:
            if figs is not None:
                self.fail(where, f"page gives {' / '.join(f.text for f in figs)}, the Liberty has no such table")
            else:
                self.rep.add(self.pg, where, True, "'–': the Liberty has no such table", "exact")
            return
        if figs is None:
            self.fail(where, "page gives '–', the Liberty has the table")
            return
        if len(figs) != len(ds_sim.LOADS):
            self.fail(where, f"{len(figs)} values, {len(ds_sim.LOADS)} loads")
            return
        f, u = UNIT[q]
        for fig, ld in zip(figs, ds_sim.LOADS):
            try:
                v = t.vals[ds_sim._idx(t.slews, ds_sim.SLEW)][ds_sim._idx(t.loads, ld)]
            except KeyError:
                self.fail(fig.where(), f"({ds_sim.SLEW * 1e9:g} ns, {ld * 1e15:g} fF) is no index point of {t.name}")
                continue
            self.printed(fig, v / f, fmt, f"Liberty {t.name}", f" {u}")
            self.simc(fig, simf(ld), q)

    def ts_paragraph(self):
        T, P = self.T, self.P
        sec = "Delay and internal energy (Liberty)"
        k0 = T.corners[0]
        ce = T.corner[k0]
        cell = ce.C.cells[self.cell]
        tspins = {(a.related, a.out) for a in cell.arcs if libcheck.is_ts(a)}
        groups = [a for a in cell.arcs if a.kind == "internal_power" and (a.related, a.out) in tspins]
        if P.ts is None:
            self.exact(f"{sec} | three-state paragraph", bool(tspins), False, "cell has three-state groups")
            return
        if not tspins:
            self.fail(f"{sec} | three-state paragraph", "page has a three-state paragraph, the Liberty no three-state group")
            return
        for f in P.ts["eth"]:
            for nm in ("input_threshold_pct_rise", "output_threshold_pct_rise"):
                self.numeq(f, ce.C.thr[nm], f"Liberty {nm}")
        ts = ce.C.bench.need_ts("three-state paragraph")
        self.numeq(P.ts["frac"], 100 * ts.frac, "@bench tristate_disable threshold_vdd x 100")
        self.numeq(P.ts["pull"], ts.pull_r / 1e3, "@bench tristate_disable pull_ohm / 1000")
        self.exact(f"{sec} | three-state paragraph | corner", P.ts["corner"], k0, "first registry corner")
        have = [(i["pin"], i["out"], i["when"]) for i in P.ts["items"]]
        self.exact(f"{sec} | three-state energies | groups", sorted(have),
                   sorted((a.related, a.out, a.when or "") for a in groups), "Liberty internal_power groups of three-state pins")
        for it in P.ts["items"]:
            a = next((g for g in groups if (g.related, g.out, g.when or "") == (it["pin"], it["out"], it["when"])), None)
            if a is None:
                continue
            for figs, tname in ((it["er"], "rise_power"), (it["ef"], "fall_power")):
                self.entry(ce, figs, cell.tables.get((a.label, tname)), f"{sec} | three-state {a.label} | {tname}",
                           "energy", FMT_ENERGY, lambda ld, a=a, tn=tname: ce.energy(self.cell, a, tn, ld))

    def caps_line(self):
        T, P, reg = self.T, self.P, self.reg
        sec = "Delay and internal energy (Liberty)"
        for c, k, ce in self.corner_rows(f"{sec} | input C line | corners", P.caps):
            cell, u = ce.C.cells[self.cell], ce.C.units
            self.exact(f"{sec} | input C {k} | pins", [p for p, _, _ in c["pins"]], reg["inputs"], "registry inputs")
            for p, fr, ff in c["pins"]:
                caps = ce.caps[self.cell].get(p, {})
                for fig, nm, e in ((fr, "rise_capacitance", "r"), (ff, "fall_capacitance", "f")):
                    v = cell.pin[p].attr(nm) if p in cell.pin else None
                    if v is None:
                        self.fail(fig.where(), f"{p} has no {nm} in the {k} Liberty")
                        continue
                    self.printed(fig, L.num(v) * u.cap / 1e-15, FMT_CAP, f"Liberty {nm}", " fF")
                    self.simc(fig, caps.get(e, E.Value(None, "no simulation")), "cap")
            clp = cell.grp.attr("cell_leakage_power")
            if clp is None:
                self.fail(c["leak"].where(), f"no cell_leakage_power in the {k} Liberty")
                continue
            self.printed(c["leak"], L.num(clp) * u.leak / 1e-9, FMT_LEAK, "Liberty cell_leakage_power", " nW")
            self.simc(c["leak"], ce.leak_avg(self.cell), "leak", "sim average over the vectors")

    # ------------------------------------------------------------ delay of each input change
    def per_change(self):
        T, P, reg = self.T, self.P, self.reg
        sec = "Delay of each input change"
        self.exact(f"{sec} | heading | netlist", P.dly_net, "Magic-extracted R+C",
                   "the extracted netlists this checker simulates")
        self.numeq(P.dly_def["cl"], SW.CLOAD / 1e-15, "load of the definition", " fF")
        self.numeq(P.dly_def["ramp"], SW.RAMP / 1e-12, "ramp of the definition", " ps")
        self.numeq(P.dly_def["r"], SW.R_DRV, "driver resistance of the definition", " ohm")
        ins, outs = reg["inputs"], reg["outputs"]
        self.exact(f"{sec} | table | inputs", P.dly_inputs, "".join(ins), "registry inputs")
        want_cols = [(o, x) for o in outs for x in ["edge"] + T.corners]
        self.exact(f"{sec} | table | columns", P.dly_cols, want_cols, "per output: edge, each corner")
        fn = {o: L.Expr(f) for o, f in reg["functions"].items()}
        ts = {o: L.Expr(f) for o, f in reg["three_state"].items()}
        vecs = [dict(zip(ins, [int(b) for b in format(s, f"0{len(ins)}b")])) for s in range(1 << len(ins))]

        def drv(o, v):
            return o not in ts or not ts[o].eval(v)
        sw = {}
        for a in vecs:
            for b in vecs:
                if a == b:
                    continue
                ch = {o: ("rise" if fn[o].eval(b) else "fall") for o in outs
                      if drv(o, a) and drv(o, b) and fn[o].eval(a) != fn[o].eval(b)}
                if ch:
                    sw[(SW.key_of(a, ins), SW.key_of(b, ins))] = ch
        have = [(r["from"], r["to"]) for r in P.dly_rows]
        self.exact(f"{sec} | table | rows", sorted(have), sorted(sw), "every input change that switches a driven output")
        for r in P.dly_rows:
            ch = sw.get((r["from"], r["to"]))
            if ch is None:
                continue
            for o in outs:
                fe = r["vals"].get((o, "edge"))
                if fe is None:
                    continue
                if o not in ch:
                    for x in ["edge"] + T.corners:
                        f = r["vals"].get((o, x))
                        if f is not None:
                            self.rep.add(self.pg, f.where(), f.text == "–", f"page {f.text} (output does not switch: '–')",
                                         "exact", fig=f)
                    continue
                self.rep.add(self.pg, fe.where(), fe.text == ch[o], f"page {fe.text} .func {ch[o]}", "exact", fig=fe)
                for k in T.corners:
                    f = r["vals"].get((o, k))
                    w = T.corner[k].walks.get(self.cell)
                    d = w["delays"].get((r["from"], r["to"], o)) if w else None
                    if d is None:
                        self.fail(f.where(), f"own walk: {o} does not switch on {r['label']}", "sim")
                        continue
                    self.rep.add(self.pg, fe.where() + f" sim {k}", fe.text == d[0],
                                 f"page {fe.text} own walk {d[0]}", "sim", fig=fe)
                    self.simc(f, E.Value(d[1]), "time", "own walk")

    # ------------------------------------------------------------ comparison with the kit
    def compare(self):
        T, P = self.T, self.P
        peers = T.peers[self.cell]
        want = [(" + ".join(k for k, _ in g), lib) for lib in ("hd", "hs") for g in peers.get(lib, [])]
        have = [(G["name"], G["lib"]) for G in P.compare if G["lib"]]
        if not want:
            self.exact("Side by side | sections", [G["heading"] for G in P.compare], ["Side by side with the kit"],
                       "no peer declared")
            return
        self.exact("Side by side | sections", have, want, "registry peer groups (hd, then hs)")
        k0 = T.corners[0]
        ce = T.corner[k0]
        cell = ce.C.cells[self.cell]
        ours = self.ours_figures(ce, cell)
        gi = {"hd": 0, "hs": 0}
        for G in P.compare:
            if not G["lib"]:
                continue
            lib = G["lib"]
            g = gi[lib]
            gi[lib] += 1
            grp = peers.get(lib, [])[g] if g < len(peers.get(lib, [])) else None
            if grp is None:
                continue
            head = G["heading"]
            self.numeq(G["slew"], ds_sim.SLEW / 1e-12, "datasheet point", " ps")
            self.exact(f"{head} | kind", G["sim"], lib == "hd", "hd simulated, hs from its Liberty")
            if G["sim"]:
                self.exact(f"{head} | ours netlist", G["ours_net"], "Magic-extracted R+C", "extracted netlists")
                self.numeq(G["other"], ce.C.bench.other_load / 1e-15, "@bench other_load_pf", " fF")
            hs_lib = T.hs_lib(k0)
            if lib == "hs" and not os.path.isfile(hs_lib):
                self.exact(f"{head} | figures", G["nofig"] is not None, True, f"no hs Liberty {hs_lib}: no figures")
                continue
            if G["nofig"] is not None:
                self.fail(f"{head} | figures", f"page: No figures ({G['nofig']}), the figures exist")
                continue
            self.exact(f"{head} | corners", G["cols"], [k0], "the comparison corner (first registry corner)")
            peer = self.peer_figures(ce, lib, g, grp, cell)
            names = [n for n, _, _, _ in peer]
            self.exact(f"{head} | rows", [f for f, _ in G["rows"]], names, "the comparison's figures")
            pmap = {n: (q, fo, fp) for n, q, fo, fp in peer}
            for fig, vals in G["rows"]:
                if fig not in pmap or k0 not in vals:
                    continue
                q, fo, fp = pmap[fig]
                cells = vals[k0]
                fo(cells["ours"])
                fp(cells["peer"])
                self.ratio(cells)

    def ratio(self, cells):
        fo, fp, fr = cells["ours"], cells["peer"], cells["ratio"]
        if None in (fo.value, fp.value, fr.value) or fp.value == 0:
            self.fail(fr.where(), f"ratio {fr.text!r} of {fo.text!r} / {fp.text!r}: not numbers", "ratio")
            return
        uo, up = half_unit(FMT_CMP, fo.value), half_unit(FMT_CMP, fp.value)
        cands = [(fo.value + a) / (fp.value + b) for a in (-uo, uo) for b in (-up, up) if fp.value + b != 0]
        lo, hi = min(cands) - 0.005, max(cands) + 0.005
        ok = lo - 1e-12 <= fr.value <= hi + 1e-12
        self.rep.add(self.pg, fr.where(), ok, f"page {fr.text} printed ours / peer {fo.value / fp.value:.4f} "
                     f"(with their print precision [{lo:.4f}, {hi:.4f}])", "ratio", page_v=fr.value,
                     indep=fo.value / fp.value, limit=(hi - lo) / 2, fig=fr)

    def ours_figures(self, ce, cell):
        """Our column (compare_hd.tcl's definitions) from our Liberty (printed 4 significant digits) and, where
        every event was simulated, from simulation: {figure: [check functions]}."""
        T = self.T
        C = ce.C
        tu, eu, cu, lu = C.units.time, C.units.energy, C.units.cap, C.units.leak
        comb = [a for a in cell.arcs if a.kind == "timing" and a.ttype == "combinational"]
        simsum = ce.ours_summary(self.cell) if T.plan.full else None
        out = {}
        for ld in ds_sim.LOADS:
            lp = f"{ld * 1e12:g}"
            vals = []
            for a in comb:
                for tn in ("cell_rise", "cell_fall"):
                    t = cell.tables[(a.label, tn)]
                    vals.append(t.vals[ds_sim._idx(t.slews, ds_sim.SLEW)][ds_sim._idx(t.loads, ld)])
            sw = simsum[ld] if simsum else None
            out[f"delay worst arc @{lp}pF (ps)"] = ("time", max(vals) / 1e-12, sw["worst"] if sw else None)
            out[f"delay average of all arcs @{lp}pF (ps)"] = ("time", sum(vals) / len(vals) / 1e-12,
                                                               sw["avg"] if sw else None)
            out[f"total energy per input transition @{lp}pF (fJ)"] = ("energy", self.etot_from_lib(ce, cell, ld) / 1e-15,
                                                                       sw["etot"] if sw else None)
        for p in cell.ins:
            rc, fc = (L.num(cell.pin[p].attr(n)) * cu for n in ("rise_capacitance", "fall_capacitance"))
            caps = ce.caps[self.cell][p]
            simc = E.Value(max(caps["r"].v, caps["f"].v)) if caps["r"] and caps["f"] else caps["r"] if not caps["r"] else caps["f"]
            out[f"input cap {p} rise/fall max (fF)"] = ("cap", max(rc, fc) / 1e-15, simc)
            simq = E.Value(max(caps["qr"].v, caps["qf"].v)) if caps["qr"] and caps["qf"] else (caps["qr"] if not caps["qr"] else caps["qf"])
            out[f"input charge/VDD {p} rise/fall max (fF)"] = ("cap", None, simq)
        out["leakage average (nW)"] = ("leak", L.num(cell.grp.attr("cell_leakage_power")) * lu / 1e-9,
                                       ce.leak_avg(self.cell))
        w, h, _ = T.lef[1][self.cell]
        out["area (um2)"] = ("area", w * h, None)
        return out

    def etot_from_lib(self, ce, cell, ld):
        """Total energy per input transition rebuilt from our Liberty: per combinational event (pin, when) and each
        of its arcs (one per switching output, that output at the load): the arc's internal energy times the
        outputs that switch, plus VDD^2 x (loads of the rising outputs + the pin's rise_capacitance when it
        rises), (rise + fall) / 2; the mean over the event's arcs, averaged over the events (the @bench energy
        definition run backwards; compare_hd.tcl's figure)."""
        C = ce.C
        V, cu, eu = C.bench.vdd, C.units.cap, C.units.energy
        comb = [a for a in cell.arcs if a.kind == "timing" and a.ttype == "combinational"]
        evs = {}
        for a in comb:
            evs.setdefault((a.related, a.when or ""), []).append(a)
        tot = []
        for (p, w), arcs in evs.items():
            eo = []
            for arc in arcs:
                parc = next(x for x in cell.arcs if x.kind == "internal_power" and x.related == p and x.out == arc.out
                            and (x.when or "") == w)
                st = arc.side_states(cell.ins)[0]
                es = []
                for e in (1, 0):
                    before, after = dict(st, **{p: 1 - e}), dict(st, **{p: e})
                    rising = [o for o in cell.outs if cell.func[o].eval(after) > cell.func[o].eval(before)
                              and (o not in cell.tristate or not cell.tristate[o].eval(after))]
                    nsw = sum(1 for o in cell.outs if cell.func[o].eval(after) != cell.func[o].eval(before))
                    orise = arc.out in rising
                    t = cell.tables[(parc.label, "rise_power" if orise else "fall_power")]
                    eint = t.vals[ds_sim._idx(t.slews, ds_sim.SLEW)][ds_sim._idx(t.loads, ld)]
                    crise = sum(ld if o == arc.out else C.bench.other_load for o in rising)
                    if e:
                        crise += L.num(cell.pin[p].attr("rise_capacitance")) * cu
                    es.append(eint * nsw + V * V * crise)
                eo.append(sum(es) / 2)
            tot.append(sum(eo) / len(eo))
        return sum(tot) / len(tot)

    def peer_figures(self, ce, lib, g, grp, cell):
        """[(figure name, quantity, check of ours, check of the peer)] in the comparison's order."""
        T = self.T
        ours = self.ours_figures(ce, cell)
        rows = []

        def ours_check(name):
            q, ref, sim = ours[name]

            def f(fig):
                if q == "area":
                    self.printed(fig, ref, FMT_CMP, "LEF width x height", " um2")
                    return
                unit = UNIT[q][1]
                if ref is not None:
                    self.printed(fig, ref, FMT_CMP, "our Liberty", f" {unit}")
                if sim is not None:
                    self.simc(fig, sim, q)
            return f
        if lib == "hs":
            hsf = T.hs_figures(self.cell, g)
            for ld in ds_sim.LOADS:
                n = f"delay worst arc @{ld * 1e12:g}pF (ps)"
                rows.append((n, "time", ours_check(n),
                             lambda fig, v=hsf["worst"][ld]: self.printed(fig, v / 1e-12, FMT_CMP, "hs Liberty, own interpolation", " ps")))
            rows.append(("leakage average (nW)", "leak", ours_check("leakage average (nW)"),
                         lambda fig: self.printed(fig, hsf["leak"] / 1e-9, FMT_CMP, "hs Liberty cell_leakage_power", " nW")))
            rows.append(("area (um2)", "area", ours_check("area (um2)"),
                         lambda fig: self.printed(fig, hsf["area"], FMT_CMP, "hs Liberty area", " um2")))
            return rows
        pc = ce.C.peers.get((self.cell, g))
        summ = ce.peer_summary(pc) if pc is not None else None

        def sim_check(val, q):
            def f(fig):
                if val is None:
                    self.simc(fig, E.Value(None, E.NOT_PLANNED), q)
                else:
                    self.simc(fig, val, q, "kit netlist sim")
            return f
        for ld in ds_sim.LOADS:
            lp = f"{ld * 1e12:g}"
            s = summ[ld] if summ else None
            for n, key, q in ((f"delay worst arc @{lp}pF (ps)", "worst", "time"),
                              (f"delay average of all arcs @{lp}pF (ps)", "avg", "time")):
                rows.append((n, q, ours_check(n), sim_check(s[key] if s else None, q)))
        for ld in ds_sim.LOADS:
            n = f"total energy per input transition @{ld * 1e12:g}pF (fJ)"
            rows.append((n, "energy", ours_check(n), sim_check(summ[ld]["etot"] if summ else None, "energy")))
        pcaps = ce.caps.get(pc.name, {}) if pc is not None else {}
        for p in cell.ins:
            c = pcaps.get(p)
            v = (E.Value(max(c["r"].v, c["f"].v)) if c and c["r"] and c["f"] else None)
            rows.append((f"input cap {p} rise/fall max (fF)", "cap", ours_check(f"input cap {p} rise/fall max (fF)"),
                         sim_check(v, "cap")))
        for p in cell.ins:
            c = pcaps.get(p)
            v = (E.Value(max(c["qr"].v, c["qf"].v)) if c and c["qr"] and c["qf"] else None)
            rows.append((f"input charge/VDD {p} rise/fall max (fF)", "cap",
                         ours_check(f"input charge/VDD {p} rise/fall max (fF)"), sim_check(v, "cap")))
        rows.append(("leakage average (nW)", "leak", ours_check("leakage average (nW)"),
                     sim_check(ce.leak_avg(pc.name) if pc is not None else None, "leak")))
        area = sum(T.hd_lef[1][kc][0] * T.hd_lef[1][kc][1] for kc, _ in grp)
        rows.append(("area (um2)", "area", ours_check("area (um2)"),
                     lambda fig: self.printed(fig, area, FMT_CMP, "hd LEF width x height", " um2")))
        return rows
