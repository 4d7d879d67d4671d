"""ds_page: own reader of a committed datasheet page (docs/datasheets/<cell>.md) for the datasheet checker.

Own code (shares nothing with docs/datasheet.tcl or char/). A page is read line by line; every non-empty line
of every section must be matched by one of the patterns below, else the page is refused (PageError: the
checker exits 2, never a pass). Every number that is a figure becomes a Fig with its place on the page
(section, row, column) and its character span, so a check names it and the damage code can edit it.
"""
import re

NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PageError(Exception):
    """The page (or one of its sections / tables) cannot be read: checker exit 2."""


class Fig:
    """One figure of a page: text as printed, value (float, or None for '–' / words), place, span."""

    def __init__(self, sec, row, col, text, line, start):
        self.sec, self.row, self.col, self.text = sec, row, col, text
        self.line, self.start, self.end = line, start, start + len(text)
        self.value = _num(text)

    def where(self):
        return f"{self.sec} | {self.row} | {self.col}"

    def __repr__(self):
        return f"Fig({self.where()}: {self.text!r})"


def _num(t):
    t = t.strip()
    if re.fullmatch(NUM, t):
        return float(t)
    return None


class Line:
    """One line of the page with its number (0-based)."""

    def __init__(self, n, text):
        self.n, self.text = n, text


def _fig(sec, row, col, line, m, group):
    """Fig of regex group `group` of match m on Line `line`."""
    return Fig(sec, row, col, m.group(group), line.n, m.start(group))


def _figs_in(sec, row, col, line, text, offset, sep):
    """Figs of a `a / b / c`-style list (sep) starting at character `offset` of the line."""
    out, pos = [], 0
    for part in text.split(sep):
        s = part.strip()
        lead = len(part) - len(part.lstrip())
        out.append(Fig(sec, row, col, s, line.n, offset + pos + lead))
        pos += len(part) + len(sep)
    return out


# ---------------------------------------------------------------- tables
def _cells(line):
    """Cells of a Markdown table row `| a | b |` -> [(text, start offset)]."""
    t = line.text
    if not (t.startswith("|") and t.rstrip().endswith("|")):
        raise PageError(f"line {line.n + 1}: not a table row: {t!r}")
    out, i = [], 1
    end = len(t.rstrip()) - 1
    while i <= end:
        j = t.find("|", i)
        if j < 0 or j > end:
            j = end + 1
        raw = t[i:j]
        lead = len(raw) - len(raw.lstrip())
        out.append((raw.strip(), i + lead))
        i = j + 1
    return out


class Table:
    """A Markdown table: header names, rows [(line, [(text, offset)])]."""

    def __init__(self, lines, sec):
        if len(lines) < 2:
            raise PageError(f"{sec}: table without rows")
        self.sec = sec
        self.header = [c for c, _ in _cells(lines[0])]
        sep = [c for c, _ in _cells(lines[1])]
        if len(sep) != len(self.header) or any(not re.fullmatch(r":?-{3,}:?", c) for c in sep):
            raise PageError(f"{sec}: line {lines[1].n + 1}: bad table separator {lines[1].text!r}")
        self.rows = []
        for ln in lines[2:]:
            cells = _cells(ln)
            if len(cells) != len(self.header):
                raise PageError(f"{sec}: line {ln.n + 1}: {len(cells)} cells, the header has {len(self.header)}")
            self.rows.append((ln, cells))


# ---------------------------------------------------------------- sections
def split_sections(text):
    """(title, [header Lines], [(heading, heading Line, [Lines])]); blank lines dropped."""
    lines = [Line(n, t.rstrip("\n")) for n, t in enumerate(text.split("\n"))]
    if not lines or not re.fullmatch(r"# (\S+)", lines[0].text):
        raise PageError("the page does not start with `# <cell>`")
    title = lines[0].text[2:]
    head, secs = [], []
    for ln in lines[1:]:
        if ln.text.startswith("## "):
            secs.append((ln.text[3:], ln, []))
        elif ln.text.startswith("#"):
            raise PageError(f"line {ln.n + 1}: heading level not known: {ln.text!r}")
        elif ln.text.strip():
            (secs[-1][2] if secs else head).append(ln)
    return title, head, secs


