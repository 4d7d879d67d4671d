# liberty_write.tcl -- write build/lib/<libname>.lib for one corner from the lamx_char results.
# usage: tclsh liberty_write.tcl CORNER [OUTFILE]            (called by build.sh)
# Logic cells (kind logic in the registry, scripts/registry.tcl) need build/<cell>/char_<corner>/result.tcl;
# the others (tap, fill, ...) are written as physical-only cells (area, pg_pins, dont_use).
# If build/<cell>/ext/<cell>.spice exists, the result must have been made from it (and be newer).
source [file join [file dirname [info script]] lamx_report.tcl]
source [file join $lamx::env::root template lamx_template.tcl]

namespace eval lamx::lib {}

# width (um) of a cell's layout and the file it came from; a cell without a layout yet (no cells/<cell>/<cell>.tcl)
# may state its expected width in sites in cells/<cell>/<cell>.size (`set width_sites N`), said so in the Liberty
proc lamx::lib::width {cell} {
    set f [file join $lamx::env::root build $cell layout $cell.width]
    set sz [file join $lamx::env::root cells $cell $cell.size]
    if {![file exists $f] && ![file exists [file join $lamx::env::root cells $cell $cell.tcl]] && [file exists $sz]} {
        set i [interp create -safe]; set fh [open $sz]; $i eval [read $fh]; close $fh
        set n [$i eval {set width_sites}]; interp delete $i
        return [list [expr {$n * $lamx::t::site_w}] "cells/$cell/$cell.size ($n sites; no layout yet)"]
    }
    if {![file exists $f]} { error "no layout width $f (make build/$cell/layout/$cell.gds)" }
    set fh [open $f]; set w [string trim [read $fh]]; close $fh
    return [list $w "build/$cell/layout/$cell.width"]
}

proc lamx::lib::subckt_pins {cell} {
    set f [file join $lamx::env::root cells $cell $cell.spice]
    set fh [open $f]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    if {![regexp -line -nocase "^\\.subckt\\s+$cell\\s+(.*)\$" $t -> p]} { error "no subckt in $f" }
    return $p
}

proc lamx::lib::num {v} { format %.6g $v }
# lamx::lib::relpath: a path below the repository root written relative to it (headers stay machine-independent)
proc lamx::lib::relpath {p} {
    set r [file normalize $::env(LAMX_ROOT)]/
    expr {[string first $r $p] == 0 ? [string range $p [string length $r] end] : $p}
}
# lamx::lib::tables: the Liberty lines of the named tables of arc a, each on lookup template tmpl (ni x nj)
proc lamx::lib::tables {a names tmpl ni nj} {
    set L {}
    foreach t $names {
        lappend L "                $t ($tmpl) {" "                    values ([vals [dict get $a tables $t] $ni $nj]);" "                }"
    }
    return $L
}
proc lamx::lib::vals {tab ni nj} {
    set rows {}
    for {set i 0} {$i < $ni} {incr i} {
        set r {}
        for {set j 0} {$j < $nj} {incr j} { lappend r [num [dict get $tab $i $j]] }
        lappend rows "\"[join $r {, }]\""
    }
    join $rows ", \\\n                    "
}

