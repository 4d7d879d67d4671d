# signoff/chains — the real-path gate (STA on our Liberty vs ngspice on our extracted cells)

Our Liberty is characterised with a 400 Ω Thevenin driver on every input and side input (char/README.md).
The XOR-XNOR's inputs A and B feed diffusions (pass transistors): a real driver (our `lamx__inv_1`) sees a
load that grows with the XOR-XNOR's output load, and a side input held by a real inverter output is weaker
than 400 Ω. This gate measures what that does to STA on real paths: chains of our own Magic-extracted cells in
ngspice against OpenSTA reading our Liberty, with the same load capacitances on both sides.

    signoff/chains/chains.sh                                    # every corner of char/lamx_env.tcl, lib/*.lib, UNMET.md
    signoff/chains/chains.sh --corner ss                        # one corner
    signoff/chains/chains.sh --out build/chains/new build/lib/lamx__tt_025C_1v80.lib build/lib/lamx__ss_100C_1v60.lib
    signoff/chains/chains.sh --help                             # options: --unmet FILE, --reuse DIR, -j N, --list

Exit 0: every gate passes; 1: a gate fails; 2: usage, bad input or tool error; 3: `nokit`.
Test: `tests/t26_chains.sh`. Every number is in `settings.tcl`.

## What is built (chains.tcl)

Nothing is typed per cell: the logic cells are the registry's (`scripts/registry.tcl`, kind logic); their pins,
functions and chain cases (`chains` in the `.func`) come from the `.func`, their `when` states from the Liberty's timing arcs. The only
cell named is `real_cell` = `lamx__inv_1` (driver, holder and load).

1. **Single-cell chains** (`chains {single {LOADCASE...}}`), for each logic cell X, each input p, each side-input
   state of p's arcs (one per distinct `when`; the first side assignment that satisfies it and makes an output
   switch; arcs without `when`: every sensitising assignment), each load case it declares (inv<N>, cmax):

        ideal ramp (0.1 ns 20-80 %) -> inv_1 "drv" -> X.p          X = "dut"
        every other input of X      <- inv_1 "hold_<pin>" whose input is tied to a rail (holds the `when` value)
        every output o of X         -> (a) 1 inv_1 "ld_<o>_0"   (b) 4 inv_1 "ld_<o>_0..3"   (c) C = max_capacitance of o
                                       inv_1 load outputs are left unloaded

   Chain id `<p>.<side state>.<load>`, e.g. `A.B1.inv4`, `B.A0.cmax`, `A.inv1` (inverter: no side input).
2. **Cascades** (`chains {cascade {{out O in I stages N} ...}}`): N cells in a row, stage k's output O -> stage
   k+1's input I, every other input of every stage held by an inv_1 at each state in which O follows I (found
   from the `.func`), started by an inv_1 driver, the last O loaded by 1 inv_1; the other outputs are unloaded.
   The XOR-XNOR declares `{out XOR in A stages 4}`: ids `casc4.XOR.B0`, `casc4.XOR.B1`.

Both edges of the ramp are simulated; the case is named by the edge at the cell-under-test's input
(`dut.p`, or `s1.A` of a cascade): `r` or `f`. Today: 17 chains, 394 compared numbers per corner.

**What is compared** (for each chain and edge), ratio = STA / SPICE:

| tag | quantity | kind / window |
|---|---|---|
| `d:<inst>.<in>-<out>` | stage delay, 50 % of the cell's switching input → 50 % of each switching output, for every cell on the path (driver, cell under test, cascade stages, first load inverter) | delay 0.95..1.20 |
| `p:<inst>.<out>` | path delay, 50 % of the ramp → 50 % of every chain end (a switching output that drives no measured cell) | delay 0.95..1.20 |
| `t:<inst>.<out>` | transition 20-80 % of every switching output (including the driver's, i.e. the cell under test's input) | transition 0.90..1.50 |

Of identical load inverters on one net only the first (`_0`) is measured; the others are the same circuit on
the same net in both SPICE and STA.

## SPICE side

* Netlists: `build/<cell>/ext/<cell>.spice` (Magic extraction; `make ext`), never the schematic. Continuation
  lines are joined, `**FLOATING` comments dropped; `sky130_fd_pr__special_nfet_01v8` devices are kept when their
  W/L lies inside a bin of the kit's special model (`sky130_fd_pr__special_nfet_01v8__tt.pm3.spice`, W 0.36–0.42 um),
  else renamed `sky130_fd_pr__nfet_01v8` (the deck comments say how many). Pins connected by name (VPWR, VPB →
  vdd; VGND, VNB → 0; logic pins from the chain), whatever order Magic wrote.
