"""lc_sim: ngspice decks, runs, measurements, slew targeting and the result cache of the Liberty checker.

Own code. SI units throughout (s, F, V, A, C, J, W).

A *point* is one bench setting: one cell, one switching input pin, the side inputs' values, the target
pin slew (library transition value, in s) and the load on every output (F). It is measured by two copies,
one per edge of the switching pin, each starting from its DC operating point, edge at T1, in an energy
window of W seconds.

Drive (docs/liberty_bench.md, `cell_cext C input_slew_ns S`): the switching pin is the output of library
inverter C whose input is an ideal linear ramp of 20-80 % time S (0-100 % in S/0.6), the complement of the
wanted pin edge; the knob is an extra capacitor on C's output. Slew targeting per point and edge: run 1
(calibration: one copy with both edges, dense steps over the pin edge only) simulates the knob values 0 and
target/CEXT_SLOPE; a linear secant gives the next value; run 2 measures it. A result whose pin slew is
within SLEW_TOL of the target is moved to the exact target with the slope d(quantity)/d(pin slew) to the
nearest other measurement; else the secant repeats (at most MAX_RUNS runs per point). A target faster than
the driver with no extra capacitor is measured with none ('floored'). Pin-capacitance match copies and
their references are measured as they are, at their own extra capacitor ('fixed').
"""
import concurrent.futures as cf
import hashlib
import json
import os
import subprocess
import threading
import time

import lc_bench
import lc_wave as W

SIM_VERSION = "lc-sim-5"      # part of every cache key, with the source hash of the simulation modules
T1 = 0.2e-9                   # first edge (s)
TMAX_QUIET = 20e-12           # max step outside the dense regions of a measurement deck (s)
TMAX_QUIET_CAL = 100e-12      # ... of a calibration deck (s)
SLEW_TOL = 0.01               # accepted pin-slew error before the slope correction (fraction)
MAX_RUNS = 5                  # ngspice runs per point at most (1 calibration + 4 measurement)
DRIVER_DELAY = 0.5e-9         # drive by a cell: extra time allowed for the driver's delay (s)
SMALL_STAGE = 24              # a measurement stage of at most this many copies runs as one deck
DECK_COPIES = 40              # a slew class of more copies is split into decks of at most this many (every
                              # copy of a deck follows the union of their time steps: 154 copies in one deck
                              # took 2.3 s each, 40 took 0.9-1.5 s; and two cores get work)
CEXT_SLOPE = 7e3              # cell_cext: pin-slew growth per extra capacitance for the 2nd calibration
                              # value (s/F; inv_1 driving XOR-XNOR/inv pins measured 4.6e3..1e4)
KEEP_RAW = bool(os.environ.get("LIBCHECK_KEEP_RAW"))   # keep ngspice raw files (debugging)
SETTLE_OUT = 0.02             # at the window end every output is within 2 % of VDD of a rail
SETTLE_PIN = 0.01             # ... and the switching pin within 1 % of VDD of its rail
PULL_R = 1e6                  # DC map of driven / undriven outputs: every output pulled through 1 Mohm to
                              # VGND, and in a second copy to VDD (the checker's own choice, not the bench's)
DC_MODES = ("open", "pull_dn", "pull_up", "hold_lo", "hold_hi")


class SimError(Exception):
    """ngspice failed or a run could not be measured (checker exit 2)."""


# ---------------------------------------------------------------- step settings
def comb_times(t0, length, slew, scale, stage):
    """Breakpoint times after an edge at t0 over `length` seconds, for a deck of copies with this target
    slew. The spacing starts at the slew's own value and grows with the time since the edge (an event late
    after the edge is a slow one): measurement max(8 % of the slew, 4 ps, tau/40) up to 16 ps;
    calibration (pin edge only) max(slew/12, 1 ps, tau/20). ngspice cuts its step after every
    breakpoint, so the largest step in a comb is ~0.4 x its spacing."""
    if stage == "cal":
        h0, grow, hmax = max(slew / 12, 1e-12), 20.0, 1.0
    else:
        h0, grow, hmax = min(max(0.08 * slew, 4e-12), 16e-12), 40.0, 16e-12
    out, tau = [t0], 0.0
    while tau < length:
        tau += max(h0, min(tau / grow, hmax)) * scale
        out.append(t0 + tau)
    return out


# ---------------------------------------------------------------- points
class Point:
    """One simulated bench copy (see module doc)."""

    def __init__(self, cell, pin, side, slew, loads, purpose, cext=0.0):
        self.cell, self.pin, self.slew, self.purpose = cell, pin, slew, purpose
        self.side = tuple(sorted(side.items()))
        self.loads = tuple(sorted(loads.items()))
        self.cext = cext          # fixed extra capacitor on the driver output (F; pin-capacitance copies)

    def ident(self):
        return (self.cell, self.pin, self.side, round(self.slew * 1e15), tuple((o, round(c * 1e21)) for o, c in self.loads),
                self.purpose, round(self.cext * 1e21))

    def __repr__(self):
        side = ",".join(f"{p}={v}" for p, v in self.side)
        loads = ",".join(f"{o}={c * 1e15:.4g}fF" for o, c in self.loads)
        extra = f" extra {self.cext * 1e15:.4g}fF" if self.cext else ""
        return f"{self.cell}:{self.pin}[{side}] slew {self.slew * 1e12:.4g}ps loads {loads}{extra}"


# ---------------------------------------------------------------- three-state outputs
DRIVEN = {}     # cell -> {input bits: {output: 1 | 0 | 'Z' (undriven) | None (neither)}}; the checker's DC map


