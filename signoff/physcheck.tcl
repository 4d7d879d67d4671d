# physcheck.tcl -- the judging half of signoff/physcheck.sh (which extracts and runs netgen first; see there
# for the interface).  Reads the stated test from signoff/phys_settings.tcl and writes OUT/result.txt.
# usage: tclsh physcheck.tcl CELL KIND MAGDIR OUT CORNERS LVS_STATUS
#   CORNERS      corners whose leakage benches run (the limit always looks at every corner)
#   LVS_STATUS   pass | fail | none (netgen not run: the hand netlist has no element, see physcheck.sh)
# Inputs in OUT: ext/CELL.spice (Magic, lvs mode), rnet/CELL.spice (tap kinds; written here unless present).
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root char lamx_env.tcl]          ;# registry, ngspice runner
# report helpers (git revision, ngspice version): char/lamx_report.tcl where the bench keeps them apart
if {[file isfile [file join $root char lamx_report.tcl]]} { source [file join $root char lamx_report.tcl] }
source [file join $root template lamx_template.tcl]
source [file join $here phys_settings.tcl]

namespace eval lamx::pc {
    variable root $::root
    variable res {}        ;# result lines, in order
    variable gates {}      ;# gate -> {PASS|FAIL detail}
}
proc lamx::pc::put {args} { variable res; lappend res [join $args " "] }
proc lamx::pc::gate {name ok detail} {
    variable gates
    dict set gates $name [list [expr {$ok ? "PASS" : "FAIL"}] $detail]
    put gate $name [expr {$ok ? "PASS" : "FAIL"}] $detail
}
proc lamx::pc::slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc lamx::pc::rel {f} { variable root; set f [file normalize $f]
    expr {[string first $root/ $f] == 0 ? [string range $f [expr {[string length $root] + 1}] end] : $f} }
proc lamx::pc::num {v} { format %.4g $v }

# subckt FILE CELL: dict ports {..} elements {{line} ...} of .subckt CELL (continuations joined, comments off)
proc lamx::pc::subckt {file cell} {
    set t [slurp $file]
    regsub -all {\n\+} $t { } t
    set in 0; set ports {}; set els {}; set found 0
    foreach l [split $t \n] {
        regsub {\s\*\*.*$} $l {} l
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w0 [string tolower [lindex $l 0]]
        if {$w0 eq ".subckt"} {
            set in [expr {[lindex $l 1] eq $cell}]
            if {$in} { set found 1; set ports [lmap p [lrange $l 2 end] {if {[string first = $p] >= 0} continue; set p}] }
            continue
        }
        if {$w0 eq ".ends"} { set in 0; continue }
        if {$in} { lappend els $l }
    }
    if {!$found} { error "no .subckt $cell in [rel $file]" }
    dict create ports $ports elements $els
}

# groups PINS ELEMENTS: the pins joined by zero-ohm resistors (Magic's shorted ports), as a sorted list of
# sorted groups; every other element is not a tie
proc lamx::pc::groups {pins els} {
    set up [dict create]
    foreach p $pins { dict set up $p $p }
    foreach e $els {
        if {[string tolower [string index $e 0]] ne "r" || [llength $e] != 4} continue
        if {[catch {expr {double([lamx::env::spnum [lindex $e 3]])}} v] || $v != 0} continue
        lassign $e - a b
        foreach n [list $a $b] { if {![dict exists $up $n]} { dict set up $n $n } }
        dict set up [root_of $up $a] [root_of $up $b]
    }
    set g {}
    foreach p $pins { dict lappend g [root_of $up $p] $p }
    lsort [lmap {k v} $g {lsort $v}]
}
proc lamx::pc::root_of {up x} { while {[dict get $up $x] ne $x} { set x [dict get $up $x] }; return $x }
# declared_groups KIND: the supply pins grouped by the kind's ties
proc lamx::pc::declared_groups {kind} {
    set ties [dict get $lamx::phys::ties $kind]
    set g {}
    foreach p $lamx::phys::supplies {
        set k $p
        foreach t $ties { lassign $t w r; if {$p eq $w} { set k $r } }
        dict lappend g $k $p
    }
    lsort [lmap {k v} $g {lsort $v}]
}

