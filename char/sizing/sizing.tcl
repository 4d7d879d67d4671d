# char/sizing/sizing.tcl -- called by char/sizing/run.sh (which sources scripts/kit.sh first).
# RC sizing of lamx__xorxnor2_1 by the method of Kandpal et al., TVLSI 28(6) 2020, eqs. (1)-(4).
# Every number written to the doc comes from the ngspice runs below; nothing is typed by hand.
set root  $::env(LAMX_ROOT)
set klib  $::env(KIT_LIB)
source $root/scripts/kitlib.tcl
set out   $root/build/sizing
set doc   $root/docs/xorxnor2_sizing.md
set cell  lamx__xorxnor2_1
set update_doc [expr {[lsearch $argv --no-doc] < 0}]
# --check: write nothing into docs/; exit 1 unless the widths the method reaches are the schematic's and the
# generated blocks of the doc regenerate exactly (test t17)
set check [expr {[lsearch $argv --check] >= 0}]
if {$check} { set update_doc 0; set out $root/build/sizing_verify }
# --cell FILE: use another schematic of the cell (check of the bench on a damaged netlist); implies --no-doc
set cellfile $root/cells/$cell/$cell.spice
if {[set i [lsearch $argv --cell]] >= 0} {
    set cellfile [file normalize [lindex $argv [expr {$i+1}]]]; set update_doc 0
    set out $root/build/sizing_check/[file rootname [file tail $cellfile]]
}

# ---------------------------------------------------------------- bench settings
set VDD   1.8
set TEMP  25
set L     0.15
# Drain/source diffusion geometry assumed for every device in the "geo" variant and in the RC model:
# an unshared diffusion 0.29 um long (what magic's sky130 device generator draws for nf=1:
# Magic-extracted devices come out as ad = as = 0.29*W, pd = ps = 2*(W+0.29)).  Not shared with a neighbour
# (upper bound: a diffusion shared by two gates is split between them in the extraction).
set SDLEN 0.29
set WN_MIN 0.42 ; set WN_MAX 0.65 ; set WP_MIN 0.42 ; set WP_MAX 1.00 ; set WSTEP 0.01
set START_N [format %.2f $WN_MIN]; set START_P [format %.2f [expr {2*$WN_MIN}]]
set WN_TAB_MIN 0.36   ;# R table also covers the special_nfet range
set PERIOD 2.0        ;# ns per input state in the transient bench
set TRISE  0.05       ;# ns, ideal source edge before the two shaping inverters
set NLOAD  4          ;# fanout: lamx__inv_1 inputs on each output
set runs 0

# before = the unsized start of the method: every nfet at WN_MIN, every pfet at twice that (2:1 for the
# hole mobility); the schematic is read for its connections (and, with --check, compared with the result)
proc read_cell {path} {
    set dev {}
    set f [open $path]; set lines [split [read $f] \n]; close $f
    foreach ln $lines {
        if {[regexp -nocase {^X(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+).*\sw=([0-9.]+)} $ln -> n d g s b m w]} {
            dict set dev $n [list $d $g $s $b $m $w]
        }
    }
    return $dev
}
set xdev [read_cell $cellfile]
set idev [read_cell $root/cells/lamx__inv_1/lamx__inv_1.spice]
set devs {P1 P2 P3 P4 P5 N1 N2 N3 N4 N5}
foreach d $devs {
    if {![dict exists $xdev $d]} { puts stderr "sizing: device $d missing from the schematic"; exit 1 }
    dict set before $d [expr {[string index $d 0] eq "N" ? $START_N : $START_P}]
}
set inv_wn [lindex [dict get $idev MN] 5]
set inv_wp [lindex [dict get $idev MP] 5]

proc geo {w} {
    global SDLEN
    set a [format %.4f [expr {$w*$SDLEN}]]; set p [format %.4f [expr {2*($w+$SDLEN)}]]
    return "ad=$a as=$a pd=$p ps=$p"
}
proc fw {w} { format %.2f $w }
proc wlist {lo hi} {
    global WSTEP
    set r {}; set n [expr {round(($hi-$lo)/$WSTEP)}]
    for {set i 0} {$i <= $n} {incr i} { lappend r [fw [expr {$lo + $i*$WSTEP}]] }
    return $r
}
proc tag {w} { string map {. p} [fw $w] }

file delete -force $out
file mkdir $out
proc spiceinit {dir} {
    set f [open $dir/.spiceinit w]
    puts $f "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $f
}
proc ngspice {name deck} {
    global out runs
    set dir $out/$name; file mkdir $dir; spiceinit $dir
    set f [open $dir/$name.sp w]; puts -nonewline $f $deck; close $f
    lamx::kitlib::deck $dir/$name.sp
    incr runs
    if {[catch {exec sh -c "cd '$dir' && ngspice -b $name.sp >$name.out 2>&1"} err]} {
        puts stderr "sizing: ngspice $name failed ($err); see $dir/$name.out"; exit 1
    }
    set f [open $dir/$name.out]; set txt [read $f]; close $f
    if {[regexp -nocase {(^|\n)[^\n]*(error|no such vector|measure.*failed)[^\n]*} $txt m]} {
        puts stderr "sizing: ngspice $name: [string trim $m]"; exit 1
    }
    return $txt
}

