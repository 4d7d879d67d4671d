# compare_hd.tcl -- one of our cells beside its kit peers (the `peer` of its .func), reported, never a pass mark.
# usage: tclsh compare_hd.tcl CELL CORNER RESULT OUTDIR                       (compare_hd.sh)
# RESULT: our characterisation result (build/<cell>/char_<corner>/result.tcl): our figures are its entries at
# the comparison points (table points), so only the peers are simulated here.
# hd peers: each group of sky130_fd_sc_hd cells (wired to our pin names by the .func's pin map, sharing the
# inputs) is simulated on the SAME bench as the characterisation (lamx::char::run: same driver cell and
# holder, same pin-slew iteration, same loads, same energy and leakage definitions) from the kit's schematic
# netlists; its function comes from the kit's own Liberty.  hs peers (no netlist on this machine): read from
# the kit's hs Liberty of the same corner name where one exists -- area, leakage and delay interpolated at the
# same pin slew and loads.  Points: pin slew 0.1 ns, loads 0.003 and 0.012 pF (a subset of the table indices).
# Writes OUTDIR/compare.txt (text) and OUTDIR/compare.tcl (`set compare {...}`, read by docs/datasheet.tcl).
source [file join [file dirname [info script]] lamx_char.tcl]
source [file join [file dirname [info script]] lamx_report.tcl]
source [file join [file dirname [info script]] libparse.tcl]
source [file join $lamx::env::root template lamx_template.tcl]

namespace eval lamx::cmp {
    variable slews {0.1}
    variable loads {0.003 0.012}
    variable supplies {VGND VNB VPB VPWR}
}

proc lamx::cmp::slurp {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# the kit's hd and hs files (hs: the flow's sky130hs platform, Liberty and LEF only)
proc lamx::cmp::kitfile {lib what {corner ""}} {
    switch -- $lib/$what {
        hd/spice { return [file join $::env(HD_DIR) spice sky130_fd_sc_hd.spice] }
        hd/lef   { return [file join $::env(HD_DIR) lef sky130_fd_sc_hd.lef] }
        hd/lib   { return [file join $::env(HD_DIR) lib sky130_fd_sc_hd__$corner.lib] }
        hs/lib   { return [file join $::env(FLOW_HOME) platforms sky130hs lib sky130_fd_sc_hs__$corner.lib] }
    }
    error "no $what file for kit library $lib"
}

# the text of group `cell (NAME)` of a Liberty file, parsed (libparse statements of that one cell)
proc lamx::cmp::libcell {libf name} {
    variable libtext
    if {![info exists libtext($libf)]} { set libtext($libf) [slurp $libf] }
    set t $libtext($libf)
    if {![regexp -indices "\n\\s*cell\\s*\\(\\s*\"?$name\"?\\s*\\)\\s*\\x7b" $t m]} { error "cell $name not in $libf" }
    set i [lindex $m 0]; set depth 0; set n [string length $t]
    for {set j [string first "\{" $t $i]} {$j < $n} {incr j} {
        set ch [string index $t $j]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} break }
    }
    set tmp [file join $::lamx::cmp::tmpdir $name.lib]
    set fh [open $tmp w]; puts $fh "library (x) {[string range $t $i $j]\n}"; close $fh
    set lib [lindex [lamx::libparse::find [lamx::libparse::parse $tmp] library] 0]
    lindex [lamx::libparse::find [dict get $lib body] cell] 0
}
# function of output pin P of a parsed cell group, with the kit pin names mapped to ours (kit -> ours)
proc lamx::cmp::kitfunc {cell p map} {
    foreach pg [lamx::libparse::find [dict get $cell body] pin] {
        if {[lindex [dict get $pg args] 0] ne $p} continue
        set f [lamx::libparse::attr $pg function]
        if {$f eq ""} { error "kit pin $p has no function" }
        set r ""
        foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]} $f] {
            append r [expr {[dict exists $map $tok] ? [dict get $map $tok] : $tok}]
        }
        return $r
    }
    error "kit pin $p not found"
}

# three_state of output pin P of a parsed kit cell group in our pin names and our operators ({} when none): the
# kit writes the postfix complement (sky130_fd_sc_hd__einvp_1: "(TE')"), which becomes the prefix "!"
proc lamx::cmp::kitts {cell p map} {
    foreach pg [lamx::libparse::find [dict get $cell body] pin] {
        if {[lindex [dict get $pg args] 0] ne $p} continue
        set f [lamx::libparse::attr $pg three_state]
        if {$f eq ""} { return {} }
        regsub -all {([A-Za-z_][A-Za-z0-9_]*)'} $f {!\1} f
        if {[string first "'" $f] >= 0} { error "kit pin $p: three_state '$f' has a complement of a group (not converted)" }
        set r ""
        foreach tok [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*|[^A-Za-z_]} $f] {
            append r [expr {[dict exists $map $tok] ? [dict get $map $tok] : $tok}]
        }
        return $r
    }
    error "kit pin $p not found"
}

