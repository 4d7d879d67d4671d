#!/usr/bin/env python3
"""damage.py: damaged copies of a Liberty must fail the independent checker; near-miss copies must pass.

  damage.py suite LIBERTY OUTDIR [--jobs N] [--cells C ...]
      base run, then every damage case (see CASES); prints one RESULT line per group and a summary.
      Exit 0 = every damaged copy caught and every pass case passed, 1 = not, 2 = usage / input error,
      3 = nokit.
  damage.py list LIBERTY
      the damage cases for this Liberty.
  damage.py make LIBERTY CASE OUT
      write one damaged copy (CASE as listed by `damage.py list`).

A damage is caught when the checker exits 1 with at least one failing check that the undamaged base
run does not have (so a Liberty that already fails, e.g. today's rise-input power, still shows what
each damage adds). A pass case must add no failing check (and exit 0 when the base passes).
Gate cases move ONE entry relative to the checker's own simulated value (just past / just inside each
limit, both signs) and look at that entry's check.
"""
import contextlib
import copy
import json
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import lc_liberty as L            # noqa: E402  (own reader/writer, shared by checker and damage code)
import libcheck                   # noqa: E402

ENTRY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
PIN_CAPS = ("rise_capacitance", "fall_capacitance", "capacitance")


# ---------------------------------------------------------------- tree helpers
ONLY = None     # the cells the suite is restricted to (--cells), None = every logic cell


def logic_cells(lib):
    return [c for c in lib.groups("cell") if any(p.attr("function") for p in c.groups("pin"))
            and (ONLY is None or c.name in ONLY)]


def arcs(lib, kind):
    """[(cell, output pin, group)] of every timing / internal_power group of the logic cells."""
    out = []
    for c in logic_cells(lib):
        for p in c.groups("pin"):
            if p.attr("direction") == "output":
                out += [(c, p, g) for g in p.groups(kind)]
    return out


def input_pins(lib):
    return [(c, p) for c in logic_cells(lib) for p in c.groups("pin") if p.attr("direction") == "input"]


def table(group, name):
    t = group.groups(name)
    return t[0] if t else None


def scale_table(tab, f):
    v = tab.attrs("values")[0]
    v.values = [", ".join(fmt(float(x) * f) for x in row.replace(",", " ").split()) for row in v.values]


def fmt(x):
    return f"{x:.9g}"


def set_table_entry(tab, i, j, val):
    v = tab.attrs("values")[0]
    rows = [[float(x) for x in r.replace(",", " ").split()] for r in v.values]
    rows[i][j] = val
    v.values = [", ".join(fmt(x) for x in r) for r in rows]


def swap_tables(g, a, b):
    ta, tb = table(g, a), table(g, b)
    if ta is None or tb is None:
        return False
    ta.kind, tb.kind = b, a
    return True


def scale_attr(grp, name, f):
    v = grp.attr(name)
    if v is None:
        return False
    grp.set_attr(name, fmt(float(v) * f))
    return True


# ---------------------------------------------------------------- damage makers (tree -> changed?)
def d_scale_tables(name, f):
    def mk(lib):
        hit = False
        for kind in ("timing", "internal_power"):
            for _, _, g in arcs(lib, kind):
                t = table(g, name)
                if t is not None:
                    scale_table(t, f)
                    hit = True
        return hit
    return mk


def d_scale_pincap(name, f):
    def mk(lib):
        return any([scale_attr(p, name, f) for _, p in input_pins(lib)])
    return mk


def d_scale_leakage(f):
    def mk(lib):
        return any([scale_attr(g, "value", f) for c in logic_cells(lib) for g in c.groups("leakage_power")])
    return mk


def d_scale_cell_leakage(f):
    def mk(lib):
        return any([scale_attr(c, "cell_leakage_power", f) for c in logic_cells(lib)])
    return mk


def d_every_number(f):
    """Every characterised number times f: table values, pin capacitances, leakage values, cell leakage."""
    def mk(lib):
        for n in ENTRY_TABLES:
            d_scale_tables(n, f)(lib)
        for n in PIN_CAPS:
            d_scale_pincap(n, f)(lib)
        d_scale_leakage(f)(lib)
        d_scale_cell_leakage(f)(lib)
        return True
    return mk


