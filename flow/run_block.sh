#!/usr/bin/env bash
# flow/run_block.sh BLOCK [make targets...]
# Runs OpenROAD-flow-scripts on flow/blocks/BLOCK/config.mk with our platform.
# All flow output goes to build/flow/BLOCK/ (WORK_HOME); nothing is written to $FLOW_HOME
# or the repo.  After the flow: build/flow/BLOCK/BLOCK.gds (merged GDS), BLOCK.def,
# BLOCK.odb, BLOCK_pwr.v (openroad write_verilog -include_pwr_gnd of the final odb) and BLOCK_handed.v (the
# netlist handed in, SYNTH_NETLIST_FILES of the config, as the flow read it).
# Env: NUM_CORES (default nproc), LAMX_LEF/LAMX_LIB_DIR/LAMX_GDS (see platform/build_platform.sh).
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../scripts/kit.sh"
source "$LAMX_ROOT/flow/orfs.sh"
: "${FLOW_HOME:?FLOW_HOME not set}"
BLOCK=${1:?usage: flow/run_block.sh BLOCK [targets]}; shift
TARGETS=${*:-finish}
CFG=$LAMX_ROOT/flow/blocks/$BLOCK/config.mk
[ -f "$CFG" ] || { echo "run_block: no $CFG" >&2; exit 2; }
WORK=$LAMX_ROOT/build/flow/$BLOCK
export NUM_CORES=${NUM_CORES:-$(nproc)}
export LAMX_ROOT FLOW_HOME

t0=$(date +%s)
echo "== [$BLOCK] platform"
bash "$LAMX_ROOT/flow/platform/build_platform.sh"

rm -rf "$WORK"; mkdir -p "$WORK"
HANDED=$(orfs_var "$CFG" SYNTH_NETLIST_FILES)
[ -n "$HANDED" ] || { echo "run_block: $CFG hands in no netlist (SYNTH_NETLIST_FILES)" >&2; exit 2; }
cat $HANDED > "$WORK/${BLOCK}_handed.v"
stamp=$WORK/.start; touch "$stamp"
cd "$WORK"
# one make for every target: the flow's synthesis step writes no canonical RTLIL for a handed-in netlist
# (SYNTH_NETLIST_FILES), so each separate make ran the whole flow again from synthesis (route three times)
echo "== [$BLOCK] $TARGETS gds  ($(( $(date +%s) - t0 )) s; log $WORK/make.log)"
orfs_make "$CFG" "$WORK" base $TARGETS gds > "$WORK/make.log" 2>&1 || {
  echo "run_block: make $TARGETS gds failed; last lines of $WORK/make.log:" >&2
  tail -30 "$WORK/make.log" >&2; exit 1; }
# the flow's own table of its steps (seconds, memory)
tbl=$(grep -n '^Log  *Elapsed' "$WORK/make.log" | tail -1 | cut -d: -f1)
[ -n "$tbl" ] && sed -n "$tbl,/^Total/p" "$WORK/make.log"

RES=$WORK/results/lamx/$BLOCK/base
cp "$RES/6_final.gds" "$WORK/$BLOCK.gds"
cp "$RES/6_final.def" "$WORK/$BLOCK.def"
cp "$RES/6_final.odb" "$WORK/$BLOCK.odb"
echo "== [$BLOCK] power-aware netlist"
orfs_pwr_v "$WORK/$BLOCK.odb" "$WORK/${BLOCK}_pwr.v" || exit 1

# nothing may have been written into the flow installation
newer=$(find "$FLOW_HOME" -newer "$stamp" -type f 2>/dev/null | head -5)
if [ -n "$newer" ]; then echo "run_block: files written into FLOW_HOME:" >&2; echo "$newer" >&2; exit 1; fi
echo "== [$BLOCK] done in $(( $(date +%s) - t0 )) s: $WORK/$BLOCK.gds"
