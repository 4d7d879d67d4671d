# chains.tcl -- real-path gate: chains of our Magic-extracted cells in ngspice against OpenSTA on one Liberty.
# usage: tclsh chains.tcl LIB OUTROOT UNMET REUSE_ROOT|-     (called by chains.sh)
#        tclsh chains.tcl -corner LIB                      (prints the corner name of LIB)
# Writes OUTROOT/<corner>/: table.txt, summary.txt, gate.txt, unmet_rows.md (the UNMET rows that would
# accept today's out-of-range cases: one per cell, chain family and kind); work files under spice/ and sta/.  REUSE_ROOT/<corner>/spice
# is reused when its deck is identical to this one.  Exit 0 gate passes, 1 gate fails, 2 bad input/tool error.
set here [file dirname [file normalize [info script]]]
source [file join $here .. .. char lamx_env.tcl]
source [file join $here .. .. char libparse.tcl]
source [file join $here gate.tcl]

# ---------------------------------------------------------------------------------------------------------
# Liberty: what the chains need (units of the file: ns, pF, V, C)
# ---------------------------------------------------------------------------------------------------------

# LIB -> dict {name corner section vdd temp maxtran cells {cell {pins {p {dir D maxcap C}} arcs {{from to when type}..}}}}
proc lamx::chains::libinfo {libf} {
    if {![file readable $libf]} { error "Liberty not readable: $libf" }
    set fh [open $libf]; set raw [read $fh]; close $fh
    set lib [lindex [lamx::libparse::find [lamx::libparse::parse $libf] library] 0]
    if {$lib eq ""} { error "no library group in $libf" }
    set name [lindex [dict get $lib args] 0]
    set vdd [lamx::libparse::attr $lib nom_voltage]
    set temp [lamx::libparse::attr $lib nom_temperature]
    if {![string is double -strict $vdd] || ![string is double -strict $temp]} {
        error "$libf: nom_voltage/nom_temperature missing"
    }
    # corner = library name after the first "__" (lamx__tt_025C_1v80 -> tt_025C_1v80)
    if {![regexp {__(([a-z]+)_(\d+)C_(\d+)v(\d+))$} $name -> corner sec tn vi vf]} {
        error "$libf: library name '$name' is not <lib>__<section>_<TTT>C_<V>v<VV>"
    }
    # @bench lines in the header comment (the file's first comment) override the name's section (e.g.
    # "@bench section ss"); found with string first: a regexp ^\s*/\*(.*?)\*/ prefers the longest match in Tcl
    # (its first quantifier is greedy) and took seconds to reach the file's last comment
    set bench {}
    set head [string trimleft $raw]
    if {[string match {/\**} $head] && [set e [string first "*/" $head 2]] > 0} {
        foreach {- k v} [regexp -all -inline -line {@bench\s+(\S+)\s*=?\s*(\S+)} [string range $head 2 [expr {$e - 1}]]] { dict set bench $k $v }
    }
    if {[dict exists $bench section]} { set sec [dict get $bench section] }
    if {abs([scan $tn %d] - $temp) > 1e-6 || abs("$vi.$vf" - $vdd) > 1e-6} {
        error "$libf: name '$name' says [scan $tn %d] C / $vi.$vf V but nom_temperature $temp, nom_voltage $vdd"
    }
    set cells {}; set maxtran 0
    foreach c [lamx::libparse::find [dict get $lib body] cell] {
        set cn [lindex [dict get $c args] 0]
        set pins {}; set arcs {}
        foreach p [lamx::libparse::find [dict get $c body] pin] {
            set pn [lindex [dict get $p args] 0]
            dict set pins $pn [dict create dir [lamx::libparse::attr $p direction] \
                                    maxcap [lamx::libparse::attr $p max_capacitance]]
            foreach tg [lamx::libparse::find [dict get $p body] timing] {
                set tt [lamx::libparse::attr $tg timing_type]
                lappend arcs [list [lamx::libparse::attr $tg related_pin] $pn [lamx::libparse::attr $tg when] [expr {$tt eq "" ? "combinational" : $tt}]]
                foreach tb {rise_transition fall_transition} {
                    foreach t [lamx::libparse::find [dict get $tg body] $tb] {
                        foreach row [lamx::libparse::cattr $t values] {
                            foreach v [lamx::libparse::nums $row] { if {$v > $maxtran} { set maxtran $v } }
                        }
                    }
                }
            }
        }
        dict set cells $cn [dict create pins $pins arcs $arcs]
    }
    dict create name $name corner $corner section $sec vdd $vdd temp $temp maxtran $maxtran cells $cells
}

# ---------------------------------------------------------------------------------------------------------
# cells: functions from .func, extracted netlists
# ---------------------------------------------------------------------------------------------------------

# logic cells (scripts/registry.tcl)
proc lamx::chains::logic_cells {} {
    set r [lamx::reg::cells logic]
    if {$r eq ""} { error "no logic cell under cells/" }
    return $r
}

# CELL's .func (cached) -> dict {inputs {..} outputs {..} functions {out expr ..}}
proc lamx::chains::func {cell} {
    variable funcs
    if {![info exists funcs] || ![dict exists $funcs $cell]} { dict set funcs $cell [lamx::env::read_func $cell] }
    dict get $funcs $cell
}
# output values of CELL for input values VALS (dict pin 0|1) -> dict out 0|1; a three-state output that is
# undriven in VALS (its .func three_state expression true) is left out
proc lamx::chains::cellout {cell vals} {
    set r {}
    set f [func $cell]
    foreach {o e} [dict get $f functions] {
        if {[dict exists $f three_state $o] && [lamx::env::evalfn [dict get $f three_state $o] $vals]} continue
        dict set r $o [lamx::env::evalfn $e $vals]
    }
    return $r
}
# text of file F
proc lamx::chains::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# every assignment of the pins PINS -> list of dicts
proc lamx::chains::assignments {pins} {
    set r [list {}]
    foreach p $pins {
        set n {}
        foreach a $r { foreach v {0 1} { lappend n [dict merge $a [list $p $v]] } }
        set r $n
    }
    return $r
}

