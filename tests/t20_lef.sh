#!/usr/bin/env bash
# t20 LEF: the committed lib/lamx.lef equals the regenerated one; every pin rectangle lies on its net's
# labelled shapes in the GDS; SIZE = boundary, SITE lamxsite; pins are the schematic's ports with DIRECTION
# from the .func (supplies INOUT, USE POWER/GROUND); every GDS routing-layer shape outside the pins is under
# OBS. Damaged copies (signoff/lef_damage.py, one writer bug each) fail; an unchanged copy and an OBS grown
# by 5 nm pass. Limits: OBS edge at the GDS edge (1 nm short fails), DIRECTION/USE exact.
. "$(dirname "$0")/lib.sh"
make -s build/lib/lamx.lef build/lib/lamx.gds || die "make LEF/GDS failed"
bash signoff/lef_check.sh || die "lef check"
d=$root/build/tests/t20_lef; rm -rf "$d"; mkdir -p "$d"
lef=build/lib/lamx.lef; gds=build/lib/lamx.gds

# dmg KIND [ARG...]: writes the damaged copy $d/KIND_ARG.lef, prints its path
dmg() { local f; f=$d/$(IFS=_; echo "$*").lef
  $PYTHON_EXE signoff/lef_damage.py $lef "$f" "$@" >&2 || die "could not damage the LEF: $*"; echo "$f"; }
# chk LEF: lef_check (b)+(c) of LEF against the GDS, log beside it
chk() { bash signoff/lef_check.sh --geom "$1" $gds >"$1.log" 2>&1; local rc=$?; grep MISS "$1.log" | head -2 >&2; return $rc; }
# pass DESC LEF: a control that must pass
pass() { chk "$2" || die "control failed: $1 (see $2.log)"; result "passes: $1"; }

pass "unchanged copy" "$(dmg none)"
# signal pins: one each, the first in the file
expect_fail "signal pin moved 1 um off its shape" chk "$(dmg pin-moved)"
expect_fail "DIRECTION INPUT -> OUTPUT" chk "$(dmg dir-input)"
expect_fail "DIRECTION OUTPUT -> INOUT" chk "$(dmg dir-output)"
expect_fail "DIRECTION of a signal pin deleted" chk "$(dmg dir-missing)"
expect_fail "USE SIGNAL -> CLOCK" chk "$(dmg use-signal)"
# supply pins: every supply name the LEF has (USE POWER/GROUND), its DIRECTION and USE changed
mapfile -t sup < <(awk '$1=="PIN"{p=$2} $1=="USE" && ($2=="POWER"||$2=="GROUND"){print p, $2}' $lef | sort -u)
[ ${#sup[@]} -ge 2 ] || die "fewer than 2 supply pins in $lef"
for s in "${sup[@]}"; do
  read -r p u <<<"$s"
  expect_fail "$p DIRECTION INOUT -> INPUT" chk "$(dmg dir-supply $p)"
  if [ "$u" = POWER ]; then expect_fail "$p USE POWER -> GROUND" chk "$(dmg use-power $p)"
  else expect_fail "$p USE GROUND -> POWER" chk "$(dmg use-ground $p)"; fi
done
expect_fail "USE of a power pin deleted" chk "$(dmg use-missing)"
# OBS: removed; over a pin; per OBS layer the first rectangle shrunk 5 nm and 1 nm, removed (fail), grown 5 nm (pass)
mapfile -t ol < <(awk '$1=="OBS"{o=1} o&&$1=="END"{o=0} o&&$1=="LAYER"{print $2}' $lef | sort -u)
[ ${#ol[@]} -ge 1 ] || die "no OBS layer in $lef (nothing to damage)"
expect_fail "OBS block removed" chk "$(dmg obs-removed)"
expect_fail "pin rectangle copied into OBS" chk "$(dmg obs-over-pin)"
for l in "${ol[@]}"; do
  expect_fail "OBS $l rectangle shrunk 5 nm" chk "$(dmg obs-shrink $l 5)"
  expect_fail "OBS $l rectangle shrunk 1 nm" chk "$(dmg obs-shrink $l 1)"
  expect_fail "OBS $l rectangle removed" chk "$(dmg obs-drop $l)"
  pass "OBS $l rectangle grown 5 nm" "$(dmg obs-grow $l 5)"
done
result "lef: committed = regenerated; pins on their shapes; DIRECTION/USE of ${#sup[@]} supply names and the .func pins; OBS on ${#ol[@]} layers (${ol[*]}) covers the GDS outside pins"
