# verilog_ports.tcl FILE.v -- every cell of the registry has one module in FILE.v whose port list is the declared
# order (scripts/registry.tcl ports CELL: inputs sorted, VGND VNB VPB VPWR, outputs sorted) with USE_POWER_PINS
# defined, and the same order less the supplies without it: an instance by position then gets the declared pins.
# Read from the text (`ifdef/`ifndef/`else/`endif in the header evaluated, // comments dropped), not from the
# writer.  Prints one line per cell and configuration, then "PASS|FAIL verilog ports: ..."; exit 0 pass, 1 fail,
# 2 usage or unreadable file.
source [file join [file dirname [file normalize [info script]]] .. scripts registry.tcl]

namespace eval lamx::vports {}

# lamx::vports::header: the text between "module CELL (" and its ");" in Verilog text t, or {} when absent;
# an error when CELL has more than one module
proc lamx::vports::header {t cell} {
    set at [regexp -all -inline -indices -line "^\\s*module\\s+$cell\\s*\\(" $t]
    if {[llength $at] > 1} { error "[llength $at] modules $cell" }
    if {![llength $at]} { return {} }
    set b [expr {[lindex $at 0 1] + 1}]
    set e [string first ");" $t $b]
    if {$e < 0} { error "module $cell: no ');' closing its port list" }
    string range $t $b [expr {$e - 1}]
}
# lamx::vports::ports: the port names of header text h with the macros in defs defined (each entry's last word:
# non-ANSI `A` and ANSI `input wire A` alike)
proc lamx::vports::ports {h defs} {
    set keep {1}; set txt {}
    foreach l [split $h \n] {
        regsub {//.*$} $l {} l
        set w [string trim $l]
        switch -regexp -matchvar mv -- $w {
            {^`ifdef\s+(\S+)}  { lappend keep [expr {[lindex $keep end] && [lindex $mv 1] in $defs}]; continue }
            {^`ifndef\s+(\S+)} { lappend keep [expr {[lindex $keep end] && [lindex $mv 1] ni $defs}]; continue }
            {^`else}   { set o [lindex $keep end-1]; lset keep end [expr {$o && ![lindex $keep end]}]; continue }
            {^`endif}  { set keep [lrange $keep 0 end-1]; continue }
        }
        if {[lindex $keep end]} { append txt " $w" }
    }
    set r {}
    foreach e [split $txt ,] { if {[string trim $e] ne ""} { lappend r [lindex [string trim $e] end] } }
    return $r
}
# lamx::vports::check: lines "ok|FAIL CELL CONFIG: ..." for every cell of the registry in Verilog text t
proc lamx::vports::check {t} {
    set r {}
    foreach c [lamx::reg::cells] {
        if {[catch {header $t $c} h]} { lappend r "FAIL $c: $h"; continue }
        if {$h eq ""} { lappend r "FAIL $c: no module $c"; continue }
        set full [lamx::reg::ports $c]
        foreach {cfg defs want} [list USE_POWER_PINS USE_POWER_PINS $full \
                                     "no power pins" {} [lmap p $full { if {$p in $lamx::reg::supplies} continue; set p }]] {
            set got [ports $h $defs]
            if {$got eq $want} { lappend r "ok $c ($cfg): $got" } else {
                lappend r "FAIL $c ($cfg): module ports in the order {$got}, expected the declared order {$want}" }
        }
    }
    return $r
}

if {[info exists argv0] && [file tail $argv0] eq "verilog_ports.tcl"} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh char/verilog_ports.tcl FILE.v"; exit 2 }
    if {[catch {set fh [open [lindex $argv 0]]; set t [read $fh]; close $fh} m]} { puts stderr "verilog_ports: $m"; exit 2 }
    set lines [lamx::vports::check $t]
    puts [join $lines \n]
    set bad [llength [lsearch -all $lines FAIL*]]
    set n [llength [lamx::reg::cells]]
    if {$bad} { puts "FAIL verilog ports: $bad of [llength $lines] module headers not in the declared order ([lindex $argv 0])"; exit 1 }
    puts "PASS verilog ports: $n modules in the declared order, with and without USE_POWER_PINS ([lindex $argv 0])"
}
