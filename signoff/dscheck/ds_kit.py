"""ds_kit: the project's registry, our LEF and hand schematics, and the kit's files (hd netlists, hd / hs Liberty,
hd LEF) as the datasheet checker reads them.

Own code: registry through `tclsh scripts/registry.tcl` (json, get ... peer), an own Tcl-list reader for the
`peer` key, an own LEF reader (SITE and MACRO SIZE), an own SPICE reader of the hand schematics, the kit cells'
Liberty groups cut out of the kit files and read with libcheck's Liberty reader (lc_liberty), own bilinear
interpolation with clamping.
"""
import json
import os
import re
import subprocess

import lc_bench
import lc_liberty as L

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")


class KitError(Exception):
    """A file or key the checker needs is missing or unreadable (exit 2)."""


# ---------------------------------------------------------------- registry
def registry(root):
    """scripts/registry.tcl json -> dict (cells, corners in the table's order)."""
    try:
        out = subprocess.run(["tclsh", os.path.join(root, "scripts", "registry.tcl"), "json"], capture_output=True,
                             text=True, check=True).stdout
        reg = json.loads(out)
        order = subprocess.run(["tclsh", os.path.join(root, "scripts", "registry.tcl"), "corners"],
                               capture_output=True, text=True, check=True).stdout.split()
    except (subprocess.CalledProcessError, ValueError, OSError) as e:
        raise KitError(f"registry: {e}")
    reg["corner_order"] = order
    return reg


def peer_groups(root, cell):
    """The cell's `peer` key: {'hd': [[(kitcell, {ourpin: kitpin})...], ...], 'hs': [...]} (registry order)."""
    try:
        txt = subprocess.run(["tclsh", os.path.join(root, "scripts", "registry.tcl"), "get", cell, "peer"],
                             capture_output=True, text=True, check=True).stdout
    except (subprocess.CalledProcessError, OSError) as e:
        raise KitError(f"registry get {cell} peer: {e}")
    top = tcl_list(txt)
    if len(top) % 2:
        raise KitError(f"{cell}: peer is not a key/value list: {txt!r}")
    out = {}
    for lib, groups in zip(top[::2], top[1::2]):
        gl = []
        for g in tcl_list(groups):
            items = tcl_list(g)
            if len(items) % 2:
                raise KitError(f"{cell}: peer group {g!r} is not kit-cell/pin-map pairs")
            grp = []
            for kc, mp in zip(items[::2], items[1::2]):
                m = tcl_list(mp)
                if len(m) % 2:
                    raise KitError(f"{cell}: pin map {mp!r} of {kc}")
                grp.append((kc, dict(zip(m[::2], m[1::2]))))
            gl.append(grp)
        out[lib] = gl
    return out


def tcl_list(s):
    """Elements of a Tcl list (braces and bare words; the registry writes nothing else)."""
    out, i, n = [], 0, len(s)
    while i < n:
        while i < n and s[i].isspace():
            i += 1
        if i >= n:
            break
        if s[i] == "{":
            depth, j = 1, i + 1
            while j < n and depth:
                depth += {"{": 1, "}": -1}.get(s[j], 0)
                j += 1
            if depth:
                raise KitError(f"unbalanced braces in {s!r}")
            out.append(s[i + 1:j - 1])
            i = j
        elif s[i] == '"':
            j = s.index('"', i + 1)
            out.append(s[i + 1:j])
            i = j + 1
        else:
            j = i
            while j < n and not s[j].isspace():
                j += 1
            out.append(s[i:j])
            i = j
    return out


# ---------------------------------------------------------------- LEF
def lef_sizes(path):
    """({site: (w, h)}, {macro: (w, h, [sites])}) from a LEF file (own reader)."""
    try:
        with open(path) as f:
            t = f.read()
    except OSError as e:
        raise KitError(f"LEF {path}: {e}")
    sites, macros = {}, {}
    for m in re.finditer(r"^\s*SITE\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", t, re.S | re.M):
        s = re.search(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(2))
        if s:
            sites[m.group(1)] = (float(s.group(1)), float(s.group(2)))
    for m in re.finditer(r"^\s*MACRO\s+(\S+)\s*\n(.*?)^\s*END\s+\1\b", t, re.S | re.M):
        s = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", m.group(2), re.M)
        st = re.findall(r"^\s*SITE\s+(\S+)\s*;", m.group(2), re.M)
        if s:
            macros[m.group(1)] = (float(s.group(1)), float(s.group(2)), st)
    return sites, macros


