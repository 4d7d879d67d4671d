#!/usr/bin/env python3
"""damage.py: edited copies of committed datasheet pages must fail the datasheet checker; near misses must pass.

  damage.py suite PAGE.md [PAGE.md ...] [--out DIR] [--jobs N] [--libdir DIR] [--full]
      the checker's truth is computed once (simulations from the run folder's cache: the same decks as the
      checker's own run, nothing is simulated again when that run came first), then every case of every page is
      checked on it in this process. Exit 0 = every case as expected, 1 = not, 2 = input error, 3 = nokit.
  damage.py list PAGE.md ...      the cases

A must-fail case is caught when the edited page FAILs with at least one failing check ON THE EDITED LINE(S) that
the unedited page does not have. A gate case moves one simulated (or printed) figure to a multiple of its own
check's limit around the independent value, written with enough digits, and looks at that check alone:
1.2 x the limit (each sign) must fail, 0.8 x must pass. A parse case (a table cell or a section removed) must be
refused (the checker's exit 2). The unedited page must pass (control).
"""
import argparse
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import dscheck                    # noqa: E402
import ds_check                   # noqa: E402
import ds_page                    # noqa: E402
import ds_sim                     # noqa: E402


def edit(text, figs_new):
    """Replace figures (Fig -> new text) in the page text; returns (text, set of edited line numbers)."""
    lines = text.split("\n")
    by = {}
    for f, new in figs_new:
        by.setdefault(f.line, []).append((f.start, f.end, new))
    for n, eds in by.items():
        s = lines[n]
        for a, b, new in sorted(eds, reverse=True):
            s = s[:a] + new + s[b:]
        lines[n] = s
    return "\n".join(lines), set(by)


def fmt_like(fig, v):
    """v printed with the figure's own decimals."""
    t = fig.text
    d = len(t.split(".")[1]) if "." in t else 0
    return f"{v:.{d}f}"


class Case:
    def __init__(self, name, kind, figs_new=None, text=None, where=None, want=None):
        self.name, self.kind, self.figs_new, self.text, self.where, self.want = name, kind, figs_new, text, where, want


