# lamx_env.tcl -- the characterisation bench: its settings and the procs a result depends on (no deck
# writing here; report-only helpers are in lamx_report.tcl, so editing them re-characterises nothing).
# Corners, the input driver model, the table indices, .func reading, netlist preparation,
# the ngspice runner and the .meas result parser.  Sourced by lamx_char.tcl, simcheck.tcl,
# arccheck.tcl, compare_hd.tcl.  Entry points are bash wrappers that source scripts/kit.sh.
source [file join [file dirname [info script]] .. scripts registry.tcl]
source [file join [file dirname [info script]] .. scripts kitlib.tcl]
namespace eval lamx::env {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable kit_lib $::env(KIT_LIB)

    # corners: char/corners.txt (scripts/registry.tcl), keyed by the long name; lamx::env::corner reads them

    # ---- switching input: driven by a real cell of the library -------------------------------
    # ideal linear ramp (20-80 % time drv_slew) -> the driver cell (the weakest inverter of the library,
    # its own extracted netlist) -> the cell pin, with a capacitor on the driver's output standing for the
    # rest of the net's fanout.  The capacitor of every table point is iterated until the 20-80 % time
    # measured AT THE CELL PIN equals the slew index (tolerance drv_tol).  A pass-transistor input
    # (XOR-XNOR A, B) passes charge on to the outputs, so its delay depends on what drives it: a stiff
    # source makes those arcs optimistic on real paths.  Where the pin edge is slower than the index even
    # with no capacitor, the entry is taken there (the fastest edge this driver gives; a faster pin edge
    # needs a stronger driver, which also makes the cell faster, so the entry errs on the slow side).
    variable drive     lamx__inv_1
    variable drv_slew  0.03      ;# ns, 20-80 % time of the ideal ramp into the driver
    variable drv_slope 8e3       ;# s/F, the pin slew's growth with the capacitor where the references give none (iteration start)
    # r_drv: the Thevenin resistance of the function/full-swing bench (simcheck) and of leakage copies
    variable r_drv     400.0
    # ---- static (side) inputs: held by the output of the weakest driver of the library ----------
    # {cell C}: library inverter C (its extracted netlist) with its input tied to the opposite rail
    # drives the pin; {r R}: a DC source through R ohm.  Pass-transistor inputs (XOR-XNOR A, B) feed
    # the outputs from the held input, so a stiff holder would make those arcs optimistic.
    variable hold      {cell lamx__inv_1}
    variable drv_tol   0.01      ;# relative pin-slew tolerance after iteration
    variable drv_tolabs 0.2e-12  ;# or absolute (s), whichever larger
    variable drv_iter  5         ;# max ngspice runs of the slew iteration after run 0 (a count)

    # ---- table indices (Liberty units: ns, pF) --------------------------------------------
    variable slews {0.03 0.1 0.3 1.0}
    variable loads {0.0005 0.003 0.012 0.05}
    variable side_load 0.003     ;# pF on every output that is not the measured one
    # pin capacitance = the capacitance that gives the driver the same delay: the driver (as above, no
    # extra capacitor) drives the pin (every output at pincap_load, side inputs held) and, in the same deck,
    # each reference capacitor of cap_refs; its 50 %-50 % delay is matched by linear interpolation between
    # references (and its pin slew, see cap_match), per edge; worst case.  This is the load STA needs for the driver's delay and slew;
    # a pass-transistor input's total charge is larger (part flows later, through the pass devices to the
    # outputs) and is reported in the datasheet, not used by STA.
    # cap_extra: capacitors (pF) on the driver's output during the match (0: the driver alone, a net of one
    # fanout; more values widen the worst case to slower pin edges); cap_match: what is matched, the largest
    # wins -- delay (50 %-50 % driver delay) and slew (20-80 % at the pin): STA takes both the driver's delay
    # and its slew from the one pin capacitance, so the larger errs on the slow side for the other
    variable cap_extra {0}
    variable cap_match {delay slew}
    variable cap_refs  {0.0002 0.0005 0.001 0.002 0.003 0.005 0.0075 0.01 0.015 0.02 0.03 0.045 0.065 0.1 0.15 0.22 0.3}
    # outputs' load during the pin-capacitance measurement, each of: min_load (the smallest load index: the
    # output swings during the input edge, so a gate's Miller capacitance counts fully) and max_capacitance
    # (each output at its own declared max_capacitance: a pass-transistor input passes more charge on to a
    # larger load); the largest result is taken
    variable pincap_load {min_load max_capacitance}
    # thresholds
    variable slew_lo 0.2
    variable slew_hi 0.8
    variable dly_th  0.5
    # transient window: every copy has one edge at t0; stop at t0+win (win_ns of the corner table)
    variable t0  0.2e-9
    # time-step control (measured against a 1 ps reference on a subset of xorxnor2 points:
    # worst delay/transition difference 1 %, 0.7 ps): largest step tmax everywhere plus a
    # breakpoint comb (a dummy PWL source) every comb_step during comb_span after each edge.
    variable tmax      6e-12
    variable comb_step 3e-12
    variable comb_span 0.6e-9
    variable spopts {method=gear reltol=1e-4 klu}
    variable settle 0.02         ;# outputs must be within 2 % of a rail at the end of a window
    # most transistors in one ngspice deck (a count): ngspice keeps a model copy per kit transistor (~0.7 MB each), so
    # a run's copies go into as few near-equal decks as keep each under ~3 GB (every cell of today fits one deck)
    variable deck_devices 4000

