# Working conventions (for everybody writing code here)

- Numbers: every layout number lives in `template/lamx_template.tcl` (namespace `lamx::t`). No magic numbers elsewhere.
- Kit check: every script starts by sourcing `scripts/kit.sh` (bash) which stops with a message containing
  `nokit` and exit status 3 when the kit is missing. Tcl/Python entry points are called from bash wrappers that
  source it first.
- A cell is one folder `cells/<cell>/`: `<cell>.spice` hand schematic (LVS reference, ports in the declared order
  below), `<cell>.tcl` layout proc, `<cell>.func` what the cell is (Tcl `set KEY VALUE`:
  kind, pins, functions in Liberty syntax, three_state, kit peers, the re-simulated arc, the real-path chain
  cases, limits; keys and their meaning: `scripts/registry.tcl`). Every list of cells in Make, char/, signoff/,
  docs/ and tests/ comes from the registry (`tclsh scripts/registry.tcl cells [KIND]`); a script never names a cell
  it does not test on purpose. Adding a cell = adding its folder and `make lib`.
- Port order (the kit's style, that of every four-supply subckt of the hd kit's spice): a function of the `.func`
  `pins` alone -- the inputs sorted, then `VGND VNB VPB VPWR`, then the outputs sorted; sorted = by character
  code (Tcl `lsort`: `A0 A1 S`, `A TE`, `XNOR XOR`, `A B_N`); a cell without pins (tap, fill) has the four supplies
  alone. E.g. `lamx__mux2_1`: `A0 A1 S VGND VNB VPB VPWR X`; `lamx__xorxnor2_1`: `A B VGND VNB VPB VPWR XNOR XOR`.
  One definition, `lamx::reg::ports` in `scripts/registry.tcl`: `tclsh scripts/registry.tcl ports CELL` (shell, one
  a line), `lamx::reg::ports CELL` (Tcl), `"ports"` of each cell in `registry.tcl json` (Python);
  `tclsh scripts/registry.tcl portcheck CELL FILE` checks the `.subckt CELL` line of a SPICE file (exit 1 naming
  the found and the expected order). Everything positional follows it: the schematic's and `lib/lamx.spice`'s
  `.subckt` lines (`views/spice_lib.tcl` refuses another order), the extraction (`signoff/extract.sh` numbers the
  ports from the registry, never from a schematic), the layout's port indices (`lamx::tag`, hence the .mag and
  LEF pin order), and the Verilog modules of `lib/lamx.v` (with `USE_POWER_PINS`; without it the same order less
  the supplies; `char/verilog_ports.tcl`). netgen pairs pins by name, so `signoff/lvs.sh` checks the order of the
  schematic and of the extraction itself. A bench or netlist that instantiates a cell by position uses this order
  (or reads it from the subckt line it instantiates); connecting by name is always fine.
- Corners: one row each in `char/corners.txt`, keyed by the long name (`tt_025C_1v80`: model section, temperature,
  supply); read by Make (sed), shell (`tclsh scripts/registry.tcl corners`), Tcl (`lamx::reg::corner`) and Python
  (`registry.tcl json`). The first row is the typical corner (Verilog specify delays). Models:
  $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice. Adding a corner = adding a row.
- Build outputs only under `build/`: `build/<cell>/<step>/` one folder per worker and step
  (build/<cell>/layout, ext, lvs, char_<corner>, sim_<corner>, compare_<corner>); each is its own Make target, so
  editing one cell re-characterises only that cell. Library-wide: `build/lib/` (lamx.gds, lamx.lef, *.lib, lamx.v).
  `make lib` copies the small views into `lib/`. Tests work in `build/tests/<test>/` and never read another test's output.
- Committed views: `lib/lamx.lef`, `lib/lamx__<corner>.lib`, `lib/lamx.v`, `lib/lamx.spice`, `docs/datasheets/`.
- ngspice: one thread (`set num_threads=1` in a .spiceinit in the run folder), fixed seeds, batch mode.
- Tests: `tests/tNN_name.sh`, numbered bottom-up (primitives first). Exit 0 = pass. `tests/run.sh` runs them and
  prints `N passed, N failed`. Test inputs we write: `tests/cases/`; files from elsewhere: `tests/fixtures/`.
- Unmet figures: one row each in `UNMET.md`. Never loosen a check to pass.
- Limits are counts, never seconds. Parallel jobs <= nproc.