def cases_logic(T, P):
    """The cases of a logic page (rules, not a list of cells: every figure is found on the page itself)."""
    out = []
    k0, k1 = T.corners[0], T.corners[-1]
    comb = [r for r in P.lib_rows if r["type"] == "combinational"]
    r0 = comb[0]
    f_r = r0["vals"][(k0, "rise")]
    # the edits, as a rule: the first combinational row's first-corner rise halved; min high 1.9 at 1.8 V
    out.append(Case("issue15: first Liberty row, first corner rise halved (both loads)", "fail",
                    [(f, fmt_like(f, f.value / 2)) for f in f_r]))
    sw0 = P.swing[0]
    out.append(Case("issue15: min high = VDD + 0.1 V", "fail",
                    [(sw0["min high"], f"{sw0['VDD'].value + 0.1:.4f}")]))
    for fac, nm in ((0.5, "halved"), (2.0, "doubled")):
        out.append(Case(f"Liberty delay {nm} ({r0['label']} {k0} rise @3 fF)", "fail", [(f_r[0], fmt_like(f_r[0], f_r[0].value * fac))]))
        fe = r0["vals"][(k0, "E rise")][0]
        out.append(Case(f"Liberty energy {nm} ({r0['label']} {k0} E rise @3 fF)", "fail",
                        [(fe, fmt_like(fe, fe.value * fac))]))
        d0 = next((f for r in P.dly_rows for (o, x), f in r["vals"].items() if x == k0 and f.value is not None), None)
        if d0 is not None:
            out.append(Case(f"per-change delay {nm} ({d0.row} {d0.col})", "fail", [(d0, fmt_like(d0, d0.value * fac))]))
        lk = P.caps[0]["leak"]
        out.append(Case(f"leakage {nm} ({k0})", "fail", [(lk, f"{lk.value * fac:.3g}")]))
    out.append(Case("swing max low below 0", "fail", [(sw0["max low"], "-0.1000")]))
    out.append(Case("swing min high / max low exchanged", "fail",
                    [(sw0["min high"], sw0["max low"].text), (sw0["max low"], sw0["min high"].text)]))
    a, b = P.swing[0], P.swing[-1]
    cols = ["VDD", "high limit", "min high", "low limit", "max low"]
    out.append(Case("swing table: the two corners' rows exchanged", "fail",
                    [(a[c], b[c].text) for c in cols] + [(b[c], a[c].text) for c in cols]))
    # rise/fall and corner exchanges in the Liberty table (a row where they differ)
    for r in comb:
        fr, ff = r["vals"][(k0, "rise")], r["vals"][(k0, "fall")]
        if [f.text for f in fr] != [f.text for f in ff]:
            out.append(Case(f"Liberty rise/fall exchanged ({r['label']} {k0})", "fail",
                            [(x, y.text) for x, y in zip(fr, ff)] + [(y, x.text) for x, y in zip(fr, ff)]))
            break
    for r in comb:
        er, ef = r["vals"][(k0, "E rise")], r["vals"][(k0, "E fall")]
        if [f.text for f in er] != [f.text for f in ef]:
            out.append(Case(f"Liberty energy rise/fall exchanged ({r['label']} {k0})", "fail",
                            [(x, y.text) for x, y in zip(er, ef)] + [(y, x.text) for x, y in zip(er, ef)]))
            break
    if k1 != k0:
        fa, fb = r0["vals"][(k0, "rise")], r0["vals"][(k1, "rise")]
        out.append(Case(f"Liberty corners' columns exchanged ({r0['label']} rise)", "fail",
                        [(x, y.text) for x, y in zip(fa, fb)] + [(y, x.text) for x, y in zip(fa, fb)]))
        dr = P.dly_rows[0] if P.dly_rows else {"vals": {}, "label": ""}
        o = P.outs[0]
        x, y = dr["vals"].get((o, k0)), dr["vals"].get((o, k1))
        if x is not None and y is not None and x.value is not None:
            out.append(Case(f"per-change corners' columns exchanged ({dr['label']} {o})", "fail",
                            [(x, y.text), (y, x.text)]))
    # per-change edge exchanged
    for dr in P.dly_rows:
        fe = next((f for (o, x), f in dr["vals"].items() if x == "edge" and f.text in ("rise", "fall")), None)
        if fe is not None:
            out.append(Case(f"per-change edge exchanged ({dr['label']} {fe.col})", "fail",
                            [(fe, "fall" if fe.text == "rise" else "rise")]))
            break
    # input C rise/fall exchanged; the corners' input C exchanged; min for max in the comparison's input cap
    for p, fr, ff in P.caps[0]["pins"]:
        if fr.text != ff.text:
            out.append(Case(f"input C rise/fall exchanged ({k0} {p})", "fail", [(fr, ff.text), (ff, fr.text)]))
            break
    if len(P.caps) > 1:
        (p, a, _), (_, b, _) = P.caps[0]["pins"][0], P.caps[-1]["pins"][0]
        if a.text != b.text:
            out.append(Case(f"input C corners exchanged ({p} rise)", "fail", [(a, b.text), (b, a.text)]))
    for G in P.compare:
        row = next(((fig, v) for fig, v in G["rows"] if fig.startswith("input cap ")), None)
        if row is None:
            continue
        p = row[0].split()[2]
        caps = next(((fr, ff) for q, fr, ff in P.caps[0]["pins"] if q == p), None)
        if caps and caps[0].value is not None and caps[1].value is not None and caps[0].value != caps[1].value:
            f = row[1][G["cols"][0]]["ours"]
            out.append(Case(f"comparison input cap {p}: min(rise, fall) for max", "fail",
                            [(f, f"{min(caps[0].value, caps[1].value):.4g}")]))
        break
    # truth table value flipped
    o, figs = P.truth[0]
    f = next(f for f in figs if f.text in ("0", "1"))
    out.append(Case(f"truth table {o} {f.col} flipped", "fail", [(f, "1" if f.text == "0" else "0")]))
    # ours / peer exchanged in each row of the first simulated comparison, and the first row of a Liberty one
    for G in P.compare:
        if not G["rows"]:
            continue
        rows = G["rows"] if G.get("sim") else G["rows"][:1]
        for fig, vals in rows:
            c = vals[G["cols"][0]]
            if c["ours"].text == c["peer"].text:
                continue
            out.append(Case(f"{G['lib']} comparison ours/{G['lib']} exchanged: {fig}", "fail",
                            [(c["ours"], c["peer"].text), (c["peer"], c["ours"].text)]))
        if not G.get("sim"):
            break
    # a transistor width, the sites
    t = P.trans[0]
    n, f = t["ws"][0]
    out.append(Case(f"transistor {n} W changed", "fail", [(f, f"{f.value + 0.1:.2f}")]))
    out.append(Case("sites changed", "fail", [(P.size["n"], str(int(P.size["n"].value) + 1))]))
    out.append(Case("width changed", "fail", [(P.size["w"], f"{P.size['w'].value + 0.48:g}")]))
    # parse cases: the checker refuses (exit 2), never passes
    lines = P.text.split("\n")
    ln = P.lib_rows[0]["vals"][(k0, "rise")][0].line
    cut = lines[ln].rsplit("|", 2)[0] + "|"
    out.append(Case("Liberty table row with a cell removed", "parse",
                    text="\n".join(lines[:ln] + [cut] + lines[ln + 1:])))
    out.append(Case("section `Output swing` removed", "parse", text=P.text.replace("## Output swing\n", "")))
    out.append(Case("unknown line in a section", "parse",
                    text=P.text.replace("## Size and transistors\n", "## Size and transistors\n\nSpeed 3 GHz.\n")))
    out.append(Case("control: the unedited page", "pass", []))
    return out


