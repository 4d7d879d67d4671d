#!/usr/bin/env bash
# lvs.sh CELL [MAGDIR] [SCHEMATIC]: netgen LVS of the Magic-extracted CELL against its hand schematic, with
# W and L compared exactly (signoff/lvs_setup.tcl: the kit's setup, then tolerance 0 instead of its 1 %), then
# the device table -- count of each (model, w, l, nf, m) -- compared exactly (signoff/lvs_devices.tcl; netgen
# merges parallel fingers and drops nf/m). Pass = "Circuits match uniquely", no "Property errors", final
# result "match", our setup applied (marker in netgen.log), same device table, and the .subckt ports of the
# schematic and of the extraction both in the declared order (tclsh scripts/registry.tcl ports CELL: inputs
# sorted, VGND VNB VPB VPWR, outputs sorted) -- netgen pairs pins by name, so only this catches two ports
# exchanged in a subcircuit line (an instance by position would get them swapped). netgen always exits 0.
# Output folder: $LAMX_LVS_OUT or build/CELL/lvs. Exit 0 pass, 1 fail, 2 usage, 3 nokit.
set -eu
. "$(dirname "$0")/../scripts/kit.sh"
[ $# -ge 1 ] && [ $# -le 3 ] || { echo "usage: lvs.sh CELL [MAGDIR] [SCHEMATIC]" >&2; exit 2; }
cell=$1; magdir=${2:-$LAMX_ROOT/build/$cell/layout}; sch=${3:-$LAMX_ROOT/cells/$cell/$cell.spice}
[ -f "$sch" ] || { echo "lvs.sh: ERROR: no schematic $sch" >&2; exit 2; }
sch=$(cd "$(dirname "$sch")" && pwd)/$(basename "$sch")
out=${LAMX_LVS_OUT:-$LAMX_ROOT/build/$cell/lvs}
rm -rf "$out"; mkdir -p "$out"
LAMX_EXT_OUT=$out/ext bash "$LAMX_ROOT/signoff/extract.sh" "$cell" lvs "$magdir" >/dev/null
( cd "$out" && netgen -batch lvs "ext/$cell.spice $cell" "$sch $cell" "$LAMX_ROOT/signoff/lvs_setup.tcl" lvs.rpt -json \
    >netgen.log 2>&1 ) || true
rc=0; order=ok
# port_order FILE WHAT: the .subckt CELL line of FILE in the declared order, else a FAIL line naming both orders
port_order() { local m; m=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" portcheck "$cell" "$1" 2>&1) ||
  { echo "LVS $cell: FAIL (port order of the $2) $m"; return 1; }; }
port_order "$sch" schematic || { rc=1; order=bad; }
port_order "$out/ext/$cell.spice" extraction || { rc=1; order=bad; }
bash "$LAMX_ROOT/signoff/lvs_verdict.sh" "$out/lvs.rpt" "$cell" "$out/netgen.log" || rc=1
tclsh "$LAMX_ROOT/signoff/lvs_devices.tcl" "$out/ext/$cell.spice" "$sch" "$cell" >"$out/devices.txt" 2>&1 || rc=1
grep -e DIFF -e PASS -e FAIL -e ERROR "$out/devices.txt" || true
[ $order = ok ] || echo "LVS $cell: FAIL (ports not in the declared order: see above; netgen pairs pins by name, so its verdict cannot see this)"
exit $rc