# ---------------------------------------------------------------- 1. capacitances
set capw_n [list $WN_MIN $WN_MAX]
set capw_p [list $WP_MIN $WP_MAX]
set t0 0.1 ; set t1 [expr {0.1+1.0}] ; set tend 1.3
set up   "pwl(0 0 ${t0}n 0 ${t1}n $VDD)"
set down "pwl(0 $VDD ${t0}n $VDD ${t1}n 0)"
set d "* device capacitances: charge delivered by a 1 ns ramp 0<->VDD, C = |Q|/VDD\n"
append d ".lib $klib tt\n.temp $TEMP\nVdd vdd 0 $VDD\n"
set meas {}
foreach w $capw_n {
    set t [tag $w]
    # gate: S=D=B=0, gate 0 -> VDD (channel + overlaps + fringe)
    append d "Vcgn$t gn$t 0 $up\nXcgn$t 0 gn$t 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$L\n"
    # drain: G=S=B=0, drain 0 -> VDD; with diffusion geometry (junction + overlap) and without (overlap only)
    append d "Vcdn$t dn$t 0 $up\nXcdn$t dn$t 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$L [geo $w]\n"
    append d "Vcon$t on$t 0 $up\nXcon$t on$t 0 0 0 sky130_fd_pr__nfet_01v8 w=$w l=$L\n"
    foreach k {cgn cdn con} { lappend meas $k $w }
}
foreach w $capw_p {
    set t [tag $w]
    append d "Vcgp$t gp$t 0 $down\nXcgp$t vdd gp$t vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$L\n"
    append d "Vcdp$t dp$t 0 $down\nXcdp$t dp$t vdd vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$L [geo $w]\n"
    append d "Vcop$t op$t 0 $down\nXcop$t op$t vdd vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$L\n"
    foreach k {cgp cdp cop} { lappend meas $k $w }
}
append d ".control\ntran 1p ${tend}n\n"
foreach {k w} $meas {
    set v v$k[tag $w]
    append d "meas tran q$k[tag $w] integ i($v) from=0 to=${tend}n\n"
    append d "echo RES $k $w \$&q$k[tag $w]\n"
}
append d ".endc\n.end\n"
set txt [ngspice caps $d]
foreach ln [split $txt \n] {
    if {[regexp {^RES (\S+) (\S+) (\S+)} $ln -> k w q]} { dict set C $k $w [expr {abs($q)/$VDD*1e15}] }
}
# linear fit C(W) = a + b*W through the two widths (fF, um)
proc fit {k} {
    global C
    set ws [dict keys [dict get $C $k]]
    lassign $ws w1 w2; set c1 [dict get $C $k $w1]; set c2 [dict get $C $k $w2]
    set b [expr {($c2-$c1)/($w2-$w1)}]; set a [expr {$c1 - $b*$w1}]
    return [list $a $b]
}
foreach k {cgn cdn con cgp cdp cop} { set FIT($k) [fit $k] }
proc cap {k w} { global FIT; lassign $FIT($k) a b; expr {$a + $b*$w} }

