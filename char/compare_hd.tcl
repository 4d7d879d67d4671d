# compare_hd.tcl -- our cells vs kit sky130_fd_sc_hd cells on the SAME bench as the
# characterisation (lamx::char::run: same driver cell and holder, same pin-slew iteration, same loads,
# same energy and leakage definitions).  Reported only, never a pass mark.
# usage: tclsh compare_hd.tcl CORNER [OURNETLIST_INV OURNETLIST_XOR]       (compare_hd.sh)
# Pairs: lamx__inv_1 vs sky130_fd_sc_hd__inv_1; lamx__xorxnor2_1 vs sky130_fd_sc_hd__xor2_1 +
# sky130_fd_sc_hd__xnor2_1 side by side (both driven by the same A and B pins).
# Points: pin slew 0.1 ns, loads 0.003 and 0.012 pF (a subset of the table indices).
# Writes build/compare/<corner>.txt.
source [file join [file dirname [info script]] lamx_char.tcl]

namespace eval lamx::cmp {
    variable slews {0.1}
    variable loads {0.003 0.012}
}

# copy the needed kit subckts (text only, for simulation) plus our wrapper into one file
proc lamx::cmp::hd_netlist {dir} {
    set src [file join $::env(HD_DIR) spice sky130_fd_sc_hd.spice]
    set fh [open $src]; set t [read $fh]; close $fh
    set out [list "* kit cells copied from $src for the comparison bench only"]
    foreach c {sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__xnor2_1} {
        if {![regexp -nocase "\n(\\.subckt $c .*?\n\\.ends)" $t -> body]} { error "$c not in $src" }
        lappend out $body
    }
    lappend out ".subckt hdpair__xorxnor2 A B VGND VNB VPB VPWR XNOR XOR" \
        "X1 A B VGND VNB VPB VPWR XOR sky130_fd_sc_hd__xor2_1" \
        "X2 A B VGND VNB VPB VPWR XNOR sky130_fd_sc_hd__xnor2_1" ".ends"
    file mkdir $dir
    set f [file join $dir hd_cells.spice]
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    return $f
}

proc lamx::cmp::at {tab si li} { dict get $tab $si $li }

# summary figures of one result
proc lamx::cmp::summary {r} {
    set s {}
    set ni [llength [dict get $r slews]]; set nj [llength [dict get $r loads]]
    foreach a [dict get $r arcs] {
        set k "[dict get $a pin]->[dict get $a out][expr {[dict get $a when] ne {} ? " ([dict get $a when])" : {}}]"
        for {set j 0} {$j < $nj} {incr j} {
            set L [lindex [dict get $r loads] $j]
            foreach t {cell_rise cell_fall} {
                dict set s "delay $t $k @${L}pF (ps)" [expr {1000*[at [dict get $a tables $t] 0 $j]}]
            }
        }
    }
    # average delay per load
    for {set j 0} {$j < $nj} {incr j} {
        set sum 0.0; set n 0
        foreach a [dict get $r arcs] { foreach t {cell_rise cell_fall} { set sum [expr {$sum + [at [dict get $a tables $t] 0 $j]}]; incr n } }
        dict set s "delay average of all arcs @[lindex [dict get $r loads] $j]pF (ps)" [expr {1000*$sum/$n}]
    }
    # internal energy per input transition, summed over outputs, averaged over events (fJ)
    for {set j 0} {$j < $nj} {incr j} {
        set ev {}
        foreach a [dict get $r arcs] {
            set key "[dict get $a pin]|[dict get $a when]"
            foreach t {rise_power fall_power} {
                # the output edge of one input edge: count every (arc, table) once per input edge
                dict lappend ev $key [at [dict get $a tables $t] 0 $j]
            }
        }
        set sum 0.0; set n 0
        dict for {key vals} $ev { foreach v $vals { set sum [expr {$sum + $v}] }; incr n 2 }
        dict set s "internal energy per input transition @[lindex [dict get $r loads] $j]pF (fJ)" [expr {1000*$sum/$n}]
    }
    # total energy per input transition (fJ): everything drawn from VDD and the input drivers over one
    # rise and one fall of the input, halved, averaged over the events (input, side state); nothing subtracted
    for {set j 0} {$j < $nj} {incr j} {
        set ev {}
        foreach a [dict get $r arcs] {
            dict set ev "[dict get $a pin]|[dict get $a when]" [expr {[at [dict get $a tables rise_energy_total] 0 $j] + [at [dict get $a tables fall_energy_total] 0 $j]}]
        }
        set sum 0.0
        dict for {key v} $ev { set sum [expr {$sum + $v}] }
        dict set s "total energy per input transition @[lindex [dict get $r loads] $j]pF (fJ)" [expr {1000*$sum/(2*[dict size $ev])}]
    }
    dict for {p c} [dict get $r pincap] {
        dict set s "input cap $p rise/fall max (fF)" [expr {1000*max([lindex $c 0],[lindex $c 1])}]
    }
    dict for {p c} [dict get $r pincharge] {
        dict set s "input charge/VDD $p rise/fall max (fF)" [expr {1000*max([lindex $c 0],[lindex $c 1])}]
    }
    set sum 0.0
    dict for {w v} [dict get $r leakage] { dict set s "leakage $w (nW)" $v; set sum [expr {$sum + $v}] }
    dict set s "leakage average (nW)" [expr {$sum/[dict size [dict get $r leakage]]}]
    return $s
}