# the extracted netlist of CELL made simulable -> dict {text T pins {..} mapped N kept N}.  special_nfet_01v8
# devices whose W/L lies outside every bin of the kit's special model are renamed nfet_01v8.
proc lamx::chains::netlist {cell} {
    set f [file join $lamx::env::root build $cell ext $cell.spice]
    if {![file exists $f]} { error "extracted netlist missing: $f (make ext)" }
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set bins [special_bins]
    set out {}; set pins {}; set mapped 0; set kept 0
    foreach line [split $t \n] {
        regsub {\s\*\*.*$} $line {} line
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" [string trim $line] -> rest]} {
            set pins [lsearch -all -inline -not $rest *=*]
        }
        if {[regexp {^[xX]\S*\s.*\ssky130_fd_pr__special_nfet_01v8(\s|$)} $line]} {
            set w [um [param $line w]]; set l [um [param $line l]]
            set in 0
            foreach b $bins { lassign $b l0 l1 w0 w1
                if {$l >= $l0 - 1e-6 && $l <= $l1 + 1e-6 && $w >= $w0 - 1e-6 && $w <= $w1 + 1e-6} { set in 1 } }
            if {$in} { incr kept } else {
                regsub {sky130_fd_pr__special_nfet_01v8} $line {sky130_fd_pr__nfet_01v8} line; incr mapped }
        }
        lappend out $line
    }
    if {$pins eq ""} { error "no .subckt $cell in $f" }
    dict create text [join $out \n] pins $pins mapped $mapped kept $kept file $f
}
# value text of parameter P (w, l) on a device LINE
proc lamx::chains::param {line p} {
    if {![regexp -nocase "\\s$p=(\\S+)" $line -> v]} { error "no $p= on device line: $line" }
    return $v
}
# SPICE number (SI suffix allowed) in um: values below 1e-3 are metres
proc lamx::chains::um {s} {
    set v [lamx::env::spnum $s]
    expr {$v < 1e-3 ? $v * 1e6 : $v}
}
# W/L bins (um) of sky130_fd_pr__special_nfet_01v8: {lmin lmax wmin wmax} from the kit's tt model file
proc lamx::chains::special_bins {} {
    set f [file join [file dirname $::env(KIT_LIB)] .. .. libs.ref sky130_fd_pr spice \
               sky130_fd_pr__special_nfet_01v8__tt.pm3.spice]
    if {![file exists $f]} { error "special nfet model file missing: $f" }
    set fh [open $f]; set t [read $fh]; close $fh
    set r {}
    foreach {- a b c d} [regexp -all -inline -nocase {lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)} $t] {
        lappend r [list [expr {$a*1e6}] [expr {$b*1e6}] [expr {$c*1e6}] [expr {$d*1e6}]]
    }
    if {$r eq ""} { error "no W/L bins found in $f" }
    return $r
}

# ---------------------------------------------------------------------------------------------------------
# chains.  A chain is a dict:
#   id ID cell C (the cell under test)  ref {inst pin} (whose edge names the case)
#   insts {name {cell C conn {pin net ..} measure 0|1} ..}   caps {net pF ..}
# Net "in" is the ideal ramp; nets 1'b0 / 1'b1 are the rails.
# ---------------------------------------------------------------------------------------------------------

# the real cell's pins: {in out}
proc lamx::chains::realpins {} {
    variable real_cell
    set f [func $real_cell]
    if {[llength [dict get $f inputs]] != 1 || [llength [dict get $f outputs]] != 1} {
        error "$real_cell must have one input and one output"
    }
    list [lindex [dict get $f inputs] 0] [lindex [dict get $f outputs] 0]
}
# the real cell's input value (0|1) that makes its output V
proc lamx::chains::holdval {v} {
    variable real_cell
    lassign [realpins] a y
    foreach x {0 1} { if {[dict get [cellout $real_cell [list $a $x]] $y] == $v} { return $x } }
    error "$real_cell cannot hold $v"
}
# add to dict-variable CH: an instance
proc lamx::chains::inst {chv name cell conn {measure 1}} {
    upvar $chv ch
    dict set ch insts $name [dict create cell $cell conn $conn measure $measure]
}
# holder of net NET at value V (real cell, input tied to a rail)
proc lamx::chains::holder {chv name net v} {
    variable real_cell
    upvar $chv ch
    lassign [realpins] a y
    inst ch $name $real_cell [list $a "1'b[holdval $v]" $y $net] 0
}
# loads of output net NET named after OUT: LOAD = inv<N> or cmax (cap MAXCAP)
proc lamx::chains::loads {chv net out load maxcap} {
    variable real_cell
    upvar $chv ch
    lassign [realpins] a y
    if {[regexp {^inv(\d+)$} $load -> n]} {
        for {set k 0} {$k < $n} {incr k} {
            # identical loads on one net: the first is measured, the others mirror it
            inst ch ld_${out}_$k $real_cell [list $a $net $y l_${out}_$k] [expr {$k == 0}]
        }
    } else {
        if {![string is double -strict $maxcap] || $maxcap <= 0} { error "no max_capacitance on output $out" }
        dict set ch caps $net $maxcap
    }
}

# side-input states of input P of CELL: one per distinct `when` of P's arcs (the first side assignment that
# satisfies it and sensitises an output); arcs without `when`: every sensitising assignment
proc lamx::chains::states {li cell p} {
    set f [func $cell]
    set sides [lsearch -all -inline -not -exact [dict get $f inputs] $p]
    set whens {}
    foreach a [dict get $li cells $cell arcs] {
        lassign $a from to w type
        if {$from eq $p && $type eq "combinational" && $w ni $whens} { lappend whens $w }
    }
    # a pin with three-state arcs only (an enable) has no single-cell chain: its real path is a bus (chain_bus)
    if {$whens eq ""} { return {} }
    set r {}
    foreach w $whens {
        set found 0
        foreach s [assignments $sides] {
            if {$w ne "" && ![lamx::env::evalfn $w $s]} continue
            if {[cellout $cell [dict merge $s [list $p 0]]] eq [cellout $cell [dict merge $s [list $p 1]]]} continue
            if {$s ni $r} { lappend r $s }
            set found 1
            if {$w ne ""} break
        }
        if {!$found} { error "$cell: no side state satisfies when '$w' of $p and makes an output switch" }
    }
    return $r
}
# side state {B 1} -> label B1
proc lamx::chains::statelabel {s} { join [lmap {p v} $s {string cat $p $v}] {} }

