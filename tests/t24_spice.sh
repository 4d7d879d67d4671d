#!/usr/bin/env bash
# t24 library netlist view: lib/lamx.spice equals the regenerated build/lib/lamx.spice; every logic cell's
# subckt has the .func pins plus VGND VNB VPB VPWR; with the kit's tt models, an ngspice operating point of
# every cell at every input vector (ideal sources, no load) gives the .func value within 5 % of VDD.
# A copy whose XOR-XNOR body has the XOR and XNOR nets traded must fail.
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
make -s spice || die "make spice failed"
cmp -s lib/lamx.spice build/lib/lamx.spice || die "lib/lamx.spice differs from build/lib/lamx.spice (run make lib)"
d=$root/build/tests/t24; rm -rf $d; mkdir -p $d/ok $d/bad
# damaged copy: inside the XOR-XNOR body (device lines), the nets XOR and XNOR trade names
sed -E '/^\.subckt lamx__xorxnor2_1 /,/^\.ends/{/^X/{s/\bXOR\b/@@/g; s/\bXNOR\b/XOR/g; s/@@/XNOR/g}}' build/lib/lamx.spice > $d/bad/lamx.spice
! cmp -s build/lib/lamx.spice $d/bad/lamx.spice || die "could not damage the copy"
# check NETLIST DIR: exit 0 when every vector of every logic cell is right
check() {
  LAMX_NET=$1 LAMX_DIR=$2 tclsh <<'TCL'
source char/lamx_env.tcl
set net $::env(LAMX_NET); set dir $::env(LAMX_DIR)
set f [open $net]; set txt [read $f]; close $f
set V 1.8; set deck "* t24 op of every cell at every vector\n.lib $::env(KIT_LIB) tt\n.include $net\n.temp 25\n"
append deck "Vdd vdd 0 $V\n"
set checks {}; set k 0; set bad 0
foreach d [lsort [glob cells/lamx__*]] {
    set c [file tail $d]
    set fn [lamx::env::read_func $c]
    if {[dict get $fn outputs] eq {}} continue
    if {![regexp -line "^\\.subckt $c (.*)$" $txt -> ports]} { puts "FAIL $c: no subckt"; incr bad; continue }
    set want [lsort [concat [dict get $fn inputs] [dict get $fn outputs] VGND VNB VPB VPWR]]
    if {[lsort $ports] ne $want} { puts "FAIL $c: ports {$ports}, want {$want}"; incr bad; continue }
    set ins [dict get $fn inputs]; set n [llength $ins]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vals {}; set conn {}
        set i $n
        foreach p $ins { incr i -1; dict set vals $p [expr {($v >> $i) & 1}] }
        foreach p $ports {
            switch -- $p {
                VPWR - VPB { lappend conn vdd }
                VGND - VNB { lappend conn 0 }
                default {
                    if {[dict exists $vals $p]} { lappend conn [expr {[dict get $vals $p] ? "vdd" : "0"}] } else { lappend conn o${k}_$p }
                }
            }
        }
        append deck "X$k $conn $c\n"
        foreach o [dict get $fn outputs] {
            lappend checks [list $c $vals $o o${k}_$o [lamx::env::evalfn [dict get [dict get $fn functions] $o] $vals]]
        }
        incr k
    }
}
append deck ".control\nop\n"
foreach ch $checks { append deck "echo VAL [lindex $ch 3] \$&v([lindex $ch 3])\n" }
append deck ".endc\n.end\n"
set f [open $dir/op.sp w]; puts $f $deck; close $f
set f [open $dir/.spiceinit w]; puts $f "set num_threads=1\nset ngbehavior=hsa"; close $f
if {[catch {exec sh -c "cd $dir && ngspice -b op.sp > op.log 2>&1"}]} {}
set f [open $dir/op.log]; set log [read $f]; close $f
foreach ch $checks {
    lassign $ch c vals o node exp
    if {![regexp -line "^VAL $node (\\S+)" $log -> got]} { puts "FAIL $c $vals $o: no value in $dir/op.log"; incr bad; continue }
    set target [expr {$exp * $V}]
    if {abs($got - $target) > 0.05 * $V} { puts "FAIL $c $vals: $o = $got V, want $target V"; incr bad } else { puts "ok $c $vals $o = $got V" }
}
puts "[llength $checks] output values checked, $bad wrong"
exit [expr {$bad || [llength $checks] == 0}]
TCL
}
check $root/build/lib/lamx.spice $d/ok || die "library netlist op check"
expect_fail "XOR and XNOR traded inside the library netlist" check $d/bad/lamx.spice $d/bad
result "spice: lib/lamx.spice = regenerated; ports match .func; op point right at every vector (tt)"
