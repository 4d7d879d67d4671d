# arccheck.tcl -- re-simulate one timing arc of every logic cell with a bench written independently of
# lamx_char.tcl and compare it with the Liberty tables (delay AND transition).
# usage:
#   tclsh arccheck.tcl [-dir D] [-save F] CELL CORNER NETLIST [LIB ...]          one cell (t16)
#   tclsh arccheck.tcl [-dir D] [-save F] -cells {CELL NETLIST ...} CORNER [LIB ...]   (arccheck.sh)
#   tclsh arccheck.tcl -load F LIB [LIB ...]        compare a saved simulation with Liberty copies
#   tclsh arccheck.tcl -plan LIB                     print each cell's declared and default arc found in LIB
# CORNER `auto` = the corner whose libname is the first LIB's library name.  No LIB: build/lib/<libname>.lib.
# The arc of a cell: `set arccheck {pin P out O side {IN V ..} table cell_rise|cell_fall si I li J}` in
# cells/<cell>/<cell>.func (si/li: slew/load index positions, or `mid`), else the default: first input ->
# first output, the first side-input state (binary count, first input = MSB) in which that input switches
# the output, cell_rise, middle table point.  The timing group used is the one with that related_pin whose
# `when` is true in the side state.
# Bench: as the (first) Liberty declares it in its `@bench` header lines: the switching input through
# `drive ramp_r R`; side inputs `hold r R` (DC source through R) or `hold cell C` (inverter C's output, its
# input on the opposite rail, netlist from `@bench netlist C`); other outputs loaded with other_load_pf.
# Without @bench lines: lamx_env.tcl's r_drv for both and its side_load.
# Method: one deck for all cells; per cell NCAND copies, each driven by a different ideal-ramp duration
# through the same Thevenin resistance; every copy reports its pin slew, 50-50 delay and output 20-80
# transition.  The delay and transition at the Liberty slew index are interpolated linearly between the
# two copies whose pin slews bracket the index.  Fine fixed step (2 ps).
# Pass: |sim - lib| <= max(5 % of lib, 2 ps) for both the delay and the transition of every cell.
# With several LIBs (one simulation), every LIB gets a line `VERDICT PASS|FAIL LIB`.  Exit 1 on any fail.
source [file join [file dirname [info script]] lamx_env.tcl]
source [file join [file dirname [info script]] libparse.tcl]

namespace eval lamx::arcchk {
    variable rel 0.05
    variable abs 2e-12
    variable ncand 7
    variable spread 0.12   ;# candidate ramps span +-12 % around index/0.6
    variable step 2e-12
}

# the arc of a cell: its .func declaration, else the default (see the header)
proc lamx::arcchk::arc_of {cell {usedecl 1}} {
    set f [file join $lamx::env::root cells $cell $cell.func]
    set i [interp create -safe]
    set fh [open $f]; $i eval [read $fh]; close $fh
    set decl [expr {[$i eval {info exists arccheck}] ? [$i eval {set arccheck}] : ""}]
    interp delete $i
    set func [lamx::env::read_func $cell]
    set ins [dict get $func inputs]
    if {$decl ne "" && $usedecl} {
        set a [dict merge {side {} si mid li mid} $decl]
        foreach k {pin out table} { if {![dict exists $a $k]} { error "$f: arccheck declaration without '$k'" } }
        if {[dict get $a pin] ni $ins || [dict get $a out] ni [dict get $func outputs]} { error "$f: arccheck pins not in the .func" }
        if {[lsort [concat [dict keys [dict get $a side]] [dict get $a pin]]] ne [lsort $ins]} { error "$f: arccheck side inputs must be every other input" }
        return [dict set a source ".func"]
    }
    set pin [lindex $ins 0]; set out [lindex [dict get $func outputs] 0]
    set others [lrange $ins 1 end]; set n [llength $others]
    for {set s 0} {$s < (1 << $n)} {incr s} {
        set side {}; set j 0
        foreach q $others { dict set side $q [expr {($s >> ($n-1-$j)) & 1}]; incr j }
        set e [dict get $func functions $out]
        if {[lamx::env::evalfn $e [dict merge $side [list $pin 0]]] != [lamx::env::evalfn $e [dict merge $side [list $pin 1]]]} {
            return [dict create pin $pin out $out side $side table cell_rise si mid li mid source default]
        }
    }
    error "$cell: $pin never switches $out"
}