# ---------------------------------------------------------------- 2. effective resistances
# quasi-static: a device discharges (charges) a node from its start level to VDD/2;
# t50 = C * integral dV/I(V);  R_eff := t50 / (ln2 * C), so that a single RC stage has t50 = ln2*R*C.
#  ns: nfet passing 0 (gate VDD, source 0), node VDD -> VDD/2       (N1, N2, N3, N4, N5)
#  ps: pfet passing 1 (gate 0, source VDD), node 0 -> VDD/2         (P1, P2, P3, P4, P5)
#  pw: pfet passing 0 (gate 0, far side 0), node VDD -> VDD/2       (weak: P1, P2 at AB=00)
#  nw: nfet passing 1 (gate VDD, far side VDD), node 0 -> VDD/2     (weak: N1, N2 at AB=11)
set rw_n [wlist $WN_TAB_MIN $WN_MAX]
set rw_p [wlist $WP_MIN $WP_MAX]
set d "* effective resistances\n.lib $klib tt\n.temp $TEMP\nVdd vdd 0 $VDD\nVo o 0 0\n"
set vecs {}
foreach w $rw_n {
    set t [tag $w]
    # below 0.42 um the kit bins only the "special" standard-cell nfet (what magic extracts there)
    set nm [expr {$w < 0.42 - 1e-9 ? "sky130_fd_pr__special_nfet_01v8" : "sky130_fd_pr__nfet_01v8"}]
    append d "Vns$t o ns$t 0\nXns$t ns$t vdd 0 0 $nm w=$w l=$L\n"
    append d "Vnw$t o nw$t 0\nXnw$t nw$t vdd vdd 0 $nm w=$w l=$L\n"
    lappend vecs ns $w nw $w
}
foreach w $rw_p {
    set t [tag $w]
    append d "Vps$t o ps$t 0\nXps$t ps$t 0 vdd vdd sky130_fd_pr__pfet_01v8 w=$w l=$L\n"
    append d "Vpw$t o pw$t 0\nXpw$t pw$t 0 0 vdd sky130_fd_pr__pfet_01v8 w=$w l=$L\n"
    lappend vecs ps $w pw $w
}
set names {}
foreach {k w} $vecs { lappend names "i(v$k[tag $w])" }
append d ".control\ndc Vo 0 $VDD 0.01\nset wr_singlescale\nset wr_vecnames\nwrdata rdc.dat [join $names]\n.endc\n.end\n"
ngspice rdc $d
set f [open $out/rdc/rdc.dat]; set rows [split [string trim [read $f]] \n]; close $f
set hdr [lindex $rows 0]; set rows [lrange $rows 1 end]
set col 1
foreach {k w} $vecs {
    set pts {}
    foreach r $rows { lappend pts [list [lindex $r 0] [expr {abs([lindex $r $col])}]] }
    # integrate dV/I over the swing to VDD/2
    if {$k in {ns pw}} { set lo [expr {$VDD/2}]; set hi $VDD } else { set lo 0.0; set hi [expr {$VDD/2}] }
    set s 0.0; set prev {}
    foreach p $pts {
        lassign $p v i
        if {$v < $lo - 1e-9 || $v > $hi + 1e-9} { set prev {}; continue }
        if {$prev ne {}} { lassign $prev v0 i0; set s [expr {$s + ($v-$v0)*0.5*(1.0/$i0 + 1.0/$i)}] }
        set prev $p
    }
    dict set R $k $w [expr {$s/log(2.0)}]
    incr col
}
proc res {k w} { global R; dict get $R $k [fw $w] }

# ---------------------------------------------------------------- 3. RC model (paper eqs. 1-4 + derived)
set CL [expr {$NLOAD*([cap cgn $inv_wn] + [cap cgp $inv_wp])}]
proc par {args} { set s 0.0; foreach r $args { set s [expr {$s + 1.0/$r}] }; expr {1.0/$s} }
proc nodecaps {W} {
    global CL
    foreach d {P1 P2 P3 P4 P5 N1 N2 N3 N4 N5} {
        set w [dict get $W $d]
        if {[string index $d 0] eq "N"} { set Cd($d) [cap cdn $w]; set Cg($d) [cap cgn $w] } \
        else { set Cd($d) [cap cdp $w]; set Cg($d) [cap cgp $w] }
    }
    # (1) and (2) of the paper; C_XNOR by symmetry; output load added to both outputs
    set cx   [expr {$Cd(N5) + $Cg(P3) + $Cd(N4)/2 + $Cd(P5) + $Cg(N3) + $Cd(P4)/2}]
    set cxor [expr {$Cd(P1) + $Cd(P2) + $Cd(N4)/2 + $Cd(N3) + $CL}]
    set cxnr [expr {$Cd(N1) + $Cd(N2) + $Cd(P4)/2 + $Cd(P3) + $CL}]
    list $cx $cxor $cxnr
}
# path table: key -> devices on the path (only these may be enlarged when this path is the worst)
set PATHS {
    XOR_00  {P5 P1 P2 N3}
    XOR_01  {P2}
    XOR_10  {P1}
    XOR_11  {N5 N4}
    XNOR_00 {P5 P4}
    XNOR_01 {N1}
    XNOR_10 {N2}
    XNOR_11 {N5 N1 N2 P3}
}
# delays in ps (R in ohm, C in fF -> 1e-3 ps)
proc delays {W} {
    lassign [nodecaps $W] cx cxor cxnr
    foreach d {P1 P2 P3 P4 P5 N1 N2 N3 N4 N5} { set w($d) [dict get $W $d] }
    set k [expr {log(2.0)*1e-3}]
    dict set T XOR_00  [expr {$k*([res ps $w(P5)]*$cx + [par [res pw $w(P1)] [res pw $w(P2)] [res ns $w(N3)]]*$cxor)}]
    dict set T XOR_01  [expr {$k*[res ps $w(P2)]*$cxor}]
    dict set T XOR_10  [expr {$k*[res ps $w(P1)]*$cxor}]
    dict set T XOR_11  [expr {$k*([res ns $w(N5)]*($cx+$cxor) + [res ns $w(N4)]*$cxor)}]
    dict set T XNOR_00 [expr {$k*([res ps $w(P5)]*($cx+$cxnr) + [res ps $w(P4)]*$cxnr)}]
    dict set T XNOR_01 [expr {$k*[res ns $w(N1)]*$cxnr}]
    dict set T XNOR_10 [expr {$k*[res ns $w(N2)]*$cxnr}]
    dict set T XNOR_11 [expr {$k*([res ns $w(N5)]*$cx + [par [res nw $w(N1)] [res nw $w(N2)] [res ps $w(P3)]]*$cxnr)}]
    return $T
}
proc worst {T} {
    set wk {}; set wv -1
    dict for {k v} $T { if {$v > $wv + 1e-12} { set wk $k; set wv $v } }
    list $wk $wv
}
proc wmax {d} {
    global WN_MAX WP_MAX
    expr {[string index $d 0] eq "N" ? $WN_MAX : $WP_MAX}
}

