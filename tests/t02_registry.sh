#!/usr/bin/env bash
# t02 registry: every cell folder is complete (.tcl layout proc, .spice schematic whose subckt ports are the
# .func pins plus the supplies in the declared order, .func declaration read clean by scripts/registry.tcl); the
# declared order (registry `ports`: inputs sorted, VGND VNB VPB VPWR, outputs sorted) is checked against orders
# typed here, and schematic copies with two ports exchanged (tests/lib.sh port_pairs) are refused by `portcheck`
# while a copy written the same way with nothing exchanged passes; the corner table reads
# clean and every row's long name agrees with its columns; Make, shell and the JSON view list the same cells and
# corners. Damaged copies of a .func and of the corner table (one defect each) must be refused, and a copy
# written the same way with no defect must pass. No script outside tests/ and the cell folders types a list of
# cells or corners: every lamx__ cell name or long corner name elsewhere must be one of the named single roles below.
LAMX_TEST_NO_KIT=1
. "$(dirname "$0")/lib.sh"
d=$root/build/tests/t02_registry; rm -rf "$d"; mkdir -p "$d"

# 1. every cell folder complete; registry reads it; schematic ports = pins + supplies, in the declared order
cells=$(tclsh scripts/registry.tcl cells) || die "registry cannot read the cells"
[ -n "$cells" ] || die "no cells"
for c in $cells; do
  for f in tcl spice func; do [ -s "cells/$c/$c.$f" ] || die "$c: no cells/$c/$c.$f"; done
  want=$(tclsh scripts/registry.tcl ports "$c") || die "$c: registry ports"
  # the declared order built here from the .func's pins: inputs sorted, the supplies, outputs sorted
  own=$(tclsh <(echo 'source scripts/registry.tcl; set d [lamx::reg::cell [lindex $argv 0]]
    puts [concat [lsort [dict get $d inputs]] VGND VNB VPB VPWR [lsort [dict get $d outputs]]]') "$c") || die "$c: registry"
  [ "$(echo $want)" = "$own" ] || die "$c: registry ports [$(echo $want)] != inputs sorted, supplies, outputs sorted [$own]"
  got=$(sed -n "s/^\.subckt $c //Ip" "cells/$c/$c.spice")
  [ "$(echo $got)" = "$(echo $want)" ] || die "$c: schematic ports [$(echo $got)] != the declared order [$(echo $want)]"
  tclsh scripts/registry.tcl portcheck "$c" "cells/$c/$c.spice" >/dev/null || die "$c: portcheck refuses its schematic"
done
result "registry: $(echo $cells | wc -w) cells ($(for k in logic tap fill tie; do n=$(tclsh scripts/registry.tcl cells $k | wc -l); [ $n -gt 0 ] && printf '%s %s, ' $n $k; done | sed 's/, $//')), each folder complete, schematic ports in the declared order"

# 1b. schematic copies with two ports exchanged in the .subckt line are refused (naming both orders); a copy
#     written the same way with nothing exchanged passes
mkdir -p "$d/ports"; n=0
for c in $cells; do
  swap_ports spice "cells/$c/$c.spice" "$c" VGND VGND "$d/ports/$c.same.spice" || die "$c: control copy"
  cmp -s "cells/$c/$c.spice" "$d/ports/$c.same.spice" || die "$c: the control copy differs"
  tclsh scripts/registry.tcl portcheck "$c" "$d/ports/$c.same.spice" >/dev/null || die "$c: control copy refused"
  while read -r p q; do
    f=$d/ports/$c.$p-$q.spice
    swap_ports spice "cells/$c/$c.spice" "$c" "$p" "$q" "$f" && ! cmp -s "cells/$c/$c.spice" "$f" || die "$c: could not exchange $p and $q"
    if m=$(tclsh scripts/registry.tcl portcheck "$c" "$f"); then die "damage not caught: $c $p and $q exchanged"; fi
    grep -q "in the order {.*}, expected the declared order {$(tclsh scripts/registry.tcl ports "$c" | paste -sd' ')}" <<<"$m" ||
      die "$c ($p, $q exchanged): message does not name both orders: $m"
    n=$((n+1))
  done < <(port_pairs "$c")
done
result "refused: $n schematic copies with two ports exchanged (every cell: port_pairs); every control copy passes"

# 2. Make, shell and JSON agree
mk=$(make -s -p -n -f Makefile 2>/dev/null | sed -n 's/^CELLS := //p' | head -1)
[ "$(echo $mk)" = "$(echo $cells)" ] || die "Make CELLS [$mk] != registry [$(echo $cells)]"
mkc=$(make -s -p -n -f Makefile 2>/dev/null | sed -n 's/^CORNERS := //p' | head -1)
corners=$(tclsh scripts/registry.tcl corners) || die "corner table"
[ "$(echo $mkc)" = "$(echo $corners)" ] || die "Make CORNERS [$mkc] != registry [$(echo $corners)]"
mkl=$(make -s -p -n -f Makefile 2>/dev/null | sed -n 's/^LOGIC := //p' | head -1)
[ "$(echo $mkl)" = "$(echo $(tclsh scripts/registry.tcl cells logic))" ] || die "Make LOGIC [$mkl] != registry logic cells"
py=$(tclsh scripts/registry.tcl json | "$PYTHON_EXE" -c 'import json,sys; j=json.load(sys.stdin); print(" ".join(sorted(j["cells"])), "|", " ".join(j["corners"]))') || die "JSON view"
[ "$py" = "$(echo $cells) | $(echo $corners)" ] || die "JSON [$py] != registry"
result "Make, shell and Python read the same $(echo $cells | wc -w) cells and $(echo $corners | wc -w) corners ($(echo $corners))"

# 3. damaged declarations are refused; a copy written the same way without the defect passes
mkdir -p "$d/root/cells/lamx__t_1" "$d/root/scripts" "$d/root/char"
cp scripts/registry.tcl "$d/root/scripts/"; cp char/corners.txt "$d/root/char/"
# func_case NAME EXPECT TEXT: the registry on a one-cell tree whose .func is TEXT must EXPECT pass|fail
func_case() {
  printf '%s\n' "$3" > "$d/root/cells/lamx__t_1/lamx__t_1.func"
  if tclsh "$d/root/scripts/registry.tcl" get lamx__t_1 kind >"$d/$1.out" 2>&1; then got=pass; else got=fail; fi
  [ "$got" = "$2" ] || die "func case $1: $got, $2 expected ($(cat "$d/$1.out"))"
  [ "$2" = fail ] && result "refused: $1 ($(head -1 "$d/$1.out" | sed 's/^registry: [^:]*: //'))"
  return 0
}
ok='set kind logic
set pins {A input Y output}
set functions {Y "!A"}
set damage {swap {A Y}}
set max_capacitance {Y 0.01}
set max_transition {A 0.5}'
func_case control pass "$ok"
func_case "unknown kind"           fail "${ok/kind logic/kind lgoic}"
func_case "unknown key"            fail "$ok
set max_capacitence {Y 0.01}"
func_case "output without function" fail "${ok/set functions \{Y \"!A\"\}/set functions \{\}}"
func_case "function of an input"   fail "$ok
set functions {Y \"!A\" A \"Y\"}"
func_case "pin direction"          fail "${ok/A input/A inptu}"
func_case "max_capacitance of an input" fail "${ok/\{Y 0.01\}/\{A 0.01\}}"
func_case "max_transition not a number" fail "${ok/\{A 0.5\}/\{A fast\}}"
func_case "no damaged copies declared" fail "${ok/set damage \{swap \{A Y\}\}/}"
func_case "damage cut of a pin"    fail "$ok
set damage {swap {A Y} cut Y}"
func_case "fill cell with a pin"   fail "set kind fill
set pins {A input}"
func_case "peer pin not ours"      fail "$ok
set peer {hd {{sky130_fd_sc_hd__inv_1 {A A Q Y}}}}"
func_case "peer from another library" fail "$ok
set peer {hd {{sky130_fd_sc_hs__inv_1 {A A Y Y}}}}"
func_case "peer control"           pass "$ok
set peer {hd {{sky130_fd_sc_hd__inv_1 {A A Y Y}}}}"
# the declared port order on a one-cell tree, against orders typed here (kit style: inputs sorted, supplies,
# outputs sorted, whatever the order of `pins`)
ports_case() {
  printf '%s\n' "$2" > "$d/root/cells/lamx__t_1/lamx__t_1.func"
  local got; got=$(tclsh "$d/root/scripts/registry.tcl" ports lamx__t_1 2>&1 | paste -sd' ') || die "ports case $1: $got"
  [ "$got" = "$3" ] || die "ports case $1: [$got], want [$3]"
  result "ports: $1 -> $got"
}
ports_case "inputs unsorted" 'set kind logic
set pins {S input A1 input A0 input X output}
set functions {X "(A0&!S) | (A1&S)"}
set damage {swap {A0 X}}' "A0 A1 S VGND VNB VPB VPWR X"
ports_case "output declared first" 'set kind logic
set pins {Z output TE input A input}
set functions {Z "!A"}
set damage {swap {A Z}}' "A TE VGND VNB VPB VPWR Z"
ports_case "two outputs" 'set kind logic
set pins {B input A input XOR output XNOR output}
set functions {XOR "A^B" XNOR "!(A^B)"}
set damage {swap {A B}}' "A B VGND VNB VPB VPWR XNOR XOR"
ports_case "a fill (no pins)" 'set kind fill' "VGND VNB VPB VPWR"
# corner table: a name that disagrees with its columns, a short row, no header
corner_case() {
  printf '%s\n' "$3" > "$d/root/char/corners.txt"
  if tclsh "$d/root/scripts/registry.tcl" corners >"$d/c_$1.out" 2>&1; then got=pass; else got=fail; fi
  [ "$got" = "$2" ] || die "corner case $1: $got, $2 expected ($(cat "$d/c_$1.out"))"
  [ "$2" = fail ] && result "refused: corner table with $1"
  return 0
}
hdr='# corner        model  temp  vdd   win_ns'
corner_case control pass "$hdr
tt_025C_1v80    tt     25    1.80  4.5"
corner_case "a name unlike its temperature" fail "$hdr
tt_025C_1v80    tt     27    1.80  4.5"
corner_case "a name unlike its supply" fail "$hdr
tt_025C_1v80    tt     25    1.79  4.5"
corner_case "a short row" fail "$hdr
tt_025C_1v80    tt     25    1.80"
corner_case "no column header" fail "tt_025C_1v80    tt     25    1.80  4.5"

# 4. no typed lists: lamx__ cell names and long corner names outside tests/ and cells/ are single roles only
#    (each with its reason); anything else is a list typed in a script
allowed='^Makefile:.*CELL    \?= lamx__inv_1
^char/lamx_env.tcl:.*variable (drive|hold) 
^signoff/chains/settings.tcl:.*variable real_cell
^flow/platform/build_platform.sh:.*MIN_BUF_CELL_AND_PORTS = lamx__inv_1
^flow/blocks/
^char/sizing/
^char/selftest.sh:
^char/damage_lib.tcl:.*lamx__xorxnor2_1
^[^:]*:[0-9]+: *(#|//)'
# typed FILE...: the lines of FILE... naming a cell or a long corner name, less the allowed single roles
typed() { grep -nHE 'lamx__[a-z0-9_]+_[0-9]+\b|(\b|_)[a-z]{2}_[0-9n]{3}C_[0-9]v[0-9]{2}\b' "$@" | sed "s|^$root/||" \
          | grep -vE "$(paste -sd'|' <<<"$allowed")" || true; }
mapfile -t files < <(git ls-files -- '*.sh' '*.tcl' '*.py' '*.mk' Makefile ':!tests/*' ':!cells/*')
[ ${#files[@]} -ge 20 ] || die "too few scripts found (${#files[@]})"
hits=$(typed "${files[@]}")
[ -z "$hits" ] || die "cell or corner names typed in scripts (lists come from the registry):
$hits"
# the check itself: a script with a typed cell list and one with a typed corner are caught; comments pass
mkdir -p "$d/scan"
printf 'for c in lamx__inv_1 lamx__xorxnor2_1; do echo $c; done\n' > "$d/scan/list.sh"
printf 'lib=build/lib/lamx__ss_100C_1v60.lib\n' > "$d/scan/corner.sh"
printf '# the driver is lamx__inv_1 (a comment)\n' > "$d/scan/comment.sh"
for f in list corner; do [ -n "$(typed "$d/scan/$f.sh")" ] || die "typed names not caught in $f.sh"; result "caught: $f.sh"; done
[ -z "$(typed "$d/scan/comment.sh")" ] || die "a comment was taken for a typed list"
result "no script outside tests/ and cells/ types a cell or corner list (single roles: make's default CELL, the bench driver/holder, the chains' real cell, the flow's minimum buffer)"
