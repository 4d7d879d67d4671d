#!/usr/bin/env bash
# t24 library netlist view: lib/lamx.spice equals the regenerated build/lib/lamx.spice; every cell's subckt has
# its ports in the declared order (scripts/registry.tcl ports: the .func inputs sorted, VGND VNB VPB VPWR, the
# outputs sorted), in lib/lamx.spice and in the op check below; copies of the library netlist with two ports of one
# subckt line exchanged (every cell, tests/lib.sh port_pairs) are refused, a copy written the same way with
# nothing exchanged passes, and views/spice_lib.tcl refuses to write a library from a schematic whose ports are
# exchanged (a one-cell tree; its control tree passes); with the kit's models at the first corner of
# char/corners.txt, an ngspice operating point of every cell at every input vector (ideal sources, no load)
# gives the .func value within 5 % of VDD.  A three-state output (.func three_state) is checked with simcheck's
# weak pull (r_weak) to VDD and, in a second copy, to VGND: where undriven it must follow the pull, where driven
# it must give the function against either pull (both within 5 % of VDD).
# Damaged copies must fail: the XOR-XNOR body with the XOR and XNOR nets traded; every three-state cell's output
# stack forced on (its enable devices' gates on the rails: the output is always driven).  Limit cases on every
# three-state output (damage_lib.tcl swing / tristate on the library netlist at the same corner): a gated element
# inside the cell puts the weakest state's driven level against the opposing pull, and the undriven level
# following each pull, at 0.94 / 0.06 VDD (must fail) and 0.96 / 0.04 VDD (must pass), each landing within
# 0.002 VDD of its target with every other level inside the limit.
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
make -s spice || die "make spice failed"
cmp -s lib/lamx.spice build/lib/lamx.spice || die "lib/lamx.spice differs from build/lib/lamx.spice (run make lib)"
d=$root/build/tests/t24; rm -rf $d; mkdir -p $d/ok $d/bad $d/stack
K1=$(tclsh scripts/registry.tcl corners | head -1) || die "corners"
# damaged copy: inside the XOR-XNOR body (device lines), the nets XOR and XNOR trade names
sed -E '/^\.subckt lamx__xorxnor2_1 /,/^\.ends/{/^X/{s/\bXOR\b/@@/g; s/\bXNOR\b/XOR/g; s/@@/XNOR/g}}' build/lib/lamx.spice > $d/bad/lamx.spice
! cmp -s build/lib/lamx.spice $d/bad/lamx.spice || die "could not damage the copy"
# check NETLIST DIR [CELL]: exit 0 when every vector of every logic cell is right; with CELL, also the lines
# `LEVEL NETLIST OUT hi_min H lo_max L` of CELL's outputs (OUT:hiz for an undriven output following the pull) and
# `VERDICT PASS|FAIL NETLIST` (damage_lib.tcl verdicts)
check() {
  LAMX_NET=$1 LAMX_DIR=$2 LAMX_CELL=${3:-} LAMX_CORNER=$K1 tclsh <<'TCL'
source char/lamx_env.tcl
source char/simcheck.tcl
set net $::env(LAMX_NET); set dir $::env(LAMX_DIR); set lcell $::env(LAMX_CELL); set k1 $::env(LAMX_CORNER)
set f [open $net]; set txt [read $f]; close $f
set V [lamx::env::corner $k1 vdd]
set deck "* t24 op of every cell at every vector\n.lib $::env(KIT_LIB) [lamx::env::corner $k1 section]\n.include $net\n.temp [lamx::env::corner $k1 temp]\n"
append deck "Vdd vdd 0 $V\nVpull vpull 0 $V\n"
set checks {}; set k 0; set bad 0
foreach c [lamx::reg::cells logic] {
    set fn [lamx::env::read_func $c]
    if {![regexp -line "^\\.subckt $c (.*)$" $txt -> ports]} { puts "FAIL $c: no subckt"; incr bad; continue }
    set want [lamx::reg::ports $c]
    if {$ports ne $want} { puts "FAIL $c: ports in the order {$ports}, want the declared order {$want}"; incr bad; continue }
    set ins [dict get $fn inputs]; set n [llength $ins]
    set tso [lmap o [dict get $fn outputs] { if {![dict exists $fn three_state $o]} continue; set o }]
    for {set v 0} {$v < (1 << $n)} {incr v} {
        set vals {}
        set i $n
        foreach p $ins { incr i -1; dict set vals $p [expr {($v >> $i) & 1}] }
        # a cell with three-state outputs: one copy with them pulled up, one pulled down
        foreach u [expr {[llength $tso] ? {up down} : {none}}] {
            set conn {}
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
                set lk $o; set how ""
                set exp [lamx::env::evalfn [dict get [dict get $fn functions] $o] $vals]
                if {$o in $tso} {
                    append deck "RW${k}_$o o${k}_$o [expr {$u eq {up} ? {vpull} : 0}] $lamx::simcheck::r_weak\n"
                    if {[lamx::env::driven $fn $o $vals]} { set how " (driven, pull $u)" } else { set exp [expr {$u eq "up"}]; set lk $o:hiz; set how " (undriven, pull $u)" }
                }
                lappend checks [list $c $vals $o o${k}_$o $exp $lk $how]
            }
            incr k
        }
    }
}
append deck ".control\nop\n"
foreach ch $checks { append deck "echo VAL [lindex $ch 3] \$&v([lindex $ch 3])\n" }
append deck ".endc\n.end\n"
set f [open $dir/op.sp w]; puts $f $deck; close $f
set f [open $dir/.spiceinit w]; puts $f "set num_threads=1\nset ngbehavior=hsa"; close $f
source scripts/kitlib.tcl; lamx::kitlib::deck $dir/op.sp
if {[catch {exec sh -c "cd $dir && ngspice -b op.sp > op.log 2>&1"}]} {}
set f [open $dir/op.log]; set log [read $f]; close $f
set lev {}
foreach ch $checks {
    lassign $ch c vals o node exp lk how
    if {![regexp -line "^VAL $node (\\S+)" $log -> got]} { puts "FAIL $c $vals $o: no value in $dir/op.log"; incr bad; continue }
    if {$c eq $lcell} { dict lappend lev $lk$exp [expr {$got/$V}] }
    set target [expr {$exp * $V}]
    if {abs($got - $target) > 0.05 * $V} { puts "FAIL $c $vals$how: $o = $got V, want $target V"; incr bad } else { puts "ok $c $vals $o = $got V$how" }
}
puts "[llength $checks] output values checked, $bad wrong"
set fail [expr {$bad || [llength $checks] == 0}]
if {$lcell ne ""} {
    set fn [lamx::env::read_func $lcell]
    foreach o [concat [dict get $fn outputs] [lmap o [dict get $fn outputs] { if {![dict exists $fn three_state $o]} continue; set o "$o:hiz" }]] {
        set h -; set l -
        if {[dict exists $lev ${o}1]} { set h [format %.5f [tcl::mathfunc::min {*}[dict get $lev ${o}1]]] }
        if {[dict exists $lev ${o}0]} { set l [format %.5f [tcl::mathfunc::max {*}[dict get $lev ${o}0]]] }
        puts "LEVEL $net $o hi_min $h lo_max $l"
    }
    puts "VERDICT [expr {$fail ? {FAIL} : {PASS}}] $net"
}
exit $fail
TCL
}
# port order: every cell of the library netlist; copies with two ports exchanged are refused, the control passes
n=0; mkdir -p $d/ports
for c in $(tclsh scripts/registry.tcl cells); do
  for l in lib/lamx.spice build/lib/lamx.spice; do tclsh scripts/registry.tcl portcheck $c $l >/dev/null || die "$(tclsh scripts/registry.tcl portcheck $c $l)"; done
  swap_ports spice build/lib/lamx.spice $c VGND VGND $d/ports/$c.same.spice && cmp -s build/lib/lamx.spice $d/ports/$c.same.spice || die "$c: control copy"
  tclsh scripts/registry.tcl portcheck $c $d/ports/$c.same.spice >/dev/null || die "$c: control copy refused"
  while read -r p q; do
    f=$d/ports/$c.$p-$q.spice
    swap_ports spice build/lib/lamx.spice $c $p $q $f && ! cmp -s build/lib/lamx.spice $f || die "$c: could not exchange $p and $q"
    if tclsh scripts/registry.tcl portcheck $c $f >/dev/null; then die "damage not caught: $c ports $p and $q exchanged in lamx.spice"; fi
    n=$((n+1))
  done < <(port_pairs $c)