def _blocks(lines):
    """Consecutive table lines grouped: [('table', [Lines]) | ('text', Line)]."""
    out = []
    for ln in lines:
        if ln.text.startswith("|"):
            if out and out[-1][0] == "table" and out[-1][1][-1].n == ln.n - 1:
                out[-1][1].append(ln)
            else:
                out.append(("table", [ln]))
        else:
            out.append(("text", ln))
    return out


def _need(m, sec, ln, what):
    if not m:
        raise PageError(f"{sec}: line {ln.n + 1}: cannot read {what}: {ln.text[:120]!r}")
    return m


# ---------------------------------------------------------------- logic pages
S_FUNC, S_DRIVE, S_SIZE, S_SWING, S_LIB, S_DLY = ("Function and pins", "Driving the inputs", "Size and transistors",
                                                  "Output swing", "Delay and internal energy (Liberty)",
                                                  "Delay of each input change")
RE_HEAD = re.compile(r"Generated by `make lib` \(docs/datasheet\.sh\) from the build of the sources committed with it; "
                     r"models (?P<models>\S+) "
                     r"\((?P<corners>[^()]*)\)\.(?: Design notes: (?P<notes>.*)\.)?")
RE_CORNER = re.compile(rf"(?P<k>\S+) = (?P<sec>\S+), (?P<t>{NUM}) C, (?P<v>{NUM}) V")
RE_FUNCLINE = re.compile(r"(?P<fns>`.*`(?: \(high impedance while `[^`]*`\))?)\.  Inputs (?P<ins>.+?); outputs "
                         r"(?P<outs>.+?); supply/body (?P<sup>.+?) \(order as in the schematic: (?P<order>.+?)\)\.")
RE_FN = re.compile(r"`(?P<o>\w+) = (?P<f>[^`]+)`(?: \(high impedance while `(?P<ts>[^`]+)`\))?")
RE_GATES = re.compile(r"Every input drives transistor gates only; any library output may drive it\.")
RE_DIFF = re.compile(
    r"(?P<pins>.+?) feed diffusions \(pass transistors\): the driver of such an input also charges and discharges "
    r"the outputs through the pass devices, so it sees a load that grows with the output load\. Drive (?:them|it) "
    r"from a restoring cell output \(a CMOS inverter or buffer, at least (?P<least>\S+)\), never from another "
    r"pass-transistor output, a tri-state bus or a primary input without a buffer\. The Liberty is made for this: "
    r"every arc was characterised with the input driven by the output of (?P<drv>\S+) and the other inputs held by "
    r"(?P<hold>.+?), the pin capacitance is the worst case for that driver over output loads up to max_capacitance "
    r"\((?P<mc>.+?)\), and max_capacitance is limited to where STA on chains of our own cells stays near SPICE "
    r"\(signoff/chains; docs/liberty_model\.md; the cases that do not are rows of UNMET\.md\)\.")
RE_MAXTR = re.compile(r"Largest input slew \(max_transition\): (?P<mt>.+?); an output that follows its input "
                      r"through a pass device would otherwise pass the library's own limit\.")
RE_SIZE = re.compile(rf"(?P<w>{NUM}) x (?P<h>{NUM}) um = (?P<a>{NUM}) um², (?P<n>{NUM}) sites? of (?P<sw>{NUM}) um "
                     r"\(width from (?P<src>\S+), height (?P<hsrc>\S+)\)\.")
RE_TRANS = re.compile(r"(?P<n>\d+) transistors from (?P<f>\S+): (?P<parts>.+)\.")
RE_TPART = re.compile(rf"(?P<n>\d+) (?P<ty>nfet|pfet) \(W um: (?P<ws>[^;]+); total (?P<tot>{NUM}); L (?P<l>[^)]+)\)")
RE_SWTEXT = re.compile(rf"char/simcheck\.tcl, every ordered input transition, (?P<cl>{NUM}) fF per output; "
                       rf"required at the end of each window: high >= (?P<hf>{NUM})·VDD, low <= (?P<lf>{NUM})·VDD\.")
SW_HEADER = ["corner", "VDD", "high limit", "min high", "low limit", "max low", "levels checked", "misses"]
RE_LIBTEXT = re.compile(rf"Pin slew (?P<slew>{NUM}) ps; each entry at loads (?P<loads>.+?)\.  Delay in ps "
                        rf"\((?P<th1>{NUM}) %-(?P<th2>{NUM}) %\), internal energy per output transition in fJ\.")
