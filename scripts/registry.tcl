# registry.tcl -- what each cell says about itself (cells/<cell>/<cell>.func) and the corner table
# (char/corners.txt): the only places a cell or a corner is named.  Every list of cells or corners in Make,
# char/, signoff/, docs/ and tests/ comes from here.  Source it from Tcl, or run it:
#   tclsh scripts/registry.tcl cells [KIND...]      cell names, sorted (KIND: logic tap fill tie, or physical =
#                                                   tap fill tie; none = all)
#   tclsh scripts/registry.tcl get CELL KEY         one declared value (defaults filled in)
#   tclsh scripts/registry.tcl ports CELL           CELL's ports in the declared order, one a line (see `ports` below)
#   tclsh scripts/registry.tcl portcheck CELL FILE  exit 0 when the `.subckt CELL` line of SPICE FILE has the
#                                                   declared order; else exit 1 naming the found and expected order
#   tclsh scripts/registry.tcl with KEY [KIND...]   the cells (of those kinds) that declare a non-empty KEY
#   tclsh scripts/registry.tcl corners              corner names (the table's order)
#   tclsh scripts/registry.tcl corner NAME KEY      one column of a corner (model temp vdd win_ns)
#   tclsh scripts/registry.tcl json                 everything, for Python readers
# A .func is Tcl read in a safe interpreter: `set KEY VALUE` lines only.  Keys (units: ns, pF):
#   kind            logic | tap | fill | tie.  tap, fill and tie are the physical kinds: no Liberty function;
#                   tap and fill have no signal pins.  Every physical cell gets the stated DC test of its kind
#                   (signoff/physcheck.sh, tests/t19_physical.sh); derived key `physical` = 1 for them, else 0
#   pins            {NAME input|output ...} signal pins, as the kit names them
#   functions       {OUT "Liberty expression" ...}
#   three_state     {OUT "Liberty expression" ...} outputs driven only while the expression is true
#   peer            {hd {GROUP ...} hs {GROUP ...}} nearest kit cells for the comparisons; a GROUP is
#                   {KITCELL {ourpin kitpin ...} ...}: kit cells that together stand beside ours, sharing its inputs
#   arccheck        {pin P out O side {..} table T si I li J} the arc char/arccheck.tcl re-simulates
#   chains          {single {LOADCASES} cascade {OUT N} ...} the real-path chain cases of signoff/chains
#   damage          {swap {P Q} cut NODE}: the damaged copies that must fail -- pins P and Q exchanged (their
#                   labels traded), internal node NODE cut where the layout marks it (lamx::cutmark, <cell>.cuts)
#   max_capacitance {OUT pF ...}     max_transition {PIN ns ...}
#   description     one line for datasheets and the Verilog header
# Derived: the declared port order (lamx::reg::ports; docs/CONVENTIONS.md), the kit's style, a function of
# `pins` alone: the inputs sorted, then the supplies VGND VNB VPB VPWR, then the outputs sorted (sorted = Tcl
# `lsort`, by character code: A0 A1 S, XNOR XOR).  Every subcircuit (schematic, lib/lamx.spice, extraction), the
# Verilog module and every positional instance use it; a physical cell without pins has the supplies alone.
namespace eval lamx::reg {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kinds {logic tap fill tie}
    variable physical {tap fill tie}   ;# the kinds without logic (see `kind` above)
    variable supplies {VGND VNB VPB VPWR}  ;# every cell's supply and bulk ports, in the declared order
    variable keys {kind pins functions three_state peer arccheck chains damage max_capacitance max_transition description}
    variable cache {}
}

# lamx::reg::cells: sorted names of the cell folders cells/lamx__*/ of one of the given kinds (all if none)
proc lamx::reg::cells {args} {
    variable root; variable physical
    set i [lsearch -exact $args physical]
    if {$i >= 0} { set args [lreplace $args $i $i {*}$physical] }
    set r {}
    foreach d [lsort [glob -nocomplain -type d [file join $root cells lamx__*]]] {
        set c [file tail $d]
        if {![llength $args] || [dict get [cell $c] kind] in $args} { lappend r $c }
    }
    return $r
}