    # ---- three-state outputs (.func `three_state`: high impedance while the expression is true) ------------
    # Per copy, an output that is driven before and after the edge is loaded as above.  Otherwise:
    # * enable (undriven before the edge, driven after): it starts at the rail opposite the value it is driven
    #   to -- an initial condition (.ic) that holds the node during the DC operating point and is released at
    #   time 0, 0.2 ns before the edge; delay 50 %-50 % and 20-80 % transition as for combinational arcs.
    # * disable (driven before, undriven after): a resistor of ts_pull ohm from the output to the rail opposite
    #   its driven level (a separate source, not the cell's VPWR) pulls it once the cell lets go; delay = pin
    #   50 % to the output ts_frac*VDD away from its driven rail.  ts_pull: weak enough that the driving cell
    #   holds the output within ts_frac/2 of its rail (checked in every copy; the einv's largest output
    #   resistance, 9.8 kohm at ss, gives 1.9 %), strong enough that the cell's off-state leakage (< 2 nA, ss
    #   100 C) is 1000x below its current.  What remains after the cell lets go is the pull's RC: 0.105 *
    #   ts_pull * C for the last (ts_frac - offset) of the move, so at large loads the entry is mostly the bench's
    #   own time constant (0.05 pF: ~2 ns); at the smallest load it is the cell's own turn-off.
    # * undriven before and after: starts at VGND (.ic), nothing attached but its load.
    # * leakage of a state in which an output is undriven: the output held through r_drv by a DC source at
    #   VGND and, in a second copy, at VDD (a bus another driver holds at either level); the larger power of
    #   the two (every source counted, the output's holder included) is the state's leakage_power.
    variable ts_pull  500e3      ;# ohm
    variable ts_frac  0.1        ;# fraction of VDD
    variable ts_idle  0          ;# V/VDD, start of an output undriven before and after the edge
}

# lamx::env::corners: the corner names of char/corners.txt, in its order
proc lamx::env::corners {} { lamx::reg::corners }
# lamx::env::corner: one property of corner c: section (kit model section), temp (C), vdd (V), libname (the
# Liberty library name), opcond (operating_conditions name), or any column of char/corners.txt
proc lamx::env::corner {c key} {
    set model [lamx::reg::corner $c model]
    switch -- $key {
        section { return $model }
        libname { return lamx__$c }
        opcond  { return $c }
        default { return [lamx::reg::corner $c $key] }
    }
}
# lamx::env::window: the characterisation window after each edge (s)
proc lamx::env::window {c} { expr {[lamx::reg::corner $c win_ns] * 1e-9} }

# read cells/<cell>/<cell>.func (scripts/registry.tcl, checked there) -> dict {inputs {..} outputs {..}
# functions {out expr ..} three_state {..} max_capacitance {..} max_transition {..}}
proc lamx::env::read_func {cell} {
    set d [lamx::reg::cell $cell]
    dict create inputs [dict get $d inputs] outputs [dict get $d outputs] functions [dict get $d functions] \
        three_state [dict get $d three_state] max_capacitance [dict get $d max_capacitance] max_transition [dict get $d max_transition]
}
# declared max_transition (ns) of input p of a read_func dict: the cell's own value, else the largest slew index
proc lamx::env::max_tr {func p} {
    variable slews
    if {[dict exists $func max_transition $p]} { return [dict get $func max_transition $p] }
    return [lindex $slews end]
}
# declared max_capacitance (pF) of output o of a read_func dict: the cell's own value, else the largest load index
proc lamx::env::max_cap {func o} {
    variable loads
    if {[dict exists $func max_capacitance $o]} { return [dict get $func max_capacitance $o] }
    return [lindex $loads end]
}
# the netlist a cell is characterised from (as char/netlist.sh): extracted when it exists, else the schematic
proc lamx::env::netlist_of {cell} {
    variable root
    set ext [file join $root build $cell ext $cell.spice]
    if {(![info exists ::env(LAMX_NETLIST)] || $::env(LAMX_NETLIST) ne "schematic") && [file exists $ext]} { return $ext }
    return [file join $root cells $cell $cell.spice]
}

# Liberty boolean expressions: the registry's evaluator (scripts/registry.tcl), one for the repository.
# lib2tcl gets the registry proc's own body (signoff/chains copies it into its decks with `info body`).
proc lamx::env::lib2tcl {e} [info body lamx::reg::lib2tcl]
proc lamx::env::evalfn {e vals} { lamx::reg::evalfn $e $vals }
# output o of a read_func dict is driven in input state vals: no three_state expression, or it is false there
proc lamx::env::driven {func o vals} {
    if {![dict exists $func three_state $o]} { return 1 }
    expr {![evalfn [dict get $func three_state $o] $vals]}
}