proc lamx::cmp::run {corner ournets} {
    variable slews; variable loads
    set root $lamx::env::root
    set dir [file join $root build compare]
    set hdnet [hd_netlist [file join $dir hd_$corner]]
    set pairs [list \
        [list lamx__inv_1 [lindex $ournets 0] sky130_fd_sc_hd__inv_1 {inputs A outputs Y functions {Y "!A"}}] \
        [list lamx__xorxnor2_1 [lindex $ournets 1] hdpair__xorxnor2 {inputs {A B} outputs {XOR XNOR} functions {XOR "(A^B)" XNOR "!(A^B)"}}]]
    set txt {}
    lappend txt "# lamxlib vs sky130_fd_sc_hd, corner $corner ([lamx::env::corner $corner section], [lamx::env::corner $corner temp] C, [lamx::env::corner $corner vdd] V)"
    lappend txt "# Same bench as the characterisation (char/lamx_char.tcl): each input driven by $lamx::env::drive (a capacitor on its"
    lappend txt "# output sets the pin slew), static inputs held by [lamx::env::hold_words]; pin slew $slews ns; loads $loads pF on the"
    lappend txt "# measured output, $lamx::env::side_load pF on others.  Input cap: as in the Liberty (driver delay/slew match); input"
    lappend txt "# charge/VDD: all the charge into the pin.  Total energy: drawn from VDD and into the inputs, nothing subtracted."
    lappend txt "# hd xor-xnor = sky130_fd_sc_hd__xor2_1 + sky130_fd_sc_hd__xnor2_1 sharing A and B.  Energy: internal energy"
    lappend txt "# (as in the Liberty) summed over the outputs of one input edge, averaged over all input edges.  Report only."
    lappend txt "# [lamx::env::ngspice_version], models $lamx::env::kit_lib, git [lamx::env::git_rev]"
    foreach p $pairs {
        lassign $p our ournet hd hdfunc
        set t0 [clock seconds]
        set ro [lamx::char::run $our $corner $ournet [file join $dir ${our}_$corner] slews $slews loads $loads]
        set rh [lamx::char::run $hd $corner $hdnet [file join $dir hd_${our}_$corner] slews $slews loads $loads func $hdfunc]
        set so [summary $ro]; set sh [summary $rh]
        lappend txt "" "## $our ([file tail $ournet]) vs $hd"
        lappend txt [format "%-62s %10s %10s %8s" figure ours hd ours/hd]
        dict for {k v} $so {
            set h [expr {[dict exists $sh $k] ? [dict get $sh $k] : "n/a"}]
            set ratio [expr {[string is double -strict $h] && $h != 0 ? [format %.2f [expr {$v/$h}]] : "-"}]
            lappend txt [format "%-62s %10.4g %10s %8s" $k $v [expr {[string is double -strict $h] ? [format %.4g $h] : $h}] $ratio]
        }
        puts "  compare $our $corner: [expr {[clock seconds]-$t0}] s"
    }
    set f [file join $dir $corner.txt]
    set fh [open $f w]; puts $fh [join $txt \n]; close $fh
    return $f
}

if {[info exists argv0] && [file tail $argv0] eq "compare_hd.tcl"} {
    if {[llength $argv] != 3} { puts stderr "usage: compare_hd.tcl CORNER INV_NETLIST XOR_NETLIST"; exit 2 }
    if {[catch {lamx::cmp::run [lindex $argv 0] [lrange $argv 1 2]} f]} { puts stderr "compare_hd FAIL: $f"; exit 1 }
    puts "compare_hd: wrote $f"
}
