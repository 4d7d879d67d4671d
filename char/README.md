# char/ — characterisation, Liberty, Verilog and cell checks

All entry points are bash wrappers that source `scripts/kit.sh` (stop with `nokit`). ngspice 45 in
batch mode, one thread (`.spiceinit` in every run folder), models
`$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` sections `tt` / `ss`.
Corners: the rows of `corners.txt` (tt_025C_1v80: tt, 25 C, 1.80 V; ss_100C_1v60: ss, 100 C, 1.60 V).

| script | does |
|---|---|
| (Make) | `make -j liberty`: one target per logic cell and corner, `build/<cell>/char_<corner>/result.tcl` (`char.sh`), then one Liberty per corner (`liberty_write.tcl`) and `lamx.v` (`verilog_write.tcl`, from the first corner of `corners.txt`) |
| `char.sh CELL CORNER NETLIST OUTDIR [SEEDS\|-]` | NLDM characterisation → `OUTDIR/result.tcl` (`lamx_char.tcl`) and `OUTDIR/seeds.txt`; SEEDS the warm-start file (`-` none; default `seeds/<cell>__<corner>.txt` where it exists; see *Warm start*) |
| `sta_read.sh [LIB..]` | OpenSTA reads each Liberty; any `Warning`/`Error` line fails |
| `verilog_check.sh [V]` | iverilog compile of lamx.v (with/without `USE_POWER_PINS`, `-gspecify -Wall`, any output fails) + exhaustive testbench whose expected values are the `.func` Liberty expressions evaluated in Tcl + every module's ports in the declared order (`verilog_ports.tcl`) |
| `verilog_ports.tcl V` | independent of verilog_write: each registry cell has one module whose port list is the declared order (`scripts/registry.tcl ports`) with `USE_POWER_PINS`, and that order less the supplies without it |
| `simcheck.sh CELL CORNER NETLIST [OUTDIR]` | transient function + full-swing check, `build/<cell>/sim_<corner>/delays.txt` |
| `arccheck.sh CORNER [LIB]` | one arc per cell re-simulated by an independent deck of the bench the Liberty's `@bench` lines declare (driver cell + pin capacitor, holder cell) vs its delay and transition tables (5 % or 2 ps) |
| `libcompare.sh [A B]` | committed `lib/*.lib` vs regenerated `build/lib/*.lib` (every corner found there): time within 1 % or 0.5 ps, other numbers 1 %, structure and text identical; limit cases in t21 |
| `compare_hd.sh CELL CORNER RESULT OUTDIR` | the cell beside its kit peers (`.func` `peer`): hd peers simulated on the same bench (kit netlists), hs peers read from the kit Liberty of the same corner; our figures are entries of RESULT (its char result) → `build/<cell>/compare_<corner>/compare.txt`, `compare.tcl` (report only) |
| `../signoff/specify_check.tcl [-lib LIB] V..` | independent of verilog_write: every specify delay and edge of lamx.v equals the tt Liberty value it names (printed precision) |
| `selftest.sh` | shows that every check above fails on a damaged input (23 cases, ~30 s; uses the netlists the library was made from), and the bench's per-copy gates and the registry's expression checks at their limits (synthetic, no simulation) |

Netlist choice (`netlist.sh`): `build/<cell>/ext/<cell>.spice` when it exists, else the hand schematic;
`LAMX_NETLIST=schematic` forces the schematic. `liberty_write.tcl` refuses results made from the schematic
when an extracted netlist exists (unless `-schematic`, which marks the Liberty PRE-LAYOUT in its header), and
results older than their netlist. Pins are connected by name (Magic orders subckt pins differently).
`sky130_fd_pr__special_nfet_01v8` devices are kept when the kit model has a W/L bin for them (it only has
W = 0.36–0.42 um), else mapped to `sky130_fd_pr__nfet_01v8`; the Liberty header lists what was mapped.

## Bench (lamx_char.tcl)

The reasons for each choice, and what they bought on real paths, are in `docs/liberty_model.md`.

* **Switching input**: driven by a real cell of the library, `lamx::env::drive` (lamx__inv_1, the weakest
  inverter, its own extracted netlist, supply VDD), whose input is an ideal ramp of `drv_slew` = 0.03 ns
  (20-80 %). The pin slew is set to the table index by a **capacitor on the driver's output** (the rest of the
  net's fanout), iterated (secant, first step from `drv_slope`) until the 20-80 % time measured at the cell pin
  is within 1 % of the index. Where the pin edge is slower than the index even with no capacitor, the entry is
  taken with none: the fastest edge the weakest driver gives ("floored", counted in the Liberty header; a faster
  edge needs a stronger driver, which also makes a pass-transistor input faster, so such entries err slow).
  The first step uses the driver's own slew-against-load curve from the reference copies in the same deck (3 runs
  as a rule, at most `drv_iter` = 5).
