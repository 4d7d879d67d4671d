#!/usr/bin/env bash
# t03 kitlib: the fast copy of the kit's models (scripts/kitlib.tcl) gives the results of the kit's own combined
# library to the last printed digit.  One deck per corner of char/corners.txt holds every logic cell's hand
# schematic and every hd peer of its .func (the kit's schematic netlists: the devices every bench of the project
# simulates) and one special nfet (extracted devices under 0.42 um), each input driven by its own ramp; the deck runs once on $KIT_LIB and once rewritten by kitlib.tcl;
# every printed measurement (each output at 3 times, each supply's charge) must be the same string.  A copy whose
# cut-down FET file lacks a device the deck names must stop ngspice with an error (never run on other models).
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
d=$root/build/tests/t03_kitlib; rm -rf "$d"; mkdir -p "$d"
LAMX_T03=$d tclsh /dev/stdin <<'TCL' || die "kitlib deck comparison"
source scripts/registry.tcl
source scripts/kitlib.tcl
set d $::env(LAMX_T03)
set hd [file join $::env(HD_DIR) spice sky130_fd_sc_hd.spice]
# the subckt text of cell c in a spice file (continuation lines joined)
proc subckt {file c} {
    global text
    if {![info exists text($file)]} { set fh [open $file]; set t [read $fh]; close $fh; regsub -all {\n\+} $t { } text($file) }
    set r {}; set in 0
    foreach l [split $text($file) \n] {
        if {!$in && [regexp -nocase {^\s*\.subckt\s+(\S+)} $l -> n] && $n eq $c} { set in 1 }
        if {$in} { lappend r $l; if {[string match -nocase .ends* [string trim $l]]} { return [join $r \n] } }
    }
    error "no subckt $c in $file"
}
# instance lines of one cell: every port on a node of its own, inputs on ramps, supplies on the rails
proc inst {k c ports ins} {
    set r {}; set conn {}
    foreach p $ports {
        switch -- $p { VPWR - VPB { lappend conn vdd } VGND - VNB { lappend conn 0 } default {
            if {$p in $ins} { lappend conn in_${k}_$p } else { lappend conn o_${k}_$p; lappend r "C_${k}_$p o_${k}_$p 0 2f" } } }
    }
    set i 0
    foreach p $ins { lappend r "V_${k}_$p in_${k}_$p 0 pwl(0 0 [expr {0.2 + 0.3*$i}]n 0 [expr {0.25 + 0.3*$i}]n vdd_v)"; incr i }
    linsert $r 0 "X$k $conn $c"
}
set subs {}; set body {}; set outs {}; set k 0
foreach c [lamx::reg::cells logic] {
    set f [lamx::reg::cell $c]
    set ins {}; foreach {p dir} [dict get $f pins] { if {$dir eq "input"} { lappend ins $p } }
    # {cell file inputs}: ours, then each hd peer with its inputs named by the .func's pin map (ourpin kitpin ...)
    set cells [list $c [file join cells $c $c.spice] $ins]
    dict for {lib groups} [dict get $f peer] {
        if {$lib ne "hd"} continue
        foreach g $groups { foreach {kc map} $g { lappend cells $kc $hd [lmap p $ins { dict get $map $p }] } }
    }
    foreach {cc file cins} $cells {
        set s [subckt $file $cc]
        if {$s ni $subs} { lappend subs $s }
        set ports [lrange [lindex [split $s \n] 0] 2 end]
        lappend body {*}[inst $k $cc $ports $cins]
        foreach p $ports { if {"o_${k}_$p" in [join [inst $k $cc $ports $cins]]} { lappend outs o_${k}_$p } }
        incr k
    }
}
# the special nfet our extraction gives devices narrower than 0.42 um (signoff/extract.tcl): one inverter of it
lappend body "Xsn o_sn in_sn 0 0 sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15" "Rsn vdd o_sn 20k" "Csn o_sn 0 2f" \
             "Vsn in_sn 0 pwl(0 0 0.2n 0 0.25n vdd_v)"