# kit_values VARIANT: dict name -> ohm (sheet per square, contact per cut) from the kit's Magic tech file,
# extract style $kit_style, lines that apply to VARIANT ("" = the style's default variant)
proc lamx::pc::kit_values {variant} {
    set f [file join $::env(PDKPATH) libs.tech magic $::env(PDK).tech]
    set in_ext 0; set in_style 0; set applies 0; set want [dict create]
    dict for {n t} $lamx::phys::kit_sheet { dict set want sheet:$n $t }
    dict for {n t} $lamx::phys::kit_contact { dict set want contact:$n $t }
    set got {}
    foreach l [split [slurp $f] \n] {
        set l [string trim $l]
        if {$l eq "extract"} { set in_ext 1; continue }
        if {!$in_ext} continue
        if {$l eq "end"} break
        if {[regexp {^style\s+(\S+)} $l -> s]} { set in_style [expr {$s eq $lamx::phys::kit_style}]; set applies 1; continue }
        if {!$in_style} continue
        if {[regexp {^variants\s+(.*)$} $l -> vs]} {
            set vs [string trim $vs]
            set applies [expr {$vs eq "*" || "($variant)" in [split [string map {" " ""} $vs] ,]}]
            continue
        }
        if {!$applies} continue
        if {[regexp {^resist\s+(\S+)\s+(\d+)} $l -> types v]} {
            set types [split [string trim [lindex [split $types /] 0] ()] ,]
            dict for {k t} $want { if {[string match sheet:* $k] && $t in $types} { dict set got $k [expr {$v / 1000.0}] } }
        } elseif {[regexp {^contact\s+(\S+)\s+(\d+)} $l -> types v]} {
            dict for {k t} $want { if {[string match contact:* $k] && $t in [split $types ,]} { dict set got $k [expr {$v / 1000.0}] } }
        }
    }
    dict for {k t} $want { if {![dict exists $got $k]} { error "kit tech [rel $f]: no value for $t ($k) in style $lamx::phys::kit_style variant '$variant'" } }
    return $got
}

# gds ARGS...: phys_gds.py, output lines
proc lamx::pc::gds {args} {
    variable root
    set py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    if {[catch {exec $py [file join $root signoff phys_gds.py] {*}$args 2>@1} out]} { error "phys_gds.py $args: $out" }
    split $out \n
}
proc lamx::pc::layers {} { join [lmap {k v} $lamx::phys::gds {string cat $k = $v}] , }
proc lamx::pc::rails_arg {} { join [lmap {p w} $lamx::phys::rails {string cat $p : $w}] , }

# op DIR NAME DECK: run ngspice, return dict vector -> value of the printed lines
proc lamx::pc::op {dir name deck} {
    set f [file join $dir $name.sp]
    set h [open $f w]; puts $h $deck; close $h
    set t [lamx::env::ngspice $dir $f]
    set v {}
    foreach l [split $t \n] { if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $l -> k x] && [string is double -strict $x]} { dict set v [string tolower $k] $x } }
    return $v
}