# greedy: enlarge one device of the worst path by one step; keep the step that lowers that path most
# without raising the overall worst delay; stop when no such step exists.
set W $before
set steps {}
set T [delays $W]
lassign [worst $T] wk wv
lappend steps [list 0 $wk $wv {} $W]
set it 0
while {1} {
    lassign [worst $T] wk wv
    set best {}; set bestmax 1e99; set bestpath 1e99
    foreach d [dict get $PATHS $wk] {
        set w [dict get $W $d]
        set nw [fw [expr {$w + $WSTEP}]]
        if {$nw > [wmax $d] + 1e-9} continue
        set W2 $W; dict set W2 $d $nw
        set T2 [delays $W2]
        set m [lindex [worst $T2] 1]; set p [dict get $T2 $wk]
        if {$p >= $wv - 1e-9 || $m > $wv + 1e-9} continue
        if {$m < $bestmax - 1e-9 || (abs($m-$bestmax) <= 1e-9 && $p < $bestpath)} {
            set best $d; set bestmax $m; set bestpath $p; set bestW $W2; set bestT $T2
        }
    }
    if {$best eq {}} {
        set atlim {}
        foreach d [dict get $PATHS $wk] { if {[dict get $W $d] + $WSTEP > [wmax $d] + 1e-9} { lappend atlim $d } }
        set stop_why [expr {[llength $atlim] == [llength [dict get $PATHS $wk]] ?
            "every device on it ([join $atlim {, }]) is at its width limit" :
            "no +$WSTEP um step on its devices lowers it without raising the overall worst delay (at the limit: [expr {$atlim eq {} ? {none} : [join $atlim {, }]}])"}]
        break
    }
    incr it
    set W $bestW; set T $bestT
    lappend steps [list $it $wk $wv $best $W]
}
set after $W
set stop_path $wk
set Tb [delays $before]; set Ta [delays $after]