* **Static side inputs**: held by the output of lamx__inv_1 (`lamx::env::hold`), its input tied to the opposite
  rail. A stiff source (the 400 ohm of the first bench) made the pass-transistor arcs up to 2x optimistic.
* **Slew mapping**: table index = 20-80 % time **measured at the cell pin**. Liberty: slew thresholds 20/80 %,
  `slew_derate_from_library 1`; delay thresholds 50 % (from the cell pin).
* **Indices**: slew 0.03 0.1 0.3 1.0 ns; load 0.0005 0.003 0.012 0.05 pF (4x4). The output not being
  measured carries 0.003 pF. An output's `max_capacitance` is its cell's declaration (`.func`:
  `set max_capacitance {XOR 0.012 ...}`), else the largest load index; `liberty_write` refuses a library whose
  transitions within max_capacitance pass max_transition.
* **One transient per run**: every table point and edge, every pin-capacitance copy, every reference
  capacitor and every leakage state is a separate copy of the bench; each copy has one edge at
  0.2 ns and a window of 4.5 ns (tt) / 6 ns (ss); every output must be within 2 % of a rail at its end.
  The copies of a run go into one deck, or into as few decks of near-equal size as keep each within
  `deck_devices` (4000) transistors (ngspice keeps a copy of the kit model per transistor, ~0.7 MB each); every
  cell of today fits one deck.
* **Twins**: two timing copies that are the same circuit -- one event switching two outputs, measured at the
  load index equal to the other output's fixed load (0.003 pF), the same pin edge and slew -- are simulated
  once; the second (`twin K` in the copy list) is measured on the first one's nodes (XOR-XNOR: 32 of 256 timing
  copies); cells with a three-state output keep every copy.  `iterations.txt` in the run folder lists each timing
  copy's capacitor and pin slew per run.
* **Time step**: 6 ps max plus a breakpoint comb every 3 ps for 0.6 ns after the edge, gear, reltol 1e-4.
* **Pin capacitance** (`cap_*`, `pincap_load`): the capacitor that gives the driver the same 50 %-50 % delay and
  the same pin slew as the pin does (the larger of the two), linear between reference capacitors simulated in
  the same deck; with no and with 0.025 pF extra on the driver's output; outputs at the smallest load index and
  at max_capacitance; every side state; the largest per edge. This is the load STA needs for the driver's delay
  and slew. The total charge into the pin / VDD (larger for a pass-transistor input) is kept in the result as
  `pincharge` for reports.
* **Internal energy** (pJ): VDD*(charge from VPWR + charge into every input that ends high) - leakage*window -
  VDD^2*(load C of rising outputs + rise_capacitance of a rising input), split equally over the outputs that
  switch, so that internal + STA's net switching energy = the simulated energy. (Before this bench the rising
  input's C was scaled by 1e-12 twice and so never subtracted: rising-input entries were too large by
  C_pin*VDD^2/n.)
* **Leakage** (nW): DC power of all sources per input state (DC sources through 400 ohm), `leakage_power`
  with `when`, average as `cell_leakage_power`.

* **Three-state outputs** (`.func` `three_state`: undriven while the expression is true; settings `ts_*` in
  `lamx_env.tcl`, contract in `docs/liberty_bench.md`): combinational arcs only in side states where the output is
  driven at both levels of the pin (einv: A->Z `when "TE"`).  Enable copies (`three_state_enable`): the output starts
  at the opposite rail by initial condition (`.ic`, held during the operating point, released at time 0), delay
  50-50 and 20-80 transition.  Disable copies (`three_state_disable`): a 500 kohm resistor from the output to the
  opposite rail; delay = pin 50 % to the output 10 % of VDD away from its driven rail; no transition.  Every copy
  checks that the enable starts at its rail and that the pull holds a driven output within 5 % of its rail.  Pin
  capacitance and internal energy of the enabling pin from these edges (energy less what the cell passed on to
  the pull); leakage of an undriven state: output held at VGND and at VDD, the larger.  Same deck, same
  pin-slew iteration; cells without three_state get the same deck as before (byte for byte).

* **Warm start (seeds)**: `make lib` copies each characterisation's `seeds.txt` to the committed
  `char/seeds/<cell>__<corner>.txt`: one line per timing copy (twins excluded), its key (`pin side out edge slew_ns
  load_pF ts`) and the driver-output capacitor (F) it was simulated with in the run that gave its table entry. When
  the file exists, `char.sh` starts each copy from it instead of run 0's estimate (run 0 still runs: the
  references, pin capacitances and leakage); a copy without a seed (a new arc or index) keeps the estimate, a seed
  for no copy is ignored, a malformed line stops the run.  **A seed only sets where the pin-slew iteration
  starts**: the convergence test is the same (every entry comes from a run in which its pin slew was within 1 % of
  the index), and a copy whose seed is off (a changed layout, netlist, bench or kit) iterates further (at most
  `drv_iter` runs, else the run fails as before), so a stale seed costs runs, never accuracy.  With the seeds
  `make lib` writes, every copy converges in the first timing run at its seed and the same seeds come back, so a
  clean build (CI) regenerates the committed tables from the committed seeds (t21: committed = regenerated; t16
  builds them).  The seed file is a prerequisite of its characterisation target; `make lib` copies with `cp -p`,
  keeping the time of `seeds.txt` (written before `result.tcl`), so refreshing the seeds re-runs nothing.