# Liberty figures of an arc: dict {sense when S L dlib tlib ttable si li} (times ns, load pF)
proc lamx::arcchk::libarc {libf cell a} {
    set lib [lindex [lamx::libparse::find [lamx::libparse::parse $libf] library] 0]
    if {$lib eq ""} { error "$libf: no library group" }
    set c [lindex [lamx::libparse::find [dict get $lib body] cell $cell] 0]
    if {$c eq ""} { error "cell $cell not in $libf" }
    set p [lindex [lamx::libparse::find [dict get $c body] pin [dict get $a out]] 0]
    if {$p eq ""} { error "pin [dict get $a out] of $cell not in $libf" }
    set table [dict get $a table]
    set ttable [dict get {cell_rise rise_transition cell_fall fall_transition} $table]
    set hits {}
    foreach tg [lamx::libparse::find [dict get $p body] timing] {
        if {[lamx::libparse::attr $tg related_pin] ne [dict get $a pin]} continue
        set when [lamx::libparse::attr $tg when]
        if {$when ne "" && ![lamx::env::evalfn $when [dict get $a side]]} continue
        lappend hits $tg
    }
    if {[llength $hits] != 1} { error "$cell: [llength $hits] timing groups [dict get $a pin]->[dict get $a out] for side state {[dict get $a side]} in $libf" }
    set tg [lindex $hits 0]
    set tab [lindex [lamx::libparse::find [dict get $tg body] $table] 0]
    set ttab [lindex [lamx::libparse::find [dict get $tg body] $ttable] 0]
    if {$tab eq "" || $ttab eq ""} { error "$cell: no $table/$ttable table" }
    set tmpl [lindex [lamx::libparse::find [dict get $lib body] lu_table_template [lindex [dict get $tab args] 0]] 0]
    set i1 [lamx::libparse::nums [lindex [lamx::libparse::cattr $tmpl index_1] 0]]
    set i2 [lamx::libparse::nums [lindex [lamx::libparse::cattr $tmpl index_2] 0]]
    set si [dict get $a si]; set li [dict get $a li]
    if {$si eq "mid"} { set si [expr {([llength $i1]-1)/2}] }
    if {$li eq "mid"} { set li [expr {([llength $i2]-1)/2}] }
    if {$si >= [llength $i1] || $li >= [llength $i2]} { error "$cell: table point ($si, $li) outside the index" }
    set v [lindex [lamx::libparse::nums [lindex [lamx::libparse::cattr $tab values] $si]] $li]
    set tv [lindex [lamx::libparse::nums [lindex [lamx::libparse::cattr $ttab values] $si]] $li]
    dict create sense [lamx::libparse::attr $tg timing_sense] when [lamx::libparse::attr $tg when] \
        S [lindex $i1 $si] L [lindex $i2 $li] dlib $v tlib $tv ttable $ttable si $si li $li
}
# the bench a Liberty declares in its header (`   @bench KEY = VALUE`, build/helpers/BENCH_HEADER.md):
# dict {drive {ramp_r R} hold {r R}|{cell C} side_load PF netlists {C path ..}}; a Liberty without
# @bench lines gets lamx_env's driver resistance for both and its side load (the pre-@bench libraries)
proc lamx::arcchk::bench {libf} {
    set fh [open $libf]; set t [read $fh]; close $fh
    set b [dict create drive [list ramp_r $lamx::env::r_drv] hold [list r $lamx::env::r_drv] side_load $lamx::env::side_load netlists {}]
    if {![regexp {/\*.*?\*/} $t head]} { return $b }
    foreach {- k v} [regexp -all -inline -line {^\s*@bench\s+(.+?)\s+=\s+(.*?)\s*$} $head] {
        switch -glob -- $k {
            drive { dict set b drive $v } hold { dict set b hold $v } other_load_pf { dict set b side_load $v }
            "netlist *" { dict set b netlists [lindex $k 1] [file join $lamx::env::root $v] }
        }
    }
    if {[lindex [dict get $b drive] 0] ne "ramp_r"} { error "$libf: @bench drive '[dict get $b drive]': arccheck drives through a resistor only (ramp_r R)" }
    if {[lindex [dict get $b hold] 0] ni {r cell}} { error "$libf: @bench hold '[dict get $b hold]' (r R | cell C)" }
    return $b
}
# a holder cell C (one input, one inverting output): prepared netlist dict + its input and output pin
proc lamx::arcchk::holder {b dir} {
    set c [lindex [dict get $b hold] 1]
    set f [lamx::env::read_func $c]
    if {[llength [dict get $f inputs]] != 1 || [llength [dict get $f outputs]] != 1} { error "holder $c is not a one-input one-output cell" }
    set i [lindex [dict get $f inputs] 0]; set o [lindex [dict get $f outputs] 0]
    set e [dict get $f functions $o]
    if {[lamx::env::evalfn $e [list $i 0]] != 1 || [lamx::env::evalfn $e [list $i 1]] != 0} { error "holder $c is no inverter" }
    set nl [expr {[dict exists $b netlists $c] ? [dict get $b netlists $c] : [file join $lamx::env::root build $c ext $c.spice]}]
    if {![file exists $nl]} { error "holder netlist $nl missing" }
    dict create cell $c in $i out $o source [file normalize $nl] net [lamx::env::prep_netlist $c $nl [file join $dir holder]]
}

