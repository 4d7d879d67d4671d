# signoff/libcheck — independent Liberty checker

Re-simulates every logic cell of a Liberty file from the bench written in its own header
(`@bench KEY = VALUE` lines, contract: `docs/liberty_bench.md`) and compares the result with
every kind of number in the file. It shares nothing with `char/`: own Liberty reader/writer, Boolean
expressions, netlist handling, ngspice decks, measurements and damage code, in Python 3 (standard library +
numpy). From outside it takes only what the bench names: the kit's models and the extracted netlists
`build/<cell>/ext/<cell>.spice` (`make ext`).

    signoff/libcheck/libcheck.sh LIBERTY [--cells C ...] [--out DIR] [--jobs N] [--quiet]
    python3 signoff/libcheck/damage.py suite LIBERTY OUTDIR [--cells C ...]   # damaged copies must fail
    python3 signoff/libcheck/damage.py list LIBERTY                           # the damage cases
    bash tests/t25_libcheck.sh     # every lib/lamx__*.lib: check + damage suite (LIBCHECK_LIBS=glob overrides)

`libcheck.sh` exit codes: 0 every check passed, 1 a check failed, 2 usage / input / tool error (no
`@bench` lines, a bench kind the contract does not define, missing netlist, ngspice error), 3 nokit
(also `damage.py suite`, before it writes anything). Output: one line per check
(`PASS|FAIL id: lib … sim … diff … limit …`), a table per entry type (checks, failures, worst
difference), one tagged last line `LIBCHECK PASS|FAIL|ERROR <file>: …`, and a JSON report of every check
(`OUT/report_<file>.json`, or `--report`). Run folder `OUT` (default `build/libcheck/`): `.spiceinit`
(one ngspice thread + the kit's ngspice init lines), `decks/` (decks, logs), `cache/` (results).

## What is checked (every logic cell = every cell with a pin that has a `function`)

| check | how | limit |
|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of every timing group | 3 table points: (smallest slew, smallest load), (largest, largest), an off-diagonal middle point (index (n-1)//2, m//2); the related_pin edge with the side inputs in each `when` state; delay input threshold → output threshold, transition lower → upper slew threshold ÷ `slew_derate_from_library`; thresholds from the Liberty | 2 % or 0.5 ps |
| `rise_power`, `fall_power` of every internal_power group | the same 3 points and copies; energy per the @bench definition (below) | 2 % or 0.1 fJ |
| arc logic | the output switches (driven before and after) on every event of a combinational arc, in the direction `timing_sense` says (simulated); `related_pin` is an input; `when` names side inputs only and can be true; `timing_type` combinational, three_state_enable or three_state_disable (others: FAIL) | exact |
| `function` | DC operating point at every input vector (DC sources through 400 Ω, as for leakage, outputs open) where the Liberty says the output is driven: output within 10 % of VDD of the rail the function gives | 10 % VDD |
| DC map, `three_state` | every input vector, DC sources through 400 Ω, every output pulled through **1 MΩ** to VGND and, in a second copy, to VDD (`PULL_R`, the checker's own choice: the einv holds its driven Z within 1.0 % of VDD against it at ss, and its undriven Z follows it to 0.11 %). An output *follows the pull* (≤ 10 % of VDD pulled down and ≥ 90 % pulled up) = undriven; within **10 % of VDD** of one rail in both copies = driven to it; else neither (FAIL). An output with `three_state` E: undriven where E is true, driven to its `function` where false; an output without: driven to its function in every vector (`function_pull`) | 10 % VDD |
| three-state groups (`timing_type`, `timing_sense`, `related_pin`, `when`) | from the DC map: the edge of `related_pin` that takes the output from undriven to driven (V) *enables* it, the opposite edge *disables* it, per side state. A `three_state_enable` (`_disable`) group must have such an edge in some side state (in every state of its `when`, when it has one); `timing_sense` positive_unate when that edge rises, negative_unate when it falls (edges of both directions in one group: FAIL); a group without `when` must have each table from exactly one state (else the contract wants one group per state); a group with `when` holds the tables of the edges its states make and no other (contract, "Timing groups": a table whose edge no state of the group makes is absent; one it makes and lacks FAILs); the tables are then compared with the bench copies of those states and edges (below) | exact |
| arc coverage | every event of the DC map has its group: per output, input and side state where the input's edge switches the output (driven both before and after, levels differ) a combinational group of that `related_pin` whose states hold it; where it enables/disables it a `three_state_enable` and a `three_state_disable` group and an `internal_power` group | exact |
| enable `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` | the 3 sampled points of each table; enable copy of the contract (output `.ic` at the rail opposite the level V it is driven to, released at time 0; load = the table's load index); delay pin input threshold → output threshold (the Liberty's, 50 %), transition lower → upper slew threshold; V = 1: cell_rise / rise_transition, V = 0: cell_fall / fall_transition; the output must end at V | 2 % or 0.5 ps |
| disable `cell_rise`, `cell_fall` | 3 sampled points; disable copy (load index C and `pull_ohm` R to the rail opposite V, a source of its own for V = 0); the DC start within F/2·VDD of V's rail (else FAIL: the bench refuses that copy); delay pin input threshold → the **last** crossing of (1 − F)·VDD falling (V = 1: cell_fall) / F·VDD rising (V = 0: cell_rise) within the energy window (none: FAIL) | 2 % or 0.5 ps |
| disable `rise_transition`, `fall_transition` | the literal scalar 0: template `scalar`, one value, no index, = 0; missing: FAIL | exact |
| `rise_power`, `fall_power` of an enabling pin's internal_power groups | the 3 sampled points, events of the group's states: rise_power from the edge that enables the output to 1 or disables it from 0, fall_power from the edges that enable it to 0 or disable it from 1 (contract); energy per @bench `energy` with the `tristate_energy` changes (below) | 2 % or 0.1 fJ |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | per the @bench `pincap` match (below), the largest over the side states in which the pin switches an output (simulated) or enables or disables one (DC map; an enabling pin's rise_capacitance from its enabling edges, fall_capacitance from its disabling edges for the einv's TE), the load kinds and the extra capacitors; three-state outputs in those copies set up as in the enable / disable / idle copies; `capacitance` against the simulated max and = max(rise, fall) of the file itself | 2 % or 0.05 fF; identity 1e-5 |
| `leakage_power` per `when`, `cell_leakage_power` | DC power of all sources per input state (inputs on DC sources through 400 Ω, the contract's value); in a state with an undriven output (DC map) two copies, every undriven output held through `hold_ohm` to 0 V and to VDD, each output source counted, the larger; the when-states cover every vector once; cell value against the simulated average and the file's own average | 2 % or 2 pW; identity 1e-4 |
| units | `time_unit`, `capacitive_load_unit`, `leakage_power_unit`, `voltage_unit` read and applied to every number (energy = cap unit × voltage unit²); `nom_voltage`, `voltage_map`, `nom_temperature` agree with the bench | 1e-6 |
| `max_capacitance` | ≤ the largest load index of every table of the output (three-state groups included; the disable group's scalar transitions have none) | exact |
| `max_transition` | enable transitions included (related input: the enabling pin); every transition STA can read is ≤ the output's max_transition (pin value, else `default_max_transition`): each rise/fall_transition table read as STA does (bilinear between the bracketing indices) over slew [smallest index, related input's max_transition] × load [smallest index, output's max_capacitance]; the maximum of a bilinear surface over that rectangle lies at a grid point inside it, a crossing of a boundary line (slew = max_transition, load = max_capacitance) with a grid line, or the corner, so those points are evaluated (exact, no sampling). A max_transition beyond the largest slew index or a max_capacitance beyond the largest load index (the table would be extrapolated) is a FAIL | exact |

Arcs without `when` cover every side state (timing: the worst; power: the mean). What the checker
cannot check (other table shapes or timing types, internal_power on inputs, a scalar table anywhere but a
disable group's transitions) is a FAIL, never a skip. Three-state rows carry a tag (`[three_state_enable]`,
`[three_state_disable]`, `[three_state]`, `[enable pin]`, `[undriven]`) and are summarised apart.

### Tolerances and floors (why)

* 2 % relative, the brief's limit. Measured agreement with every entry of the 20:28 files is ≤ 0.15 %
  and uses ≤ 5 % of any entry's limit, so copies with every number ±1 % still pass.
* 0.5 ps for times: 4× the simulation's own step error (≤ 0.13 ps, below); 2 % of the smallest entries
  (12 ps) is 0.25 ps, under what two independent benches can promise.
* 0.05 fF for capacitances: 1/50 of the smallest pin capacitance (2.49 fF); step error 0.003 fF.
* 0.1 fJ for energies: internal energies cross zero (negative entries are real), so a relative limit alone
  is meaningless near 0; step error 0.005 fJ.
* 2 pW for leakage: ngspice's default gmin (1e-12 S) across a 1.8 V junction carries 1.8 pA, so leakage
  of a few pW (inv_1 with A low: 3.4 pW) is gmin-dominated; both benches use the default and agree to
  0.01 %, but a floor below the gmin current would test the option, not the cell.

## Bench (from the @bench lines, per `docs/liberty_bench.md`; nothing about it is typed in the checker)

* Per copy a supply VPWR=VPB=`vdd_v` (its charge is the VPWR charge), VGND=VNB=0; `.lib <models>
  <section>`, `.temp temp_c`; netlists connected by pin name (Magic orders pins differently).
  `sky130_fd_pr__special_nfet_01v8` devices stay when a W/L bin of the kit's special-nfet model of that
  section (`lmin/lmax/wmin/wmax` read from the kit file) holds them, else become `sky130_fd_pr__nfet_01v8`.
* `drive = cell_cext C input_slew_ns S` (the only drive of the contract; the earlier `ramp_r R` and
  `ramp_cell C` are refused with an error): an ideal linear ramp of 20-80 % time S (0-100 % in S/0.6), the
  complement of the wanted pin edge, into library inverter C, whose output is the pin (a 0 V sense source
  sits between them), with an extra capacitor from C's output to ground. `hold` (side inputs): `cell C`
  inverter C, input at the opposite rail; or `r R` a DC rail through R. Driver and holder cells have their
  own supply (not counted). The measured output carries the table's load index, every other output
  `other_load_pf`.
* Every measured edge is its own copy, starting from the DC operating point (a settled state that does
  not depend on the window length — a pass-transistor output passing a weak 1 creeps for a long time).
* Slew index: the extra capacitor is set per edge so that the pin's lower → upper threshold time ÷ derate
  equals the index. Run 1 (calibration, one copy with both edges, dense steps over the pin edge only)
  simulates extra capacitors 0 and index ÷ 7000 s/F; a linear secant gives the next; run 2 measures it. A
  result within 1 % of the index is moved to the exact index with the slope of every quantity to the
  nearest other measurement, else the secant repeats (≤ 5 runs). An index more than 1 % faster than the
  pin edge with no capacitor is measured with none ("floored", as the contract says), in a one-edge copy.
* Energy: E = VDD·Q(VPWR) + Σ VDD·Q(into inputs ending high, side inputs included) − leakage(final state,
  from the DC copies)·W − VDD²·(load of rising outputs + the simulated rise capacitance of a rising
  input); entry = E / number of outputs that switched. Charge is integrated over exactly W from the edge
  (the start of the driver's input ramp), the same W the leakage term uses. (Until 16 Dec 20:40 the window
  ended W after the pin had moved 1 % of VDD, ≈ 0.1–0.3 ns later; slow XOR-XNOR outputs into 50 fF still
  creep then, which moved those entries by up to 0.07 fJ / 1 %.) At the window end every output must be
  within 2 % of VDD of a rail and the pin within 1 %, else that edge's energy (not its timing) is a FAIL.
* `pincap = match C KINDS max load LOADS extra_pf X1,… refs_pf C1,…` (the only pincap of the contract;
  C must be the drive cell): per switching pin, side state, load kind and extra capacitor a copy (fixed
  extra capacitor, no slew targeting) where driver C with its drive ramp and Xi on its output drives the
  pin; in the same runs the driver with the same Xi drives each reference capacitor Ci. LOADS: `min_load`
  = every output at the smallest load index of its own tables, `max_capacitance` = every output at its
  own declared max_capacitance. KINDS (`delay`, `slew`, each at most once): the reference capacitance with
  the same driver delay (ramp 50 % → pin input threshold) / the same pin slew (lower → upper threshold ÷
  derate), linear between the two references around it (outside them, or references not growing with C:
  a FAIL); the kinds combined by `max` (the only rule defined). rise_capacitance: pin rising. Other
  kinds, rules, loads, negative extras or fewer than two references: error (exit 2).
* Leakage, function and the DC map: static copies, inputs on DC sources through 400 Ω; outputs open, pulled
  (1 MΩ to VGND / to a source at VDD) or held (undriven outputs, `hold_ohm`). The open and pulled copies of
  every vector come first, in one `.op` deck (the map decides how every bench copy below is set up); the
  held copies, known only after the map, ride in the lightest calibration deck (read at t = 0).

### Three-state outputs (`@bench tristate_*`, contract section "Three-state outputs")

The five lines must have the contract's one form each (`tristate_enable = ic opposite_rail`,
`tristate_disable = pull_ohm R to opposite_rail threshold_vdd F`, `tristate_idle = ic_vdd X`,
`tristate_energy = text`, `tristate_leakage = hold_ohm R at_vdd 0,1 max`), else error (exit 2); they are
required once a cell has a `three_state` attribute or the DC map finds an undriven output. Every bench copy
(table point, pin-capacitance copy) is set up per output from the DC map of the states before and after its
edge: driven both: as above; *enabled* (undriven → V): `.ic v(O)` at the rail opposite V (held while the
operating point is solved, released at time 0; the driver's ramp starts at 0.2 ns); *disabled* (V →
undriven): R from the output net to VGND (V = 1) or to a DC source at VDD of its own (V = 0), and a 0 V source
between the cell's pin and the net that senses the pin current; *idle* (undriven both): `.ic` at X·VDD. A
point whose two edges need different setups (the einv's TE: enable and disable) is calibrated with one copy
per edge instead of one copy with both. Disabled and idle outputs need not settle at the window end (an
undriven output moves on the pull's RC, 20 ns at 40 fF). Energy (`tristate_energy`): an output counts as
rising (VDD²·C) when enabled to 1; for an output disabled from 1, VDD × its pin charge over the window is
subtracted; the event's outputs that switch, are enabled or disabled all count (DC map, not whether a
disabled output has moved yet); leakage(final state) is that state's leakage as defined (undriven: the larger
held copy).

Decisions where the contract leaves something open (recorded here and in the report):
* the three_state check's pull (the contract states none): 1 MΩ to either rail, levels within 10 % of VDD
  (the function check's limit);
* disable delay: the *last* crossing of the F level within the window (an edge's coupling kick could cross
  it first; every disable copy at both corners crosses once);
* the contract writes "50 % VDD" for the enable and disable delays' pin (and the enable's output) level; the
  checker uses the Liberty's `input_threshold_pct_*` / `output_threshold_pct_*` (50 in our files) as for
  every other delay;
* leakage(final state) in the energy of a disable: the final state's leakage_power as the contract defines it
  (the larger held copy), not the disable copy's own (pulled) state; the difference is < 0.02 fJ;
* a group without `when` whose table comes from more than one state, or whose edges rise in one state and
  fall in another: FAIL (the contract then wants one group per state);
* which side states count for pin capacitance: where the pin's edge switches an output (measured, as before)
  or enables / disables one (DC map, whether or not the output has moved by the window end).

### Simulation settings and accuracy

ngspice 45 batch, one thread, gear, reltol 1e-4. A comb of breakpoints (zero-valued PWL source) forces
small steps after the edge: spacing starts at 8 % of the slew index (4..16 ps) and grows as τ/40 with the
time τ since the edge, up to 16 ps, over the active span seen in calibration (+30 % + 0.1 ns); ngspice
cuts its step after each breakpoint, so the largest step is ≈ 0.4× the spacing (≈ 1.6 ps at the 30 ps
index); 20 ps elsewhere. Calibration: slew/12 growing as τ/20 over the pin edge, 100 ps elsewhere.
Checked once per bench against a run with every step ×0.25 (`--step-scale 0.25`, both cells, tt): the
largest change of any time 0.13 ps (400 Ω bench) / 0.12 ps (`cell_cext`; 20:28 file 0.115 ps, XNOR
fall_transition at 1 ns/50 fF), of any energy 0.005 / 0.0057 fJ, of any capacitance 0.0024 / 0.0031 fF,
leakage 0.

### Run counts (four logic cells, one corner, nothing cached)

17 Dec (einv, inv, mux2, XOR-XNOR): 113 points (sampled table points of every timing and power group, pin
capacitance copies: inputs × side states × 2 load kinds, 17 references) and 54 static copies (18 vectors ×
open / pulled down / pulled up) + 4 held copies (the einv's two undriven vectors). One `.op` deck (the DC
map) first; then calibration and measurement decks per slew index, a class of more than 40 copies
(`DECK_COPIES`) split into decks of near-equal size with the copies of one cell and pin together: 154 copies
in one 30 ps deck took 350 s on one core (2.3 s a copy; every copy follows the union of their time steps)
while the other core idled; split, 40 copies take 0.9–1.5 s each and both cores work (tt check 8 min 32 s →
4 min 40 s on the same loaded machine). **13 ngspice runs, ≈ 490 copies.** Each run spends ≈ 5 s loading the
kit models. Decks run 2 at a time (`--jobs`); a small later stage (≤ 24 copies) runs as one deck. Results are cached
in `OUT/cache/` keyed by the source hash of the simulation code, the content of the netlists the point uses
(its cell's, the driver's: a `--cells` run shares the full run's results), the bench (model
file hash, section, temperature, VDD, drive, hold, loads, window, the tristate values), the Liberty's
thresholds, the point (cell, pin, side state, slew, loads, fixed extra capacitor) and the output setups of
its two copies (driven / enabled / disabled / idle, from the DC map): a damaged copy re-simulates only what its
damage moved (a changed time or capacitance unit moves every table point and the `min_load` copies; a
changed max_capacitance moves the `max_capacitance` copies). ngspice works on file names private to the
process and thread (`decks/<tag>.<pid>.<thread>.sp/.raw/.log`, renamed to `<tag>.sp/.log` afterwards),
and every cache or report file is written to a private `.tmp` and renamed, so two checkers on one run
folder (a test run started while another is running) cannot read each other's half-written files.

Step accuracy of the three-state copies (einv, every step ×0.25, both corners): largest change of a disable
delay 0.19 ps (ss, 1 ns / 50 fF, a 2.8 ns entry), of an enable delay or transition 0.12 ps, of an energy
0.004 fJ, of TE's capacitance 0.0009 fF, of a leakage 0.0003 pW.

## Damage suite (`damage.py suite`, run by t25 per Liberty)

A damaged copy (own writer) must make the checker exit 1 with at least one failing check that the
undamaged base run does not have — so a Liberty that already fails still shows what each damage adds;
a pass case must add no failing check (and exit 0 when the base passes).

* must fail: ×2 on each entry type (the six tables, rise/fall_capacitance, capacitance, leakage_power
  value, cell_leakage_power); cell_rise/cell_fall, rise/fall_transition swapped on each timing arc in turn;
  rise/fall_power swapped on each power arc in turn; timing_sense flipped, `when` inverted, related_pin
  changed on each arc in turn; capacitance := min(rise, fall); output functions swapped; nom_voltage
  +1 %; time_unit, capacitive_load_unit, leakage_power_unit and voltage_unit (the power unit) changed.
* must fail, three-state (each must add a failing check *of the damaged entry*, a pattern per case, not just
  any failure): ×2 on the enable groups' cell_rise, cell_fall, rise_transition, fall_transition and the
  disable groups' cell_rise, cell_fall (each table kind on its own), on the enabling pins' (the pins a
  `three_state` names) rise_capacitance, fall_capacitance, capacitance, on rise_power and fall_power of their
  internal_power groups, on leakage_power of the states where an output is undriven; a disable group's
  rise_transition / fall_transition set to 1e-9 (just past the literal 0) and removed; enable and disable
  groups trading their timing_type; three_state inverted, and removed; a `when` added (the first side state)
  to each group without one; the enabling pins' capacitance := min(rise, fall). The general cases above
  (swaps, sense, `when` inverted, related_pin) run on the three-state groups too; swapping a disable group's
  two scalar 0 transitions changes nothing and is n/a.
* the library-wide unit cases (time, capacitance, leakage, voltage unit) are checked on the cheapest logic
  cell (fewest input vectors × outputs, inv_1): a changed time or capacitance unit moves every table point,
  so every cell checked is re-simulated (177 + 128 s of a 522 s tt suite with all four cells, 17 Dec); the
  unit is read once and applied by the same code to every cell.
* must pass: a rewritten undamaged copy (control); every characterised number +1 % and −1 % (each
  output's max_transition moves with it, so the exact max_transition check keeps its ratio: ss XNOR reads
  0.993 ns against 1 ns, a margin under 1 %; that check has its own limit gates below).
* gates, one entry moved relative to the checker's own simulated value, that entry's check inspected:
  per quantity (time, capacitance, energy, leakage) an entry where 2 % exceeds the floor at ±2.4 % (fail)
  and ±1.6 % (pass), and an entry where the floor rules at ±1.2× floor (fail) and ±0.8× floor (pass);
  capacitance = max(rise, fall) at +2e-5 (fail) / +5e-6 (pass); cell_leakage_power = average at +2e-4 /
  +5e-5; every max_capacitance = largest load index (pass) / ×1.001 (fail); every max_transition =
  largest readable transition (pass) / ×0.999 (fail), computed by damage.py's own bilinear code; the output
  whose readable maximum v_max lies off the grid (largest such) at v_max × 0.998 (fail) / × 1.002 (pass);
  one input's max_transition raised (bisection, 60 steps, on the own bilinear code) until that cell's
  largest boundary value is an output's limit × 1.002 (fail) / × 0.998 (every output passes); every
  input max_transition at its largest slew index (pass) / × 1.001 (fail: extrapolated) and every output
  max_capacitance at its largest load index (pass) / × 1.001 (fail), with the outputs' max_transition at
  2 × the readable maximum so that only the range decides (max_transition checks inspected). No pin capacitance is below 2.5 fF, so the
  capacitance floor case is reported n/a; at ss no time entry is below 25 ps (2 % = the floor), so the
  time floor case is n/a there (it runs at tt).
* three-state gates: the same ±2.4 % / ±1.6 % and ±1.2 / ±0.8 × floor cases on each three-state entry type
  alone (enable delay, enable transition, disable delay, enabling pin capacitance, their internal energy,
  leakage of undriven states), the relative case on the entry where 2 % exceeds the floor most (any excess:
  TE's 3.6 fF gives 0.072 fF against 0.05); where no entry of a type lies in a regime it is reported n/a.
  The DC map's level limit (10 % of VDD) is gated on `libcheck.classify` itself: pulled-down, pulled-up and
  both driven levels at 0.99 × (the state) and 1.01 × the limit (not that state).

## Results (17 Dec 2026: lib/ of main 3b74533, einv, inv, mux2 and XOR-XNOR, netlists from the GDS)

Both corners PASS, 544 checks each, none failing. Worst difference per entry type, tt / ss (in brackets the
largest share of any entry's own limit, tt / ss):

| entry type | tt | ss |
|---|---|---|
| cell_rise / cell_fall | −0.08 / +0.06 % (3.8 %) | +0.05 / +0.09 % (4.3 %) |
| rise_transition / fall_transition | −0.09 / −0.16 % (5.3 %) | −0.20 / −0.18 % (9.9 %) |
| rise_power / fall_power | −0.08 / −0.40 % (4.2 %) | −0.16 / −0.57 % (8.2 %) |
| rise / fall_capacitance, capacitance | +0.05 / +0.11 % (5.5 %) | +0.06 / −0.06 % (2.8 %) |
| leakage_power, cell_leakage_power | −0.03 % (1.6 %) | −0.00 % (0.1 %) |
| enable cell_rise / cell_fall [three_state_enable] | +0.02 / +0.04 % (1.9 %) | +0.02 / +0.02 % (1.0 %) |
| enable rise / fall_transition | −0.06 / −0.03 % (3.2 %) | −0.05 / −0.04 % (2.5 %) |
| disable cell_rise / cell_fall [three_state_disable] | +0.01 / +0.01 % (0.6 %) | −0.01 / +0.01 % (0.5 %) |
| disable rise / fall_transition | the literal scalar 0 | the literal scalar 0 |
| TE rise / fall_capacitance [enable pin] | +0.01 / −0.05 % (2.7 %) | +0.01 / +0.00 % (0.7 %) |
| TE rise_power / fall_power [three_state] | −0.09 / −0.04 % (4.6 %) | −0.11 / −0.05 % (5.5 %) |
| leakage of undriven states [undriven] | −0.00 % (0.0 %) | −0.00 % (0.0 %) |

DC map: the einv's driven Z stands 0.8 % (tt) / 1.0 % (ss) of VDD off its rail against the 1 MΩ pull, its
undriven Z follows the pull to 0.11 %; every other output of the library holds within 1 % against it. The
disable copies start at most 1.6 % (tt) / 2.1 % (ss) of VDD off the rail against the bench's 500 kΩ (the
contract allows 5 %) and cross the 10 % level once each (14 copies per corner). Z's largest readable transition (enable arcs included) 0.788 ns (tt) /
0.983 ns (ss), at A rising into 35 fF with a 1 ns input, against 1 ns. Damage suite: tt 295 cases, ss 288,
all as expected (the three-state cases above; ss has no time entry where the floor rules).

t25 (`LIBCHECK_LIBS='build/libs/lamx__*.lib'`, copies of main's lib/ at 3b74533 with its netlists, empty
cache, both corners, `taskset -c 6,7` while other jobs kept the machine at load 3–4): **14 min 31 s** (checks
ss 181 + tt 196 s, damage suites 242 + 252 s; in the suites the `when` inversions of the mux2 and einv arcs
re-simulate their new states, 23–42 s each, the time and capacitance unit cases on inv_1 about 20 s each).
Before the deck split, the unit cases on one cell and the per-cell cache key the same run took 23–26 min.

## Results (16 Dec 2026, the final bench: `build/lib/lamx__*.lib` of 20:52 = `lib/` of 20:59)

Both corners PASS, 257 checks each, none failing (the 20:28 files, 14 references, gave the same).
Worst difference per entry type, tt / ss (largest share of any entry's own limit in brackets): cell_rise
−0.09 / +0.04 % (4.4 %), cell_fall +0.04 / +0.09 % (4.4 %), rise_transition −0.08 / −0.03 % (3.9 %),
fall_transition −0.10 / −0.06 % (3.6 %), rise_power −0.08 / −0.15 % (4.0 %), fall_power −0.33 / −0.49 %
(inv_1 [3,3], −0.32 fJ at ss; 3.4 %), rise/fall_capacitance ≤ 0.09 % (4.7 %), leakage 0.00 %. The
XOR-XNOR pin capacitances come from the `max_capacitance` load and the `slew` kind (tt A rise 18.52 fF:
delay kind 15.8 fF), inv_1 A from `min_load` (slew 2.87 fF, delay 2.37 fF). max_transition, in range =
input slew ≤ the related input's own max_transition (A/B of the XOR-XNOR: 0.75 ns) and load ≤ 12 fF:
XOR/XNOR 0.48/0.52 ns (tt), 0.58/0.68 ns (ss) against 1 ns; the 1 ns slew row (the library default) would
give 1.10–1.20 ns. Until 16 Dec 22:30 only grid points were checked; read as STA reads it (bilinear up to
slew 0.75 ns, load 12 fF) the largest readable transition is XOR 0.8817 / XNOR 0.8945 ns (tt), 0.9627 / 0.9929 ns
(ss), at slew 0.75 ns, 12 fF; still within 1 ns (ss XNOR by 0.7 %). An input max_transition of 0.8735 ns
(tt) / 0.7607 ns (ss) would put XNOR at 1.002 ns. Damage suite: tt 152 cases, ss 148 (the time-floor case is n/a at ss), all as expected (22:33 run on `lib/`;
135 / 131 before the max_transition gates).

t25 (`LIBCHECK_LIBS='build/lib/lamx__*.lib'`, empty cache, both corners, two cores): 5 min 53 s on
two free cores (`taskset -c 4,5`; checks ss 73 + tt 63 s, damage suites 110 + 108 s); on `taskset -c 0,1`
11 min 55 s while another job's two ngspice runs were pinned to cores 0 and 1 (7 min 9 s there earlier,
before the window change, with that job lighter).
With the max_transition gates (16 Dec 22:33, `lib/`, empty cache, `taskset -c 4,5`): 4 min 48 s (checks ss 54 +
tt 53 s, damage suites 90 + 91 s).