# an hd peer group as one subckt with our pin names: {file name func}
proc lamx::cmp::hd_group {cell k group dir corner} {
    variable supplies
    set our [lamx::env::read_func $cell]
    set src [kitfile hd spice]; set t [slurp $src]
    set libf [kitfile hd lib $corner]
    # functions do not change with the corner: any hd Liberty will do where none has our corner's name
    if {![file exists $libf]} { set libf [lindex [lsort [glob [file join $::env(HD_DIR) lib sky130_fd_sc_hd__*.lib]]] 0] }
    set name peer${k}__$cell
    set defs {}; set xs {}; set ins {}; set outs {}; set fns {}; set tss {}; set kits {}
    foreach {kc map} $group {
        if {![regexp -nocase "\n(\\.subckt $kc (\[^\n\]*)\n.*?\n\\.ends)" $t -> sub ports]} { error "$kc not in $src" }
        lappend defs "* $kc copied from $src for the comparison bench only" $sub
        lappend kits $kc
        # map: {ourpin kitpin ...}; kit -> ours for the function text
        set k2o {}; foreach {o kp} $map { dict set k2o $kp $o }
        set conn {}
        foreach p $ports {
            if {$p in $supplies} { lappend conn $p } elseif {[dict exists $k2o $p]} { lappend conn [dict get $k2o $p] } else { error "$kc pin $p not mapped in the peer of $cell" }
        }
        lappend xs "X$kc [join $conn] $kc"
        set kcell [libcell $libf $kc]
        foreach {o kp} $map {
            if {$o in [dict get $our inputs]} { if {$o ni $ins} { lappend ins $o } } else {
                lappend outs $o; dict set fns $o [kitfunc $kcell $kp $k2o]
                set ts [kitts $kcell $kp $k2o]
                if {$ts ne ""} { dict set tss $o $ts }
            }
        }
    }
    set ports [concat $ins $supplies $outs]
    set f [file join $dir $name.spice]
    set fh [open $f w]
    puts $fh [join [concat $defs [list ".subckt $name [join $ports]"] $xs [list ".ends"]] \n]
    close $fh
    list $f $name [dict create inputs $ins outputs $outs functions $fns three_state $tss] $kits
}

proc lamx::cmp::at {tab si li} { dict get $tab $si $li }

# summary figures of one result: figure -> value (ps, fJ, fF, nW)
proc lamx::cmp::summary {r} {
    set s {}
    set nj [llength [dict get $r loads]]
    for {set j 0} {$j < $nj} {incr j} {
        set L [lindex [dict get $r loads] $j]
        set sum 0.0; set n 0; set worst 0.0
        foreach a [dict get $r arcs] {
            foreach t {cell_rise cell_fall} {
                set v [at [dict get $a tables $t] 0 $j]
                set sum [expr {$sum + $v}]; incr n; set worst [expr {max($worst, $v)}]
            }
        }
        dict set s "delay worst arc @${L}pF (ps)" [expr {1000*$worst}]
        dict set s "delay average of all arcs @${L}pF (ps)" [expr {1000*$sum/$n}]
    }
    # total energy per input transition (fJ): drawn from VDD and the input drivers over one rise and one fall
    # of the input, halved, averaged over the events (input, side state); nothing subtracted.  An event that
    # switches several outputs has a copy per output, that output at the load and the others at side_load: the
    # event's energy is the mean over those copies
    for {set j 0} {$j < $nj} {incr j} {
        set ev {}
        foreach a [dict get $r arcs] {
            dict lappend ev "[dict get $a pin]|[dict get $a when]" [expr {[at [dict get $a tables rise_energy_total] 0 $j] + [at [dict get $a tables fall_energy_total] 0 $j]}]
        }
        set sum 0.0
        dict for {key vs} $ev { set sum [expr {$sum + [tcl::mathop::+ {*}$vs] / [llength $vs]}] }
        dict set s "total energy per input transition @[lindex [dict get $r loads] $j]pF (fJ)" [expr {1000*$sum/(2*[dict size $ev])}]
    }
    dict for {p c} [dict get $r pincap] { dict set s "input cap $p rise/fall max (fF)" [expr {1000*max([lindex $c 0],[lindex $c 1])}] }
    dict for {p c} [dict get $r pincharge] { dict set s "input charge/VDD $p rise/fall max (fF)" [expr {1000*max([lindex $c 0],[lindex $c 1])}] }
    set sum 0.0
    dict for {w v} [dict get $r leakage] { set sum [expr {$sum + $v}] }
    dict set s "leakage average (nW)" [expr {$sum/[dict size [dict get $r leakage]]}]
    return $s
}

