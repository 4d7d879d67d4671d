#!/usr/bin/env bash
# extract.sh CELL MODE [MAGDIR]: Magic extraction (MODE lvs|rc) of CELL into build/CELL/ext/ (rc) or ext_lvs/ (lvs),
# from MAGDIR/CELL.gds (the layout as shipped; its .mag only where no GDS is there); the subcircuit's ports in the
# declared order (tclsh scripts/registry.tcl ports CELL: inputs sorted, VGND VNB VPB VPWR, outputs sorted), taken
# from the cell's .func through the registry, never from a schematic (signoff/lvs.sh checks both against it)
set -eu
. "$(dirname "$0")/../scripts/kit.sh"
cell=$1; mode=$2; magdir=${3:-$LAMX_ROOT/build/$cell/layout}
out=$LAMX_ROOT/build/$cell/ext; [ "$mode" = lvs ] && out=$LAMX_ROOT/build/$cell/ext_lvs
[ -n "${LAMX_EXT_OUT:-}" ] && out=$LAMX_EXT_OUT
rm -rf "$out"; mkdir -p "$out"
# the cell's ports in the declared order (the registry, from cells/CELL/CELL.func)
ports=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" ports "$cell" | tr '\n' ' ') && [ -n "$ports" ] ||
  { echo "extract.sh: no declared ports for $cell (tclsh scripts/registry.tcl ports $cell)" >&2; exit 2; }
( cd "$out" && LAMX_CELL=$cell LAMX_MODE=$mode LAMX_PATHS="$magdir" LAMX_PORTS="$ports" \
    $MAGIC_BATCH "$LAMX_ROOT/signoff/extract.tcl" </dev/null >extract.log 2>&1 ) || true
grep -q "^EXTRACTED $cell" "$out/extract.log" && [ -s "$out/$cell.spice" ] || {
  tail -20 "$out/extract.log" >&2; echo "extract.sh: $cell ($mode) failed" >&2; exit 1; }
# the rc netlist comes from a flattened copy: give the subcircuit the cell's own name
sed -i "s/^\.subckt ${cell}_flat /.subckt $cell /; s/${cell}_flat\.ext/${cell}.ext/" "$out/$cell.spice"
echo "extracted $cell ($mode): $out/$cell.spice"