def edge_setup(cell, side, pin, edge):
    """{output: setup} of a copy in which `pin` makes edge 'r'/'f' with the other inputs at `side` (dict), from
    the DC map (contract, Three-state outputs): ('drv',) driven before and after; ('en', V) undriven before,
    driven to V after; ('dis', V) driven to V before, undriven after; ('idle',) undriven before and after.
    A cell without a map (or an output that is neither driven nor undriven: a failing DC check) is 'drv'."""
    ins, outs = CELLPINS[cell]
    before = dict(side)
    before[pin] = 0 if edge == "r" else 1
    after = dict(before)
    after[pin] = 1 - before[pin]
    m = DRIVEN.get(cell, {})
    db = m.get("".join(str(before[p]) for p in ins), {})
    da = m.get("".join(str(after[p]) for p in ins), {})
    out = {}
    for o in outs:
        zb, za = db.get(o) == "Z", da.get(o) == "Z"
        if zb and za:
            out[o] = ("idle",)
        elif zb:
            out[o] = ("en", da.get(o))
        elif za:
            out[o] = ("dis", db.get(o))
        else:
            out[o] = ("drv",)
    return out


def setups(point, edge):
    """Output setups of a bench copy of `point` (none for reference and DC copies)."""
    if point.purpose not in ("t", "capm"):
        return {}
    return edge_setup(point.cell, dict(point.side), point.pin, edge)


# ---------------------------------------------------------------- context shared by all runs
class Context:
    """Everything a run needs: bench, netlists, Liberty thresholds, run folder, parallel jobs, step scale."""

    def __init__(self, bench, netlists, drivers, thr, folder, jobs, step_scale, log):
        self.bench, self.nets, self.drivers, self.thr = bench, netlists, drivers, thr
        self.folder, self.jobs, self.step_scale, self.log = folder, jobs, step_scale, log
        self.runs = 0
        self.copies = 0
        os.makedirs(os.path.join(folder, "cache"), exist_ok=True)
        os.makedirs(os.path.join(folder, "decks"), exist_ok=True)
        _atomic_write(os.path.join(folder, ".spiceinit"), spiceinit_text())
        self.includes = []
        for name, net in sorted(netlists.items()):
            p = os.path.join(folder, "decks", f"{name}.{net.hash}.spice")
            if not os.path.exists(p):
                _atomic_write(p, net.text)
            self.includes.append(p)

    def key(self, point):
        """Cache key: code, bench, the netlists the point uses (its cell's, the driver and holder cells'; so a
        run on some cells shares results with a run on all), thresholds, step scale, the point and the output
        setups of its two copies (from the DC map: an enabled, disabled or idle output is set up differently)."""
        nets = sorted((n, self.nets[n].hash) for n in self.nets if n == point.cell or n in self.drivers)
        su = [sorted(setups(point, e).items()) for e in "rf"]
        return json.dumps([SIM_VERSION, CODE_HASH, self.bench.key(), nets, self.thr, self.step_scale,
                           point.ident(), su])


def _code_hash():
    """Hash of the modules that make decks and measurements: a code change never reuses old results."""
    h = hashlib.sha256()
    for m in ("lc_sim.py", "lc_wave.py", "lc_bench.py"):
        with open(os.path.join(os.path.dirname(os.path.abspath(__file__)), m), "rb") as f:
            h.update(f.read())
    return h.hexdigest()[:12]


CODE_HASH = _code_hash()


def spiceinit_text():
    """One ngspice thread, plus the kit's own ngspice init lines (BSIM compatibility, no model check)."""
    lines = ["set num_threads=1"]
    kit_init = os.path.join(os.environ.get("PDKPATH", ""), "libs.tech", "ngspice", "spinit")
    if os.path.isfile(kit_init):
        with open(kit_init) as f:
            lines += [l.strip() for l in f if l.strip().startswith("set ")]
    return "\n".join(lines) + "\n"


def _private(path):
    """A name of its own for this process and thread: two checkers on one run folder (a second test run)
    never write or read each other's half-written files."""
    return f"{path}.{os.getpid()}.{threading.get_ident()}"


def _atomic_write(path, text):
    tmp = _private(path) + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, path)


# ---------------------------------------------------------------- cache
def cache_get(ctx, point):
    p = os.path.join(ctx.folder, "cache", hashlib.sha256(ctx.key(point).encode()).hexdigest()[:32] + ".json")
    if os.path.isfile(p):
        with open(p) as f:
            d = json.load(f)
        if d.get("key") == ctx.key(point):
            return d["result"]
    return None


def cache_put(ctx, point, result):
    p = os.path.join(ctx.folder, "cache", hashlib.sha256(ctx.key(point).encode()).hexdigest()[:32] + ".json")
    _atomic_write(p, json.dumps({"key": ctx.key(point), "result": result}))


# ---------------------------------------------------------------- deck writing
def _supply_nodes(vdd_node):
    return {"VPWR": vdd_node, "VPB": vdd_node, "VGND": "0", "VNB": "0"}


def _driver_lines(ctx, k, pin, wave, static_level, cext):
    """Lines that drive cell pin node p_<pin>_<k> through sense source Vi_<pin>_<k>.
    wave: (t, v) list of the WANTED pin level (0..VDD) for a switching pin, else None and static_level;
    cext: extra capacitor (F) on the driver output."""
    b = ctx.bench
    s, r, p = f"s_{pin}_{k}", f"r_{pin}_{k}", f"p_{pin}_{k}"
    out = []
    if wave is not None:
        par = b.drive[1]        # cell_cext: the complement ramp into library inverter `par`, its output is the pin
        comp = [(t, b.vdd - v) for t, v in wave]
        out += [f"Vs_{pin}_{k} {s} 0 {lc_bench.pwl(comp)}", _inv(ctx, par, f"d_{pin}_{k}", s, r, k)]
        if cext > 0:
            out.append(f"Cx_{pin}_{k} {r} 0 {cext:.6g}")
    else:
        kind, par = b.hold
        lvl = b.vdd if static_level else 0.0
        if kind == "r":
            out += [f"Vs_{pin}_{k} {s} 0 {lvl:g}", f"Rs_{pin}_{k} {s} {r} {par:g}"]
        else:   # cell: inverter `par` with its input at the opposite rail
            out += [f"Vs_{pin}_{k} {s} 0 {b.vdd - lvl:g}", _inv(ctx, par, f"h_{pin}_{k}", s, r, k)]
    out.append(f"Vi_{pin}_{k} {r} {p} 0")
    return out


