# datasheet.tcl -- one page of Markdown per logic cell, docs/datasheets/<cell>.md, from generated data only.
# usage: tclsh datasheet.tcl CELL...                                           (datasheet.sh)
# Sources (every one must exist, else exit 1 and no page is written):
#   cells/<cell>/<cell>.func, cells/<cell>/<cell>.spice      function, pins, transistors
#   build/<cell>/layout/<cell>.width, template (row_h, site_w) size
#   build/<cell>/sim_<corner>/simcheck.txt, delays.txt        swing and per-combination delay (simcheck.tcl)
#   build/lib/<libname>.lib for every corner of lamx_env.tcl   NLDM delay, energy, pin C, leakage
#   build/<cell>/compare_<corner>/compare.tcl                   side by side with its kit peers (compare_hd.sh; the typical corner)
# Thresholds, table points and corners are read from char/simcheck.tcl, char/compare_hd.tcl and
# char/corners.txt (through lamx_env.tcl), never typed here.  The page is written to build/datasheets/ and moved.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char simcheck.tcl]
source [file join $root char compare_hd.tcl]
source [file join $root char libparse.tcl]
source [file join $root template lamx_template.tcl]

namespace eval lamx::ds {
    variable root $::root
}

proc lamx::ds::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }
proc lamx::ds::rel {f} { variable root; string range [file normalize $f] [expr {[string length $root]+1}] end }
proc lamx::ds::corners {} { lamx::env::corners }

# every input file of one cell; error listing all missing ones
proc lamx::ds::inputs {cell} {
    variable root
    set f [dict create \
        func   [file join $root cells $cell $cell.func] \
        spice  [file join $root cells $cell $cell.spice] \
        width  [file join $root build $cell layout $cell.width]]
    foreach k [corners] {
        dict set f sim_$k  [file join $root build $cell sim_$k simcheck.txt]
        dict set f dly_$k  [file join $root build $cell sim_$k delays.txt]
        dict set f lib_$k  [file join $root build lib [lamx::env::corner $k libname].lib]
    }
    # the comparison with the kit peers: at the typical corner (the first of char/corners.txt) only
    set k0 [lindex [corners] 0]
    dict set f cmp_$k0 [file join $root build $cell compare_$k0 compare.tcl]
    set miss {}
    dict for {k p} $f { if {![file isfile $p] || [file size $p] == 0} { lappend miss [rel $p] } }
    if {$miss ne ""} { error "$cell: missing input file(s): [join $miss {, }]" }
    return $f
}

# ---- hand schematic: transistors -> list of {name type w l}; supply pins of the subckt ----
proc lamx::ds::schematic {cell f} {
    set t [slurp $f]
    regsub -all {\n\+} $t { } t
    set devs {}; set sub {}; set diff {}
    foreach l [split $t \n] {
        set l [string trim $l]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $l -> p]} { set sub $p }
        if {[regexp -nocase {^[xm](\S+)\s.*\s(sky130_fd_pr__\S*(nfet|pfet)\S*)\s} "$l " -> n model ty]} {
            lappend devs [list $n [string tolower $ty] [lamx::env::devparam $l w] [lamx::env::devparam $l l]]
            # nets on a source or drain (device line: name drain gate source body model ...)
            lappend diff [lindex $l 1] [lindex $l 3]
        }
    }
    if {$sub eq ""} { error "$cell: no .subckt $cell in [rel $f]" }
    if {![llength $devs]} { error "$cell: no transistors in [rel $f]" }
    dict create devs $devs pins $sub diff [lsort -unique $diff]
}

# ---- simcheck.txt -> dict {n npass nfail minhi maxlo} ----
proc lamx::ds::swing {cell corner f} {
    set n 0; set nf 0; set hi {}; set lo {}; set final 0
    foreach l [split [slurp $f] \n] {
        if {[regexp "^(PASS|FAIL) $cell $corner \\S+ \\(\\S+\\) \\S+=(\[01\]): (\\S+) V" $l -> tag x v]} {
            incr n; if {$tag eq "FAIL"} { incr nf }
            if {$x} { lappend hi $v } else { lappend lo $v }
        } elseif {[regexp "^FAIL" $l]} { incr nf
        } elseif {[regexp "^PASS simcheck $cell $corner" $l]} { set final 1 }
    }
    if {$n == 0 || ![llength $hi] || ![llength $lo]} { error "$cell: no output levels for $corner in [rel $f]" }
    dict create n $n nfail $nf final $final \
        minhi [tcl::mathfunc::min {*}$hi] maxlo [tcl::mathfunc::max {*}$lo]
}

