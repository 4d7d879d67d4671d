# lvs_setup.tcl -- netgen setup of lamxlib: the kit's setup ($::env(NETGEN_SETUP), from scripts/kit.sh), then
# W and L of every device class (netgen "module": not a subcircuit) compared exactly: tolerance 0 where the
# kit allows 1 %. netgen runs a setup file command by command and only reports a failing one, so all is one
# command: any error stops it before the closing marker, which signoff/lvs_verdict.sh requires in the log.
# (netgen drops nf and mult and adds parallel widths: fingers and multipliers are compared by lvs_devices.tcl.)
if {1} {
    if {![info exists ::env(NETGEN_SETUP)] || ![file isfile $::env(NETGEN_SETUP)]} {
        error "nokit: the kit's netgen setup (NETGEN_SETUP) is missing"
    }
    source $::env(NETGEN_SETUP)
    set lamx_exact {}
    foreach lamx_k {1 2} {
        foreach lamx_dev [cells list -all -circuit$lamx_k] {
            if {[model "-circuit$lamx_k $lamx_dev"] eq "subcircuit"} continue
            property "-circuit$lamx_k $lamx_dev" tolerance {w 0} {l 0}
            lappend lamx_exact "circuit$lamx_k:$lamx_dev"
        }
    }
    puts "lamx_setup: W and L tolerance 0 for [llength $lamx_exact] device classes: $lamx_exact"
}
