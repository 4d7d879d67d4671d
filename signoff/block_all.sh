#!/usr/bin/env bash
# signoff/block_all.sh BLOCK : flow + all block checks + damage tests.  Exit 0 = all pass.
# Steps: flow/run_block.sh BLOCK; block_keep (every handed-in instance in the final netlist); block_wires;
# block_drc (Magic + KLayout deck); block_lvs (against the flow's and the handed-in netlist); block_sta (the sign-off
# STA at every corner read back from the flow and compared with the block's spec); block_damage.  Set
# LAMX_REUSE_FLOW=1 to reuse an existing build/flow/BLOCK.
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../scripts/kit.sh"
B=${1:?usage: block_all.sh BLOCK}
W=$LAMX_ROOT/build/flow/$B
S=$LAMX_ROOT/signoff
t() { date +%s; }
declare -A T R
rc=0
step() { local name=$1; shift; local t0; t0=$(t); "$@"; R[$name]=$?; T[$name]=$(( $(t) - t0 ));
         [ "${R[$name]}" = 0 ] || rc=1; }
if [ "${LAMX_REUSE_FLOW:-0}" != 1 ]; then
  step flow bash "$LAMX_ROOT/flow/run_block.sh" "$B"
  [ "${R[flow]}" = 0 ] || { echo "block_all: flow failed"; exit 1; }
fi
step keep   bash "$S/block_keep.sh" "$W/${B}_handed.v" "$W/${B}_pwr.v" "$B"
step wires  bash "$S/block_wires.sh" "$W/$B.gds" "$W/$B.def" "$B"
step drc    bash "$S/block_drc.sh" "$W/$B.gds" "$B"
step lvs    bash "$S/block_lvs.sh" "$W/$B.gds" "$B" "$W/${B}_pwr.v" "$W/${B}_handed.v"
step sta    bash "$S/block_sta.sh" "$B"
step damage bash "$S/block_damage.sh" "$B"
echo "block_all: $B summary"
for k in flow keep wires drc lvs sta damage; do
  [ -n "${R[$k]:-}" ] && printf '  %-7s %-4s %5s s\n' "$k" "$([ "${R[$k]}" = 0 ] && echo PASS || echo FAIL)" "${T[$k]}"
done
exit $rc
