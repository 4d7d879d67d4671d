#!/usr/bin/env bash
# t13 netgen LVS of each logic cell (Magic extraction) against its hand-written schematic: unique match, no
# property errors, W and L exact (our setup: tolerance 0, not the kit's 1 %), same device table (model w l nf m).
# Limits: a schematic W or L one 0.005 um grid step off fails, the exact value passes; fingers and m count.
# Port order: netgen pairs pins by name, so two ports exchanged in the schematic's .subckt line (body untouched)
# match there; lvs.sh's port-order check (the declared order, scripts/registry.tcl ports) must fail each such copy
# with a message naming both orders -- every logic cell: two inputs, two outputs, an input and an output,
# VGND/VPWR, VNB/VPB (tests/lib.sh port_pairs); every tap cell (the physical kind whose ties netgen compares;
# a fill's element-free schematic is judged by physcheck's ports gate, t19): VGND/VPWR, VNB/VPB -- and a control
# written the same way with nothing exchanged passes.  An extracted netlist with two ports exchanged is refused
# by the same check.
. "$(dirname "$0")/lib.sh"
make -s layouts || die "make layouts failed"
d=$root/build/tests/t13_lvs; rm -rf "$d"; mkdir -p "$d"
mapfile -t logic < <(tclsh scripts/registry.tcl cells logic)
[ ${#logic[@]} -ge 1 ] || die "no logic cell under cells/"

# ours NAME CELL SCH: our LVS of CELL's layout against SCH, run folder $d/NAME
ours() { LAMX_LVS_OUT=$d/$1 bash signoff/lvs.sh "$2" "" "$3"; }
# kit NAME CELL SCH WHAT: netgen with the kit's setup alone on the netlists of run NAME; RESULT with its verdict
kit() { ( cd "$d/$1" && netgen -batch lvs "ext/$2.spice $2" "$3 $2" "$NETGEN_SETUP" kit.rpt >kit.log 2>&1 ) || true
        local v; v=$(bash signoff/lvs_verdict.sh "$d/$1/kit.rpt" "$2"); echo "$v"
        result "  the kit's setup alone (1 %) on $4: $(grep -q ': match' <<<"$v" && echo match || echo FAIL)"; }
# variant NAME CELL EXPR [same]: a copy of CELL's schematic edited by sed -E EXPR; prints its path.
# It must differ from the schematic, or with "same" be identical (a control written the same way)
variant() { local f=$d/$1.spice; sed -E "$3" "cells/$2/$2.spice" >"$f"
            if [ "${4:-}" = same ]; then cmp -s "cells/$2/$2.spice" "$f" || die "variant $1 changed the schematic"
            else ! cmp -s "cells/$2/$2.spice" "$f" || die "variant $1 did not change the schematic"; fi; echo "$f"; }
# first_w CELL DW [KEY]: schematic with the first device's KEY (w) moved by DW um; prints its path
first_w() { local k=${3:-w} f=$d/$1_$3${2}.spice
  awk -v dw="$2" -v k="$k" '!done && /^[XxMm]/ && match($0, " " k "=[0-9.]+") {
     v = substr($0, RSTART + length(k) + 2, RLENGTH - length(k) - 2)
     $0 = substr($0, 1, RSTART + length(k) + 1) sprintf("%.3f", v + dw) substr($0, RSTART + RLENGTH); done = 1 } {print}' \
     "cells/$1/$1.spice" >"$f"
  ! cmp -s "cells/$1/$1.spice" "$f" || die "could not change $k of the first device of $1"; echo "$f"; }

# 1. every logic cell passes
for c in "${logic[@]}"; do ours clean_$c $c cells/$c/$c.spice || die "LVS $c"; done
result "lvs: ${#logic[@]} logic cells (${logic[*]}) match uniquely, W/L exact, same device tables"

# 2. P4 of the XOR-XNOR (w=1.00 in its schematic): one grid step and 1 % each side fail; the kit's 1 % alone
#    passes 1.005 and 1.01 (that is why the setup is ours); the same value written 1.000 passes
c=lamx__xorxnor2_1; p4='s/^(XP4 .* w=)1\.00( .*)$/'
grep -q '^XP4 .* w=1\.00 ' cells/$c/$c.spice || die "P4 w=1.00 not in cells/$c/$c.spice"
for w in 1.01 0.99 1.005 0.995; do
  s=$(variant p4_w$w $c "${p4}\\1$w\\2/")
  expect_fail "P4 W 1.00 (layout) vs $w (schematic)" ours p4_w$w $c "$s"
  kit p4_w$w $c "$s" "P4 W $w" | tee "$d/p4_w$w.kit"
  case $w in 1.005|1.01) grep -q "match$" "$d/p4_w$w.kit" || die "expected the kit's 1 % to pass $w (the case this gate exists for)";; esac