# ---------------------------------------------------------------- hand schematic
def schematic(path, cell):
    """{'pins': [subckt pins], 'devs': [(name, 'nfet'|'pfet', w_um, l_um, [d, g, s, b])]} (own reader)."""
    try:
        with open(path) as f:
            lines = lc_bench._join_continuations(f.read())
    except OSError as e:
        raise KitError(f"schematic {path}: {e}")
    pins, devs, inside = None, [], False
    for l in lines:
        t = l.split("*", 1)[0].split() if not l.lstrip().startswith("*") else []
        if not t:
            continue
        if t[0].lower() == ".subckt":
            inside = t[1] == cell
            if inside:
                pins = [p for p in t[2:] if "=" not in p]
            continue
        if t[0].lower() == ".ends":
            inside = False
            continue
        if inside and t[0][0] in "XxMm":
            model = next((x for x in t if x.startswith("sky130_fd_pr__")), None)
            if model is None:
                continue
            ty = "nfet" if "nfet" in model else "pfet" if "pfet" in model else None
            if ty is None:
                continue
            par = dict(x.split("=", 1) for x in t if "=" in x)
            devs.append((t[0][1:], ty, lc_bench._spice_num(par["w"]), lc_bench._spice_num(par["l"]), t[1:5]))
    if pins is None:
        raise KitError(f"{path}: no .subckt {cell}")
    return {"pins": pins, "devs": devs}


# ---------------------------------------------------------------- kit Liberty cells
_LIBTEXT = {}