proc lamx::pc::main {cell kind magdir out corners lvs} {
    variable gates; variable root
    if {$kind ni $lamx::phys::kinds} { error "kind $kind: no DC test stated (signoff/phys_settings.tcl kinds: $lamx::phys::kinds)" }
    set gdsf [file join $magdir $cell.gds]
    if {![file isfile $gdsf]} { error "no GDS $gdsf" }
    put "# physcheck $cell: the stated DC test of a physical cell (signoff/physcheck.sh, limits signoff/phys_settings.tcl)"
    put cell $cell; put kind $kind; put layout [rel $magdir]; put git [lamx::env::git_rev]
    put kit $::env(PDK) [file tail $::env(KIT_LIB)]; put ngspice [lamx::env::ngspice_version]

    # ---- geometry: size, n-well, rails ----
    set railw $lamx::t::m1_rail_w
    set rails {}
    foreach l [gds geom $gdsf $cell [layers] $railw [rails_arg]] {
        switch -- [lindex $l 0] {
            CELL  { lassign $l - w h; put size_um $w $h }
            NWELL { lassign $l - na np; put nwell_um $na $np }
            RAIL  { lassign $l - p gap lab gaps; dict set rails $p [list $gap $lab $gaps] }
        }
    }
    if {![info exists w] || ![info exists na] || [dict size $rails] != [llength $lamx::phys::rails] / 2} { error "phys_gds.py geom gave no full answer for $gdsf" }
    set ok 1; set why {}
    dict for {p r} $rails {
        lassign $r gap lab gaps
        put rail $p uncovered_um2 $gap label $lab gaps $gaps
        if {$gap > 0} { set ok 0; lappend why "$p rail has ${gap} um2 uncovered ($gaps)" }
        if {!$lab} { set ok 0; lappend why "$p rail carries no $p label" }
    }
    gate rails $ok [expr {$ok ? "each met1 rail ($railw um) covers its band from edge to edge and carries its pin" : [join $why {; }]}]

    # ---- ports and ties: Magic's extraction and the hand netlist against the kind's declaration ----
    set ext [subckt [file join $out ext $cell.spice] $cell]
    set hand [subckt [file join $root cells $cell $cell.spice] $cell]
    set want [declared_groups $kind]
    set sup [lsort $lamx::phys::supplies]
    # the ports in the declared order (the registry: the supplies VGND VNB VPB VPWR), not only as a set
    set order [lamx::reg::ports $cell]
    if {[lsort $order] ne $sup} { error "registry: $cell declares ports {$order}, the physical cells' supplies are {$sup}" }
    set ge [groups [dict get $ext ports] [dict get $ext elements]]
    set gh [groups [dict get $hand ports] [dict get $hand elements]]
    put groups_declared [lmap g $want {join $g +}]
    put groups_extracted [lmap g $ge {join $g +}]
    put groups_schematic [lmap g $gh {join $g +}]
    set why {}
    if {[dict get $ext ports] ne $order} { lappend why "extracted ports in the order {[dict get $ext ports]}, expected the declared order {$order}" }
    if {[dict get $hand ports] ne $order} { lappend why "schematic ports in the order {[dict get $hand ports]}, expected the declared order {$order}" }
    if {$ge ne $want} { lappend why "extracted ties {[lmap g $ge {join $g +}]}, declared {[lmap g $want {join $g +}]}" }
    if {$gh ne $want} { lappend why "schematic ties {[lmap g $gh {join $g +}]}, declared {[lmap g $want {join $g +}]}" }
    gate ports [expr {![llength $why]}] [expr {[llength $why] ? [join $why {; }] : "ports $order (the declared order); joined inside the cell: [expr {[llength $want] < [llength $sup] ? [join [lmap g $want {if {[llength $g] > 1} {join $g +} else continue}] {, }] : {none}}] (Magic extraction and schematic)"}]
    switch -- $lvs {
        pass { gate lvs 1 "netgen: unique match, every property exact, same device table (signoff/lvs.sh)" }
        fail { gate lvs 0 "netgen LVS against cells/$cell/$cell.spice failed (see [rel [file join $out lvs]])" }
        none { put gate lvs NONE "the schematic has no element: netgen reports such a cell 'Not checked'; the ports gate decides" }
        default { error "LVS status '$lvs'" }
    }

    # ---- leakage: one ngspice run per corner of the table (the kit's models load once): the cell's own n-well
    # junction at every corner (the limit looks at all), the benches at the asked corners ----
    set dir [file join $out sim]; file mkdir $dir
    set ext_file [file normalize [file join $out ext $cell.spice]]
    set pins [dict get $ext ports]
    set limit 0; set limk {}; set found {}
    foreach k [lamx::reg::corners] {
        set vdd [lamx::reg::corner $k vdd]
        set d "* $cell at $k: junction of its n-well (the leakage limit)[expr {$k in $corners ? " and the leakage benches" : ""}]\n"
        append d ".lib $::env(KIT_LIB) [lamx::reg::corner $k model]\n.temp [lamx::reg::corner $k temp]\n"
        append d ".option gmin=$lamx::phys::leak_gmin rshunt=$lamx::phys::leak_rshunt\n"
        # reverse-biased n-well diode, its current read on the anode (substrate) side: rshunt does not pass there
        append d "Vj nj 0 $vdd\nXj na nj $lamx::phys::leak_diode area=$na perim=$np\nVaj na 0 0\n"
        set prints [list i(vaj)]; set binfo {}
        if {$k in $corners} {
            # benches: operating bias, then one per group (that group at VDD); every pin through a 0 V ammeter
            set benches [list op $lamx::phys::high]
            foreach g $want { lappend benches [join $g +] $g }
            append d ".include $ext_file\n"
            set b 0
            foreach {bn hi} $benches {
                incr b
                set conn {}
                foreach p $pins {
                    append d "Vs${b}_$p s${b}_$p 0 [expr {$p in $hi ? $vdd : 0}]\nVa${b}_$p s${b}_$p b${b}_$p 0\n"
                    lappend conn b${b}_$p; lappend prints "i(va${b}_[string tolower $p])"
                }
                append d "X$b [join $conn] $cell\n"
                dict set binfo $b [list $bn $hi]
            }
        }
        # one print per vector: ngspice's op listing then has one value a line
        append d ".control\nop\n[join [lmap x $prints {string cat {print } $x}] \n]\n.endc\n.end\n"
        set v [op $dir dc_$k $d]
        foreach x $prints { if {![dict exists $v $x]} { error "the deck at $k printed no $x" } }
        set ij [dict get $v i(vaj)]
        put junction $k $ij
        if {$ij > $limit} { set limit $ij; set limk $k }
        dict set found $k [list $v $binfo]
    }
    put leak_limit_A $limit $limk
    set ok 1; set worst 0; set why {}
    foreach k $corners {
        lassign [dict get $found $k] v binfo
        dict for {b bi} $binfo {
            lassign $bi bn hi
            # current arriving in each low group: minus its ammeters' currents (defined into the cell)
            foreach g $want {
                if {[llength [lmap p $g {if {$p in $hi} {set p} else continue}]]} continue
                set i 0.0
                foreach p $g { set i [expr {$i - [dict get $v "i(va${b}_[string tolower $p])"]}] }
                put leak $k $bn [join $g +] $i
                if {abs($i) > $worst} { set worst [expr {abs($i)}] }
                if {!(abs($i) <= $limit)} { set ok 0; lappend why "$k $bn->[join $g +] [num $i] A" }
            }
        }
    }
    put leak_worst_A $worst
    gate leak $ok [expr {$ok ? "worst [num $worst] A <= [num $limit] A (own n-well junction at $limk) at $corners" : "over [num $limit] A: [join $why {; }]"}]

    # ---- tie resistance (kinds with ties) ----
    set ties [dict get $lamx::phys::ties $kind]
    if {[llength $ties]} {
        set nom [kit_values $lamx::phys::kit_variant]
        set hi [kit_values $lamx::phys::kit_variant_limit]
        put kit_values nominal $nom
        put kit_values $lamx::phys::kit_variant_limit $hi
        set rf [file join $out rnet $cell.spice]
        if {![file isfile $rf]} {
            file mkdir [file dirname $rf]
            set sheet [join [lmap n {met1 li1 ntap ptap} {string cat $n = [dict get $nom sheet:$n]}] ,]
            set cont [join [lmap n {mcon ntap ptap} {string cat $n = [dict get $nom contact:$n]}] ,]
            set tl [join [lmap t $ties {join $t :}] ,]
            foreach l [gds rnet $gdsf $cell [layers] $railw [rails_arg] $tl $sheet $cont $lamx::t::ct $rf ${cell}_rnet] { put rnet_log {*}$l }
        }
        set rn [subckt $rf ${cell}_rnet]
        set I $lamx::phys::r_test_current
        set d "* tie resistance of $cell: rail at 0 V, $I A into the well contact, other pins open\n.option rshunt=$lamx::phys::leak_rshunt\n.include [file normalize $rf]\n"
        set t 0; set prints {}
        foreach tie $ties {
            lassign $tie wp rp
            incr t
            set conn [lmap p [dict get $rn ports] {string cat t${t}_ $p}]
            append d "X$t [join $conn] ${cell}_rnet\nVr$t t${t}_$rp 0 0\nIt$t 0 t${t}_$wp $I\n"
            lappend prints "print v(t${t}_[string tolower $wp])"
        }
        append d ".control\nop\n[join $prints \n]\n.endc\n.end\n"
        set v [op $dir rnet $d]
        set ok 1; set why {}; set t 0
        foreach tie $ties {
            lassign $tie wp rp ct
            incr t
            set key "v(t${t}_[string tolower $wp])"
            if {![dict exists $v $key]} { error "R deck printed no $key" }
            set r [expr {[dict get $v $key] / $I}]
            set max [dict get $lamx::phys::tap_r_max $wp]
            put r $wp $rp $ct [format %.6g $r] $max
            if {!($r <= $max)} { set ok 0; lappend why "$rp->$wp [expr {$r > 1e12 ? "open" : "[num $r] ohm"}] > $max ohm" }
            lappend got "$rp->$wp [num $r] <= $max ohm"
        }
        gate r $ok [expr {$ok ? [join $got {, }] : [join $why {; }]}]
    }

    # ---- verdict ----
    set bad [dict keys [dict filter $gates script {k v} {expr {[lindex $v 0] ne "PASS"}}]]
    if {[llength $bad]} { put verdict FAIL [join $bad ,] } else { put verdict PASS }
    variable res
    set h [open [file join $out result.txt] w]; puts $h [join $res \n]; close $h
    foreach l $res { if {[string match "gate *" $l]} { puts $l } }
    return [expr {[llength $bad] ? 1 : 0}]
}

if {[info exists argv0] && [file tail $argv0] eq "physcheck.tcl"} {
    if {[llength $argv] != 6} { puts stderr "usage: tclsh physcheck.tcl CELL KIND MAGDIR OUT CORNERS LVS_STATUS"; exit 2 }
    if {[catch {lamx::pc::main {*}$argv} rc]} { puts stderr "physcheck: ERROR: $rc"; exit 2 }
    exit $rc
}
