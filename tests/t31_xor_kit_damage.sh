#!/usr/bin/env bash
# t31 xor_kit damage: signoff/xor_kit.sh must catch cells of the kit libraries hd, hs and hdll, copied or traced
# into our 3.33 um frame: hd (exact xor2_1 / inv_1 / inv_1 mirrored MY; one li1 shape grown 0.005 um, one met1 strap
# added, core li1 moved 0.005 um, whole core moved 0.005 um, one li1 shape removed), hs (renamed copies in R0, MX and
# R180; one li1 shape grown 0.005 um), hdll (exact traces in R0 and MY; whole core moved 0.005 um), each reported
# against the kit cell it came from in the right orientation; and per limit pair (hd xor2_1, hs xor2_1) a met1 sheet
# sized so D lands just below the threshold, caught, while the same sheet one grid step wider (D just at/above)
# passes. With one KIT.gds given (hs) only that file is read and its copies are still caught. Inputs come from
# tests/cases/xor_kit/make_fake.py (kit GDS read at run time, never committed). Prints the threshold's reason: the
# largest D among the near copies vs the smallest D of our own cells. 5 tool runs, ~55 s on a loaded machine.
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
d=build/tests/t31_xor_kit_damage; rm -rf $d; mkdir -p $d
thr=$("$PYTHON_EXE" signoff/xor_kit.py --show-threshold)
"$PYTHON_EXE" tests/cases/xor_kit/make_fake.py $d || die "make_fake failed"

# caught OUT CASES [quiet]: every case of CASES (cell kitcell orient what) is reported TOO SIMILAR to its kit cell
# and orientation in the tool output OUT (one RESULT each unless quiet); sets maxd/maxc to the largest D of the cases
# not named lamx__*below
caught() { local out=$1 cases=$2 quiet=${3:-} cell kitc orient what dval n
  maxd=0; maxc=
  while read -r cell kitc orient what; do
    dval=$(sed -n "s/^xor_kit: TOO SIMILAR: our cell $cell D=\([0-9.]*\) vs $kitc $orient .*/\1/p" <<<"$out")
    [ -n "$dval" ] || die "not caught: $cell ($what of $kitc, $orient)"
    [ -n "$quiet" ] || result "caught: $cell = $kitc $orient, $what: D = $dval < $thr"
    if [[ "$cell" != lamx__*below ]] && awk -v a="$dval" -v b="$maxd" 'BEGIN{exit !(a > b)}'; then maxd=$dval; maxc=$cell; fi
  done < "$cases"
  n=$(wc -l < "$cases")
  [ "$(grep -c '^xor_kit: TOO SIMILAR: our cell' <<<"$out")" -ge "$n" ] || die "fewer TOO SIMILAR lines than the $n cases"; }

# every copied / traced / damaged cell is reported TOO SIMILAR to the kit cell it came from, in the right orientation
out=$(bash signoff/xor_kit.sh $d/caught.gds); rc=$?
echo "$out" > $d/caught.out; echo "$out"
[ $rc -eq 1 ] || die "copied / traced kit cells not caught: exit $rc (1 expected)"
caught "$out" $d/caught.txt
for lib in hd hs hdll; do
  grep -q "^xor_kit: kit#[0-9]* .*/sky130_fd_sc_$lib\.gds: " <<<"$out" || die "the kit $lib GDS was not read"
  n=$(grep -c " sky130_fd_sc_${lib}__" $d/caught.txt)
  [ "$n" -ge 3 ] || die "only $n caught cases from $lib"
  result "$lib: $n copied / traced cells caught"
done
nearmax=$maxd; nearc=$maxc

