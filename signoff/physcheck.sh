#!/usr/bin/env bash
# physcheck.sh -- the stated DC test of a physical cell (registry kind tap or fill; see signoff/phys_settings.tcl
# for every limit and its reason, docs/datasheets/<cell>.md for the page):
#   rails   each met1 rail covers its band from the left to the right edge and carries its pin (GDS)
#   ports   Magic's extraction (signoff/extract.sh lvs: two ports joined by a conductor written as a zero-ohm
#           resistor) has the four supply pins in the declared order (VGND VNB VPB VPWR: tclsh scripts/registry.tcl
#           ports CELL), joined exactly as the kind declares (tap: VPB+VPWR, VNB+VGND; fill: none), and so has
#           the hand netlist cells/<cell>/<cell>.spice
#   lvs     netgen (signoff/lvs.sh) against the hand netlist, when that has an element to compare (the tap's
#           two zero-ohm ties; a netlist with no element at all is "Not checked" by netgen)
#   leak    ngspice .op of the Magic extraction at every corner of char/corners.txt: between any two groups
#           of pins not joined by the kind, no current above the cell's own n-well junction leakage
#   r       (kind tap) rail pin to the well contact, from the GDS (KLayout R extractor, the kit's Magic
#           resistances), below the stated limit
# Output: OUTDIR/result.txt (every figure with its limit, one "gate" line each, "verdict"), read by
# docs/datasheet_phys.tcl.  Last line printed: "PHYSCHECK <cell> PASS|FAIL ...".
# Exit 0 pass, 1 fail, 2 usage / tool / input error (also a kind with no stated test, e.g. tie), 3 nokit.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
usage() { cat <<'EOF'
usage: physcheck.sh [-o OUTDIR] [-c CORNER] [--netlists DIR] CELL [MAGDIR]
  CELL           a cell whose registry kind is tap or fill (tclsh scripts/registry.tcl cells tap fill tie)
  MAGDIR         folder with CELL.mag and CELL.gds (default build/CELL/layout; a damaged copy from damage.sh)
  -o OUTDIR      output folder, emptied first (default build/CELL/phys)
  -c CORNER      run the leakage benches at this corner only (default: every corner of char/corners.txt;
                 the leakage limit always looks at every corner)
  --netlists DIR judge DIR/ext/CELL.spice (and, for a tap, DIR/rnet/CELL.spice) instead of extracting them
                 from MAGDIR: a copy of an earlier OUTDIR with an element added, for the limit cases;
                 rails, ports of the schematic and LVS still come from MAGDIR
exit: 0 pass, 1 fail, 2 usage/tool/input error, 3 nokit
EOF
}
case "${1:-}" in -h|--help) usage; exit 0;; esac
source "$HERE/../scripts/kit.sh"
out=""; corners=""; nets=""
while [ $# -gt 0 ]; do
  case "$1" in
    -o) [ $# -ge 2 ] || { usage >&2; exit 2; }; out=$2; shift 2;;
    -c) [ $# -ge 2 ] || { usage >&2; exit 2; }; corners=$2; shift 2;;
    --netlists) [ $# -ge 2 ] || { usage >&2; exit 2; }; nets=$2; shift 2;;
    -*) echo "physcheck: unknown option $1" >&2; usage >&2; exit 2;;
    *) break;;
  esac
done
[ $# -ge 1 ] && [ $# -le 2 ] || { usage >&2; exit 2; }
cell=$1; magdir=${2:-$LAMX_ROOT/build/$cell/layout}
fin() { echo "PHYSCHECK $cell $*"; }
kind=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" get "$cell" kind 2>&1) || { echo "physcheck: $kind" >&2; fin "ERROR (registry)"; exit 2; }
tclsh <<<"source $HERE/phys_settings.tcl; exit [expr {{$kind} in \$lamx::phys::kinds ? 0 : 1}]" ||
  { echo "physcheck: $cell is of kind '$kind': no DC test is stated for it (signoff/phys_settings.tcl)" >&2; fin "ERROR (kind $kind)"; exit 2; }
all=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" corners) || { fin "ERROR (corners)"; exit 2; }
if [ -z "$corners" ]; then corners=$(echo $all)
else grep -qx -- "$corners" <<<"$all" || { echo "physcheck: unknown corner '$corners' (corners: $(echo $all))" >&2; exit 2; }; fi
[ -d "$magdir" ] && magdir=$(cd "$magdir" && pwd) || { echo "physcheck: no layout folder $magdir" >&2; exit 2; }
for f in "$magdir/$cell.mag" "$magdir/$cell.gds"; do [ -f "$f" ] || { echo "physcheck: no $f (make layouts, or damage.sh)" >&2; fin "ERROR (input)"; exit 2; }; done
[ -z "$nets" ] || { [ -d "$nets" ] && nets=$(cd "$nets" && pwd); } || { echo "physcheck: no netlist folder $nets" >&2; exit 2; }
out=${out:-$LAMX_ROOT/build/$cell/phys}
mkdir -p "$out" && out=$(cd "$out" && pwd) || exit 2
[ -n "$nets" ] && [ "$nets" = "$out" ] && { echo "physcheck: --netlists folder and OUTDIR must differ" >&2; exit 2; }
rm -rf "${out:?}"/*; mkdir -p "$out/ext"

# 1. Magic extraction (lvs mode, shorted ports as zero-ohm resistors), or the given netlists
if [ -n "$nets" ]; then
  cp "$nets/ext/$cell.spice" "$out/ext/" || { fin "ERROR (no $nets/ext/$cell.spice)"; exit 2; }
  if [ -f "$nets/rnet/$cell.spice" ]; then mkdir -p "$out/rnet"; cp "$nets/rnet/$cell.spice" "$out/rnet/"; fi
  echo "physcheck: netlists from $nets" > "$out/source.txt"
else
  LAMX_EXT_OUT=$out/ext bash "$HERE/extract.sh" "$cell" lvs "$magdir" >/dev/null || { fin "ERROR (extraction)"; exit 2; }
  # the copy in MAGDIR, not another cell of that name, must be what Magic read
  grep -q "^EXTRACTED $cell" "$out/ext/extract.log" || { fin "ERROR (extraction)"; exit 2; }
  echo "physcheck: extracted from $magdir" > "$out/source.txt"
fi

# 2. netgen, when the hand netlist has an element (netgen reports a cell without one "Not checked")
sch=$LAMX_ROOT/cells/$cell/$cell.spice
if awk -v c="$cell" 'tolower($1)==".subckt" {ins=($2==c); next} tolower($1)==".ends" {ins=0} ins && $0 !~ /^[*]/ && NF {n++} END {exit !(n>0)}' "$sch"; then
  if LAMX_LVS_OUT=$out/lvs bash "$HERE/lvs.sh" "$cell" "$magdir" >"$out/lvs.txt" 2>&1; then lvs=pass; else lvs=fail; fi
  grep -q "^LVS $cell: " "$out/lvs.txt" || { cat "$out/lvs.txt" >&2; fin "ERROR (lvs did not run)"; exit 2; }
else
  lvs=none
fi

# 3. the judgement (ngspice, GDS measurements): result.txt
tclsh "$HERE/physcheck.tcl" "$cell" "$kind" "$magdir" "$out" "$corners" "$lvs"
rc=$?
case $rc in
  0) fin "PASS ($kind; $out/result.txt)";;
  1) fin "FAIL ($(sed -n 's/^verdict FAIL //p' "$out/result.txt"); $out/result.txt)";;
  *) fin "ERROR (checker; $out)"; exit 2;;
esac
exit $rc