def gate_cases(T, P, base):
    """Gates: per kind of check whose limit is a number, figures whose check is of that kind (one where 2 %
    exceeds the floor and one where the floor rules, when the page has such a figure); the figure moved to
    indep +- 0.8 / 1.2 x limit."""
    rows = [r for r in base.rows if r["page"] == P.name and r["limit"] and r["line"] is not None and r["ok"]]
    figs = {}
    for f in all_figs(P):
        figs.setdefault((f.line, f.where()), f)
    picked = {}
    for r in rows:
        q = r["q"] or r["kind"]
        fig = figs.get((r["line"], r["where"]))
        if fig is None:
            continue
        regime = ""
        if r["kind"] == "sim" and q in ds_check.FLOOR:
            regime = "floor" if ds_check.FLOOR[q] >= ds_check.REL_TOL * abs(r["indep"]) else "2 %"
        elif r["kind"] == "sim":
            regime = fig.col.split()[-1] if q == "volt" else ""
        elif r["kind"] == "printed":
            regime = r["text"].rsplit("(printed ", 1)[-1].rstrip(")")
        key = (r["kind"], q, regime, r["where"].split(" | ")[0] if r["kind"] == "sim" else "")
        if key in picked:
            continue
        picked[key] = (r, fig)
    out = []
    for (kind, q, regime, _), (r, fig) in sorted(picked.items()):
        for fac in (0.8, -0.8, 1.2, -1.2):
            v = r["indep"] + fac * r["limit"]
            scale = ds_check.UNIT[q][0] if q in ds_check.UNIT else 1.0
            shown = v / scale
            out.append(Case(f"gate {kind} {q}{' ' + regime if regime else ''} {r['where']} at indep "
                            f"{'+' if fac > 0 else '-'}{abs(fac)} x limit", "gate",
                            [(fig, f"{shown:.9g}")], where=r["where"], want=abs(fac) < 1))
            out[-1].gate = (r["kind"], r["q"])
    return out


def all_figs(P):
    out = []

    def walk(x):
        if isinstance(x, ds_page.Fig):
            out.append(x)
        elif isinstance(x, dict):
            for v in x.values():
                walk(v)
        elif isinstance(x, (list, tuple)):
            for v in x:
                walk(v)
    walk(vars(P))
    return out


