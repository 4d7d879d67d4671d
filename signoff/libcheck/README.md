# signoff/libcheck — independent Liberty checker

Re-simulates every logic cell of a Liberty file from the bench written in its own header
(`@bench KEY = VALUE` lines, contract: `build/helpers/BENCH_HEADER.md`) and compares the result with
every kind of number in the file. It shares nothing with `char/`: own Liberty reader/writer, Boolean
expressions, netlist handling, ngspice decks, measurements and damage code, in Python 3 (standard library +
numpy). From outside it takes only what the bench names: the kit's models and the extracted netlists
`build/<cell>/ext/<cell>.spice` (`make ext`).

    signoff/libcheck/libcheck.sh LIBERTY [--cells C ...] [--out DIR] [--jobs N] [--quiet]
    python3 signoff/libcheck/damage.py suite LIBERTY OUTDIR [--cells C ...]   # damaged copies must fail
    python3 signoff/libcheck/damage.py list LIBERTY                           # the damage cases
    bash tests/t25_libcheck.sh     # every lib/lamx__*.lib: check + damage suite (LIBCHECK_LIBS=glob overrides)

`libcheck.sh` exit codes: 0 every check passed, 1 a check failed, 2 usage / input / tool error (no
`@bench` lines, unknown bench kind, missing netlist, ngspice error), 3 nokit. Output: one line per check
(`PASS|FAIL id: lib … sim … diff … limit …`), a table per entry type (checks, failures, worst
difference), one tagged last line `LIBCHECK PASS|FAIL|ERROR <file>: …`, and a JSON report of every check
(`OUT/report_<file>.json`, or `--report`). Run folder `OUT` (default `build/libcheck/`): `.spiceinit`
(one ngspice thread + the kit's ngspice init lines), `decks/` (decks, logs), `cache/` (results).

## What is checked (every logic cell = every cell with a pin that has a `function`)

| check | how | limit |
|---|---|---|
| `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` of every timing group | 3 table points: (smallest slew, smallest load), (largest, largest), an off-diagonal middle point (index (n-1)//2, m//2); the related_pin edge with the side inputs in each `when` state; delay input threshold → output threshold, transition lower → upper slew threshold ÷ `slew_derate_from_library`; thresholds from the Liberty | 2 % or 0.5 ps |
| `rise_power`, `fall_power` of every internal_power group | the same 3 points and copies; energy per the @bench definition (below) | 2 % or 0.1 fJ |
| arc logic | the output switches on every event of the arc, in the direction `timing_sense` says (simulated); `related_pin` is an input; `when` names side inputs only and can be true; `timing_type combinational` | exact |
| `function` | DC operating point at every input vector (ideal sources): output within 10 % of VDD of the rail the function gives | 10 % VDD |
| `rise_capacitance`, `fall_capacitance`, `capacitance` | per the @bench `pincap` kind, the largest over the side states in which the pin switches an output; `capacitance` against the simulated max and = max(rise, fall) of the file itself | 2 % or 0.05 fF; identity 1e-5 |
| `leakage_power` per `when`, `cell_leakage_power` | DC power of all sources per input state; the when-states cover every vector once; cell value against the simulated average and the file's own average | 2 % or 2 pW; identity 1e-4 |
| units | `time_unit`, `capacitive_load_unit`, `leakage_power_unit`, `voltage_unit` read and applied to every number (energy = cap unit × voltage unit²); `nom_voltage`, `voltage_map`, `nom_temperature` agree with the bench | 1e-6 |
| `max_capacitance` | ≤ the largest load index of every table of the output | exact |
| `max_transition` | every transition table value at load ≤ max_capacitance and input slew ≤ the related input's max_transition is ≤ the output's max_transition (pin value, else `default_max_transition`) | exact |

Arcs without `when` cover every side state (timing: the worst; power: the mean). What the checker
cannot check (other table shapes or timing types, internal_power on inputs) is a FAIL, never a skip.

### Tolerances and floors (why)

* 2 % relative, the brief's limit. Measured agreement with the correct entries of today's files is
  ≤ 0.44 %, i.e. a small fraction of every limit, so copies with every number ±1 % still pass.
* 0.5 ps for times: 4× the simulation's own step error (≤ 0.13 ps, below); 2 % of the smallest entries
  (12 ps) is 0.25 ps, under what two independent benches can promise.
* 0.05 fF for capacitances: 1/50 of the smallest pin capacitance (2.3 fF); step error 0.003 fF.
* 0.1 fJ for energies: internal energies cross zero (negative entries are real), so a relative limit alone
  is meaningless near 0; step error 0.005 fJ.
* 2 pW for leakage: ngspice's default gmin (1e-12 S) across a 1.8 V junction carries 1.8 pA, so leakage
  of a few pW (inv_1 with A low: 3.4 pW) is gmin-dominated; both benches use the default and agree to
  0.01 %, but a floor below the gmin current would test the option, not the cell.

## Bench (from the @bench lines; nothing about it is typed in the checker)

* Per copy a supply VPWR=VPB=`vdd_v` (its charge is the VPWR charge), VGND=VNB=0; `.lib <models>
  <section>`, `.temp temp_c`; netlists connected by pin name (Magic orders pins differently).
  `sky130_fd_pr__special_nfet_01v8` devices stay when a W/L bin of the kit's special-nfet model of that
  section (`lmin/lmax/wmin/wmax` read from the kit file) holds them, else become `sky130_fd_pr__nfet_01v8`.
* `drive` (switching input; a 0 V sense source sits at the pin): `ramp_r R` ideal ramp → R → pin;
  `ramp_cell C` complement ramp → library inverter C → pin; `cell_cext C input_slew_ns S` (provisional,
  see below) complement ramp of 20-80 % time S → C → pin, with an extra capacitor on C's output.
  `hold` (side inputs): `r R` DC rail through R; `cell C` inverter C, input at the opposite rail. Driver
  and holder cells have their own supply (not counted). The measured output carries the table's load
  index, every other output `other_load_pf`.
* Every measured edge is its own copy, starting from the DC operating point (a settled state that does
  not depend on the window length — a pass-transistor output passing a weak 1 creeps for a long time).
* Slew index: the knob (ramp duration; for `cell_cext` the extra capacitor) is set per edge so that the
  pin's lower → upper threshold time ÷ derate equals the index. Run 1 (calibration, one copy with both
  edges, dense steps over the pin edge only) simulates two knob values; a secant (log-log for ramps,
  linear for the capacitor) gives the next; run 2 measures it. A result within 1 % of the index is moved
  to the exact index with the slope of every quantity to the nearest other measurement, else the secant
  repeats (≤ 5 runs). Ramps: an index the shortest ramp (2 % of the ideal one) cannot reach is a FAIL
  ("not reachable"). `cell_cext`: an index faster than the driver with no capacitor is measured with none
  ("floored", as the bench text says).
* Energy (BENCH_HEADER): E = VDD·Q(VPWR) + Σ VDD·Q(into inputs ending high, side inputs included)
  − leakage(final state, from the DC copies)·W − VDD²·(load of rising outputs + the simulated rise
  capacitance of a rising input); entry = E / number of outputs that switched. Charge is integrated from
  the ramp start (nothing moves before it) to W after the pin has moved 1 % of VDD (for ramp_r a few ps
  after the ramp start; only leakage flows there). At the window end every output must be within 2 % of
  VDD of a rail and the pin within 1 %, else that edge's energy (not its timing) is a FAIL.
* `pincap slew_ns S load_pf L`: charge into the pin over the window / VDD at pin slew S (falling: charge
  out). `pincap match C load_pf L refs_pf C1,…` (provisional): the driver's delay (ramp 50 % → pin input
  threshold) into the pin equals its delay into a reference capacitor, linear between the two references
  around it; references simulated in the same run. `L = max_capacitance`: each output at its own
  declared max_capacitance.
