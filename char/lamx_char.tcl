# lamx_char.tcl -- NLDM characterisation of one cell at one corner with ngspice (batch).
# usage: tclsh lamx_char.tcl CELL CORNER NETLIST OUTDIR [SEEDS|-]     (called by char.sh; seeds: lamx::char::seedfile)
#
# Bench (see char/README.md): the switching input is driven by a real library cell (lamx::env::drive,
# the weakest inverter, its extracted netlist) whose input is an ideal ramp of drv_slew; the pin slew is
# set to the table index by a capacitor on the driver's output (the rest of the net's fanout), iterated
# (at most drv_iter ngspice runs after a run 0 of the references and pin-capacitance copies, which gives the
# first capacitor) until the 20-80 % time measured at the cell pin equals the index.  Where
# even no capacitor gives a slower pin edge than the index, the entry is taken there (the fastest edge
# the driver gives).  Static inputs are held by the output of lamx::env::hold.  Every table point and
# edge, each pin-capacitance copy, each reference capacitor and each leakage state is a separate copy of
# the bench in ONE deck simulated by ONE transient, so each iteration is one ngspice run.  Each copy has
# one edge, at t0; the pin starts at the level before it.
source [file join [file dirname [info script]] lamx_env.tcl]

namespace eval lamx::char {}

# all 0/1 assignments of a list of names -> list of dicts (first name = most significant)
proc lamx::char::states {names} { lamx::reg::states $names }
proc lamx::char::when {vals} {
    set t {}
    foreach n [lsort [dict keys $vals]] { set v [dict get $vals $n]; lappend t [expr {$v ? $n : "!$n"}] }
    join $t &
}
proc lamx::char::sdfcond {vals} {
    set t {}
    foreach n [lsort [dict keys $vals]] { set v [dict get $vals $n]; lappend t "$n == 1'b$v" }
    join $t " && "
}

# all events: {pin side sw ?tri?} for every input and side state that makes an output switch (sw: output ->
# timing_sense, the output driven before and after) or be enabled or disabled (tri: output -> {en r|f v V}, en the
# pin edge that drives it, V the value it is driven to; only for outputs with a three_state expression)
proc lamx::char::events {func} {
    set ins [dict get $func inputs]; set outs [dict get $func outputs]; set fns [dict get $func functions]
    set events {}
    foreach p $ins {
        set others [lsearch -all -inline -exact -not $ins $p]
        foreach side [states $others] {
            set sw {}; set tri {}
            foreach o $outs {
                set s0 [dict merge $side [list $p 0]]; set s1 [dict merge $side [list $p 1]]
                set e0 [lamx::env::driven $func $o $s0]; set e1 [lamx::env::driven $func $o $s1]
                if {$e0 && $e1} {
                    set f0 [lamx::env::evalfn [dict get $fns $o] $s0]
                    set f1 [lamx::env::evalfn [dict get $fns $o] $s1]
                    if {$f0 != $f1} { dict set sw $o [expr {$f1 > $f0 ? "positive_unate" : "negative_unate"}] }
                } elseif {$e0 != $e1} {
                    dict set tri $o [dict create en [expr {$e1 ? "r" : "f"}] v [lamx::env::evalfn [dict get $fns $o] [expr {$e1 ? $s1 : $s0}]]]
                }
            }
            if {[dict size $sw] == 0 && [dict size $tri] == 0} continue
            set e [dict create pin $p side $side sw $sw]
            if {[dict size $tri]} { dict set e tri $tri }
            lappend events $e
        }
    }
    return $events
}
# Build the copy list (one edge each: edge r = the pin rises).  Kinds: t timing point, c pin capacitance,
# l leakage state, ref the driver alone on a reference capacitor.  A timing point of a three-state output has
# `ts enable` (the edge drives the output) or `ts disable` (the edge lets it go); sense is then the Liberty
# timing_sense of that arc (positive_unate: the pin's rising edge).  A leakage state in which an output is
# undriven has two copies, `hz 0` and `hz 1` (that output held at VGND / VDD).  Returns list of copy dicts.
proc lamx::char::copies {func slews loads} {
    set cp {}
    set ev 0
    foreach e [events $func] {
        dict for {o sense} [dict get $e sw] {
            foreach s $slews si [iota [llength $slews]] {
                foreach l $loads li [iota [llength $loads]] {
                    foreach edge {r f} {
                        lappend cp [dict merge $e [dict create kind t ev $ev out $o sense $sense si $si li $li slew $s load $l edge $edge]]
                    }
                }
            }
        }
        if {[dict exists $e tri]} {
            dict for {o t} [dict get $e tri] {
                set en [dict get $t en]
                foreach s $slews si [iota [llength $slews]] {
                    foreach l $loads li [iota [llength $loads]] {
                        foreach {ts edge} [list enable $en disable [expr {$en eq "r" ? "f" : "r"}]] {
                            lappend cp [dict merge $e [dict create kind t ev $ev out $o sense [expr {$edge eq "r" ? "positive_unate" : "negative_unate"}] \
                                si $si li $li slew $s load $l edge $edge ts $ts]]
                        }
                    }
                }
            }
        }
        foreach cl $lamx::env::pincap_load {
            foreach cx $lamx::env::cap_extra { foreach edge {r f} { lappend cp [dict merge $e [dict create kind c ev $ev edge $edge cx $cx cl $cl]] } }
        }
        incr ev
    }
    foreach st [states [dict get $func inputs]] {
        set hz 0
        foreach o [dict get $func outputs] { if {![lamx::env::driven $func $o $st]} { set hz 1 } }
        if {$hz} {
            foreach h {0 1} { lappend cp [dict create kind l state $st hz $h] }
        } else { lappend cp [dict create kind l state $st] }
    }
    foreach cx $lamx::env::cap_extra {
        foreach cr $lamx::env::cap_refs { foreach edge {r f} { lappend cp [dict create kind ref load $cr edge $edge cx $cx] } }
    }
    return [mark_twins $func $cp]
}
# Two timing copies of one event, pin edge and slew that put the same load on every output are the same circuit
# (an event switching two outputs, measured at the load index equal to side_load): the later one gets `twin K`
# (K the first) and is measured on K's circuit (lamx::char::measlines), not simulated again.  Cells with a
# three-state output keep every copy (their copies differ in more than the loads).
proc lamx::char::mark_twins {func cp} {
    if {[dict size [dict get $func three_state]]} { return $cp }
    set seen {}; set r {}; set k 0
    foreach c $cp {
        if {[dict get $c kind] eq "t"} {
            set key [list [dict get $c pin] [dict get $c side] [dict get $c edge] [dict get $c si] \
                [lmap o [dict get $func outputs] { expr {$o eq [dict get $c out] ? [dict get $c load] : $lamx::env::side_load} }]]
            if {[dict exists $seen $key]} { dict set c twin [dict get $seen $key] } else { dict set seen $key $k }
        }
        lappend r $c; incr k
    }
    return $r
}
# the copy indices of idx that are not twins (those simulated on their own circuit)
proc lamx::char::untwinned {cps idx} { lmap k $idx { if {[dict exists [lindex $cps $k] twin]} continue; set k } }
# copy index -> the indices of its twins (lamx::char::mark_twins)
proc lamx::char::twins {cps} {
    set t {}; set k 0
    foreach c $cps { if {[dict exists $c twin]} { dict lappend t [dict get $c twin] $k }; incr k }
    return $t
}
# the input states of a t or c copy before and after its edge: {pre post}
proc lamx::char::prepost {c} {
    set up [expr {[dict get $c edge] eq "r"}]
    list [dict merge [dict get $c side] [list [dict get $c pin] [expr {!$up}]]] [dict merge [dict get $c side] [list [dict get $c pin] $up]]
}
# what output o of a t or c copy does: both (driven before and after), enable, disable, idle (undriven
# throughout); and its value before and after (where driven, else {})
proc lamx::char::outrole {func c o} {
    lassign [prepost $c] pre post
    set d0 [lamx::env::driven $func $o $pre]; set d1 [lamx::env::driven $func $o $post]
    set f [dict get $func functions $o]
    set v0 [expr {$d0 ? [lamx::env::evalfn $f $pre] : {}}]; set v1 [expr {$d1 ? [lamx::env::evalfn $f $post] : {}}]
    set role [expr {$d0 && $d1 ? "both" : $d1 ? "enable" : $d0 ? "disable" : "idle"}]
    list $role $v0 $v1
}
# measurement lookup (ngspice lower-cases names)
proc lamx::char::r {res nm} {
    set n [string tolower $nm]
    if {![dict exists $res $n]} { error "measurement $nm missing" }
    dict get $res $n
}
proc lamx::char::rx {res nm} { dict exists $res [string tolower $nm] }
proc lamx::char::iota {n} { set r {}; for {set i 0} {$i < $n} {incr i} { lappend r $i }; return $r }