* Corner: model section from the library name (`lamx__<section>_<TTT>C_<V>v<VV>`) or an `@bench section S` line in
  the Liberty's header comment; VDD = `nom_voltage`, temperature = `nom_temperature` (must agree with the name).
  Models `$KIT_LIB` (`sky130.lib.spice`).
* One deck per Liberty with every chain (one ngspice run, one thread), inlined subckts. Ideal ramp 0 → VDD over
  `ramp_slew / 0.6` at t0 = 0.2 ns, back to 0 one window later. Window per edge = max(4 ns, ⌈3 × largest value in
  any transition table of the Liberty⌉) (today 4 ns at tt, 5 ns at ss).
* `.tran` with a fixed largest step `tmax` = 2 ps everywhere, gear, reltol 1e-4. Against a 1 ps run of the tt
  deck: every 50 % crossing within 0.07 ps, every transition within 0.9 % (the worst is a 19 ps edge); 5 ps
  steps gave 4.8 %, 10 ps 19 % on that edge, so 2 ps stays.
* Checks (else error, exit 2): every net within 2 % of its logic value (from the `.func` functions) at the end
  of each window; every switching net has its 20/50/80 % crossings in the expected direction; no net crosses
  50 % twice in a window (glitch).

## STA side

* `read_liberty` (the Liberty under test), `read_verilog` of a generated structural Verilog of all chains
  (`sta/chains.v`; holders get `1'b0`/`1'b1` on their inputs), `link_design`, `set_input_transition 0.1`
  on every ramp input, `set_load <max_capacitance>` on the nets of load case (c). Wires are ideal (no
  parasitics between cells on either side).
* **Which `when` arc.** With the constants, OpenSTA's own constant propagation disables the `when` arcs
  that are false (listed as `constant` by `report_disabled_edges`), so the **delays** use the intended arc.
  But its **vertex slews** are still the min/max over every arc into the pin, including those
  constant-disabled arcs and the arcs from the constant side pin: e.g. tt, XOR-XNOR A falls with B = 1,
  XOR rise: `report_slews` gives 0.0829:0.2074 ns, while the B arc alone gives 0.0873 ns; the 0.2074 is
  the `!B` arc's slew and it would feed the next cell. So the script also `set_disable_timing`s, edge by edge
  (`get_timing_edges`), every edge from a held pin and every edge whose `when` (`$edge cond`) is false under the
  held values. Checks (else error): every edge we disable is also in OpenSTA's constant-disabled list; exactly
  one enabled arc from the switching input to each measured output; at every measured pin the min and max
  arrival and slew are equal (one arc, one slew). The decisions are written to `sta/arcs.txt`.
  (`set_case_analysis 1` on the side pin instead of the constants gives the same 0.0829:0.2074, so it is not used.)
* Numbers: `report_arrival` and `report_slews` (`-digits 6`) at every measured pin; `report_checks -path_delay
  min_max -fields {slew cap input_pins}` of every chain end, both edges, is in `sta/sta.log` for reading.
  Any `Warning`/`Error` line from OpenSTA is an error.

## Output: `<out>/<corner>/` (default `build/chains/<corner>/`, corner = `tt_025C_1v80`, ...)