# corner key whose libname is the library name of libf
proc lamx::arcchk::corner_of {libf} {
    set fh [open $libf]; set t [read $fh]; close $fh
    regsub -all {/\*.*?\*/} $t { } t
    if {![regexp {\mlibrary\s*\(\s*"?([^\s)"]+)} $t -> name]} { error "$libf: no library name" }
    dict for {k d} $lamx::env::corners { if {[dict get $d libname] eq $name} { return $k } }
    error "$libf: library $name is no corner of lamx_env.tcl"
}

# simulate every cell's arc in one deck; returns the saved-simulation dict
proc lamx::arcchk::simulate {corner pairs libf dir} {
    variable rel; variable abs; variable ncand; variable spread; variable step
    set V [lamx::env::corner $corner vdd]
    file mkdir $dir
    set lo [expr {0.2*$V}]; set hi [expr {0.8*$V}]; set md [expr {0.5*$V}]
    set t1 0.3e-9; set tstop 0
    set lines [list "* arccheck $corner" ".lib $lamx::env::kit_lib [lamx::env::corner $corner section]" \
        ".temp [lamx::env::corner $corner temp]" ".options klu method=gear reltol=1e-4" "VP vp 0 $V"]
    set bn [bench $libf]
    set rdrv [lindex [dict get $bn drive] 1]
    lassign [dict get $bn hold] hk hv
    set incl {}
    if {$hk eq "cell"} {
        set H [holder $bn $dir]
        lappend lines ".include [dict get $H net file]"; lappend incl [dict get $H cell]
    }
    set cells {}; set ci 0
    foreach {cell netlist} $pairs {
        set a [arc_of $cell]
        set la [libarc $libf $cell $a]
        dict with la {}
        set func [lamx::env::read_func $cell]
        set ins [dict get $func inputs]; set outs [dict get $func outputs]
        set pin [dict get $a pin]; set out [dict get $a out]; set side [dict get $a side]
        if {$cell in $incl} {
            if {[file normalize $netlist] ne [dict get $H source]} { error "$cell is the holder ([dict get $H source]) and a cell under test from $netlist" }
            set net [dict get $H net]
        } else {
            set net [lamx::env::prep_netlist $cell $netlist $dir]
            lappend lines ".include [dict get $net file]"; lappend incl $cell
        }
        # input edge: output edge of the table and the unateness give the input direction
        set orise [expr {[dict get $a table] eq "cell_rise"}]
        switch -- $sense {
            positive_unate { set irise $orise } negative_unate { set irise [expr {!$orise}] }
            default { error "$cell: timing_sense '$sense' of the arc (need positive_ or negative_unate)" }
        }
        set tstop [expr {max($tstop, $t1 + $S*1e-9/0.6*(1+$spread) + 3e-9 + 20*$L*1e-9)}]
        set v0 [expr {$irise ? 0 : $V}]; set v1 [expr {$irise ? $V : 0}]
        set ie [expr {$irise ? "rise" : "fall"}]; set oe [expr {$orise ? "rise" : "fall"}]
        for {set c 0} {$c < $ncand} {incr c} {
            set r [expr {$S*1e-9/0.6*(1 - $spread + 2*$spread*$c/($ncand-1))}]
            set x c${ci}k$c
            foreach q $ins {
                if {$q eq $pin} {
                    lappend lines "VS${x}$q s${x}$q 0 pwl(0 $v0 $t1 $v0 [expr {$t1+$r}] $v1)" "RS${x}$q s${x}$q n${x}$q $rdrv"
                } elseif {$hk eq "r"} {
                    lappend lines "VS${x}$q s${x}$q 0 [expr {[dict get $side $q] ? $V : 0}]" "RS${x}$q s${x}$q n${x}$q $hv"
                } else {
                    set hp {}
                    foreach p [dict get $H net pins] {
                        if {$p eq [dict get $H in]} { lappend hp [expr {[dict get $side $q] ? 0 : "vp"}] } elseif {$p eq [dict get $H out]} { lappend hp n${x}$q } else {
                            switch -- $p { VGND - VNB { lappend hp 0 } VPWR - VPB { lappend hp vp } default { error "holder pin $p?" } } }
                    }
                    lappend lines "XH${x}$q [join $hp] [dict get $H cell]"
                }
            }
            set pins {}
            foreach p [dict get $net pins] {
                switch -- $p { VGND - VNB { lappend pins 0 } VPWR - VPB { lappend pins vp } default { lappend pins n${x}$p } }
            }
            lappend lines "XC$x [join $pins] $cell"
            foreach o $outs { lappend lines "CO${x}$o n${x}$o 0 [expr {$o eq $out ? $L : [dict get $bn side_load]}]p" }
            set pn "v(n${x}$pin)"; set on "v(n${x}$out)"
            if {$irise} { lappend lines ".meas tran ps_$x trig $pn val=$lo rise=1 targ $pn val=$hi rise=1" } else {
                lappend lines ".meas tran ps_$x trig $pn val=$hi fall=1 targ $pn val=$lo fall=1" }
            lappend lines ".meas tran pd_$x trig $pn val=$md $ie=1 targ $on val=$md $oe=1"
            if {$orise} { lappend lines ".meas tran pt_$x trig $on val=$lo rise=1 targ $on val=$hi rise=1" } else {
                lappend lines ".meas tran pt_$x trig $on val=$hi fall=1 targ $on val=$lo fall=1" }
        }
        dict set cells $cell [dict merge [dict remove $a side] [list side $side when $when sense $sense table [dict get $a table] \
            ttable $ttable si $si li $li S $S L $L netlist [file normalize $netlist] ci $ci]]
        incr ci
    }
    lappend lines ".tran 1p $tstop 0 $step" ".end"
    set f [file join $dir arccheck.sp]
    set fh [open $f w]; puts $fh [join $lines \n]; close $fh
    set m [lamx::env::meas [lamx::env::ngspice $dir $f]]
    dict for {cell a} $cells {
        set ci [dict get $a ci]
        set pts {}
        for {set c 0} {$c < $ncand} {incr c} {
            foreach k [list ps_c${ci}k$c pd_c${ci}k$c pt_c${ci}k$c] { if {![dict exists $m $k]} { error "$cell: measurement $k missing (see $dir)" } }
            lappend pts [list [dict get $m ps_c${ci}k$c] [dict get $m pd_c${ci}k$c] [dict get $m pt_c${ci}k$c]]
        }
        set pts [lsort -real -index 0 $pts]
        set Ss [expr {[dict get $a S]*1e-9}]
        set got 0
        foreach p0 [lrange $pts 0 end-1] p1 [lrange $pts 1 end] {
            lassign $p0 s0 d0 t0; lassign $p1 s1 d1 t1x
            if {$s0 <= $Ss && $Ss <= $s1} {
                set x [expr {($Ss-$s0)/($s1-$s0)}]
                dict set cells $cell dsim [expr {$d0 + $x*($d1-$d0)}]
                dict set cells $cell tsim [expr {$t0 + $x*($t1x-$t0)}]
                set got 1; break
            }
        }
        if {!$got} { error "$cell: pin slews [lmap p $pts {lindex $p 0}] do not bracket the index $Ss s" }
    }
    dict create corner $corner rel $rel abs $abs bench [dict remove $bn netlists] cells $cells
}