# area (um2) of a kit cell from its LEF SIZE
proc lamx::cmp::lef_area {leff name} {
    set t [slurp $leff]
    if {![regexp "MACRO $name\\s.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)\\s*;" $t -> w h]} { error "no SIZE of $name in $leff" }
    expr {$w * $h}
}
# bilinear value of a Liberty table group at slew s (ns), load l (pF), clamped to its index range
proc lamx::cmp::tab {g s l} {
    set i1 [lamx::libparse::nums [lindex [lamx::libparse::cattr $g index_1] 0]]
    set i2 [lamx::libparse::nums [lindex [lamx::libparse::cattr $g index_2] 0]]
    set rows [lmap r [lamx::libparse::cattr $g values] {lamx::libparse::nums $r}]
    foreach x [list $s $l] xs [list $i1 $i2] v {i j} {
        set x [expr {min(max($x, [lindex $xs 0]), [lindex $xs end])}]
        set k 0
        while {$k < [llength $xs]-2 && $x > [lindex $xs [expr {$k+1}]]} { incr k }
        set $v $k; set w$v [expr {($x - [lindex $xs $k]) / double([lindex $xs [expr {$k+1}]] - [lindex $xs $k])}]
    }
    set a [lindex $rows $i $j]; set b [lindex $rows $i [expr {$j+1}]]
    set c [lindex $rows [expr {$i+1}] $j]; set d [lindex $rows [expr {$i+1}] [expr {$j+1}]]
    expr {(1-$wi)*((1-$wj)*$a + $wj*$b) + $wi*((1-$wj)*$c + $wj*$d)}
}
# figures of a group of kit cells from a Liberty (hs): area, leakage, worst delay at our points
proc lamx::cmp::lib_figures {libf group} {
    variable slews; variable loads
    set s {}; set area 0.0; set leak 0.0
    foreach {kc map} $group {
        set c [libcell $libf $kc]
        set area [expr {$area + [lamx::libparse::attr $c area]}]
        set leak [expr {$leak + [lamx::libparse::attr $c cell_leakage_power]}]
    }
    foreach L $loads {
        set worst 0.0
        foreach {kc map} $group {
            set c [libcell $libf $kc]
            foreach pg [lamx::libparse::find [dict get $c body] pin] {
                foreach tg [lamx::libparse::find [dict get $pg body] timing] {
                    # combinational arcs only, as our own summary (three-state enable/disable arcs are not delays of a value)
                    if {[lamx::libparse::attr $tg timing_type] ni {"" combinational}} continue
                    foreach tn {cell_rise cell_fall} {
                        foreach g [lamx::libparse::find [dict get $tg body] $tn] { set worst [expr {max($worst, [tab $g [lindex $slews 0] $L])}] }
                    }
                }
            }
        }
        dict set s "delay worst arc @${L}pF (ps)" [expr {1000*$worst}]
    }
    dict set s "leakage average (nW)" $leak
    dict set s "area (um2)" $area
    return $s
}

proc lamx::cmp::row {fig ours peer} {
    set ratio [expr {[string is double -strict $peer] && $peer != 0 ? [format %.2f [expr {$ours/$peer}]] : "-"}]
    list $fig [list [format %.4g $ours] [expr {[string is double -strict $peer] ? [format %.4g $peer] : $peer}] $ratio]
}

# our characterisation result reduced to the comparison points (which must be table points of it)
proc lamx::cmp::ours {cell corner rf} {
    variable slews; variable loads
    set i [interp create -safe]; $i eval [slurp $rf]; set r [$i eval {set result}]; interp delete $i
    if {[dict get $r cell] ne $cell || [dict get $r corner] ne $corner} { error "$rf is the result of [dict get $r cell] at [dict get $r corner]" }
    foreach {what pts idx} [list slew $slews [dict get $r slews] load $loads [dict get $r loads]] {
        set m {}
        foreach p $pts {
            set k [lsearch -real $idx $p]
            if {$k < 0} { error "comparison $what $p is no table point of $rf ($idx)" }
            lappend m $k
        }
        set map($what) $m
    }
    set arcs {}
    foreach a [dict get $r arcs] {
        set tabs {}
        dict for {t tab} [dict get $a tables] {
            set n {}; set i 0
            foreach si $map(slew) { set j 0; foreach li $map(load) { dict set n $i $j [dict get $tab $si $li]; incr j }; incr i }
            dict set tabs $t $n
        }
        lappend arcs [dict replace $a tables $tabs]
    }
    dict replace $r arcs $arcs slews $slews loads $loads
}