def _inv(ctx, cell, name, a, y, k):
    """Instance of library inverter `cell` (input node a, output node y) on the driver supply of copy k."""
    net = ctx.nets[cell]
    ipin, opin = ctx.drivers[cell]
    nodes = {"VPWR": f"vdrv_{k}", "VPB": f"vdrv_{k}", "VGND": "0", "VNB": "0", ipin: a, opin: y}
    return lc_bench.instance(name, net, nodes)


def _copy_lines(ctx, k, point, cellpins, wave, cext, edge):
    """One bench copy: supply, cell instance (or the reference capacitor of a `ref` copy), drivers and
    holds, output loads; three-state outputs per their setup for this edge (contract, Three-state outputs):
    enabled: `.ic` at the rail opposite the level it is driven to; disabled from V: the pull resistor to the
    opposite rail (VGND, or a DC source at VDD of its own, not counted) and a 0 V sense source between the
    cell's pin and the net (load and resistor on the net side); idle: `.ic` at ic_vdd x VDD."""
    b = ctx.bench
    ins, outs = cellpins
    su = setups(point, edge)
    lines = [f"* copy {k}: {point!r} edge {edge} setups {su}", f"Vdd_{k} vdd_{k} 0 {b.vdd:g}"]
    lines.append(f"Vdrv_{k} vdrv_{k} 0 {b.vdd:g}")
    side = dict(point.side)
    loads = dict(point.loads)
    for p in ins:
        lines += _driver_lines(ctx, k, p, wave if p == point.pin else None, side.get(p, 0), cext)
    extra_saves = []
    if point.purpose == "ref":
        lines.append(f"Cref_{k} p_{point.pin}_{k} 0 {loads[point.pin]:.6g}")
    else:
        nodes = _supply_nodes(f"vdd_{k}")
        nodes.update({p: f"p_{p}_{k}" for p in ins})
        for o in outs:
            nodes[o] = f"o_{o}_{k}"
            lines.append(f"Cl_{o}_{k} o_{o}_{k} 0 {loads.get(o, 0.0):.6g}")
            s = su.get(o, ("drv",))
            if s[0] in ("en", "dis", "idle"):
                ts = b.need_ts(f"{point.cell}/{o} is undriven in a bench copy")
            if s[0] == "en":
                lines.append(f".ic v(o_{o}_{k})={0.0 if s[1] == 1 else b.vdd:g}")
            elif s[0] == "idle":
                lines.append(f".ic v(o_{o}_{k})={ts.idle_frac * b.vdd:g}")
            elif s[0] == "dis":
                nodes[o] = f"c_{o}_{k}"
                lines.append(f"Vo_{o}_{k} c_{o}_{k} o_{o}_{k} 0")
                if s[1] == 1:
                    lines.append(f"Rp_{o}_{k} o_{o}_{k} 0 {ts.pull_r:g}")
                else:
                    lines += [f"Vpu_{o}_{k} pu_{o}_{k} 0 {b.vdd:g}", f"Rp_{o}_{k} o_{o}_{k} pu_{o}_{k} {ts.pull_r:g}"]
                extra_saves.append(f"i(vo_{o}_{k})")
        lines.append(lc_bench.instance(f"c_{k}", ctx.nets[point.cell], nodes))
    saves = [f"v(p_{p}_{k})" for p in ins] + [f"v(o_{o}_{k})" for o in outs] + [f"i(vdd_{k})"] + \
        [f"i(vi_{p}_{k})" for p in ins] + extra_saves
    return lines, saves


def _wave(vdd, edge, t0, ramp, t2=None):
    """Wanted pin level: from the DC level, a ramp over `ramp` seconds at t0; edge 'rf' (calibration):
    rise at t0, fall at t2."""
    if edge == "rf":
        return [(0.0, 0.0), (t0, 0.0), (t0 + ramp, vdd), (t2, vdd), (t2 + ramp, 0.0)]
    v0, v1 = (0.0, vdd) if edge == "r" else (vdd, 0.0)
    return [(0.0, v0), (t0, v0), (t0 + ramp, v1)]


def _ramp(ctx, pt, x):
    """Source ramp duration (0-100 %, s) into the driver: the bench's 20-80 % time / 0.6 (any knob x)."""
    return ctx.bench.drive_slew / 0.6


def _copies(ctx, job, stage):
    """Deck copies of a job (point, cellpins, knob rise, knob fall): measurement, one copy per edge, each
    starting from its DC operating point; calibration (same knob for both edges), one copy with both edges.
    Items: (point, cellpins, edge 'r'/'f'/'rf', ramp, extra capacitor)."""
    pt, cp, xr, xf = job
    if stage == "cal" and xr == xf and setups(pt, "r") == setups(pt, "f"):
        return [(pt, cp, "rf", _ramp(ctx, pt, xr), xr)]
    return [(pt, cp, e, _ramp(ctx, pt, x), x) for e, x in (("r", xr), ("f", xf))]