# A one-input one-output library cell used in the bench (driver, holder): dict kind cell name file pins in out
proc lamx::char::benchcell {v dir} {
    set hf [lamx::env::read_func $v]
    if {[llength [dict get $hf inputs]] != 1 || [llength [dict get $hf outputs]] != 1} { error "bench cell $v is not a one-input one-output cell" }
    set hn [lamx::env::prep_netlist $v [lamx::env::netlist_of $v] [file join $dir benchcell_$v]]
    dict create kind cell name $v file [dict get $hn file] pins [dict get $hn pins] \
        in [dict get $hf inputs] out [dict get $hf outputs]
}
# How static inputs are held (lamx::env::hold): dict kind r R ohm, or a benchcell
proc lamx::char::holder {dir} {
    lassign $lamx::env::hold kind v
    switch -- $kind {
        r    { return [dict create kind r R $v] }
        cell { return [benchcell $v $dir] }
        default { error "lamx::env::hold: unknown kind '$kind' (r|cell)" }
    }
}
# pF load of output o in a pin-capacitance copy of load kind cl (an element of lamx::env::pincap_load)
proc lamx::char::capload {func o cl} {
    switch -- $cl {
        max_capacitance { return [lamx::env::max_cap $func $o] }
        min_load        { return [lindex $lamx::env::loads 0] }
        default         { error "pincap_load: unknown load '$cl' (max_capacitance|min_load)" }
    }
}
# the instance line of holder h: input tied to the rail opposite to value val, output on node out, supply vddh
proc lamx::char::holdline {h name val out} { cellline $h $name [expr {$val ? 0 : "vddh"}] $out }
# the instance line of bench cell h: input on node in, output on node out, supply vddh
proc lamx::char::cellline {h name in out} {
    set conn {}
    foreach pn [dict get $h pins] {
        if {$pn eq [dict get $h in]} { lappend conn $in
        } elseif {$pn eq [dict get $h out]} { lappend conn $out
        } elseif {$pn in {VGND VNB}} { lappend conn 0
        } elseif {$pn in {VPWR VPB}} { lappend conn vddh
        } else { error "holder pin $pn is not its input, output or a supply" }
    }
    return "$name [join $conn] [dict get $h name]"
}

# the checks of copy c (index k) on its measurements res (supply V): "" or why it fails.  Every output driven after
# the edge ends within settle*VDD of a rail; an enabled output started within settle*VDD of its initial rail; a
# disabled output was held within ts_frac/2*VDD of its rail against the pull, and (the measured one) moved ts_frac*VDD
proc lamx::char::copycheck {func c k res V} {
    if {[dict get $c kind] ni {t c}} { return "" }
    foreach o [dict get $func outputs] {
        set role both
        if {[dict exists $func three_state $o]} { lassign [outrole $func $c $o] role v0 v1 }
        # an output driven after the edge ends at a rail; an undriven one is not checked
        if {$role in {both enable}} {
            set v [r $res ve_${k}_$o]
            if {min($v, $V-$v) > $lamx::env::settle*$V} {
                return "output not settled at the end of the window: ve_${k}_$o = $v V (copy $k: $c); lengthen win"
            }
        }
        if {$role eq "enable"} {
            set h [r $res hz_${k}_$o]; set rail [expr {$v1 ? 0 : $V}]
            if {abs($h - $rail) > $lamx::env::settle*$V} { return "$o of copy $k ($c) starts at $h V, not at its initial condition $rail V" }
        }
        if {$role eq "disable"} {
            set h [r $res hz_${k}_$o]; set rail [expr {$v0 ? $V : 0}]
            if {abs($h - $rail) > $lamx::env::ts_frac/2*$V} {
                return "$o of copy $k ($c) is held at $h V against the [format %.6g $lamx::env::ts_pull] ohm pull, more than ts_frac/2 of VDD from its rail: the pull is too strong for this cell"
            }
            if {[dict get $c kind] eq "t" && $o eq [dict get $c out] && ![rx $res d_$k]} {
                return "$o of copy $k ($c) did not move [expr {100*$lamx::env::ts_frac}] % of VDD within the window after it was disabled; lengthen win"
            }
        }
    }
    return ""
}

