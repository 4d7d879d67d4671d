# figures.tcl -- the figures the design notes (docs/*.md) state about the library, written from the committed
# sources they come from, never typed: between `<!-- BEGIN fig NAME -->` and `<!-- END fig NAME -->` a doc holds
# what proc lamx::fig::NAME writes; everything outside the marks is prose that states no such figure.
#   tclsh docs/figures.tcl [--check] [DOC.md ...]     (docs/figures.sh; default: README.md and every docs/*.md with a mark)
# Sources, as committed: lib/<libname>.lib of every corner (char/corners.txt), docs/datasheets/<cell>.md, UNMET.md,
# the cells' .func (scripts/registry.tcl) and the bench settings (char/lamx_env.tcl).  `make lib` writes the blocks
# after refreshing lib/ and the datasheets; --check writes nothing and exits 1 naming every block that differs
# (test t04).  A block whose claim no longer holds (e.g. a pin capacitance no longer above a max_capacitance) is an
# error: the prose around it must be rewritten.  Exit 0 ok, 1 differs (--check), 2 error.
source [file join [file dirname [file normalize [info script]]] datasheet.tcl]

namespace eval lamx::fig {
    variable root $::root
    # where the committed sources are read (lib/, docs/datasheets/, UNMET.md): the repository, or LAMX_FIG_SRC (a
    # test's copy with one source damaged)
    variable src [expr {[info exists ::env(LAMX_FIG_SRC)] ? [file normalize $::env(LAMX_FIG_SRC)] : $::root}]
    variable libs {}
}

