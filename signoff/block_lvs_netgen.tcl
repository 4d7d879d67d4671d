# block_lvs_netgen.tcl -- netgen LVS: extracted layout vs power-aware verilog + cell schematics.
# env: LAMX_LAYOUT (spice), LAMX_VERILOG, LAMX_CELLS (spice files), LAMX_TOP, LAMX_SETUP (our setup: kit's + exact W/L)
set top $env(LAMX_TOP)
set c1 [readnet spice $env(LAMX_LAYOUT)]
set c2 [readnet spice [lindex $env(LAMX_CELLS) 0]]
foreach f [lrange $env(LAMX_CELLS) 1 end] { readnet spice $f $c2 }
readnet verilog $env(LAMX_VERILOG) $c2
lvs "$c1 $top" "$c2 $top" $env(LAMX_SETUP) lvs.rpt -json