# ---------------------------------------------------------------- transient runs
def run_transient(ctx, jobs, tag, dense, stage, dc_items=()):
    """jobs: list of (point, cellpins, knob rise, knob fall); dense: {slew_fs: D} seconds per slew class;
    dc_items: [(cell, vector)] static copies, input sources through LEAK_R, read at t = 0 (the initial operating
    point). One deck, one copy per edge (each from its DC operating point, edge at T1); returns
    ([{'r': edge, 'f': edge} per job], [dc results])."""
    b = ctx.bench
    copies = [(n, c) for n, j in enumerate(jobs) for c in _copies(ctx, j, stage)]
    trmax = max(c[3] for _, c in copies)
    gap = DRIVER_DELAY
    t2 = T1 + trmax + gap + b.window              # second edge of calibration copies
    two = any(c[2] == "rf" for _, c in copies)
    tstop = (t2 if two else T1) + trmax + gap + b.window + 0.05e-9
    lines = lc_bench.deck_head(b, ctx.includes, f"libcheck {tag}")
    lines.append(".options method=gear reltol=1e-4")
    saves = []
    for k, (_, (pt, cellpins, e, ramp, cext)) in enumerate(copies):
        cl, sv = _copy_lines(ctx, k, pt, cellpins, _wave(b.vdd, e, T1, ramp, t2), cext, e[0])
        lines += cl
        saves += sv
    for n, (cell, spec) in enumerate(dc_items):
        cl, sv = _dc_lines(ctx, f"dc{n}", cell, spec)
        lines += cl
        saves += sv
    comb = {0.0}
    for slew_fs, d in dense.items():
        for te in ((T1, t2) if two else (T1,)):
            comb.update(round(t, 16) for t in comb_times(te, d, slew_fs * 1e-15, ctx.step_scale, stage))
    hmin = min(b_ - a_ for a_, b_ in zip(sorted(comb)[1:], sorted(comb)[2:]))
    tq = (TMAX_QUIET_CAL if stage == "cal" else TMAX_QUIET) * ctx.step_scale
    lines += [f"Vcomb comb 0 {lc_bench.pwl([(t, 0.0) for t in sorted(comb)])}", "Rcomb comb 0 1k"]
    lines.append(".save " + " ".join(saves))
    lines.append(f".tran {hmin / 4:.4g} {tstop:.6g} 0 {tq:.4g}")
    lines.append(".end")
    raw = _run(ctx, tag, "\n".join(lines) + "\n", len(copies) + len(dc_items))
    res = [{} for _ in jobs]
    for k, (n, (pt, cellpins, e, ramp, cext)) in enumerate(copies):
        if e == "rf":
            res[n]["r"] = measure_edge(ctx, raw, k, pt, cellpins, True, T1, ramp, t2, setups(pt, "r"))
            res[n]["f"] = measure_edge(ctx, raw, k, pt, cellpins, False, t2, ramp, tstop, setups(pt, "f"))
        else:
            res[n][e] = measure_edge(ctx, raw, k, pt, cellpins, e == "r", T1, ramp, tstop, setups(pt, e))
    dcres = [_dc_result(ctx, raw, f"dc{n}", cell, spec) for n, (cell, spec) in enumerate(dc_items)]
    return res, dcres


def dc_spec(bits, mode, held=()):
    """A static copy: input bits ('01', input order), mode (DC_MODES), outputs held (hold modes)."""
    if mode not in DC_MODES:
        raise ValueError(mode)
    return [bits, mode, sorted(held)]


def _dc_lines(ctx, k, cell, spec):
    """A static copy: inputs on DC sources at the spec's bits through LEAK_R ohm (contract: leakage); outputs
    open (`open`), each pulled through PULL_R to VGND (`pull_dn`) or to a DC source at VDD (`pull_up`; its
    current not counted), or the held ones through the bench's tristate_leakage hold_ohm to a DC source at
    0 V (`hold_lo`) or VDD (`hold_hi`; counted), the others open."""
    b = ctx.bench
    bits, mode, held = spec
    ins, outs = CELLPINS[cell]
    lines = [f"Vdd_{k} vdd_{k} 0 {b.vdd:g}"]
    nodes = _supply_nodes(f"vdd_{k}")
    for p, v in zip(ins, bits):
        nodes[p] = f"p_{p}_{k}"
        lines += [f"Vin_{p}_{k} s_{p}_{k} 0 {b.vdd if v == '1' else 0.0:g}",
                  f"Rin_{p}_{k} s_{p}_{k} p_{p}_{k} {lc_bench.LEAK_R:g}"]
    saves = []
    if mode == "pull_up":
        lines.append(f"Vpu_{k} pu_{k} 0 {b.vdd:g}")
    for o in outs:
        nodes[o] = f"o_{o}_{k}"
        if mode == "pull_dn":
            lines.append(f"Rpl_{o}_{k} o_{o}_{k} 0 {PULL_R:g}")
        elif mode == "pull_up":
            lines.append(f"Rpl_{o}_{k} o_{o}_{k} pu_{k} {PULL_R:g}")
        elif mode in ("hold_lo", "hold_hi") and o in held:
            ts = b.need_ts(f"{cell}/{o} is undriven in a leakage state")
            lines += [f"Vho_{o}_{k} ho_{o}_{k} 0 {b.vdd if mode == 'hold_hi' else 0.0:g}",
                      f"Rho_{o}_{k} ho_{o}_{k} o_{o}_{k} {ts.hold_r:g}"]
            saves.append(f"i(vho_{o}_{k})")
    lines.append(lc_bench.instance(f"c_{k}", ctx.nets[cell], nodes))
    saves += [f"v(o_{o}_{k})" for o in outs] + [f"i(vdd_{k})"] + [f"i(vin_{p}_{k})" for p in ins]
    return lines, saves


def _dc_result(ctx, raw, k, cell, spec):
    """Output voltages and the power of all sources (source voltage * current delivered: VPWR, every input,
    every held output's source) at the first time point."""
    b = ctx.bench
    bits, mode, held = spec
    ins, outs = CELLPINS[cell]
    pw = -b.vdd * float(_v(raw, f"i(vdd_{k})")[0])
    for p, v in zip(ins, bits):
        pw += -(b.vdd if v == "1" else 0.0) * float(_v(raw, f"i(vin_{p}_{k})")[0])
    if mode == "hold_hi":
        for o in held:
            pw += -b.vdd * float(_v(raw, f"i(vho_{o}_{k})")[0])
    return {"out": {o: float(_v(raw, f"v(o_{o}_{k})")[0]) for o in outs}, "power": pw}