proc lamx::cmp::run {cell corner rf dir} {
    variable slews; variable loads; variable tmpdir
    set dir [file normalize $dir]
    file delete -force $dir.tmp; file mkdir $dir.tmp
    set tmpdir [file join $dir.tmp kitlib]; file mkdir $tmpdir
    set peer [lamx::reg::get $cell peer]
    set fh [open [file join $lamx::env::root build $cell layout $cell.width]]; set w [string trim [read $fh]]; close $fh
    set ourarea [expr {$w * $lamx::t::row_h}]
    set ro [ours $cell $corner $rf]
    set ournet [dict get $ro netlist]
    set so [dict merge [summary $ro] [list "area (um2)" $ourarea]]
    set groups {}
    set txt {}
    lappend txt "# $cell beside its kit peers, corner $corner ([lamx::env::corner $corner section], [lamx::env::corner $corner temp] C, [lamx::env::corner $corner vdd] V)"
    lappend txt "# hd: same bench as the characterisation (char/lamx_char.tcl): each input driven by $lamx::env::drive (a capacitor on"
    lappend txt "# its output sets the pin slew), static inputs held by [lamx::env::hold_words]; pin slew $slews ns; loads $loads pF on"
    lappend txt "# the measured output, $lamx::env::side_load pF on others; kit schematic netlists (no layout parasitics), ours [file tail $ournet]."
    lappend txt "# hs: the kit's Liberty of the same corner (no hs netlist on this machine).  Report only."
    lappend txt "# [lamx::env::ngspice_version], models $lamx::env::kit_lib, git [lamx::env::git_rev]"
    set k 0
    foreach group [expr {[dict exists $peer hd] ? [dict get $peer hd] : {}}] {
        incr k
        lassign [hd_group $cell $k $group $dir.tmp $corner] f name func kits
        set rh [lamx::char::run $name $corner $f [file join $dir.tmp peer$k] slews $slews loads $loads func $func]
        set sh [dict merge [summary $rh] [list "area (um2)" [tcl::mathop::+ {*}[lmap kc $kits {lef_area [kitfile hd lef] $kc}]]]]
        set rows {}
        dict for {fig v} $so { lappend rows {*}[row $fig $v [expr {[dict exists $sh $fig] ? [dict get $sh $fig] : "n/a"}]] }
        lappend groups [dict create lib hd cells $kits name [join $kits " + "] sim 1 rows $rows]
    }
    foreach group [expr {[dict exists $peer hs] ? [dict get $peer hs] : {}}] {
        set libf [kitfile hs lib $corner]
        set kits [dict keys $group]
        if {![file exists $libf]} {
            lappend groups [dict create lib hs cells $kits name [join $kits " + "] sim 0 rows {} note "no hs Liberty at $corner"]
            continue
        }
        set sh [lib_figures $libf $group]
        set rows {}
        dict for {fig v} $sh { lappend rows {*}[row $fig [dict get $so $fig] $v] }
        lappend groups [dict create lib hs cells $kits name [join $kits " + "] sim 0 rows $rows note "from [file tail $libf]"]
    }
    foreach g $groups {
        lappend txt "" "## $cell vs [dict get $g name] ([dict get $g lib][expr {[dict exists $g note] ? ", [dict get $g note]" : ""}])"
        if {![llength [dict get $g rows]]} continue
        lappend txt [format "%-58s %10s %10s %8s" figure ours peer ours/peer]
        foreach {fig v} [dict get $g rows] { lappend txt [format "%-58s %10s %10s %8s" $fig {*}$v] }
    }
    set fh [open [file join $dir.tmp compare.txt] w]; puts $fh [join $txt \n]; close $fh
    set fh [open [file join $dir.tmp compare.tcl] w]
    puts $fh [list set compare [dict create cell $cell corner $corner ournet [file normalize $ournet] slews $slews loads $loads groups $groups]]
    close $fh
    file delete -force $dir; file rename $dir.tmp $dir
    return [file join $dir compare.txt]
}

if {[info exists argv0] && [file tail $argv0] eq "compare_hd.tcl"} {
    if {[llength $argv] != 4} { puts stderr "usage: compare_hd.tcl CELL CORNER RESULT OUTDIR"; exit 2 }
    if {[catch {lamx::cmp::run {*}$argv} f]} { puts stderr "compare_hd FAIL: $f"; exit 1 }
    puts "compare_hd: wrote $f"
}
