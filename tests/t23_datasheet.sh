#!/usr/bin/env bash
# t23 datasheets: one page per cell of the registry (logic: docs/datasheet.sh; physical: docs/datasheet_phys.sh) is
# generated from build data alone, and every committed page docs/datasheets/<cell>.md is that page: the same text,
# every figure within one unit of its last printed digit (scripts/textnum.tcl; a regenerated figure may round the
# other way).  The comparison at its limit on a committed page: a decimal figure moved by one unit of its last digit
# passes, by two units fails (each sign); an integer moved by one fails; a word changed fails; and the hand edits
# of issue 15 (an arc's delays halved, a swing level above VDD) fail.  A cell whose inputs are missing gives a
# non-zero exit and no page (nothing half-written).  The figures themselves are re-simulated by signoff/dscheck (t27).
. "$(dirname "$0")/lib.sh"
make -s liberty build/lib/lamx.lef sims compares physchecks || die "make failed"
d=$root/build/tests/t23; rm -rf $d; mkdir -p $d/ok $d/bad $d/lim
logic=$(tclsh scripts/registry.tcl cells logic); phys=$(tclsh scripts/registry.tcl cells physical)
LAMX_DS_OUT=$d/ok bash docs/datasheet.sh $logic || die "datasheets"
LAMX_DS_OUT=$d/ok bash docs/datasheet_phys.sh $phys || die "physical datasheets"
for c in $logic $phys; do
  [ -s $d/ok/$c.md ] || die "no page for $c"
  [ -s docs/datasheets/$c.md ] || die "no committed page docs/datasheets/$c.md (run make lib)"
  tclsh scripts/textnum.tcl docs/datasheets/$c.md $d/ok/$c.md > $d/$c.diff || { head -20 $d/$c.diff; die "docs/datasheets/$c.md is not what make lib writes now (run make lib)"; }
done
for c in $logic; do
  grep -q "## Function" $d/ok/$c.md || die "page $c has no function section"
  grep -q "## Side by side" $d/ok/$c.md || die "page $c has no comparison section"
done
result "committed pages = regenerated pages: $(echo $logic $phys | wc -w) cells ($(echo $logic $phys))"

# the comparison at its limit: copies of a committed page, one token changed (Tcl: the edit is made on the token, so
# the copy differs from the page in that token alone); expected verdict 0 = same page, 1 = differs
c=$(tclsh scripts/registry.tcl cells logic | head -1)
LAMX_PAGE=docs/datasheets/$c.md LAMX_LIM=$d/lim tclsh /dev/stdin <<'TCL' || die "limit copies"
source scripts/textnum.tcl
set f [open $::env(LAMX_PAGE)]; set t [read $f]; close $f
set out $::env(LAMX_LIM); set m [open $out/manifest.txt w]
# the first decimal figure with at least one decimal of a table row, and the first integer of one
set lines [split $t \n]; set dec {}; set int {}
for {set i 0} {$i < [llength $lines]} {incr i} {
    set l [lindex $lines $i]
    if {![string match |* $l] || [string match |---* $l]} continue
    set tok [lamx::textnum::split_line $l]
    for {set j 1} {$j < [llength $tok]} {incr j 2} {
        set x [lindex $tok $j]
        if {$dec eq "" && [regexp {^[0-9]+\.([0-9]+)$} $x -> fr] && $x > 0.5} { set dec [list $i $j $x [string length $fr]] }
        if {$int eq "" && [regexp {^[0-9]+$} $x] && $x > 1} { set int [list $i $j $x] }
    }
}
if {$dec eq "" || $int eq ""} { puts "no decimal or integer figure in a table of $::env(LAMX_PAGE)"; exit 1 }
# copy NAME WANT LINE TOKENINDEX NEWTOKEN: the page with one token replaced
proc copy {name want i j new} {
    global lines out m
    set tok [lamx::textnum::split_line [lindex $lines $i]]
    set l [lreplace $lines $i $i [join [lreplace $tok $j $j $new] ""]]
    set f [open $out/$name.md w]; puts -nonewline $f [join $l \n]; close $f
    puts $m "$name $want $::env(LAMX_PAGE)"
}
lassign $dec i j x nd; set u [expr {pow(10, -$nd)}]
foreach {name k want} {plus1 1 0 minus1 -1 0 plus2 2 1 minus2 -2 1} { copy dec_$name $want $i $j [format %.${nd}f [expr {$x + $k*$u}]] }
lassign $int i j x
copy int_plus1 1 $i $j [expr {$x + 1}]
copy int_minus1 1 $i $j [expr {$x - 1}]
set i [lindex $dec 0]
set l [lindex $lines $i]; regsub {[A-Za-z]+} $l {Xx} l2
set f [open $out/word.md w]; puts -nonewline $f [join [lreplace $lines $i $i $l2] \n]; close $f; puts $m "word 1 $::env(LAMX_PAGE)"
close $m
TCL
# the hand edits of issue 15 on the XOR-XNOR page where it has those rows: every delay of the first arc row halved,
# the first swing row's min high set 0.1 V above VDD
x=docs/datasheets/lamx__xorxnor2_1.md
if [ -s $x ]; then
  awk 'BEGIN{d=0} /^\| A→XOR \(!B\) \|/ && !d { split($0, f, "|"); n=split(f[3], v, " / "); s=""; for (i=1;i<=n;i++) s=s (i>1?" / ":"") sprintf("%.1f", v[i]/2); f[3]=" " s " "; o=""; for (i=2;i<length(f);i++) o=o "|" f[i]; print o "|"; d=1; next } {print}' $x > $d/lim/halved.md
  awk 'BEGIN{d=0} /^\| tt_025C_1v80 \| 1.80 V/ && !d { split($0, f, "|"); f[5]=" 1.9000 V "; o=""; for (i=2;i<length(f);i++) o=o "|" f[i]; print o "|"; d=1; next } {print}' $x > $d/lim/above_vdd.md
  for k in halved above_vdd; do ! cmp -s $x $d/lim/$k.md || die "could not make the $k copy"; echo "$k 1 $x" >> $d/lim/manifest.txt; done
fi
while read -r name want src; do
  tclsh scripts/textnum.tcl $d/lim/$name.md $d/ok/$(basename $src) > $d/lim/$name.out; got=$?
  [ "$got" = "$want" ] || die "limit copy $name: textnum exit $got, want $want ($(head -2 $d/lim/$name.out))"
  result "$([ $want = 1 ] && echo caught || echo passes): committed page copy '$name' against the regenerated page"
done < $d/lim/manifest.txt

expect_fail "cell with missing inputs" env LAMX_DS_OUT=$d/bad bash docs/datasheet.sh lamx__nosuch_1
[ -z "$(ls $d/bad)" ] || die "a page was left behind for a failed cell"
result "datasheets: $(ls $d/ok | wc -l) pages generated and equal to the committed ones; missing inputs give no page"