* Leakage and function: static copies with ideal sources on the inputs (outputs open), read at t = 0 of a
  transient (bit-identical to `.op`, checked), riding in the lightest calibration deck.

### Simulation settings and accuracy

ngspice 45 batch, one thread, gear, reltol 1e-4. A comb of breakpoints (zero-valued PWL source) forces
small steps after the edge: spacing starts at 8 % of the slew index (4..16 ps) and grows as τ/40 with the
time τ since the edge, up to 16 ps, over the active span seen in calibration (+30 % + 0.1 ns); ngspice
cuts its step after each breakpoint, so the largest step is ≈ 0.4× the spacing (≈ 1.6 ps at the 30 ps
index); 20 ps elsewhere. Calibration: slew/12 growing as τ/20 over the pin edge, 100 ps elsewhere.
Checked once per bench against a run with every step ×0.25 (`--step-scale 0.25`, both cells, tt): the
largest change of any time 0.13 ps (400 Ω bench) / 0.12 ps (`cell_cext`), of any energy 0.005 fJ, of any
capacitance 0.0024 fF, leakage 0.

### Run counts (both cells, one corner, nothing cached)

32 table/capacitance points (inv 4, XOR-XNOR 28) + 6 DC vectors. 400 Ω bench: 3 calibration decks (one
per slew index, 64 two-edge copies + 6 DC) + 3 measurement decks (64 one-edge copies) = **6 ngspice runs,
134 copies**, 25–35 s on 2 cores. `cell_cext`/`match` bench: + 5 match copies and 14 references,
usually one more small run: **7 runs, 183 copies**, ≈ 40 s. Each run spends ≈ 5 s loading the kit models.
Decks run 2 at a time (`--jobs`); a small later stage (≤ 24 copies) runs as one deck. Results are cached
in `OUT/cache/` keyed by the source hash of the simulation code, the netlists' content, the bench (model
file hash, section, temperature, VDD, drive, hold, loads, window), the Liberty's thresholds and the point
(cell, pin, side state, slew, loads): a damaged copy re-simulates only what its damage moved (a changed
time or capacitance unit moves every table point; a changed max_capacitance moves the `match` copies).