# capacitance (F) whose reference delay equals delay d: linear between the bracketing references
proc lamx::char::match {refs d what} {
    set refs [lsort -real -index 1 $refs]
    for {set i 1} {$i < [llength $refs]} {incr i} {
        lassign [lindex $refs [expr {$i-1}]] d0 c0
        lassign [lindex $refs $i] d1 c1
        if {$d1 <= $d0} { error "reference delays not increasing with C ($d0 s at $c0 F, $d1 s at $c1 F)" }
        if {$d >= $d0 && $d <= $d1} { return [expr {$c0 + ($d-$d0)*($c1-$c0)/($d1-$d0)}] }
    }
    error "pin capacitance of $what: driver delay [format %.4g $d] s outside the references ([format %.4g [lindex $refs 0 0]]..[format %.4g [lindex $refs end 0]] s); extend lamx::env::cap_refs"
}

# pwl of the driver's input for a pin edge (r: the pin rises, so the driver's input falls) starting at t, ramp rr (s)
proc lamx::char::drvpwl {edge V t rr} {
    if {$edge eq "r"} { return [format "pwl(0 %.6g %.6g %.6g %.6g 0)" $V $t $V [expr {$t+$rr}]] }
    return [format "pwl(0 0 %.6g 0 %.6g %.6g)" $t [expr {$t+$rr}] $V]
}
proc lamx::char::dir {up} { expr {$up ? "rise" : "fall"} }

# Write the deck.  cext: dict copyidx -> capacitor (F) on the driver output of a timing copy.
# hold, drv: from lamx::char::holder / benchcell.  only: the copy indices to simulate (all if empty; a copy's
# index, and so its node and measurement names, stay the same whichever others are in the deck); name: the deck's
# file name in dir.  Returns deck path.
proc lamx::char::deck {dir cell corner net func cps cext hold drv {only {}} {name bench.sp}} {
    set V [lamx::env::corner $corner vdd]
    set win [lamx::env::window $corner]
    set t0 $lamx::env::t0; set stop [expr {$t0 + $win}]
    set R $lamx::env::r_drv
    set ins [dict get $func inputs]; set outs [dict get $func outputs]; set fns [dict get $func functions]
    set lo [expr {$lamx::env::slew_lo*$V}]; set hi [expr {$lamx::env::slew_hi*$V}]; set mid [expr {$lamx::env::dly_th*$V}]
    # the driver's input ramp, 0-100 % (s)
    set rr [expr {$lamx::env::drv_slew*1e-9/($lamx::env::slew_hi-$lamx::env::slew_lo)}]
    set d {}
    lappend d "* lamx characterisation bench: $cell corner $corner (generated by lamx_char.tcl)"
    lappend d ".lib $lamx::env::kit_lib [lamx::env::corner $corner section]"
    lappend d ".include [dict get $net file]"
    # bench cells (driver, holder) other than the cell itself, each included once; their supply is vddh
    set inc {}
    foreach h [list $drv $hold] {
        if {[dict get $h kind] eq "cell" && [dict get $h name] ne $cell && [dict get $h name] ni $inc} {
            lappend d ".include [dict get $h file]"; lappend inc [dict get $h name]
        }
    }
    lappend d "Vddh vddh 0 $V"
    lappend d ".temp [lamx::env::corner $corner temp]"
    lappend d ".options $lamx::env::spopts"
    set save {}
    set m {}
    set ic {}
    set twins [twins $cps]
    set k -1
    foreach c $cps {
        incr k
        # a twin is measured on the circuit of its copy (below)
        if {[dict exists $c twin]} continue
        if {[llength $only] && $k ni $only} continue
        set kind [dict get $c kind]
        lappend d "* copy $k: $c"
        if {$kind eq "ref"} {
            set up [expr {[dict get $c edge] eq "r"}]
            lappend d "Vs_ref_$k s_ref_$k 0 [drvpwl [dict get $c edge] $V $t0 $rr]"
            lappend d [cellline $drv Xd_ref_$k s_ref_$k n_ref_$k]
            lappend d [format "Cref_%d n_ref_%d 0 %.6gp" $k $k [expr {[dict get $c load] + [dict get $c cx]}]]
            lappend m ".meas tran rd_$k trig v(s_ref_$k) val=$mid td=$t0 [dir [expr {!$up}]]=1 targ v(n_ref_$k) val=$mid td=$t0 [dir $up]=1"
            set a [expr {$up ? $lo : $hi}]; set b [expr {$up ? $hi : $lo}]
            lappend m ".meas tran rs_$k trig v(n_ref_$k) val=$a td=$t0 [dir $up]=1 targ v(n_ref_$k) val=$b td=$t0 [dir $up]=1"
            continue
        }
        lappend d "Vdd_$k vdd_$k 0 $V"
        lappend save "i(Vdd_$k)"
        if {$kind eq "l"} { set vals [dict get $c state] } else { set vals [dict get $c side] }
        foreach q $ins {
            if {$kind ne "l" && $q eq [dict get $c pin]} {
                lappend d "Vs_${q}_$k s_${q}_$k 0 [drvpwl [dict get $c edge] $V $t0 $rr]"
                lappend d [cellline $drv Xd_${q}_$k s_${q}_$k r_${q}_$k]
                if {$kind eq "t" && [dict get $cext $k] > 0} { lappend d [format "Cx_%s_%d r_%s_%d 0 %.6g" $q $k $q $k [dict get $cext $k]] }
                if {$kind eq "c" && [dict get $c cx] > 0} { lappend d [format "Cx_%s_%d r_%s_%d 0 %.6gp" $q $k $q $k [dict get $c cx]] }
            } elseif {$kind ne "l" && [dict get $hold kind] eq "cell"} {
                lappend d [holdline $hold Xh_${q}_$k [dict get $vals $q] r_${q}_$k]
            } else {
                lappend d "Vs_${q}_$k s_${q}_$k 0 [expr {[dict get $vals $q] ? $V : 0}]"
                lappend d "Rd_${q}_$k s_${q}_$k r_${q}_$k [expr {$kind ne "l" ? [dict get $hold R] : $R}]"
            }
            lappend d "Vi_${q}_$k r_${q}_$k p_${q}_$k 0"
            lappend save "v(p_${q}_$k)" "i(Vi_${q}_$k)"
        }
        # a three-state output: the cell pin z_O_k reaches the bench net o_O_k through a 0 V source (its current)
        set conn {}
        foreach pn [dict get $net pins] {
            if {$pn in $ins} { lappend conn p_${pn}_$k
            } elseif {$pn in $outs} { lappend conn [expr {[dict exists $func three_state $pn] ? "z_${pn}_$k" : "o_${pn}_$k"}]
            } elseif {$pn in {VGND VNB}} { lappend conn 0
            } elseif {$pn in {VPWR VPB}} { lappend conn vdd_$k
            } else { error "netlist pin $pn of $cell is not in the .func nor a supply" }
        }
        lappend d "X_$k [join $conn] $cell"
        foreach o $outs {
            set cl $lamx::env::side_load
            if {$kind eq "t" && $o eq [dict get $c out]} { set cl [dict get $c load] }
            if {$kind eq "c"} { set cl [capload $func $o [dict get $c cl]] }
            lappend d [format "Cl_%s_%d o_%s_%d 0 %.6gp" $o $k $o $k $cl]
            lappend save "v(o_${o}_$k)"
            if {![dict exists $func three_state $o]} continue
            lappend d "Vz_${o}_$k z_${o}_$k o_${o}_$k 0"
            if {$kind eq "l"} {
                # undriven in this state: held through r_drv at VGND (hz 0) or VDD (hz 1)
                if {![lamx::env::driven $func $o $vals]} {
                    lappend d "Vh_${o}_$k h_${o}_$k 0 [expr {[dict get $c hz] ? $V : 0}]" "Rh_${o}_$k h_${o}_$k o_${o}_$k $R"
                    lappend m ".meas tran lkz_${k}_$o avg i(Vh_${o}_$k) from=[expr {($t0+$stop)/2}] to=$stop"
                }
                continue
            }
            lassign [outrole $func $c $o] role v0 v1
            switch -- $role {
                enable  { lappend ic "v(o_${o}_$k)=[expr {$v1 ? 0 : $V}]" }
                idle    { lappend ic "v(o_${o}_$k)=[expr {$lamx::env::ts_idle * $V}]" }
                disable {
                    lappend d "Rp_${o}_$k o_${o}_$k [expr {$v0 ? 0 : "vddh"}] [format %.6g $lamx::env::ts_pull]"
                    lappend m ".meas tran qz_${k}_$o integ i(Vz_${o}_$k) from=$t0 to=$stop"
                }
            }
            # the output's level at the start of the driver's ramp (the enable's start rail, the disable's held level)
            if {$role in {enable disable}} { lappend m ".meas tran hz_${k}_$o find v(o_${o}_$k) at=$t0" }
        }
        if {$kind eq "l"} {
            lappend m ".meas tran lkv_$k avg i(Vdd_$k) from=[expr {($t0+$stop)/2}] to=$stop"
            foreach q $ins { lappend m ".meas tran lkp_${k}_$q avg i(Vi_${q}_$k) from=[expr {($t0+$stop)/2}] to=$stop" }
            continue
        }
        # the measurements of this copy, and of every copy that is the same circuit (its twins), on its nodes
        foreach j [concat $k [expr {[dict exists $twins $k] ? [dict get $twins $k] : {}}]] {
            lappend m {*}[measlines $func [lindex $cps $j] $j $k $V $stop]
        }
    }
    # breakpoint comb: forces time points every comb_step after the edge
    set pw "0 0"; set v 0
    set n [expr {int(round($lamx::env::comb_span/$lamx::env::comb_step))}]
    for {set i 1} {$i <= $n} {incr i} {
        set v [expr {$v ? 0 : 1}]
        append pw [format " %.6g %dm" [expr {$t0 + $i*$lamx::env::comb_step}] $v]
    }
    lappend d "Vcomb comb 0 pwl($pw)" "Rcomb comb 0 1k"
    foreach x $ic { lappend d ".ic $x" }
    lappend d ".tran 1p $stop 0 $lamx::env::tmax"
    lappend d ".save [join $save]"
    set d [concat $d $m]
    lappend d ".end"
    set f [file join $dir $name]
    set fh [open $f w]; puts $fh [join $d \n]; close $fh
    return $f
}