def d_swap_on(kind, a, b, k):
    """Swap tables a and b on the k-th group of this kind only."""
    def mk(lib):
        gs = arcs(lib, kind)
        return k < len(gs) and swap_tables(gs[k][2], a, b)
    return mk


def d_flip_sense(k):
    flip = {"positive_unate": "negative_unate", "negative_unate": "positive_unate"}

    def mk(lib):
        gs = arcs(lib, "timing")
        if k >= len(gs) or gs[k][2].attr("timing_sense") not in flip:
            return False
        return gs[k][2].set_attr("timing_sense", flip[gs[k][2].attr("timing_sense")])
    return mk


def d_invert_when(kind, k):
    def mk(lib):
        gs = arcs(lib, kind)
        if k >= len(gs) or not gs[k][2].attr("when"):
            return False
        return gs[k][2].set_attr("when", f"!({gs[k][2].attr('when')})")
    return mk


def d_related_pin(kind, k):
    """related_pin := the next input of the cell (or the output itself for a one-input cell)."""
    def mk(lib):
        gs = arcs(lib, kind)
        if k >= len(gs):
            return False
        c, o, g = gs[k]
        ins = [p.name for p in c.groups("pin") if p.attr("direction") == "input"]
        cur = g.attr("related_pin")
        new = ins[(ins.index(cur) + 1) % len(ins)] if cur in ins and len(ins) > 1 else o.name
        return g.set_attr("related_pin", new)
    return mk


def d_capacitance_min(lib):
    hit = False
    for _, p in input_pins(lib):
        r, f = p.attr("rise_capacitance"), p.attr("fall_capacitance")
        if r is not None and f is not None and float(r) != float(f):
            p.set_attr("capacitance", fmt(min(float(r), float(f))))
            hit = True
    return hit


def d_function_swap(lib):
    """The functions of the first two-output cell swapped, or the function of a one-output cell inverted."""
    for c in logic_cells(lib):
        outs = [p for p in c.groups("pin") if p.attr("function")]
        if len(outs) >= 2:
            a, b = outs[0].attr("function"), outs[1].attr("function")
            outs[0].set_attr("function", b)
            outs[1].set_attr("function", a)
            return True
    return False


UNIT_DOWN = {"s": "ms", "ms": "us", "us": "ns", "ns": "ps", "ps": "fs", "W": "mW", "mW": "uW", "uW": "nW",
             "nW": "pW", "pW": "fW", "V": "mV"}


def d_unit(name):
    """A unit 1000 times smaller (1ns -> 1ps, 1nW -> 1pW, 1V -> 1mV; capacitive_load_unit pf -> ff)."""
    def mk(lib):
        if name == "capacitive_load_unit":
            a = lib.attrs(name)
            if not a or len(a[0].values) != 2:
                return False
            u = a[0].values[1].lower()
            a[0].values = [a[0].values[0], {"pf": "ff", "ff": "pf", "nf": "pf"}.get(u, "ff")]
            return True
        v = lib.attr(name)
        if v is None:
            return False
        num = v.rstrip("abcdefghijklmnopqrstuvwxyzABCDEFGHIJKLMNOPQRSTUVWXYZ")
        unit = v[len(num):]
        if unit not in UNIT_DOWN:
            return False
        return lib.set_attr(name, num + UNIT_DOWN[unit])
    return mk


def d_nom_voltage(f):
    def mk(lib):
        return scale_attr(lib, "nom_voltage", f)
    return mk