# case (1): ramp -> real cell -> CELL.P, sides held by real cells, every output loaded by LOAD
proc lamx::chains::chain_single {li cell p state load} {
    lassign [realpins] a y
    variable real_cell
    set id [join [lsearch -all -inline -not [list $p [statelabel $state] $load] {}] .]
    set ch [dict create id $id cell $cell ref [list dut $p] insts {} caps {}]
    inst ch drv $real_cell [list $a in $y n_drv]
    set conn [list $p n_drv]
    dict for {s v} $state { holder ch hold_$s h_$s $v; lappend conn $s h_$s }
    foreach o [dict get [func $cell] outputs] {
        lappend conn $o o_$o
        loads ch o_$o $o $load [dict get $li cells $cell pins $o maxcap]
    }
    inst ch dut $cell $conn
    return $ch
}

# case (2): a cascade of N cells CELL: ramp -> real cell -> stage 1 input IN, stage k output OUT -> stage k+1
# input IN, every other input of every stage held at the values of STATE, the last OUT loaded by 1 real cell
proc lamx::chains::chain_cascade {cell out in state n} {
    variable real_cell
    lassign [realpins] ra ry
    set ch [dict create id casc$n.$out.[statelabel $state] cell $cell ref [list s1 $in] insts {} caps {}]
    inst ch drv $real_cell [list $ra in $ry n_drv]
    set prev n_drv
    for {set k 1} {$k <= $n} {incr k} {
        set conn [list $in $prev]
        dict for {s v} $state { holder ch hold_s${k}_$s h_s${k}_$s $v; lappend conn $s h_s${k}_$s }
        foreach o [dict get [func $cell] outputs] { lappend conn $o c${k}_$o }
        inst ch s$k $cell $conn
        set prev c${k}_$out
    }
    inst ch ld_${out}_0 $real_cell [list $ra $prev $ry l_${out}_0]
    return $ch
}
# case (3): a bus of two CELLs on output OUT, enabled in turn by input EN: ramp -> real cell "drv" -> EN of
# "bus1", and through a second real cell "ten" -> EN of "bus2"; the other inputs of bus1 held where it drives OUT
# to V, those of bus2 where it drives OUT to !V, so OUT is driven by exactly one of them at the end of every
# window and switches with the ramp; OUT loaded by LOAD.  bus1 is measured (its EN to OUT: in one window its own
# enable drives OUT, in the other bus2's, after "ten"); bus2 is not (its EN is the same edge one stage later).
proc lamx::chains::chain_bus {li cell out en load} {
    variable real_cell
    lassign [realpins] ra ry
    lassign [bus_states $cell $out $en] e s1 s2
    set ch [dict create id bus.$out.$en.$load cell $cell ref [list bus1 $en] insts {} caps {}]
    inst ch drv $real_cell [list $ra in $ry n_drv]
    inst ch ten $real_cell [list $ra n_drv $ry n_ten]
    set maxcap [dict get $li cells $cell pins $out maxcap]
    foreach b {bus1 bus2} s [list $s1 $s2] n {n_drv n_ten} {
        set conn [list $en $n]
        dict for {q v} $s { holder ch hold_${b}_$q h_${b}_$q $v; lappend conn $q h_${b}_$q }
        foreach o [dict get [func $cell] outputs] { lappend conn $o [expr {$o eq $out ? "o_$out" : "${b}_$o"}] }
        inst ch $b $cell $conn [expr {$b eq "bus1"}]
    }
    loads ch o_$out $out $load $maxcap
    # STA: bus1's output edge is read on the bus (the first load's input), where bus2's enable also arrives.
    # OpenSTA gives a pin after a tristate enable arc no slew of its own (0, or another arc's): the bus's
    # transition is not compared and the loads after it are not measured (UNMET.md)
    set lp [lindex [lmap {i d} [dict get $ch insts] { if {[dict get $d cell] eq $real_cell && [dict get $d conn [lindex [realpins] 0]] eq "o_$out"} { set i } else continue }] 0]
    if {$lp eq ""} { error "$cell bus: no real-cell load on $out (load case $load): STA has no pin of the bus to read" }
    dict set ch stapin bus1/$out $lp/$ra
    dict set ch notran bus1/$out 1
    dict for {i d} [dict get $ch insts] { if {[string match ld_* $i]} { dict set ch insts $i measure 0 } }
    return $ch
}
# the pin whose STA arrival stands for instance pin IP (inst/pin) of chain CH: itself, or where the chain says
# (`stapin`: a bus driver's output is read at a load pin of its net, which every driver of the bus reaches)
proc lamx::chains::stapin {ch ip} { expr {[dict exists $ch stapin $ip] ? [dict get $ch stapin $ip] : $ip} }
# for a bus of CELL on OUT enabled by EN: {E S1 S2}, E the value of EN that drives OUT, S1 / S2 states of the other
# inputs in which OUT is driven to opposite values with EN = E and undriven with EN = !E
proc lamx::chains::bus_states {cell out en} {
    set f [func $cell]
    if {![dict exists $f three_state $out] || $en ni [dict get $f inputs]} { error "$cell: bus $out/$en names no three-state output or no input" }
    foreach e {1 0} {
        set by {}
        foreach s [assignments [lsearch -all -inline -not -exact [dict get $f inputs] $en]] {
            set on [cellout $cell [dict merge $s [list $en $e]]]; set off [cellout $cell [dict merge $s [list $en [expr {!$e}]]]]
            if {[dict exists $on $out] && ![dict exists $off $out] && ![dict exists $by [dict get $on $out]]} { dict set by [dict get $on $out] $s }
        }
        if {[dict size $by] == 2} { return [list $e [dict get $by 1] [dict get $by 0]] }
    }
    error "$cell: no states in which $en enables $out at both values"
}
# the states of CELL's other inputs in which output OUT follows input IN (the cascade propagates an edge)
proc lamx::chains::cascade_states {cell out in} {
    set f [func $cell]
    if {$out ni [dict get $f outputs] || $in ni [dict get $f inputs]} { error "$cell: cascade $out -> $in names no output/input" }
    set r {}
    foreach s [assignments [lsearch -all -inline -not -exact [dict get $f inputs] $in]] {
        if {[dict get [cellout $cell [dict merge $s [list $in 0]]] $out] != [dict get [cellout $cell [dict merge $s [list $in 1]]] $out]} { lappend r $s }
    }
    if {![llength $r]} { error "$cell: output $out never follows input $in" }
    return $r
}
# the chain cases CELL declares (its .func `chains`): dict single {LOADCASE...} cascade {{out O in I stages N}...}
proc lamx::chains::declared {cell} {
    set d [lamx::reg::get $cell chains]
    if {![dict exists $d single] || ![llength [dict get $d single]]} { error "$cell declares no single-cell chain load cases (`chains` in its .func)" }
    foreach ld [dict get $d single] { if {![regexp {^(inv[1-9][0-9]*|cmax)$} $ld]} { error "$cell: chain load case '$ld' (inv<N> or cmax)" } }
    dict for {k v} $d { if {$k ni {single cascade bus}} { error "$cell: chain kind '$k' (single, cascade or bus)" } }
    return $d
}