# lamx::reg::cell: the declaration of CELL as a dict of every key (defaults filled in), checked
proc lamx::reg::cell {c} {
    variable cache; variable root; variable keys; variable kinds
    if {[dict exists $cache $c]} { return [dict get $cache $c] }
    set f [file join $root cells $c $c.func]
    if {![file isfile $f]} { error "registry: no $f" }
    set i [interp create -safe]
    set fh [open $f]; set src [read $fh]; close $fh
    set before [$i eval {info vars}]
    if {[catch {$i eval $src} m]} { interp delete $i; error "registry: $f: $m" }
    set d {}
    foreach v [$i eval {info vars}] {
        if {$v in $before} continue
        if {$v ni $keys} { interp delete $i; error "registry: $f sets unknown key '$v' (known: $keys)" }
        dict set d $v [$i eval [list set $v]]
    }
    interp delete $i
    set d [dict merge [dict create kind {} pins {} functions {} three_state {} peer {} arccheck {} chains {} damage {} \
                           max_capacitance {} max_transition {} description {}] $d]
    set k [dict get $d kind]
    if {$k ni $kinds} { error "registry: $f: kind '$k' is not one of $kinds" }
    set ins {}; set outs {}
    foreach {p dir} [dict get $d pins] {
        switch -- $dir { input { lappend ins $p } output { lappend outs $p } default { error "registry: $f: pin $p direction '$dir'" } }
    }
    if {$k eq "logic"} {
        if {![llength $outs]} { error "registry: $f: a logic cell needs an output pin" }
        foreach o $outs { if {![dict exists [dict get $d functions] $o]} { error "registry: $f: no function for output $o" } }
    } elseif {$k in {tap fill}} {
        if {[llength [dict get $d pins]] || [llength [dict get $d functions]]} { error "registry: $f: a $k cell has no signal pins" }
    }
    dict for {o e} [dict get $d functions] {
        if {$o ni $outs} { error "registry: $f: function of $o, not an output" }
        check_expr $f "function of $o" $e $ins
    }
    # three_state: the output is high impedance while the expression is true; it names inputs only, and the
    # output is driven in some input state and undriven in another (else it is no three-state output)
    dict for {o e} [dict get $d three_state] {
        if {$o ni $outs} { error "registry: $f: three_state of $o, not an output" }
        check_expr $f "three_state of $o" $e $ins
        set seen {}
        foreach st [states $ins] { dict set seen [evalfn $e $st] 1 }
        if {![dict exists $seen 0]} { error "registry: $f: three_state of $o ('$e') is true in every input state: $o is never driven" }
        if {![dict exists $seen 1]} { error "registry: $f: three_state of $o ('$e') is never true: not a three-state output (remove it)" }
    }
    dict for {o v} [dict get $d max_capacitance] {
        if {$o ni $outs} { error "registry: $f: max_capacitance names $o, not an output" }
        if {![string is double -strict $v] || $v <= 0} { error "registry: $f: max_capacitance of $o is not a positive number (pF)" }
    }
    dict for {p v} [dict get $d max_transition] {
        if {$p ni $ins} { error "registry: $f: max_transition names $p, not an input" }
        if {![string is double -strict $v] || $v <= 0} { error "registry: $f: max_transition of $p is not a positive number (ns)" }
    }
    dict for {lib groups} [dict get $d peer] {
        if {$lib ni {hd hs}} { error "registry: $f: peer library '$lib' (hd or hs)" }
        foreach g $groups {
            dict for {kc map} $g {
                if {![string match sky130_fd_sc_${lib}__* $kc]} { error "registry: $f: peer $kc is not a $lib cell" }
                foreach {ours kp} $map { if {$ours ni [concat $ins $outs]} { error "registry: $f: peer $kc maps $ours, not a pin" } }
            }
        }
    }
    dict for {k v} [dict get $d damage] {
        switch -- $k {
            swap { if {[llength $v] != 2 || [lindex $v 0] ni $ins || [lindex $v 1] ni [concat $ins $outs]} { error "registry: $f: damage swap wants two pins, the first an input" } }
            cut  { if {$v in [concat $ins $outs] || $v eq ""} { error "registry: $f: damage cut names '$v', not an internal node" } }
            default { error "registry: $f: damage kind '$k' (swap or cut)" }
        }
    }
    if {$k eq "logic" && ![dict exists $d damage swap]} {
        error "registry: $f: a logic cell declares its damaged copies (damage {swap {P Q} ?cut NODE?}; cut: every cell with an internal node)"
    }
    dict set d inputs $ins
    dict set d outputs $outs
    dict set d physical [expr {$k in $lamx::reg::physical}]
    dict set cache $c $d
    return $d
}

