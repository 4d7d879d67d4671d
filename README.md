# lamxlib

An open SKY130 standard-cell library of pass-transistor and transmission-gate cells on a 3.33 um row
(nine 0.37 um met1 tracks, our own 0.48 um SITE `lamxsite`), rebuilt from Tcl source: every transistor is
placed by Magic's sky130 device generator (`magic::gencell`), cells are assembled by Tcl procs, and the same
sources give the netlists, LEF, Liberty (from our own ngspice runs), Verilog and a datasheet per cell.

## Two commands (fresh machine with the chip image: magic, netgen, klayout, ngspice, OpenROAD-flow-scripts, $PDK_ROOT)

    make lib      # build cells and views; refresh lib/ (LEF, Liberty, Verilog, SPICE), docs/ (datasheets, template, refs,
                  # the docs' generated figures), char/seeds/ (where each characterisation's pin-slew iteration starts)
    make check    # every test, bottom-up (what .ci/run runs)

Both run in parallel (nproc jobs, fewer when memory is short; `make -jN` to choose) and print each long step as it
starts. Other targets: `make cell CELL=lamx__inv_1` (one cell: layout, DRC between taps, LVS), `make liberty`,
`make sims`, `make compares`, `make block` (the routed proof block, flow/blocks/parbus4: every logic cell; its constraints,
written in flow/blocks/parbus4/constraints.md, are applied by flow/block.sdc, and its sign-off STA times every corner
of char/corners.txt with the wire RC the spec pairs with it; `make block-signoff` adds DRC, LVS and the read-back of
that STA against the spec), `make figures` (the generated figures of README.md and docs/ from the committed lib/,
datasheets and UNMET.md: docs/figures.tcl), `make refs` (reference papers into docs/refs), `make clean`. Without the process kit every step and every test that needs it stops with a message
containing `nokit` (tests that need no kit set `LAMX_TEST_NO_KIT=1` before sourcing `tests/lib.sh`).

## A cell is one folder

`cells/<cell>/` holds the layout proc (`<cell>.tcl`), the hand schematic (`<cell>.spice`, the LVS reference) and
what the cell is (`<cell>.func`: kind, pins, functions, three-state, kit peers, the re-simulated arc, the
real-path chain cases, the damaged copies that must fail, limits; `scripts/registry.tcl` documents the keys).
Every list of cells in Make, char/, signoff/, docs/ and tests/ comes from there, and every corner from the rows of
`char/corners.txt`. Adding a cell is adding its folder and running `make lib`; adding a corner is adding a row.
Each cell and corner is its own Make target (build/<cell>/char_<corner>/, sim_<corner>/, compare_<corner>/), so
editing one cell re-characterises only that cell.

## Cells

<!-- BEGIN fig cells -->
| cell | function | sites | what it is | declared limits |
|---|---|---|---|---|
| lamx__einv_1 | Z = !A (high impedance while !TE) | 5 | tri-state inverter: Z = !A while TE = 1, high impedance while TE = 0 | Z max_capacitance 0.035 pF |
| lamx__fill_1 | -- (fill) | 1 | filler, one site: rails, wells and implants | -- |
| lamx__inv_1 | Y = !A | 3 | inverter, the library's reference driver and load | -- |
| lamx__mux2_1 | X = (A0&!S) \| (A1&S) | 7 | transmission-gate 2:1 mux, X = S ? A1 : A0; inputs on gates, restored output | -- |
| lamx__tap_1 | -- (tap) | 1 | well and substrate tie (ntap to VPWR, ptap to VGND), placed by the flow every tap_pitch | -- |
| lamx__xorxnor2_1 | XOR = (A^B), XNOR = !(A^B) | 6 | 10-T XOR-XNOR of Kandpal et al.; A and B feed diffusions | XOR max_capacitance 0.012 pF; XNOR max_capacitance 0.012 pF; A max_transition 0.75 ns; B max_transition 0.75 ns |
<!-- END fig cells -->

Written by `docs/figures.tcl` from the registry and lib/lamx.lef (test t04 checks it). Each logic cell has a
datasheet, docs/datasheets/<cell>.md (figures at both corners, side by side with its kit peers). Design notes:
lamx__xorxnor2_1, the 10-T cell of Kandpal et al. (docs/xorxnor2_derivation.md, docs/xorxnor2_sizing.md): A and B
feed diffusions, so drive them from a restoring output and keep its outputs within their max_capacitance
(docs/liberty_model.md); lamx__mux2_1: inputs on gates (A0, A1 inverted), a transmission-gate pair selects, the
output inverter restores; lamx__einv_1: three_state Liberty (enable/disable arcs from TE, docs/liberty_bench.md);
lamx__tap_1: placed by the flow every `tap_pitch`, VPB/VNB joined to VPWR/VGND inside; lamx__tap_1 and
lamx__fill_1 each have a stated DC test (`signoff/physcheck.sh`; their datasheets).

## Layout of the repository

- `template/` every layout number (one Tcl file) and how it is used; `docs/template.md` is generated from it.
- `cells/<cell>/` one folder per cell (above); `scripts/registry.tcl` reads them (and gives every cell's port
  order, docs/CONVENTIONS.md); `char/corners.txt` the corners.
- `views/` LEF and GDS writers. `char/` ngspice benches, Liberty and Verilog writers (the bench and why:
  `docs/liberty_model.md`; `char/seeds/` where each characterisation's pin-slew iteration starts).
  `scripts/kitlib.tcl` gives every ngspice run the kit's models with the FET file cut to the devices the deck
  names (same results, t03). `signoff/` DRC, LVS (W and L exact, port order), extraction, XOR against every kit
  standard-cell library on the machine (`docs/xor_kit.md`), LEF check, damage makers; `signoff/libcheck/` an
  independent Liberty checker (own parser, decks and measurements, every entry type); `signoff/dscheck/` an
  independent datasheet checker (every figure of every page against the Liberty, the LEF, the schematics and its
  own simulations, on libcheck's code); `signoff/chains/` the real-path gate (chains of our extracted cells in
  ngspice against OpenSTA on our Liberty). `flow/` our OpenROAD platform (built at run time under build/) and
  blocks (`flow/blocks/<block>/`: config.mk, netlist, constraints.md the block's constraint spec). `lib/`
  committed LEF, Liberty, Verilog, SPICE (the hand schematics in one file). `docs/` datasheets (generated),
  design notes (their figures of today's library generated by `docs/figures.tcl`). `tests/` numbered tests,
  `tests/cases/` our inputs, `tests/fixtures/` files from elsewhere (the handed-over cases, run by t35).
- Figures not yet met: `UNMET.md` (printed by every CI run).