# compare a simulation with one Liberty; prints one line per cell and quantity; returns 1 on any fail
proc lamx::arcchk::compare {sim libf tag} {
    set rel [dict get $sim rel]; set abs [dict get $sim abs]; set corner [dict get $sim corner]
    if {[corner_of $libf] ne $corner} { error "$libf is not a $corner Liberty" }
    if {[dict remove [bench $libf] netlists] ne [dict get $sim bench]} { error "$libf declares another bench than the simulated one ([dict get $sim bench])" }
    set fail 0
    dict for {cell a} [dict get $sim cells] {
        set la [libarc $libf $cell $a]
        if {[dict get $la when] ne [dict get $a when] || [dict get $la S] != [dict get $a S] || [dict get $la L] != [dict get $a L]} {
            error "$cell: the arc in $libf (when '[dict get $la when]', [dict get $la S] ns, [dict get $la L] pF) is not the simulated one"
        }
        foreach what [list [dict get $a table] [dict get $a ttable]] sv [list [dict get $a dsim] [dict get $a tsim]] \
                lib [list [expr {[dict get $la dlib]*1e-9}] [expr {[dict get $la tlib]*1e-9}]] {
            set lim [expr {max($rel*abs($lib), $abs)}]
            set ok [expr {abs($sv-$lib) <= $lim}]
            if {!$ok} { set fail 1 }
            puts [format "%s arccheck %s %s %s->%s when '%s' %s at slew %g ns, load %g pF: sim %.2f ps, Liberty %.2f ps, diff %.2f ps (limit %.2f ps)%s" \
                [expr {$ok ? "PASS" : "FAIL"}] $cell $corner [dict get $a pin] [dict get $a out] [dict get $a when] $what \
                [dict get $a S] [dict get $a L] [expr {$sv*1e12}] [expr {$lib*1e12}] [expr {($sv-$lib)*1e12}] [expr {$lim*1e12}] $tag]
        }
    }
    return $fail
}