proc lamx::lib::write {corner out {schematic 0}} {
    set root $lamx::env::root
    set V [lamx::env::corner $corner vdd]
    set libname [lamx::env::corner $corner libname]
    set opc [lamx::env::corner $corner opcond]
    set cells [lamx::reg::cells]
    set results {}; set phys {}
    foreach c $cells {
        if {[lamx::reg::get $c kind] ne "logic"} { lappend phys $c; continue }
        set rf [file join $root build $c char_$corner result.tcl]
        if {![file exists $rf]} { error "no characterisation result $rf (run char/char.sh $c $corner ...)" }
        set i [interp create -safe]; set fh [open $rf]; $i eval [read $fh]; close $fh
        set r [$i eval {set result}]; interp delete $i
        set ext [file normalize [file join $root build $c ext $c.spice]]
        set sch [file normalize [file join $root cells $c $c.spice]]
        if {$schematic} {
            if {[dict get $r netlist] ne $sch} { error "$c: -schematic given but $rf was made from [dict get $r netlist]" }
        } elseif {[file exists $ext] && [dict get $r netlist] ne $ext} {
            error "$c: extracted netlist $ext exists but $rf was made from [dict get $r netlist] (use -schematic for a pre-layout library)"
        }
        if {[file mtime [dict get $r netlist]] > [file mtime $rf]} {
            error "$c: $rf is older than its netlist [dict get $r netlist]"
        }
        dict set results $c $r
    }
    if {[dict size $results] == 0} { error "no logic cells" }
    set first [lindex [dict values $results] 0]
    set slews [dict get $first slews]; set loads [dict get $first loads]
    dict for {c r} $results {
        if {[dict get $r slews] ne $slews || [dict get $r loads] ne $loads} { error "$c: table indices differ" }
        foreach k {hold pincap_load drive drv_slew cap_extra cap_match ts_pull ts_frac ts_idle} {
            if {![dict exists $r $k] || [dict get $r $k] ne [set lamx::env::$k]} { error "$c: its characterisation result was made with another bench ($k); re-characterise" }
        }
    }
    set ni [llength $slews]; set nj [llength $loads]
    set tmpl "lamx_${ni}x${nj}"
    set maxslew [lindex $slews end]; set maxload [lindex $loads end]
    set rev [lamx::env::git_rev]
    set L {}
    lappend L "/* lamxlib Liberty, corner $corner: [lamx::env::corner $corner section] models, [lamx::env::corner $corner temp] C, $V V"
    if {$schematic} { lappend L "   PRE-LAYOUT: made from the hand schematics (cells/<cell>/<cell>.spice), not from extracted netlists." }
    lappend L "   Generated by char/liberty_write.tcl from char/lamx_char.tcl results.  git: $rev"
    lappend L "   Simulator: [lamx::env::ngspice_version] (batch, one thread)."
    lappend L "   Models: $lamx::env::kit_lib (section [lamx::env::corner $corner section])."
    lappend L {*}[bench_text $corner $V]
    foreach c [dict keys $results] {
        set r [dict get $results $c]
        set nn ""
        foreach n [dict get $r netnotes] { append nn "; $n" }
        lappend L "   $c: netlist [lamx::lib::relpath [dict get $r netlist]]; [dict get $r copies] bench copies, [dict get $r timing_points] timing points ([dict get $r floored] at the driver's fastest edge), [dict get $r runs] bench runs in [dict get $r ngspice_runs] ngspice runs ([dict get $r copyruns] simulated copies)$nn."
    }
    foreach c [dict keys $results] { lappend L "   @bench netlist $c = [lamx::lib::relpath [dict get $results $c netlist]]" }
    set bc [list $lamx::env::drive]
    if {[lindex $lamx::env::hold 0] eq "cell"} { lappend bc [lindex $lamx::env::hold 1] }
    foreach hc [lsort -unique $bc] {
        if {![dict exists $results $hc]} { lappend L "   @bench netlist $hc = [lamx::lib::relpath [lamx::env::netlist_of $hc]]" }
    }
    foreach c $phys { lappend L "   $c: physical only." }
    lappend L "*/"
    lappend L "library ($libname) {"
    lappend L "    technology (cmos);"
    lappend L "    delay_model : table_lookup;"
    lappend L "    time_unit : \"1ns\";"
    lappend L "    voltage_unit : \"1V\";"
    lappend L "    current_unit : \"1mA\";"
    lappend L "    pulling_resistance_unit : \"1kohm\";"
    lappend L "    leakage_power_unit : \"1nW\";"
    lappend L "    capacitive_load_unit (1, pf);"
    lappend L "    nom_process : 1;"
    lappend L "    nom_temperature : [lamx::env::corner $corner temp];"
    lappend L "    nom_voltage : $V;"
    lappend L "    operating_conditions ($opc) {"
    lappend L "        process : 1;"
    lappend L "        temperature : [lamx::env::corner $corner temp];"
    lappend L "        voltage : $V;"
    lappend L "    }"
    lappend L "    default_operating_conditions : $opc;"
    foreach n {VPWR VPB} { lappend L "    voltage_map ($n, $V);" }
    foreach n {VGND VNB} { lappend L "    voltage_map ($n, 0);" }
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        lappend L "    $k : [expr {round(100*$lamx::env::dly_th)}];"
    }
    foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { lappend L "    $k : [expr {round(100*$lamx::env::slew_lo)}];" }
    foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { lappend L "    $k : [expr {round(100*$lamx::env::slew_hi)}];" }
    lappend L "    slew_derate_from_library : 1;"
    lappend L "    default_max_transition : [num $maxslew];"
    lappend L "    default_fanout_load : 1;"
    lappend L "    default_inout_pin_cap : 0;"
    lappend L "    default_input_pin_cap : 0;"
    lappend L "    default_output_pin_cap : 0;"
    lappend L "    default_cell_leakage_power : 0;"
    lappend L "    default_leakage_power_density : 0;"
    # power tables take input_transition_time (OpenSTA rejects input_net_transition there)
    foreach {kind name v1} [list lu_table_template ${tmpl}_delay input_net_transition \
                                 power_lut_template ${tmpl}_power input_transition_time] {
        lappend L "    $kind ($name) {"
        lappend L "        variable_1 : $v1;"
        lappend L "        variable_2 : total_output_net_capacitance;"
        lappend L "        index_1 (\"[join [lmap s $slews {num $s}] {, }]\");"
        lappend L "        index_2 (\"[join [lmap s $loads {num $s}] {, }]\");"
        lappend L "    }"
    }
    foreach c $cells {
        lassign [width $c] w wsrc
        set area [expr {$w * $lamx::t::row_h}]
        lappend L "    cell ($c) {"
        lappend L "        /* width [num $w] um from $wsrc, height $lamx::t::row_h um */"
        lappend L "        area : [num $area];"
        set sp [subckt_pins $c]
        if {$c in $phys} {
            lappend L "        dont_touch : true;"
            lappend L "        dont_use : true;"
            lappend L "        cell_leakage_power : 0;"
            foreach pg $sp { lappend L {*}[pgpin $pg] }
            lappend L "    \}"
            continue
        }
        set r [dict get $results $c]
        set lk [dict get $r leakage]
        set avg 0.0; dict for {w p} $lk { set avg [expr {$avg + $p}] }
        set avg [expr {$avg / [dict size $lk]}]
        lappend L "        cell_leakage_power : [num $avg];"
        foreach w [lsort [dict keys $lk]] {
            lappend L "        leakage_power () {" "            when : \"$w\";" "            value : [num [dict get $lk $w]];" "            related_pg_pin : VPWR;" "        }"
        }
        foreach pg $sp { if {$pg in {VPWR VGND VPB VNB}} { lappend L {*}[pgpin $pg] } }
        foreach p [dict get $r inputs] {
            lassign [dict get $r pincap $p] cr cf
            lappend L "        pin ($p) {"
            lappend L "            direction : input;"
            lappend L "            related_power_pin : VPWR;"
            lappend L "            related_ground_pin : VGND;"
            lappend L "            capacitance : [num [expr {max($cr,$cf)}]];"
            lappend L "            rise_capacitance : [num $cr];"
            lappend L "            fall_capacitance : [num $cf];"
            lappend L "            max_transition : [num [lamx::env::max_tr [lamx::env::read_func $c] $p]];"
            lappend L "        }"
        }
        foreach o [dict get $r outputs] {
            lappend L "        pin ($o) {"
            lappend L "            direction : output;"
            lappend L "            function : \"[dict get $r functions $o]\";"
            if {[dict exists $r three_state $o]} { lappend L "            three_state : \"[dict get $r three_state $o]\";" }
            lappend L "            related_power_pin : VPWR;"
            lappend L "            related_ground_pin : VGND;"
            set mc [dict get [dict get $r max_capacitance] $o]
            check_limits $c $o $r [lamx::env::read_func $c] $mc $maxslew
            lappend L "            max_capacitance : [num $mc];"
            lappend L "            max_transition : [num $maxslew];"
            foreach a [dict get $r arcs] {
                if {[dict get $a out] ne $o} continue
                lappend L "            timing () {"
                lappend L "                related_pin : \"[dict get $a pin]\";"
                lappend L "                timing_sense : [dict get $a sense];"
                lappend L "                timing_type : combinational;"
                if {[dict get $a when] ne ""} {
                    lappend L "                when : \"[dict get $a when]\";"
                    lappend L "                sdf_cond : \"[dict get $a sdf_cond]\";"
                }
                lappend L {*}[tables $a {cell_rise rise_transition cell_fall fall_transition} ${tmpl}_delay $ni $nj]
                lappend L "            }"
            }
            foreach g [tsgroups $r $o] {
                lappend L "            timing () {"
                lappend L "                related_pin : \"[dict get $g pin]\";"
                lappend L "                timing_sense : [dict get $g sense];"
                lappend L "                timing_type : three_state_[dict get $g type];"
                if {[dict get $g when] ne ""} {
                    lappend L "                when : \"[dict get $g when]\";"
                    lappend L "                sdf_cond : \"[dict get $g sdf_cond]\";"
                }
                lappend L {*}[tables $g [lmap t {cell_rise rise_transition cell_fall fall_transition} { if {![dict exists $g tables $t]} continue; set t }] ${tmpl}_delay $ni $nj]
                # a disabled output is not driven: the cell gives it no edge, so its transitions are the scalar 0
                # (OpenSTA requires both groups in a three_state_disable arc: warning 1210 without them)
                if {[dict get $g type] eq "disable"} {
                    foreach t {rise_transition fall_transition} {
                        lappend L "                $t (scalar) {" "                    values (\"0\");" "                }"
                    }
                }
                lappend L "            }"
            }
            foreach a [concat [dict get $r arcs] [tspower_of $r]] {
                if {[dict get $a out] ne $o} continue
                lappend L "            internal_power () {"
                lappend L "                related_pin : \"[dict get $a pin]\";"
                lappend L "                related_pg_pin : VPWR;"
                if {[dict get $a when] ne ""} { lappend L "                when : \"[dict get $a when]\";" }
                lappend L {*}[tables $a {rise_power fall_power} ${tmpl}_power $ni $nj]
                lappend L "            }"
            }
            lappend L "        }"
        }
        lappend L "    }"
    }
    lappend L "}"
    file mkdir [file dirname $out]
    set fh [open $out w]; puts $fh [join $L \n]; close $fh
    return $out
}
# the three-state timing groups of output o of result r.  Enable: one group per related pin and side state, with
# its `when` / `sdf_cond`, holding the tables of the output edges that happen in that state (einv: enable when "!A"
# has cell_rise and rise_transition only), so STA knows which value an enable can drive: with the side input
# constant (a bus driver whose data is tied), the other state's group is off by constant propagation and the
# output edge it cannot make does not reach the bus (signoff/chains bus chains).  Disable: one group per related
# pin without `when` holding cell_rise (0->Z) and cell_fall (1->Z), each from the one side state it happens in
# (OpenSTA wants both tables in a disable group: warning 1211), or one per side state where a table would come
# from more than one state or the senses differ.  Returns dicts {pin type sense when sdf_cond tables}.
proc lamx::lib::tsgroups {r o} {
    if {![dict exists $r tsarcs]} { return {} }
    set gs {}; set by {}
    foreach a [dict get $r tsarcs] {
        if {[dict get $a out] ne $o} continue
        if {[dict get $a type] eq "enable"} {
            lappend gs [dict create pin [dict get $a pin] type enable sense [dict get $a sense] \
                when [dict get $a when] sdf_cond [dict get $a sdf_cond] tables [dict get $a tables]]
        } else { dict lappend by [dict get $a pin] $a }
    }
    dict for {pin as} $by {
        set names {}; set senses {}; set clash 0
        foreach a $as {
            dict set senses [dict get $a sense] 1
            foreach t {cell_rise cell_fall} {
                if {![dict exists $a tables $t]} continue
                if {[dict exists $names $t]} { set clash 1 }
                dict set names $t [dict get $a tables $t]
            }
        }
        if {!$clash && [dict size $senses] == 1} {
            lappend gs [dict create pin $pin type disable sense [lindex [dict keys $senses] 0] when "" sdf_cond "" tables $names]
        } else {
            foreach a $as { lappend gs [dict create pin $pin type disable sense [dict get $a sense] \
                when [dict get $a when] sdf_cond [dict get $a sdf_cond] tables [dict get $a tables]] }
        }
    }
    return $gs
}
# the internal_power groups of the three-state arcs of result r (per related pin and side state, with `when`)
proc lamx::lib::tspower_of {r} { expr {[dict exists $r tspower] ? [dict get $r tspower] : {}} }