done
result "spice: every subckt of lib/lamx.spice in the declared order; $n copies with two ports exchanged refused"
# the writer: a one-cell tree (views/, scripts/registry.tcl, the cell's folder) whose schematic has its first two
# ports exchanged must be refused; the same tree with the schematic as it is writes the library
c=$(tclsh scripts/registry.tcl cells logic | head -1)
read -r p q < <(port_pairs $c)
for t in same bad; do
  r=$d/tree_$t; mkdir -p $r/views $r/scripts $r/cells; cp views/spice_lib.tcl $r/views/; cp scripts/registry.tcl $r/scripts/; cp -r cells/$c $r/cells/
  [ $t = bad ] && { swap_ports spice cells/$c/$c.spice $c $p $q $r/cells/$c/$c.spice || die "tree copy"; }
done
tclsh $d/tree_same/views/spice_lib.tcl $d/tree_same/lamx.spice $c > /dev/null || die "spice_lib refuses the control tree"
expect_fail "spice_lib.tcl writing $c with $p and $q exchanged" tclsh $d/tree_bad/views/spice_lib.tcl $d/tree_bad/lamx.spice $c
[ ! -e $d/tree_bad/lamx.spice ] || die "spice_lib left a library behind after refusing"
# the op check reads the port order too: the library with the first pair of a logic cell exchanged fails it
mkdir -p $d/swap; swap_ports spice build/lib/lamx.spice $c $p $q $d/swap/lamx.spice || die "swap copy"
expect_fail "op check of the library with $c's $p and $q exchanged" check $d/swap/lamx.spice $d/swap
check $root/build/lib/lamx.spice $d/ok || die "library netlist op check"
expect_fail "XOR and XNOR traded inside the library netlist" check $d/bad/lamx.spice $d/bad
# every three-state cell: the gates of the devices its three_state input(s) drive in the output stack put on the
# rails that turn them on (nfet gate -> VPWR, pfet gate -> VGND): the output is driven in every state
tso=$(tclsh <<'TCL'
source scripts/registry.tcl
foreach c [lamx::reg::cells logic] { if {[dict size [lamx::reg::get $c three_state]]} { puts $c } }
TCL
) || die "registry"
[ -n "$tso" ] || result "no three-state cell in the registry: no three-state damage or limit cases"
for c in $tso; do
  # devices whose drain or source is a three-state output: their gate nets (other than the cell's own inputs) are
  # the enable nets; every such device's gate goes to the rail that turns it on
  LAMX_C=$c tclsh > $d/stack/$c.spice <<'TCL' || die "stack damage of $c"
