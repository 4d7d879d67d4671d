# gate.tcl -- verdict of the real-path gate (signoff/chains): ratio windows, UNMET.md rows, the gate.
# Sourced by chains.tcl and by tests/t26_chains.sh (which calls these procs on synthetic ratios).
#
# A case is a dict {cell C corner K id ID kind delay|transition ratio R}; R = STA / SPICE.
# One UNMET.md row per figure not met (4 columns: figure | required | measured | where):
#   | real-path STA/SPICE delay | 0.95..1.20 | 0.461..0.912 | signoff/chains: lamx__xorxnor2_1 tt_025C_1v80 A.* |
# figure names the kind, required = this gate's window of that kind, measured = min..max ratio (3 decimals)
# of the out-of-range cases the row accepts, where = cell, corner and a Tcl `string match` pattern on the case-id.
source [file join [file dirname [info script]] settings.tcl]

# 1 when ratio R of KIND (delay|transition) lies inside the inclusive window of settings.tcl, else 0
proc lamx::chains::inside {kind r} {
    variable limits
    if {![dict exists $limits $kind]} { error "unknown ratio kind '$kind' (delay|transition)" }
    if {![string is double -strict $r]} { error "ratio of kind $kind is not a number: '$r'" }
    lassign [dict get $limits $kind] lo hi
    expr {$r >= $lo && $r <= $hi}
}

# a window limit as text: 2 decimals, more only when the value needs them (0.95, 1.20, 0.955)
proc lamx::chains::limit_text {v} {
    set t [format %.2f $v]
    if {abs($t - $v) < 1e-12} { return $t }
    string trimright [format %.6f $v] 0
}
# the window of KIND as written in column 2 of an UNMET row: "0.95..1.20"
proc lamx::chains::window_text {kind} {
    variable limits
    if {![dict exists $limits $kind]} { error "unknown ratio kind '$kind' (delay|transition)" }
    lassign [dict get $limits $kind] lo hi
    return [limit_text $lo]..[limit_text $hi]
}

# the UNMET.md row text (one line, no newline) accepting the KIND cases of CELL at CORNER whose case-id
# matches GLOB, measured min MLO and max MHI (ratios)
proc lamx::chains::unmet_row {cell corner kind glob mlo mhi} {
    format "| real-path STA/SPICE %s | %s | %.3f..%.3f | signoff/chains: %s %s %s |" \
        $kind [window_text $kind] $mlo $mhi $cell $corner $glob
}

# TEXT as a `string match` pattern that matches TEXT only (glob characters escaped)
proc lamx::chains::glob_quote {text} { string map {\\ \\\\ * \\* ? \\? [ \\[ ] \\]} $text }
# the chain family glob of case-id ID: its first dot-separated field, then ".*"
# (A.B1.inv4/f/d:drv.A-Y -> A.*, casc4.XOR.B0/r/p:s4.XOR -> casc4.*)
proc lamx::chains::family_glob {id} {
    set f [lindex [split $id .] 0]
    if {$f eq "" || $f eq $id} { error "case-id '$id' has no dot-separated chain family" }
    return [glob_quote $f].*
}

# the fewest sensible UNMET rows for CASES: one per (cell, corner, chain family, kind) with out-of-range
# cases, measured = min..max of those cases -> list of row texts (cell, family in case order; delay first)
proc lamx::chains::proposed_rows {cases} {
    variable limits
    set groups {}; set order {}
    foreach c $cases {
        if {[inside [dict get $c kind] [dict get $c ratio]]} continue
        set cf [list [dict get $c cell] [dict get $c corner] [family_glob [dict get $c id]]]
        if {$cf ni $order} { lappend order $cf }
        dict lappend groups [list {*}$cf [dict get $c kind]] [dict get $c ratio]
    }
    set r {}
    foreach cf $order {
        foreach kind [dict keys $limits] {
            set k [list {*}$cf $kind]
            if {![dict exists $groups $k]} continue
            set rs [lsort -real [dict get $groups $k]]
            lassign $cf cell corner glob
            lappend r [unmet_row $cell $corner $kind $glob [lindex $rs 0] [lindex $rs end]]
        }
    }
    return $r
}

