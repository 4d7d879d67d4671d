# How our Liberty models pass-transistor cells

Why the characterisation bench (char/lamx_char.tcl, char/lamx_env.tcl) looks the way it does, what each choice
bought on real paths, and what is still not met. The checks are `signoff/libcheck` (the Liberty against an
independent simulation of the bench it states) and `signoff/chains` (STA on chains of our own extracted cells
against ngspice). Figures: @FIGURES@

## The problem

lamx__xorxnor2_1 (Kandpal et al., 10-T) passes its inputs A and B through transistors to its outputs. The
cell that drives A therefore also charges the XOR-XNOR's outputs, and the cell that holds B still supplies the
charge that reaches an output through a pass device. An NLDM library has one capacitance per pin and one
delay per arc, measured on a bench; whatever the bench's driver does, STA assumes on every path.

The first bench drove every input through 400 ohm (about an x8 inverter) and measured pin capacitance as the
total charge into the pin at a 3 fF output load. On chains of our own cells (inv_1 driving the XOR-XNOR, the
other input held by an inv_1 output, loads of 1 and 4 inv_1 and max_capacitance) STA was 0.46x to 1.6x of
ngspice on stage delays (0.50..1.11 on the XOR-XNOR stage alone) and down to 0.33x on transitions (table
below, "before").

## Choices

1. **A real driver on the switching input.** The pin is driven by lamx__inv_1, the weakest driver of the
   library (its extracted netlist), whose input is a 0.03 ns ramp. The table's slew index is the 20-80 % time
   at the pin; it is set by a capacitor on the driver's output, standing for the rest of the net's fanout --
   which is how a slow edge arises on a real net. Where the pin edge is slower than the index even with no
   capacitor (the fastest indices at a pass-transistor input), the entry is taken with none: the fastest edge
   the weakest driver gives. A faster edge at that pin needs a stronger driver, which also feeds the pass
   devices harder, so those entries err on the slow side. (A slow ramp into the driver was tried first: an
   inverter sharpens it about 10x, so a 1 ns pin edge needed a 17 ns ramp.)
2. **A real holder on the static inputs**: the output of lamx__inv_1 with its input tied to a rail. The
   400 ohm holder made B->XOR with A held 0.6x of a chain with a real inv_1 on A.
3. **Pin capacitance = what the driver sees.** The capacitor that gives the driver (lamx__inv_1, same ramp)
   the same 50 %-50 % delay, and the same pin slew, as the pin does; the larger of the two; linear between
   reference capacitors simulated in the same deck; worst over every side state and over the output loaded
   with the smallest load index (a gate's Miller capacitance counts fully when its output swings) and with
   max_capacitance (a pass input passes more charge on to a larger load). The total charge into a pass
   input is larger still -- part of it flows after the driver has switched, through the pass devices -- and
   using it (16 to 59 fF on the XOR-XNOR) made the driver's delay up to 2x pessimistic. The total charge is
   kept as `pincharge` in the characterisation result and shown beside hd in the datasheet.
4. **max_capacitance where the model holds.** The XOR and XNOR outputs declare 0.012 pF (about 4 inv_1
   inputs); the capacitance a driver sees at A or B grows with that load. STA flags a larger load.
   `liberty_write.tcl` refuses a library whose transitions within max_capacitance pass max_transition.
5. **Energy as STA adds it up.** STA charges C_pin*VDD^2 to a rising input net and C_load*VDD^2 to a rising
   output net; the internal energy of an arc is the simulated energy minus exactly those, divided by the
   outputs that switch. The first bench subtracted the input's part in the wrong unit (farads scaled as pF),
   so every rising-input entry was too large by C_pin*VDD^2/n.

What a single-number NLDM cannot carry, and is therefore a row of UNMET.md with its ratios:
- **The load at B depends on A** (a rising B charges XNOR through N2 only when A is high): the pin
  capacitance is the worse state, so the driver's delay into B is pessimistic for the other state.
- **Pass output into pass input** (the XOR-XNOR driving the XOR-XNOR directly, a parity cascade): each stage
  adds a slow tail that no ramp-shaped table reproduces. The datasheet says not to do it: drive a diffusion
  input from a restoring output; max_capacitance makes STA flag most such nets.
- **A load inverter after a slow pass output** switches on the waveform's steep part and its own delay and
  transition come out shorter than a ramp of the same 20-80 % time gives.

## Results

@RESULTS@

## For users

- Drive A and B of lamx__xorxnor2_1 from a restoring cell output (lamx__inv_1 or stronger), not from another
  pass-transistor output, a tri-state bus or a primary input without a buffer.
- Keep each XOR/XNOR output at or below its max_capacitance; add an inverter when more fanout is needed.