lappend outs o_sn
set n 0
foreach corner [lamx::reg::corners] {
    set sec [lamx::reg::corner $corner model]; set V [lamx::reg::corner $corner vdd]
    set deck [list "* t03: every logic cell and its hd peers, $corner" ".lib $::env(KIT_LIB) $sec" ".temp [lamx::reg::corner $corner temp]" \
                   ".param vdd_v=$V" "Vdd vdd 0 $V" {*}$subs {*}$body ".tran 5p 2n" ".control" "run"]
    foreach o $outs { foreach t {0.15n 1.2n 2n} { lappend deck "meas tran m_${o}_$t find v($o) at=$t" } }
    lappend deck "meas tran q_vdd integ i(Vdd) from=0 to=2n" ".endc" ".end"
    foreach how {kit fast} {
        file mkdir $d/$corner/$how
        set f [open $d/$corner/$how/deck.sp w]; puts $f [join $deck \n]; close $f
        set f [open $d/$corner/$how/.spiceinit w]; puts $f "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"; close $f
        if {$how eq "fast"} { lamx::kitlib::deck $d/$corner/$how/deck.sp }
        catch {exec sh -c "cd $d/$corner/$how && ngspice -b deck.sp > deck.out 2>&1"}
        set f [open $d/$corner/$how/deck.out]; set t [read $f]; close $f
        set m($how) [lmap l [split $t \n] { if {![regexp {^(m_|q_vdd)\S*\s+=\s} $l]} continue; set l }]
        if {[regexp -nocase -line {^\s*(error|fatal).*$} $t e]} { puts "FAIL $corner $how: $e"; exit 1 }
    }
    set fetlib [lindex [regexp -inline -line {^\.lib (\S+)} [read [set f [open $d/$corner/fast/deck.sp]]]] 1]; close $f
    if {![llength $m(kit)]} { puts "FAIL $corner: no measurement"; exit 1 }
    if {$m(kit) ne $m(fast)} {
        foreach a $m(kit) b $m(fast) { if {$a ne $b} { puts "FAIL $corner: kit '$a' fast '$b'" } }
        exit 1
    }
    puts "RESULT $corner: [llength $m(kit)] measurements identical on $::env(KIT_LIB) and $fetlib ($k cells)"
    incr n
    # damage: the cut-down FET file without its first device: ngspice must stop with an error
    set ff [file join [file dirname $fetlib] models_fet.spice]
    set f [open $ff]; set t [read $f]; close $f
    set first [lindex [regexp -inline -nocase -line {^\.subckt\s+(\S+)} $t] 1]
    regsub -nocase "\n\\.subckt\\s+$first\\s.*?\n\\.ends\[^\n\]*" $t "" t2
    file mkdir $d/$corner/damaged; file copy -force $d/$corner/fast/deck.sp $d/$corner/fast/.spiceinit $d/$corner/damaged/
    set f [open $d/$corner/damaged/models_fet.spice w]; puts $f $t2; close $f
    set f [open $ff.dmg w]; puts $f $t2; close $f
    set f [open $fetlib]; set lt [read $f]; close $f
    set f [open $d/$corner/damaged/lib.spice w]; puts $f [string map [list $ff $d/$corner/damaged/models_fet.spice] $lt]; close $f
    file delete $ff.dmg
    exec sed -i "s#^\\.lib \\S*#.lib $d/$corner/damaged/lib.spice#" $d/$corner/damaged/deck.sp
    catch {exec sh -c "cd $d/$corner/damaged && ngspice -b deck.sp > deck.out 2>&1"}
    set f [open $d/$corner/damaged/deck.out]; set t [read $f]; close $f
    if {![regexp -nocase -line {^\s*(error|fatal)} $t] && [regexp {m_\S+\s+=\s} $t]} { puts "FAIL $corner: a deck ran without $first"; exit 1 }
    puts "RESULT caught: $corner without $first in the cut-down FET file: ngspice stops with an error"
}
exit [expr {$n == 0}]
TCL
result "kitlib: identical results at every corner ($(tclsh scripts/registry.tcl corners | tr '\n' ' '))"