# ---- delays.txt -> dict {netlist N rows {{from to out edge ps} ...}} ----
proc lamx::ds::delays {cell f} {
    set net ""; set rows {}
    foreach l [split [slurp $f] \n] {
        if {[regexp {^#.*netlist (\S+)} $l -> net]} continue
        if {[regexp {^(\S+)\s+(\S+)\s+(\S+)\s+(rise|fall)\s+([-0-9.eE+]+)\s*$} $l -> a b o e d]} { lappend rows [list $a $b $o $e $d] }
    }
    if {$net eq "" || ![llength $rows]} { error "$cell: no delays in [rel $f]" }
    dict create netlist $net rows $rows
}
proc lamx::ds::netkind {net} {
    if {[string match */ext/* $net]} { return "Magic-extracted R+C" }
    if {[string match */cells/* $net]} { return "hand schematic (no parasitics)" }
    return "netlist [file tail $net]"
}

# ---- Liberty ----
proc lamx::ds::unitnum {s what} {
    if {![regexp {^\s*([0-9.eE+-]+)\s*([a-zA-Z]+)\s*$} $s -> n u]} { error "Liberty $what '$s' not understood" }
    set m [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3]
    set p [string tolower [string index $u 0]]
    set base [string range $u 1 end]
    if {[string length $u] == 1} { set p ""; set base $u }
    if {$p ne "" && ![dict exists $m $p]} { error "Liberty $what '$s' prefix" }
    list [expr {$n * ($p eq "" ? 1.0 : [dict get $m $p])}] [string tolower $base]
}
proc lamx::ds::readlib {f cell} {
    set st [lamx::libparse::parse $f]
    set lib [lindex [lamx::libparse::find $st library] 0]
    if {$lib eq ""} { error "no library group in [rel $f]" }
    # units -> SI factors
    lassign [unitnum [lamx::libparse::attr $lib time_unit] time_unit] tu
    lassign [unitnum [lamx::libparse::attr $lib voltage_unit] voltage_unit] vu
    lassign [unitnum [lamx::libparse::attr $lib leakage_power_unit] leakage_power_unit] pu
    set cl [lamx::libparse::cattr $lib capacitive_load_unit]
    lassign [unitnum "[lindex $cl 0] [lindex $cl 1]" capacitive_load_unit] cu
    set tpl {}
    foreach g [concat [lamx::libparse::find [dict get $lib body] lu_table_template] [lamx::libparse::find [dict get $lib body] power_lut_template]] {
        if {[lamx::libparse::attr $g variable_1] ni {input_net_transition input_transition_time} || [lamx::libparse::attr $g variable_2] ne "total_output_net_capacitance"} {
            error "template [dict get $g args] in [rel $f]: variables not (input slew, total_output_net_capacitance)"
        }
        dict set tpl [lindex [dict get $g args] 0] [list [lamx::libparse::nums [lindex [lamx::libparse::cattr $g index_1] 0]] \
                                                       [lamx::libparse::nums [lindex [lamx::libparse::cattr $g index_2] 0]]]
    }
    set c [lindex [lamx::libparse::find [dict get $lib body] cell $cell] 0]
    if {$c eq ""} { error "cell $cell not in [rel $f]" }
    dict create cell $c tpl $tpl tu $tu vu $vu pu $pu cu $cu
}
# table group -> value at (slew, load) given in library units; must be an index point
proc lamx::ds::tabval {L g slew load} {
    set i1 [lamx::libparse::cattr $g index_1]; set i2 [lamx::libparse::cattr $g index_2]
    set t [lindex [dict get $g args] 0]
    if {$i1 ne ""} { set i1 [lamx::libparse::nums [lindex $i1 0]] } else { set i1 [lindex [dict get $L tpl $t] 0] }
    if {$i2 ne ""} { set i2 [lamx::libparse::nums [lindex $i2 0]] } else { set i2 [lindex [dict get $L tpl $t] 1] }
    set r [lsearch -real $i1 $slew]; set k [lsearch -real $i2 $load]
    if {$r < 0 || $k < 0} { error "table [dict get $g name] has no index point slew $slew load $load (index_1 $i1, index_2 $i2)" }
    set rows [lamx::libparse::cattr $g values]
    lindex [lamx::libparse::nums [lindex $rows $r]] $k
}
proc lamx::ds::sub {g name} {
    set r {}; foreach s [dict get $g body] { if {[dict get $s kind] eq "group" && [dict get $s name] eq $name} { lappend r $s } }; return $r
}
# arcs of one cell in one library -> list of dicts {out pin when type rise fall erise efall} at slew, loads; a
# table a three-state group lacks (one edge only) and the energy of a three-state group (its pin's power groups
# are per side state, listed by tspower) are {} ("–" on the page)
proc lamx::ds::arcs {L slew loads} {
    set res {}
    foreach p [sub [dict get $L cell] pin] {
        set out [lindex [dict get $p args] 0]
        set pw {}
        foreach ip [sub $p internal_power] {
            dict set pw "[lamx::libparse::attr $ip related_pin]|[lamx::libparse::attr $ip when]" $ip
        }
        foreach tg [sub $p timing] {
            set rp [lamx::libparse::attr $tg related_pin]; set when [lamx::libparse::attr $tg when]
            set type [lamx::libparse::attr $tg timing_type]
            set ts [string match three_state_* $type]
            set a [dict create out $out pin $rp when $when sense [lamx::libparse::attr $tg timing_sense] type $type]
            foreach {key grp} {rise cell_rise fall cell_fall} {
                set g [lindex [sub $tg $grp] 0]
                if {$g eq "" && $ts} { dict set a $key {}; continue }
                if {$g eq ""} { error "arc $rp->$out ($when): no $grp" }
                dict set a $key [lmap ld $loads { tabval $L $g $slew $ld }]
            }
            if {$ts} { dict set a erise {}; dict set a efall {}; lappend res $a; continue }
            if {![dict exists $pw "$rp|$when"]} { error "arc $rp->$out ($when): no internal_power" }
            set ip [dict get $pw "$rp|$when"]
            foreach {key grp} {erise rise_power efall fall_power} {
                set g [lindex [sub $ip $grp] 0]
                if {$g eq ""} { error "arc $rp->$out ($when): no $grp" }
                dict set a $key [lmap ld $loads { tabval $L $g $slew $ld }]
            }
            lappend res $a
        }
    }
    if {![llength $res]} { error "no timing arcs" }
    return $res
}

# ---- compare_hd result (compare.tcl) -> dict {cell corner ournet slews loads groups {{lib cells name sim rows note}..}} ----
proc lamx::ds::compare {cell f} {
    set i [interp create -safe]; $i eval [slurp $f]; set r [$i eval {set compare}]; interp delete $i
    if {[dict get $r cell] ne $cell} { error "$cell: [rel $f] is the comparison of [dict get $r cell]" }
    return $r
}
proc lamx::ds::fmt {x {p 1}} { format "%.${p}f" $x }
proc lamx::ds::arcname {a} {
    set w [dict get $a when]
    set t [dict get {"" "" combinational "" three_state_enable " enable" three_state_disable " disable"} [dict get $a type]]
    return "[dict get $a pin]→[dict get $a out]$t[expr {$w ne "" ? " ($w)" : ""}]"
}
# internal power groups of a cell's three-state pins -> list of {pin out when erise efall} at slew, loads
proc lamx::ds::tspower {L slew loads} {
    set res {}
    foreach p [sub [dict get $L cell] pin] {
        set out [lindex [dict get $p args] 0]
        set tspins {}
        foreach tg [sub $p timing] { if {[string match three_state_* [lamx::libparse::attr $tg timing_type]]} { lappend tspins [lamx::libparse::attr $tg related_pin] } }
        foreach ip [sub $p internal_power] {
            set rp [lamx::libparse::attr $ip related_pin]
            if {$rp ni $tspins} continue
            set r [list $rp $out [lamx::libparse::attr $ip when]]
            foreach grp {rise_power fall_power} { set g [lindex [sub $ip $grp] 0]; lappend r [lmap ld $loads { tabval $L $g $slew $ld }] }
            lappend res $r
        }
    }
    return $res
}

proc lamx::ds::page {cell} {
    variable root
    set F [inputs $cell]
    set func [lamx::env::read_func $cell]
    set ins [dict get $func inputs]; set outs [dict get $func outputs]; set fns [dict get $func functions]
    set sch [schematic $cell [dict get $F spice]]
    set K [corners]
    set P {}
    # --- header ---
    set cdesc [join [lmap k $K { format "%s = %s, %s C, %.2f V" $k [lamx::env::corner $k section] [lamx::env::corner $k temp] [lamx::env::corner $k vdd] }] "; "]
    set base [regsub {^lamx__(.*)_[0-9]+$} $cell {\1}]
    set links [lsort [glob -nocomplain -directory [file join $root docs] ${base}_*.md]]
    lappend P "# $cell"
    lappend P ""
    set h "Generated by `make lib` (docs/datasheet.sh) from the build of the sources committed with it; models [file tail $lamx::env::kit_lib] ($cdesc)."
    if {[llength $links]} { append h " Design notes: [join [lmap l $links { format {[%s](../%s)} [file tail $l] [file tail $l] }] {, }]." }
    lappend P $h
    lappend P ""
    # --- function, pins, truth table ---
    lappend P "## Function and pins"
    lappend P ""
    set fl [lmap o $outs { format "`%s = %s`%s" $o [dict get $fns $o] [expr {[dict exists $func three_state $o] ? " (high impedance while `[dict get $func three_state $o]`)" : ""}] }]
    set sup [lmap p [dict get $sch pins] { if {$p in $ins || $p in $outs} continue; set p }]
    lappend P "[join $fl {, }].  Inputs [join $ins {, }]; outputs [join $outs {, }]; supply/body [join $sup {, }] (order as in the schematic: [join [dict get $sch pins]])."
    lappend P ""
    set n [llength $ins]
    set states {}
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set d {}; set j 0
        foreach i $ins { dict set d $i [expr {($s >> ($n-1-$j)) & 1}]; incr j }
        lappend states $d
    }
    lappend P "| [join $ins {}] | [join [lmap d $states { join [dict values $d] {} }] { | }] |"
    lappend P "|[string repeat ---| [expr {[llength $states]+1}]]"
    foreach o $outs {
        lappend P "| $o | [join [lmap d $states { expr {[dict exists $func three_state $o] && [lamx::env::evalfn [dict get $func three_state $o] $d] ? "z" : [lamx::env::evalfn [dict get $fns $o] $d]} }] { | }] |"
    }
    lappend P ""
    # --- how to drive the inputs ---
    set dins [lmap i $ins { if {$i ni [dict get $sch diff]} continue; set i }]
    lappend P "## Driving the inputs"
    lappend P ""
    if {[llength $dins]} {
        lassign $lamx::env::hold hk hv
        set mc [join [lmap o $outs { format "%s %g fF" $o [expr {1000*[lamx::env::max_cap $func $o]}] }] {, }]
        lappend P "[join $dins {, }] feed diffusions (pass transistors): the driver of such an input also charges and\
            discharges the outputs through the pass devices, so it sees a load that grows with the output load.\
            Drive [expr {[llength $dins] > 1 ? "them" : "it"}] from a restoring cell output (a CMOS inverter or buffer, at least\
            [expr {$hk eq "cell" ? $hv : "the bench holder"}]), never from another pass-transistor output, a\
            tri-state bus or a primary input without a buffer. The Liberty is made for this: every arc was\
            characterised with the input driven by the output of $lamx::env::drive and the other inputs held by\
            [lamx::env::hold_words], the pin capacitance is the worst case for that driver over output loads up to\
            max_capacitance ($mc), and max_capacitance is limited to where STA on chains of our own cells stays\
            near SPICE (signoff/chains; docs/liberty_model.md; the cases that do not are rows of UNMET.md)."
        if {[dict size [dict get $func max_transition]]} {
            lappend P ""
            lappend P "Largest input slew (max_transition): [join [lmap {p t} [dict get $func max_transition] { format "%s %g ns" $p $t }] {, }];\
                an output that follows its input through a pass device would otherwise pass the library's own limit."
        }
    } else {
        lappend P "Every input drives transistor gates only; any library output may drive it."
    }
    lappend P ""
    # --- size and transistors ---
    set w [string trim [slurp [dict get $F width]]]
    if {![string is double -strict $w]} { error "$cell: bad width '$w' in [rel [dict get $F width]]" }
    set sites [expr {$w / $lamx::t::site_w}]
    if {abs($sites - round($sites)) > 1e-6} { error "$cell: width $w um is not a whole number of $lamx::t::site_w um sites" }
    lappend P "## Size and transistors"
    lappend P ""
    lappend P [format "%s x %s um = %.4g um², %d sites of %s um (width from %s, height lamx::t::row_h)." \
        $w $lamx::t::row_h [expr {$w*$lamx::t::row_h}] [expr {round($sites)}] $lamx::t::site_w [rel [dict get $F width]]]
    set devs [dict get $sch devs]
    set parts {}
    foreach ty {nfet pfet} {
        set ds [lsearch -all -inline -index 1 $devs $ty]
        if {![llength $ds]} continue
        set tw 0.0; foreach d $ds { set tw [expr {$tw + [lindex $d 2]}] }
        set ls [lsort -unique -real [lmap d $ds { lindex $d 3 }]]
        lappend parts "[llength $ds] $ty (W um: [join [lmap d $ds { format %s=%.2f [lindex $d 0] [lindex $d 2] }] {, }]; total [format %.2f $tw]; L [join $ls /])"
    }
    lappend P "[llength $devs] transistors from [rel [dict get $F spice]]: [join $parts {; }]."
    lappend P ""
    # --- output swing ---
    lappend P "## Output swing"
    lappend P ""
    lappend P "char/simcheck.tcl, every ordered input transition, [format %g [expr {$lamx::simcheck::cload*1e15}]] fF per output;\
        required at the end of each window: high >= [format %g $lamx::simcheck::hi_frac]·VDD, low <= [format %g $lamx::simcheck::lo_frac]·VDD."
    lappend P ""
    lappend P "| corner | VDD | high limit | min high | low limit | max low | levels checked | misses |"
    lappend P "|---|---|---|---|---|---|---|---|"
    foreach k $K {
        set V [lamx::env::corner $k vdd]
        set s [swing $cell $k [dict get $F sim_$k]]
        set miss [dict get $s nfail]
        if {![dict get $s final] && !$miss} { set miss "no final PASS line" }
        lappend P [format "| %s | %.2f V | %.3f V | %.4f V | %.3f V | %.4f V | %d | %s |" $k $V \
            [expr {$lamx::simcheck::hi_frac*$V}] [dict get $s minhi] [expr {$lamx::simcheck::lo_frac*$V}] [dict get $s maxlo] [dict get $s n] $miss]
    }
    lappend P ""
    # --- Liberty ---
    set slew [lindex $lamx::cmp::slews 0]
    set loads $lamx::cmp::loads
    set A {}; set LB {}
    foreach k $K {
        set L [readlib [dict get $F lib_$k] $cell]
        dict set LB $k $L
        dict set A $k [arcs $L [expr {$slew}] $loads]
    }
    set L0 [dict get $LB [lindex $K 0]]
    set tps [expr {[dict get $L0 tu]/1e-12}]
    set efj [expr {[dict get $L0 vu]*[dict get $L0 cu]/1e-15}]
    set cff [expr {[dict get $L0 cu]/1e-15}]
    set lds [join [lmap l $loads { format "%g fF" [expr {$l*$cff}] }] " / "]
    lappend P "## Delay and internal energy (Liberty)"
    lappend P ""
    lappend P "Pin slew [format %g [expr {$slew*$tps}]] ps; each entry at loads $lds.  Delay in ps (50 %-50 %), internal energy per output transition in fJ."
    lappend P ""
    lappend P "Energy definition (as in the Liberty header): an internal_power entry is the energy drawn in simulation minus\
        what STA counts as net switching energy, VDD²·C_pin of a rising input net (C_pin = the pin's rise_capacitance) and\
        VDD²·C_load of each rising output net, minus leakage over the window, divided by the number of outputs that\
        switch. So internal + STA's switching energy = the simulated energy; an entry for a rising input can be negative."
    lappend P ""
    lappend P "| arc | [join [lmap k $K { format {%s rise | %s fall} $k $k }] { | }] | [join [lmap k $K { format {%s E rise | %s E fall} $k $k }] { | }] |"
    lappend P "|[string repeat ---| [expr {1 + 4*[llength $K]}]]"
    set na [llength [dict get $A [lindex $K 0]]]
    for {set i 0} {$i < $na} {incr i} {
        set a0 [lindex [dict get $A [lindex $K 0]] $i]
        set row "| [arcname $a0]"
        set erow ""
        foreach k $K {
            set a [lindex [dict get $A $k] $i]
            if {[arcname $a] ne [arcname $a0]} { error "$cell: arcs differ between corners ([arcname $a] vs [arcname $a0])" }
            foreach e {rise fall} { append row " | [expr {[llength [dict get $a $e]] ? [join [lmap v [dict get $a $e] { fmt [expr {$v*$tps}] }] { / }] : {–}}]" }
            foreach e {erise efall} { append erow " | [expr {[llength [dict get $a $e]] ? [join [lmap v [dict get $a $e] { fmt [expr {$v*$efj}] 2 }] { / }] : {–}}]" }
        }
        lappend P "$row$erow |"
    }
    lappend P ""
    if {[dict size [dict get $func three_state]]} {
        lappend P "Three-state arcs (bench: docs/liberty_bench.md): enable = the pin edge that drives the output, which\
            starts at the opposite rail, 50 %-50 %; disable = the pin edge that lets it go, timed to the output\
            moving [expr {100*$lamx::env::ts_frac}] % of VDD against a [format %g [expr {$lamx::env::ts_pull/1e3}]] kohm pull to the opposite rail -- an upper\
            bound of the moment the cell stops driving, which grows with the load (the pull's RC, docs/liberty_model.md);\
            disable transitions are 0 by definition. A three-state pin's internal energy per side state (fJ, rise_power\
            / fall_power at the loads above, [lindex $K 0]):\
            [join [lmap r [tspower $L0 $slew $loads] { lassign $r p o w er ef; format "%s→%s when %s: %s | %s" $p $o $w [join [lmap v $er {fmt [expr {$v*$efj}] 2}] { / }] [join [lmap v $ef {fmt [expr {$v*$efj}] 2}] { / }] }] {; }]."
        lappend P ""
    }
    set cap {}
    foreach k $K {
        set c [dict get $LB $k cell]
        set pc [lmap p [sub $c pin] {
            if {[lamx::libparse::attr $p direction] ne "input"} continue
            format "%s %s/%s" [lindex [dict get $p args] 0] \
                [fmt [expr {[lamx::libparse::attr $p rise_capacitance]*$cff}] 2] [fmt [expr {[lamx::libparse::attr $p fall_capacitance]*$cff}] 2]
        }]
        set lk [expr {[lamx::libparse::attr $c cell_leakage_power]*[dict get $LB $k pu]/1e-9}]
        lappend cap "$k: input C rise/fall (fF) [join $pc {, }]; leakage average [format %.3g $lk] nW"
    }
    lappend P "[join $cap {.  }]."
    lappend P ""
    # --- per-combination delay from simcheck ---
    set D {}
    foreach k $K { dict set D $k [delays $cell [dict get $F dly_$k]] }
    set dnet [netkind [dict get $D [lindex $K 0] netlist]]
    lappend P "## Delay of each input change (char/simcheck.tcl on the $dnet netlist, [format %g [expr {$lamx::simcheck::cload*1e15}]] fF, [format %g [expr {$lamx::simcheck::ramp*1e12}]] ps ramp through $lamx::env::r_drv ohm)"
    lappend P ""
    lappend P "| [join $ins {}] from→to | [join [lmap o $outs { string cat "$o edge | " [join [lmap k $K { string cat "$o $k ps" }] { | }] }] { | }] |"
    lappend P "|[string repeat ---| [expr {1 + [llength $outs]*(1+[llength $K])}]]"
    set trans {}
    foreach r [dict get $D [lindex $K 0] rows] { set t "[lindex $r 0]→[lindex $r 1]"; if {$t ni $trans} { lappend trans $t } }
    foreach k $K { set idx($k) {}; foreach r [dict get $D $k rows] { dict set idx($k) "[lindex $r 0]→[lindex $r 1]|[lindex $r 2]" $r } }
    foreach t $trans {
        set row "| $t"
        foreach o $outs {
            set key "$t|$o"
            if {![dict exists $idx([lindex $K 0]) $key]} { append row " | –[string repeat { | –} [llength $K]]"; continue }
            append row " | [lindex [dict get $idx([lindex $K 0]) $key] 3]"
            foreach k $K {
                if {![dict exists $idx($k) $key]} { error "$cell: $key missing in [rel [dict get $F dly_$k]]" }
                append row " | [lindex [dict get $idx($k) $key] 4]"
            }
        }
        lappend P "$row |"
    }
    lappend P ""
    # --- side by side with the kit peers ---
    set C {}
    set K [list [lindex $K 0]]
    foreach k $K { dict set C $k [compare $cell [dict get $F cmp_$k]] }
    set c0 [dict get $C [lindex $K 0]]
    set ng [llength [dict get $c0 groups]]
    if {!$ng} { lappend P "## Side by side with the kit" "" "No kit peer declared (`peer` in [rel [dict get $F func]])." "" }
    for {set g 0} {$g < $ng} {incr g} {
        set G0 [lindex [dict get $c0 groups] $g]
        set lib [dict get $G0 lib]
        lappend P "## Side by side with [dict get $G0 name] ($lib)"
        lappend P ""
        if {[dict get $G0 sim]} {
            lappend P "char/compare_hd.sh, report only; same bench as the Liberty, pin slew [format %g [expr {$slew*$tps}]] ps.\
                Ours: [netkind [dict get $c0 ournet]] netlist; $lib: the kit's schematic netlists (no layout parasitics).\
                Total energy per input transition: everything drawn from VDD and into the inputs over one rise and one fall\
                of the input, halved, averaged over its events (input, side state); where an event switches several outputs,\
                the mean over its copies, each with one output at the load and the others at\
                [format %g [expr {$lamx::env::side_load*$cff}]] fF."
        } else {
            lappend P "char/compare_hd.sh, report only; $lib figures read from the kit's Liberty of the same corner (no $lib netlist on\
                this machine), delays interpolated at pin slew [format %g [expr {$slew*$tps}]] ps (its own slew thresholds); ours from our bench."
        }
        lappend P ""
        set ks [lmap k $K { if {![llength [dict get [lindex [dict get $C $k groups] $g] rows]]} continue; set k }]
        set none [lmap k $K { if {$k in $ks} continue; format "%s (%s)" $k [dict get [lindex [dict get $C $k groups] $g] note] }]
        if {![llength $ks]} { lappend P "No figures: [join $none {, }]."; lappend P ""; continue }
        lappend P "| figure | [join [lmap k $ks { format {%s ours | %s %s | ours/%s} $k $k $lib $lib }] { | }] |"
        lappend P "|[string repeat ---| [expr {1 + 3*[llength $ks]}]]"
        foreach {fig v} [dict get [lindex [dict get $C [lindex $ks 0] groups] $g] rows] {
            set row "| $fig"
            foreach k $ks {
                set r [dict get [lindex [dict get $C $k groups] $g] rows]
                if {![dict exists $r $fig]} { error "$cell: '$fig' missing in [rel [dict get $F cmp_$k]]" }
                append row " | [join [dict get $r $fig] { | }]"
            }
            lappend P "$row |"
        }
        if {[llength $none]} { lappend P "" "Not at [join $none {, }]." }
        lappend P ""
    }
    return [join $P \n]
}

proc lamx::ds::main {cells} {
    variable root
    set tmpd [file join $root build datasheets]; file mkdir $tmpd
    set outd [expr {[info exists ::env(LAMX_DS_OUT)] ? $::env(LAMX_DS_OUT) : [file join $root docs datasheets]}]; file mkdir $outd
    set rc 0
    foreach c $cells {
        if {[catch {page $c} txt opts]} {
            puts stderr "datasheet FAIL $c: $txt"
            set rc 1; continue
        }
        set tmp [file join $tmpd $c.md.tmp]
        set fh [open $tmp w]; puts $fh $txt; close $fh
        file rename -force $tmp [file join $outd $c.md]
        puts "datasheet: wrote docs/datasheets/$c.md ([llength [split $txt \n]] lines)"
    }
    return $rc
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {![llength $argv]} { puts stderr "usage: datasheet.tcl CELL..."; exit 2 }
    exit [lamx::ds::main $argv]
}