* `table.txt` — one line per compared number: `case-id cell kind spice_ns sta_ns ratio in|OUT`.
  `case-id` = `<chain>/<r|f>/<tag>`, e.g. `A.B1.inv4/f/d:drv.A-Y` = chain A.B1.inv4, dut.A falling, stage
  delay of the driver from its A to its Y. `cell` is the cell under test of the chain (the driver's row of an
  XOR-XNOR chain belongs to the XOR-XNOR: its load is the XOR-XNOR's input).
* `summary.txt` — per cell: min and max delay ratio, min and max transition ratio, count outside, worst case
  (the one farthest outside its window on a log scale). `<out>/summary.txt` joins the corners of a run.
* `gate.txt` — every UNMET row of this corner with what it accepts, every accepted and failed case, and the
  tagged last line `chains: PASS|FAIL: <corner>: ...`.
* `unmet_rows.md` — the UNMET.md rows that would accept today's out-of-range cases, one per cell, chain family and
  kind (to copy into UNMET.md; see below).
* `spice/chains.sp`, `chains.out`; `sta/chains.v`, `chains.tcl`, `sta.log`, `arcs.txt`.

## The gate (gate.tcl) and UNMET.md

`lamx::chains::inside kind ratio` is the one verdict: delay 0.95 ≤ r ≤ 1.20, transition 0.90 ≤ r ≤ 1.50.
UNMET.md holds one row per figure not met, not one per case. A row accepts the out-of-range cases of one
kind of one cell at one corner whose case-id matches a Tcl `string match` pattern (4 columns):

    | real-path STA/SPICE delay | 0.95..1.20 | 0.461..9.165 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 casc4.* |

`figure` = `real-path STA/SPICE <kind>` (delay | transition); `required` = exactly the gate's window of that
kind (settings.tcl `limits`); `measured` = `<min>..<max>`, the smallest and largest ratio (3 decimals) of the
cases the row accepts; `where` = `signoff/chains: <cell> <corner> <case-glob>`. The rules (`gate`, one proc):

* an out-of-range case is accepted by the **first** row in file order with its cell, corner and kind whose glob
  matches its case-id (in-range cases need no row and are accepted by none); an out-of-range case no row
  accepts fails;
* a row that accepts no case (of a corner that was run) is stale and fails — also a broader row placed after
  narrower rows that took all its cases;
* a row whose measured min or max differs from the min or max of the cases it accepted by more than
  `unmet_tol` (0.02) fails: rows are refreshed when the ratios move, and a row cannot hide a worse case;
* two rows with the same cell, corner, kind and glob fail (the second would take nothing);
* any line containing `signoff/chains:` must parse as such a row, else exit 2 (so the old per-case rows,
  `| real-path STA/SPICE ratio | delay 0.95..1.20 | ratio 0.812 | ... <case-id> |`, stop the run);
* rows of corners not run are ignored.

`unmet_rows.md` proposes the fewest sensible rows: one per cell, corner, chain family and kind with
out-of-range cases, the family glob being the chain name's first dot-separated field and `.*` (`A.*`, `B.*`,
`casc4.*`; the driver's rows of an XOR-XNOR chain belong to the XOR-XNOR and match its family too). The
families are disjoint, so their order does not matter; a narrower row (e.g. `casc4.XOR.B0/*/d:ld_*`) put
before its family row takes its cases first. `gate.txt` lists every row (`ROW`: cases accepted, min and max
with their case-ids), every accepted case with its row's line (`ACCEPTED`) and every failure (`FAIL`).
Today (lib/ of 72f9da1): 8 rows per corner (inv_1 A.* delay and transition; XOR-XNOR A.*, B.*, casc4.* delay
and transition) accept 243 (tt) and 261 (ss) out-of-range cases.

## Limits (what this does not show)

* One ramp slew (0.1 ns) into the driver; the driver is always `lamx__inv_1`. Only the first input of a
  cascade is chained (XOR → A); no XNOR cascade.
* Loads (a), (b) are inverter inputs with open outputs: STA evaluates those inverters at 0 pF, below the
  smallest load index (0.0005 pF), by extrapolation; the inverter behind a slow (> 1 ns) XOR edge switches
  before its input reaches 50 %, so its 50-50 delay is a few ps and its ratio can be large (9.2 at tt).
* No wire parasitics between cells; intra-cell parasitics only from the Magic extraction.
* One input switches at a time; no simultaneous switching, no glitch power, no min/max (one corner per run).
* Transitions are 20-80 % in both tools (Liberty `slew_derate_from_library 1`).

## Run time

One ngspice run per Liberty (17 chains, 119 cell instances, two windows at 2 ps): 60 s (tt) and 73 s (ss)
side by side on a machine with load ~5 of 8 cores; OpenSTA, compare and files < 1 s per Liberty. `--reuse DIR`
skips ngspice when `DIR/<corner>/spice/chains.sp` is byte-identical to the new deck (a damaged Liberty of the
same corner, max_capacitance and transition tables gives the same deck). tests/t26_chains.sh (58 synthetic
gate cases, both corners, then 5 reusing runs): 1 min 13 s under `taskset -c 0,1` with load ~6 of 8 cores.