# ---- sources ---------------------------------------------------------------------------------------------------
# lamx::fig::lib: the committed Liberty of corner k, cell c (lamx::ds::readlib dict: cell tpl tu vu pu cu)
proc lamx::fig::lib {k c} {
    variable libs; variable src
    if {![dict exists $libs $k $c]} {
        dict set libs $k $c [lamx::ds::readlib [file join $src lib [lamx::env::corner $k libname].lib] $c]
    }
    dict get $libs $k $c
}
proc lamx::fig::corners {} { lamx::env::corners }
proc lamx::fig::k0 {} { lindex [lamx::env::corners] 0 }
# lamx::fig::pin: pin group p of the Liberty dict L
proc lamx::fig::pin {L p} {
    foreach g [lamx::ds::sub [dict get $L cell] pin] { if {[lindex [dict get $g args] 0] eq $p} { return $g } }
    error "no pin $p in the Liberty of [lindex [dict get [dict get $L cell] args] 0]"
}
# lamx::fig::cap: max(rise, fall) input capacitance of pin p (fF) at corner k
proc lamx::fig::cap {k c p} {
    set L [lib $k $c]; set g [pin $L $p]
    expr {max([lamx::libparse::attr $g rise_capacitance], [lamx::libparse::attr $g fall_capacitance]) * [dict get $L cu] / 1e-15}
}
# lamx::fig::ff: a capacitance (fF) as the docs print it
proc lamx::fig::ff {x} { format %.2f $x }
# lamx::fig::interp: table group g of L read as STA reads it (bilinear) at slew s, load ld (library units); refused
# outside the indices
proc lamx::fig::interp {L g s ld} {
    set t [lindex [dict get $g args] 0]
    set i1 [lamx::libparse::cattr $g index_1]; set i2 [lamx::libparse::cattr $g index_2]
    set i1 [expr {$i1 ne "" ? [lamx::libparse::nums [lindex $i1 0]] : [lindex [dict get $L tpl $t] 0]}]
    set i2 [expr {$i2 ne "" ? [lamx::libparse::nums [lindex $i2 0]] : [lindex [dict get $L tpl $t] 1]}]
    set rows [lmap r [lamx::libparse::cattr $g values] { lamx::libparse::nums $r }]
    foreach {v ix var} [list $s $i1 i $ld $i2 j] {
        if {$v < [lindex $ix 0] - 1e-12 || $v > [lindex $ix end] + 1e-12} { error "table [dict get $g name]: $v outside its index $ix" }
        set n [expr {[llength $ix] - 2}]
        for {set $var 0} {[set $var] < $n && [lindex $ix [expr {[set $var] + 1}]] < $v} {incr $var} {}
    }
    set x0 [lindex $i1 $i]; set x1 [lindex $i1 [expr {$i+1}]]; set y0 [lindex $i2 $j]; set y1 [lindex $i2 [expr {$j+1}]]
    set u [expr {($s - $x0) / ($x1 - $x0)}]; set w [expr {($ld - $y0) / ($y1 - $y0)}]
    set v00 [lindex $rows $i $j]; set v01 [lindex $rows $i $j+1]; set v10 [lindex $rows $i+1 $j]; set v11 [lindex $rows $i+1 $j+1]
    expr {(1-$u)*(1-$w)*$v00 + (1-$u)*$w*$v01 + $u*(1-$w)*$v10 + $u*$w*$v11}
}
# lamx::fig::timings: the timing groups of output o of L whose timing_type matches pattern
proc lamx::fig::timings {L o pattern} {
    lmap g [lamx::ds::sub [pin $L $o] timing] {
        set ty [lamx::libparse::attr $g timing_type]; if {$ty eq ""} { set ty combinational }
        if {![string match $pattern $ty]} continue; set g
    }
}
# lamx::fig::dsrow: the cells of the row `| fig | ...` of section `## Side by side with ... (lib)` of the committed
# datasheet of cell c: {ours peer ratio} at the first corner
proc lamx::fig::dsrow {c lib fig} {
    variable src
    set f [file join $src docs datasheets $c.md]
    set fh [open $f]; set t [read $fh]; close $fh
    set in 0
    foreach l [split $t \n] {
        if {[string match "## *" $l]} { set in [string match "## Side by side with * ($lib)" $l] }
        if {$in && [string match "| $fig |*" $l]} {
            return [lmap x [lrange [split $l |] 2 end-1] { string trim $x }]
        }
    }
    error "docs/datasheets/$c.md: no row '$fig' in its $lib comparison"
}
# lamx::fig::peers: the kit cells (short names) of c's first peer group of kit library lib, joined by " + "
proc lamx::fig::peers {c lib} {
    set p [lamx::reg::get $c peer]
    if {![dict exists $p $lib]} { return "" }
    join [lmap {kc map} [lindex [dict get $p $lib] 0] { regsub {^sky130_fd_sc_[a-z]+__} $kc {} }] " + "
}
# lamx::fig::unmet_chains: the UNMET.md rows of signoff/chains as lists {figure required measured where}
proc lamx::fig::unmet_chains {} {
    variable src
    set fh [open [file join $src UNMET.md]]; set t [read $fh]; close $fh
    set r {}
    foreach l [split $t \n] {
        if {![string match "|*signoff/chains:*|" $l]} continue
        lappend r [lmap x [lrange [split $l |] 1 end-1] { string trim $x }]
    }
    return $r
}

