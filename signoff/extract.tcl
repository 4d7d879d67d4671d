# extract.tcl -- Magic extraction of one cell. env: LAMX_CELL, LAMX_PATHS (folders with its .gds / .mag), LAMX_MODE lvs|rc
# lvs: flat netlist for netgen (no parasitics); two ports joined by a conductor are written as a zero-ohm
#      resistor between them (ext2spice short resistor) instead of one port name silently dropped: the ties of
#      a tap cell (VPB-VPWR, VNB-VGND) and a short between supplies then show as elements netgen compares.
# rc: netlist with parasitic C and R (extresist) for ngspice.  (Magic 8.3.629's extresist segfaults on a net
#      that has two ports and no device, e.g. the tap's VPWR+VPB: physical cells are not extracted in rc mode.)
# the layout as shipped: the cell's GDS (written by lamx::cell_end beside its .mag) is read back and extracted,
# so a shape Magic's GDS writer drops (a contact it cannot cut, e.g.) is an open here too; without a GDS, the .mag.
# env LAMX_PORTS: the cell's ports in the declared order (signoff/extract.sh: tclsh scripts/registry.tcl ports CELL);
# port i of the subcircuit is the i-th of them, whatever index the layout gave its label
set c $env(LAMX_CELL)
set g [file join [lindex $env(LAMX_PATHS) 0] $c.gds]
# number_ports SRC: the label of each declared port (LAMX_PORTS, in order) becomes port 1, 2, ... of the top cell
proc number_ports {src} {
    select top cell
    set i 0
    foreach name $::env(LAMX_PORTS) {
        incr i
        if {[catch {findlabel $name}]} { puts "NOPORT $name: no label $name in $src"; quit -noprompt }
        # GDS text carries no port flags (port make); a .mag label is a port already, numbered as it was drawn
        if {[port exists]} { port index $i } else { port make $i }
    }
}
if {[file exists $g]} {
    gds read $g
    load $c
    number_ports $g
    puts "EXTRACT_SOURCE $g"
} else {
    foreach p $env(LAMX_PATHS) { addpath $p }
    load $c -silent
    number_ports [lindex $env(LAMX_PATHS) 0]/$c.mag
    puts "EXTRACT_SOURCE [lindex $env(LAMX_PATHS) 0]/$c.mag"
}
select top cell
if {$env(LAMX_MODE) eq "rc"} {
    # extresist works on flat geometry: extract a flattened copy under the cell's own name
    flatten ${c}_flat
    load ${c}_flat
    cellname rename $c ${c}_hier
    cellname rename ${c}_flat $c
    select top cell
}
if {$env(LAMX_MODE) eq "rc"} {
    extract do capacitance
    extract do coupling
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice extresist on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice subcircuit top on
} else {
    extract all
    ext2spice lvs
    ext2spice short resistor
    ext2spice hierarchy off
    ext2spice subcircuit top on
}
ext2spice -o $c.spice
puts "EXTRACTED $c"
quit -noprompt