done
s=$(variant p4_w1.00 $c "${p4}\\11.00\\2/" same)
ours p4_w1.00 $c "$s" || die "P4 W 1.00 (exact) failed"; result "passes: P4 W 1.00 (exact)"
s=$(variant p4_w1.000 $c "${p4}\\11.000\\2/")
ours p4_w1.000 $c "$s" || die "P4 W 1.000 (same value) failed"; result "passes: P4 W written 1.000"
# L one grid step each side
for l in 0.155 0.145; do
  s=$(variant p4_l$l $c "s/^(XP4 .* l=)0\.15( .*|$)$/\\1$l\\2/")
  expect_fail "P4 L 0.15 vs $l" ours p4_l$l $c "$s"; kit p4_l$l $c "$s" "P4 L $l"
done
# fingers and multiplier: netgen adds parallel widths and drops nf/m, the device table does not
s=$(variant p4_2fingers $c "s/^XP4( .* w=)1\.00( .*)$/XP4\\10.50\\2\nXP4b\\10.50\\2/")
expect_fail "P4 as two parallel 0.50 fingers" ours p4_2fingers $c "$s"; kit p4_2fingers $c "$s" "2 fingers"
s=$(variant p4_m2 $c "${p4}\\10.50 m=2\\2/")
expect_fail "P4 w=0.50 m=2" ours p4_m2 $c "$s"; kit p4_m2 $c "$s" "w=0.50 m=2"
s=$(variant p4_nf2 $c "${p4}\\11.00 nf=2\\2/")
expect_fail "P4 w=1.00 nf=2" ours p4_nf2 $c "$s"; kit p4_nf2 $c "$s" "nf=2"

# 3. every logic cell: its first device's W one grid step (0.005 um) each side, and L one step up, fail
for c in "${logic[@]}"; do
  for dw in 0.005 -0.005; do expect_fail "$c first device W $dw um" ours ${c}_w$dw $c "$(first_w $c $dw)"; done
  expect_fail "$c first device L +0.005 um" ours ${c}_l $c "$(first_w $c 0.005 l)"
done

# 4. the verdict refuses a run whose log lacks our setup's marker (the kit's setup alone)
expect_fail "verdict without lvs_setup.tcl's marker" bash signoff/lvs_verdict.sh "$d/p4_w1.01/kit.rpt" x "$d/p4_w1.01/kit.log"
result "lvs: W/L exact to the 0.005 um grid, fingers/m counted; the kit's 1 % alone would have passed P4 at 1.005 and 1.01"

# 5. port order: ports exchanged in the schematic's .subckt line fail, the control (nothing exchanged) passes
mkdir -p "$d/ports"
n=0
for c in "${logic[@]}" $(tclsh scripts/registry.tcl cells tap); do
  sch=cells/$c/$c.spice
  f=$d/ports/$c.same.spice; swap_ports spice "$sch" "$c" VGND VGND "$f" || die "$c: control copy"
  cmp -s "$sch" "$f" || die "$c: the control copy differs from the schematic"
  ours ports_${c}_same "$c" "$f" > "$d/ports/$c.same.out" || { cat "$d/ports/$c.same.out"; die "$c: control copy (nothing exchanged) fails LVS"; }
  while read -r p q; do
    f=$d/ports/$c.$p-$q.spice; swap_ports spice "$sch" "$c" "$p" "$q" "$f" || die "$c: could not exchange $p and $q"
    ! cmp -s "$sch" "$f" || die "$c: exchanging $p and $q changed nothing"
    o=$d/ports/$c.$p-$q.out
    if ours ports_${c}_$p-$q "$c" "$f" > "$o" 2>&1; then cat "$o"; die "damage not caught: $c ports $p and $q exchanged in the schematic's .subckt line"; fi
    grep -q "^LVS $c: FAIL (port order of the schematic) .*expected the declared order {$(tclsh scripts/registry.tcl ports "$c" | paste -sd' ')}" "$o" ||
      { cat "$o"; die "$c ($p, $q exchanged): no port-order message naming the expected order"; }
    # netgen alone (pins paired by name) still matches: the port check is what fails it
    grep -q "^LVS $c: match" "$o" || { cat "$o"; die "$c ($p, $q exchanged): netgen did not match by name (the case no longer isolates the port order)"; }
    result "caught: $c ports $p and $q exchanged in the schematic's .subckt line (the port order fails it; netgen alone: match)"; n=$((n+1))
  done < <(port_pairs "$c")
  # the extracted netlist of the control run, two ports exchanged: refused by the check lvs.sh applies to it
  e=$d/ports_${c}_same/ext/$c.spice
  tclsh scripts/registry.tcl portcheck "$c" "$e" >/dev/null || die "$c: the extracted netlist is not in the declared order"
  read -r p q < <(port_pairs "$c"); swap_ports spice "$e" "$c" "$p" "$q" "$d/ports/$c.ext.spice" || die "$c: extracted copy"
  expect_fail "$c extracted netlist with $p and $q exchanged" tclsh scripts/registry.tcl portcheck "$c" "$d/ports/$c.ext.spice"
done
result "lvs: $n schematics with two ports exchanged in the .subckt line fail on the port order (netgen alone matched each by name); every control passes"