# transistors (kit device instances) in a prepared netlist file
proc lamx::char::ndevices {file} {
    set fh [open $file]; set t [read $fh]; close $fh
    llength [regexp -all -inline -line -nocase {^\s*[xm]\S*\s.*\msky130_fd_pr__} $t]
}
# transistors copy c puts in a deck: ncell (the cell), nbench (one driver or holder); every input of a timing or
# pin-capacitance copy has one (its driver, or its holder when the holder is a cell), a reference copy its driver
proc lamx::char::copy_devices {c ncell nbench nin hold} {
    switch -- [dict get $c kind] {
        ref { return $nbench }
        l   { return $ncell }
        default { return [expr {$ncell + $nbench * ([dict get $hold kind] eq "cell" ? $nin : 1)}] }
    }
}
# Simulate copies idx (indices into cps) and return their measurements (a twin's with its copy's).  The copies go into as few decks of
# near-equal size as keep each deck within lamx::env::deck_devices transistors (ngspice holds a model copy per
# transistor, ~0.7 MB each with the kit's models), run one after another; one deck (bench.sp) when they fit.
proc lamx::char::simulate {dir cell corner net func cps cext hold drv idx} {
    # a twin rides on its copy: that copy is simulated instead
    set idx [lsort -integer -unique [lmap k $idx { set c [lindex $cps $k]; expr {[dict exists $c twin] ? [dict get $c twin] : $k} }]]
    set ncell [ndevices [dict get $net file]]
    set nbench [ndevices [dict get $drv file]]
    set nin [llength [dict get $func inputs]]
    set w {}; set tot 0
    foreach k $idx { set n [copy_devices [lindex $cps $k] $ncell $nbench $nin $hold]; lappend w $n; incr tot $n }
    set nd [expr {max(1, ($tot + $lamx::env::deck_devices - 1) / $lamx::env::deck_devices)}]
    set res {}; set acc 0; set part {}; set j 0
    foreach k $idx n $w {
        lappend part $k; incr acc $n
        # close deck j once its share of the total is reached (the last takes the rest)
        if {$j < $nd - 1 && $acc >= ($j + 1) * double($tot) / $nd} {
            set res [dict merge $res [lamx::env::meas [lamx::env::ngspice $dir [deck $dir $cell $corner $net $func $cps $cext $hold $drv $part bench_$j.sp]]]]
            set part {}; incr j
        }
    }
    set name [expr {$nd == 1 ? "bench.sp" : "bench_$j.sp"}]
    variable nspice; incr nspice $nd
    set res [dict merge $res [lamx::env::meas [lamx::env::ngspice $dir [deck $dir $cell $corner $net $func $cps $cext $hold $drv $part $name]]]]
    return $res
}

