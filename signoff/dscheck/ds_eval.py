"""ds_eval: the independent value of every figure a datasheet states, from the simulations (ds_sim) and from
own readings of the Liberty, the LEF, the hand schematics and the kit's files.

Own code; the per-edge quantities are libcheck's (edge_kind, energy, _pin_cap_of: the same definitions as the
Liberty checker), the summaries (worst / average arc, total energy per input transition, input charge) follow the
definitions of the comparison (char/compare_hd.tcl, read for its meaning only).
"""
import libcheck
import lc_liberty as L
import lc_model as M
import lc_sim as S
import ds_sim


class Value:
    """An independent value: v (SI) or None with `why` (not simulated in this plan, or a simulation error)."""

    def __init__(self, v=None, why="", src="sim"):
        self.v, self.why, self.src = v, why, src

    def __bool__(self):
        return self.v is not None


NOT_PLANNED = "not simulated in this plan"


class CornerEval:
    """Evaluation of one corner's results (our cells, and the kit peers where simulated)."""

    def __init__(self, C, rs, walks):
        self.C = C
        self.res = rs["res"]
        self.walks = walks
        self.cev, self.maps, self.specs = {}, {}, {}
        cells = dict(C.cells)
        cells.update({pc.name: pc for pc in C.peers.values()})
        for n, c in cells.items():
            specs = ds_sim.map_specs(c)
            dmap = ds_sim.dc_map(c, specs, rs["dc"][n], C.bench.vdd)
            self.maps[n] = dmap
            S.DRIVEN[n] = dmap
            hold = ds_sim.hold_specs_of(c, dmap)
            self.specs[n] = specs + hold
            self.cev[n] = libcheck.CellEval(c, C.bench, self.res, specs + hold, rs["dc"][n] + rs["hold"].get(n, []))
        self.caps = {}
        for n in self.cev:
            self.pincaps(n)

    def activate(self):
        """libcheck's per-process DC map = this corner's (edge_kind reads it)."""
        self.C.register()
        for n, m in self.maps.items():
            S.DRIVEN[n] = m

    # ------------------------------------------------------------ bench points
    def _r(self, pt):
        return self.res.get(pt.ident())

    def delay(self, name, arc, tname, load):
        """cell_rise / cell_fall of a timing group at (SLEW, load), as libcheck measures it: combinational: the
        largest delay over the group's side states of the edges that make the output rise / fall; three-state
        enable: pin threshold -> output threshold of the enabling edges to V; disable: pin threshold -> the last
        crossing of the F level (V = 1: cell_fall, V = 0: cell_rise)."""
        self.activate()
        cev = self.cev[name]
        cell, b = cev.cell, self.C.bench
        want = "rise" if tname == "cell_rise" else "fall"
        if libcheck.is_ts(arc):
            hits, _ = libcheck.ts_events(cell, arc)
            v = libcheck.TS_TABLES[arc.ttype].get(tname)
            contrib = [(st, e) for st, e, vv in hits if vv == v]
            if not contrib:
                return Value(None, f"no side state of the group makes {arc.out} {want} (DC map)")
            vals = []
            for st, e in contrib:
                m, why = self._meas(cell, b, arc.related, st, arc.out, load, e)
                if why is not None:
                    return why
                om = m["outs"][arc.out]
                if arc.ttype == M.TS_ENABLE:
                    if om.get("dir") != want:
                        return Value(None, f"{arc.out} not enabled to {v} (ends {om['v1']:.3f} V)")
                    vals.append(om["delay"])
                else:
                    if not om.get("start_ok") or om.get("delay") is None:
                        return Value(None, f"disable copy refused (start {om['v0']:.4f} V) or no crossing")
                    vals.append(om["delay"])
            return Value(max(vals))
        vals = []
        for st in arc.side_states(cell.ins):
            for e in "rf":
                m, why = self._meas(cell, b, arc.related, st, arc.out, load, e)
                if why is not None:
                    return why
                if libcheck.edge_kind(cev, st, arc.related, e, m, arc.out) == want:
                    vals.append(m["outs"][arc.out]["delay"])
        if not vals:
            return Value(None, f"no simulated edge makes {arc.out} {want}")
        return Value(max(vals))

    def _meas(self, cell, b, pin, st, out, load, e):
        """(measurement, None) of edge e ("r"/"f") of `pin` in side state st at (SLEW, load) with `out` loaded, or
        (None, a Value saying why there is none: not planned, or the simulation failed)."""
        r = self._r(ds_sim.table_point(cell, pin, st, out, load, b))
        if r is None:
            return None, Value(None, NOT_PLANNED)
        m = r[e]
        if "error" in m or not m.get("ok", True):
            return None, Value(None, "simulation: " + m.get("error", m.get("why", "")))
        return m, None

    def energy(self, name, parc, tname, load):
        """rise_power / fall_power of an internal_power group at (SLEW, load): libcheck's energy per event (the
        @bench energy definition; for a rising pin its rise_capacitance, the Liberty's own value as the definition
        says, is subtracted) averaged over the group's events whose output rises / falls (enabled to / disabled
        from)."""
        self.activate()
        cev = self.cev[name]
        cell, b = cev.cell, self.C.bench
        want = "rise" if tname == "rise_power" else "fall"
        rc = cell.pin[parc.related].attr("rise_capacitance")
        if rc is None:
            return Value(None, f"{parc.related} has no rise_capacitance in the Liberty")
        saved = cev.pincap
        cev.pincap = dict(saved, **{parc.related: L.num(rc) * self.C.units.cap})
        try:
            return self._energy(cev, cell, b, parc, want, load)
        finally:
            cev.pincap = saved

    def _energy(self, cev, cell, b, parc, want, load):
        vals = []
        for st in parc.side_states(cell.ins):
            pt = ds_sim.table_point(cell, parc.related, st, parc.out, load, b)
            for e in "rf":
                m, why = self._meas(cell, b, parc.related, st, parc.out, load, e)
                if why is not None:
                    return why
                k = libcheck.edge_kind(cev, st, parc.related, e, m, parc.out)
                if libcheck.POWER_DIR.get(k) != want:
                    continue
                if not m.get("settled", True):
                    return Value(None, "energy: " + m["why_energy"])
                en, n = libcheck.energy(cev, st, e, m, pt, parc.related)
                vals.append(en / max(n, 1))
        if not vals:
            return Value(None, f"no simulated event of the group makes {parc.out} {want}")
        return Value(sum(vals) / len(vals))

    def pincaps(self, name):
        """Per input: simulated rise / fall capacitance (@bench pincap match, the largest over the pin's event
        copies that switch, enable or disable an output) and input charge / VDD (the largest |charge into the pin|
        over the energy window / VDD over the same copies); stored in cev.pincap (rise, for the energy) and
        self.caps[name][pin] = {'r', 'f', 'qr', 'qf'} (Values)."""
        self.activate()
        cev = self.cev[name]
        cell, b = cev.cell, self.C.bench
        self.caps[name] = {}
        dmap = self.maps[name]
        peer = name not in self.C.cells
        if peer:
            ours = next(c for (c, g), pc in self.C.peers.items() if pc.name == name)
            lbk = ds_sim.peer_pincap_loads(cell, self.C, self.C.cells[ours])
        else:
            lbk = ds_sim.our_pincap_loads(cell, self.C)
        for p in cell.ins:
            vals = {"r": [], "f": []}
            planned, err = True, ""
            for q, st, _ in ds_sim.events(cell, dmap):
                if q != p:
                    continue
                for (lk, x), pt in ds_sim.capm_points(cell, p, st, b, lbk):
                    r = self._r(pt)
                    if r is None:
                        planned = False
                        continue
                    for e in "rf":
                        m = r[e]
                        if "error" in m or not m.get("ok", True):
                            err = "simulation: " + m.get("error", m.get("why", ""))
                            continue
                        c, why = libcheck._pin_cap_of(cev, m, e, b, x)
                        if c is None:
                            err = why
                            continue
                        sw = any(libcheck.edge_kind(cev, st, p, e, m, o) for o in cell.outs)
                        vals[e].append((sw, c, abs(m["q_in"][p]) / b.vdd))
            d = {}
            for e in "rf":
                use = [v for v in vals[e] if v[0]] or vals[e]
                if not planned or not use:
                    why = NOT_PLANNED if not planned else (err or "no copy")
                    d[e], d["q" + e] = Value(None, why), Value(None, why)
                else:
                    d[e] = Value(max(c for _, c, _ in use))
                    d["q" + e] = Value(max(q for _, _, q in use))
            self.caps[name][p] = d

    def leak_avg(self, name):
        self.activate()
        cev = self.cev[name]
        vecs = cev.cell.vectors()
        return Value(sum(cev.leak(v) for v in vecs) / len(vecs))

    def event_summary(self, name, events, arcs_of):
        """Comparison figures of a cell from simulation (compare_hd.tcl's definitions): per load, the worst and
        the average of the delays of every (event, switching output) arc, both edges; the total energy per input
        transition = over the events (pin, side state) the mean of (E_rise + E_fall) / 2, E = VDD x (charge from
        VPWR + into every input ending high) - leakage(final state) x window, nothing else subtracted, the mean over
        the copies of the event's switching outputs (each at the load, the others at the bench's other load).
        arcs_of(pin, st) -> [(out)] switching outputs in output order."""
        self.activate()
        cev = self.cev[name]
        cell, b = cev.cell, self.C.bench
        out = {}
        for ld in ds_sim.LOADS:
            dl, et = [], []
            for p, st in events:
                outs = arcs_of(p, st)
                for o in outs:
                    r = self._r(ds_sim.table_point(cell, p, st, o, ld, b))
                    if r is None:
                        return None
                    for e in "rf":
                        m = r[e]
                        if "error" in m or not m.get("ok", True) or m["outs"][o].get("dir") is None:
                            return None
                        dl.append(m["outs"][o]["delay"])
                eo = []
                for o in outs:
                    r = self._r(ds_sim.table_point(cell, p, st, o, ld, b))
                    es = []
                    for e in "rf":
                        m = r[e]
                        final = dict(st)
                        final[p] = 1 if e == "r" else 0
                        q = m["q_vdd"] + sum(m["q_in"][x] for x in cell.ins if final[x] == 1)
                        es.append(b.vdd * q - cev.leak(final) * b.window)
                    eo.append(sum(es) / 2)
                et.append(sum(eo) / len(eo))
            out[ld] = {"worst": Value(max(dl)), "avg": Value(sum(dl) / len(dl)), "etot": Value(sum(et) / len(et))}
        return out

    def peer_summary(self, pc):
        evs = [(p, st) for p, st, what in ds_sim.events(pc, self.maps[pc.name]) if any(w == "sw" for w in what.values())]

        def arcs_of(p, st):
            what = next(w for q, s, w in ds_sim.events(pc, self.maps[pc.name]) if q == p and s == st)
            return [o for o in pc.outs if what.get(o) == "sw"]
        return self.event_summary(pc.name, evs, arcs_of)

    def ours_summary(self, name):
        """The same figures of our cell from simulation (None unless every event's points were simulated)."""
        cell = self.cev[name].cell
        evs = [(p, st) for p, st, what in ds_sim.events(cell, self.maps[name]) if any(w == "sw" for w in what.values())]

        def arcs_of(p, st):
            what = next(w for q, s, w in ds_sim.events(cell, self.maps[name]) if q == p and s == st)
            return [o for o in cell.outs if what.get(o) == "sw"]
        return self.event_summary(name, evs, arcs_of)