def _fast_models(deck):
    """The deck's `.lib` of the kit's combined library pointed at the copy that scripts/kitlib.tcl makes for its
    devices (the kit's own files, its FET models cut to the ones the deck names: identical results, the models
    load in ~0.3 s instead of ~10 s)."""
    tool = os.path.join(os.environ.get("LAMX_ROOT", ""), "scripts", "kitlib.tcl")
    r = subprocess.run(["tclsh", tool, deck], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if r.returncode != 0:
        raise SimError(f"scripts/kitlib.tcl failed on {deck}: {r.stdout.strip()}")


def _run(ctx, tag, text, ncopies):
    """Run one deck. ngspice works on private file names (_private); afterwards the deck and log are moved
    to decks/<tag>.sp/.log (one per tag) and the raw file is read and removed (kept as <tag>.raw with
    LIBCHECK_KEEP_RAW)."""
    final = os.path.join(ctx.folder, "decks", tag)
    base = _private(final)
    deck, raw, log = base + ".sp", base + ".raw", base + ".log"
    with open(deck, "w") as f:
        f.write(text)
    _fast_models(deck)
    t0 = time.time()
    with open(log, "w") as lf:
        rc = subprocess.call(["ngspice", "-b", "-r", raw, deck], stdout=lf, stderr=subprocess.STDOUT,
                             cwd=ctx.folder)
    ctx.runs += 1
    ctx.copies += ncopies
    with open(log) as f:
        logtxt = f.read()
    os.replace(deck, final + ".sp")
    os.replace(log, final + ".log")
    bad = [l for l in logtxt.splitlines() if "error" in l.lower() or "too small" in l.lower()
           or "aborted" in l.lower()]
    if rc != 0 or not os.path.isfile(raw) or bad:
        if os.path.exists(raw):
            os.remove(raw)
        raise SimError(f"ngspice failed on {final}.sp (exit {rc}): " + "; ".join(bad[:3]))
    ctx.log(f"  ngspice {tag}: {ncopies} copies, {time.time() - t0:.1f} s")
    try:
        data = W.read_raw(raw)
    except (W.RawError, ValueError) as e:
        raise SimError(f"cannot read {raw}: {e}")
    if KEEP_RAW:
        os.replace(raw, final + ".raw")
    else:
        os.remove(raw)
    return data


def _v(raw, name):
    """Vector `name` of a raw file (ngspice writes names in lower case)."""
    try:
        return raw[name.lower()]
    except KeyError:
        raise SimError(f"vector {name} missing in the raw file")


def measure_edge(ctx, raw, k, point, cellpins, rising, t_edge, ramp, t_next, su=None):
    """Measurements of one edge of copy k: pin slew (library value), per output direction, delay and
    transition (library values) up to the next edge; charges from the supply and into every input over
    the energy window, valid when everything has settled at its end ('settled'). Per output setup `su`
    (edge_setup): a driven or enabled output as above ('kind' = its direction, or en1/en0); a disabled one
    ('dis1'/'dis0'): its start level, the delay to its crossing F x VDD away from the driven rail within the
    window, the charge out of the cell's pin over the window (q_out); an idle one nothing. Disabled and idle
    outputs need not settle (undriven)."""
    su = su or {}
    b, thr = ctx.bench, ctx.thr
    ins, outs = cellpins
    t = raw["time"]
    vp = _v(raw, f"v(p_{point.pin}_{k})")
    d = "rise" if rising else "fall"
    lo, hi = thr[f"slew_lower_threshold_pct_{d}"] / 100, thr[f"slew_upper_threshold_pct_{d}"] / 100
    derate = thr["slew_derate_from_library"]
    t_end_search = t_edge + ramp + b.window
    c_lo = W.first_crossing(t, vp, lo * b.vdd, rising, t_edge, t_end_search)
    c_hi = W.first_crossing(t, vp, hi * b.vdd, rising, t_edge, t_end_search)
    c_in = W.first_crossing(t, vp, thr[f"input_threshold_pct_{d}"] / 100 * b.vdd, rising, t_edge, t_end_search)
    m = {"ok": True, "why": ""}
    if None in (c_lo, c_hi, c_in):
        return {"ok": False, "why": f"pin {point.pin} does not complete its {d} edge"}
    slew_meas = abs(c_hi - c_lo)
    m["slew"] = slew_meas / derate
    m["drv_delay"] = c_in - (t_edge + ramp / 2)    # source ramp 50 % to the pin's input threshold
    # energy window: W seconds from the edge (the start of the driver's input ramp), the same W over which
    # the energy definition subtracts leakage
    ta = t_edge
    tb = t_edge + b.window
    if tb > t_next:
        return {"ok": False, "why": f"energy window of the {d} edge runs into the next edge"}
    m["t_anchor"] = ta
    # timing: output directions and crossings up to the next edge; energy: settled at the window end
    t_last = t_next - 1e-12
    last = max(c_lo, c_hi)
    m["outs"], unsettled = {}, []
    for o in outs:
        vo = _v(raw, f"v(o_{o}_{k})")
        v0, v1, ve = W.value_at(t, vo, ta), W.value_at(t, vo, t_last), W.value_at(t, vo, tb)
        om = {"v0": v0, "v1": v1}
        s = su.get(o, ("drv",))
        if s[0] == "idle":
            om.update({"dir": None, "kind": None, "setup": "idle"})
            m["outs"][o] = om
            continue
        if s[0] == "dis":
            m["outs"][o] = _measure_disable(ctx, raw, k, o, s[1], t, vo, c_in, ta, tb, om)
            continue
        if min(abs(ve), abs(ve - b.vdd)) > SETTLE_OUT * b.vdd:
            unsettled.append(f"output {o} at {ve:.3f} V")
        if abs(v1 - v0) > 0.5 * b.vdd:
            orise = v1 > v0
            od = "rise" if orise else "fall"
            olo = thr[f"slew_lower_threshold_pct_{od}"] / 100 * b.vdd
            ohi = thr[f"slew_upper_threshold_pct_{od}"] / 100 * b.vdd
            oth = thr[f"output_threshold_pct_{od}"] / 100 * b.vdd
            c_o = W.last_crossing(t, vo, oth, orise, ta, t_last)
            c_olo = W.last_crossing(t, vo, olo, orise, ta, t_last)
            c_ohi = W.last_crossing(t, vo, ohi, orise, ta, t_last)
            if None in (c_o, c_olo, c_ohi):
                m["ok"] = False
                m["why"] += f"output {o} crossings missing; "
                continue
            om.update({"dir": od, "delay": c_o - c_in, "trans": abs(c_ohi - c_olo) / derate})
            last = max(last, c_o, c_olo, c_ohi)
        else:
            om["dir"] = None
        if s[0] == "en":
            om.update({"setup": "en", "kind": f"en{s[1]}"})
        else:
            om.update({"setup": "drv", "kind": om["dir"]})
        m["outs"][o] = om
    vpe = W.value_at(t, vp, tb)
    if abs(vpe - (b.vdd if rising else 0.0)) > SETTLE_PIN * b.vdd:
        unsettled.append(f"pin {point.pin} at {vpe:.3f} V")
    m["settled"] = not unsettled
    m["why_energy"] = ("not settled at the end of the energy window: " + ", ".join(unsettled)) if unsettled else ""
    m["t_active"] = last - t_edge
    m["q_vdd"] = W.integral(t, -_v(raw, f"i(vdd_{k})"), ta, tb)
    m["q_in"] = {p: W.integral(t, _v(raw, f"i(vi_{p}_{k})"), ta, tb) for p in ins}
    return m


def _measure_disable(ctx, raw, k, o, level, t, vo, c_in, ta, tb, om):
    """A disabled output (driven to `level` before the edge, the bench's pull to the opposite rail): start
    within F/2 x VDD of its rail (the bench refuses a copy where it is not: start_ok), delay = pin input
    threshold -> the last crossing of (1 - F) x VDD falling (level 1) / F x VDD rising (level 0) within the
    window (None: no crossing), q_out = charge out of the cell's pin into the bench net over the window."""
    b = ctx.bench
    ts = b.need_ts(f"output {o} is disabled in a bench copy")
    rail = b.vdd if level == 1 else 0.0
    lvl = (1 - ts.frac) * b.vdd if level == 1 else ts.frac * b.vdd
    cr = W.crossings(t, vo, lvl, level != 1, ta, tb)
    om.update({"dir": None, "kind": f"dis{level}", "setup": "dis",
               "start_ok": abs(om["v0"] - rail) <= ts.frac / 2 * b.vdd,
               "delay": (cr[-1] - c_in) if cr else None, "crossings": len(cr),
               "q_out": W.integral(t, _v(raw, f"i(vo_{o}_{k})"), ta, tb)})
    return om


# ---------------------------------------------------------------- slew solving
def _scalars(m):
    """Flat dict of the numeric measurements of one edge (for slope correction)."""
    out = {"q_vdd": m["q_vdd"]}
    for p, q in m["q_in"].items():
        out[f"q_in:{p}"] = q
    for o, om in m["outs"].items():
        if om.get("dir"):
            out[f"delay:{o}"] = om["delay"]
            out[f"trans:{o}"] = om["trans"]
        elif om.get("setup") == "dis":
            if om.get("delay") is not None:
                out[f"delay:{o}"] = om["delay"]
            out[f"q_out:{o}"] = om["q_out"]
    return out


def _corrected(m, others, target):
    """Measurement m moved to the exact target slew with the slope d(quantity)/d(pin slew) between m and
    the nearest other good measurement of the same edge (measurement runs before calibration runs) that
    lies at least 0.5 % of the target away."""
    out = json.loads(json.dumps(m))
    out["slew_raw"], out["slew"] = m["slew"], target
    cands = [o for o in others if o.get("ok") and abs(o["slew"] - m["slew"]) >= 0.005 * target]
    if not cands:
        return out
    ref = min(cands, key=lambda o: (o.get("stage") == "cal", abs(o["slew"] - target)))
    ds = m["slew"] - ref["slew"]
    sr, sm = _scalars(ref), _scalars(m)
    for key, v in sm.items():
        if key in sr:
            _set_scalar(out, key, v + (v - sr[key]) / ds * (target - m["slew"]))
    return out


def _set_scalar(m, key, v):
    if key == "q_vdd":
        m["q_vdd"] = v
    elif key.startswith("q_in:"):
        m["q_in"][key[5:]] = v
    else:
        kind, o = key.split(":", 1)
        m["outs"][o][kind] = v


def fixed(ctx, pt):
    """Copies measured as they are (no slew targeting): the pin-capacitance match copies and references."""
    return pt.purpose in ("capm", "ref")


def cal_knobs(ctx, pt):
    """Calibration candidates of the edge knob (extra capacitor on the driver output, F): 0 and
    target/CEXT_SLOPE; a fixed copy has one, its own extra capacitor."""
    if fixed(ctx, pt):
        return [pt.cext]
    return [0.0, pt.slew / CEXT_SLOPE]


def _dc_cached(ctx, dc_cells):
    """Static copies ([(cell, [dc_spec])]) -> ({cell: cached result}, [(cell, specs, key) not in the cache])."""
    dc, todo = {}, []
    for cell, specs in dc_cells:
        kp = _dc_key(cell, specs)
        c = cache_get(ctx, kp)
        if c is not None:
            dc[cell] = c
        else:
            todo.append((cell, specs, kp))
    return dc, todo


def solve_dc(ctx, dc_cells):
    """Static copies only ([(cell, [dc_spec])]), from the cache or one `.op` deck: {cell: [result per spec]}."""
    dc, todo = _dc_cached(ctx, dc_cells)
    if todo:
        dc.update(run_dc(ctx, todo))
    return dc


def solve(ctx, points, dc_cells):
    """Simulate every point and static copy ([(cell, [dc_spec])]) not in the cache, hitting each point's
    target slew; the static copies ride in the lightest calibration deck (read at t = 0).
    Returns ({ident: {'r': edge, 'f': edge}}, {cell: [dc result per spec]}); an edge that could not be
    measured is {'error': text}."""
    results, todo = {}, []
    for pt in points:
        c = cache_get(ctx, pt)
        if c is not None:
            results[pt.ident()] = c
        else:
            todo.append(pt)
    dc, dc_todo = _dc_cached(ctx, dc_cells)
    if not todo:
        if dc_todo:
            dc.update(run_dc(ctx, dc_todo))
        return results, dc
    ctx.log(f"  {len(todo)} point(s) to simulate ({len(points) - len(todo)} cached)")
    # run 1: calibration candidates (the DC copies ride along)
    tries = {pt.ident(): {"r": [], "f": []} for pt in todo}
    batch = [(pt, x, x) for pt in todo for x in cal_knobs(ctx, pt)]
    meas, dcres = _run_batch(ctx, batch, "cal", None, dc_todo)
    dc.update(dcres)
    for (pt, xr, xf), m in zip(batch, meas):
        for e, x in (("r", xr), ("f", xf)):
            m[e]["stage"] = "cal"
            tries[pt.ident()][e].append((x, m[e]))
    final = {pt.ident(): {} for pt in todo}
    active = list(todo)
    for run in range(2, MAX_RUNS + 1):
        jobs = [j for j in (_next_job(ctx, pt, tries, final) for pt in active) if j is not None]
        if not jobs:
            break
        meas, _ = _run_batch(ctx, [j[:3] for j in jobs], f"m{run}", tries)
        for (pt, xr, xf, take), m in zip(jobs, meas):
            i = pt.ident()
            for e, x in (("r", xr), ("f", xf)):
                if e in final[i]:
                    continue
                me = m[e]
                me["stage"] = f"m{run}"
                tries[i][e].append((x, me))
                if not me["ok"]:
                    continue
                if take[e]:                      # fixed copy, or floored at no extra capacitor
                    final[i][e] = dict(me, runs=run, floored=not fixed(ctx, pt))
                elif abs(me["slew"] / pt.slew - 1) <= SLEW_TOL:
                    final[i][e] = _corrected(me, [o for _, o in tries[i][e][:-1]], pt.slew)
                    final[i][e]["runs"] = run
        active = [pt for pt in active if len(final[pt.ident()]) < 2]
        if not active:
            break
    for pt in todo:
        i = pt.ident()
        if len(final[i]) < 2:
            _next_job(ctx, pt, tries, final)      # classifies an edge that reached the shortest ramp
        for e in "rf":
            if e in final[i]:
                final[i][e]["trace"] = [[x, m["slew"]] for x, m in tries[i][e] if m.get("ok")]
            if e not in final[i]:
                seen = ", ".join(f"{x:.4g}->{m['slew'] * 1e12:.4g} ps" for x, m in tries[i][e] if m.get("ok"))
                final[i][e] = {"error": f"pin slew not within {SLEW_TOL:.0%} of {pt.slew * 1e12:.4g} ps after "
                                        f"{MAX_RUNS} runs (knob->pin slew: {seen})"}
        results[i] = final[i]
        cache_put(ctx, pt, final[i])
    return results, dc


def _next_job(ctx, pt, tries, final):
    """(point, knob rise, knob fall, {edge: take as measured}) for the next run, or None; failed or
    floored edges are taken as measured: a target more than SLEW_TOL below the pin slew with no extra
    capacitor is measured with none."""
    i = pt.ident()
    nxt, take = {}, {}
    for e in "rf":
        if e in final[i]:
            continue
        bad = [m for _, m in tries[i][e] if not m["ok"]]
        if bad:
            final[i][e] = {"error": bad[0]["why"]}
            continue
        pairs = [(x, m["slew"]) for x, m in tries[i][e]]
        if fixed(ctx, pt):
            nxt[e], take[e] = pt.cext, True
            continue
        s0 = [s for x, s in pairs if x == 0.0]
        if s0 and s0[0] > pt.slew * (1 + SLEW_TOL):
            nxt[e], take[e] = 0.0, True
        else:
            nxt[e], take[e] = max(_secant_lin(pairs, pt.slew), 0.0), False
    if not nxt:
        return None
    e0 = next(iter(nxt))
    return (pt, nxt.get("r", nxt[e0]), nxt.get("f", nxt[e0]), {e: take.get(e, False) for e in "rf"})


def _secant_lin(pairs, target):
    """Extra capacitor for the target slew (pin slew grows about linearly with it): linear secant between
    the closest pairs on each side of the target, else through the two closest."""
    lo = [p for p in pairs if p[1] < target]
    hi = [p for p in pairs if p[1] >= target]
    if lo and hi:
        a, b = max(lo, key=lambda p: p[1]), min(hi, key=lambda p: p[1])
    else:
        a, b = sorted(pairs, key=lambda p: abs(p[1] - target))[:2]
    if abs(b[1] - a[1]) < 1e-18:
        return a[0] * target / a[1] if a[0] > 0 else target / CEXT_SLOPE
    return a[0] + (target - a[1]) * (b[0] - a[0]) / (b[1] - a[1])


def _dc_key(cell, specs):
    return Point(cell, "", {}, 0.0, {}, "dc:" + ";".join(f"{b}/{m}/{','.join(h)}" for b, m, h in specs))


def _run_batch(ctx, batch, stage, tries, dc_todo=()):
    """Run (point, tr, tf) jobs: one deck per target slew (a deck's dense regions and step follow its
    slew; a class of more than DECK_COPIES copies in decks of near-equal size, copies of one cell and pin
    together), the DC copies in the lightest deck; decks run ctx.jobs at a time, the heaviest first.
    Returns (measurements in batch order, {cell: dc results})."""
    classes = {}
    for idx, job in enumerate(batch):
        classes.setdefault(round(job[0].slew * 1e15), []).append(idx)
    chunks = []
    for slew_fs, idxs in classes.items():
        idxs = sorted(idxs, key=lambda i: (batch[i][0].cell, batch[i][0].pin, batch[i][0].side, batch[i][0].purpose,
                                           batch[i][0].ident()))
        n = sum(len(_copies(ctx, (batch[i][0], None, batch[i][1], batch[i][2]), stage)) for i in idxs)
        k = -(-n // DECK_COPIES)
        size = -(-len(idxs) // k)
        chunks += [(slew_fs, idxs[a:a + size]) for a in range(0, len(idxs), size)]
    work = []
    for slew_fs, idxs in chunks:
        jobs = [(batch[i][0], CELLPINS[batch[i][0].cell], batch[i][1], batch[i][2]) for i in idxs]
        if tries is None:
            trm = max(max(_ramp(ctx, j[0], j[2]), _ramp(ctx, j[0], j[3])) for j in jobs)
            span = max(trm, slew_fs * 1e-15 / 0.6) + DRIVER_DELAY
            d = 1.2 * span + 0.05e-9
        else:
            d = _dense_from(ctx, tries, jobs)
        nbp = len(comb_times(T1, d, slew_fs * 1e-15, ctx.step_scale, stage))
        devs = sum(ctx.nets[j[0].cell].devices if j[0].cell in ctx.nets else 1 for j in jobs)
        cost = devs * (nbp * 4.4 + ctx.bench.window / TMAX_QUIET)
        tag = f"{stage}_{slew_fs / 1000:g}ps_{_jobs_hash(ctx, jobs)}"
        work.append([cost, idxs, jobs, tag, {slew_fs: d}, ()])
    work.sort(key=lambda w: -w[0])
    if stage != "cal" and len(work) > 1 and 2 * len(batch) <= SMALL_STAGE:
        # a small later stage: one deck (its time-graded comb serves every slew class), one model load
        idxs = [i for w in work for i in w[1]]
        jobs = [j for w in work for j in w[2]]
        dense = {k: v for w in work for k, v in w[4].items()}
        work = [[sum(w[0] for w in work), idxs, jobs, f"{stage}_all_{_jobs_hash(ctx, jobs)}", dense, ()]]
    dc_items = [(cell, spec) for cell, specs, _ in dc_todo for spec in specs]
    work[-1][5] = dc_items
    out, dcflat = [None] * len(batch), []
    with cf.ThreadPoolExecutor(max_workers=ctx.jobs) as ex:
        futs = {ex.submit(run_transient, ctx, jobs, tag, dense, stage, dci): idxs
                for _, idxs, jobs, tag, dense, dci in work}
        for f in cf.as_completed(futs):
            res, dcres = f.result()
            for i, r in zip(futs[f], res):
                out[i] = r
            dcflat += dcres
    dc = {}
    pos = 0
    for cell, vectors, kp in dc_todo:
        dc[cell] = dcflat[pos:pos + len(vectors)]
        pos += len(vectors)
        cache_put(ctx, kp, dc[cell])
    return out, dc


def _dense_from(ctx, tries, jobs):
    """Dense-region length after the edge: the activity seen in earlier runs (either edge), +30 % and 0.1 ns."""
    d = {"r": 0.0, "f": 0.0}
    for pt, _, tr, tf in jobs:
        for e, x in (("r", tr), ("f", tf)):
            act = [m.get("t_active", 0.0) for _, m in tries[pt.ident()][e] if m.get("ok")]
            d[e] = max(d[e], (max(act) if act else 0.0), _ramp(ctx, pt, x))
    return 1.3 * max(d["r"], d["f"]) + 0.1e-9


def _jobs_hash(ctx, jobs):
    h = hashlib.sha256(json.dumps([ctx.key(j[0]) + f"{j[2]:.6e}{j[3]:.6e}" for j in jobs]).encode())
    return h.hexdigest()[:8]


CELLPINS = {}    # cell -> (inputs, outputs); filled by the checker before solving


# ---------------------------------------------------------------- DC operating points (function, leakage)
def run_dc(ctx, dc_todo):
    """dc_todo: [(cell, vectors, cache key point)]; one `.op` deck (used when every transient point is
    cached). Returns {cell: [{'out': {O: V}, 'power': W} per vector]}."""
    lines = lc_bench.deck_head(ctx.bench, ctx.includes, "libcheck dc")
    saves, items = [], [(cell, spec) for cell, specs, _ in dc_todo for spec in specs]
    for n, (cell, spec) in enumerate(items):
        cl, _ = _dc_lines(ctx, f"dc{n}", cell, spec)
        lines += cl
    lines += [".op", ".end"]
    tag = "dc_" + hashlib.sha256("".join(ctx.key(kp) for _, _, kp in dc_todo).encode()).hexdigest()[:8]
    raw = _run(ctx, tag, "\n".join(lines) + "\n", len(items))
    flat = [_dc_result(ctx, raw, f"dc{n}", cell, spec) for n, (cell, spec) in enumerate(items)]
    out, pos = {}, 0
    for cell, vectors, kp in dc_todo:
        out[cell] = flat[pos:pos + len(vectors)]
        pos += len(vectors)
        cache_put(ctx, kp, out[cell])
    return out