# the .meas lines of timing or pin-capacitance copy c: measurement names carry index k, nodes the index n of the
# copy whose circuit is simulated (n = k, or the copy c is a twin of: lamx::char::twins)
proc lamx::char::measlines {func c k n V stop} {
    set t0 $lamx::env::t0
    set lo [expr {$lamx::env::slew_lo*$V}]; set hi [expr {$lamx::env::slew_hi*$V}]; set mid [expr {$lamx::env::dly_th*$V}]
    set ins [dict get $func inputs]; set outs [dict get $func outputs]
    set kind [dict get $c kind]
    set m {}
    set p [dict get $c pin]; set pn p_${p}_$n
    set up [expr {[dict get $c edge] eq "r"}]
    set a [expr {$up ? $lo : $hi}]; set b [expr {$up ? $hi : $lo}]
    lappend m ".meas tran s_$k trig v($pn) val=$a td=$t0 [dir $up]=1 targ v($pn) val=$b td=$t0 [dir $up]=1"
    foreach q $ins { lappend m ".meas tran qp_${k}_$q integ i(Vi_${q}_$n) from=$t0 to=$stop" }
    lappend m ".meas tran qv_$k integ i(Vdd_$n) from=$t0 to=$stop"
    foreach o $outs { lappend m ".meas tran ve_${k}_$o find v(o_${o}_$n) at=[expr {$stop - 0.02e-9}]" }
    if {$kind eq "c"} {
        # driver delay, its input to the pin, matched on the references
        lappend m ".meas tran cd_$k trig v(s_${p}_$n) val=$mid td=$t0 [dir [expr {!$up}]]=1 targ v($pn) val=$mid td=$t0 [dir $up]=1"
    } else {
        set on o_[dict get $c out]_$n
        set ts [expr {[dict exists $c ts] ? [dict get $c ts] : ""}]
        if {$ts eq "disable"} {
            # pin 50 % to the output ts_frac*VDD away from the rail it was driven to
            set v0 [lindex [outrole $func $c [dict get $c out]] 1]
            set th [expr {$v0 ? (1-$lamx::env::ts_frac)*$V : $lamx::env::ts_frac*$V}]
            lappend m ".meas tran d_$k trig v($pn) val=$mid td=$t0 [dir $up]=1 targ v($on) val=$th td=$t0 [dir [expr {!$v0}]]=1"
            return $m
        }
        if {$ts eq "enable"} { set oup [lindex [outrole $func $c [dict get $c out]] 2] } else {
            set oup [expr {$up == ([dict get $c sense] eq "positive_unate")}] }
        set a [expr {$oup ? $lo : $hi}]; set b [expr {$oup ? $hi : $lo}]
        lappend m ".meas tran d_$k trig v($pn) val=$mid td=$t0 [dir $up]=1 targ v($on) val=$mid td=$t0 [dir $oup]=1"
        lappend m ".meas tran tt_$k trig v($on) val=$a td=$t0 [dir $oup]=1 targ v($on) val=$b td=$t0 [dir $oup]=1"
    }
    return $m
}

# pin capacitances from the pin-capacitance copies (kind c) and the reference copies (kind ref) of measurements
# res: the driver delay (and pin slew, lamx::env::cap_match) matched on the references, the largest over side
# states, loads and extra capacitors, per pin and edge (F); the total charge into the pin / VDD (F) for reports;
# every match for reports.  Returns {pincap pincharge capdetail}, pincap and pincharge dicts pin -> {r C f C}.
proc lamx::char::pincaps {cell func cps res V} {
    set refs {}; set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "ref"} {
            dict lappend refs d|[dict get $c edge]|[dict get $c cx] [list [r $res rd_$k] [expr {[dict get $c load]*1e-12}]]
            dict lappend refs s|[dict get $c edge]|[dict get $c cx] [list [r $res rs_$k] [expr {[dict get $c load]*1e-12}]]
        }
        incr k
    }
    set pincap {}; set pincharge {}; set capdetail {}
    foreach q [dict get $func inputs] { dict set pincap $q {r 0 f 0}; dict set pincharge $q {r 0 f 0} }
    set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "c"} {
            set p [dict get $c pin]; set e [dict get $c edge]
            # the largest of the matches named in lamx::env::cap_match (delay: 50 %-50 % driver delay, slew: 20-80 % pin slew)
            set cm 0.0
            foreach mk $lamx::env::cap_match {
                switch -- $mk {
                    delay { set v [match [dict get $refs d|$e|[dict get $c cx]] [r $res cd_$k] "$cell $p edge $e delay (copy $k)"] }
                    slew  { set v [match [dict get $refs s|$e|[dict get $c cx]] [r $res s_$k] "$cell $p edge $e slew (copy $k)"] }
                    default { error "lamx::env::cap_match: unknown '$mk' (delay|slew)" }
                }
                set cm [expr {max($cm, $v)}]
                lappend capdetail [list $p $e [dict get $c cx] [dict get $c cl] $mk [when [dict get $c side]] [expr {$v*1e12}]]
            }
            dict set pincap $p $e [expr {max([dict get $pincap $p $e], $cm)}]
            set q [expr {abs([r $res qp_${k}_$p])/$V}]
            dict set pincharge $p $e [expr {max([dict get $pincharge $p $e], $q)}]
        }
        incr k
    }
    list $pincap $pincharge $capdetail
}

