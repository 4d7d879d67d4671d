#!/usr/bin/env bash
# signoff/block_lvs.sh GDS TOP VERILOG [OUTDIR]
# Block LVS: Magic extracts the merged GDS (kit magicrc, flat "ext2spice lvs"), netgen compares
# it with the power-aware verilog (openroad write_verilog -include_pwr_gnd) plus our cell
# schematics cells/*/*.spice, W and L exact (signoff/lvs_setup.tcl).  Pass (exit 0) = "Circuits match uniquely", no property errors,
# no mismatch (signoff/lvs_verdict.sh; netgen itself always exits 0).
set -uo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../scripts/kit.sh"
GDS=${1:?usage: block_lvs.sh GDS TOP VERILOG [OUTDIR]}; TOP=${2:?TOP}; V=${3:?VERILOG}
OUT=${4:-$LAMX_ROOT/build/signoff/block_lvs/$TOP}
rm -rf "$OUT"; mkdir -p "$OUT"; OUT=$(cd "$OUT" && pwd)
abs() { echo "$(cd "$(dirname "$1")" && pwd)/$(basename "$1")"; }
GDS=$(abs "$GDS"); V=$(abs "$V")
t0=$(date +%s)
( cd "$OUT" && LAMX_GDS=$GDS LAMX_TOP=$TOP \
    $MAGIC_BATCH "$LAMX_ROOT/signoff/block_lvs.tcl" </dev/null >extract.log 2>&1 ) || true
grep -q "^EXTRACTED $TOP" "$OUT/extract.log" && [ -s "$OUT/$TOP.spice" ] || {
  tail -20 "$OUT/extract.log" >&2; echo "block_lvs: extraction failed" >&2; exit 1; }
t1=$(date +%s)
# verilog escaped names (\name ) -> plain names, so both sides spell nets alike
sed -E 's/\\([^ ]+) /\1 /g' "$V" > "$OUT/$TOP.v"
CELLS=$(ls "$LAMX_ROOT"/cells/*/*.spice | tr '\n' ' ')
( cd "$OUT" && LAMX_LAYOUT=$OUT/$TOP.spice LAMX_VERILOG=$OUT/$TOP.v LAMX_CELLS="$CELLS" \
    LAMX_TOP=$TOP NETGEN_SETUP=$NETGEN_SETUP LAMX_SETUP=$LAMX_ROOT/signoff/lvs_setup.tcl \
    netgen -batch source "$LAMX_ROOT/signoff/block_lvs_netgen.tcl" >netgen.log 2>&1 ) || true
t2=$(date +%s)
echo "block_lvs: $TOP extract $((t1-t0)) s, netgen $((t2-t1)) s"
bash "$LAMX_ROOT/signoff/lvs_verdict.sh" "$OUT/lvs.rpt" "$TOP" "$OUT/netgen.log"