def cases(lib):
    """[(name, group, maker, expect)] expect: 'fail' (must be caught) or 'pass' (no new failure)."""
    out = [("control (rewritten, undamaged)", "control", lambda t: True, "pass"),
           ("every number +1 %", "one_percent", d_every_number(1.01), "pass"),
           ("every number -1 %", "one_percent", d_every_number(0.99), "pass")]
    for n in ENTRY_TABLES:
        out.append((f"{n} x2", "factor2", d_scale_tables(n, 2.0), "fail"))
    for n in PIN_CAPS:
        out.append((f"{n} x2", "factor2", d_scale_pincap(n, 2.0), "fail"))
    out.append(("leakage_power value x2", "factor2", d_scale_leakage(2.0), "fail"))
    out.append(("cell_leakage_power x2", "factor2", d_scale_cell_leakage(2.0), "fail"))
    nt, npw = len(arcs(lib, "timing")), len(arcs(lib, "internal_power"))
    for k in range(nt):
        lbl = _arc_label(lib, "timing", k)
        out.append((f"cell_rise/cell_fall swapped on {lbl}", "swap_delay",
                    d_swap_on("timing", "cell_rise", "cell_fall", k), "fail"))
        out.append((f"rise/fall_transition swapped on {lbl}", "swap_transition",
                    d_swap_on("timing", "rise_transition", "fall_transition", k), "fail"))
        out.append((f"timing_sense flipped on {lbl}", "sense", d_flip_sense(k), "fail"))
        out.append((f"when inverted on {lbl}", "when", d_invert_when("timing", k), "fail"))
        out.append((f"related_pin changed on {lbl}", "related_pin", d_related_pin("timing", k), "fail"))
    for k in range(npw):
        lbl = _arc_label(lib, "internal_power", k)
        out.append((f"rise/fall_power swapped on {lbl}", "swap_power",
                    d_swap_on("internal_power", "rise_power", "fall_power", k), "fail"))
        out.append((f"when inverted on {lbl}", "when", d_invert_when("internal_power", k), "fail"))
        out.append((f"related_pin changed on {lbl}", "related_pin", d_related_pin("internal_power", k), "fail"))
    out += [("capacitance := min(rise, fall)", "capmin", d_capacitance_min, "fail"),
            ("output functions swapped", "function", d_function_swap, "fail"),
            ("nom_voltage +1 %", "bench", d_nom_voltage(1.01), "fail"),
            ("leakage_power_unit 1000x smaller", "units", d_unit("leakage_power_unit"), "fail"),
            ("voltage_unit 1000x smaller (power unit)", "units", d_unit("voltage_unit"), "fail"),
            ("capacitive_load_unit changed", "units", d_unit("capacitive_load_unit"), "fail"),
            ("time_unit 1000x smaller", "units", d_unit("time_unit"), "fail")]
    return out


def _arc_label(lib, kind, k):
    c, o, g = arcs(lib, kind)[k]
    w = g.attr("when")
    return f"{c.name}/{o.name}/{kind}[{g.attr('related_pin')}{'|' + w if w else ''}]"


# ---------------------------------------------------------------- gate cases (one entry at a limit)
def gate_cases(lib, base_rows):
    """[(name, maker, check id, expect_ok)] per quantity kind and regime (relative / floor), both signs."""
    rows = {r["id"]: r for r in base_rows if "sim" in r and r["id"].split("/")[0] in
            {c.name for c in logic_cells(lib)}}
    out = []
    for q in ("time", "cap", "energy", "leak"):
        floor = libcheck.FLOOR[q]
        rel = [r for r in rows.values() if r["q"] == q and libcheck.REL_TOL * abs(r["sim"]) > 1.5 * floor]
        flo = [r for r in rows.values() if r["q"] == q and 0 < abs(r["sim"]) and
               libcheck.REL_TOL * abs(r["sim"]) < 0.8 * floor]
        if rel:
            r = max(rel, key=lambda r: abs(r["sim"]) * libcheck.REL_TOL / floor)
            for f, ok in ((0.024, False), (0.016, True)):
                for sgn in (1, -1):
                    v = r["sim"] * (1 + sgn * f)
                    out.append((f"{q}: {r['id']} {sgn * f * 100:+.1f} % of sim", _set_entry(r, v), r["id"], ok))
        else:
            out.append((f"{q}: no entry where 2 % exceeds the floor", None, None, None))
        if flo:
            r = min(flo, key=lambda r: abs(r["sim"]))
            for f, ok in ((1.2, False), (0.8, True)):
                for sgn in (1, -1):
                    v = r["sim"] + sgn * f * floor
                    out.append((f"{q}: {r['id']} sim {sgn * f:+.1f} x floor", _set_entry(r, v), r["id"], ok))
        else:
            out.append((f"{q}: no entry where the floor dominates", None, None, None))
    out += _identity_gates(lib) + _limit_gates(lib)
    return out


