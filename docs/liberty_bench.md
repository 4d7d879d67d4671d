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
