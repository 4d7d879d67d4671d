# libcompare.tcl -- compare every figure of a committed Liberty with a regenerated one.
# usage: tclsh libcompare.tcl COMMITTED.lib REGENERATED.lib [REGENERATED.lib ...]     (libcompare.sh)
# Structure must be identical (same groups, attributes, table sizes; comments ignored).
# Numbers: time figures (delay/transition tables, slew indices, max_transition) within
# max(1 %, 0.5 ps); every other number (capacitance, power, area, ...) within 1 %.
# Text values must match exactly.  Exit 1 on any miss.
source [file join [file dirname [info script]] libparse.tcl]

namespace eval lamx::libcmp {
    variable rel 0.01
    variable abs_time 0.0005   ;# ns (time_unit must be 1ns)
}

proc lamx::libcmp::is_time {path} {
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)\([^/]*\)/} $path]} { return 1 }
    if {[regexp {/(max_transition|default_max_transition)$} $path]} { return 1 }
    if {[regexp {/lu_table_template\([^/]*\)/index_1\(\)$} $path]} { return 1 }
    if {[regexp {/power_lut_template\([^/]*\)/index_1\(\)$} $path]} { return 1 }
    return 0
}
proc lamx::libcmp::isnum {x} { expr {[string is double -strict $x]} }

proc lamx::libcmp::compare {fa fb {a ""}} {
    variable rel; variable abs_time
    if {$a eq ""} { set a [lamx::libparse::flatten [lamx::libparse::parse $fa]] }
    set b [lamx::libparse::flatten [lamx::libparse::parse $fb]]
    set miss {}
    set nnum 0; set worst 0.0; set worstk ""
    foreach k [dict keys $a] { if {![dict exists $b $k]} { lappend miss "missing in regenerated: $k" } }
    foreach k [dict keys $b] { if {![dict exists $a $k]} { lappend miss "extra in regenerated: $k" } }
    foreach k [dict keys $a] {
        if {![dict exists $b $k]} continue
        set va [dict get $a $k]; set vb [dict get $b $k]
        if {[string match */time_unit $k] && $va ne "1ns"} { lappend miss "time_unit $va (expected 1ns)" }
        set la [split $va ",|"]; set lb [split $vb ",|"]
        if {[llength $la] != [llength $lb]} { lappend miss "size differs: $k"; continue }
        set t [is_time $k]
        foreach x $la y $lb {
            set x [string trim $x]; set y [string trim $y]
            if {[isnum $x] && [isnum $y]} {
                incr nnum
                set d [expr {abs($x - $y)}]
                set lim [expr {$rel * abs($x)}]
                if {$t} { set lim [expr {max($lim, $abs_time)}] }
                set r [expr {$d / max(abs($x), 1e-30)}]
                if {$d > $lim} {
                    lappend miss "[expr {$t ? {time} : {value}}] differs: $k: committed $x regenerated $y ([format %.2f [expr {100*$r}]] %)"
                }
                if {$d > 0 && $r > $worst} { set worst $r; set worstk "$k ($x vs $y)" }
            } elseif {$x ne $y} {
                lappend miss "text differs: $k: '$x' vs '$y'"
            }
        }
    }
    return [list $miss $nnum $worst $worstk]
}

# one committed file against one or more regenerated files; with more than one, each file also gets a
# `VERDICT PASS|FAIL FILE` line (damage_lib.tcl verdicts).  The committed file is read once.
proc lamx::libcmp::main {fa fbs} {
    foreach f [concat [list $fa] $fbs] { if {![file exists $f]} { puts "FAIL libcompare: $f missing"; return 1 } }
    set ra [lamx::libparse::flatten [lamx::libparse::parse $fa]]
    set bad 0
    foreach fb $fbs {
        if {[catch {compare $fa $fb $ra} r]} {
            puts "FAIL libcompare: $fb: $r"; set miss x
        } else {
            lassign $r miss nnum worst worstk
            foreach m [lrange $miss 0 29] { puts "  $m" }
            if {[llength $miss] > 30} { puts "  ... [expr {[llength $miss]-30}] more" }
            if {[llength $miss]} {
                puts "FAIL libcompare: [llength $miss] miss(es) comparing $fa with $fb ($nnum numbers)"
            } else {
                puts [format "PASS libcompare: %s = %s: %d numbers, worst relative difference %.3f %% %s" $fa $fb $nnum [expr {100*$worst}] $worstk]
            }
        }
        if {[llength $miss]} { set bad 1 }
        if {[llength $fbs] > 1} { puts "VERDICT [expr {[llength $miss] ? {FAIL} : {PASS}}] $fb" }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "libcompare.tcl"} {
    if {[llength $argv] < 2} { puts stderr "usage: libcompare.tcl COMMITTED.lib REGENERATED.lib \[REGENERATED.lib ...\]"; exit 2 }
    exit [lamx::libcmp::main [lindex $argv 0] [lrange $argv 1 end]]
}