ENERGY_DEF = "Energy definition (as in the Liberty header):"
RE_TSTEXT = re.compile(
    rf"Three-state arcs \(bench: docs/liberty_bench\.md\): enable = the pin edge that drives the output, which starts "
    rf"at the opposite rail, (?P<eth1>{NUM}) %-(?P<eth2>{NUM}) %; disable = the pin edge that lets it go, timed to "
    rf"the output moving (?P<frac>{NUM}) % of VDD against a (?P<pull>{NUM}) kohm pull to the opposite rail -- an "
    r"upper bound of the moment the cell stops driving, which grows with the load \(the pull's RC, "
    r"docs/liberty_model\.md\); disable transitions are 0 by definition\. A three-state pin's internal energy per "
    r"side state \(fJ, rise_power / fall_power at the loads above, (?P<corner>\S+)\): (?P<items>.+)\.")
RE_TSITEM = re.compile(r"(?P<p>\w+)→(?P<o>\w+) when (?P<w>.*?): (?P<er>[^|]+?) \| (?P<ef>.+)")
RE_CAPS = re.compile(rf"(?P<k>\S+): input C rise/fall \(fF\) (?P<pins>.+?); leakage average (?P<lk>{NUM}) nW")
RE_CAPPIN = re.compile(rf"(?P<p>\w+) (?P<r>{NUM})/(?P<f>{NUM})")
RE_DLYHEAD = re.compile(rf"Delay of each input change \(char/simcheck\.tcl on the (?P<net>.+?) netlist, "
                        rf"(?P<cl>{NUM}) fF, (?P<ramp>{NUM}) ps ramp through (?P<r>{NUM}) ohm\)")
RE_CMPHEAD = re.compile(r"Side by side with (?P<name>.+) \((?P<lib>\w+)\)")
RE_CMPSIM = re.compile(rf"char/compare_hd\.sh, report only; same bench as the Liberty, pin slew (?P<slew>{NUM}) ps\. "
                       r"Ours: (?P<ours>.+?) netlist; (?P<lib>\w+): the kit's schematic netlists \(no layout "
                       r"parasitics\)\. Total energy per input transition: everything drawn from VDD and into the inputs "
                       r"over one rise and one fall of the input, halved, averaged over its events \(input, side state\); "
                       rf"where an event switches several outputs, the mean over its copies, each with one output at the "
                       rf"load and the others at (?P<other>{NUM}) fF\.")
RE_CMPLIB = re.compile(rf"char/compare_hd\.sh, report only; (?P<lib>\w+) figures read from the kit's Liberty of the "
                       rf"same corner \(no (?P<lib2>\w+) netlist on this machine\), delays interpolated at pin slew "
                       rf"(?P<slew>{NUM}) ps \(its own slew thresholds\); ours from our bench\.")
RE_NOFIG = re.compile(r"No figures: (?P<what>.+)\.")
RE_NOTAT = re.compile(r"Not at (?P<what>.+)\.")
RE_NOPEER = re.compile(r"No kit peer declared \(`peer` in (?P<f>\S+)\)\.")
RE_ARC = re.compile(r"(?P<p>\w+)→(?P<o>\w+)(?P<t> enable| disable)?(?: \((?P<w>.+)\))?")
RE_TRANSROW = re.compile(r"(?P<a>[01]+)→(?P<b>[01]+)")


class LogicPage:
    """Everything a logic cell's page states, as Figs and words (see read_logic)."""


