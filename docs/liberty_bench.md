# The bench in the Liberty header (`@bench` lines)

Every `lib/lamx__<corner>.lib` states the bench its numbers come from, in its header comment, as lines of the
exact form `   @bench KEY = VALUE` (three spaces, `@bench`, one key, ` = `, the value to the end of the line).
Written by `char/liberty_write.tcl` from `char/lamx_env.tcl`; read by the independent checkers
(`signoff/libcheck`, `char/arccheck.tcl`), which share no code with `char/`. Why the bench is so:
`docs/liberty_model.md`.

| key | value | meaning |
|---|---|---|
| `models` | path | the ngspice model library (`.lib` file) |
| `section` | `tt`, `ss` | its section |
| `temp_c`, `vdd_v` | numbers | temperature (C); supply (V): VPWR = VPB = vdd, VGND = VNB = 0 |
| `drive` | `cell_cext C input_slew_ns S` | the switching input: library cell C (an inverter; netlist from `@bench netlist C`, its own supply at vdd, not counted) whose input is an ideal linear ramp with a 20-80 % time of S ns, the complement of the wanted pin edge; a capacitor from C's output (the pin net) to ground is chosen so that the 20-80 % time measured AT THE PIN equals the table's slew index (within 1 %); where the pin edge is slower than the index even with no capacitor, the entry is taken with none |
| `hold` | `cell C` or `r R` | every static input: the output of inverter C with its input tied to the opposite rail; or a DC source through R ohm |
| `other_load_pf` | number | the capacitance on every output that is not the measured one |
| `pincap` | `match C delay,slew max load min_load,max_capacitance extra_pf X1,.. refs_pf C1,C2,..` | pin capacitance: the driver C (same input ramp as `drive`, plus each extra capacitor Xi pF on its output) drives the pin, with the side inputs held and every output loaded with, in turn, the smallest load index (`min_load`) and the output's own max_capacitance (`max_capacitance`); in the same deck the driver (same extra capacitor) drives each reference capacitor Ci pF. The pin's capacitance is the reference capacitance with the same 50 %-50 % driver delay (driver input to pin), and the one with the same 20-80 % pin slew, linear between the two bracketing references; the larger of the two (`max`). rise_capacitance: the pin rises; fall_capacitance: it falls. The largest over every side state in which the pin switches an output, every extra capacitor and both loads. `capacitance` = max(rise, fall) |
| `energy_window_ns` | W | the energy integration window: from the start of the driver's input ramp, for W ns |
| `energy` | text | E = VDD·Q(VPWR) + Σ VDD·Q(into each input that ends high, static inputs included) − leakage(final state)·W − VDD²·(the load of each output that rises + the rise_capacitance of the switching input if it rises); a rise_power / fall_power entry (pJ) = E / (number of outputs that switch), in the arc of each switching output (rise_power if it rises) |
| `leakage` | text | leakage_power per `when` state: DC power from all sources with the inputs at the state (DC sources through 400 ohm); cell_leakage_power = the average |
| `netlist C` | repo-relative path | the extracted netlist of cell C (`@bench netlist lamx__inv_1 = build/lamx__inv_1/ext/lamx__inv_1.spice`) |

Every bench copy has one edge and starts from its DC operating point. Delay and slew thresholds, units and table
indices are the Liberty's own attributes; a measured 20-80 % time equals the library value times
`slew_derate_from_library` (1). Extracted netlists may hold `sky130_fd_pr__special_nfet_01v8` devices: kept where
the kit's special model has a W/L bin for them (W 0.36..0.42 um), else simulated as `sky130_fd_pr__nfet_01v8`.
Magic orders subckt pins differently from the hand schematics: connect by pin name.

## Three-state outputs (`@bench tristate_*`)

An output pin with `three_state : "E"` is high impedance (undriven) while the Liberty expression E of the cell's
inputs is true, and driven to its `function` while E is false.  Its bench copies differ from the combinational
ones above only as stated here; driver (`drive`), slew setting at the pin, holders (`hold`), `other_load_pf`,
thresholds, window, time zero and the DC operating point start are the same.  Worked example: lamx__einv_1,
`function : "!A"`, `three_state : "!TE"`.

| key | value | meaning |
|---|---|---|
| `tristate_enable` | `ic opposite_rail` | enable copies: the output starts at the rail opposite the level it is driven to |
| `tristate_disable` | `pull_ohm R to opposite_rail threshold_vdd F` | disable copies: a resistor of R ohm from the output to the rail opposite its driven level; delay to F·VDD away from the driven rail |
| `tristate_idle` | `ic_vdd X` | an output undriven before and after an edge starts at X·VDD |
| `tristate_energy` | text | the two changes to `energy` below |
| `tristate_leakage` | `hold_ohm R at_vdd 0,1 max` | leakage of a state in which an output is undriven |

**Which arcs.** For input pin P, output O and a state S of the other inputs: if O is driven both with P = 0 and
with P = 1 in S and its function differs, the arc P->O in S is combinational exactly as above (`when` = S).  If O is
driven with P at one value and undriven with P at the other, P's edge toward the driving value *enables* O in S and
the opposite edge *disables* it.  Nothing else is characterised: no combinational arc where O is undriven (the
einv has A->Z only `when : "TE"`; TE has no combinational arc).

