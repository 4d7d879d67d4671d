#!/usr/bin/env bash
# t31 xor_kit damage: signoff/xor_kit.sh must catch kit hd cores traced into our 3.33 um frame with our rails:
# exact copies (xor2_1, inv_1, inv_1 mirrored MY), one li1 shape grown 0.005 um, one met1 shape added, core li1
# moved 0.005 um, whole core moved 0.005 um, one li1 shape removed, and a met1 sheet sized so D lands just below
# the threshold; the same sheet one grid step wider (D just at/above the threshold) must pass. Inputs come from
# tests/cases/xor_kit/make_fake.py (kit GDS read at run time, never committed). Prints the threshold's reason: the
# largest D among the near copies vs the smallest D of our own cells. 4 tool runs, ~10 s.
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
d=build/tests/t31_xor_kit_damage; rm -rf $d; mkdir -p $d
thr=$("$PYTHON_EXE" signoff/xor_kit.py --show-threshold)
"$PYTHON_EXE" tests/cases/xor_kit/make_fake.py "$HD_DIR/gds/sky130_fd_sc_hd.gds" $d || die "make_fake failed"

# every traced / damaged copy is reported TOO SIMILAR to the kit cell it came from, in the right orientation
out=$(bash signoff/xor_kit.sh $d/caught.gds); rc=$?
echo "$out" > $d/caught.out; echo "$out"
[ $rc -eq 1 ] || die "traced kit cores not caught: exit $rc (1 expected)"
maxd=0; maxc=
while read -r cell kitc orient what; do
  dval=$(sed -n "s/^xor_kit: TOO SIMILAR: our cell $cell D=\([0-9.]*\) vs $kitc $orient .*/\1/p" <<<"$out")
  [ -n "$dval" ] || die "not caught: $cell ($what of $kitc, $orient)"
  result "caught: $cell = $kitc $orient, $what: D = $dval < $thr"
  if [ "$cell" != lamx__below ] && awk -v a="$dval" -v b="$maxd" 'BEGIN{exit !(a > b)}'; then maxd=$dval; maxc=$cell; fi
done < $d/caught.txt
ncase=$(wc -l < $d/caught.txt)
ncaught=$(grep -c '^xor_kit: TOO SIMILAR: our cell' <<<"$out")
[ "$ncaught" -ge "$ncase" ] || die "$ncaught TOO SIMILAR lines for $ncase cases"

# just above the threshold: passes, and the tool's D equals the one make_fake computed
out=$(bash signoff/xor_kit.sh $d/above.gds); rc=$?
echo "$out" > $d/above.out; echo "$out"
[ $rc -eq 0 ] || die "met1 sheet just above the threshold was caught or errored: exit $rc (0 expected)"
read -r _ wb db kb < <(grep '^below ' $d/probe.txt); read -r _ wa da ka < <(grep '^above ' $d/probe.txt)
got=$(sed -n 's/^  lamx__above .* nearest: D=\([0-9.]*\) vs .*/\1/p' <<<"$out")
[ "$got" = "$da" ] || die "above: tool D '$got' != make_fake D $da"
awk -v a="$da" -v t="$thr" 'BEGIN{exit !(a >= t)}' || die "above: D $da < $thr"
result "limit: met1 sheet $wb um, D = $db < $thr caught; sheet $wa um (+0.005), D = $da >= $thr passes (nearest $ka)"

# a bad input is an error (exit 2), not a pass
bash signoff/xor_kit.sh $d/missing.gds >/dev/null 2>&1; rc=$?
[ $rc -eq 2 ] || die "missing input GDS: exit $rc (2 expected)"
echo "not a gds" > $d/bad.gds
bash signoff/xor_kit.sh $d/bad.gds >/dev/null 2>&1; rc=$?
[ $rc -eq 2 ] || die "unreadable input GDS: exit $rc (2 expected)"
result "bad input: missing and unreadable GDS exit 2"

# the threshold's reason, measured now: near copies (largest D) vs our own cells (smallest nearest-kit D)
make -s build/lib/lamx.gds >/dev/null || die "make build/lib/lamx.gds failed"
out=$(bash signoff/xor_kit.sh build/lib/lamx.gds) || die "our library does not pass xor_kit"
echo "$out" > $d/ours.out
read -r ourd ourc < <(sed -n 's/^  \(lamx__[^ ]*\) .* nearest: D=\([0-9.]*\) vs \([^ ]*\) .*/\2 \1~\3/p' <<<"$out" | sort -g | head -1)
awk -v a="$maxd" -v t="$thr" -v b="$ourd" 'BEGIN{exit !(a < t && t <= b)}' || die "threshold $thr not between near copies ($maxd) and our cells ($ourd)"
result "threshold $thr: near copies D <= $maxd ($maxc), our cells D >= $ourd (${ourc/\~/ vs })"
