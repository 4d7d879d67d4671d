# How our Liberty models pass-transistor cells

Why the characterisation bench (char/lamx_char.tcl, char/lamx_env.tcl) looks the way it does, what each choice
bought on real paths, and what is still not met. The checks are `signoff/libcheck` (the Liberty against an
independent simulation of the bench it states) and `signoff/chains` (STA on chains of our own extracted cells
against ngspice; ramp 0.1 ns into an inv_1 driver; loads 1 inv_1, 4 inv_1, max_capacitance; a 4-stage XOR-XNOR
cascade). Every figure this page states about today's library stands between `BEGIN fig` / `END fig` marks and is
written by `docs/figures.tcl` from the committed lib/, datasheets, UNMET.md and the cells' .func (`make lib`
rewrites them; test t04 fails when one differs from its source, and when a claim written with it stops holding).
Figures outside the marks are history: each names the commit or the date it was measured at.

## The problem

lamx__xorxnor2_1 (Kandpal et al., 10-T) passes its inputs A and B through transistors to its outputs. The
cell that drives A therefore also charges the XOR-XNOR's outputs, and the cell that holds B still supplies the
charge that reaches an output through a pass device. An NLDM library has one capacitance per pin and one
delay per arc, measured on a bench; whatever the bench's driver does, STA assumes on every path.

The first bench (lib/ at 0b9914e) drove every input through 400 ohm (about an x8 inverter) and measured pin
capacitance as the total charge into the pin at a 3 fF output load. On chains of our own cells (inv_1 driving
the XOR-XNOR, the other input held by an inv_1 output, loads of 1 and 4 inv_1 and max_capacitance) STA was then
0.46x to 1.6x of ngspice on stage delays (0.50..1.11 on the XOR-XNOR stage alone) and down to 0.33x on
transitions (table below, "before at 0b9914e").

## Choices

1. **A real driver on the switching input.** The pin is driven by lamx__inv_1, the weakest driver of the
   library (its extracted netlist), whose input is a 0.03 ns ramp. The table's slew index is the 20-80 % time
   at the pin; it is set by a capacitor on the driver's output, standing for the rest of the net's fanout --
   which is how a slow edge arises on a real net. Where the pin edge is slower than the index even with no
   capacitor (the fastest indices at a pass-transistor input), the entry is taken with none: the fastest edge
   the weakest driver gives. A faster edge at that pin needs a stronger driver, which also feeds the pass
   devices harder, so those entries err on the slow side. (A slow ramp into the driver was tried first, on 16 Dec:
   an inverter sharpens it about 10x, so a 1 ns pin edge needed a 17 ns ramp.)
2. **A real holder on the static inputs**: the output of lamx__inv_1 with its input tied to a rail. The
   400 ohm holder of the first bench (0b9914e) made B->XOR with A held 0.6x of a chain with a real inv_1 on A.
