#!/usr/bin/env bash
# signoff/block_sta.sh BLOCK [OUTDIR]
# The block's sign-off STA as the flow ran it (flow/platform/corners_sta.tcl: every corner of char/corners.txt with
# its own Liberty and its own extracted parasitics), read back from the flow's own outputs in build/flow/BLOCK and
# compared with the block's spec (LAMX_BLOCK_SPEC of flow/blocks/BLOCK/config.mk) by signoff/block_sta.py check:
# units, clock, input and output delays, driving cell, loads, derates, max transition/capacitance/fanout (and no
# constraint the spec does not give), each corner's Liberty, operating point and rule set, STA's wire capacitances
# = each corner's SPEF, the spec's requirements on slack and limits.
# The read-back files are copied into OUTDIR/readback (signoff/block_damage.sh damages copies of them); the timing
# summary (worst setup slack and path per corner) is OUTDIR/timing.md.  Exit 0 = the flow applied exactly the spec
# and the block meets its requirements.
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../scripts/kit.sh"
source "$LAMX_ROOT/flow/orfs.sh"
B=${1:?usage: block_sta.sh BLOCK [OUTDIR]}
OUT=${2:-$LAMX_ROOT/build/signoff/block_sta/$B}
W=$LAMX_ROOT/build/flow/$B
SPEC=$(orfs_var "$LAMX_ROOT/flow/blocks/$B/config.mk" LAMX_BLOCK_SPEC)
[ -f "$SPEC" ] || { echo "block_sta: no spec '$SPEC' (LAMX_BLOCK_SPEC of flow/blocks/$B/config.mk)" >&2; exit 2; }
RB=$OUT/readback
rm -rf "$OUT"; mkdir -p "$RB"
# name in the read-back <- the flow's file
for pair in "corners.sdc reports/lamx/$B/base/6_corners.sdc" "corners.rpt reports/lamx/$B/base/6_corners.rpt" \
            "report.log logs/lamx/$B/base/6_report.log" "final.v results/lamx/$B/base/6_final.v"; do
  set -- $pair
  [ -f "$W/$2" ] || { echo "block_sta: no $W/$2 (flow/run_block.sh $B)" >&2; exit 2; }
  cp "$W/$2" "$RB/$1"
done
for f in "$W"/results/lamx/"$B"/base/6_final_*.spef; do
  [ -f "$f" ] || { echo "block_sta: no per-corner SPEF in $W/results/lamx/$B/base" >&2; exit 2; }
  n=$(basename "$f" .spef); cp "$f" "$RB/${n#6_final_}.spef"
done
echo "$SPEC" > "$OUT/spec"
"${PYTHON_EXE:-python3}" "$LAMX_ROOT/signoff/block_sta.py" check "$SPEC" "$RB" "$B" "$OUT/timing.md"