# ---- Liberty boolean expressions (functions, three_state): the one evaluator of the repository ------------------
# operators ! * & + | ^ and parentheses; postfix ' and juxtaposition as AND are refused (not used)
proc lamx::reg::lib2tcl {e} {
    if {[string first "'" $e] >= 0} { error "postfix ' not supported in '$e'" }
    set t [string map {"*" " && " "&" " && " "+" " || " "|" " || " "^" " ^ " "!" " ! "} $e]
    regsub -all {\m([A-Za-z_][A-Za-z0-9_]*)\M} $t {$v(\1)} t
    return $t
}
# the value (0/1) of Liberty expression e with its operands from dict vals
proc lamx::reg::evalfn {e vals} {
    array set v $vals
    set r [expr [lib2tcl $e]]
    expr {$r ? 1 : 0}
}
# the operand names of a Liberty expression
proc lamx::reg::expr_names {e} { lsort -unique [regexp -all -inline {\m[A-Za-z_][A-Za-z0-9_]*\M} $e] }
# all 0/1 assignments of a list of names (first name = most significant) -> list of dicts
proc lamx::reg::states {names} {
    set r [list {}]
    foreach n $names {
        set nr {}
        foreach s $r { lappend nr [dict merge $s [list $n 0]] [dict merge $s [list $n 1]] }
        set r $nr
    }
    return $r
}
# refuse an expression that names anything but the inputs ins, or that does not evaluate
proc lamx::reg::check_expr {f what e ins} {
    foreach n [expr_names $e] { if {$n ni $ins} { error "registry: $f: $what ('$e') names $n, not an input" } }
    set st {}; foreach i $ins { dict set st $i 0 }
    if {[catch {evalfn $e $st} m]} { error "registry: $f: $what ('$e') is no Liberty expression: $m" }
}

# lamx::reg::get: one key of CELL's declaration
proc lamx::reg::get {c key} { dict get [cell $c] $key }

# ---- ports: the declared order, and the port list of a subcircuit checked against it ----------------------------
# lamx::reg::ports: CELL's ports in the declared order (inputs sorted, VGND VNB VPB VPWR, outputs sorted)
proc lamx::reg::ports {c} {
    variable supplies
    set d [cell $c]
    concat [lsort [dict get $d inputs]] $supplies [lsort [dict get $d outputs]]
}
# lamx::reg::subckt_ports: the ports of the one `.subckt CELL` line of SPICE file f (continuation lines joined,
# parameters name=value dropped, `.subckt` in any case); an error when there is none or more than one
proc lamx::reg::subckt_ports {f c} {
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set found {}
    foreach l [split $t \n] {
        if {[catch {lrange $l 0 1} h] || [string tolower [lindex $h 0]] ne ".subckt" || [lindex $h 1] ne $c} continue
        lappend found [lmap p [lrange $l 2 end] { if {[string first = $p] >= 0} continue; set p }]
    }
    if {[llength $found] != 1} { error "$f: [llength $found] lines .subckt $c (one wanted)" }
    lindex $found 0
}
# lamx::reg::port_order: {} when the .subckt CELL line of SPICE file f has the declared order, else why not
proc lamx::reg::port_order {c f} {
    set want [ports $c]
    set got [subckt_ports $f $c]
    if {$got eq $want} { return {} }
    return "$f: .subckt $c ports in the order {$got}, expected the declared order {$want} (inputs sorted, VGND VNB VPB VPWR, outputs sorted: docs/CONVENTIONS.md)"
}