# every chain of library LI: for each logic cell, what it declares
proc lamx::chains::all_chains {li} {
    set r {}
    foreach c [logic_cells] {
        if {![dict exists $li cells $c]} { error "logic cell $c is not in the Liberty" }
        set d [declared $c]
        set busen [lmap k [expr {[dict exists $d bus] ? [dict get $d bus] : {}}] {dict get $k enable}]
        foreach p [dict get [func $c] inputs] {
            set ss [states $li $c $p]
            if {![llength $ss] && $p ni $busen} { error "$c: input $p has no combinational arc and no bus chain (chains in its .func)" }
            foreach s $ss {
                foreach ld [dict get $d single] { lappend r [chain_single $li $c $p $s $ld] }
            }
        }
        foreach k [expr {[dict exists $d bus] ? [dict get $d bus] : {}}] {
            set k [dict merge {load inv1} $k]
            lappend r [chain_bus $li $c [dict get $k out] [dict get $k enable] [dict get $k load]]
        }
        if {[dict exists $d cascade]} {
            foreach k [dict get $d cascade] {
                set k [dict merge {stages 4} $k]
                foreach s [cascade_states $c [dict get $k out] [dict get $k in]] {
                    lappend r [chain_cascade $c [dict get $k out] [dict get $k in] $s [dict get $k stages]]
                }
            }
        }
    }
    return $r
}

# net values of chain CH with the ramp at V -> dict net 0|1 (instances evaluated until nothing changes)
proc lamx::chains::netvals {ch v} {
    set nv [dict create in $v 1'b0 0 1'b1 1]
    set drv {}
    set todo [dict keys [dict get $ch insts]]
    while {[llength $todo]} {
        set left {}
        foreach i $todo {
            set d [dict get $ch insts $i]; set f [func [dict get $d cell]]
            set vals {}; set ok 1
            foreach p [dict get $f inputs] {
                set n [dict get $d conn $p]
                if {![dict exists $nv $n]} { set ok 0; break }
                dict set vals $p [dict get $nv $n]
            }
            if {!$ok} { lappend left $i; continue }
            dict for {o x} [cellout [dict get $d cell] $vals] {
                set n [dict get $d conn $o]
                if {[dict exists $drv $n]} { error "chain [dict get $ch id]: net $n driven by [dict get $drv $n] and by $i" }
                dict set nv $n $x; dict set drv $n $i
            }
        }
        if {[llength $left] == [llength $todo]} { error "chain [dict get $ch id]: undriven input on $left" }
        set todo $left
    }
    return $nv
}

# what is measured in chain CH: list of {kind inst from to} (kind stage | path); from/to are pins, for
# paths from = "in".  Stage: every measured instance with a switching input, to each switching output.
# Path: from the ramp to every switching output that drives no measured instance.
proc lamx::chains::measures {ch} {
    set v0 [netvals $ch 0]; set v1 [netvals $ch 1]
    set sw {}
    dict for {n x} $v0 { if {$x != [dict get $v1 $n]} { lappend sw $n } }
    set r {}; set fed {}
    dict for {i d} [dict get $ch insts] {
        if {![dict get $d measure]} continue
        set f [func [dict get $d cell]]
        set fin {}
        foreach p [dict get $f inputs] { if {[dict get $d conn $p] in $sw} { lappend fin $p } }
        if {[llength $fin] == 0} continue
        if {[llength $fin] > 1} { error "chain [dict get $ch id]: $i has more than one switching input" }
        lappend fed [dict get $d conn [lindex $fin 0]]
        foreach o [dict get $f outputs] {
            if {[dict get $d conn $o] in $sw} { lappend r [list stage $i [lindex $fin 0] $o] }
        }
    }
    foreach m $r {
        lassign $m - i - o
        if {[dict get $ch insts $i conn $o] ni $fed} { lappend r [list path $i in $o] }
    }
    return $r
}