def _set_entry(row, value_si):
    """Maker that writes value_si (SI) into the entry of a report row, in the Liberty's declared units."""
    def mk(lib):
        units = _units(lib)
        ident = row["id"]
        cell_name, rest = ident.split("/", 1)
        cell = [c for c in lib.groups("cell") if c.name == cell_name][0]
        if row["type"] in ENTRY_TABLES:
            out, grp = rest.split("/", 1)
            kind = grp.split("[", 1)[0]
            tname = ident.rsplit("/", 1)[1].split("[")[0]
            i, j = (int(x) for x in ident.rsplit("[", 1)[1].rstrip("]").split(","))
            pin = [p for p in cell.groups("pin") if p.name == out][0]
            for g in pin.groups(kind):
                w = g.attr("when")
                lbl = f"{out}/{kind}[{g.attr('related_pin')}{'|' + w if w else ''}]"
                if f"{cell_name}/{lbl}/{tname}[{i},{j}]" == ident:
                    scale = units["time"] if kind == "timing" else units["energy"]
                    set_table_entry(table(g, tname), i, j, value_si / scale)
                    return True
            return False
        if row["type"] in PIN_CAPS:
            pname = rest.split("/", 1)[0]
            pin = [p for p in cell.groups("pin") if p.name == pname][0]
            return pin.set_attr(row["type"], fmt(value_si / units["cap"]))
        if row["type"] == "leakage_power":
            w = rest[len("leakage_power["):-1]
            for g in cell.groups("leakage_power"):
                if (g.attr("when") or "None") == w:
                    return g.set_attr("value", fmt(value_si / units["leak"]))
            return False
        if row["type"] == "cell_leakage_power":
            return cell.set_attr("cell_leakage_power", fmt(value_si / units["leak"]))
        return False
    return mk


def _units(lib):
    """Declared units as SI factors (own small reading, for writing entries back)."""
    cl = lib.attrs("capacitive_load_unit")[0].values
    cap = L.cap_unit_scale(cl)
    volt = L.unit_scale(lib.attr("voltage_unit"), "V")
    return {"time": L.unit_scale(lib.attr("time_unit"), "s"), "cap": cap,
            "leak": L.unit_scale(lib.attr("leakage_power_unit"), "W"), "energy": cap * volt ** 2}


def _identity_gates(lib):
    """capacitance = max(rise, fall) and cell_leakage_power = average: just past / just inside."""
    out = []
    pins = [(c, p) for c, p in input_pins(lib) if p.attr("rise_capacitance") and p.attr("fall_capacitance")]
    if pins:
        c, p = pins[-1]
        mx = max(float(p.attr("rise_capacitance")), float(p.attr("fall_capacitance")))
        ident = f"{c.name}/{p.name}/capacitance/max"
        for f, ok in ((2 * libcheck.IDENT_TOL, False), (0.5 * libcheck.IDENT_TOL, True)):
            out.append((f"identity: {ident} max x (1 + {f:g})", _set_pin(c.name, p.name, "capacitance", mx * (1 + f)),
                        ident, ok))
    cells = [c for c in logic_cells(lib) if c.groups("leakage_power") and c.attr("cell_leakage_power")]
    if cells:
        c = cells[-1]
        vals = [float(g.attr("value")) for g in c.groups("leakage_power")]
        avg = sum(vals) / len(vals)
        ident = f"{c.name}/cell_leakage_power/average"
        for f, ok in ((2 * libcheck.AVG_TOL, False), (0.5 * libcheck.AVG_TOL, True)):
            out.append((f"identity: {ident} average x (1 + {f:g})", _set_cell(c.name, "cell_leakage_power",
                                                                               avg * (1 + f)), ident, ok))
    return out


