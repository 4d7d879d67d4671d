#!/usr/bin/env bash
# signoff/block_damage.sh BLOCK
# Shows that the block checks can fail: damaged copies of the flow result build/flow/BLOCK (flow/run_block.sh), each
# of which must be caught, and undamaged copies made the same way, each of which must pass.  No cell is named here:
# the damaged cells are the registry's logic cells (scripts/registry.tcl) that have an instance in the block, each
# damaged as its `damage` declares.
#   cut      per cell declaring `damage cut NODE`: one instance flattened, NODE cut at the cell's cut mark
#            (build/<cell>/layout/<cell>.cuts; flow/damage_block.py cut)                 -> block LVS must fail
#   flatten  control: the same instances flattened, nothing cut                           -> block LVS must pass
#   swap     for every cell declaring `damage swap {P Q}`: the connections of pins P and Q of one instance exchanged
#            in the placed odb, all in one copy, and the block routed again by the flow (flow/damage_route.sh)
#            -> block LVS must fail against both netlists, and match both netlists carrying the same exchanges (the
#            damage is exactly those swaps); each cell's swap alone is caught by its own LVS (tests/t15)
#   reroute  control: the placed odb read and written unchanged, routed again the same way -> block LVS must pass
#   keep     per cell: its first instance deleted from a copy of the final netlist          -> block_keep must fail
#            control: an unchanged copy                                                    -> block_keep must pass
#   wires    routing met1/met2 removed                                                     -> block_wires must fail
#   drc      one met1 sliver below minimum width                                           -> block_drc must fail
#   sta      copies of the sign-off STA's read-back (signoff/block_sta.sh; no flow run), each with one thing past
#            the block's spec (signoff/block_sta.py cases): each constraint value one printed digit above and one
#            below it, the clock, driving cell or pin renamed, one port's input delay or load missing, a false path,
#            a limit on one port, a derate on one cell, the time unit, a corner missing, two corners' Liberty files
#            or rule sets exchanged, one net's wire capacitance or one corner's supply or temperature a digit off,
#            a worst slack a digit short of the spec, a limit's worst pin a step past the limit or a limit held
#            looser than the spec's, a violator                                              -> block_sta must fail
#            controls: every value moved by less than half a printed digit up, and down; the wire capacitance,
#            supply and temperature likewise; the slacks exactly on the spec; worst pins exactly on their limits;
#            limits exactly the spec's                                                       -> block_sta must pass
# Exit 0 when every damaged copy is caught and every control passes.
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../scripts/kit.sh"
B=${1:?usage: block_damage.sh BLOCK}
W=$LAMX_ROOT/build/flow/$B; D=$W/damage; O=$LAMX_ROOT/build/signoff/block_damage/$B
G=$W/$B.gds; PWR=$W/${B}_pwr.v; H=$W/${B}_handed.v
for f in "$G" "$PWR" "$H"; do [ -f "$f" ] || { echo "block_damage: no $f (flow/run_block.sh $B)" >&2; exit 2; }; done
rm -rf "$O"; mkdir -p "$D" "$O"
PY=${PYTHON_EXE:-python3}
S=$LAMX_ROOT/signoff
REG="tclsh $LAMX_ROOT/scripts/registry.tcl"
rc=0
ok()  { echo "block_damage: $*: ok"; }
bad() { echo "block_damage: $*"; rc=1; }
# lvs NAME GDS FLOW_V HANDED_V: block LVS into $O/lvs_NAME, its log kept; exit status of block_lvs.sh
lvs() { bash "$S/block_lvs.sh" "$2" "$B" "$3" "$4" "$O/lvs_$1" > "$O/lvs_$1.log" 2>&1; }
# fails_both NAME: both comparisons of lvs NAME failed
fails_both() { [ "$(grep -c '^LVS .*: FAIL' "$O/lvs_$1.log")" = 2 ]; }