# Seeds (warm start): the driver-output capacitor (F) each timing copy converged at, from an earlier run of the same
# cell and corner (char/seeds/<cell>__<corner>.txt, copied from OUTDIR/seeds.txt by `make lib`).  A seed only sets
# where a copy's iteration starts; the convergence check is the same, so a stale seed costs runs, never accuracy.
# the committed seed file of a cell and corner (it may not exist)
proc lamx::char::seedfile {cell corner} { file join $lamx::env::root char seeds ${cell}__$corner.txt }
# the seed key of timing copy c: what sets its circuit and pin edge -> {pin side out edge slew_ns load_pF ts}
proc lamx::char::seedkey {c} {
    set side [dict get $c side]
    list [dict get $c pin] [expr {[dict size $side] ? [when $side] : "-"}] [dict get $c out] [dict get $c edge] \
        [dict get $c slew] [dict get $c load] [expr {[dict exists $c ts] ? [dict get $c ts] : "-"}]
}
# read seed file f -> dict key -> capacitor (F); a line that is not a key of 7 words and a capacitor >= 0 is an error
proc lamx::char::readseeds {f} {
    set fh [open $f]; set lines [split [read $fh] \n]; close $fh
    set seeds {}; set n 0
    foreach ln $lines {
        incr n
        if {[string trim $ln] eq "" || [string index [string trim $ln] 0] eq "#"} continue
        if {[catch {llength $ln} w] || $w != 8 || ![string is double -strict [lindex $ln end]] || [lindex $ln end] < 0} {
            error "seed file $f line $n: not 'pin side out edge slew load ts capacitor_F (>= 0)': $ln"
        }
        dict set seeds [lrange $ln 0 end-1] [lindex $ln end]
    }
    return $seeds
}
# write seed file f: the capacitor (F) each timing copy of cps (twins excluded: they take their copy's) was last
# simulated with, from dict conv copyidx -> capacitor
proc lamx::char::writeseeds {f cell corner cps conv} {
    set fh [open $f w]
    puts $fh "# lamx_char seeds $cell $corner: driver-output capacitor (F) of each timing copy in the run that gave its entry"
    puts $fh "# pin side out edge slew_ns load_pF ts capacitor_F   (only where an iteration starts: char/README.md)"
    set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "t" && ![dict exists $c twin]} { puts $fh [format "%s %.6g" [seedkey $c] [dict get $conv $k]] }
        incr k
    }
    close $fh
}
# start timing copies tcopies of cps from seeds (lamx::char::readseeds; cext: dict copyidx -> capacitor, run 0's
# estimate); a twin takes its copy's capacitor; copies without a seed keep the estimate.  Returns {cext nseeded}
proc lamx::char::applyseeds {seeds cps tcopies cext} {
    set n 0
    foreach k $tcopies {
        set c [lindex $cps $k]
        if {[dict exists $c twin]} { dict set cext $k [dict get $cext [dict get $c twin]]; continue }
        set key [seedkey $c]
        if {[dict exists $seeds $key]} { dict set cext $k [dict get $seeds $key]; incr n }
    }
    list $cext $n
}