**Enable copy** (timing_type `three_state_enable`; for each slew index x load index, each S): P is driven by the
`drive` bench with the enabling edge, the slew at the pin set to the index as for every timing copy; the other
inputs held at S by `hold`; O loaded by the load index C to ground.  Before the edge O is undriven; it starts at
the rail opposite V = O's function value after the edge: a SPICE initial condition (`.ic v(O) = 0` for V = 1,
`= VDD` for V = 0) that holds the node at that voltage while the DC operating point is computed and releases it
at time 0; the driver's input ramp starts at 0.2 ns (nothing then drives O before the edge; its drift is leakage
only).  Delay = P at 50 % VDD (its enabling edge) to O at 50 % VDD; transition = O's 20 %-80 % time.  V = 1:
`cell_rise`, `rise_transition`; V = 0: `cell_fall`, `fall_transition` (einv: TE rising, A = 0: Z 0 -> 1 gives
cell_rise; A = 1: Z 1 -> 0 gives cell_fall).

**Disable copy** (timing_type `three_state_disable`; each slew x load, each S): P is driven with the disabling
edge, same driver and slew setting, other inputs held at S; O loaded by C to ground AND by a resistor of R ohm
(`pull_ohm`, 500000) from O to the rail opposite O's driven value V before the edge: to ground for V = 1, to a DC
source at VDD (not the cell's VPWR, its current not counted anywhere) for V = 0.  Before the edge the cell drives
O against the resistor; the DC operating point puts O within F/2·VDD of its rail (the bench refuses a copy where
it does not).  Delay = P at 50 % VDD (its disabling edge) to O crossing (1 - F)·VDD falling (V = 1) or F·VDD rising
(V = 0), F = `threshold_vdd` = 0.1.  V = 1 (1 -> Z): `cell_fall`; V = 0 (0 -> Z): `cell_rise`.
`rise_transition` and `fall_transition` of a `three_state_disable` group are the scalar 0 (`(scalar)`, `values
("0")`): not a measurement but a definition -- after the edge the cell does not drive the output, so it gives it
no edge (OpenSTA requires both groups in a disable arc, warning 1210 without them; the kit's einvp_1 writes the
same).  A checker verifies the literal 0.  The crossing must happen within the window (the bench refuses a copy
where it does not).  Why this pull: the resistor is weak enough that a driving cell holds O near its rail (every copy
checks it, above) and strong enough that the cell's off-state leakage does not matter; once the cell lets go, O
moves on the resistor's RC (0.105·R·C for the full 10 %), so the entries grow with the load and at large loads are
mostly that time constant (docs/liberty_model.md gives today's figures of both, generated from lib/).

**Timing groups.**  For output O and pin P: one `three_state_enable` group per state S of the other inputs, with
`when` = S (and `sdf_cond`), holding the tables of the output edges that happen in S (the einv: `when : "!A"` has
`cell_rise` and `rise_transition` only, `when : "A"` `cell_fall` and `fall_transition`), so STA knows which value
an enable can drive (with S constant, the other states' groups are off by constant propagation); one
`three_state_disable` group without `when` whose `cell_rise` (0 -> Z) and `cell_fall` (1 -> Z) each come from the
one state in which that edge happens (einv: 1 -> Z with A = 0, 0 -> Z with A = 1), or, where a table would come
from more than one state or the senses differ, one disable group per S with `when` (OpenSTA wants both tables in
a disable group: warning 1211).  `timing_sense` of a three-state group: `positive_unate` when its pin edge
(enabling or disabling) rises, `negative_unate` when it falls (einv: enable positive_unate, disable negative_unate).

**Outputs in other copies.**  In any copy, an output that is driven before and after the edge is loaded as in the
combinational bench; one the edge enables starts as in the enable copy (its load: `other_load_pf`, or the
pin-capacitance load); one the edge disables gets the resistor of the disable copy; one undriven before and after
starts at `ic_vdd`·VDD (0) by initial condition, nothing attached but its load.

**Pin capacitance** (`pincap`): the side states in which the pin switches an output *or enables or disables one*
all count; in those copies the outputs are set up as just said (each loaded, in turn, with `min_load` and its
`max_capacitance`).  The einv's TE: rise_capacitance from its enabling edges (A = 0 and A = 1), fall_capacitance
from its disabling edges.

**Energy** (`energy`, window as `energy_window_ns` from the start of the driver's input ramp), with these two
changes (`tristate_energy`): (1) an output counts as *rising* (VDD²·C subtracted) when the cell drives it high
after the edge and it was low or undriven before: an enable to 1 rises, a disable never does; (2) for an output
disabled from 1, subtract VDD·Q_out, Q_out = the integral over the window of the current flowing out of the cell's
output pin into the bench net (the cell's VPWR current into the resistor until it lets go; measured between the pin
and the net: load and resistor both on the net side).  The event's outputs that switch, are enabled or are
disabled all count in "switching outputs".  The entries go to `internal_power` groups of the output pin with
`related_pin` P and `when` = S, one group per S holding both edges of P: `rise_power` for O -> 1 (enable) and
0 -> Z (disable), `fall_power` for O -> 0 (enable) and 1 -> Z (disable); table indices the pin slew and O's load.

**Leakage** (`tristate_leakage`): in an input state where an output is undriven, two copies: every undriven
output held through `hold_ohm` (400) ohm by a DC source at 0 V and, in the other copy, at VDD (driven outputs as in
`leakage`); the power of each copy counts every source: VPWR, each input that is high (as `leakage`), and each
output's source (VDD·the current it delivers, when at VDD); the state's `leakage_power` is the larger of the two.
States where every output is driven: as `leakage`.  `cell_leakage_power` = the average over the states.