# the logic cells of the registry with an instance in the block (the final netlist)
present=()
for c in $($REG cells logic); do
  grep -qE "^[[:space:]]*$c[[:space:]]" "$PWR" && present+=("$c")
done
[ ${#present[@]} -gt 0 ] || { echo "block_damage: no registry logic cell in $PWR" >&2; exit 1; }
echo "block_damage: $B: logic cells ${present[*]}"

# ---- cut: GDS, one flattened instance per cell with a declared cut; control flattens them all -----------------
cut_cells=()
for c in "${present[@]}"; do
  node=$($REG get "$c" damage | sed -n 's/.*\bcut \([^ ]*\).*/\1/p')
  [ -n "$node" ] || continue
  cuts=$LAMX_ROOT/build/$c/layout/$c.cuts
  "$PY" "$LAMX_ROOT/flow/damage_block.py" cut "$G" "$D/cut_$c.gds" "$B" "$c" "$node" "$cuts" > "$O/make_cut_$c.log" \
    || { cat "$O/make_cut_$c.log"; bad "cannot make the $c cut copy"; continue; }
  cut_cells+=("$c")
  if lvs "cut_$c" "$D/cut_$c.gds" "$PWR" "$H"; then bad "$c node $node cut NOT caught by block LVS"
  elif fails_both "cut_$c"; then ok "$c node $node cut caught by block LVS (both netlists)"
  else bad "$c node $node cut caught by one netlist only ($(grep '^LVS' "$O/lvs_cut_$c.log" | tr '\n' ' '))"; fi
done
[ ${#cut_cells[@]} -gt 0 ] || bad "no cell of the block declares a cut"
if "$PY" "$LAMX_ROOT/flow/damage_block.py" flatten "$G" "$D/flatten.gds" "$B" "${cut_cells[@]}" > "$O/make_flatten.log" \
   && lvs flatten "$D/flatten.gds" "$PWR" "$H"; then ok "control (${cut_cells[*]} flattened, uncut) passes block LVS"
else bad "control (flattened, uncut) FAILS block LVS ($O/lvs_flatten.log)"; fi

# ---- swap: routed again by the flow with two pins of one instance exchanged; control routed again unchanged ----
if bash "$LAMX_ROOT/flow/damage_route.sh" "$B" reroute > "$O/route_reroute.log" 2>&1 \
   && lvs reroute "$D/reroute/$B.gds" "$PWR" "$H"; then ok "control (routed again, unchanged) passes block LVS"
else bad "control (routed again, unchanged) FAILS ($O/route_reroute.log, $O/lvs_reroute.log)"; fi
swaps=(); sw_cells=()
for c in "${present[@]}"; do
  pq=$($REG get "$c" damage | sed -n 's/.*\bswap {\([^}]*\)}.*/\1/p')
  [ -n "$pq" ] && { swaps+=("$c" $pq); sw_cells+=("$c"); }
done
if [ ${#swaps[@]} -eq 0 ]; then bad "no cell of the block declares a swap"
elif ! bash "$LAMX_ROOT/flow/damage_route.sh" "$B" swap "${swaps[@]}" > "$O/route_swap.log" 2>&1; then
  tail -5 "$O/route_swap.log"; bad "cannot make the swap copy (${sw_cells[*]})"
else
  sv=$D/swap/${B}_handed_swapped.v; cp "$H" "$sv.in"
  while read -r _ inst _ p q; do
    "$PY" "$S/block_netlist.py" swap "$sv.in" "$B" "$inst" "$p" "$q" "$sv" > /dev/null || { bad "swap netlist $inst"; break; }
    cp "$sv" "$sv.in"
  done < <(grep '^SWAPPED ' "$D/swap/swap.log")
  what="$(grep '^SWAPPED ' "$D/swap/swap.log" | awk '{printf "%s%s %s %s/%s", (NR>1?", ":""), $3, $2, $4, $5}')"
  if lvs swap "$D/swap/$B.gds" "$PWR" "$H"; then bad "pins exchanged ($what) NOT caught by block LVS"
  elif fails_both swap; then ok "pins exchanged ($what) caught by block LVS (both netlists)"
  else bad "pins exchanged ($what) caught by one netlist only"; fi
  if lvs swap_same "$D/swap/$B.gds" "$D/swap/${B}_pwr.v" "$sv"; then
    ok "swapped layout matches both netlists carrying the same exchanges (the damage is exactly the swaps)"
  else bad "swapped layout does not match the swapped netlists ($O/lvs_swap_same.log)"; fi
fi

# ---- keep: the final netlist less one instance of each cell --------------------------------------------------
"$PY" "$S/block_netlist.py" drop "$PWR" "$B" none "$D/keep_none.v" > /dev/null
if bash "$S/block_keep.sh" "$H" "$D/keep_none.v" "$B" > "$O/keep_none.log" 2>&1; then ok "control (final netlist copied) passes block_keep"
else bad "control (final netlist copied) FAILS block_keep ($O/keep_none.log)"; fi
for c in "${present[@]}"; do
  "$PY" "$S/block_netlist.py" drop "$PWR" "$B" "$c" "$D/keep_$c.v" > "$O/make_keep_$c.log" || { bad "cannot drop a $c"; continue; }
  if bash "$S/block_keep.sh" "$H" "$D/keep_$c.v" "$B" > "$O/keep_$c.log" 2>&1; then bad "a deleted $c NOT caught by block_keep"
  else ok "$(sed -n 's/.*instance \(.*\) deleted/\1/p' "$O/make_keep_$c.log") deleted caught by block_keep"; fi
done

# ---- wires and DRC -----------------------------------------------------------------------------------------------
for m in wires drc; do
  "$PY" "$LAMX_ROOT/flow/damage_block.py" $m "$G" "$D/$m.gds" "$B" > "$O/make_$m.log" || { bad "cannot make $m copy"; }
done
if bash "$S/block_wires.sh" "$D/wires.gds" "$W/$B.def" "$B" "$O/wires" > "$O/wires.log" 2>&1; then bad "removed wires NOT caught by block_wires"
else ok "removed wires caught by block_wires ($(grep -c ^ERROR "$O/wires/wires.rpt") errors)"; fi
if bash "$S/block_drc.sh" "$D/drc.gds" "$B" "$O/drc" > "$O/drc.log" 2>&1; then bad "met1 sliver NOT caught by block_drc"
else ok "met1 sliver caught by block_drc ($(grep -h 'magic drc\|TOTAL' "$O/drc.log" | tr '\n' ' '))"; fi

# ---- sta: the sign-off STA's read-back against the spec (copies of files in one process, no flow run) -------------
if ! bash "$S/block_sta.sh" "$B" "$O/sta" > "$O/sta.log" 2>&1; then bad "the flow's own STA read-back FAILS block_sta ($O/sta.log)"
else
  "$PY" "$S/block_sta.py" suite "$(cat "$O/sta/spec")" "$O/sta/readback" "$B" "$O/sta_damage" > "$O/sta_damage.log" 2>&1
  src=$?
  while read -r case _ want _ got rest; do
    got=${got%:}
    if [ "$got" != "$want" ]; then bad "STA read-back with $case: block_sta says $got, must $want ($O/sta_damage/$case.log)"
    elif [ "$want" = fail ]; then ok "STA read-back with $case caught by block_sta (${rest# })"
    else ok "control: STA read-back with $case passes block_sta"; fi
  done < <(grep -E '^\S+ want (pass|fail) got ' "$O/sta_damage.log")
  n=$(grep -cE '^\S+ want (pass|fail) got ' "$O/sta_damage.log")
  [ "$src" = 0 ] && [ "$n" -gt 0 ] || { tail -5 "$O/sta_damage.log"; bad "STA read-back damage suite: exit $src, $n cases"; }
fi

[ $rc = 0 ] && echo "block_damage: $B PASS" || echo "block_damage: $B FAIL"
exit $rc