def read_logic(text, name="page"):
    """Parse a logic cell's page. Raises PageError when a section, line or table cannot be read."""
    title, head, secs = split_sections(text)
    P = LogicPage()
    P.name, P.cell, P.text = name, title, text
    # ---- header paragraph
    if len(head) != 1:
        raise PageError(f"header: expected one paragraph line, found {len(head)}")
    ln = head[0]
    m = _need(RE_HEAD.fullmatch(ln.text), "header", ln, "the generation line")
    P.models = m.group("models")
    P.corners = []
    pos = m.start("corners")
    for part in m.group("corners").split("; "):
        mc = _need(RE_CORNER.fullmatch(part), "header", ln, f"corner {part!r}")
        k = mc.group("k")
        P.corners.append({"k": k, "sec": mc.group("sec"),
                          "temp": Fig("header", k, "temperature C", mc.group("t"), ln.n, pos + mc.start("t")),
                          "vdd": Fig("header", k, "VDD V", mc.group("v"), ln.n, pos + mc.start("v"))})
        pos += len(part) + 2
    P.notes = re.findall(r"\[([^\]]+)\]\(([^)]+)\)", m.group("notes") or "")
    # ---- sections in order
    names = [h for h, _, _ in secs]
    fixed = [S_FUNC, S_DRIVE, S_SIZE, S_SWING, S_LIB]
    if names[:5] != fixed:
        raise PageError(f"sections {names[:5]} differ from {fixed}")
    if len(names) < 7 or not names[5].startswith(S_DLY + " ("):
        raise PageError(f"section 6 must be `{S_DLY} (...)`, found {names[5:6]}")
    body = {h: ls for h, _, ls in secs}
    _func(P, body[S_FUNC])
    _drive(P, body[S_DRIVE])
    _size(P, body[S_SIZE])
    _swing(P, body[S_SWING])
    _lib(P, body[S_LIB])
    _dly(P, secs[5])
    P.compare = [_compare(P, s) for s in secs[6:]]
    return P


def _line_table(sec, lines, what):
    """The blocks of a section that holds one line and then a table, and that line (else a PageError)."""
    bl = _blocks(lines)
    if [b[0] for b in bl] != ["text", "table"]:
        raise PageError(f"{sec}: expected one line and {what}")
    return bl, bl[0][1]


def _func(P, lines):
    sec = S_FUNC
    bl, ln = _line_table(sec, lines, "the truth table")
    m = _need(RE_FUNCLINE.fullmatch(ln.text), sec, ln, "functions and pins")
    fns = list(RE_FN.finditer(m.group("fns")))
    if ", ".join(f.group(0) for f in fns) != m.group("fns"):
        raise PageError(f"{sec}: line {ln.n + 1}: cannot read the functions {m.group('fns')!r}")
    P.functions = [(f.group("o"), f.group("f"), f.group("ts")) for f in fns]
    P.ins = m.group("ins").split(", ")
    P.outs = m.group("outs").split(", ")
    P.supplies = m.group("sup").split(", ")
    P.order = m.group("order").split(" ")
    t = Table(bl[1][1], sec)
    P.truth_header = t.header
    P.truth = []
    for ln, cells in t.rows:
        o = cells[0][0]
        P.truth.append((o, [Fig(sec, o, t.header[c + 1], txt, ln.n, off) for c, (txt, off) in enumerate(cells[1:])]))


def _drive(P, lines):
    sec = S_DRIVE
    P.drive = None
    P.maxtr = None
    for ln in lines:
        if RE_GATES.fullmatch(ln.text) and P.drive is None:
            P.drive = {"diff": []}
            continue
        m = RE_DIFF.fullmatch(ln.text)
        if m and P.drive is None:
            mc = []
            off = m.start("mc")
            for part in m.group("mc").split(", "):
                mm = _need(re.fullmatch(rf"(\w+) ({NUM}) fF", part), sec, ln, f"max_capacitance {part!r}")
                mc.append((mm.group(1), Fig(sec, "max_capacitance", mm.group(1), mm.group(2), ln.n, off + mm.start(2))))
                off += len(part) + 2
            P.drive = {"diff": m.group("pins").split(", "), "least": m.group("least"), "drv": m.group("drv"),
                       "hold": m.group("hold"), "mc": mc}
            continue
        m = RE_MAXTR.fullmatch(ln.text)
        if m and P.maxtr is None:
            P.maxtr = []
            off = m.start("mt")
            for part in m.group("mt").split(", "):
                mm = _need(re.fullmatch(rf"(\w+) ({NUM}) ns", part), sec, ln, f"max_transition {part!r}")
                P.maxtr.append((mm.group(1), Fig(sec, "max_transition", mm.group(1), mm.group(2), ln.n,
                                                 off + mm.start(2))))
                off += len(part) + 2
            continue
        raise PageError(f"{sec}: line {ln.n + 1}: not understood: {ln.text[:100]!r}")
    if P.drive is None:
        raise PageError(f"{sec}: no statement of what the inputs drive")