# parse every row of TEXT (UNMET.md) that contains "signoff/chains:" -> list of dicts
# {line N cell C corner K kind KIND glob G mlo R mhi R}; a malformed row is an error
proc lamx::chains::parse_unmet {text} {
    variable limits
    set rows {}; set n 0
    foreach line [split $text \n] {
        incr n
        if {[string first "signoff/chains:" $line] < 0} continue
        set cols [lmap c [split [string trim $line] |] {string trim $c}]
        # a table row "| a | b | c | d |" splits into {} a b c d {}
        if {[llength $cols] != 6 || [lindex $cols 0] ne "" || [lindex $cols 5] ne ""} {
            error "UNMET line $n: a signoff/chains row needs 4 columns: $line"
        }
        lassign [lrange $cols 1 4] fig req meas where
        set kinds [join [dict keys $limits] |]
        if {![regexp {^real-path STA/SPICE (\S+)$} $fig -> kind] || ![dict exists $limits $kind]} {
            error "UNMET line $n: figure column must be 'real-path STA/SPICE <$kinds>': $fig"
        }
        if {$req ne [window_text $kind]} {
            error "UNMET line $n: required column of a $kind row must be '[window_text $kind]' (settings.tcl): $req"
        }
        if {![regexp {^([0-9]+\.[0-9]{3})\.\.([0-9]+\.[0-9]{3})$} $meas -> mlo mhi] || $mlo > $mhi} {
            error "UNMET line $n: measured column must be '<min>..<max>' ratios with 3 decimals, min <= max: $meas"
        }
        if {![regexp {^signoff/chains:\s+(\S+)\s+(\S+)\s+(\S+)$} $where -> cell corner glob]} {
            error "UNMET line $n: where column must be 'signoff/chains: <cell> <corner> <case-glob>': $where"
        }
        lappend rows [dict create line $n cell $cell corner $corner kind $kind glob $glob mlo $mlo mhi $mhi]
    }
    return $rows
}

# the gate: CASES (list of case dicts, the corners run), ROWS (parse_unmet, file order).  Rows of corners
# not in CASES are ignored.  An out-of-range case is accepted by the first row with its cell, corner and kind
# whose glob matches its case-id.  Fails on: an out-of-range case no row accepts; a row that accepts no case
# (stale); a row whose measured min or max differs from the min or max of the cases it accepts by more than
# unmet_tol; a second row with the same cell, corner, kind and glob.
# Returns dict {pass 0|1 fail {msg..} accepted {msg..} rows {msg..} n N out N nrows N}: rows = the rows that
# pass, accepted = every case matched by a row, nrows = rows of the corners run (duplicates not counted).
proc lamx::chains::gate {cases rows} {
    variable unmet_tol
    set corners {}; set ids {}
    foreach c $cases {
        set k [list [dict get $c cell] [dict get $c corner] [dict get $c id]]
        if {[dict exists $ids $k]} { error "case listed twice: $k" }
        dict set ids $k 1
        if {[dict get $c corner] ni $corners} { lappend corners [dict get $c corner] }
    }
    # the rows of the corners run, in file order; duplicates fail and take no case
    set live {}; set seen {}; set fail {}
    foreach r $rows {
        if {[dict get $r corner] ni $corners} continue
        set k [list [dict get $r cell] [dict get $r corner] [dict get $r kind] [dict get $r glob]]
        if {[dict exists $seen $k]} {
            lappend fail "UNMET line [dict get $r line]: second row for $k (first: line [dict get $seen $k])"; continue
        }
        dict set seen $k [dict get $r line]
        lappend live [dict merge $r {got {}}]
    }
    # every out-of-range case to the first live row that matches it
    set acc {}; set nout 0
    foreach c $cases {
        set kind [dict get $c kind]; set r [dict get $c ratio]
        if {[inside $kind $r]} continue
        incr nout
        set txt [format "%s %s %s %s ratio %.3f (window %s)" [dict get $c cell] [dict get $c corner] [dict get $c id] \
                     $kind $r [window_text $kind]]
        set hit -1; set i 0
        foreach row $live {
            if {[dict get $row cell] eq [dict get $c cell] && [dict get $row corner] eq [dict get $c corner] &&
                [dict get $row kind] eq $kind && [string match [dict get $row glob] [dict get $c id]]} { set hit $i; break }
            incr i
        }
        if {$hit < 0} { lappend fail "out of range, no UNMET row accepts it: $txt"; continue }
        lset live $hit [dict merge [lindex $live $hit] [list got [list {*}[dict get [lindex $live $hit] got] $c]]]
        lappend acc "by UNMET line [dict get [lindex $live $hit] line]: $txt"
    }
    # every live row: not stale, its measured min..max within unmet_tol of the cases it accepts
    set rmsg {}
    foreach row $live {
        set what "UNMET line [dict get $row line] ([dict get $row cell] [dict get $row corner] [dict get $row kind] [dict get $row glob], measured [dict get $row mlo]..[dict get $row mhi])"
        set got [lsort -real -index 1 [lmap c [dict get $row got] {list [dict get $c id] [dict get $c ratio]}]]
        if {$got eq ""} { lappend fail "$what: stale, accepts no out-of-range case of this run"; continue }
        lassign [lindex $got 0] idlo lo; lassign [lindex $got end] idhi hi
        set m [format "accepts %d case(s), ratios %.3f (%s) .. %.3f (%s)" [llength $got] $lo $idlo $hi $idhi]
        if {abs([dict get $row mlo] - $lo) > $unmet_tol + 1e-9 || abs([dict get $row mhi] - $hi) > $unmet_tol + 1e-9} {
            lappend fail "$what: $m: min or max differs from the row by more than $unmet_tol (refresh the row)"; continue
        }
        lappend rmsg "$what: $m"
    }
    dict create pass [expr {[llength $fail] == 0}] fail $fail accepted $acc rows $rmsg n [llength $cases] out $nout \
        nrows [llength $live]
}
