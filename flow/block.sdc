# flow/block.sdc -- every block's SDC (SDC_FILE of flow/blocks/<block>/config.mk).  Each value comes from the
# block's spec (LAMX_BLOCK_SPEC of the config: flow/blocks/<block>/constraints.md), the single source: no number is
# typed here.  The blocks are combinational; a virtual clock gives every input and output a timing reference.  The
# flow carries these constraints from synthesis to the final report (results/1_synth.sdc ... 6_1_fill.sdc, written
# back by STA at each step); at sign-off flow/platform/corners_sta.tcl writes them once more (reports/6_corners.sdc)
# and signoff/block_sta.sh compares that read-back with the spec.
source $::env(LAMX_ROOT)/flow/block_spec.tcl
# the keys this SDC reads and the unit it reads each in (the Liberty's units: ns, pF)
set lamx_v [lamx::spec::values [lamx::spec::path] {
  clock - clock_period ns input_delay ns output_delay ns driving_cell - driving_pin - driving_input_transition ns
  output_load pF derate_late - derate_early - max_transition ns max_capacitance pF max_fanout -}]
# lamx_v KEY: the spec's value of KEY
proc lamx_v {k} { global lamx_v; dict get $lamx_v $k }

create_clock -name [lamx_v clock] -period [lamx_v clock_period]
set_input_delay  [lamx_v input_delay]  -clock [lamx_v clock] [all_inputs]
set_output_delay [lamx_v output_delay] -clock [lamx_v clock] [all_outputs]
set_driving_cell -lib_cell [lamx_v driving_cell] -pin [lamx_v driving_pin] \
  -input_transition_rise [lamx_v driving_input_transition] -input_transition_fall [lamx_v driving_input_transition] \
  [all_inputs]
set_load [lamx_v output_load] [all_outputs]
foreach {lamx_k lamx_el} {derate_late -late derate_early -early} {
  set_timing_derate $lamx_el -cell_delay [lamx_v $lamx_k]
  set_timing_derate $lamx_el -net_delay [lamx_v $lamx_k]
}
set_max_transition  [lamx_v max_transition]  [current_design]
set_max_capacitance [lamx_v max_capacitance] [current_design]
set_max_fanout      [lamx_v max_fanout]      [current_design]