def _size(P, lines):
    sec = S_SIZE
    if len(lines) != 2:
        raise PageError(f"{sec}: expected two lines (size, transistors), found {len(lines)}")
    ln = lines[0]
    m = _need(RE_SIZE.fullmatch(ln.text), sec, ln, "the size")
    P.size = {k: _fig(sec, "size", k, ln, m, k) for k in ("w", "h", "a", "n", "sw")}
    P.size_src = m.group("src")
    ln = lines[1]
    m = _need(RE_TRANS.fullmatch(ln.text), sec, ln, "the transistors")
    P.ntrans = _fig(sec, "transistors", "count", ln, m, "n")
    P.trans_file = m.group("f")
    parts = list(RE_TPART.finditer(m.group("parts")))
    if "; ".join(p.group(0) for p in parts) != m.group("parts"):
        raise PageError(f"{sec}: line {ln.n + 1}: cannot read the transistor list")
    P.trans = []
    base = m.start("parts")
    for p in parts:
        ty = p.group("ty")
        ws, off = [], base + p.start("ws")
        for item in p.group("ws").split(", "):
            mm = _need(re.fullmatch(rf"(\S+)=({NUM})", item), sec, ln, f"transistor {item!r}")
            ws.append((mm.group(1), Fig(sec, f"{ty} {mm.group(1)}", "W um", mm.group(2), ln.n, off + mm.start(2))))
            off += len(item) + 2
        P.trans.append({"ty": ty, "n": Fig(sec, ty, "count", p.group("n"), ln.n, base + p.start("n")), "ws": ws,
                        "tot": Fig(sec, ty, "total W um", p.group("tot"), ln.n, base + p.start("tot")),
                        "l": Fig(sec, ty, "L um", p.group("l"), ln.n, base + p.start("l"))})


def _swing(P, lines):
    sec = S_SWING
    bl, ln = _line_table(sec, lines, "the table")
    m = _need(RE_SWTEXT.fullmatch(ln.text), sec, ln, "the swing definition")
    P.swing_def = {k: _fig(sec, "definition", k, ln, m, k) for k in ("cl", "hf", "lf")}
    t = Table(bl[1][1], sec)
    if t.header != SW_HEADER:
        raise PageError(f"{sec}: table header {t.header} differs from {SW_HEADER}")
    P.swing = []
    for ln, cells in t.rows:
        k = cells[0][0]
        row = {"k": k}
        for c, (txt, off) in list(enumerate(cells))[1:]:
            col = SW_HEADER[c]
            val = txt
            if col in ("VDD", "high limit", "min high", "low limit", "max low"):
                mm = re.fullmatch(rf"({NUM}) V", txt)
                if not mm:
                    raise PageError(f"{sec}: line {ln.n + 1}: `{txt}` in column {col} is not `<number> V`")
                val = mm.group(1)
            row[col] = Fig(sec, k, col, val, ln.n, off)
        P.swing.append(row)