# ---- blocks: each proc returns the text between the marks --------------------------------------------------------
# cascade: for every cell with a cascade chain (an output driving the next stage's input), the next stage's pin
# capacitance against the output's max_capacitance, at every corner; it must be above (STA then flags the net)
proc lamx::fig::cascade {} {
    set S {}
    foreach c [lamx::reg::cells logic] {
        set ch [lamx::reg::get $c chains]
        if {![dict exists $ch cascade]} continue
        foreach cs [dict get $ch cascade] {
            set o [dict get $cs out]; set i [dict get $cs in]
            set mc [expr {1000 * [lamx::env::max_cap [lamx::env::read_func $c] $o]}]
            set caps [lmap k [corners] { set x [cap $k $c $i]; if {$x <= $mc} { error "cascade: $c $i $x fF at $k is not above $o's max_capacitance $mc fF (rewrite the text around the block)" }; string cat "[ff $x] fF at $k" }]
            lappend S "$c: STA flags an $o -> $i net of its own cascade, since the next stage's pin capacitance at $i\
                ([join $caps {, }]: max of rise and fall in lib/) is above the $o output's [format %g $mc] fF max_capacitance."
        }
    }
    join $S \n
}
# limits: every declared max_capacitance (in inputs of the bench's driver cell) and max_transition
proc lamx::fig::limits {} {
    set d $lamx::env::drive; set k [k0]
    set ci [cap $k $d [lindex [dict get [lamx::env::read_func $d] inputs] 0]]
    set S {}
    foreach c [lamx::reg::cells logic] {
        set mc [lamx::reg::get $c max_capacitance]; set mt [lamx::reg::get $c max_transition]
        if {![dict size $mc] && ![dict size $mt]} continue
        set p {}
        dict for {o v} $mc { lappend p [format "%s max_capacitance %g pF (%.1f inputs of %s at %s)" $o $v [expr {1000*$v/$ci}] $d $k] }
        dict for {i v} $mt { lappend p [format "%s max_transition %g ns" $i $v] }
        lappend S "- $c: [join $p {; }]"
    }
    join $S \n
}
# energy: total energy per input transition of each logic cell beside its hd peers, both comparison loads, at the
# first corner (the datasheets' comparison rows)
proc lamx::fig::energy {} {
    set k [k0]
    set S [list "| pair, $k | ours total (fJ) | hd total (fJ) | ours/hd |" "|---|---|---|---|"]
    foreach c [lamx::reg::cells logic] {
        set pr [peers $c hd]; if {$pr eq ""} continue
        foreach ld $lamx::cmp::loads {
            lassign [dsrow $c hd "total energy per input transition @${ld}pF (fJ)"] o h r
            lappend S "| $c vs $pr, [format %g [expr {1000*$ld}]] fF | $o | $h | $r |"
        }
    }
    join $S \n
}
# pincap_hd: each cell with an input on a diffusion (its pins in the hand schematic's source/drain nets): its input
# capacitances beside its hd peers' (datasheet rows "input cap P rise/fall max (fF)")
proc lamx::fig::pincap_hd {} {
    variable root
    set S {}
    foreach c [lamx::reg::cells logic] {
        set sch [lamx::ds::schematic $c [file join $root cells $c $c.spice]]
        set dins [lmap i [dict get [lamx::env::read_func $c] inputs] { if {$i ni [dict get $sch diff]} continue; set i }]
        if {![llength $dins] || [peers $c hd] eq ""} continue
        set o {}; set h {}
        foreach i $dins { lassign [dsrow $c hd "input cap $i rise/fall max (fF)"] a b; lappend o $a; lappend h $b }
        lappend S "$c: STA counts that charge on the input nets, at [join $o { / }] fF pin capacitance ([join $dins { / }], [k0]) against\
            [peers $c hd]'s [join $h { / }] fF."
    }
    join $S \n
}
# chains: the real-path cases outside their window, as UNMET.md holds them (t26 gates measured = row within 0.02)
proc lamx::fig::chains {} {
    set S [list "| cell | corner | cases | kind | window | STA/SPICE |" "|---|---|---|---|---|---|"]
    foreach r [unmet_chains] {
        lassign $r fig req meas where
        lassign [lrange $where 1 end] c k g
        lappend S "| $c | $k | $g | [lindex $fig end] | $req | $meas |"
    }
    lappend S "" "Every other chain case of the registry's cells is inside its window (signoff/chains; t26 fails otherwise)."
    join $S \n
}
# tristate: per three-state cell and corner, its Liberty at pin slew 0.1 ns, load 3 fF (12 fF): the data arc, the
# enable and disable arcs, the enabling pin's capacitance, the leakage of the undriven states
proc lamx::fig::tristate {} {
    set S {}
    lassign $lamx::cmp::loads l1 l2; set s [lindex $lamx::cmp::slews 0]
    foreach c [lamx::reg::cells logic] {
        set ts [lamx::reg::get $c three_state]
        if {![dict size $ts]} continue
        dict for {o e} $ts {
            set en [regsub -all {[!() ]} $e {}]
            lappend S "| $c, corner | data arc rise / fall (ns) | $en enable $o->1 / $o->0 (ns) | $en disable 1->$o / 0->$o (ns) | $en C rise / fall (fF) | leakage of the undriven states (nW) |" "|---|---|---|---|---|---|"
            foreach k [corners] {
                set L [lib $k $c]; set tu [expr {[dict get $L tu]/1e-9}]; set cu [expr {[dict get $L cu]/1e-12}]
                set at [list [expr {$s/$tu}] [expr {$l1/$cu}]]; set at2 [list [expr {$s/$tu}] [expr {$l2/$cu}]]
                set g [lindex [timings $L $o combinational] 0]
                set data [join [lmap t {cell_rise cell_fall} { format %.3f [expr {$tu * [interp $L [lindex [lamx::ds::sub $g $t] 0] {*}$at]}] }] " / "]
                set cols {}
                # enable: cell_rise drives the output to 1, cell_fall to 0; disable: cell_fall lets it go from 1,
                # cell_rise from 0 (docs/liberty_bench.md)
                foreach {ty order} {three_state_enable {cell_rise cell_fall} three_state_disable {cell_fall cell_rise}} {
                    set v {}
                    foreach t $order {
                        foreach tg [timings $L $o $ty] {
                            set tab [lindex [lamx::ds::sub $tg $t] 0]
                            if {$tab eq ""} continue
                            lappend v [format "%.3f (%.3f)" [expr {$tu*[interp $L $tab {*}$at]}] [expr {$tu*[interp $L $tab {*}$at2]}]]
                        }
                    }
                    lappend cols [join $v " / "]
                }
                set pg [pin $L $en]
                set cap "[ff [expr {[lamx::libparse::attr $pg rise_capacitance]*[dict get $L cu]/1e-15}]] / [ff [expr {[lamx::libparse::attr $pg fall_capacitance]*[dict get $L cu]/1e-15}]]"
                set lk {}
                foreach lg [lamx::ds::sub [dict get $L cell] leakage_power] {
                    set w [lamx::libparse::attr $lg when]
                    if {![lamx::env::evalfn $e [lamx::fig::whenvals $c $w]]} continue
                    lappend lk "$w [format %.3g [expr {[lamx::libparse::attr $lg value]*[dict get $L pu]/1e-9}]]"
                }
                lappend S "| $k | $data | [lindex $cols 0] | [lindex $cols 1] | $cap | [join $lk {; }] |"
            }
        }
    }
    join $S \n
}
# lamx::fig::whenvals: a `when` of a leakage group (a product of inputs) as a dict input -> 0/1
proc lamx::fig::whenvals {c w} {
    set d {}
    foreach i [dict get [lamx::env::read_func $c] inputs] {
        set lits [split [string map {( "" ) "" " " ""} $w] &]
        if {"!$i" in $lits} { dict set d $i 0 } elseif {$i in $lits} { dict set d $i 1 } else { error "leakage when '$w' of $c does not set $i" }
    }
    return $d
}
# tristate_limits: per three-state output, the load at which its largest transition (slowest input slew within the
# inputs' max_transition, any arc) reaches the library's max_transition at each corner, against its declared
# max_capacitance, which must be below; and the most negative enable delay, where one is
proc lamx::fig::tristate_limits {} {
    set S {}
    foreach c [lamx::reg::cells logic] {
        set ts [lamx::reg::get $c three_state]
        if {![dict size $ts]} continue
        set func [lamx::env::read_func $c]
        dict for {o e} $ts {
            set mc [lamx::env::max_cap $func $o]
            set reach {}; set neg {}
            foreach k [corners] {
                set L [lib $k $c]; set tu [expr {[dict get $L tu]/1e-9}]; set cu [expr {[dict get $L cu]/1e-12}]
                set lim [lamx::libparse::attr [pin $L $o] max_transition]
                if {$lim eq ""} { error "$c $o: no max_transition in lib/ at $k" }
                set best {}
                foreach tg [timings $L $o *] {
                    set rp [lamx::libparse::attr $tg related_pin]
                    set smax [expr {[lamx::env::max_tr $func $rp] / $tu}]
                    foreach t {rise_transition fall_transition} {
                        set tab [lindex [lamx::ds::sub $tg $t] 0]
                        # a disable group's transitions are the scalar 0 (no edge of the cell's own)
                        if {$tab eq "" || [lindex [dict get $tab args] 0] eq "scalar"} continue
                        set i2 [lindex [lamx::libparse::cattr $tab index_2] 0]
                        if {$i2 eq ""} { set i2 [lindex [dict get $L tpl [lindex [dict get $tab args] 0]] 1] } else { set i2 [lamx::libparse::nums $i2] }
                        # bisection on the load (60 steps) for transition = lim at the slowest slew, where it gets there
                        set lo [lindex $i2 0]; set hi [lindex $i2 end]
                        if {[interp $L $tab $smax $hi] < $lim} continue
                        for {set n 0} {$n < 60} {incr n} { set m [expr {($lo+$hi)/2}]; if {[interp $L $tab $smax $m] < $lim} { set lo $m } else { set hi $m } }
                        if {$best eq "" || $hi < [lindex $best 0]} { set best [list $hi $rp $t] }
                    }
                    if {[string match three_state_enable [lamx::libparse::attr $tg timing_type]]} {
                        foreach t {cell_rise cell_fall} {
                            set tab [lindex [lamx::ds::sub $tg $t] 0]; if {$tab eq ""} continue
                            set i1 [lamx::libparse::nums [lindex [lamx::libparse::cattr $tab index_1] 0]]
                            set i2 [lamx::libparse::nums [lindex [lamx::libparse::cattr $tab index_2] 0]]
                            if {![llength $i1]} { lassign [dict get $L tpl [lindex [dict get $tab args] 0]] i1 i2 }
                            foreach r [lamx::libparse::cattr $tab values] x $i1 {
                                foreach v [lamx::libparse::nums $r] y $i2 {
                                    if {$v < 0 && ($neg eq "" || $v < [lindex $neg 0])} { set neg [list $v $k $rp $x $y $t] }
                                }
                            }
                        }
                    }
                }
                if {$best eq ""} { lappend reach "not within the tables at $k"; continue }
                set at [expr {[lindex $best 0]*$cu*1000}]
                if {$at <= 1000*$mc} { error "$c $o: transition reaches max_transition at $at fF ($k), not above max_capacitance [expr {1000*$mc}] fF" }
                lappend reach [format "%.1f fF at %s (%s from %s)" $at $k [lindex $best 2] [lindex $best 1]]
            }
            lappend S "$c: $o reaches the library's max_transition with its inputs at their max_transition at [join $reach {, }];\
                it declares max_capacitance [format %g [expr {1000*$mc}]] fF, below."
            if {$neg ne ""} {
                lassign $neg v k rp x y t
                lappend S [format "%s: an enable can have a negative delay: %s %s at %s, %s edge %g ns, load %g fF: %.3f ns (%s moves before %s reaches 50 %%)." \
                    $c $rp $t $k $rp [expr {$x*[dict get [lib $k $c] tu]/1e-9}] [expr {$y*[dict get [lib $k $c] cu]/1e-15}] [expr {$v*[dict get [lib $k $c] tu]/1e-9}] $o $rp]
            } else { lappend S "$c: no enable delay of lib/ is negative." }
        }
    }
    join $S \n
}