def kit_cell(libpath, name):
    """(cell Group, units) of kit cell `name` cut out of a kit Liberty (the library's unit attributes kept)."""
    if libpath not in _LIBTEXT:
        try:
            with open(libpath) as f:
                _LIBTEXT[libpath] = f.read()
        except OSError as e:
            raise KitError(f"kit Liberty {libpath}: {e}")
    t = _LIBTEXT[libpath]
    m = re.search(r'\n\s*cell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', t)
    if not m:
        raise KitError(f"cell {name} not in {libpath}")
    depth, j = 0, m.end() - 1
    while True:
        c = t[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if not depth:
                break
        j += 1
    head = t[:t.find("{") + 1]
    keep = [a for a in re.findall(r"^\s*(?:time_unit|voltage_unit|leakage_power_unit|capacitive_load_unit)\b[^\n]*",
                                  t[:200000], re.M)]
    tpls = re.findall(r"^\s*(?:lu_table_template|power_lut_template)\s*\([^)]*\)\s*\{[^}]*\}", t[:2000000], re.M)
    text = head + "\n" + "\n".join(keep + tpls) + "\n" + t[m.start():j + 1] + "\n}\n"
    try:
        _, lib = L.parse(text)
    except L.LibError as e:
        raise KitError(f"{name} in {libpath}: {e}")
    cell = lib.groups("cell")[0]
    units = {"time": L.unit_scale(lib.attr("time_unit", ""), "s"),
             "leak": L.unit_scale(lib.attr("leakage_power_unit", ""), "W"),
             "cap": L.cap_unit_scale(lib.attrs("capacitive_load_unit")[0].values)
             if lib.attrs("capacitive_load_unit") else None}
    if None in units.values():
        raise KitError(f"{libpath}: units not readable ({units})")
    units["templates"] = {g.name: g for g in lib.groups() if g.kind in ("lu_table_template", "power_lut_template")}
    return cell, units


def _index(grp, units, k):
    a = grp.attrs(f"index_{k}")
    if not a:
        tpl = units["templates"].get(grp.name)
        a = tpl.attrs(f"index_{k}") if tpl is not None else []
    if not a:
        raise KitError(f"{grp.kind} ({grp.name}): no index_{k}")
    return L.numlist(a[0].value)


def table_at(grp, units, slew_s, load_f):
    """Value (library units) of a kit 2-D table at slew (s) and load (F), bilinear, each index clamped to its
    range (the comparison's definition: interpolated at the pin slew; our points lie inside the kit's ranges)."""
    tpl = units["templates"].get(grp.name)
    v1 = tpl.attr("variable_1") if tpl is not None else "input_net_transition"
    xs = [x * units["time"] for x in _index(grp, units, 1)]
    ys = [y * units["cap"] for y in _index(grp, units, 2)]
    rows = [L.numlist(r) for r in grp.attrs("values")[0].values]
    if v1 != "input_net_transition":
        raise KitError(f"{grp.kind} ({grp.name}): variable_1 {v1} (input_net_transition expected)")
    return _bilinear(xs, ys, rows, slew_s, load_f)


def _bilinear(xs, ys, rows, x, y):
    def cell(v, g):
        v = min(max(v, g[0]), g[-1])
        k = 0
        while k < len(g) - 2 and v > g[k + 1]:
            k += 1
        return k, (v - g[k]) / (g[k + 1] - g[k])
    i, fx = cell(x, xs)
    j, fy = cell(y, ys)
    return ((1 - fx) * (1 - fy) * rows[i][j] + fx * (1 - fy) * rows[i + 1][j] +
            (1 - fx) * fy * rows[i][j + 1] + fx * fy * rows[i + 1][j + 1])


def lib_peer_figures(libpath, group, slew_s, loads_f):
    """hs column from the kit Liberty (definition: compare_hd.tcl): area = sum of the cells' `area`; leakage
    average = sum of their cell_leakage_power (W); delay worst arc @L = the largest cell_rise / cell_fall of any
    combinational timing group of the cells at (slew, L) (s)."""
    area, leak, worst = 0.0, 0.0, {L_: 0.0 for L_ in loads_f}
    for kc, _ in group:
        c, u = kit_cell(libpath, kc)
        area += L.num(c.attr("area"), "area")
        leak += L.num(c.attr("cell_leakage_power"), "cell_leakage_power") * u["leak"]
        for p in c.groups("pin"):
            for tg in p.groups("timing"):
                if tg.attr("timing_type", "combinational") not in ("", "combinational"):
                    continue
                for tn in ("cell_rise", "cell_fall"):
                    for g in tg.groups(tn):
                        for L_ in loads_f:
                            worst[L_] = max(worst[L_], table_at(g, u, slew_s, L_) * u["time"])
    return {"area": area, "leak": leak, "worst": worst}


# ---------------------------------------------------------------- hd peer groups
class MappedExpr:
    """A kit Boolean expression evaluated on our pin values (kit pin -> our pin by the peer's map)."""

    def __init__(self, text, kit2ours):
        self.text = text
        self.e = L.Expr(text)
        self.k2o = kit2ours
        miss = [n for n in self.e.names if n not in kit2ours]
        if miss:
            raise KitError(f"kit expression {text!r}: pins {miss} not in the peer's pin map")

    def eval(self, env):
        return self.e.eval({k: env[o] for k, o in self.k2o.items() if o in env})


class PeerCell:
    """A group of kit cells standing beside one of ours, as one cell with our pin names (M.Cell's interface
    where the checker uses it: name, ins, outs, func, tristate, vectors(), bits())."""

    def __init__(self, name, ins, outs, func, tristate, kits):
        self.name, self.ins, self.outs, self.func, self.tristate, self.kits = name, ins, outs, func, tristate, kits

    def vectors(self):
        import itertools
        return [dict(zip(self.ins, v)) for v in itertools.product((0, 1), repeat=len(self.ins))]

    def bits(self, vec):
        return "".join(str(vec[p]) for p in self.ins)


def hd_peer(kit_spice, kit_lib, our_ins, group, name, folder):
    """(PeerCell, netlist path) of an hd group: the kit cells' subckts copied from the kit netlist into a file of
    the run folder, wrapped in subckt `name` with ports (our inputs, supplies, our outputs); functions and
    three_state from the kit Liberty, mapped to our pin names."""
    with open(kit_spice) as f:
        src = f.read()
    defs, xs, ins, outs, func, ts, kits = [], [], [], [], {}, {}, []
    for kc, mp in group:
        m = re.search(r"^\.subckt\s+" + re.escape(kc) + r"\s+([^\n]*)\n(.*?)^\.ends", src, re.S | re.M | re.I)
        if not m:
            raise KitError(f"{kc} not in {kit_spice}")
        defs.append(m.group(0))
        kits.append(kc)
        k2o = {kp: op for op, kp in mp.items()}
        conn = []
        for p in m.group(1).split():
            if p in SUPPLIES:
                conn.append(p)
            elif p in k2o:
                conn.append(k2o[p])
            else:
                raise KitError(f"{kc} pin {p} not mapped by the peer of {name}")
        xs.append(f"X{kc} {' '.join(conn)} {kc}")
        kcell, _ = kit_cell(kit_lib, kc)
        pins = {p.name: p for p in kcell.groups("pin")}
        for op, kp in mp.items():
            if op in our_ins:
                if op not in ins:
                    ins.append(op)
                continue
            if kp not in pins or not pins[kp].attr("function"):
                raise KitError(f"kit pin {kc}/{kp} has no function")
            outs.append(op)
            func[op] = MappedExpr(pins[kp].attr("function"), k2o)
            if pins[kp].attr("three_state"):
                ts[op] = MappedExpr(pins[kp].attr("three_state"), k2o)
    ins = [p for p in our_ins if p in ins]
    text = "\n".join([f"* {name}: kit cells {' + '.join(kits)} copied from {kit_spice} (comparison bench only)"] + defs +
                     [f".subckt {name} {' '.join(ins + list(SUPPLIES) + outs)}"] + xs + [".ends"]) + "\n"
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.spice")
    tmp = f"{path}.{os.getpid()}.tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)
    return PeerCell(name, ins, outs, func, ts, kits), path