def _lib(P, lines):
    sec = S_LIB
    bl = _blocks(lines)
    kinds = [b[0] for b in bl]
    if kinds[:3] != ["text", "text", "table"] or kinds[3:] not in (["text"], ["text", "text"]):
        raise PageError(f"{sec}: expected the point line, the energy definition, the table, [three-state line], "
                        f"the input C line")
    ln = bl[0][1]
    m = _need(RE_LIBTEXT.fullmatch(ln.text), sec, ln, "the table points")
    P.lib_slew = _fig(sec, "points", "pin slew ps", ln, m, "slew")
    P.lib_th = [_fig(sec, "points", "delay threshold %", ln, m, g) for g in ("th1", "th2")]
    P.lib_loads = []
    off = m.start("loads")
    for part in m.group("loads").split(" / "):
        mm = _need(re.fullmatch(rf"({NUM}) fF", part), sec, ln, f"load {part!r}")
        P.lib_loads.append(Fig(sec, "points", "load fF", mm.group(1), ln.n, off))
        off += len(part) + 3
    ln = bl[1][1]
    if not ln.text.startswith(ENERGY_DEF) or re.search(r"[0-9]", ln.text):
        raise PageError(f"{sec}: line {ln.n + 1}: the energy definition line was expected (no figures)")
    t = Table(bl[2][1], sec)
    if t.header[0] != "arc":
        raise PageError(f"{sec}: first column must be `arc`")
    P.lib_cols = []
    for h in t.header[1:]:
        mm = _need(re.fullmatch(r"(\S+) (rise|fall|E rise|E fall)", h), sec, bl[2][1][0], f"column {h!r}")
        P.lib_cols.append((mm.group(1), mm.group(2)))
    P.lib_rows = []
    for ln, cells in t.rows:
        arc = cells[0][0]
        ma = _need(RE_ARC.fullmatch(arc), sec, ln, f"arc {arc!r}")
        row = {"label": arc, "pin": ma.group("p"), "out": ma.group("o"),
               "type": {None: "combinational", " enable": "three_state_enable",
                        " disable": "three_state_disable"}[ma.group("t")], "when": ma.group("w") or "",
               "vals": {}}
        for (k, kind), (txt, off) in zip(P.lib_cols, cells[1:]):
            if txt == "–":
                row["vals"][(k, kind)] = None
            else:
                figs = _figs_in(sec, arc, f"{k} {kind}", ln, txt, off, " / ")
                for f, ld in zip(figs, P.lib_loads):
                    f.col = f"{k} {kind} @{ld.text} fF"
                row["vals"][(k, kind)] = figs
        P.lib_rows.append(row)
    P.ts = None
    rest = [b[1] for b in bl[3:]]
    if len(rest) == 2:
        ln = rest[0]
        m = _need(RE_TSTEXT.fullmatch(ln.text), sec, ln, "the three-state paragraph")
        P.ts = {"eth": [_fig(sec, "three-state", "enable threshold %", ln, m, g) for g in ("eth1", "eth2")],
                "frac": _fig(sec, "three-state", "disable level % of VDD", ln, m, "frac"),
                "pull": _fig(sec, "three-state", "disable pull kohm", ln, m, "pull"),
                "corner": m.group("corner"), "items": []}
        off = m.start("items")
        for item in m.group("items").split("; "):
            mi = _need(RE_TSITEM.fullmatch(item), sec, ln, f"three-state energy {item!r}")
            row = f"{mi.group('p')}→{mi.group('o')} when {mi.group('w')}"
            er = _figs_in(sec, row, "E rise", ln, mi.group("er"), off + mi.start("er"), " / ")
            ef = _figs_in(sec, row, "E fall", ln, mi.group("ef"), off + mi.start("ef"), " / ")
            for figs, kind in ((er, "E rise"), (ef, "E fall")):
                for f, ld in zip(figs, P.lib_loads):
                    f.col = f"{P.ts['corner']} {kind} @{ld.text} fF"
            P.ts["items"].append({"pin": mi.group("p"), "out": mi.group("o"), "when": mi.group("w"), "er": er, "ef": ef})
            off += len(item) + 2
    ln = rest[-1]
    P.caps = []
    pos = 0
    t = ln.text
    if not t.endswith("."):
        raise PageError(f"{sec}: line {ln.n + 1}: input C line must end with '.'")
    for part in t[:-1].split(".  "):
        mc = _need(RE_CAPS.fullmatch(part), sec, ln, f"input C / leakage {part[:60]!r}")
        k = mc.group("k")
        pins = []
        off = pos + mc.start("pins")
        for item in mc.group("pins").split(", "):
            mp = _need(RE_CAPPIN.fullmatch(item), sec, ln, f"pin capacitance {item!r}")
            pins.append((mp.group("p"), Fig(sec, f"{k} input C {mp.group('p')}", "rise fF", mp.group("r"), ln.n,
                                            off + mp.start("r")),
                         Fig(sec, f"{k} input C {mp.group('p')}", "fall fF", mp.group("f"), ln.n, off + mp.start("f"))))
            off += len(item) + 2
        P.caps.append({"k": k, "pins": pins,
                       "leak": Fig(sec, f"{k} leakage average", "nW", mc.group("lk"), ln.n, pos + mc.start("lk"))})
        pos += len(part) + 3