# Copy a netlist into the run folder.  Devices named sky130_fd_pr__special_nfet_01v8 (Magic
# extraction) are kept when the combined model library has a bin for their W/L, else mapped to
# sky130_fd_pr__nfet_01v8 (the special model is only binned for W = 0.36..0.42 um).
# Returns dict {file path pins {..} notes {..}}.
proc lamx::env::prep_netlist {cell netlist dir} {
    variable kit_lib
    set fh [open $netlist]; set txt [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $txt { } txt
    set bins [lamx::env::special_bins]
    set out {}; set notes {}; set pins {}; set insub 0; set nmap 0; set nkeep 0
    foreach line [split $txt \n] {
        # Magic marks some capacitors with a trailing "**FLOATING" comment
        regsub {\s\*\*.*$} $line {} line
        set l [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $l -> nm rest]} {
            if {$nm eq $cell} {
                foreach w $rest { if {[string first = $w] < 0} { lappend pins $w } }
            }
        }
        if {[regexp -nocase {^x\S*\s.*sky130_fd_pr__special_nfet_01v8\s} "$l "]} {
            set w [lamx::env::devparam $l w]; set len [lamx::env::devparam $l l]
            set ok 0
            foreach b $bins { lassign $b l0 l1 w0 w1
                if {$len >= $l0-1e-9 && $len <= $l1+1e-9 && $w >= $w0-1e-9 && $w <= $w1+1e-9} { set ok 1 } }
            if {!$ok} {
                regsub {sky130_fd_pr__special_nfet_01v8} $line {sky130_fd_pr__nfet_01v8} line
                incr nmap
            } else { incr nkeep }
        }
        lappend out $line
    }
    if {$pins eq {}} { error "no .subckt $cell in $netlist" }
    if {$nmap} { lappend notes "$nmap special_nfet_01v8 device(s) outside the model's W/L bins mapped to nfet_01v8" }
    if {$nkeep} { lappend notes "$nkeep special_nfet_01v8 device(s) simulated with the special model" }
    file mkdir $dir
    set f [file join $dir $cell.net.spice]
    set fh [open $f w]; puts $fh [join $out \n]; close $fh
    dict create file $f pins $pins notes $notes
}
# W or L of a device line in um (accepts 0.65, 650000u style, 6.5e-07)
proc lamx::env::devparam {line p} {
    if {![regexp -nocase "\\s${p}=(\\S+)" $line -> v]} { error "no $p= in: $line" }
    set v [lamx::env::spnum $v]
    # values below 1e-3 are metres
    if {$v < 1e-3} { set v [expr {$v * 1e6}] }
    return $v
}
proc lamx::env::spnum {s} {
    set s [string tolower $s]
    if {[regexp {^([-+0-9.e]+)(meg|[tgkmunpfa])?} $s -> n u]} {
        set m [dict get {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18} $u]
        return [expr {$n * $m}]
    }
    error "not a number: $s"
}
# W/L bins (um) of the special nfet model, read from the kit
proc lamx::env::special_bins {} {
    variable kit_lib
    set f [file join [file dirname $kit_lib] .. .. libs.ref sky130_fd_pr spice sky130_fd_pr__special_nfet_01v8__tt.pm3.spice]
    if {![file exists $f]} { return {} }
    set fh [open $f]; set t [read $fh]; close $fh
    set bins {}
    foreach {- a b c d} [regexp -all -inline {lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)\s+wmax\s*=\s*(\S+)} $t] {
        lappend bins [list [expr {$a*1e6}] [expr {$b*1e6}] [expr {$c*1e6}] [expr {$d*1e6}]]
    }
    return $bins
}

# write .spiceinit and run ngspice in batch (the kit's models through scripts/kitlib.tcl); returns stdout text;
# errors on failure
proc lamx::env::ngspice {dir deck} {
    lamx::kitlib::deck $deck
    set fh [open [file join $dir .spiceinit] w]
    puts $fh "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
    close $fh
    set log [file rootname $deck].out
    set cwd [pwd]; cd $dir
    set rc [catch {exec ngspice -b [file tail $deck] > [file tail $log] 2>@1} msg]
    cd $cwd
    set fh [open $log]; set t [read $fh]; close $fh
    if {$rc} {
        if {![regexp {Total elapsed time} $t]} { error "ngspice failed on $deck: $msg (see $log)" }
    }
    foreach l [split $t \n] {
        if {[regexp -nocase {^\s*(error|fatal)} $l] && ![regexp -nocase {measure} $l]} {
            error "ngspice error in $deck: $l (see $log)"
        }
    }
    return $t
}
# parse "name = value" measurement lines -> dict (names lower case)
proc lamx::env::meas {text} {
    set d {}
    foreach l [split $text \n] {
        if {[regexp {^([a-z][a-z0-9_.]*)\s+=\s+([-+0-9.eE]+)} $l -> n v]} { dict set d $n $v }
    }
    return $d
}