# ---------------------------------------------------------------- 4. transient benches
proc cellnet {W geo_on} {
    global xdev cell L
    set s ".subckt $cell A B VGND VNB VPB VPWR XNOR XOR\n"
    foreach d {P1 P2 N3 N4 N5 N1 N2 P3 P4 P5} {
        lassign [dict get $xdev $d] dd g sr b m w0
        set w [dict get $W $d]
        append s "X$d $dd $g $sr $b $m w=$w l=$L[expr {$geo_on ? " [geo $w]" : ""}]\n"
    }
    append s ".ends\n"
}
proc invnet {geo_on} {
    global idev L
    set s ".subckt lamx__inv_1 A VGND VNB VPB VPWR Y\n"
    foreach d {MN MP} {
        lassign [dict get $idev $d] dd g sr b m w
        append s "X$d $dd $g $sr $b $m w=$w l=$L[expr {$geo_on ? " [geo $w]" : ""}]\n"
    }
    append s ".ends\n"
}
# input sequence: every ordered pair of different input states exactly once (12 transitions)
set SEQ {00 01 00 10 00 11 01 10 01 11 10 11 00}
proc pwl {bit} {
    global SEQ PERIOD TRISE VDD
    set p "pwl(0 [expr {[string index [lindex $SEQ 0] $bit]*$VDD}]"
    for {set k 1} {$k < [llength $SEQ]} {incr k} {
        set a [string index [lindex $SEQ [expr {$k-1}]] $bit]; set b [string index [lindex $SEQ $k] $bit]
        set t [expr {$k*$PERIOD}]
        append p " ${t}n [expr {$a*$VDD}] [expr {$t+$TRISE}]n [expr {$b*$VDD}]"
    }
    append p ")"
}
proc tranbench {name W geo_on} {
    global klib TEMP VDD SEQ PERIOD NLOAD cell out
    set tend [expr {[llength $SEQ]*$PERIOD}]
    set d "* $cell transient bench ($name)\n.lib $klib tt\n.temp $TEMP\n"
    append d [cellnet $W $geo_on] [invnet $geo_on]
    append d "Vdd vpwr 0 $VDD\nVsa sa 0 [pwl 0]\nVsb sb 0 [pwl 1]\n"
    # input drive: ideal edge -> lamx__inv_1 (shaping) -> lamx__inv_1 (driver) -> pin
    append d "Xsa sa 0 0 vpwr vpwr na lamx__inv_1\nXda na 0 0 vpwr vpwr a lamx__inv_1\n"
    append d "Xsb sb 0 0 vpwr vpwr nb lamx__inv_1\nXdb nb 0 0 vpwr vpwr b lamx__inv_1\n"
    append d "Xdut a b 0 0 vpwr vpwr xnor xor $cell\n"
    for {set i 1} {$i <= $NLOAD} {incr i} {
        append d "Xlx$i xor 0 0 vpwr vpwr lx$i lamx__inv_1\nXln$i xnor 0 0 vpwr vpwr ln$i lamx__inv_1\n"
    }
    append d ".control\ntran 1p ${tend}n\nset wr_singlescale\nset wr_vecnames\n"
    append d "wrdata tran.dat v(a) v(b) v(xor) v(xnor) v(xdut.nx)\n.endc\n.end\n"
    ngspice $name $d
    set f [open $out/$name/tran.dat]; set rows [lrange [split [string trim [read $f]] \n] 1 end]; close $f
    set data {}
    foreach r $rows { lappend data [lrange $r 0 5] }
    return $data
}
# crossing times of column c through level v inside [ta,tb) ns; returns list of {t dir}
proc crossings {data c v ta tb} {
    set res {}; set prev {}
    foreach r $data {
        set t [expr {[lindex $r 0]*1e9}]
        if {$t < $ta} { set prev $r; continue }
        if {$t >= $tb} break
        if {$prev ne {}} {
            set y0 [lindex $prev $c]; set y1 [lindex $r $c]
            if {($y0 - $v)*($y1 - $v) < 0} {
                set t0 [expr {[lindex $prev 0]*1e9}]
                lappend res [list [expr {$t0 + ($t-$t0)*($v-$y0)/($y1-$y0)}] [expr {$y1 > $y0 ? "r" : "f"}]]
            }
        }
        set prev $r
    }
    return $res
}
proc valat {data c ta} {
    foreach r $data { if {[lindex $r 0]*1e9 >= $ta} { return [lindex $r $c] } }
    lindex [lindex $data end] $c
}
proc extrema {data c ta tb} {
    set mn 1e9; set mx -1e9
    foreach r $data {
        set t [expr {[lindex $r 0]*1e9}]
        if {$t < $ta || $t >= $tb} continue
        set y [lindex $r $c]; if {$y < $mn} {set mn $y}; if {$y > $mx} {set mx $y}
    }
    list $mn $mx
}
# analyse: per transition, delay (ps) of each output that changes, 50% of the later changing input to
# the last 50% crossing of the output; final levels at the end of each state; glitch of unchanged outputs
proc analyse {data} {
    global SEQ PERIOD VDD
    set half [expr {$VDD/2}]
    set res {}
    for {set k 1} {$k < [llength $SEQ]} {incr k} {
        set s0 [lindex $SEQ [expr {$k-1}]]; set s1 [lindex $SEQ $k]
        set ta [expr {$k*$PERIOD}]; set tb [expr {$ta+$PERIOD}]
        set tin -1
        foreach bit {0 1} col {1 2} {
            if {[string index $s0 $bit] ne [string index $s1 $bit]} {
                set c [crossings $data $col $half $ta $tb]
                set tc [lindex [lindex $c end] 0]
                if {$tc > $tin} { set tin $tc }
            }
        }
        set e [dict create from $s0 to $s1]
        foreach o {XOR XNOR} col {3 4} {
            set x0 [expr {([string index $s0 0] ^ [string index $s0 1]) ^ ($o eq "XNOR")}]
            set x1 [expr {([string index $s1 0] ^ [string index $s1 1]) ^ ($o eq "XNOR")}]
            set fin [valat $data $col [expr {$tb - 0.01}]]
            dict set e $o,final $fin
            dict set e $o,expect $x1
            if {$x0 != $x1} {
                set c [crossings $data $col $half $ta $tb]
                if {[llength $c] == 0} { dict set e $o,delay NA } else {
                    dict set e $o,delay [expr {([lindex [lindex $c end] 0] - $tin)*1e3}]
                }
            } else {
                lassign [extrema $data $col $ta $tb] mn mx
                dict set e $o,glitch [expr {$x1 ? $VDD - $mn : $mx}]
            }
        }
        dict set e X,final [valat $data 5 [expr {$tb - 0.01}]]
        lappend res $e
    }
    return $res
}
foreach v {before after} {
    foreach g {0 1} gn {sch geo} {
        set name tran_${v}_$gn
        set TR($v,$gn) [analyse [tranbench $name [set $v] $g]]
    }
}