def _dly(P, sec_t):
    head, hl, lines = sec_t
    sec = S_DLY
    m = _need(RE_DLYHEAD.fullmatch(head), sec, hl, "the heading")
    P.dly_net = m.group("net")
    P.dly_def = {k: Fig(sec, "heading", k, m.group(k), hl.n, 3 + m.start(k)) for k in ("cl", "ramp", "r")}
    bl = _blocks(lines)
    if [b[0] for b in bl] != ["table"]:
        raise PageError(f"{sec}: expected one table")
    t = Table(bl[0][1], sec)
    mh = re.fullmatch(r"(\S+) from→to", t.header[0])
    if not mh:
        raise PageError(f"{sec}: first column must be `<inputs> from→to`")
    P.dly_inputs = mh.group(1)
    cols = []
    for h in t.header[1:]:
        mm = re.fullmatch(r"(\w+) edge", h)
        if mm:
            cols.append((mm.group(1), "edge"))
            continue
        mm = re.fullmatch(r"(\w+) (\S+) ps", h)
        if not mm:
            raise PageError(f"{sec}: column {h!r} not understood")
        cols.append((mm.group(1), mm.group(2)))
    P.dly_cols = cols
    P.dly_rows = []
    for ln, cells in t.rows:
        tr = cells[0][0]
        mt = _need(RE_TRANSROW.fullmatch(tr), sec, ln, f"transition {tr!r}")
        row = {"from": mt.group("a"), "to": mt.group("b"), "label": tr, "vals": {}}
        for (o, k), (txt, off) in zip(cols, cells[1:]):
            row["vals"][(o, k)] = Fig(sec, tr, f"{o} {k}" + ("" if k == "edge" else " ps"), txt, ln.n, off)
        P.dly_rows.append(row)


def _compare(P, sec_t):
    head, hl, lines = sec_t
    G = {"heading": head, "line": hl.n}
    if head == "Side by side with the kit":
        if len(lines) != 1:
            raise PageError(f"{head}: expected one line")
        m = _need(RE_NOPEER.fullmatch(lines[0].text), head, lines[0], "the no-peer line")
        G.update({"lib": None, "name": None, "rows": [], "nofig": None, "notat": None})
        return G
    m = _need(RE_CMPHEAD.fullmatch(head), head, hl, "the comparison heading")
    G.update({"name": m.group("name"), "lib": m.group("lib")})
    bl = _blocks(lines)
    if not bl or bl[0][0] != "text":
        raise PageError(f"{head}: no description line")
    ln = bl[0][1]
    ms = RE_CMPSIM.fullmatch(ln.text)
    ml = RE_CMPLIB.fullmatch(ln.text)
    if ms:
        G["sim"] = True
        G["ours_net"] = ms.group("ours")
        if ms.group("lib") != G["lib"]:
            raise PageError(f"{head}: line {ln.n + 1}: library {ms.group('lib')} differs from the heading's")
        G["slew"] = _fig(head, "description", "pin slew ps", ln, ms, "slew")
        G["other"] = _fig(head, "description", "other outputs fF", ln, ms, "other")
    elif ml:
        G["sim"] = False
        if ml.group("lib") != G["lib"] or ml.group("lib2") != G["lib"]:
            raise PageError(f"{head}: line {ln.n + 1}: library differs from the heading's")
        G["slew"] = _fig(head, "description", "pin slew ps", ln, ml, "slew")
    else:
        raise PageError(f"{head}: line {ln.n + 1}: description not understood: {ln.text[:100]!r}")
    G["rows"], G["cols"], G["nofig"], G["notat"] = [], [], None, None
    rest = bl[1:]
    if rest and rest[0][0] == "text":
        m = _need(RE_NOFIG.fullmatch(rest[0][1].text), head, rest[0][1], "`No figures: ...`")
        G["nofig"] = m.group("what")
        if len(rest) != 1:
            raise PageError(f"{head}: text after `No figures`")
        return G
    if not rest or rest[0][0] != "table":
        raise PageError(f"{head}: no table")
    t = Table(rest[0][1], head)
    if t.header[0] != "figure" or (len(t.header) - 1) % 3:
        raise PageError(f"{head}: table header {t.header} not `figure | K ours | K lib | ours/lib ...`")
    for c in range(1, len(t.header), 3):
        h = t.header[c:c + 3]
        mk = re.fullmatch(r"(\S+) ours", h[0])
        if not mk or h[1] != f"{mk.group(1)} {G['lib']}" or h[2] != f"ours/{G['lib']}":
            raise PageError(f"{head}: columns {h} not `K ours | K {G['lib']} | ours/{G['lib']}`")
        G["cols"].append(mk.group(1))
    for ln, cells in t.rows:
        fig = cells[0][0]
        vals = {}
        for n, k in enumerate(G["cols"]):
            trio = cells[1 + 3 * n:4 + 3 * n]
            vals[k] = {w: Fig(head, fig, f"{k} {w}", txt, ln.n, off) for w, (txt, off) in zip(("ours", "peer", "ratio"), trio)}
        G["rows"].append((fig, vals))
    for b in rest[1:]:
        if b[0] != "text" or G["notat"] is not None:
            raise PageError(f"{head}: unexpected content after the table")
        m = _need(RE_NOTAT.fullmatch(b[1].text), head, b[1], "`Not at ...`")
        G["notat"] = m.group("what")
    return G