# pull: the disable bench's pull (lamx_env ts_pull, ts_frac) against each three-state cell: its current against the
# largest leakage current of an undriven state in lib/ (at least 1000x: the bench's own requirement), and its RC
# for the full ts_frac move at the smallest and largest load index against the disable entries there (slew 0.1 ns)
proc lamx::fig::pull {} {
    set R $lamx::env::ts_pull; set F $lamx::env::ts_frac; set s [lindex $lamx::cmp::slews 0]
    set S {}
    foreach c [lamx::reg::cells logic] {
        set ts [lamx::reg::get $c three_state]
        if {![dict size $ts]} continue
        dict for {o e} $ts {
            set cur {}; set rc {}
            foreach k [corners] {
                set L [lib $k $c]; set V [lamx::env::corner $k vdd]
                set lk 0.0
                foreach lg [lamx::ds::sub [dict get $L cell] leakage_power] {
                    if {![lamx::env::evalfn $e [whenvals $c [lamx::libparse::attr $lg when]]]} continue
                    set lk [expr {max($lk, [lamx::libparse::attr $lg value]*[dict get $L pu])}]
                }
                set ip [expr {$V/$R}]; set il [expr {$lk/$V}]
                if {$ip < 1000*$il} { error "pull: $c at $k: the pull's [expr {$ip*1e6}] uA is not 1000x the undriven leakage current [expr {$il*1e9}] nA" }
                lappend cur [format "%.1f uA against %.2g nA at %s" [expr {$ip*1e6}] [expr {$il*1e9}] $k]
            }
            set k [k0]; set L [lib $k $c]; set tu [expr {[dict get $L tu]/1e-9}]; set cu [expr {[dict get $L cu]/1e-12}]
            set tg [lindex [timings $L $o three_state_disable] 0]
            set tab [lindex [lamx::ds::sub $tg cell_fall] 0]
            set i2 [lamx::libparse::cattr $tab index_2]
            set i2 [expr {$i2 ne "" ? [lamx::libparse::nums [lindex $i2 0]] : [lindex [dict get $L tpl [lindex [dict get $tab args] 0]] 1]}]
            foreach ld [list [lindex $i2 0] [lindex $i2 end]] {
                set t [expr {-log(1 - $F) * $R * $ld * $cu * 1e-12 * 1e9}]
                set en [expr {$tu * [interp $L $tab [expr {$s/$tu}] $ld]}]
                lappend rc [format "%.3f ns at %g fF (the 1->%s entry there: %.3f ns)" $t [expr {$ld*$cu*1000}] $o $en]
            }
            lappend S "$c: the pull's current, VDD / [format %g [expr {$R/1e3}]] kohm, is [join $cur {, }] (the largest leakage of an\
                undriven state in lib/ over VDD); its RC for the full [format %g [expr {100*$F}]] % move,\
                ln(1/(1-[format %g $F])) x R x C, is [join $rc {; }] ([k0], pin slew [format %g $s] ns)."
        }
    }
    join $S \n
}
# kit_disable: the disable entries of each three-state cell's hd peers at both comparison loads (the kit's Liberty
# of the first corner; pin slew 0.1 ns): how the kit times a disable
proc lamx::fig::kit_disable {} {
    variable root
    set ::lamx::cmp::tmpdir [file join $root build figures]; file mkdir $::lamx::cmp::tmpdir
    set k [k0]; set s [lindex $lamx::cmp::slews 0]; set S {}
    foreach c [lamx::reg::cells logic] {
        if {![dict size [lamx::reg::get $c three_state]]} continue
        set p [lamx::reg::get $c peer]
        if {![dict exists $p hd]} continue
        foreach g [dict get $p hd] { foreach {kc map} $g {
            set libf [lamx::cmp::kitfile hd lib $k]
            set cg [lamx::cmp::libcell $libf $kc]
            set fh [open $libf]; set head [read $fh 20000]; close $fh
            set L [dict create cell $cg tpl {} tu 1e-9 cu 1e-12]
            if {![regexp {time_unit\s*:\s*"1ns"} $head] || ![regexp {capacitive_load_unit\s*\(\s*1(\.0*)?\s*,\s*"?pf"?\s*\)} $head]} { error "kit_disable: $libf units not ns / pF" }
            set v {}
            foreach pg [lamx::ds::sub $cg pin] {
                foreach tg [lamx::ds::sub $pg timing] {
                    if {[lamx::libparse::attr $tg timing_type] ne "three_state_disable"} continue
                    foreach t {cell_fall cell_rise} {
                        set tab [lindex [lamx::ds::sub $tg $t] 0]; if {$tab eq ""} continue
                        lappend v [join [lmap ld $lamx::cmp::loads { format %.3f [interp $L $tab $s $ld] }] " / "]
                    }
                }
            }
            if {[llength $v]} { lappend S "$kc ($k, the kit's Liberty): disable cell_fall, cell_rise at [join [lmap ld $lamx::cmp::loads { format %g [expr {1000*$ld}] }] { / }] fF: [join $v {; }] ns." }
        } }
    }
    join $S \n
}