# just above the threshold: passes, and the tool's D equals the one make_fake computed, per limit pair
out=$(bash signoff/xor_kit.sh $d/above.gds); rc=$?
echo "$out" > $d/above.out; echo "$out"
[ $rc -eq 0 ] || die "met1 sheets just above the threshold were caught or errored: exit $rc (0 expected)"
[ "$(wc -l < $d/probe.txt)" -ge 2 ] || die "fewer than 2 limit pairs in probe.txt"
while read -r tag bc wb db kb ac wa da ka; do
  got=$(sed -n "s/^  $ac .* nearest: D=\([0-9.]*\) vs .*/\1/p" <<<"$out")
  [ "$got" = "$da" ] || die "$ac: tool D '$got' != make_fake D $da"
  awk -v a="$da" -v b="$db" -v t="$thr" 'BEGIN{exit !(b < t && a >= t)}' || die "$tag: D $db / $da not across $thr"
  result "limit $tag: met1 sheet $wb um, D = $db < $thr caught ($kb); sheet $wa um (+0.005), D = $da >= $thr passes ($ka)"
  # docs/xor_kit.md states this pair as measured here (widths, D to 4 decimals)
  want="$tag xor2_1: $wb um gives D = $(printf %.4f $db) (caught), $wa um gives D = $(printf %.4f $da) (passes)"
  tr '\n' ' ' < docs/xor_kit.md | tr -s ' ' | grep -qF "$want" || die "docs/xor_kit.md does not state this run's limit pair: '$want'"
done < $d/probe.txt

# an explicit kit file replaces the default set: only it is read, and its copies are still caught
hs=$(sed -n 's/^xor_kit: kit#[0-9]* \(.*\/sky130_fd_sc_hs\.gds\): .*/\1/p' $d/caught.out | head -1)
grep '^lamx__hs_' $d/caught.txt | grep -v below > $d/caught_hs.txt
out=$(bash signoff/xor_kit.sh $d/caught.gds "$hs" --cells "$(cut -d' ' -f1 $d/caught_hs.txt | paste -sd,)"); rc=$?
echo "$out" > $d/explicit.out
[ $rc -eq 1 ] || die "explicit kit $hs: exit $rc (1 expected)"
[ "$(grep -c '^xor_kit: kit#' <<<"$out")" -eq 1 ] || die "explicit kit: more than the one given file read"
caught "$out" $d/caught_hs.txt quiet
result "explicit kit: only $hs read, its $(wc -l < $d/caught_hs.txt) copies and traces caught (as above)"

# a bad input is an error (exit 2), not a pass; a kit file given that does not exist is nokit (exit 3)
bash signoff/xor_kit.sh $d/missing.gds >/dev/null 2>&1; rc=$?
[ $rc -eq 2 ] || die "missing input GDS: exit $rc (2 expected)"
echo "not a gds" > $d/bad.gds
bash signoff/xor_kit.sh $d/bad.gds >/dev/null 2>&1; rc=$?
[ $rc -eq 2 ] || die "unreadable input GDS: exit $rc (2 expected)"
out=$(bash signoff/xor_kit.sh $d/caught.gds $d/nokit.gds 2>&1); rc=$?
[ $rc -eq 3 ] && grep -q nokit <<<"$out" || die "missing kit GDS given: exit $rc, '$out' (3 and nokit expected)"
result "bad input: missing and unreadable GDS exit 2; a missing kit GDS given exits 3 (nokit)"

# the threshold's reason, measured now: near copies (largest D) vs our own cells (smallest nearest-kit D)
make -s build/lib/lamx.gds >/dev/null || die "make build/lib/lamx.gds failed"
out=$(bash signoff/xor_kit.sh build/lib/lamx.gds) || die "our library does not pass xor_kit"
echo "$out" > $d/ours.out
read -r ourd ourc < <(sed -n 's/^  \(lamx__[^ ]*\) .* nearest: D=\([0-9.]*\) vs \([^ ]*\) .*/\2 \1~\3/p' <<<"$out" | sort -g | head -1)
awk -v a="$nearmax" -v t="$thr" -v b="$ourd" 'BEGIN{exit !(a < t && t <= b)}' || die "threshold $thr not between near copies ($nearmax) and our cells ($ourd)"
result "threshold $thr: near copies D <= $nearmax ($nearc), our cells D >= $ourd (${ourc/\~/ vs })"
# docs/xor_kit.md's first "why 0.25" row: the largest D of the copies, as measured here (4 decimals)
grep -E "^\| kit cells copied or traced" docs/xor_kit.md | grep -qF "0 ... $(printf %.4f $nearmax) " || die "docs/xor_kit.md does not state this run's largest D of the copies ($(printf %.4f $nearmax))"
result "docs/xor_kit.md states this run's limit pairs and the copies' largest D"