# ---------------------------------------------------------------- physical pages
RE_PHEAD = re.compile(r"Generated by `make lib` \(docs/datasheet_phys\.sh\) from (?P<src>\S+) of the sources committed "
                      r"with it \(signoff/physcheck\.sh; models (?P<models>\S+), (?P<ng>\S+)\)\.")
RE_PSIZE = re.compile(rf"(?P<w>{NUM}) x (?P<h>{NUM}) um = (?P<a>{NUM}) um², (?P<n>{NUM}) sites? of (?P<sw>{NUM}) um "
                      rf"\(from its GDS boundary\)\. Drawn n-well (?P<na>{NUM}) um², perimeter (?P<np>{NUM}) um\.")
RE_PKIND = re.compile(r"Registry kind `(?P<kind>\w+)`: a physical cell \(no logic, no Liberty function, no signal pin\)\.")
RE_PPINS = re.compile(r"Pins: (?P<pins>[\w, ]+) \(supply and body, as every cell of the library\); (?P<ties>.+)")


def read_kind(text):
    """'logic' or 'phys' from the page's generation line."""
    if "\nGenerated by `make lib` (docs/datasheet_phys.sh) " in text:
        return "phys"
    if "\nGenerated by `make lib` (docs/datasheet.sh) " in text:
        return "logic"
    raise PageError("no `Generated by `make lib` (docs/datasheet.sh` / `datasheet_phys.sh)` line: not a datasheet page")


class PhysPage:
    pass


def read_phys(text, name="page"):
    """A physical cell's page: the figures this checker checks (what it is, pins and ties, size, n-well) are
    read; the DC-test table is read row by row (its rows are reported as not re-measured, see README)."""
    title, head, secs = split_sections(text)
    P = PhysPage()
    P.name, P.cell, P.text = name, title, text
    if len(head) != 1:
        raise PageError("header: expected one line")
    m = _need(RE_PHEAD.fullmatch(head[0].text), "header", head[0], "the generation line")
    P.models = m.group("models")
    names = [h for h, _, _ in secs]
    want = ["What it is", "Size", "Stated DC test", "Limits and their reasons"]
    if names[:4] != want:
        raise PageError(f"sections {names[:4]} differ from {want}")
    body = {h: ls for h, _, ls in secs}
    w = body["What it is"]
    if len(w) != 3:
        raise PageError("What it is: expected three lines")
    P.descr = w[0].text
    P.kind = _need(RE_PKIND.fullmatch(w[1].text), "What it is", w[1], "the kind").group("kind")
    mp = _need(RE_PPINS.fullmatch(w[2].text), "What it is", w[2], "the pins")
    P.pins = mp.group("pins").split(", ")
    P.ties_text = mp.group("ties")
    s = body["Size"]
    if len(s) != 1:
        raise PageError("Size: expected one line")
    m = _need(RE_PSIZE.fullmatch(s[0].text), "Size", s[0], "the size")
    P.size = {k: _fig("Size", "size", k, s[0], m, k) for k in ("w", "h", "a", "n", "sw", "na", "np")}
    bl = _blocks(body["Stated DC test"])
    tabs = [b for b in bl if b[0] == "table"]
    if len(tabs) != 1:
        raise PageError("Stated DC test: expected one table")
    t = Table(tabs[0][1], "Stated DC test")
    if t.header != ["test", "limit", "measured", "result"]:
        raise PageError(f"Stated DC test: header {t.header}")
    P.dc_rows = [{"test": c[0][0], "limit": c[1][0], "measured": c[2][0], "result": c[3][0], "line": ln.n}
                 for ln, c in t.rows]
    return P
