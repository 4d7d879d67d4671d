# kitlib.tcl -- the kit's combined model library ($KIT_LIB), loaded in a fraction of a second instead of ~10 s.
# ngspice parses every `.lib $KIT_LIB <section>` in full: its continuous/models_fet.spice holds every FET of the
# kit (2 MB, 22 subcircuits with their bins), and ngspice reads the files of every section of a library it opens;
# together most of a small run's time.  For one deck and section this writes build/models/<fets>/<section>.lib.spice:
# the lines of $KIT_LIB outside its sections and that section, every relative .include made absolute, and
# continuous/models_fet.spice replaced by a copy that holds only the FET subcircuits the deck names (and any they
# name in turn), unchanged.  Every other file of the section (parameters, corners, special FETs, passives) is
# the kit's own.  A deck that names a FET the copy lacks stops ngspice with an error; it never runs on other
# models.  tests/t03_kitlib.sh shows identical results to the last printed digit at every corner.
#   source: lamx::kitlib::deck DECK   -- rewrite DECK's `.lib $KIT_LIB S` lines in place (nothing else changes)
#   tclsh scripts/kitlib.tcl DECK...  -- the same from any language (signoff/libcheck, tests)
# Needs KIT_LIB and LAMX_ROOT (scripts/kit.sh).
namespace eval lamx::kitlib {
    variable fetfile continuous/models_fet.spice  ;# the one file of $KIT_LIB's sections that is cut down
}

proc lamx::kitlib::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
# lamx::kitlib::put: write text to f through a private temporary file and a rename (readers never see half a file)
proc lamx::kitlib::put {f text} {
    file mkdir [file dirname $f]
    set tmp $f.[pid].[clock clicks].tmp
    set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $tmp $f
}

# lamx::kitlib::names: every kit device name (sky130_fd_pr__*, lower case) in file f and the files it .includes
proc lamx::kitlib::names {f {seen {}}} {
    set f [file normalize $f]
    if {$f in $seen || ![file isfile $f]} { return {} }
    lappend seen $f
    set t [slurp $f]
    set r [lsort -unique [lmap n [regexp -all -inline -nocase {sky130_fd_pr__[a-z0-9_]+} $t] { string tolower $n }]]
    foreach {- q inc} [regexp -all -inline -line -nocase {^\s*\.inc(?:lude)?\s+("?)([^"\s]+)\1} $t] {
        set g [file join [file dirname $f] $inc]
        set r [lsort -unique [concat $r [names $g $seen]]]
    }
    return $r
}

# lamx::kitlib::blocks: the subcircuits of a models file -> dict name -> text (.subckt line to .ends line)
proc lamx::kitlib::blocks {text} {
    set b {}; set cur ""; set acc {}
    foreach l [split $text \n] {
        if {$cur eq "" && [regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n]} { set cur [string tolower $n]; set acc {} }
        if {$cur ne ""} {
            lappend acc $l
            if {[regexp -nocase {^\s*\.ends\M} $l]} { dict set b $cur [join $acc \n]; set cur "" }
        }
    }
    return $b
}

# lamx::kitlib::needed: the names of blocks b that names want, closed over the names those blocks mention
proc lamx::kitlib::needed {b names} {
    set want [lmap n $names { if {![dict exists $b $n]} continue; set n }]
    set i 0
    while {$i < [llength $want]} {
        set t [dict get $b [lindex $want $i]]
        foreach n [regexp -all -inline -nocase {sky130_fd_pr__[a-z0-9_]+} $t] {
            set n [string tolower $n]
            if {[dict exists $b $n] && $n ni $want} { lappend want $n }
        }
        incr i
    }
    lsort $want
}

# lamx::kitlib::lib: the fast copy of $KIT_LIB for a deck naming devices names; written when missing or made from
# another state of the kit's files: the lines outside any section and section sec alone (ngspice reads the files of
# every section of a library it opens, which is what takes the time).  Returns its path.
proc lamx::kitlib::lib {names sec} {
    variable fetfile
    set kit [file normalize $::env(KIT_LIB)]; set kdir [file dirname $kit]
    set fets [file join $kdir $fetfile]
    set b [blocks [slurp $fets]]
    set want [needed $b $names]
    set tag [expr {[llength $want] ? [join [lmap n $want { string range $n 14 end }] +] : "nofet"}]
    set dir [file join $::env(LAMX_ROOT) build models $tag]
    set out [file join $dir $sec.lib.spice]
    set stamp "* kitlib: section $sec of $kit ([file mtime $kit]), $fets ([file mtime $fets] [file size $fets]) cut to: $want"
    if {[file isfile $out]} {
        set fh [open $out]; set first [gets $fh]; close $fh
        if {$first eq $stamp} { return $out }
    }
    set ft [list "* kitlib: the subcircuits [join $want {, }] of $fets, unchanged"]
    foreach n $want { lappend ft [dict get $b $n] }
    set ff [file join $dir models_fet.spice]
    if {![file isfile $ff] || [slurp $ff] ne "[join $ft \n]\n"} { put $ff "[join $ft \n]\n" }
    set L [list $stamp "* (scripts/kitlib.tcl: relative includes made absolute, $fetfile cut to the FETs above)"]
    set in ""; set found 0
    foreach l [split [slurp $kit] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $l -> s]} { set in $s }
        set keep [expr {$in eq "" || [string equal -nocase $in $sec]}]
        if {[string equal -nocase $in $sec]} { set found 1 }
        if {[regexp -nocase {^\s*\.endl} $l]} { set in "" }
        if {!$keep} continue
        if {[regexp -nocase {^(\s*\.inc(?:lude)?\s+)("?)([^"\s]+)\2(.*)$} $l -> pre q inc rest]} {
            if {$inc eq $fetfile} { set p [file join $dir models_fet.spice] } else { set p [file normalize [file join $kdir $inc]] }
            set l "$pre$p$rest"
        }
        lappend L $l
    }
    if {!$found} { error "no section $sec in $kit" }
    put $out "[join $L \n]\n"
    return $out
}

# lamx::kitlib::deck: rewrite the `.lib $KIT_LIB SECTION` lines of deck file f to the fast copy for its devices
# (the other lines stay as they are); returns the number of lines rewritten
proc lamx::kitlib::deck {f} {
    set kit [file normalize $::env(KIT_LIB)]
    set t [slurp $f]; set n 0; set L {}; set names ""
    foreach l [split $t \n] {
        if {[regexp -nocase {^(\s*\.lib\s+)("?)([^"\s]+)\2(\s+)(\S+)(.*)$} $l -> pre q p sp sec rest] &&
            [file normalize [file join [file dirname $f] $p]] eq $kit} {
            if {$names eq ""} { set names [names $f] }
            set l "$pre[lib $names $sec]$sp$sec$rest"; incr n
        }
        lappend L $l
    }
    if {$n} { put $f [join $L \n] }
    return $n
}

if {[info exists argv0] && [file tail $argv0] eq "kitlib.tcl"} {
    foreach v {KIT_LIB LAMX_ROOT} { if {![info exists ::env($v)]} { puts stderr "kitlib: $v not set (source scripts/kit.sh)"; exit 2 } }
    if {![llength $argv]} { puts stderr "usage: kitlib.tcl DECK..."; exit 2 }
    foreach f $argv {
        if {[catch {lamx::kitlib::deck $f} m]} { puts stderr "kitlib: $f: $m"; exit 1 }
    }
}