# -plan LIB: every logic cell's declared arc and its default arc, resolved in LIB (no simulation)
proc lamx::arcchk::plan {libf} {
    foreach d [lsort [glob -directory [file join $lamx::env::root cells] -type d lamx__*]] {
        set cell [file tail $d]
        if {![llength [dict get [lamx::env::read_func $cell] outputs]]} continue
        foreach u {1 0} {
            set a [arc_of $cell $u]
            if {!$u && [dict get [arc_of $cell 1] source] eq "default"} continue
            set la [libarc $libf $cell $a]
            puts [format "arc %-18s %-8s %s->%s side {%s} when '%s' %s %s at (%g ns, %g pF): %s ns, %s %s ns" $cell [dict get $a source] \
                [dict get $a pin] [dict get $a out] [dict get $a side] [dict get $la when] [dict get $la sense] [dict get $a table] \
                [dict get $la S] [dict get $la L] [dict get $la dlib] [dict get $la ttable] [dict get $la tlib]]
        }
    }
    return 0
}

proc lamx::arcchk::main {argv} {
    set dir ""; set save ""; set load ""; set pairs {}; set plan 0
    while {[string match -* [lindex $argv 0]]} {
        set argv [lassign $argv o]
        if {$o eq "-plan"} { set plan 1; continue }
        set argv [lassign $argv v]
        switch -- $o { -dir { set dir $v } -save { set save $v } -load { set load $v } -cells { set pairs $v }
            default { error "unknown option $o" } }
    }
    if {$plan} { return [plan {*}$argv] }
    if {$load ne ""} {
        if {![llength $argv]} { error "-load needs at least one LIB" }
        set fh [open $load]; set sim [read $fh]; close $fh
        set libs $argv
    } else {
        if {![llength $pairs]} { set argv [lassign $argv cell corner netlist]; set pairs [list $cell $netlist] } else { set argv [lassign $argv corner] }
        if {$corner eq "" || ![llength $pairs] || [llength $pairs] % 2} { error "usage: see the header of arccheck.tcl" }
        set libs $argv
        if {$corner eq "auto"} { set corner [corner_of [lindex $libs 0]] }
        if {![llength $libs]} { set libs [list [file join $lamx::env::root build lib [lamx::env::corner $corner libname].lib]] }
        foreach l $libs { if {![file exists $l]} { error "$l missing" } }
        if {$dir eq ""} {
            set dir [file join $lamx::env::root build [expr {[llength $pairs] == 2 ? "[lindex $pairs 0]/arccheck_$corner" : "arccheck/$corner"}]]
        }
        set sim [simulate $corner $pairs [lindex $libs 0] [file normalize $dir]]
        if {$save ne ""} { set fh [open $save.tmp w]; puts $fh $sim; close $fh; file rename -force $save.tmp $save }
    }
    set bad 0
    foreach l $libs {
        set tag [expr {[llength $libs] > 1 ? " ([file tail $l])" : ""}]
        if {[catch {compare $sim $l $tag} f]} { puts "FAIL arccheck $l: $f"; set f 1 }
        if {$f} { set bad 1 }
        if {[llength $libs] > 1} { puts "VERDICT [expr {$f ? {FAIL} : {PASS}}] $l" }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "arccheck.tcl"} {
    if {[catch {lamx::arcchk::main $argv} bad]} { puts "FAIL arccheck: $bad"; exit 1 }
    exit $bad
}