**Run counts** per cell and corner: from the committed seeds 2 bench runs (run 0 and one run of the timing
copies); cold (no seeds) 3-4 (max 1 + `drv_iter`); each run one ngspice deck for every cell of today.

## Liberty (liberty_write.tcl)

Header comment: simulator version, model file, corner, git commit (`+uncommitted-changes` when cells/ or
char/ are dirty), driver, slew mapping, energy definition, netlist and run counts of every cell. Area = width ×
3.33 um; width from `build/<cell>/layout/<cell>.width`, or, for a cell without a layout yet,
`cells/<cell>/<cell>.size` (`set width_sites N`, sites of 0.48 um; the Liberty says so); neither is an error. pg_pins VPWR/VGND (primary_power/ground), VPB/VNB (nwell/pwell) as in the subckt. Cells without
pins in `.func` (tap, fill) are physical-only: area, pg_pins, `dont_touch`, `dont_use`, zero leakage.

## Verilog (verilog_write.tcl)

One module per cell, `celldefine`, `assign` of the `.func` function, power pins only under
`ifdef USE_POWER_PINS` (else supply1/supply0). Ports in the declared order (docs/CONVENTIONS.md: inputs sorted,
VGND VNB VPB VPWR, outputs sorted -- the subcircuit's), the supplies between `ifdef and `endif, so an instance by
position gets the pins the schematic has. `specify` delays (ns) = tt Liberty `cell_rise`/`cell_fall` at
slew index_1[1] = 0.1 ns and load index_2[1] = 0.003 pF; conditional paths use the `sdf_cond`.  A three-state
output: `assign Z = (three_state) ? 1'bz : function;` and one six-delay path per enabling pin,
`(TE => Z) = (t01, t10, t0z, tz1, t1z, tz0)` with z1/z0 = the enable group's cell_rise/cell_fall, 0z/1z = the
disable group's cell_rise/cell_fall, 01/10 = z1/z0 (the pin only enables); the exhaustive testbench expects `z`
where the output is undriven.

## Checks

* **simcheck**: Euler circuit through all ordered pairs of input states (XOR-XNOR: 12 transitions incl.
  both inputs switching; inv: 0→1→0), 100 ps ramps through the 400 Ω driver, 10 fF on every output, window tt
  3 ns / ss 4 ns. At the end of every window each output must equal the `.func` function (Tcl expr) and be
  ≥ 0.95·VDD (high) or ≤ 0.05·VDD (low). `delays.txt`: 50–50 delay per transition and changing output.
  Three-state outputs: checked only in windows where driven; a DC deck (one ngspice .dc point) has every input
  state with the output pulled up and, in a second copy, down by 1 Mohm: undriven it must follow the pull, driven
  it must be the function against it (same 0.95 / 0.05 limits).  Limit cases: `damage_lib.tcl swing` (driven
  level, sized with the opposing pull, element gated to the driven states) and `damage_lib.tcl tristate` (undriven
  level, leak gated to the undriven states), t14 and t24.
* **arccheck** (`arccheck.tcl`, own deck code; reads the bench from the Liberty's `@bench` lines and refuses any
  but `drive = cell_cext C input_slew_ns S0` / `hold = cell H`): the cell's declared arc (`set arccheck` in its
  `.func`: inv A→Y `cell_fall` at (0.03 ns, 0.0005 pF); XOR-XNOR A→XOR when B `cell_rise` at (0.1 ns,
  0.012 pF)). The pin is the output of C (ideal S0 ramp in, complement edge), side inputs the outputs of H,
  other outputs at `other_load_pf`; every copy starts at its DC operating point. Per cell and run, one copy with
  no pin capacitor plus 6 with: run 1 spans 1/8..4 × index/(5 ps/fF), run 2 (3 if needed) puts them at pin
  slews index × (1 ± 1.6/4.8/8 %) around the capacitor aimed from all copies so far; delay and transition
  are interpolated at the index between the two copies of that run whose pin slews bracket it. Where the
  no-capacitor pin slew is already above the index (the driver's fastest edge; the inv arc: 41 ps tt,
  52 ps ss at its 0.03 ns index) its own values are compared, as the Liberty takes that entry with none. At
  most 3 ngspice runs per corner (all cells in each deck; 2 in practice), fixed 2 ps step (vs 1 ps: ≤ 0.11 ps).
  Limit max(5 %, 2 ps).
* **libcompare**: parses both files (comments ignored), every group/attribute keyed by path (+ related_pin,
  when, related_pg_pin, timing_type); fails on any missing/extra item, table size, text or number outside the
  tolerance.
