#!/usr/bin/env bash
# t19 physical cells (registry kinds tap, fill, tie): each passes the stated DC test of its kind
# (signoff/physcheck.sh; limits and reasons in signoff/phys_settings.tcl), damaged copies fail it and controls
# made the same way pass:
#   every physical cell  a met1 bridge VGND->VPWR (leakage), the VGND rail cut 0.10 um (rails), an untouched copy
#   every tap-kind cell  its ntap contact removed, its ptap contact removed (ties: ports, LVS, resistance)
#   every physical cell  the passing run's extraction with VGND/VPWR, or VNB/VPB, exchanged in its .subckt line
#                        (ports alone: the declared order), and the same copy with nothing exchanged (passes)
# Limit cases, each a case just past the limit that must fail by that gate alone and one just inside that passes:
#   rails       each rail cut by one 0.005 um grid step (fail) / by 0 (the same cut code, pass)
#   leakage     every pair of pin groups: a resistor added to the extracted netlist so the pair leaks 1.2x the
#               limit at the lowest corner VDD (>= 1.2x at every corner: fail) / 0.8x at the highest (<= 0.8x:
#               pass); the current landed at each corner is checked within 0.1 % of VDD / R
#   resistance  every tie of a tap: a series resistor added to its R network so the tie measures 1.2x / 0.8x
#               its limit (landed value checked within 1e-6)
# The tap limits' reason (kit hrhc chain over half a row) is recomputed here from the kit's Magic tech and the
# template.  A physical kind with no stated test (tie, until one is written) fails this test: no cell is skipped.
. "$(dirname "$0")/lib.sh"
T=$root/build/tests/t19_physical; rm -rf "$T"; mkdir -p "$T"
mapfile -t phys < <(tclsh scripts/registry.tcl cells tap fill tie)
[ ${#phys[@]} -ge 1 ] || die "no physical cell under cells/"
mapfile -t corners < <(tclsh scripts/registry.tcl corners)
[ ${#corners[@]} -ge 1 ] || die "no corner"
make -s $(for c in "${phys[@]}"; do echo build/$c/layout/$c.gds; done) || die "make layouts failed"
kind() { tclsh scripts/registry.tcl get "$1" kind; }
# setting NAME: a value of signoff/phys_settings.tcl
setting() { tclsh <<<"source signoff/phys_settings.tcl; puts [set lamx::phys::$1]"; }
# res FILE KEY...: the words after "KEY..." on the first matching line of a result.txt
res() { local f=$1; shift; awk -v k="$*" 'index($0, k " ") == 1 { print substr($0, length(k) + 2); exit }' "$f"; }

# two jobs at a time (ngspice, Magic, netgen single-threaded): par2 LOG CMD...; par2_wait
par2() { [ ${#P2[@]} -ge 2 ] && { wait "${P2[0]}"; P2=("${P2[@]:1}"); }; "${@:2}" >"$1" 2>&1 & P2+=($!); }
par2_wait() { for p in "${P2[@]}"; do wait "$p"; done; P2=(); }
P2=()
# run NAME CELL [ARGS...]: physcheck into $T/NAME (log $T/NAME.log), queued; its status in $T/NAME.rc
run() { local n=$1; shift; par2 "$T/$n.log" bash -c 'bash signoff/physcheck.sh -o "$0" "$@"; echo $? > "$0.rc"' "$T/$n" "$@"; }
# verdict NAME WANT [GATES]: the run must have exited WANT (0 pass / 1 fail) and, failing, by exactly GATES
verdict() { local n=$1 want=$2 gates=${3:-} rc
  rc=$(cat "$T/$n.rc" 2>/dev/null) || die "$n: no exit status (see $T/$n.log)"
  [ "$rc" = "$want" ] || { tail -8 "$T/$n.log"; die "$n: physcheck exited $rc, want $want"; }
  if [ "$want" = 1 ]; then
    [ "$(res "$T/$n/result.txt" verdict)" = "FAIL $gates" ] || die "$n: failed by '$(res "$T/$n/result.txt" verdict)', want 'FAIL $gates'"
  else
    grep -qx "verdict PASS" "$T/$n/result.txt" || die "$n: verdict '$(res "$T/$n/result.txt" verdict)'"
  fi; }
# near X Y: |X/Y - 1| <= TOL (awk)
near() { awk -v x="$1" -v y="$2" -v t="$3" 'BEGIN { exit !(y != 0 && (x / y - 1 <= t) && (1 - x / y <= t)) }'; }

# ---- 0. the checker refuses what it has no test for, and bad usage ------------------------------------------
bash signoff/physcheck.sh --help | grep -q '^usage: physcheck.sh' || die "physcheck --help"
for c in $(tclsh scripts/registry.tcl cells logic | head -1); do
  bash signoff/physcheck.sh -o "$T/logic" "$c" >"$T/logic.log" 2>&1; rc=$?
  [ $rc = 2 ] && grep -q "no DC test is stated" "$T/logic.log" || die "physcheck on logic cell $c: exit $rc, want 2 (no stated test)"
  result "refused: $c (kind logic) exits 2"
done
bash signoff/physcheck.sh -c nocorner "${phys[0]}" >/dev/null 2>&1; [ $? = 2 ] || die "unknown corner not refused"

# ---- 1. the tap limits' reason, recomputed: (mcon + licon + li1 over half the row at min width) at hrhc -------
tech=$PDKPATH/libs.tech/magic/$PDK.tech
hr=$(awk '$1=="extract"{x=1} x && $1=="end"{exit} x && $1=="style"{s=($2=="ngspice")} s && $1=="variants"{v=($2=="*" || index($2,"(hrhc)"))}
          s && v && $1=="contact" && $2=="mcon" {m=$3} s && v && $1=="contact" && $2 ~ /(^|,)nsc(,|$)/ {n=$3}
          s && v && $1=="contact" && $2 ~ /(^|,)psc(,|$)/ {p=$3} s && v && $1=="resist" && $2 ~ /allli/ {l=$3}
          END { print m/1000, n/1000, p/1000, l/1000 }' "$tech")
read -r mc nc pc li <<<"$hr"
tv() { tclsh <<<"source template/lamx_template.tcl; puts [expr {$1}]"; }
sq=$(tv '$lamx::t::row_h / 2.0 / $lamx::t::li_w')
want_n=$(awk -v a=$mc -v b=$nc -v c=$li -v s=$sq 'BEGIN { v = a + b + c * s; print (v == int(v/10)*10) ? v : (int(v/10)+1)*10 }')
want_p=$(awk -v a=$mc -v b=$pc -v c=$li -v s=$sq 'BEGIN { v = a + b + c * s; print (v == int(v/10)*10) ? v : (int(v/10)+1)*10 }')
rmax=$(setting tap_r_max)
[ "$rmax" = "VPB $want_n VNB $want_p" ] || die "tap_r_max '$rmax', the reason gives 'VPB $want_n VNB $want_p' (kit hrhc: mcon $mc, licon n $nc p $pc, li1 $li ohm/sq x $sq sq)"
result "tap limits = kit hrhc chain: VPB $want_n ohm (mcon $mc + licon $nc + li1 $li x $(printf %.2f "$sq") sq), VNB $want_p ohm (licon $pc)"

# ---- 2. every physical cell passes; damaged copies fail, controls pass ---------------------------------------
for c in "${phys[@]}"; do run ok_$c "$c"; done
D=$T/damage
# dmg CELL CASE [VALUE]: damaged copy (signoff/damage.sh) checked as run NAME=CELL_CASE[_VALUE]
dmg() { local n=$1_$2${3:+_$3}; bash signoff/damage.sh "$1" "$2" "$D/$n" ${3:+"$3"} >/dev/null || die "could not damage $1 ($2 $3)"
        run "$n" "$1" "$D/$n"; }
for c in "${phys[@]}"; do
  dmg "$c" none; dmg "$c" bridge; dmg "$c" vgndcut 0.10
  for r in VPWR VGND; do k=$(tr A-Z a-z <<<"$r")cut; dmg "$c" $k 0.005; dmg "$c" $k 0; done
  if [ "$(kind "$c")" = tap ]; then dmg "$c" ntapcut; dmg "$c" ptapcut; fi
done
par2_wait
for c in "${phys[@]}"; do
  verdict ok_$c 0; result "passes: $c ($(kind "$c")): $(grep '^gate' "$T/ok_$c/result.txt" | awk '{print $2 "=" $3}' | tr '\n' ' ')"
  verdict ${c}_none 0; result "passes: $c untouched copy (made as the damaged ones)"
  # a cell whose schematic has elements (a tap's ties) is also compared by netgen, which sees the short
  lv=$(grep -q '^gate lvs PASS' "$T/ok_$c/result.txt" && echo "lvs,")
  verdict ${c}_bridge 1 "ports,${lv}leak"; result "caught: $c met1 bridge VGND->VPWR: $(res "$T/${c}_bridge/result.txt" gate leak)"
  verdict ${c}_vgndcut_0.10 1 rails; result "caught: $c VGND rail cut 0.10 um: $(res "$T/${c}_vgndcut_0.10/result.txt" gate rails)"
  for r in vpwr vgnd; do
    verdict ${c}_${r}cut_0.005 1 rails; verdict ${c}_${r}cut_0 0
  done
  result "rails limit: $c each rail cut by 0.005 um fails (rails alone), cut by 0 passes"
  if [ "$(kind "$c")" = tap ]; then
    verdict ${c}_ntapcut 1 "ports,lvs,r"; verdict ${c}_ptapcut 1 "ports,lvs,r"
    grep -q "^gate r FAIL VPWR->VPB open" "$T/${c}_ntapcut/result.txt" || die "$c ntapcut: the VPB tie is not the open one"
    grep -q "^gate r FAIL VGND->VNB open" "$T/${c}_ptapcut/result.txt" || die "$c ptapcut: the VNB tie is not the open one"
    result "caught: $c ntap contact removed (VPB tie open: ports, LVS, resistance); ptap contact removed (VNB tie)"
  fi
done

# ---- 3. limit cases on the netlists of the passing run ---------------------------------------------------------
N=$T/near
# leakage: a resistor between the first pins of two groups: 1.2x the limit at the lowest corner VDD (so at least
# 1.2x at every corner), 0.8x at the highest (at most 0.8x everywhere); every corner's landed current is checked
vdds=$(for k in "${corners[@]}"; do tclsh scripts/registry.tcl corner "$k" vdd; done | sort -g | tr '\n' ' ')
vlo=${vdds%% *}; vhi=$(awk '{print $NF}' <<<"$vdds")
for c in "${phys[@]}"; do
  lim=$(res "$T/ok_$c/result.txt" leak_limit_A | awk '{print $1}')
  read -r -a groups <<<"$(res "$T/ok_$c/result.txt" groups_declared)"
  [ ${#groups[@]} -ge 2 ] || die "$c: fewer than two pin groups"
  for ((i = 0; i < ${#groups[@]}; i++)); do for ((j = i + 1; j < ${#groups[@]}; j++)); do
    a=${groups[i]%%+*}; b=${groups[j]%%+*}
    for f in 1.2 0.8; do
      v=$([ $f = 1.2 ] && echo "$vlo" || echo "$vhi")
      n=leak_${c}_${a}_${b}_$f; mkdir -p "$N/$n"; cp -r "$T/ok_$c/ext" "$N/$n/"
      r=$(awk -v v="$v" -v l="$lim" -v f=$f 'BEGIN { printf "%.9g", v / (f * l) }')
      sed -i "s/^\.ends/RNEAR $a $b $r\n.ends/" "$N/$n/ext/$c.spice"
      echo "$r" > "$N/$n.r"
      run $n --netlists "$N/$n" "$c"
    done
  done; done
done
# tie resistance: the well contact moved behind a series resistor making the tie K x its limit
for c in "${phys[@]}"; do
  [ "$(kind "$c")" = tap ] || continue
  while read -r _ wp rp _ r max; do
    for f in 1.2 0.8; do
      n=r_${c}_${wp}_$f; mkdir -p "$N/$n"; cp -r "$T/ok_$c/ext" "$T/ok_$c/rnet" "$N/$n/"
      add=$(awk -v r="$r" -v m="$max" -v f=$f 'BEGIN { printf "%.9g", f * m - r }')
      awk -v p="$wp" -v add="$add" '/^\.subckt/ || /^\*/ {print; next} /^\.ends/ {print "RNEAR " p " " p "_near " add; print; next}
           { for (i = 2; i <= 3; i++) if ($i == p) $i = p "_near"; print }' "$T/ok_$c/rnet/$c.spice" >"$N/$n/rnet/$c.spice"
      grep -q "^RNEAR $wp ${wp}_near" "$N/$n/rnet/$c.spice" && grep -q " ${wp}_near " "$N/$n/rnet/$c.spice" || die "$n: could not move $wp behind a resistor"
      run $n -c "${corners[0]}" --netlists "$N/$n" "$c"
    done
  done < <(grep '^r ' "$T/ok_$c/result.txt")
done
# port order: the extraction's .subckt line with two supplies exchanged (body untouched), and the control
for c in "${phys[@]}"; do
  for pq in "VGND VGND" "VGND VPWR" "VNB VPB"; do
    read -r p q <<<"$pq"; n=ports_${c}_${p}_$q; mkdir -p "$N/$n"; cp -r "$T/ok_$c/ext" "$N/$n/"
    [ -d "$T/ok_$c/rnet" ] && cp -r "$T/ok_$c/rnet" "$N/$n/"
    swap_ports spice "$T/ok_$c/ext/$c.spice" "$c" "$p" "$q" "$N/$n/ext/$c.spice" || die "$n: could not exchange $p and $q"
    if [ "$p" = "$q" ]; then cmp -s "$T/ok_$c/ext/$c.spice" "$N/$n/ext/$c.spice" || die "$n: the control differs"
    else ! cmp -s "$T/ok_$c/ext/$c.spice" "$N/$n/ext/$c.spice" || die "$n: nothing exchanged"; fi
    run $n -c "${corners[0]}" --netlists "$N/$n" "$c"
  done
done
par2_wait
for c in "${phys[@]}"; do
  verdict ports_${c}_VGND_VGND 0
  for pq in "VGND VPWR" "VNB VPB"; do
    read -r p q <<<"$pq"; verdict ports_${c}_${p}_$q 1 ports
    grep -q "^gate ports FAIL extracted ports in the order .*expected the declared order {$(tclsh scripts/registry.tcl ports "$c" | paste -sd' ')}" "$T/ports_${c}_${p}_$q/result.txt" ||
      die "ports_${c}_${p}_$q: the ports gate does not name both orders"
  done
  result "caught: $c extraction with VGND/VPWR, VNB/VPB exchanged in its .subckt line (ports alone); the control passes"
done
nl=0
for c in "${phys[@]}"; do
  lim=$(res "$T/ok_$c/result.txt" leak_limit_A | awk '{print $1}')
  for d in "$T"/leak_${c}_*_1.2 "$T"/leak_${c}_*_0.8; do
    [ -d "$d" ] || continue
    n=$(basename "$d"); f=${n##*_}; r=$(cat "$N/$n.r")
    if [ "$f" = 1.2 ]; then verdict $n 1 leak; else verdict $n 0; fi
    for k in "${corners[@]}"; do
      w=$(awk -v k="$k" '$1 == "leak" && $2 == k { x = ($5 < 0 ? -$5 : $5); if (x > m) m = x } END { print m + 0 }' "$d/result.txt")
      want=$(awk -v v="$(tclsh scripts/registry.tcl corner "$k" vdd)" -v r="$r" 'BEGIN { print v / r }')
      near "$w" "$want" 0.001 || die "$n at $k: worst leakage $w A, want $want A (VDD / $r ohm)"
      awk -v w="$w" -v l="$lim" -v f=$f 'BEGIN { exit !(f > 1 ? w >= 1.2 * l * 0.999 : w <= 0.8 * l * 1.001) }' || die "$n at $k: $w A is not $f x the limit $lim A or beyond"
    done
    nl=$((nl + 1))
  done
  result "leakage limit: $c, every pair of pin groups: >= 1.2x the limit ($lim A) at every corner fails, <= 0.8x passes (landed currents checked at each corner)"
  [ "$(kind "$c")" = tap ] || continue
  while read -r _ wp rp _ r max; do
    for f in 1.2 0.8; do
      n=r_${c}_${wp}_$f
      if [ "$f" = 1.2 ]; then verdict $n 1 r; else verdict $n 0; fi
      got=$(awk -v p="$wp" '$1 == "r" && $2 == p {print $5}' "$T/$n/result.txt")
      near "$got" "$(awk -v m="$max" -v f=$f 'BEGIN { print m * f }')" 1e-6 || die "$n: tie $wp measures $got ohm, want $f x $max"
    done
    result "resistance limit: $c $rp->$wp $r ohm drawn; with a series resistor 1.2x the limit ($max ohm) fails, 0.8x passes"
  done < <(grep '^r ' "$T/ok_$c/result.txt")
done
[ $nl -ge 4 ] || die "only $nl leakage limit cases"
result "physical cells: ${#phys[@]} (${phys[*]}) pass their DC test; damage caught; $nl leakage and the resistance limit cases land where sized"