# cells: the README's table of the library: every cell of the registry, its function (.func), its width in sites
# (lib/lamx.lef as committed), what it declares about itself, and its limits
proc lamx::fig::cells {} {
    variable src
    set fh [open [file join $src lib lamx.lef]]; set lef [read $fh]; close $fh
    set S [list "| cell | function | sites | what it is | declared limits |" "|---|---|---|---|---|"]
    foreach c [lamx::reg::cells] {
        if {![regexp "MACRO $c\n.*?SIZE (\\S+) BY (\\S+) ;" $lef -> w h]} { error "cells: no SIZE of $c in lib/lamx.lef" }
        set sites [expr {$w / $lamx::t::site_w}]
        if {abs($sites - round($sites)) > 1e-6} { error "cells: $c is $w um wide, not whole sites" }
        set d [lamx::reg::cell $c]
        set fn [join [lmap {o e} [dict get $d functions] {
            set t "$o = $e"
            if {[dict exists $d three_state $o]} { append t " (high impedance while [dict get $d three_state $o])" }
            set t }] ", "]
        if {$fn eq ""} { set fn "-- ([dict get $d kind])" }
        set lim [concat [lmap {o v} [dict get $d max_capacitance] { format "%s max_capacitance %g pF" $o $v }] \
                        [lmap {i v} [dict get $d max_transition] { format "%s max_transition %g ns" $i $v }]]
        # a Liberty "|" (or) inside a table cell is written \|
        set fn [string map [list | \\|] $fn]
        lappend S "| $c | $fn | [expr {round($sites)}] | [dict get $d description] | [expr {[llength $lim] ? [join $lim {; }] : {--}}] |"
    }
    join $S \n
}