def _limit_gates(lib):
    """max_capacitance at / just over the largest load index; max_transition at / just under the
    largest in-range transition (own computation from the tables). Each kind is one copy with every output
    changed (each output's check depends on its own limit only); every output's check is inspected."""
    dflt = lib.attr("default_max_transition")
    cap_at, tran_at = [], []
    for c in logic_cells(lib):
        for o in [p for p in c.groups("pin") if p.attr("direction") == "output"]:
            tabs = [(g, t) for g in o.groups("timing") + o.groups("internal_power") for t in g.groups()
                    if t.attrs("values")]
            if not tabs:
                continue
            cap_at.append((c.name, o.name, min(max(_index(lib, t, 2)) for _, t in tabs)))
            mc = float(o.attr("max_capacitance")) if o.attr("max_capacitance") else float("inf")
            worst = 0.0
            for g, t in tabs:
                if t.kind not in ("rise_transition", "fall_transition"):
                    continue
                rp = [p for p in c.groups("pin") if p.name == g.attr("related_pin")]
                itr = rp[0].attr("max_transition", dflt) if rp else dflt
                itr = float(itr) if itr is not None else float("inf")
                rows = [[float(x) for x in r.replace(",", " ").split()] for r in t.attrs("values")[0].values]
                for i, sl in enumerate(_index(lib, t, 1)):
                    for j, cl in enumerate(_index(lib, t, 2)):
                        if sl <= itr and cl <= mc:
                            worst = max(worst, rows[i][j])
            tran_at.append((c.name, o.name, worst))
    out = []
    for attr, items, f_in, f_out, what in (("max_capacitance", cap_at, 1.0, 1.001, "largest load index"),
                                          ("max_transition", tran_at, 1.0, 0.999, "largest in-range transition")):
        if not items:
            continue
        ids = [f"{c}/{o}/{attr}" for c, o, _ in items]
        out.append((f"limit: every {attr} = {what}", _set_pins(attr, items, f_in), ids, True))
        out.append((f"limit: every {attr} = {what} x {f_out}", _set_pins(attr, items, f_out), ids, False))
    return out


def _set_pins(attr, items, f):
    def mk(lib):
        for cell, pin, val in items:
            _set_pin(cell, pin, attr, val * f)(lib)
        return True
    return mk


def _index(lib, t, k):
    a = t.attrs(f"index_{k}")
    if not a:
        tpl = [g for g in lib.groups() if g.name == t.name and g.kind.endswith("template")][0]
        a = tpl.attrs(f"index_{k}")
    return [float(x) for x in a[0].value.replace(",", " ").split()]


def _set_pin(cell, pin, attr, val):
    def mk(lib):
        c = [x for x in lib.groups("cell") if x.name == cell][0]
        p = [x for x in c.groups("pin") if x.name == pin][0]
        if not p.set_attr(attr, fmt(val)):
            p.items.append(L.Attr(attr, [fmt(val)], False))
        return True
    return mk


def _set_cell(cell, attr, val):
    def mk(lib):
        c = [x for x in lib.groups("cell") if x.name == cell][0]
        return c.set_attr(attr, fmt(val))
    return mk


# ---------------------------------------------------------------- running
def write_copy(header, lib, maker, path):
    """Damaged copy at path (via .tmp); False when the damage does not apply to this Liberty."""
    t = copy.deepcopy(lib)
    if not maker(t):
        return False
    text = L.write(header, t)
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return True


def check(path, out, jobs, cells, log):
    """Run the checker in-process; returns (exit code, {id: ok})."""
    rep = path + ".report.json"
    argv = [path, "--out", out, "--jobs", str(jobs), "--report", rep, "--quiet"]
    if cells:
        argv += ["--cells"] + cells
    with open(log, "w") as f, contextlib.redirect_stdout(f):
        rc = libcheck.main(argv)
    if rc >= 2 or not os.path.isfile(rep):
        with open(log) as f:
            raise RuntimeError(f"checker error on {path}: {f.read()[-400:]}")
    with open(rep) as f:
        rows = json.load(f)["rows"]
    return rc, {r["id"]: r["ok"] for r in rows}, rows