# ---------------------------------------------------------------------------------------------------------
# SPICE deck: every chain in one deck, one transient; ramp rises at t0 and falls at t0 + win
# ---------------------------------------------------------------------------------------------------------
# SPICE node of chain K's net N (rails: 0, vdd)
proc lamx::chains::spnet {k n} {
    switch -- $n { 1'b0 { return 0 } 1'b1 { return vdd } }
    return k${k}_$n
}
# the deck text of CHAINS (window WIN ns) and what it measures: list {text meas}; meas = dict k net edge {..}
proc lamx::chains::deck {li chains win} {
    variable ramp_slew; variable t0_s; variable tstep_s; variable tmax_s; variable spopts; variable settle
    variable lo; variable hi; variable mid
    set V [dict get $li vdd]
    set w [expr {$win * 1e-9}]
    set tr [expr {$ramp_slew * 1e-9 / ($hi - $lo)}]
    set stop [expr {$t0_s + 2 * $w}]
    set L {}
    lappend L "* lamxlib real-path chains: [dict get $li name] (section [dict get $li section], [dict get $li temp] C, $V V)"
    lappend L ".lib \"$::env(KIT_LIB)\" [dict get $li section]" ".temp [dict get $li temp]" ".options $spopts"
    set used {}
    foreach ch $chains { dict for {i d} [dict get $ch insts] { if {[dict get $d cell] ni $used} { lappend used [dict get $d cell] } } }
    variable nets
    foreach c [lsort $used] {
        set nl [netlist $c]
        dict set nets $c $nl
        lappend L "* ---- $c from [dict get $nl file]: [dict get $nl mapped] special_nfet mapped, [dict get $nl kept] kept" [dict get $nl text]
    }
    lappend L "Vdd vdd 0 $V"
    set meas {}; set saved {}
    set k 0
    foreach ch $chains {
        lappend L "* ---- chain k$k: [dict get $ch cell] [dict get $ch id]"
        dict for {i d} [dict get $ch insts] {
            set cell [dict get $d cell]
            set line "X${k}_$i"
            foreach p [dict get $nets $cell pins] {
                switch -- $p { VPWR - VPB { set n vdd } VGND - VNB { set n 0 }
                    default {
                        if {![dict exists $d conn $p]} { error "$cell pin $p is not connected in chain [dict get $ch id]" }
                        set n [spnet $k [dict get $d conn $p]]
                    }
                }
                append line " $n"
            }
            lappend L "$line $cell"
        }
        lappend L [format "Vin%d k%d_in 0 PWL(0 0 %.6g 0 %.6g %s %.6g %s %.6g 0)" $k $k \
                       $t0_s [expr {$t0_s + $tr}] $V [expr {$t0_s + $w}] $V [expr {$t0_s + $w + $tr}]]
        dict for {n c} [dict get $ch caps] { lappend L "C${k}_$n [spnet $k $n] 0 ${c}p" }
        # measurements: 20/50/80 % crossings of every switching net in each window, a second 50 % crossing
        # (must not exist), and the value at the end of each window
        set v0 [netvals $ch 0]; set v1 [netvals $ch 1]
        set nlist [lsort [dict keys $v0]]
        set j 0
        foreach n $nlist {
            if {[string match 1'b* $n]} continue
            foreach e {0 1} {
                set a [expr {$t0_s + $e * $w}]; set b [expr {$a + $w}]
                set from [expr {$e ? [dict get $v1 $n] : [dict get $v0 $n]}]
                set to [expr {$e ? [dict get $v0 $n] : [dict get $v1 $n]}]
                set nm m${k}_${j}_$e
                if {$e == 0} { lappend saved v([spnet $k $n]) }
                lappend L [format ".meas tran %s_end find v(%s) at=%.6g" $nm [spnet $k $n] [expr {$b - 1e-12}]]
                dict set meas $k $n $e [dict create end ${nm}_end val $to]
                if {$from == $to} continue
                set dir [expr {$to ? "rise" : "fall"}]
                foreach {q th} [list t20 $lo t50 $mid t80 $hi] {
                    lappend L [format ".meas tran %s_%s when v(%s)=%.6g %s=1 from=%.6g to=%.6g" \
                                   $nm $q [spnet $k $n] [expr {$th * $V}] $dir $a $b]
                }
                lappend L [format ".meas tran %s_x2 when v(%s)=%.6g cross=2 from=%.6g to=%.6g" \
                               $nm [spnet $k $n] [expr {$mid * $V}] $a $b]
                dict set meas $k $n $e [dict create end ${nm}_end val $to dir $dir \
                                             t20 ${nm}_t20 t50 ${nm}_t50 t80 ${nm}_t80 x2 ${nm}_x2]
            }
            incr j
        }
        incr k
    }
    # only the measured nets are kept (the solution is the same; ngspice stores far fewer vectors)
    for {set i 0} {$i < [llength $saved]} {incr i 16} { lappend L ".save [join [lrange $saved $i [expr {$i + 15}]] { }]" }
    lappend L [format ".tran %g %.6g 0 %g" $tstep_s $stop $tmax_s] ".end"
    list [join $L \n]\n $meas
}

# SPICE results: MEAS (from deck), ngspice output TEXT -> dict k net edge {t20 t50 t80 dir} (s); checks
# every window end is within settle of its rail, every crossing exists and no net crosses 50 % twice
proc lamx::chains::spice_results {li meas text} {
    variable settle
    set V [dict get $li vdd]
    set m [lamx::env::meas $text]
    set r {}; set err {}
    dict for {k nets} $meas {
        dict for {n es} $nets {
            dict for {e d} $es {
                set end [dict get $d end]
                if {![dict exists $m $end]} { lappend err "k$k $n: no value at the end of window $e"; continue }
                if {abs([dict get $m $end] - [dict get $d val] * $V) > $settle * $V} {
                    lappend err "k$k $n: [format %.4f [dict get $m $end]] V at the end of window $e, not within $settle*VDD of [expr {[dict get $d val] * $V}] V (window too short or wrong logic)"
                }
                if {![dict exists $d dir]} continue
                if {[dict exists $m [dict get $d x2]]} { lappend err "k$k $n: crosses 50 % twice in window $e (glitch)" }
                set x {}
                foreach q {t20 t50 t80} {
                    if {![dict exists $m [dict get $d $q]]} { lappend err "k$k $n: no $q [dict get $d dir] crossing in window $e"; continue }
                    dict set x $q [dict get $m [dict get $d $q]]
                }
                dict set x dir [dict get $d dir]
                dict set r $k $n $e $x
            }
        }
    }
    if {$err ne ""} { error "SPICE checks failed ([llength $err]):\n  [join [lrange $err 0 19] "\n  "]" }
    return $r
}

# ---------------------------------------------------------------------------------------------------------
# STA: one structural Verilog of all chains, OpenSTA on the Liberty
# ---------------------------------------------------------------------------------------------------------
# Verilog net of chain K's net N (rails stay 1'b0 / 1'b1)
proc lamx::chains::vnet {k n} { if {[string match 1'b* $n]} { return $n }; return k${k}_$n }
# structural Verilog of all CHAINS: module lamx_chains, one input port k<i>_in per chain
proc lamx::chains::verilog {chains} {
    set L {}; set ports {}; set wires {}; set insts {}
    set k 0
    foreach ch $chains {
        lappend ports k${k}_in
        set seen {}
        dict for {i d} [dict get $ch insts] {
            set c {}
            dict for {p n} [dict get $d conn] {
                lappend c ".$p\([vnet $k $n]\)"
                if {$n ne "in" && ![string match 1'b* $n] && $n ni $seen} { lappend seen $n; lappend wires k${k}_$n }
            }
            lappend insts "  [dict get $d cell] k${k}_$i ([join $c {, }]);"
        }
        incr k
    }
    lappend L "// lamxlib real-path chains (signoff/chains), generated" "module lamx_chains ([join $ports {, }]);"
    foreach p $ports { lappend L "  input $p;" }
    foreach w $wires { lappend L "  wire $w;" }
    join [concat $L $insts [list endmodule]] \n
}

# OpenSTA script.  Constants reach the side inputs through the holders (1'b0/1'b1 on their inputs); OpenSTA
# then disables the `when` arcs that are false ("constant" in report_disabled_edges) for the delays, but its
# vertex slews still take the worst over those arcs and over arcs from the constant pins.  So every edge
# from a held pin and every edge whose `when` is false under the held values is also set_disable_timing'd;
# OpenSTA's own constant list is printed first and compared (chains.tcl checks the two agree).
proc lamx::chains::sta_script {li libf chains vfile} {
    variable ramp_slew
    set L [list "read_liberty {$libf}" "read_verilog {$vfile}" "link_design lamx_chains" \
               "set_input_transition $ramp_slew \[all_inputs\]"]
    set k 0
    foreach ch $chains {
        dict for {n c} [dict get $ch caps] { lappend L "set_load $c \[get_nets k${k}_$n\]" }
        incr k
    }
    lappend L "puts \"@@disabled-by-constants\"" "report_disabled_edges" "puts \"@@end\""
    lappend L "proc lib2tcl {e} {[info body lamx::env::lib2tcl]}"
    lappend L {proc held {inst vals} {
    foreach e [concat {*}[get_timing_edges -of_objects [get_cells $inst]]] {
        set from [get_property [get_property $e from_pin] lib_pin_name]
        set to [get_property [get_property $e to_pin] lib_pin_name]
        set c [$e cond]
        if {[$e role] eq "tristate disable"} { set why "three-state disable (a driven bus shows no edge of it)" } elseif {[dict exists $vals $from]} { set why "from held pin $from" } elseif {$c ne ""} {
            array unset v; array set v $vals
            if {[catch {expr [lib2tcl $c]} x]} { puts "@@error $inst $from->$to when '$c': $x"; continue }
            if {$x} { puts "@@arc $inst $from $to $c"; continue }
            set why "when $c false"
        } else { puts "@@arc $inst $from $to -"; continue }
        set_disable_timing $e
        puts "@@disable $inst $from $to [expr {$c eq {} ? {-} : $c}] $why"
    }
}}
    set k 0
    set pins {}
    foreach ch $chains {
        set v0 [netvals $ch 0]
        dict for {i d} [dict get $ch insts] {
            set f [func [dict get $d cell]]
            set vals {}
            foreach p [dict get $f inputs] {
                set n [dict get $d conn $p]
                if {$n ne "in" && [dict get $v0 $n] == [dict get [netvals $ch 1] $n]} { dict set vals $p [dict get $v0 $n] }
            }
            if {[dict get $d measure] || [dict size $vals] < [llength [dict get $f inputs]]} {
                lappend L "held k${k}_$i {$vals}"
            }
        }
        foreach m [measures $ch] {
            lassign $m kind i from to
            foreach p [list k${k}_[stapin $ch $i/$to] [expr {$kind eq "path" ? "k${k}_in" : "k${k}_$i/$from"}]] {
                if {$p ni $pins} { lappend pins $p }
            }
        }
        incr k
    }
    foreach p $pins {
        lappend L "puts \"@@pin $p\"" "report_arrival -digits 6 $p" "report_slews -digits 6 $p"
    }
    # readable paths for humans (not parsed)
    set k 0
    lappend L "puts \"@@paths\""
    foreach ch $chains {
        foreach m [measures $ch] {
            lassign $m kind i from to
            if {$kind ne "path"} continue
            foreach e {rise fall} {
                lappend L "report_checks -unconstrained -path_delay min_max -fields {slew cap input_pins} -digits 4 -${e}_from \[get_ports k${k}_in\] -to k${k}_[stapin $ch $i/$to]"
            }
        }
        incr k
    }
    join $L \n
}

# parse the OpenSTA output -> dict {pins {pin {r A f A ^ S v S}} disabled {..} constant {..} arcs {..}};
# errors when min and max differ at a pin (more than one arc or slew reaches it)
proc lamx::chains::sta_results {text} {
    set r [dict create pins {} disabled {} constant {} arcs {}]
    set sect ""; set pin ""
    foreach l [split $text \n] {
        if {[regexp {^@@disabled-by-constants} $l]} { set sect const; continue }
        if {[regexp {^@@end} $l]} { set sect ""; continue }
        if {[regexp {^@@error (.*)} $l -> m]} { error "OpenSTA: $m" }
        if {[regexp {^@@disable (\S+) (\S+) (\S+) (\S+) (.*)} $l -> i a b c why]} { dict lappend r disabled [list $i $a $b $c $why]; continue }
        if {[regexp {^@@arc (\S+) (\S+) (\S+) (\S+)} $l -> i a b c]} { dict lappend r arcs [list $i $a $b $c]; continue }
        if {[regexp {^@@pin (\S+)} $l -> pin]} continue
        if {[regexp {^@@paths} $l]} { set pin ""; continue }
        if {$sect eq "const"} {
            # "k3_dut A XOR when: !B constant ..." / "k3_hold_B A Y constant A=0"
            if {[regexp {^(\S+) (\S+) (\S+)( when: (\S+))? constant} $l -> i a b - c]} {
                dict lappend r constant [list $i $a $b [expr {$c eq "" ? "-" : $c}]]
            }
            continue
        }
        if {$pin eq ""} continue
        if {[regexp {^\s*r\s+(\S+):(\S+)\s+f\s+(\S+):(\S+)} $l -> a b c d]} {
            foreach {e x y} [list r $a $b f $c $d] { dict set r pins $pin $e [list $x $y] }
        } elseif {[regexp {^\S+\s+\^\s+(\S+):(\S+)\s+v\s+(\S+):(\S+)} $l -> a b c d]} {
            foreach {e x y} [list ^ $a $b v $c $d] { dict set r pins $pin $e [list $x $y] }
        }
    }
    return $r
}
# one number from STA results: pin P, what (r|f arrival, ^|v slew) in ns; min must equal max
proc lamx::chains::stanum {sr p what} {
    if {![dict exists $sr pins $p $what]} { error "OpenSTA reported no $what at $p" }
    lassign [dict get $sr pins $p $what] mn mx
    if {![string is double -strict $mn] || ![string is double -strict $mx]} { error "OpenSTA: no $what at $p ($mn:$mx)" }
    if {abs($mn - $mx) > 1e-6} { error "OpenSTA: min $mn != max $mx for $what at $p: more than one arc reaches it" }
    return $mx
}

# ---------------------------------------------------------------------------------------------------------
# compare, table, summary
# ---------------------------------------------------------------------------------------------------------
# -> list of rows {cell corner id kind ratio spice sta chain edge outedge}
proc lamx::chains::compare {li chains sp sr} {
    set rows {}; set k 0
    foreach ch $chains {
        set id [dict get $ch id]
        lassign [dict get $ch ref] ri rp
        set refnet [dict get $ch insts $ri conn $rp]
        foreach e {0 1} {
            set edge [dict get $sp $k $refnet $e dir]
            set ed [string index $edge 0]
            foreach m [measures $ch] {
                lassign $m kind i from to
                set d [dict get $ch insts $i]
                set onet [dict get $d conn $to]
                set o [dict get $sp $k $onet $e]
                set oa [expr {[dict get $o dir] eq "rise" ? "r" : "f"}]
                set os [expr {[dict get $o dir] eq "rise" ? "^" : "v"}]
                set opin k${k}_[stapin $ch $i/$to]
                if {$kind eq "stage"} {
                    set inet [dict get $d conn $from]
                    set ip k${k}_$i/$from
                    set ia [expr {[dict get $sp $k $inet $e dir] eq "rise" ? "r" : "f"}]
                    set sdel [expr {([dict get $o t50] - [dict get $sp $k $inet $e t50]) * 1e9}]
                    set tdel [expr {[stanum $sr $opin $oa] - [stanum $sr $ip $ia]}]
                    lappend rows [list [dict get $ch cell] [dict get $li corner] $id/$ed/d:$i.$from-$to delay $sdel $tdel]
                    if {![dict exists $ch notran $i/$to]} {
                        set str [expr {abs([dict get $o t80] - [dict get $o t20]) * 1e9}]
                        lappend rows [list [dict get $ch cell] [dict get $li corner] $id/$ed/t:$i.$to transition $str [stanum $sr $opin $os]]
                    }
                } else {
                    set ia [expr {[dict get $sp $k in $e dir] eq "rise" ? "r" : "f"}]
                    set sdel [expr {([dict get $o t50] - [dict get $sp $k in $e t50]) * 1e9}]
                    set tdel [expr {[stanum $sr $opin $oa] - [stanum $sr k${k}_in $ia]}]
                    lappend rows [list [dict get $ch cell] [dict get $li corner] $id/$ed/p:$i.$to delay $sdel $tdel]
                }
            }
        }
        incr k
    }
    return $rows
}
# a compare row -> case dict (ratio = STA / SPICE, times in ns)
proc lamx::chains::case {row} {
    lassign $row cell corner id kind sp st
    if {$sp <= 0} { error "$cell $id: SPICE $kind $sp ns is not positive" }
    dict create cell $cell corner $corner id $id kind $kind ratio [expr {$st / $sp}] spice $sp sta $st
}
# how far outside its window a case is (> 0 outside), on a log scale: worst = largest
proc lamx::chains::badness {c} {
    variable limits
    lassign [dict get $limits [dict get $c kind]] lo hi
    set r [dict get $c ratio]
    expr {max(log($lo / $r), log($r / $hi))}
}

# write TEXT to F through F.tmp (nothing half-written)
proc lamx::chains::write_atomic {f text} {
    set fh [open $f.tmp w]; puts -nonewline $fh $text; close $fh
    file rename -force $f.tmp $f
}

# table.txt: one line per case
proc lamx::chains::table_text {li libf cases hdr} {
    variable limits
    set L [list "# signoff/chains real-path table: $libf" \
               "# library [dict get $li name]: section [dict get $li section], [dict get $li temp] C, [dict get $li vdd] V" \
               {*}$hdr \
               "# ratio = STA / SPICE; windows: delay [dict get $limits delay], transition [dict get $limits transition] (inclusive)" \
               "# case-id = <chain>/<edge of the cell-under-test input: r|f>/<d: stage delay 50-50 | p: path delay from the ramp | t: transition 20-80>:<instance>.<pins>" \
               [format "%-44s %-18s %-10s %9s %9s %7s %s" "#case-id" cell kind spice_ns sta_ns ratio verdict]]
    foreach c $cases {
        lappend L [format "%-44s %-18s %-10s %9.4f %9.4f %7.3f %s" [dict get $c id] [dict get $c cell] [dict get $c kind] \
                       [dict get $c spice] [dict get $c sta] [dict get $c ratio] \
                       [expr {[inside [dict get $c kind] [dict get $c ratio]] ? "in" : "OUT"}]]
    }
    join $L \n
}
# summary.txt: per cell min/max delay and transition ratio, count outside, worst case
proc lamx::chains::summary_text {li cases} {
    set L [list "# signoff/chains summary, corner [dict get $li corner]: worst STA/SPICE ratios per cell" \
               [format "%-18s %-14s %8s %8s %8s %8s %5s %s" "#cell" corner dly_min dly_max tr_min tr_max out worst_case(ratio)]]
    set cells {}
    foreach c $cases { if {[dict get $c cell] ni $cells} { lappend cells [dict get $c cell] } }
    foreach cell $cells {
        set dl {}; set tl {}; set worst ""; set wb -1e9; set nout 0
        foreach c $cases {
            if {[dict get $c cell] ne $cell} continue
            if {[dict get $c kind] eq "delay"} { lappend dl [dict get $c ratio] } else { lappend tl [dict get $c ratio] }
            if {![inside [dict get $c kind] [dict get $c ratio]]} { incr nout }
            if {[badness $c] > $wb} { set wb [badness $c]; set worst $c }
        }
        set dl [lsort -real $dl]; set tl [lsort -real $tl]
        lappend L [format "%-18s %-14s %8.3f %8.3f %8.3f %8.3f %5d %s(%.3f)" $cell [dict get $li corner] \
                       [lindex $dl 0] [lindex $dl end] [lindex $tl 0] [lindex $tl end] $nout [dict get $worst id] [dict get $worst ratio]]
    }
    join $L \n
}

# ---------------------------------------------------------------------------------------------------------
# main
# ---------------------------------------------------------------------------------------------------------
# one Liberty: chains, ngspice (or reuse), OpenSTA, compare, files, gate -> 1 pass / 0 fail
proc lamx::chains::main {libf outroot unmetf reuse} {
    variable win_min; variable win_mult; variable ramp_slew; variable tmax_s
    set libf [file normalize $libf]
    set li [libinfo $libf]
    set out [file join $outroot [dict get $li corner]]
    if {$reuse ne "-"} { set reuse [file join $reuse [dict get $li corner]] }
    set chains [all_chains $li]
    set win [expr {max($win_min, ceil($win_mult * [dict get $li maxtran]))}]
    file mkdir [file join $out spice] [file join $out sta]
    # nothing of an earlier run may be read as this run's result
    foreach f {table.txt summary.txt gate.txt unmet_rows.md sta/sta.log sta/arcs.txt} { file delete -force [file join $out $f] }
    # ---- SPICE (reused when REUSE holds the very same deck) ----
    lassign [deck $li $chains $win] dtext meas
    set dfile [file join $out spice chains.sp]
    set rdir [expr {$reuse eq "-" ? "" : [file join $reuse spice]}]
    # the earlier deck, read before this one is written (REUSE may be this run's own folder)
    set old [expr {$rdir ne "" && [file exists $rdir/chains.sp] && [file exists $rdir/chains.out] ? [slurp $rdir/chains.sp] : ""}]
    # this deck as ngspice runs it (the kit's models through scripts/kitlib.tcl), the form a stored deck has
    write_atomic $dfile $dtext
    lamx::kitlib::deck $dfile
    set dtext [slurp $dfile]
    if {$old ne "" && [string equal $dtext $old]} {
        if {[file normalize $rdir] ne [file normalize [file join $out spice]]} {
            file copy -force $rdir/chains.out [file join $out spice chains.out]
        }
        set stext [slurp [file join $out spice chains.out]]
        set how "reused from [file normalize $reuse] (identical deck)"
    } else {
        file delete -force [file join $out spice chains.out]
        set stext [lamx::env::ngspice [file join $out spice] $dfile]
        set how "ngspice run"
    }
    set sp [spice_results $li $meas $stext]
    # ---- STA ----
    set vfile [file join $out sta chains.v]
    write_atomic $vfile [verilog $chains]\n
    set tfile [file join $out sta chains.tcl]
    write_atomic $tfile [sta_script $li $libf $chains $vfile]\n
    if {[catch {exec sta -no_init -no_splash -exit $tfile 2>@1} stt]} { error "OpenSTA failed: $stt" }
    write_atomic [file join $out sta sta.log] $stt
    foreach l [split $stt \n] {
        if {[regexp -nocase {^(warning|error)} $l]} { error "OpenSTA: $l (see $out/sta/sta.log)" }
    }
    set sr [sta_results $stt]
    # our `when` decisions must match OpenSTA's constant propagation, and exactly one arc must stay enabled
    # from the switching input to each measured output of every stage
    set alist {}
    foreach d [dict get $sr disabled] {
        lassign $d i a b c why
        # a three-state disable arc is held off by the chain itself (see the `held` proc), not by constants
        if {[string match "three-state disable*" $why]} { lappend alist "disabled $i $a->$b when $c ($why)"; continue }
        if {[list $i $a $b $c] ni [dict get $sr constant]} {
            error "OpenSTA did not disable $i $a->$b (when $c) by constants, but the chain holds it off ($why)"
        }
        lappend alist "disabled $i $a->$b when $c ($why)"
    }
    foreach d [dict get $sr arcs] { lappend alist "enabled  [join $d { }]" }
    set k 0
    foreach ch $chains {
        foreach m [measures $ch] {
            lassign $m kind i from to
            if {$kind ne "stage"} continue
            set n [llength [lsearch -all -glob [dict get $sr arcs] [list k${k}_$i $from $to *]]]
            if {$n != 1} { error "OpenSTA: $n enabled arcs k${k}_$i $from->$to (1 expected)" }
        }
        incr k
    }
    write_atomic [file join $out sta arcs.txt] [join $alist \n]\n
    # ---- compare, table, gate ----
    set cases [lmap r [compare $li $chains $sp $sr] {case $r}]
    set hdr [list "# chains: [llength $chains] ([join [lmap c $chains {dict get $c id}] { }])" \
                 "# ramp ${ramp_slew} ns 20-80 % (STA: set_input_transition); window $win ns per edge; SPICE tmax [expr {$tmax_s*1e12}] ps, $how"]
    write_atomic [file join $out table.txt] [table_text $li $libf $cases $hdr]\n
    set sum [summary_text $li $cases]
    write_atomic [file join $out summary.txt] $sum\n
    set rl [proposed_rows $cases]
    write_atomic [file join $out unmet_rows.md] [join $rl \n][expr {$rl eq "" ? "" : "\n"}]
    if {![file readable $unmetf]} { error "UNMET file not readable: $unmetf" }
    set ut [slurp $unmetf]
    set g [gate $cases [parse_unmet $ut]]
    set G [list "# signoff/chains gate, [dict get $li corner], UNMET file $unmetf"]
    foreach m [dict get $g rows] { lappend G "ROW $m" }
    foreach m [dict get $g accepted] { lappend G "ACCEPTED $m" }
    foreach m [dict get $g fail] { lappend G "FAIL $m" }
    set tag [expr {[dict get $g pass] ? "PASS" : "FAIL"}]
    lappend G "chains: $tag: [dict get $li corner]: [dict get $g n] cases, [dict get $g out] outside their window, [llength [dict get $g accepted]] matched by [dict get $g nrows] UNMET row(s), [llength [dict get $g fail]] failure(s)"
    write_atomic [file join $out gate.txt] [join $G \n]\n
    puts $sum
    foreach m [lrange [dict get $g fail] 0 9] { puts "  FAIL $m" }
    if {[llength [dict get $g fail]] > 10} { puts "  ... [expr {[llength [dict get $g fail]] - 10}] more in $out/gate.txt" }
    puts [lindex $G end]
    return [dict get $g pass]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 2 && [lindex $argv 0] eq "-corner"} {
        if {[catch {puts [dict get [lamx::chains::libinfo [lindex $argv 1]] corner]} m]} { puts stderr "chains: ERROR: $m"; exit 2 }
        exit 0
    }
    if {[llength $argv] != 4} { puts stderr "usage: tclsh chains.tcl LIB OUTROOT UNMET REUSE_ROOT|-"; exit 2 }
    if {[catch {lamx::chains::main {*}$argv} ok]} {
        puts stderr "chains: ERROR: $ok"
        exit 2
    }
    exit [expr {$ok ? 0 : 1}]
}