# ---------------------------------------------------------------- 5. report
proc worstdelay {v o ab} {
    global TR
    set m -1e9
    foreach e $TR($v) {
        if {[dict get $e to] ne $ab || ![dict exists $e $o,delay]} continue
        set dl [dict get $e $o,delay]; if {$dl ne "NA" && $dl > $m} { set m $dl }
    }
    return $m
}
proc f1 {x} { format %.1f $x }
proc f2 {x} { format %.2f $x }
proc f3 {x} { format %.3f $x }
set md ""
proc p {s} { global md; append md $s \n }
p "<!-- generated by char/sizing/run.sh: do not edit by hand -->"
p "Conditions: tt corner, $TEMP C, VDD = $VDD V, L = $L um, models $::env(PDK)/libs.tech/combined/sky130.lib.spice."
p "ngspice runs: $runs (caps 1, resistances 1, transients 4)."
p ""
p "### Device capacitances (1 ns ramp 0 <-> VDD, C = |Q|/VDD; fit C = a + b*W through two widths)"
p ""
p "| quantity | condition | W (um) | C (fF) | W (um) | C (fF) | per um b (fF/um) | a (fF) |"
p "|---|---|---|---|---|---|---|---|"
foreach {k lab cond} {
    cgn "Cg nfet_01v8" "gate 0->VDD, S=D=B=0"
    cgp "Cg pfet_01v8" "gate VDD->0, S=D=B=VDD"
    cdn "Cd nfet_01v8, diffusion geometry" "drain 0->VDD, G=S=B=0, ad=0.29W pd=2(W+0.29)"
    cdp "Cd pfet_01v8, diffusion geometry" "drain VDD->0, G=S=B=VDD, ad=0.29W pd=2(W+0.29)"
    con "Cd nfet_01v8, no ad/pd" "as cdn, ad=pd=0 (overlap/fringe only)"
    cop "Cd pfet_01v8, no ad/pd" "as cdp, ad=pd=0"
} {
    set ws [dict keys [dict get $C $k]]
    lassign $FIT($k) a b
    p "| $lab | $cond | [lindex $ws 0] | [f3 [dict get $C $k [lindex $ws 0]]] | [lindex $ws 1] | [f3 [dict get $C $k [lindex $ws 1]]] | [f3 $b] | [f3 $a] |"
}
p ""
p "Output load in the RC model: $NLOAD x lamx__inv_1 inputs (n $inv_wn / p $inv_wp) = [f2 $CL] fF on each output."
p ""
p "### Effective resistance (R = integral dV/I over the swing to VDD/2, divided by ln 2)"
p ""
p "| condition | used for | R*W at W=0.42 (kohm*um) | R*W at 0.65 (kohm*um) | R*W at 0.84 | R*W at 1.00 |"
p "|---|---|---|---|---|---|"
foreach {k lab use} {
    ns "nfet passing 0 (G=VDD, S=0), VDD->VDD/2" "N1 N2 N3 N4 N5"
    nw "nfet passing 1 (G=VDD, far side VDD), 0->VDD/2 (weak)" "N1 N2 at AB=11"
    ps "pfet passing 1 (G=0, S=VDD), 0->VDD/2" "P1 P2 P3 P4 P5"
    pw "pfet passing 0 (G=0, far side 0), VDD->VDD/2 (weak)" "P1 P2 at AB=00"
} {
    set row "| $lab | $use |"
    foreach w {0.42 0.65 0.84 1.00} {
        if {[dict exists $R $k $w]} { append row " [f2 [expr {[dict get $R $k $w]*$w/1e3}]] |" } else { append row " - |" }
    }
    p $row
}
p ""
p "Full table (every width, step $WSTEP um): build/sizing/r_table.txt."
set f [open $out/r_table.txt w]
puts $f "# k W_um R_ohm   (ns nfet pass0, nw nfet pass1 weak, ps pfet pass1, pw pfet pass0 weak)"
dict for {k ws} $R { dict for {w r} $ws { puts $f "$k $w [format %.1f $r]" } }
close $f
p ""
p "### RC delays, T = ln2 * (sum R*C), ps"
p ""
set hdr "| path | devices | before | after |"
p $hdr
p "|---|---|---|---|"
foreach k [dict keys $PATHS] {
    p "| $k | [dict get $PATHS $k] | [f1 [dict get $Tb $k]] | [f1 [dict get $Ta $k]] |"
}
lassign [nodecaps $before] a1 a2 a3; lassign [nodecaps $after] b1 b2 b3
p ""
p "Node capacitances (fF), terms of eqs. (1), (2) and the XNOR analogue (Cd with the diffusion geometry):"
p ""
foreach v {before after} {
    set Wv [set $v]
    foreach d $devs {
        set w [dict get $Wv $d]
        if {[string index $d 0] eq "N"} { set cd($d) [f3 [cap cdn $w]]; set cg($d) [f3 [cap cgn $w]] } else { set cd($d) [f3 [cap cdp $w]]; set cg($d) [f3 [cap cgp $w]] }
    }
    lassign [nodecaps $Wv] x1 x2 x3
    p "- $v: C_X = CdN5 $cd(N5) + CgP3 $cg(P3) + CdN4/2 [f3 [expr {$cd(N4)/2}]] + CdP5 $cd(P5) + CgN3 $cg(N3) + CdP4/2 [f3 [expr {$cd(P4)/2}]] = **[f2 $x1]**;"
    p "  C_XOR = CdP1 $cd(P1) + CdP2 $cd(P2) + CdN4/2 [f3 [expr {$cd(N4)/2}]] + CdN3 $cd(N3) + C_L [f2 $CL] = **[f2 $x2]**;"
    p "  C_XNOR = CdN1 $cd(N1) + CdN2 $cd(N2) + CdP4/2 [f3 [expr {$cd(P4)/2}]] + CdP3 $cd(P3) + C_L [f2 $CL] = **[f2 $x3]**"
}
p ""
p "### Sizing steps (each step: +$WSTEP um on one device of the worst RC path)"
p ""
p "| step | worst path before the step | its delay (ps) | device enlarged | widths after the step |"
p "|---|---|---|---|---|"
set lastlogged -1
foreach s $steps {
    lassign $s i wk wv dev Wn
    set ws {}; foreach d $devs { lappend ws "$d=[dict get $Wn $d]" }
    p "| $i | $wk | [f1 $wv] | [expr {$dev eq {} ? "-" : $dev}] | [join $ws { }] |"
}
p ""
p "Stopped after [expr {[llength $steps]-1}] steps: worst path $stop_path ([f1 [lindex [worst $Ta] 1]] ps); $stop_why."
p ""
p "### Transient delays (ps), 50 % of the later changing input pin to the last 50 % crossing of the output"
p ""
p "Bench: ideal $TRISE ns edge -> lamx__inv_1 -> lamx__inv_1 (driver, n $inv_wn / p $inv_wp) -> pin A / B; each output loaded by $NLOAD x lamx__inv_1."
p "sch = schematic as written (no ad/pd: no junction capacitance); geo = every device (cell, drivers, loads) with the diffusion geometry above."
p ""
p "| transition AB | output | before sch | before geo | after sch | after geo |"
p "|---|---|---|---|---|---|"
set ntr [llength $TR(before,sch)]
for {set i 0} {$i < $ntr} {incr i} {
    foreach o {XOR XNOR} {
        set e [lindex $TR(before,sch) $i]
        if {![dict exists $e $o,delay]} continue
        set row "| [dict get $e from]->[dict get $e to] | $o |"
        foreach v {before,sch before,geo after,sch after,geo} {
            set dl [dict get [lindex $TR($v) $i] $o,delay]
            append row " [expr {$dl eq "NA" ? "NA" : [f1 $dl]}] |"
        }
        p $row
    }
}
p ""
p "Worst per final input combination (max over the incoming transitions that switch the output):"
p ""
p "| output_AB | RC before | tran before sch | tran before geo | RC after | tran after sch | tran after geo |"
p "|---|---|---|---|---|---|---|"
foreach k [dict keys $PATHS] {
    lassign [split $k _] o ab
    set row "| $k | [f1 [dict get $Tb $k]] |"
    foreach v {before,sch before,geo} { append row " [f1 [worstdelay $v $o $ab]] |" }
    append row " [f1 [dict get $Ta $k]] |"
    foreach v {after,sch after,geo} { append row " [f1 [worstdelay $v $o $ab]] |" }
    p $row
}
p ""
p "### Logic levels at the end of each state (V): full-swing check"
p ""
p "| state AB (from) | XOR expect | XNOR expect | before sch XOR / XNOR / X | before geo XOR / XNOR / X | after sch XOR / XNOR / X | after geo XOR / XNOR / X |"
p "|---|---|---|---|---|---|---|"
set bad 0
set TOL [expr {0.01*$VDD}]
set worstdev 0.0
for {set i 0} {$i < $ntr} {incr i} {
    set e [lindex $TR(before,sch) $i]
    set row "| [dict get $e to] (from [dict get $e from]) | [dict get $e XOR,expect] | [dict get $e XNOR,expect] |"
    foreach v {before,sch before,geo after,sch after,geo} {
        set ev [lindex $TR($v) $i]
        foreach o {XOR XNOR} {
            set dev [expr {abs([dict get $ev $o,final] - [dict get $ev $o,expect]*$VDD)}]
            if {$dev > $worstdev} { set worstdev $dev }
            if {$dev > $TOL} { incr bad; puts stderr "sizing: $v [dict get $ev from]->[dict get $ev to] $o = [dict get $ev $o,final] V (not full swing)" }
        }
        append row " [f3 [dict get $ev XOR,final]] / [f3 [dict get $ev XNOR,final]] / [f3 [dict get $ev X,final]] |"
    }
    p $row
}
p ""
p "Full swing (every output within [format %.0f [expr {$TOL*1e3}]] mV of its rail at the end of every state, all four benches): [expr {$bad ? "NO ($bad failures)" : "yes"}]; largest deviation [format %.2f [expr {$worstdev*1e3}]] mV."
p ""
p "Glitch on the output that should not move (V, peak excursion from its rail):"
p ""
p "| transition AB | output | before sch | before geo | after sch | after geo |"
p "|---|---|---|---|---|---|"
for {set i 0} {$i < $ntr} {incr i} {
    foreach o {XOR XNOR} {
        set e [lindex $TR(before,sch) $i]
        if {![dict exists $e $o,glitch]} continue
        set row "| [dict get $e from]->[dict get $e to] | $o |"
        foreach v {before,sch before,geo after,sch after,geo} { append row " [f3 [dict get [lindex $TR($v) $i] $o,glitch]] |" }
        p $row
    }
}

