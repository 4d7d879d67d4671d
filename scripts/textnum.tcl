# textnum.tcl -- is a committed generated text (a datasheet, a generated block of a doc) what the generator gives now?
#   tclsh scripts/textnum.tcl COMMITTED REGENERATED
# Exit 0 when the two texts are the same but for decimal numbers that differ by at most one unit of their last
# printed digit (a regenerated figure that rounds the other way: simulations repeat to ~1e-6, not to the bit);
# every word, integer and number format must match exactly.  Exit 1 otherwise, one line per difference
# (line number, committed token, regenerated token); exit 2 on a missing file.
namespace eval lamx::textnum {
    variable numre {[-+]?[0-9]+(?:\.[0-9]+)?(?:[eE][-+]?[0-9]+)?}
}

# lamx::textnum::split_line: a line as an alternating list text number text number ... text
proc lamx::textnum::split_line {l} {
    variable numre
    set r {}; set i 0
    foreach m [regexp -all -inline -indices -- $numre $l] {
        lassign $m a b
        # a number glued to a word or to another number's dot (names like 1v80, lamx__inv_1) is text
        if {$a > 0 && [regexp {[A-Za-z_.]} [string index $l [expr {$a - 1}]]]} continue
        lappend r [string range $l $i [expr {$a - 1}]] [string range $l $a $b]
        set i [expr {$b + 1}]
    }
    lappend r [string range $l $i end]
}
# lamx::textnum::ulp: one unit of the last printed digit of number token n (0 for an integer: exact)
proc lamx::textnum::ulp {n} {
    if {![regexp {^[-+]?[0-9]+(?:\.([0-9]+))?(?:[eE]([-+]?[0-9]+))?$} $n -> frac ex]} { return 0 }
    if {$frac eq "" && $ex eq ""} { return 0 }
    set e [expr {-[string length $frac] + ($ex eq "" ? 0 : [scan $ex %d])}]
    expr {pow(10, $e)}
}
# lamx::textnum::same: 1 when number tokens a and b are the same figure (same format, within one last-digit unit)
proc lamx::textnum::same {a b} {
    if {$a eq $b} { return 1 }
    set ua [ulp $a]; set ub [ulp $b]
    if {$ua == 0 || $ua != $ub} { return 0 }
    expr {abs($a - $b) <= 1.000001 * $ua}
}
# lamx::textnum::compare: list of differences between texts a (committed) and b (regenerated)
proc lamx::textnum::compare {a b} {
    set A [split $a \n]; set B [split $b \n]; set diffs {}
    if {[llength $A] != [llength $B]} { lappend diffs "line count: committed [llength $A], regenerated [llength $B]" }
    set n 0
    foreach la $A lb $B {
        incr n
        if {$la eq $lb} continue
        set ta [split_line $la]; set tb [split_line $lb]
        if {[llength $ta] != [llength $tb]} { lappend diffs "line $n: committed '$la' regenerated '$lb'"; continue }
        set i 0
        foreach x $ta y $tb {
            if {$i % 2 == 0 ? $x ne $y : ![same $x $y]} { lappend diffs "line $n: committed '$x' regenerated '$y' (in: $la)" }
            incr i
        }
    }
    return $diffs
}

if {[info exists argv0] && [file tail $argv0] eq "textnum.tcl"} {
    if {[llength $argv] != 2} { puts stderr "usage: textnum.tcl COMMITTED REGENERATED"; exit 2 }
    set t {}
    foreach f $argv {
        if {![file isfile $f]} { puts stderr "textnum: no file $f"; exit 2 }
        set fh [open $f]; lappend t [read $fh]; close $fh
    }
    set d [lamx::textnum::compare {*}$t]
    foreach l $d { puts "DIFF [lindex $argv 0]: $l" }
    exit [expr {[llength $d] > 0}]
}