3. **Pin capacitance = what the driver sees.** The capacitor that gives the driver (lamx__inv_1, same ramp)
   the same 50 %-50 % delay, and the same pin slew, as the pin does; the larger of the two; linear between
   reference capacitors simulated in the same deck; worst over every side state and over the output loaded
   with the smallest load index (a gate's Miller capacitance counts fully when its output swings) and with
   max_capacitance (a pass input passes more charge on to a larger load). The total charge into a pass
   input is larger still -- part of it flows after the driver has switched, through the pass devices -- and
   using it made the driver's delay up to 2x pessimistic (measured on 16 Dec with the bench of then). The
   total charge is kept as `pincharge` in the characterisation result and shown beside hd in the datasheet
   ("input charge/VDD").
4. **max_capacitance where the model holds.** The pass outputs declare a max_capacitance of a few inv_1
   inputs; the capacitance a driver sees at A or B grows with that load. STA flags a larger load. A pass
   output follows a slow input edge, so its inputs declare a max_transition: up to there (and up to
   max_capacitance) the outputs' transitions stay within the library's 1 ns. `liberty_write.tcl` refuses a
   library whose transitions within the declared limits pass max_transition (bilinear, as STA reads tables).
   The declared limits (the cells' .func):
<!-- BEGIN fig limits -->
- lamx__einv_1: Z max_capacitance 0.035 pF (12.2 inputs of lamx__inv_1 at tt_025C_1v80)
- lamx__xorxnor2_1: XOR max_capacitance 0.012 pF (4.2 inputs of lamx__inv_1 at tt_025C_1v80); XNOR max_capacitance 0.012 pF (4.2 inputs of lamx__inv_1 at tt_025C_1v80); A max_transition 0.75 ns; B max_transition 0.75 ns
<!-- END fig limits -->
5. **Energy as STA adds it up.** STA charges C_pin*VDD^2 to a rising input net and C_load*VDD^2 to a rising
   output net; the internal energy of an arc is the simulated energy minus exactly those, divided by the
   outputs that switch. The first bench subtracted the input's part in the wrong unit (farads scaled as pF),
   so every rising-input entry was too large by C_pin*VDD^2/n.

What a single-number NLDM cannot carry, and is therefore a row of UNMET.md with its ratios:
- **The load at B depends on A** (a rising B charges XNOR through N2 only when A is high): the pin
  capacitance is the worse state, so the driver's delay into B is pessimistic for the other state.
- **Pass output into pass input** (the XOR-XNOR driving the XOR-XNOR directly, a parity cascade): each stage
  adds a slow tail that no ramp-shaped table reproduces. The datasheet says not to do it: drive a diffusion
  input from a restoring output. STA flags such a net:
<!-- BEGIN fig cascade -->
lamx__xorxnor2_1: STA flags an XOR -> A net of its own cascade, since the next stage's pin capacitance at A (17.15 fF at tt_025C_1v80, 16.10 fF at ss_100C_1v60: max of rise and fall in lib/) is above the XOR output's 12 fF max_capacitance.
<!-- END fig cascade -->
- **A load inverter after a slow pass output** switches on the waveform's steep part and its own delay and
  transition come out shorter than a ramp of the same 20-80 % time gives.

## Results

Ratio = STA / ngspice over every stage delay, path delay and transition of the chains, by chain family (A: inv_1
drives A, B held by an inv_1 output; B: the other way round; casc4: the XOR-XNOR driving the XOR-XNOR, 4 stages).
Window: delay 0.95..1.20, transition 0.90..1.50. "out": cases outside the window / cases.

History: the first bench and this one, both measured on 16 Dec ("before" = lib/ at 0b9914e: 400 ohm driver and
holder, charge-based pin capacitance at 3 fF, outputs allowed 0.05 pF; "after" = the bench above as it was then).

| cell | corner | family | before: delay | before: transition | before: out | after: delay | after: transition | after: out |
|---|---|---|---|---|---|---|---|---|
| lamx__inv_1 | tt | A | 0.945..1.060 | 0.843..1.028 | 3/38 | 0.968..1.155 | 0.933..1.153 | 0/38 |
| lamx__xorxnor2_1 | tt | A | 0.503..1.236 | 0.417..1.318 | 81/128 | 0.927..1.411 | 0.834..1.460 | 23/128 |
| lamx__xorxnor2_1 | tt | B | 0.553..1.583 | 0.481..1.598 | 87/128 | 0.930..1.691 | 0.809..1.479 | 26/128 |
| lamx__xorxnor2_1 | tt | casc4 | 0.461..9.165 | 0.328..1.407 | 72/100 | 0.726..9.180 | 0.506..1.666 | 55/100 |
| lamx__inv_1 | ss | A | 0.911..1.063 | 0.821..1.042 | 7/38 | 0.952..1.186 | 0.902..1.190 | 0/38 |
| lamx__xorxnor2_1 | ss | A | 0.497..1.268 | 0.471..1.392 | 88/128 | 0.903..1.418 | 0.808..1.408 | 34/128 |
| lamx__xorxnor2_1 | ss | B | 0.549..1.649 | 0.462..1.841 | 93/128 | 0.893..1.635 | 0.785..1.663 | 40/128 |
| lamx__xorxnor2_1 | ss | casc4 | 0.497..1.331 | 0.312..1.481 | 73/100 | 0.757..1.492 | 0.567..1.572 | 41/100 |

Today: the chain cases outside their window are the rows of UNMET.md (t26 fails when a measured range leaves its
row by more than 0.02, or a case outside its window has no row):
<!-- BEGIN fig chains -->
| cell | corner | cases | kind | window | STA/SPICE |
|---|---|---|---|---|---|
| lamx__einv_1 | tt_025C_1v80 | bus.* | delay | 0.95..1.20 | 0.826..0.938 |
| lamx__xorxnor2_1 | tt_025C_1v80 | A.* | delay | 0.95..1.20 | 0.919..1.481 |
| lamx__xorxnor2_1 | tt_025C_1v80 | A.* | transition | 0.90..1.50 | 0.839..1.591 |
| lamx__xorxnor2_1 | tt_025C_1v80 | B.* | delay | 0.95..1.20 | 0.920..1.670 |
| lamx__xorxnor2_1 | tt_025C_1v80 | B.* | transition | 0.90..1.50 | 0.805..0.896 |
| lamx__xorxnor2_1 | tt_025C_1v80 | casc4.* | delay | 0.95..1.20 | 0.755..2.933 |
| lamx__xorxnor2_1 | tt_025C_1v80 | casc4.* | transition | 0.90..1.50 | 0.508..1.841 |
| lamx__einv_1 | ss_100C_1v60 | A.* | transition | 0.90..1.50 | 0.879..0.879 |
| lamx__einv_1 | ss_100C_1v60 | bus.* | delay | 0.95..1.20 | 0.838..0.929 |
| lamx__xorxnor2_1 | ss_100C_1v60 | A.* | delay | 0.95..1.20 | 0.902..1.487 |
| lamx__xorxnor2_1 | ss_100C_1v60 | A.* | transition | 0.90..1.50 | 0.792..1.537 |
| lamx__xorxnor2_1 | ss_100C_1v60 | B.* | delay | 0.95..1.20 | 0.888..1.621 |
| lamx__xorxnor2_1 | ss_100C_1v60 | B.* | transition | 0.90..1.50 | 0.770..1.659 |
| lamx__xorxnor2_1 | ss_100C_1v60 | casc4.* | delay | 0.95..1.20 | 0.781..1.586 |
| lamx__xorxnor2_1 | ss_100C_1v60 | casc4.* | transition | 0.90..1.50 | 0.559..1.744 |

Every other chain case of the registry's cells is inside its window (signoff/chains; t26 fails otherwise).
<!-- END fig chains -->

What is left, by kind:
- pessimistic driver stage into A and B (ratios above the window in the A and B families): the worst-state,
  worst-load pin capacitance (above);
- optimistic stage delays and transitions (ratios below the window): the inv_1 loads after a slow pass output
  (their delay and output transition), and the XOR-XNOR's own output transition into 4 real inverters, whose
  Miller capacitance during a 0.2-0.4 ns edge is larger than at the edges the pin capacitance is matched on
  (matching on slow edges as well, 25 fF on the driver, was tried on 16 Dec: the XOR-XNOR stage delays then
  reached 0.92..0.96 and transitions 0.83..0.85, but inv_1 -> 4 inv_1 went to 1.26 and the driver stage to 1.87);
- the direct cascade (casc4; a large ratio where a load inverter switches before its slow input reaches 50 %):
  not a supported use, and STA flags its nets (above).
Each group is a row of UNMET.md; the gate fails on any case outside both the window and its row.

Energy per input transition beside sky130_fd_sc_hd on the same bench (char/compare_hd.sh, pin slew 0.1 ns,
3 fF / 12 fF on the outputs; total = everything drawn from VDD and into the inputs; the datasheets' "Side by side"
sections, which also give the input charge, leakage and delays):

<!-- BEGIN fig energy -->
| pair, tt_025C_1v80 | ours total (fJ) | hd total (fJ) | ours/hd |
|---|---|---|---|
| lamx__einv_1 vs einvp_1, 3 fF | 18.09 | 9.728 | 1.86 |
| lamx__einv_1 vs einvp_1, 12 fF | 32.79 | 24.74 | 1.33 |
| lamx__inv_1 vs inv_1, 3 fF | 12.79 | 9.548 | 1.34 |
| lamx__inv_1 vs inv_1, 12 fF | 27.64 | 24.45 | 1.13 |
| lamx__mux2_1 vs mux2_1, 3 fF | 32.52 | 14.95 | 2.18 |
| lamx__mux2_1 vs mux2_1, 12 fF | 47.27 | 29.87 | 1.58 |
| lamx__xorxnor2_1 vs xor2_1 + xnor2_1, 3 fF | 37.79 | 34.21 | 1.1 |
| lamx__xorxnor2_1 vs xor2_1 + xnor2_1, 12 fF | 52.44 | 48.99 | 1.07 |
<!-- END fig energy -->

A pass-transistor input's driver supplies part of the cell's switching charge:
<!-- BEGIN fig pincap_hd -->
lamx__xorxnor2_1: STA counts that charge on the input nets, at 17.15 / 14.94 fF pin capacitance (A / B, tt_025C_1v80) against xor2_1 + xnor2_1's 7.929 / 7.977 fF.
<!-- END fig pincap_hd -->

## Three-state outputs (lamx__einv_1)

The tri-state inverter (Z = !A while TE = 1, undriven while TE = 0; `.func` `three_state {Z "!TE"}`) has the
kit's Liberty form: `three_state : "!TE"` on Z, a combinational A->Z arc only where Z is driven (`when : "TE"`),
a `three_state_enable` arc from TE (positive_unate: TE rising drives Z) and a `three_state_disable` arc
(negative_unate), and internal_power of TE per state of A.  The bench (contract: `docs/liberty_bench.md`,
"Three-state outputs") keeps the real driver and holder of every other arc; only the output differs:

1. **Enable: the output starts at the opposite rail.**  Before TE rises nothing drives Z, so its starting level is
   the bench's to state: an initial condition at the rail opposite the level it is driven to (held while the
   operating point is solved, released at time 0).  That is the slowest start (a full swing), and a bus that
   another driver has just released sits there.
2. **Disable: a weak pull to the opposite rail, a fixed fraction of VDD** (`ts_pull`, `ts_frac` of
   char/lamx_env.tcl, stated in the Liberty's @bench lines).  The pull must be weak against the driving cell (every
   disable copy checks that the enabled cell holds Z within half that fraction of its rail against it; the bench
   refuses a copy beyond) and strong against its off-state leakage.  The delay is TE at 50 % to Z the fraction of
   VDD away from its rail.  Once the cell lets go, the rest of the move is the pull's RC, so at the largest loads
   the entry is mostly the bench's own time constant:
<!-- BEGIN fig pull -->
lamx__einv_1: the pull's current, VDD / 500 kohm, is 3.6 uA against 0.28 nA at tt_025C_1v80, 3.2 uA against 1.8 nA at ss_100C_1v60 (the largest leakage of an undriven state in lib/ over VDD); its RC for the full 10 % move, ln(1/(1-0.1)) x R x C, is 0.026 ns at 0.5 fF (the 1->Z entry there: 0.378 ns); 2.634 ns at 50 fF (the 1->Z entry there: 2.595 ns) (tt_025C_1v80, pin slew 0.1 ns).
<!-- END fig pull -->
   The entry therefore says when a bus with such a pull has visibly moved, an upper bound for "the cell no longer
   drives" (the safe side for a bus hand-over: STA sees the driver let go later, not earlier, than it does).  The
   kit times its own turn-off instead, flat in the load:
<!-- BEGIN fig kit_disable -->
sky130_fd_sc_hd__einvp_1 (tt_025C_1v80, the kit's Liberty): disable cell_fall, cell_rise at 3 / 12 fF: 0.138 / 0.139; 0.015 / 0.015 ns.
<!-- END fig kit_disable -->
   Timing the cell's output-pin current instead (falling to 10 % of the pull's VDD/R) was tried on 17 Dec and
   refused: the pull's current is below what the TE edge couples into Z through the enable device's gate
   capacitance, so the crossings came out early (negative) or late (3 ns) at random table points.  Disable
   transitions are the scalar 0 (the cell gives an undriven output no edge; OpenSTA wants the groups).
3. **Energy of a disable from 1**: the charge the cell passes on to the pull until it lets go is the bench's, not
   the cell's, and is subtracted (VDD x the charge out of the Z pin over the window).
4. **Leakage of an undriven state**: Z held at VGND and at VDD through 400 ohm, the larger power.  A floating Z
   would sit where the off-state currents balance (the least leakage); a bus is held by something.

Figures (lib/, Magic-extracted layout; table point slew 0.1 ns, load 0.003 pF; in brackets 0.012 pF):

<!-- BEGIN fig tristate -->
| lamx__einv_1, corner | data arc rise / fall (ns) | TE enable Z->1 / Z->0 (ns) | TE disable 1->Z / 0->Z (ns) | TE C rise / fall (fF) | leakage of the undriven states (nW) |
|---|---|---|---|---|---|
| tt_025C_1v80 | 0.153 / 0.090 | 0.145 (0.260) / 0.071 (0.138) | 0.510 (0.919) / 0.294 (0.794) | 3.56 / 3.37 | !A&!TE 0.511; A&!TE 0.0142 |
| ss_100C_1v60 | 0.193 / 0.136 | 0.207 (0.356) / 0.104 (0.202) | 0.547 (0.936) / 0.309 (0.784) | 3.42 / 3.31 | !A&!TE 2.83; A&!TE 0.233 |
<!-- END fig tristate -->

The enable groups are one per state of A (`when`), so STA with A constant knows which value TE drives Z to;
the disable group is one, without `when` (OpenSTA wants both disable tables in one group).  Z's max_capacitance
keeps its transitions within the library's max_transition (the pull-up is two pfets in series):
<!-- BEGIN fig tristate_limits -->
lamx__einv_1: Z reaches the library's max_transition with its inputs at their max_transition at 47.6 fF at tt_025C_1v80 (rise_transition from A), 35.8 fF at ss_100C_1v60 (rise_transition from A); it declares max_capacitance 35 fF, below.
lamx__einv_1: no enable delay of lib/ is negative.
<!-- END fig tristate_limits -->
Real paths (signoff/chains; the lamx__einv_1 rows of the table under "Results"): A->Z in chains of inv_1, and a
bus of two einv_1 enabled in turn by TE and its inverse (TE through an inv_1), timed at the bus: there the enabling
driver meets the other still driving for an inverter delay, which the enable arc (measured against a released
output) does not contain.

## For users

- Drive A and B of lamx__xorxnor2_1 from a restoring cell output (lamx__inv_1 or stronger), not from another
  pass-transistor output, a tri-state bus or a primary input without a buffer.
- Keep each XOR/XNOR output at or below its max_capacitance; add an inverter when more fanout is needed.