# recommended widths block
set wmd "<!-- generated by char/sizing/run.sh: do not edit by hand -->\n"
append wmd "| device | type | role | before W (um) | recommended W (um) |\n|---|---|---|---|---|\n"
set roles {P1 "XOR pass (A to XOR, gate B)" P2 "XOR pass (B to XOR, gate A)" N3 "XOR feedback (gate X, from A)" \
           N4 "XOR restorer (X to XOR, gate A)" N5 "restorer / X pull-down (gate B)" \
           N1 "XNOR pass (A to XNOR, gate B)" N2 "XNOR pass (B to XNOR, gate A)" P3 "XNOR feedback (gate X, from A)" \
           P4 "XNOR restorer (X to XNOR, gate A)" P5 "restorer / X pull-up (gate B)"}
foreach {d r} $roles {
    set t [expr {[string index $d 0] eq "N" ? "nfet_01v8" : "pfet_01v8"}]
    append wmd "| $d | $t | $r | [dict get $before $d] | **[dict get $after $d]** |\n"
}
append wmd "\nWorst RC path: before [lindex [worst $Tb] 0] = [f1 [lindex [worst $Tb] 1]] ps, after [lindex [worst $Ta] 0] = [f1 [lindex [worst $Ta] 1]] ps.\n"
foreach v {sch geo} {
    foreach w {before after} {
        set m -1e9; set mk ""
        foreach e $TR($w,$v) { foreach o {XOR XNOR} { if {[dict exists $e $o,delay]} { set dl [dict get $e $o,delay]; if {$dl ne "NA" && $dl > $m} { set m $dl; set mk "$o [dict get $e from]->[dict get $e to]" } } } }
        set WT($w,$v) "[f1 $m] ps ($mk)"
    }
}
append wmd "Worst transient delay (sch / geo bench): before $WT(before,sch) / $WT(before,geo); after $WT(after,sch) / $WT(after,geo).\n"

