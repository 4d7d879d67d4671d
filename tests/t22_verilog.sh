#!/usr/bin/env bash
# t22 Verilog: lamx.v compiles cleanly in iverilog (with and without power pins, specify blocks on) and
# meets <cell>.func on every input vector; the committed lib/lamx.v equals the regenerated one apart from
# comment lines (specify numbers included); signoff/specify_check.tcl finds every specify delay equal to the
# Liberty value it comes from, in both files. Limit cases on copies: each delay +-10 % and its last digit
# one unit away from the Liberty value fail, the same Liberty value re-rounded (one digit more / less)
# passes; rise/fall swapped, polarity flipped, a path removed fail; the other corner's Liberty fails.  A three-state
# output's six-delay path (01 10 0z z1 1z z0) gets the same cases per delay plus enable/disable swapped, and the
# model is checked against Liberty copies with the enable and disable groups traded or an enable table x2 (fail)
# and with the three_state expression inverted (passes: no delay changes).
# Port order: every module's ports in the declared order (char/verilog_ports.tcl, run by verilog_check.sh); copies
# of lamx.v with two ports of one module header exchanged (every cell, tests/lib.sh port_pairs) fail it, a copy
# written the same way with nothing exchanged passes.
. "$(dirname "$0")/lib.sh"
T=$root/build/tests/t22_verilog; rm -rf "$T"; mkdir -p "$T"
make -s verilog || die "make verilog failed"
VCHECK_DIR=$T/vcheck bash char/verilog_check.sh || die "verilog check"
diff <(grep -v '^\s*//' lib/lamx.v) <(grep -v '^\s*//' build/lib/lamx.v) || die "lib/lamx.v differs from build/lib/lamx.v (run make lib)"
tclsh char/verilog_ports.tcl lib/lamx.v > "$T/ports_lib.txt" || { cat "$T/ports_lib.txt"; die "lib/lamx.v module ports"; }
n=0; mkdir -p "$T/ports"
for c in $(tclsh scripts/registry.tcl cells); do
  swap_ports verilog build/lib/lamx.v $c VGND VGND "$T/ports/$c.same.v" && cmp -s build/lib/lamx.v "$T/ports/$c.same.v" || die "$c: control copy"
  tclsh char/verilog_ports.tcl "$T/ports/$c.same.v" > "$T/ports/$c.same.txt" || die "$c: control copy of lamx.v refused"
  while read -r p q; do
    f=$T/ports/$c.$p-$q.v
    swap_ports verilog build/lib/lamx.v $c $p $q "$f" && ! cmp -s build/lib/lamx.v "$f" || die "$c: could not exchange $p and $q"
    if tclsh char/verilog_ports.tcl "$f" > "$f.txt"; then die "damage not caught: $c ports $p and $q exchanged in lamx.v"; fi
    # only this module fails, and by its order
    [ "$(grep -c '^FAIL lamx' "$f.txt")" -ge 1 ] && ! grep '^FAIL lamx' "$f.txt" | grep -qv "^FAIL $c " || { cat "$f.txt"; die "$c ($p, $q): wrong modules failed"; }
    n=$((n+1))
  done < <(port_pairs $c)
done
result "verilog: every module's ports in the declared order (lib and build); $n copies with two ports exchanged fail, every control passes"
for v in lib/lamx.v build/lib/lamx.v; do tclsh signoff/specify_check.tcl "$v" > "$T/$(echo $v | tr / _).out" || { cat "$T/$(echo $v | tr / _).out"; die "specify delays of $v"; }
  tail -1 "$T/$(echo $v | tr / _).out"; done
name=$(sed -n 's/^\/\/.* from \(lamx__[^ ]*\.lib\).*/\1/p' build/lib/lamx.v | head -1)
[ -f "build/lib/$name" ] || die "build/lib/lamx.v names no Liberty in build/lib ('$name')"
grep -v '^\s*//' build/lib/lamx.v > "$T/nocomment.v"
tclsh signoff/specify_check.tcl -lib "build/lib/$name" "$T/nocomment.v" | tail -1 | grep -q '^PASS.*documented point' || die "model without comment: documented point"
result "specify: comment-less model checked at the documented point"
for other in build/lib/lamx__*.lib; do
  [ "$(basename "$other")" = "$name" ] && continue
  tclsh signoff/specify_check.tcl -lib "$other" build/lib/lamx.v > "$T/other_$(basename "$other").out" && die "specify delays pass against $other"
  result "caught: specify delays checked against $(basename "$other") ($(grep -c '^FAIL lamx' "$T/other_$(basename "$other").out") paths differ)"
done
tclsh char/damage_lib.tcl specify build/lib/lamx.v "build/lib/$name" "$T/specify" > /dev/null || die "specify copies"
tclsh signoff/specify_check.tcl -lib "build/lib/$name" $(awk '{print $1}' "$T/specify/manifest.txt") > "$T/specify.out"
tclsh char/damage_lib.tcl verdicts "$T/specify/manifest.txt" "$T/specify.out" "specify_check" > "$T/specify.verdicts" || { grep -v '^ok' "$T/specify.verdicts"; die "specify limit cases"; }
result "$(tail -1 "$T/specify.verdicts")"
# three-state damage of the Liberty the model was written from (damage_lib.tcl tslib): the model checked against
# each copy; enable/disable traded and an enable table x2 must fail, the inverted three_state (no delay) must pass
tcells=$(tclsh scripts/registry.tcl with three_state logic) || die "registry"
if [ -n "$tcells" ]; then
  tclsh char/damage_lib.tcl tslib "build/lib/$name" "$T/tslib" > /dev/null || die "three-state copies"
  o=$T/tslib.specify.out; : > "$o"
  for f in $(awk '{print $1}' "$T/tslib/specify.manifest"); do
    if tclsh signoff/specify_check.tcl -lib "$f" build/lib/lamx.v >> "$o" 2>&1; then echo "VERDICT PASS $f" >> "$o"; else echo "VERDICT FAIL $f" >> "$o"; fi
  done
  tclsh char/damage_lib.tcl verdicts "$T/tslib/specify.manifest" "$o" "specify_check three-state" > "$o.verdicts" || { grep -v '^ok' "$o.verdicts"; die "three-state specify cases"; }
  result "$(tail -1 "$o.verdicts")"
else
  result "no three-state cell in the registry: no three-state damage copies"
fi
result "verilog: compiles, all vectors right, committed = regenerated, specify = Liberty"
