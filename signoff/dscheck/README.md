# signoff/dscheck — independent datasheet checker

Checks every figure of a committed datasheet page (`docs/datasheets/<cell>.md`) against its source, its
definition and an independent simulation. It shares nothing with `char/` or `docs/datasheet*.tcl` (they were read
for what each figure *means*, never for code): own page reader, own readers of the LEF, GDS, hand schematics,
registry and kit files, own walks of every input change. The bench simulations reuse signoff/libcheck's modules
(`lc_liberty`, `lc_bench`, `lc_sim`, `lc_wave`, `lc_model`, and the evaluation helpers of `libcheck.py`:
`edge_kind`, `energy`, `_pin_cap_of`, `drive_map`), which are themselves independent of `char/`: libcheck is the
project's independent simulator, and a datasheet figure that comes from the Liberty is simulated on the bench the
Liberty's own `@bench` lines define, with libcheck's decks and measurements.

    signoff/dscheck/dscheck.sh PAGE.md [PAGE.md ...] [--out DIR] [--jobs N] [--libdir DIR] [--full] [--report FILE] [--quiet]
    python3 signoff/dscheck/damage.py suite PAGE.md ... [--out DIR]     # edited pages must fail (run by t27)
    python3 signoff/dscheck/damage.py list PAGE.md ...                  # the damage cases
    bash tests/t27_dscheck.sh     # every committed page of the registry's cells + damage suite + the issue's edits

The page's cell comes from its title. Inputs, as libcheck takes them: the Liberty of each corner
(`LIBDIR/lamx__<corner>.lib`, `--libdir`, default `build/lib`; corners from `char/corners.txt` through
`scripts/registry.tcl`), `LIBDIR/lamx.lef`, the extracted netlists the Liberty's `@bench netlist` lines name
(`build/<cell>/ext/<cell>.spice`), the hand schematics `cells/<cell>/<cell>.spice`, the cells' GDS
(`build/<cell>/layout/`, physical pages) and Magic extraction (`build/<cell>/phys/ext/`), the kit
(`$PDK_ROOT/$PDK`: models through `@bench models`, `libs.ref/sky130_fd_sc_hd/{spice,lib,lef}`) and the flow's hs
Liberty (`$FLOW_HOME/platforms/sky130hs/lib/`).

Exit codes: 0 every figure agrees, 1 a figure disagrees, 2 usage / input / tool error (a page whose sections,
lines or tables cannot be read is refused, never passed; a missing file; an ngspice error), 3 nokit (`dscheck.sh`
sources `scripts/kit.sh` first). Output: one line per check, `PASS|FAIL <page>: <section> | <row> | <column>:
page <value> <source> <independent value> diff … limit …`, a summary per kind of check (checks, failures, the
largest share of its limit any check used), the figures the sampled plan does not simulate (below), a JSON report
of every check (`OUT/report.json`, or `--report`) and a last line `DSCHECK PASS|FAIL|ERROR …`. Run folder `OUT`
(default `build/dscheck/`): libcheck's `.spiceinit` (one ngspice thread), `decks/`, `cache/`, `peers/` (the kit
peers' netlists), `bench_cal20ps/` and `fixed_1500ps/` (bench results). Every file is written to a private name
and renamed; nothing is half-written. Progress: one line per ngspice run of each worker.

## Page reader (`ds_page.py`)

A page is read line by line: the sections must be the generator's, in its order, and every non-empty line of a
section must match one of the reader's patterns (the prose lines with every figure they carry as a captured
group; tables by their header and shape). A line, section or table cell it cannot place is an error (exit 2), so
an added figure never passes unseen. Every number becomes a figure with its place (section, row, column) and its
character span (the damage code edits exactly that span).

## What is checked

Kinds of check: **exact** (words, names, lists, counts, edges, table shapes: equal); **printed** (a figure that is
a number of a file: equal to it to the page's printed precision, half a unit of the last digit the generator's
format prints: `.1f` ps, `.2f` fJ / fF / um, `.3g` nW, `.4g` comparison values, `.3f` um of the LEF);
**sim** (a simulated figure: libcheck's limit max(2 % of the simulated value, floor): time 0.5 ps, capacitance
0.05 fF, energy 0.1 fJ, leakage 2 pW; a settled level 0.5 mV); **ratio** (the printed ratio rounds a value in the
interval the printed ours and peer allow).