# ---- corners: char/corners.txt, one row per corner, keyed by the long name (tt_025C_1v80) ----------------
proc lamx::reg::corner_table {} {
    variable root
    set f [file join $root char corners.txt]
    set fh [open $f]; set t [read $fh]; close $fh
    set cols {}; set rows {}
    foreach l [split $t \n] {
        set l [string trim $l]
        if {$l eq ""} continue
        if {[string match "#*" $l]} {
            if {$cols eq "" && [lindex $l 1] eq "corner"} { set cols [lrange $l 1 end] }
            continue
        }
        if {$cols eq ""} { error "registry: $f: no '# corner ...' column header before the first row" }
        if {[llength $l] != [llength $cols]} { error "registry: $f: row '$l' has [llength $l] columns, header [llength $cols]" }
        set r {}
        foreach c $cols v $l { dict set r $c $v }
        set n [dict get $r corner]
        # the long name says the model section, the temperature and the supply: it must agree with its columns
        set want [format %s_%03dC_%sv%s [dict get $r model] [dict get $r temp] {*}[split [format %.2f [dict get $r vdd]] .]]
        if {$n ne $want} { error "registry: $f: corner $n disagrees with its columns (they spell $want)" }
        dict set rows $n $r
    }
    if {![dict size $rows]} { error "registry: $f: no corner" }
    return $rows
}
proc lamx::reg::corners {} { dict keys [corner_table] }
proc lamx::reg::corner {name key} {
    set t [corner_table]
    if {![dict exists $t $name]} { error "unknown corner '$name' (corners: [dict keys $t])" }
    dict get $t $name $key
}

# ---- JSON for Python readers ---------------------------------------------------------------------------------
proc lamx::reg::json_str {s} { return "\"[string map {\\ \\\\ \" \\\" \n \\n \t \\t} $s]\"" }
proc lamx::reg::json_list {l} { return "\[[join [lmap x $l {json_str $x}] ,]\]" }
proc lamx::reg::json_dict {d} {
    set r {}
    dict for {k v} $d { lappend r "[json_str $k]:[json_str $v]" }
    return "{[join $r ,]}"
}
proc lamx::reg::json {} {
    set cs {}
    foreach c [cells] {
        set d [cell $c]
        set f {}
        foreach k {kind description} { lappend f "[json_str $k]:[json_str [dict get $d $k]]" }
        lappend f "[json_str physical]:[expr {[dict get $d physical] ? "true" : "false"}]"
        foreach k {inputs outputs} { lappend f "[json_str $k]:[json_list [dict get $d $k]]" }
        lappend f "[json_str ports]:[json_list [ports $c]]"
        foreach k {functions three_state max_capacitance max_transition} { lappend f "[json_str $k]:[json_dict [dict get $d $k]]" }
        lappend cs "[json_str $c]:{[join $f ,]}"
    }
    set ks {}
    dict for {n r} [corner_table] { lappend ks "[json_str $n]:[json_dict $r]" }
    return "{\"cells\":{[join $cs ,]},\"corners\":{[join $ks ,]}}"
}

if {[info exists argv0] && [file tail $argv0] eq "registry.tcl"} {
    # the answer is written in one piece at the end: a reader that stops early (`| head -1`) then cannot make a
    # later write fail with a broken pipe (seen under load: "error writing stdout: broken pipe")
    set rc [catch {
        switch -- [lindex $argv 0] {
            cells   { set out [lamx::reg::cells {*}[lrange $argv 1 end]] }
            get     { set out [list [lamx::reg::get {*}[lrange $argv 1 2]]] }
            ports   { set out [lamx::reg::ports [lindex $argv 1]] }
            portcheck {
                if {[llength $argv] != 3} { error "usage: registry.tcl portcheck CELL FILE" }
                set why [lamx::reg::port_order {*}[lrange $argv 1 2]]
                if {$why ne ""} { puts $why; exit 1 }
                set out [list "[lindex $argv 2]: .subckt [lindex $argv 1] ports in the declared order"]
            }
            with    { set out {}; foreach c [lamx::reg::cells {*}[lrange $argv 2 end]] { if {[llength [lamx::reg::get $c [lindex $argv 1]]]} { lappend out $c } } }
            corners { set out [lamx::reg::corners] }
            corner  { set out [list [lamx::reg::corner {*}[lrange $argv 1 2]]] }
            json    { set out [list [lamx::reg::json]] }
            default { error "usage: registry.tcl cells [KIND...] | get CELL KEY | ports CELL | portcheck CELL FILE | with KEY [KIND...] | corners | corner NAME KEY | json" }
        }
    } m]
    if {$rc} { puts stderr $m; exit 2 }
    fconfigure stdout -buffering full
    if {[llength $out]} { puts [join $out \n] }
}