set f [open $out/numbers.md w]; puts -nonewline $f $md; close $f
set f [open $out/widths.md w]; puts -nonewline $f $wmd; close $f
proc splice {text tag body} {
    set b "<!-- BEGIN $tag -->"; set e "<!-- END $tag -->"
    set i [string first $b $text]; set j [string first $e $text]
    if {$i < 0 || $j < $i} { puts stderr "sizing: markers $b / $e missing in the doc"; exit 1 }
    return "[string range $text 0 [expr {$i + [string length $b] - 1}]]\n$body[string range $text $j end]"
}
if {$update_doc} {
    set f [open $doc]; set t [read $f]; close $f
    set t [splice $t widths $wmd]
    set t [splice $t numbers $md]
    set f [open $doc w]; puts -nonewline $f $t; close $f
    puts "sizing: updated $doc"
}
if {$check} {
    set errs 0
    foreach d $devs {
        set ws [lindex [dict get $xdev $d] 5]
        if {abs($ws - [dict get $after $d]) > 1e-9} {
            puts stderr "sizing: $d is W=$ws in $cellfile but the method stops at W=[dict get $after $d]"; incr errs
        }
    }
    set f [open $doc]; set t [read $f]; close $f
    foreach {tag body} [list widths $wmd numbers $md] {
        set b "<!-- BEGIN $tag -->\n"; set i [string first $b $t]; set j [string first "<!-- END $tag -->" $t]
        set have [expr {$i < 0 || $j < $i ? "" : [string range $t [expr {$i + [string length $b]}] [expr {$j - 1}]]}]
        if {$have ne $body} {
            set f [open $out/doc_$tag.md w]; puts -nonewline $f $have; close $f
            puts stderr "sizing: block '$tag' of [file tail $doc] does not regenerate (diff $out/doc_$tag.md $out/[expr {$tag eq "widths" ? "widths" : "numbers"}].md)"
            incr errs
        }
    }
    if {$errs} { puts stderr "sizing: CHECK FAILED ($errs)"; exit 1 }
    puts "sizing: CHECK OK: schematic widths = the method's result; doc blocks regenerate"
}
puts "sizing: schematic $cellfile"
puts "sizing: $runs ngspice runs; results in $out (numbers.md, widths.md, r_table.txt)"
puts -nonewline $wmd
if {$bad} { puts stderr "sizing: $bad outputs not at full swing"; exit 1 }