# ---- documents ---------------------------------------------------------------------------------------------------
# lamx::fig::render: text t with every block rewritten; errors on an unknown or unclosed block
proc lamx::fig::render {t} {
    set out {}; set in ""
    foreach l [split $t \n] {
        if {$in eq ""} {
            lappend out $l
            if {[regexp {^<!-- BEGIN fig (\S+) -->$} $l -> in]} {
                if {[info procs ::lamx::fig::$in] eq ""} { error "unknown figure block '$in'" }
                lappend out [$in]
            }
        } elseif {[regexp {^<!-- END fig (\S+) -->$} $l -> e]} {
            if {$e ne $in} { error "block '$in' closed by END '$e'" }
            lappend out $l; set in ""
        }
    }
    if {$in ne ""} { error "block '$in' not closed" }
    join $out \n
}
# lamx::fig::docs: README.md and the docs/*.md files with a block
proc lamx::fig::docs {} {
    variable root
    lmap f [concat [file join $root README.md] [lsort [glob [file join $root docs *.md]]]] {
        set fh [open $f]; set t [read $fh]; close $fh
        if {![regexp -line {^<!-- BEGIN fig } $t]} continue; set f
    }
}
proc lamx::fig::main {argv} {
    set check [expr {[lsearch $argv --check] >= 0}]
    set files [lsearch -all -inline -not $argv --check]
    if {![llength $files]} { set files [docs] }
    set rc 0
    foreach f $files {
        set fh [open $f]; set t [read $fh]; close $fh
        if {[catch {render $t} n]} { puts stderr "figures: $f: $n"; return 2 }
        if {$n eq $t} { puts "figures: $f: up to date"; continue }
        if {$check} {
            set a [split $t \n]; set b [split $n \n]
            for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
                if {[lindex $a $i] ne [lindex $b $i]} { puts "figures: $f line [expr {$i+1}]: committed '[lindex $a $i]', sources give '[lindex $b $i]'"; break }
            }
            set rc 1
        } else {
            set tmp $f.tmp; set fh [open $tmp w]; puts -nonewline $fh $n; close $fh; file rename -force $tmp $f
            puts "figures: $f: written"
        }
    }
    return $rc
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} { exit [lamx::fig::main $argv] }