# the bench, in words and as '@bench KEY = VALUE' lines (read by independent checkers: signoff/libcheck)
proc lamx::lib::bench_text {corner V} {
    set n [namespace current]::num
    lassign $lamx::env::hold hk hv
    set win [expr {[lamx::env::window $corner]*1e9}]
    set dv $lamx::env::drive
    set L {}
    lappend L "   Switching input: driven by $dv (its extracted netlist, supply VDD), whose input is an ideal linear ramp of"
    lappend L "   [$n $lamx::env::drv_slew] ns (20-80 %); a capacitor from the driver's output to ground (the rest of the net's fanout)"
    lappend L "   is iterated (<= $lamx::env::drv_iter ngspice runs per cell and corner, the first capacitor = the one that gives the driver"
    lappend L "   alone that slew less the pin's capacitance) until the 20-80 % time MEASURED AT THE CELL PIN"
    lappend L "   equals the slew index within [expr {100*$lamx::env::drv_tol}] %.  Where the pin edge is slower than the index even with no"
    lappend L "   capacitor, the entry is taken with none (the fastest edge the weakest driver gives; a faster edge needs a"
    lappend L "   stronger driver, which also makes a pass-transistor input faster, so such entries err on the slow side)."
    if {$hk eq "cell"} {
        lappend L "   Static side inputs: held by the output of $hv, its input tied to the opposite rail."
    } else {
        lappend L "   Static side inputs: a DC rail through [$n $hv] ohm."
    }
    lappend L "   Why a real driver: a pass-transistor input (one that feeds a diffusion) passes charge on to the outputs, so"
    lappend L "   its arcs depend on what drives and holds it; a stiff source made them up to 2x optimistic on real paths."
    lappend L "   Slew: 20-80 % of VDD, slew_derate_from_library 1.0 (transition values are 20-80 % times)."
    lappend L "   Delay: 50 % input (at the cell pin) to 50 % output.  Non-measured outputs carry [$n $lamx::env::side_load] pF."
    set pl [join [lmap x $lamx::env::pincap_load { expr {$x eq "max_capacitance" ? "its own max_capacitance" : "the smallest load index"} }] " and with "]
    set cxs [join [lmap x $lamx::env::cap_extra { expr {$x == 0 ? "no capacitor" : "[$n $x] pF"} }] " and with "]
    lappend L "   Pin capacitance: the capacitor that gives the driver ($dv, same input ramp) the same 50 %-50 % delay, and"
    lappend L "   the same 20-80 % pin slew, as the pin does; the larger of the two, linear between reference capacitors"
    lappend L "   simulated in the same deck.  Taken with $cxs on the driver's output, each output loaded with $pl,"
    lappend L "   every side state that switches an output; the largest is written, per edge (rise_capacitance: the pin"
    lappend L "   rises).  This is the load STA needs for the driver's delay and slew: a light output load lets a gate's"
    lappend L "   Miller capacitance count fully, a heavy one makes a pass-transistor input pass more charge on.  For a"
    lappend L "   pass-transistor input the total charge is larger still (part flows later, through the pass devices)."
    lappend L "   Energy: internal_power rise_power/fall_power entries are internal energy per event (pJ), defined so that"
    lappend L "   internal + net switching energy as STA counts it = the energy drawn in simulation.  STA charges"
    lappend L "   C_pin*VDD^2 to a rising input net (C_pin = the pin's rise_capacitance) and C_load*VDD^2 to each rising"
    lappend L "   output net, so both are subtracted:  E_int = {VDD*(charge from VPWR + charge into every input that ends"
    lappend L "   high) - leakage(final state)*[$n $win] ns - VDD^2*(load C of rising outputs + rise_capacitance of a rising input)}"
    lappend L "   / (number of outputs that switch), entered in each switching output's arc (rise_power if it rises)."
    lappend L "   Negative entries are real: the input driver pays part of the cell's own charge."
    lappend L "   Leakage: DC power of all sources per input state (ideal DC sources through [$n $lamx::env::r_drv] ohm), average ="
    lappend L "   cell_leakage_power."
    set fr [$n $lamx::env::ts_frac]; set pr [$n $lamx::env::ts_pull]
    lappend L "   Three-state outputs (three_state: the output is undriven while the expression is true): combinational arcs"
    lappend L "   only in the side states where the output is driven with the pin low and high.  three_state_enable (the pin"
    lappend L "   edge that drives it; timing_sense positive_unate for a rising edge): the output starts at the rail opposite"
    lappend L "   the level it is driven to (an initial condition: held during the DC operating point, released at time 0,"
    lappend L "   before the edge); 50 %-50 % delay, 20-80 % transition; cell_rise/rise_transition Z->1, cell_fall Z->0."
    lappend L "   three_state_disable (the opposite edge): a $pr ohm resistor from the output to the rail opposite its driven"
    lappend L "   level (a source apart from VPWR) pulls it once the cell lets go; delay = pin 50 % to the output [expr {100*$lamx::env::ts_frac}] % of"
    lappend L "   VDD away from its driven rail (cell_rise 0->Z, cell_fall 1->Z; rise/fall_transition scalar 0: the cell gives"
    lappend L "   the undriven output no edge).  The pull holds a driven"
    lappend L "   output within [expr {50*$lamx::env::ts_frac}] % of its rail (checked); after the cell lets go, the rest of the move is the pull's RC"
    lappend L "   (0.105 * R * C for the full [expr {100*$lamx::env::ts_frac}] %), so at large loads the entry is mostly the bench's time constant."
    lappend L "   Enable: one group per pin and side state, with its `when`, holding the edges made in that state (einv: when"
    lappend L "   !A has Z->1 only); disable: one group per pin without `when` where each table comes from one side state."
    lappend L "   An output undriven before and after an edge starts at [$n $lamx::env::ts_idle]*VDD (initial"
    lappend L "   condition).  Pin capacitance also from the edges that enable or disable an output (same setup).  Energy"
    lappend L "   of an output disabled from high: less VDD * the charge out of its pin during the window (what the cell"
    lappend L "   passed on to the pull); an output counts as rising when the cell drives it high after the edge and it was"
    lappend L "   low or undriven before.  Leakage of a state with an undriven output: that output held through"
    lappend L "   [$n $lamx::env::r_drv] ohm at VGND and, in a second copy, at VDD; the larger power (its holder counted) is the state's."
    set hold [expr {$hk eq "cell" ? "cell $hv" : "r [$n $hv]"}]
    set pcl [join $lamx::env::pincap_load ,]
    foreach {k v} [list models $lamx::env::kit_lib section [lamx::env::corner $corner section] \
            temp_c [lamx::env::corner $corner temp] vdd_v $V \
            drive "cell_cext $dv input_slew_ns [$n $lamx::env::drv_slew]" hold $hold \
            other_load_pf [$n $lamx::env::side_load] \
            pincap "match $dv delay,slew max load $pcl extra_pf [join [lmap c $lamx::env::cap_extra {$n $c}] ,] refs_pf [join [lmap c $lamx::env::cap_refs {$n $c}] ,]" \
            energy_window_ns [$n $win] \
            energy "E = VDD*Q(VPWR) + sum(VDD*Q into inputs ending high) - leakage*window - VDD^2*(C of rising outputs + rise_capacitance of a rising input); entry = E / switching outputs" \
            leakage "DC power of all sources per input state (DC sources through [$n $lamx::env::r_drv] ohm); cell_leakage_power = average" \
            tristate_enable "ic opposite_rail" \
            tristate_disable "pull_ohm $pr to opposite_rail threshold_vdd $fr" \
            tristate_idle "ic_vdd [$n $lamx::env::ts_idle]" \
            tristate_energy "minus VDD*Q(out of the output pin) when disabled from high; rising = driven high after, low or undriven before" \
            tristate_leakage "hold_ohm [$n $lamx::env::r_drv] at_vdd 0,1 max"] {
        lappend L "   @bench $k = $v"
    }
    return $L
}
# bilinear value of table tab (dict si -> li -> v) at slew s, load l, on indices slews, loads (inside the grid)
proc lamx::lib::at {tab slews loads s l} {
    foreach {x xs} [list $s $slews $l $loads] v {i j} {
        set k 0
        while {$k < [llength $xs]-2 && $x > [lindex $xs [expr {$k+1}]]} { incr k }
        set $v $k
        set w_$v [expr {($x - [lindex $xs $k]) / ([lindex $xs [expr {$k+1}]] - [lindex $xs $k])}]
    }
    set v00 [dict get $tab $i $j]; set v01 [dict get $tab $i [expr {$j+1}]]
    set v10 [dict get $tab [expr {$i+1}] $j]; set v11 [dict get $tab [expr {$i+1}] [expr {$j+1}]]
    expr {(1-$w_i)*((1-$w_j)*$v00 + $w_j*$v01) + $w_i*((1-$w_j)*$v10 + $w_j*$v11)}
}
# refuse an output whose declared limits disagree with its own tables: within the legal inputs (slew up to the
# related pin's max_transition, load up to the output's max_capacitance; bilinear as STA reads a table, so the
# grid points inside and the boundary points are enough) every transition must be <= the output's max_transition
proc lamx::lib::check_limits {c o r func mc maxslew} {
    set slews [dict get $r slews]; set loads [dict get $r loads]
    if {$mc > [lindex $loads end] + 1e-12} { error "$c $o: max_capacitance $mc pF beyond the largest load index" }
    # combinational arcs and three-state enable arcs (the disable arcs have no transition)
    set all [dict get $r arcs]
    if {[dict exists $r tsarcs]} { foreach a [dict get $r tsarcs] { if {[dict get $a type] eq "enable"} { lappend all $a } } }
    foreach a $all {
        if {[dict get $a out] ne $o} continue
        set mt [lamx::env::max_tr $func [dict get $a pin]]
        if {$mt > [lindex $slews end] + 1e-12} { error "$c [dict get $a pin]: max_transition $mt ns beyond the largest slew index" }
        set ss [concat [lmap x $slews { if {$x >= $mt} continue; set x }] $mt]
        set ls [concat [lmap x $loads { if {$x >= $mc} continue; set x }] $mc]
        foreach t {rise_transition fall_transition} {
            if {![dict exists $a tables $t]} continue
            foreach s $ss { foreach l $ls {
                set v [at [dict get $a tables $t] $slews $loads $s $l]
                if {$v > $maxslew + 1e-9} {
                    error "$c $o: $t reaches [num $v] ns at input slew [num $s] ns, load [num $l] pF, past max_transition $maxslew ns within the legal inputs ([dict get $a pin] max_transition $mt ns, $o max_capacitance $mc pF)"
                }
            } }
        }
    }
}
proc lamx::lib::pgpin {pg} {
    switch $pg {
        VPWR { set t primary_power } VGND { set t primary_ground }
        VPB { set t nwell } VNB { set t pwell }
        default { error "unknown supply pin $pg" }
    }
    set l [list "        pg_pin ($pg) {" "            pg_type : $t;" "            voltage_name : $pg;"]
    if {$pg in {VPB VNB}} { lappend l "            physical_connection : device_layer;" }
    lappend l "        }"
    return $l
}

if {[info exists argv0] && [file tail $argv0] eq "liberty_write.tcl"} {
    set schematic 0
    if {[lindex $argv 0] eq "-schematic"} { set schematic 1; set argv [lrange $argv 1 end] }
    if {[llength $argv] < 1 || [llength $argv] > 2} { puts stderr "usage: liberty_write.tcl [-schematic] CORNER [OUTFILE]"; exit 2 }
    set corner [lindex $argv 0]
    set out [lindex $argv 1]
    if {$out eq ""} { set out [file join $lamx::env::root build lib [lamx::env::corner $corner libname].lib] }
    if {[catch {lamx::lib::write $corner $out $schematic} m]} { puts stderr "liberty_write FAIL: $m"; exit 1 }
    puts "liberty_write: wrote $m"
}