# Run the characterisation; returns the result dict (also written to OUTDIR/result.tcl).
# opts: slews loads func (override); seeds: a seed file, or "" for none (run 0's estimate for every copy)
proc lamx::char::run {cell corner netlist outdir args} {
    set o [dict merge [dict create slews $lamx::env::slews loads $lamx::env::loads func {} seeds {}] $args]
    set slews [dict get $o slews]; set loads [dict get $o loads]
    set func [dict get $o func]
    if {$func eq {}} { set func [lamx::env::read_func $cell] }
    set outdir [file normalize $outdir]; file mkdir $outdir
    set net [lamx::env::prep_netlist $cell $netlist $outdir]
    set cps [copies $func $slews $loads]
    # the seeds are read first: a malformed file stops the run before any simulation
    if {[dict get $o seeds] ne ""} { set seeds [readseeds [dict get $o seeds]] }
    set hold [holder $outdir]
    set drv [benchcell $lamx::env::drive $outdir]
    set V [lamx::env::corner $corner vdd]
    set ins [dict get $func inputs]; set outs [dict get $func outputs]
    # capacitor on the driver output of every timing copy: none at first (the driver's fastest edge)
    set cext {}; set hist {}
    set k 0; set tcopies {}; set others {}
    foreach c $cps { if {[dict get $c kind] eq "t"} { dict set cext $k 0.0; lappend tcopies $k } else { lappend others $k }; incr k }
    set t_start [clock milliseconds]
    variable nspice 0
    # run 0 simulates every copy but the timing ones: the references give the capacitor that sets the driver's own
    # slew to each index, the pin-capacitance copies the pin's load; a timing copy's first capacitor is their
    # difference (none where the pin alone already slows the driver's edge past the index)
    set res [simulate $outdir $cell $corner $net $func $cps $cext $hold $drv $others]
    set runs 1; set ok 0; set todo $tcopies
    set pc0 [lindex [pincaps $cell $func $cps $res $V] 0]
    set rslew {}; set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "ref" && [dict get $c cx] == 0} { dict lappend rslew [dict get $c edge] [list [r $res rs_$k] [expr {[dict get $c load]*1e-12}]] }
        incr k
    }
    foreach k $tcopies {
        set c [lindex $cps $k]; set e [dict get $c edge]
        if {![catch {match [dict get $rslew $e] [expr {[dict get $c slew]*1e-9}] -} Cs]} {
            dict set cext $k [expr {max($Cs - [dict get $pc0 [dict get $c pin] $e], 0.0)}]
        }
    }
    # warm start: a copy with a seed starts from it instead of the estimate
    set nseeded 0
    if {[dict get $o seeds] ne ""} {
        lassign [applyseeds $seeds $cps $tcopies $cext] cext nseeded
        puts "  $cell $corner: $nseeded of [llength [untwinned $cps $tcopies]] timing copies start from the seeds of [dict get $o seeds]"
    }
    # the capacitor each timing copy was last simulated with (the seeds this run writes)
    set conv {}
    # each run simulates the timing copies whose pin slew is off its index (the first: all); while any is off by
    # more than the tolerance, the next run takes those off by more than a fifth of it (the others keep the
    # measurements of the run that brought them there)
    set copyruns [llength $others]
    # every timing copy's capacitor and pin slew per run (report only: how the iteration went)
    set ilog [open [file join $outdir iterations.txt] w]
    puts $ilog "# run copy capacitor_F pin_slew_s index_s"
    while {$runs <= $lamx::env::drv_iter} {
        set nsim [llength [untwinned $cps $todo]]; incr copyruns $nsim
        set ran $todo
        set res [dict merge $res [simulate $outdir $cell $corner $net $func $cps $cext $hold $drv $todo]]
        incr runs
        set ok 1; set worst 0.0; set floored 0; set todo {}
        set k 0
        foreach c $cps {
            if {[dict get $c kind] eq "t"} {
                set S [expr {[dict get $c slew]*1e-9}]
                if {![rx $res s_$k]} { error "measurement s_$k missing (copy $k: $c), see the bench*.out of $outdir" }
                set s [r $res s_$k]; set C [dict get $cext $k]
                dict set conv $k $C
                set err [expr {abs($s-$S)}]
                if {$k in $ran} { puts $ilog [format "%d %d %.6g %.6g %.6g" $runs $k $C $s $S] }
                if {$C == 0 && $s > $S} {
                    # no capacitor and still slower than the index: the entry is taken at the driver's fastest edge
                    incr floored
                } else {
                    set worst [expr {max($worst, $err/$S)}]
                    if {$err > max($lamx::env::drv_tol*$S, $lamx::env::drv_tolabs)} { set ok 0 }
                    if {$err > 0.2*$lamx::env::drv_tol*$S} {
                        lappend todo $k
                        # secant on (capacitor, pin slew); first step: the capacitor that moves the driver's own
                        # reference slew from s to S (its slope, drv_slope, outside the references)
                        set e [dict get $c edge]
                        if {[dict exists $hist $k]} {
                            lassign [dict get $hist $k] C0 s0
                            set Cn [expr {abs($s-$s0) > 1e-15 ? $C + ($S-$s)*($C-$C0)/($s-$s0) : $C + ($S-$s)/$lamx::env::drv_slope}]
                        } elseif {![catch {expr {[match [dict get $rslew $e] $S -] - [match [dict get $rslew $e] $s -]}} dC]} {
                            set Cn [expr {$C + $dC}]
                        } else { set Cn [expr {$C + ($S-$s)/$lamx::env::drv_slope}] }
                        dict set hist $k [list $C $s]
                        dict set cext $k [expr {max($Cn, 0.0)}]
                    }
                }
            }
            incr k
        }
        # a twin keeps its copy's capacitor (the same circuit and measurements give the same step anyway)
        foreach k $todo { set c [lindex $cps $k]; if {[dict exists $c twin]} { dict set cext $k [dict get $cext [dict get $c twin]] } }
        puts [format "  %s %s run %d (%d copies): worst pin-slew error %.2f %%, %d edge(s) at the driver's fastest (%.0f s)" $cell $corner $runs $nsim [expr {100*$worst}] $floored [expr {([clock milliseconds]-$t_start)/1000.0}]]
        if {$ok} break
    }
    close $ilog
    if {!$ok} { error "pin slew did not converge within $lamx::env::drv_iter ngspice runs after run 0 (worst [format %.2f [expr {100*$worst}]] %)" }
    set t_sim [expr {([clock milliseconds]-$t_start)/1000.0}]
    # ---- settling and three-state checks of every copy ----
    set k 0
    foreach c $cps {
        set why [copycheck $func $c $k $res $V]
        if {$why ne ""} { error $why }
        incr k
    }
    # ---- leakage per state ----
    set leak {}; set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "l"} {
            set st [dict get $c state]
            set p [expr {-$V*[r $res lkv_$k]}]
            foreach q $ins { if {[dict get $st $q]} { set p [expr {$p + $V*[r $res lkp_${k}_$q]}] } }
            # an undriven output's holder (at VGND or VDD) counts as one more source; the larger copy is the state's
            foreach o $outs { if {[rx $res lkz_${k}_$o]} { set p [expr {$p - [dict get $c hz]*$V*[r $res lkz_${k}_$o]}] } }
            set w [when $st]
            if {![dict exists $leak $w] || $p > [dict get $leak $w]} { dict set leak $w $p }
        }
        incr k
    }
    # ---- pin capacitance: driver delay matched on the references; total charge / VDD kept for reports ----
    lassign [pincaps $cell $func $cps $res $V] pincap pincharge capdetail
    # ---- timing and energy tables ----
    set win [lamx::env::window $corner]
    set arcs {}; set tsarcs {}; set tspower {}
    set k 0
    foreach c $cps {
        if {[dict get $c kind] eq "t"} {
            set p [dict get $c pin]; set side [dict get $c side]; set out [dict get $c out]; set edge [dict get $c edge]
            set ts [expr {[dict exists $c ts] ? [dict get $c ts] : ""}]
            set si [dict get $c si]; set li [dict get $c li]
            # the outputs the event switches, enables or disables share its energy
            set nsw [expr {[dict size [dict get $c sw]] + ([dict exists $c tri] ? [dict size [dict get $c tri]] : 0)}]
            # energy of the edge: from VPWR and into every input that ends high, less leakage over the window
            set st [dict merge $side [list $p [expr {$edge eq "r"}]]]
            set E [expr {-$V*[r $res qv_$k]}]
            foreach q $ins { if {[dict get $st $q]} { set E [expr {$E + $V*[r $res qp_${k}_$q]}] } }
            set E [expr {$E - [dict get $leak [when $st]]*$win}]
            # an output disabled from high: what the cell passed on to the bench's pull (VPWR -> output -> pull
            # resistor, until it let go) is the bench's, not the cell's
            foreach oo $outs {
                if {![dict exists $func three_state $oo]} continue
                lassign [outrole $func $c $oo] role v0 v1
                if {$role eq "disable" && $v0} { set E [expr {$E - $V*[r $res qz_${k}_$oo]}] }
            }
            # what STA counts as net switching energy: rising outputs' loads and a rising input's rise_capacitance;
            # an output rises when the cell drives it high after the edge and it was low or undriven before
            set crise 0.0
            foreach oo $outs {
                if {[dict exists $func three_state $oo]} {
                    lassign [outrole $func $c $oo] role v0 v1
                    set rises [expr {($role eq "enable" && $v1) || ($role eq "both" && $v1 && !$v0)}]
                } else {
                    set fb [lamx::env::evalfn [dict get $func functions $oo] [dict merge $side [list $p [expr {$edge ne "r"}]]]]
                    set fa [lamx::env::evalfn [dict get $func functions $oo] $st]
                    set rises [expr {$fa > $fb}]
                }
                if {$rises} { set crise [expr {$crise + 1e-12*($oo eq $out ? [dict get $c load] : $lamx::env::side_load)}] }
            }
            if {$edge eq "r"} { set crise [expr {$crise + [dict get $pincap $p r]}] }
            set Eint [expr {($E - $V*$V*$crise)/$nsw}]
            if {$ts ne ""} {
                # three-state arc: Liberty's rise is Z->1 (enable) and 0->Z (disable), fall is Z->0 and 1->Z
                lassign [outrole $func $c $out] role v0 v1
                set v [expr {$ts eq "enable" ? $v1 : $v0}]
                set orise [expr {$ts eq "enable" ? $v : !$v}]
                set key "$p|[when $side]|$out|$ts"
                if {![dict exists $tsarcs $key]} {
                    dict set tsarcs $key [dict create pin $p out $out type $ts sense [dict get $c sense] \
                        when [when $side] sdf_cond [sdfcond $side] side $side value $v tables {}]
                }
                dict set tsarcs $key tables [expr {$orise ? "cell_rise" : "cell_fall"}] $si $li [expr {[r $res d_$k]*1e9}]
                if {$ts eq "enable"} { dict set tsarcs $key tables [expr {$orise ? "rise_transition" : "fall_transition"}] $si $li [expr {[r $res tt_$k]*1e9}] }
                dict set tsarcs $key tables [expr {$edge eq "r" ? "pin_slew_rise" : "pin_slew_fall"}] $si $li [expr {[r $res s_$k]*1e9}]
                # internal energy of the pin's edges in this side state (enable and disable in one group)
                set pkey "$p|[when $side]|$out"
                if {![dict exists $tspower $pkey]} { dict set tspower $pkey [dict create pin $p out $out when [when $side] side $side tables {}] }
                dict set tspower $pkey tables [expr {$orise ? "rise_power" : "fall_power"}] $si $li [expr {$Eint*1e12}]
                dict set tspower $pkey tables [expr {$orise ? "rise_energy_total" : "fall_energy_total"}] $si $li [expr {$E*1e12}]
                incr k
                continue
            }
            set key "$p|[when $side]|$out"
            if {![dict exists $arcs $key]} {
                dict set arcs $key [dict create pin $p out $out sense [dict get $c sense] \
                    when [when $side] sdf_cond [sdfcond $side] side $side tables {}]
            }
            set pos [expr {[dict get $c sense] eq "positive_unate"}]
            set orise [expr {($edge eq "r") == $pos}]
            dict set arcs $key tables [expr {$orise ? "rise_power" : "fall_power"}] $si $li [expr {$Eint*1e12}]
            # total energy of the event (pJ, all outputs, nothing subtracted): for reports only
            dict set arcs $key tables [expr {$orise ? "rise_energy_total" : "fall_energy_total"}] $si $li [expr {$E*1e12}]
            # timing (ns)
            dict set arcs $key tables [expr {$orise ? "cell_rise" : "cell_fall"}] $si $li [expr {[r $res d_$k]*1e9}]
            dict set arcs $key tables [expr {$orise ? "rise_transition" : "fall_transition"}] $si $li [expr {[r $res tt_$k]*1e9}]
            # the pin slew reached and the driver-output capacitor (reports; the slew differs from the index where floored)
            dict set arcs $key tables [expr {$edge eq "r" ? "pin_slew_rise" : "pin_slew_fall"}] $si $li [expr {[r $res s_$k]*1e9}]
        }
        incr k
    }
    # leakage in nW, capacitances in pF
    set leaknw {}
    dict for {w p} $leak { dict set leaknw $w [expr {$p*1e9}] }
    set capd {}; set chgd {}
    dict for {q rf} $pincap { dict set capd $q [list [expr {[dict get $rf r]*1e12}] [expr {[dict get $rf f]*1e12}]] }
    dict for {q rf} $pincharge { dict set chgd $q [list [expr {[dict get $rf r]*1e12}] [expr {[dict get $rf f]*1e12}]] }
    set ntr 0; foreach c $cps { if {[dict get $c kind] eq "t"} { incr ntr } }
    set result [dict create cell $cell corner $corner netlist [file normalize $netlist] \
        netnotes [dict get $net notes] inputs $ins outputs $outs functions [dict get $func functions] \
        slews $slews loads $loads arcs [dict values $arcs] leakage $leaknw pincap $capd pincharge $chgd pincap_detail $capdetail floored $floored \
        runs $runs ngspice_runs $nspice copyruns $copyruns seeded $nseeded copies [llength $cps] timing_points $ntr sim_seconds $t_sim \
        worst_slew_err $worst vdd $V hold $lamx::env::hold pincap_load $lamx::env::pincap_load drive $lamx::env::drive cap_extra $lamx::env::cap_extra cap_match $lamx::env::cap_match \
        drv_slew $lamx::env::drv_slew max_capacitance [concat {*}[lmap o $outs {list $o [lamx::env::max_cap $func $o]}]] \
        three_state [dict get $func three_state] tsarcs [dict values $tsarcs] tspower [dict values $tspower] \
        ts_pull $lamx::env::ts_pull ts_frac $lamx::env::ts_frac ts_idle $lamx::env::ts_idle]
    writeseeds [file join $outdir seeds.txt] $cell $corner $cps $conv
    set fh [open [file join $outdir result.tcl] w]
    puts $fh "# lamx_char result: $cell $corner ([clock format [clock seconds] -gmt 1])"
    puts $fh [list set result $result]
    close $fh
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "lamx_char.tcl"} {
    if {[llength $argv] ni {4 5}} { puts stderr "usage: lamx_char.tcl CELL CORNER NETLIST OUTDIR \[SEEDS|-\]"; exit 2 }
    lassign $argv cell corner netlist outdir seeds
    # seeds: the file given (- for none), else the committed one of this cell and corner where it exists
    if {[llength $argv] == 4} { set seeds [lamx::char::seedfile $cell $corner]; if {![file exists $seeds]} { set seeds - } }
    if {$seeds eq "-"} { set seeds "" }
    if {[catch {lamx::char::run $cell $corner $netlist $outdir seeds $seeds} r]} {
        puts stderr "lamx_char FAIL $cell $corner: $r"; exit 1
    }
    puts [format "lamx_char DONE %s %s: %d copies (%d timing points, %d from seeds), %d run(s) of the bench in %d ngspice run(s), %d simulated copies, %.1f s, worst pin-slew error %.2f %%, %d edge(s) at the driver's fastest" \
        $cell $corner [dict get $r copies] [dict get $r timing_points] [dict get $r seeded] [dict get $r runs] [dict get $r ngspice_runs] [dict get $r copyruns] [dict get $r sim_seconds] [expr {100*[dict get $r worst_slew_err]}] [dict get $r floored]]
}