source scripts/registry.tcl
set c $::env(LAMX_C)
set f [open build/lib/lamx.spice]; set t [read $f]; close $f
set outs [dict keys [lamx::reg::get $c three_state]]
set in 0; set n 0; set r {}
foreach l [split $t \n] {
    if {[regexp "^\\.subckt $c " $l]} { set in 1 }
    if {$in && [regexp {^\.ends} $l]} { set in 0 }
    if {$in && [regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $l -> nm dr g so b model rest]} {
        if {$dr in $outs || $so in $outs} {
            set on [expr {[string match *nfet* $model] ? "VPWR" : "VGND"}]
            set l "$nm $dr $on $so $b $model$rest"; incr n
        }
    }
    lappend r $l
}
if {!$n} { error "$c: no device on a three-state output" }
puts -nonewline [join $r \n]
TCL
  ! cmp -s build/lib/lamx.spice $d/stack/$c.spice || die "could not damage $c"
  mkdir -p $d/stack/$c
  expect_fail "$c output stack always on (undriven output driven)" check $d/stack/$c.spice $d/stack/$c
done
# limit cases: the makers size elements on the library netlist at the corner checked here
pairs=""; for c in $tso; do pairs="$pairs $c $root/build/lib/lamx.spice"; done
if [ -n "$pairs" ]; then
  tclsh char/damage_lib.tcl swing $K1 $d/lim $pairs > $d/lim_swing.log 2>&1 || { cat $d/lim_swing.log; die "swing limit netlists"; }
  tclsh char/damage_lib.tcl tristate $K1 $d/lim $pairs > $d/lim_tristate.log 2>&1 || { cat $d/lim_tristate.log; die "tristate limit netlists"; }
fi
for c in $tso; do
  for m in $d/lim/$c.manifest $d/lim/$c.tristate.manifest; do
    o=$m.out; : > $o; i=0
    for f in $(awk '{print $1}' $m); do i=$((i+1)); mkdir -p $m.d/$i; check $f $m.d/$i $c >> $o 2>&1; done
    tclsh char/damage_lib.tcl verdicts $m $o "op check $(basename $m .manifest)" > $o.verdicts || { grep -v '^ok' $o.verdicts; die "limit cases $(basename $m)"; }
    result "$(tail -1 $o.verdicts)"
  done
done
result "spice: lib/lamx.spice = regenerated; ports in the declared order; op point right at every vector ($K1), three-state outputs against a weak pull"