| section / figure | checked against | how |
|---|---|---|
| header: models file, corners, section, temperature, VDD, design-note links | registry corners (char/corners.txt), each Liberty's `@bench` models / section / temp_c / vdd_v, the files | exact / printed |
| function, three_state, inputs, outputs, supply pins and their order | registry (`.func`), each corner's Liberty function / three_state (equal at every vector), the hand schematic's `.subckt` line | exact |
| truth table (every vector, `z` where undriven) | the `.func` (own Boolean evaluation) **and**, at every corner, the DC operating point of the extracted netlist: inputs through 400 Ω, every output pulled through 1 MΩ to VGND and to VDD (libcheck's DC map: driven to 1 / 0 within 10 % of VDD against both pulls, undriven when it follows the pull) | exact / sim |
| inputs on a diffusion, driver, holder, max_capacitance, max_transition | the hand schematic (an input on a source / drain), `@bench drive` / `hold`, each Liberty's pin attributes, the registry | exact / printed |
| size: width, height, area, sites, site width | LEF `MACRO SIZE` and `SITE` (own reader), each Liberty's `area` | printed / exact |
| transistors: count, names in order, W each, total W per type, L | the hand schematic (own reader) | exact / printed |
| output swing: load, 0.95 / 0.05 of the definition, VDD, limits | the definition (own constants: 10 fF, 0.95·VDD, 0.05·VDD), registry VDD | exact / printed |
| output swing: min high, max low | own walk (below), the level of every driven output at the end of every window | sim (0.5 mV) |
| output swing: levels checked, misses | own walk: levels read; misses = levels past 0.95 / 0.05 of VDD + outputs that do not switch + the three-state DC check (undriven outputs must follow each 1 MΩ pull within 0.05·VDD, driven ones hold their function against either pull: libcheck's DC map copies) | exact |
| Liberty table: points (100 ps, 3 / 12 fF, 50 %-50 %), columns, rows | the definition; each Liberty's thresholds; the rows = the Liberty's timing groups (related pin, output, timing type, when); '–' exactly where the Liberty has no such table | exact |
| Liberty table: every delay and energy entry, both corners | (a) the Liberty's entry at (0.1 ns, load) (own reading, no interpolation: an index point or a FAIL); (b) libcheck's bench simulation (sampled, **Plan**): delay = the largest over the group's side states of the edges that make the output rise / fall (enable: to V; disable: the last crossing of the 10 % level), energy = libcheck's `energy` per event (for a rising pin the Liberty's own rise_capacitance is subtracted, as the `@bench energy` definition says) averaged over the events | printed / sim |
| three-state paragraph: enable threshold, disable level and pull, corner, per-state energies | `@bench tristate_disable`, Liberty thresholds, first corner; energies as the table (a) and (b) | exact / printed / sim |
| input C rise / fall per pin, leakage average, per corner | (a) the Liberty's rise/fall_capacitance, cell_leakage_power; (b) simulation: pin capacitance per `@bench pincap` (libcheck's match on its reference copies, the largest over the pin's copies that switch, enable or disable an output; sampled, **Plan**), leakage = libcheck's DC power averaged over every input vector (held copies for undriven states) | printed / sim |
| delay of each input change: heading (netlist, 10 fF, 100 ps, 400 Ω), columns, rows | the definition; the rows = every ordered input change that switches a driven output (`.func`) | exact |
| delay of each input change: edge, delay per corner | the `.func` and own walk (edge exact; delay sim) | exact / sim |
| comparison sections, headings, corner, rows | registry `peer` groups (hd, then hs), the first corner, the comparison's figures (loads, inputs) | exact |
| ours column | our Liberty (worst / average of cell_rise and cell_fall of the combinational groups at the point; total energy per input transition rebuilt from rise/fall_power, the outputs that switch, VDD²·(rising loads + the pin's rise_capacitance); max(rise, fall) capacitance; cell_leakage_power), the LEF area; input charge / VDD (no Liberty source) and the leakage from simulation | printed / sim |
| hd column | the kit's hd netlists (subckts copied into the run folder, wrapped in our pin names by the `peer` map; functions and three_state from the kit's hd Liberty) on **our** bench with libcheck's code: every event at both loads (worst and average of both edges of every switching output; total energy = VDD·(charge from VPWR + into inputs ending high) − leakage·window, (rise + fall) / 2, from the copy of the event's last switching output, averaged over the events), pin-capacitance copies (loads: our smallest / largest load index, the peer declares no max_capacitance on our bench), DC leakage; area from the kit's hd LEF | sim / printed |
| hs column | the kit's hs Liberty (own cut-out and reading): area = Σ `area`, leakage = Σ cell_leakage_power, worst combinational cell_rise / cell_fall bilinear at (0.1 ns, load) with each index clamped | printed |
| ratio | the two printed values | ratio |
| physical pages (tap, fill) | header models; description, kind, pins (registry, hand schematic); ties (the hand schematic's resistors); width, height, area (GDS boundary 235/4, LEF), sites; drawn n-well area and perimeter (union of the GDS 64/20 shapes, own reader); rails row (met1 68/20 coverage of the 0.48 um band on each edge, pin label 68/5 on it: own GDS reading) and ports row (groups of the Magic extraction and the hand schematic) re-measured | exact / printed |

Not checked (said here, not hidden): the generation line's commit, the design notes' text, the energy-definition
paragraph (it has no figure), and on the physical pages the leakage, tie-resistance and LVS rows (their result
column must say PASS: re-measuring them means an ngspice run per corner with gmin 1e-18 S, KLayout R extraction
and netgen) and the "Limits and their reasons" section (derived from the kit's resistances and junction model).

### Own walk (`ds_swing.py`)

The definition of the swing table and the per-change delays (char/simcheck.tcl, read for its meaning): every input
an ideal linear 100 ps (0–100 %) ramp through 400 Ω into the pin, 10 fF on every output, the inputs walk a closed
path through every ordered pair of input states (own Euler circuit, Hierholzer), one window of 2/3 of the corner's
`win_ns` each; the level of every driven output is read 10 ps before each window ends; the delay of each change is
50 % of the first switching input (input order) at the pin to the first 50 % crossing of each output that is
driven before and after and changes. All logic cells of the registry share one deck per corner and one time grid
(one ngspice run per corner, shared through the cache by runs on any set of pages). Steps: a comb of breakpoints
after every edge (4 ps growing as τ/30 up to 40 ps over 1.5 ns), 100 ps elsewhere; against a run with every step
÷ 8 the delays move ≤ 0.06 ps and the levels ≤ 0.0002 mV (17 Dec, tt, all four cells).

### Tolerances (why)

* sim (times, energies, capacitances, leakage): libcheck's own limits, never wider (2 % or 0.5 ps / 0.1 fJ /
  0.05 fF / 2 pW; their reasons: signoff/libcheck/README.md). The page rounds (0.05 ps, 0.005 fJ / fF), well
  inside the floors.
* levels (min high, max low): 0.5 mV. Two independent benches (this walk, char/simcheck.tcl: other path order,
  other steps) agree to ≤ 0.05 mV (measured: every level of every cell, both corners); the page prints 0.1 mV;
  0.5 mV is 5 print steps, 0.03 % of VDD, so a settled level above VDD (1.9000 V at 1.80 V) or below 0 fails by
  orders of magnitude, and a real half-swing miss by three.
* printed: half a unit of the last printed digit (the figure must be its source rounded); a figure written with
  more digits is still held to that half unit around the source value.
* ratio: the printed ratio (2 decimals) must round a quotient of values that round to the printed ours and peer
  (4 significant digits each): [min, max] of the quotient over those intervals, ± 0.005.
* counts, edges, names: exact.

## Plan: what is simulated (CPU budget)

t27 must stay within about 4 minutes on 2 cores. Every figure gets its exact and printed checks; the bench
simulations are sampled (`--full` simulates every datasheet point):

* walks: every cell, every corner (full);
* DC map and leakage: every cell and every kit peer, every vector (full);
* Liberty points (0.1 ns, 3 and 12 fF): per corner every three-state group of every cell (the einv's TE
  enable / disable in both side states: enable rise / fall, disable rise / fall, their energies) and the one
  combinational group with the largest delay at 12 fF (the Liberty's own value picks it; today XOR-XNOR
  `B→XNOR (!A)`): every kind of entry (delay, energy, enable, disable, three-state energy), both edges, both
  loads, both corners. The 12 fF entries of every arc are simulated anyway by t25 (libcheck samples (0.1 ns,
  12 fF), index (1, 2), of every table at both corners), and each page entry equals its Liberty entry to the
  printed digit here;
* pin capacitance: per corner the copies of the one input with the largest Liberty capacitance (today XOR-XNOR A:
  a pass-transistor input, both side states, both load kinds) and the references: input C rise / fall at both
  corners, ours input cap and input charge / VDD in the comparison;
* kit peers (first corner): every hd group in full (delays, energies, input cap and charge of every pin, leakage):
  the hd column has no Liberty entry of ours behind it, so every one of its figures is simulated.

The figures without a simulation are listed (`---- N figure(s) have no simulation in the sampled plan`) and in the
JSON report (`not_simulated`); their other checks run.

Speed-ups over a plain libcheck run (results unchanged): the pin-capacitance copies and references are measured
at their given driver capacitor in one libcheck measurement stage without the calibration run libcheck does first
(`solve_fixed`: `lc_sim._run_batch`, same decks and measurements; the dense-step region covers 1.5 ns after the
edge instead of the calibrated activity; every capacitance came out identical to all printed digits of a
libcheck `solve` run, 17 Dec); libcheck's calibration runs take steps of at most 20 ps here instead of 100 ps
(with 100 ps the solver rejects steps: the calibration decks took twice as long; calibration only picks the driver
capacitor, every figure comes from the measurement runs; bench results are cached in a folder per setting). Work
is spread over `--jobs` worker processes (default 2), one ngspice each: per corner a bench task (DC map, one
libcheck solve of all the points, then the fixed copies) and a walk task, the longest first.

Run counts (sampled plan, nothing cached): 12 ngspice runs, 386 copies: per corner one DC deck (54 copies;
132 with the kit peers), one calibration and one measurement deck of the Liberty points, two decks of pin
capacitance and references, one walk deck.

## Damage suite (`damage.py`, run by t27)

The checker's truth is computed once (from the cache: the check's own run came first, nothing is simulated again)
and every case is checked in-process on it. On every page (rules, not a list: the figures are found on the page):

* must fail (a failing check **on the edited line** that the unedited page does not have): the issue's edits as
  rules (the first Liberty row's first-corner rise halved at both loads: on the XOR-XNOR page exactly
  `A→XOR (!B) | 30.2 / 68.8`; the first corner's min high = VDD + 0.1 V: `1.9000 V`); a Liberty delay, a Liberty
  energy, a per-change delay and the leakage halved and doubled; max low −0.1 V; min high / max low exchanged; the
  two corners' swing rows exchanged; rise / fall exchanged in a Liberty row (delays, energies); the two corners'
  columns exchanged in a Liberty row and a per-change row; a per-change edge exchanged; input C rise / fall
  exchanged; a truth-table value flipped; ours / hd exchanged in **every** row of every hd table and ours / hs in
  one hs row; a transistor width +0.1 um; the sites +1; the width +1 site;
* must be refused (exit 2): a Liberty row with a cell removed, the `Output swing` section removed, an unknown line
  in a section;
* gates, both signs, the figure written at (independent value ± 0.8 × its limit) must pass and at ± 1.2 × must
  fail, looking at that check alone: per page every printed format in use (.1f, .2f, .3f, .3g, .4g, .6g), the
  ratio, and every simulated kind per section: levels (min high, max low), times (Liberty, per change, hd), energy
  where 2 % rules and where the floor rules, capacitance (2 %: XOR-XNOR A; floor: the hd pins), leakage (2 %: ours;
  floor: the hd peers). No simulated time lies below 25 ps (2 % = the floor), so the time floor gate is n/a;
* must pass: the unedited page (control).

Physical pages: the sites, the n-well area and the width changed must fail; the control passes.

## Results (17 Dec 2026: the committed pages, build of main 71407a0 with its `make lib`, copied)

Every committed page passes, sampled plan (t27's) and full plan: 1432 checks (sampled; 314 figures without a
simulation in that plan) / 1786 checks (`--full`), none failing. Largest difference per kind of simulated figure
(full plan; in brackets the largest share of the check's own limit):

| figure | checks | worst difference (page − independent) | share of limit |
|---|---|---|---|
| output swing min high / max low (own walk) | 16 | −0.038 mV | 7.7 % |
| delay of each input change (own walk) | 104 | −0.069 ps (−0.08 %) | 4.2 % |
| Liberty table delays, combinational | 128 | +0.066 ps (+0.09 %) | 4.4 % |
| Liberty table delays, three-state enable / disable | 16 | +0.089 ps (+0.06 %) | 3.1 % |
| Liberty table internal energies | 128 | −0.020 fJ (−0.17 %) | 8.7 % |
| three-state pin energies (paragraph) | 8 | −0.008 fJ (−0.10 %) | 5.0 % |
| input C rise / fall (page prints 0.01 fF) | 32 | −0.008 fF (−0.30 %) | 14.8 % |
| leakage average (page prints 3 digits) | 8 | −0.0039 nW (−0.35 %) | 17.4 % |
| comparison ours: delay worst / average | 20 | +0.034 ps | 2.6 % |
| comparison ours: total energy per input transition | 10 | +0.003 fJ | 1.3 % |
| comparison ours: input cap / input charge / VDD | 11 / 11 | +0.0013 / +0.0013 fF | 2.6 / 2.4 % |
| comparison ours: leakage | 5 (+5 hs) | +0.0003 nW | 1.2 % |
| comparison hd: delay worst / average | 20 | +0.082 ps (+0.10 %) | 4.8 % |
| comparison hd: total energy per input transition | 10 | −0.029 fJ (−0.09 %) | 4.3 % |
| comparison hd: input cap / input charge / VDD | 11 / 11 | +0.003 / +0.0013 fF | 6.0 / 2.6 % |
| comparison hd: leakage | 5 | −0.000003 nW | 0.1 % |

Every printed figure equals its source to its printed digit (550 checks; the largest uses 100 % of the half unit:
an entry at a rounding tie, e.g. −10.965 printed −10.97), every ratio its printed pair (82), every exact check holds
(437). Damage suite: 466 cases on the six pages, all as expected (about 9 s, nothing simulated).

t27, empty run folder, `taskset -c 0,1`, 17:54: **3 min 31 s** wall (check 196 s, damage suite 9 s, the issue's
edits and the exit codes 6 s), 221 s user CPU: another job's two ngspice runs were pinned to the same two cores
for most of it (1.05 cores' worth of CPU reached this test); in a quieter moment (load 4–6) the check took
150 s. The full plan on the same cores took 11 min (25 ngspice runs, 912 copies).

Since then (17 Dec, 18:50): every kit peer group is simulated by default (the hd column had been checked only
by its ratio for xor2 + xnor2, mux2 and mux2i); the pages' total energy per input transition is the mean over an
event's output copies (compare_hd.tcl), which this checker rebuilds and simulates alike. t27, empty run folder,
`taskset -c 2,3` while another test ran on cores 0-1: 149 s (1471 checks, 19 ngspice runs, 602 copies; 280
figures without a simulation of their own, each equal to the Liberty entry it restates, which t25 re-simulates at
its sampled points).

Noticed:
* the hd peers' pin-capacitance copies are loaded with the characterisation's smallest and largest load index
  (0.5 / 50 fF), ours with the smallest index and each output's max_capacitance (XOR-XNOR 12 fF, einv 35 fF): the
  two input-cap columns are not quite the same definition (left alone).