def suite(liberty, outdir, jobs, cells):
    global ONLY
    ONLY = set(cells) if cells else None
    t0 = time.time()
    os.makedirs(os.path.join(outdir, "copies"), exist_ok=True)
    header, lib = L.read(liberty)
    name = os.path.basename(liberty)
    log = lambda s: print(s, flush=True)
    rc0, base, base_rows = check(liberty, outdir, jobs, cells, os.path.join(outdir, "base.log"))
    f0 = {i for i, ok in base.items() if not ok}
    log(f"base: exit {rc0}, {len(base)} checks, {len(f0)} failing in the undamaged Liberty")
    bad, counts = [], {}
    for n, (label, group, maker, expect) in enumerate(cases(lib)):
        path = os.path.join(outdir, "copies", f"d{n:03d}_{name}")
        if not write_copy(header, lib, maker, path):
            log(f"  n/a   {label} (does not apply to this Liberty)")
            continue
        rc, res, _ = check(path, outdir, jobs, cells, path + ".log")
        new = sorted(i for i, ok in res.items() if not ok and i not in f0)
        if expect == "fail":
            good = rc == 1 and bool(new)
            verdict = f"caught ({len(new)} new failing checks, e.g. {new[0]})" if good else "NOT CAUGHT"
        else:
            good = not new and (rc == 0 or rc0 == 1)
            verdict = "passes (no new failing check)" if good else f"NEW FAILURES: {new[:3]}"
        c = counts.setdefault(group, [0, 0])
        c[0] += 1
        c[1] += 0 if good else 1
        log(f"  {'ok  ' if good else 'BAD '}  {label}: {verdict}")
        if not good:
            bad.append(label)
    for n, (label, maker, ident, want_ok) in enumerate(gate_cases(lib, base_rows)):
        if maker is None:
            log(f"  n/a   gate {label}")
            continue
        path = os.path.join(outdir, "copies", f"g{n:03d}_{name}")
        write_copy(header, lib, maker, path)
        rc, res, rows = check(path, outdir, jobs, cells, path + ".log")
        for one in (ident if isinstance(ident, list) else [ident]):
            got = res.get(one)
            good = got is not None and got == want_ok
            row = [r for r in rows if r["id"] == one]
            c = counts.setdefault("gates", [0, 0])
            c[0] += 1
            c[1] += 0 if good else 1
            log(f"  {'ok  ' if good else 'BAD '}  gate {label} [{one}]: expected {'PASS' if want_ok else 'FAIL'}, "
                f"got {'-' if got is None else 'PASS' if got else 'FAIL'} ({row[0]['text'] if row else 'no such check'})")
            if not good:
                bad.append(f"gate {label} [{one}]")
    for g, (n, b) in sorted(counts.items()):
        print(f"RESULT libcheck damage {name} {g}: {n - b}/{n} as expected")
    print(f"damage suite {name}: {sum(c[0] for c in counts.values())} cases, {len(bad)} not as expected, "
          f"{time.time() - t0:.0f} s")
    return 0 if not bad else 1


def main(argv):
    if len(argv) == 2 and argv[0] == "list":
        _, lib = L.read(argv[1])
        for label, group, _, expect in cases(lib):
            print(f"{group:16s} {expect:4s}  {label}")
        return 0
    if len(argv) >= 3 and argv[0] == "suite":
        if libcheck.no_kit():
            return 3
        jobs, cells, rest = 2, None, argv[3:]
        if "--jobs" in rest:
            jobs = int(rest[rest.index("--jobs") + 1])
        if "--cells" in rest:
            cells = rest[rest.index("--cells") + 1:]
        try:
            return suite(argv[1], argv[2], jobs, cells)
        except (L.LibError, RuntimeError) as e:
            print(f"damage: ERROR: {e}", file=sys.stderr)
            return 2
    if len(argv) == 4 and argv[0] == "make":
        header, lib = L.read(argv[1])
        for label, _, maker, _ in cases(lib):
            if label == argv[2]:
                return 0 if write_copy(header, lib, maker, argv[3]) else 2
        print(f"damage: unknown case {argv[2]!r}", file=sys.stderr)
        return 2
    print(__doc__, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
