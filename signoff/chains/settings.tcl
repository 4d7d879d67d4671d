# settings.tcl -- every number of the real-path gate (signoff/chains), one line each.  Sourced by chains.tcl
# and gate.tcl.  Times in ns unless the name ends in _s (seconds), capacitances in pF.
namespace eval lamx::chains {
    # ---- chains -------------------------------------------------------------------------------------
    variable real_cell   lamx__inv_1 ;# driver, side-input holder and load cell (the only cell named)
    variable ramp_slew   0.1         ;# ns, 20-80 % of the ideal ramp into the driver (= set_input_transition)
    # which chains: each cell's .func `chains` (load cases inv<N> = N real_cell inputs on every output, cmax = a
    # capacitor of the output's max_capacitance; cascades of the cell through one output and one input)
    # ---- gate (STA / SPICE) -------------------------------------------------------------------------
    variable limits {delay {0.95 1.20} transition {0.90 1.50}}  ;# inclusive ratio windows
    variable unmet_tol   0.02        ;# UNMET row: its measured min and max may each differ from the min and max of the cases it accepts by this much (absolute ratio)
    # ---- SPICE --------------------------------------------------------------------------------------
    variable t0_s        0.2e-9      ;# first edge of every ramp (s); the second edge one window later
    variable win_min     4.0         ;# ns, shortest window per edge
    variable win_mult    3.0         ;# window >= this many times the largest Liberty transition value
    variable tstep_s     1e-12       ;# .tran print step (s)
    variable tmax_s      2e-12       ;# .tran largest internal step (s), everywhere
    variable spopts      {method=gear reltol=1e-4 klu}  ;# KLU: the same values as Sparse 1.3 (6 digits), ~20 % faster
    variable settle      0.02        ;# every net within 2 % of its rail at the end of each window
    variable lo 0.2                  ;# transition thresholds (fractions of VDD) ...
    variable hi 0.8
    variable mid 0.5                 ;# ... and the delay threshold
}