## Damage suite (`damage.py suite`, run by t25 per Liberty)

A damaged copy (own writer) must make the checker exit 1 with at least one failing check that the
undamaged base run does not have — so a Liberty that already fails (today: rise-input power,
max_transition) still shows what each damage adds; a pass case must add no failing check (and exit 0 when
the base passes).

* must fail: ×2 on each entry type (the six tables, rise/fall_capacitance, capacitance, leakage_power
  value, cell_leakage_power); cell_rise/cell_fall, rise/fall_transition swapped on each timing arc in turn;
  rise/fall_power swapped on each power arc in turn; timing_sense flipped, `when` inverted, related_pin
  changed on each arc in turn; capacitance := min(rise, fall); output functions swapped; nom_voltage
  +1 %; time_unit, capacitive_load_unit, leakage_power_unit and voltage_unit (the power unit) changed.
* must pass: a rewritten undamaged copy (control); every characterised number +1 % and −1 %.
* gates, one entry moved relative to the checker's own simulated value, that entry's check inspected:
  per quantity (time, capacitance, energy, leakage) an entry where 2 % exceeds the floor at ±2.4 % (fail)
  and ±1.6 % (pass), and an entry where the floor rules at ±1.2× floor (fail) and ±0.8× floor (pass);
  capacitance = max(rise, fall) at +2e-5 (fail) / +5e-6 (pass); cell_leakage_power = average at +2e-4 /
  +5e-5; every max_capacitance = largest load index (pass) / ×1.001 (fail); every max_transition =
  largest in-range transition (pass) / ×0.999 (fail). No pin capacitance is below 2.5 fF, so the
  capacitance floor case is reported n/a.

## Provisional bench kinds

`drive = cell_cext C input_slew_ns S` and `pincap = match C load_pf L refs_pf C1,…` are not (yet) in
BENCH_HEADER.md. They follow the bench text that `char/liberty_write.tcl` writes in the working tree of
20:00 (driver inverter C with a fixed input ramp and a capacitor on its output iterated to the slew index,
floored at none; pin capacitance by delay match). Until the contract defines them, this is the checker's
reading of that text; it agrees with a Liberty made that way (build/exp/v2lib_tt_0.05) to ≤ 0.43 %.

## Results (16 Dec 2026)

Today's lib/ (400 Ω bench; @bench lines added by hand to copies in `build/libcheck/aug/`, since lib/ has
none yet): fails, as expected, on every rise-input internal power entry, too large by C_pin·VDD²/n (inv
+9.03 fJ, XOR-XNOR +26.1 fJ at tt; +7.05 / +21.0 fJ at ss), and on XOR/XNOR `max_transition 1` while their
in-range transitions reach 1.27/1.28 ns (tt) and 1.34/1.39 ns (ss). Worst agreement of every other entry
type, tt / ss: cell_rise +0.15 / +0.12 %, cell_fall +0.17 / +0.13 %, rise_transition +0.15 / +0.10 %,
fall_transition −0.44 / −0.08 %, power of falling-input events −0.08 / +0.15 %, pin capacitances
≤ 0.02 %, leakage 0.00 %. Damage suite: 135 cases per corner, all as expected.

A Liberty of the new bench (`build/exp/v2lib_tt_0.05`, `cell_cext` + `match`, made by the lead's working
tree): only max_transition fails (1.49/1.51 ns); timing ≤ 0.1 %, power ≤ 0.43 % (one floor-ruled
0.003 fJ), capacitances ≤ 0.04 %, leakage 0.00 %; damage suite 135 cases, all as expected.

t25 from an empty cache on `taskset -c 0,1` (other jobs were sharing those cores): both corners of the
400 Ω bench 2 min 24 s – 3 min 0 s; one corner of the new bench 2 min 19 s (both ≈ 4.6 min).