def cases_phys(T, P):
    out = [Case("sites changed", "fail", [(P.size["n"], str(int(P.size["n"].value) + 1))]),
           Case("n-well area doubled", "fail", [(P.size["na"], f"{2 * P.size['na'].value:.4f}")]),
           Case("width changed", "fail", [(P.size["w"], f"{P.size['w'].value + 0.48:.3f}")]),
           Case("control: the unedited page", "pass", [])]
    return out


def run_case(T, P, case, base_fail):
    if case.kind == "parse":
        try:
            dscheck.read_page(P.name, case.text)
        except ds_page.PageError as e:
            return True, f"refused: {e}"
        return False, "the edited page was read (must be refused)"
    text, lines = edit(P.text, case.figs_new)
    try:
        Q = dscheck.read_page(P.name, text)
    except ds_page.PageError as e:
        return False, f"edited page not readable: {e}"
    rep = ds_check.Report()
    dscheck.check_page(T, Q, rep)
    fails = [r for r in rep.failed() if (r["where"], r["text"]) not in base_fail]
    if case.kind == "pass":
        return not rep.failed(), f"{len(rep.failed())} failing checks"
    if case.kind == "fail":
        on = [r for r in fails if r["line"] in lines]
        return bool(on), (f"caught by {len(on)} check(s), e.g. {on[0]['where']}: {on[0]['text']}" if on else
                          f"NOT caught ({len(fails)} new failures elsewhere)")
    rows = [r for r in rep.rows if r["where"] == case.where and r["line"] in lines
            and (r["kind"], r["q"]) == case.gate]
    if not rows:
        return False, "the gated check is missing"
    ok = all(r["ok"] for r in rows) == case.want
    return ok, f"{'pass' if all(r['ok'] for r in rows) else 'fail'}: {rows[0]['text']}"


def main(argv):
    ap = argparse.ArgumentParser(prog="damage.py")
    ap.add_argument("mode", choices=("suite", "list"))
    ap.add_argument("pages", nargs="+")
    ap.add_argument("--out", default=None)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--libdir", default=None)
    ap.add_argument("--full", action="store_true")
    args = ap.parse_args(argv)
    if dscheck.no_kit():
        return 3
    root = os.environ.get("LAMX_ROOT") or os.path.abspath(os.path.join(HERE, "..", ".."))
    out = os.path.abspath(args.out or os.path.join(root, "build", "dscheck"))
    libdir = os.path.abspath(args.libdir or os.path.join(root, "build", "lib"))
    t0 = time.time()
    try:
        pages = [dscheck.read_page(p) for p in args.pages]
        cells = sorted({P.cell for P in pages if isinstance(P, ds_page.LogicPage)})
        phys = sorted({P.cell for P in pages if isinstance(P, ds_page.PhysPage)})
        T = dscheck.Truth(root, libdir, out, cells, args.jobs, ds_sim.Plan(args.full), 1.0, print, phys)
    except Exception as e:          # input errors of any kind: exit 2
        print(f"damage: ERROR: {e}")
        return 2
    nbad = ncases = 0
    for P in pages:
        base = ds_check.Report()
        dscheck.check_page(T, P, base)
        base_fail = {(r["where"], r["text"]) for r in base.failed()}
        if isinstance(P, ds_page.PhysPage):
            cs = cases_phys(T, P)
        else:
            cs = cases_logic(T, P) + gate_cases(T, P, base)
        if args.mode == "list":
            for c in cs:
                print(f"{P.name}: [{c.kind}] {c.name}")
            continue
        bad = 0
        for c in cs:
            ok, why = run_case(T, P, c, base_fail)
            ncases += 1
            if not ok:
                bad += 1
            print(f"  {'ok' if ok else 'NOT AS EXPECTED'} {P.name} [{c.kind}] {c.name}: {why}")
        nbad += bad
        print(f"RESULT damage {P.name}: {len(cs)} cases, {'all as expected' if not bad else f'{bad} NOT as expected'}"
              f"{'' if not base.failed() else f' (base page has {len(base.failed())} failing checks)'}")
    if args.mode == "suite":
        print(f"DAMAGE {'PASS' if not nbad else 'FAIL'}: {ncases} cases on {len(pages)} page(s), {nbad} not as "
              f"expected; {time.time() - t0:.1f} s")
    return 0 if not nbad else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
