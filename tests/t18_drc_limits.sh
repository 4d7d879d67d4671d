#!/usr/bin/env bash
# t18 DRC at the rule: for li1, met1 and poly width and spacing (tests/cases/drc_limits/cases.txt), a copy of our
# cell damaged to rule - grid must fail in BOTH decks (Magic drc(full), kit KLayout deck) and by that rule alone
# (rule names in both reports), and the same damage made at exactly the rule must pass both. The rule values are
# read from both kit decks and must equal the table's; the grid is the deck's OFFGRID grid. Each copy sits between
# two taps (as t11); Magic runs per copy (2 at a time); the KLayout deck runs once on all 12 copies stacked in one
# GDS, each marker attributed to its copy by cell (signoff/klayout_cases.py). 17-27 s on 2 cores (taskset -c 0,1).
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
d=$root/build/tests/t18_drc_limits; rm -rf "$d"; mkdir -p "$d"
tab=tests/cases/drc_limits/cases.txt
tech=$PDKPATH/libs.tech/magic/$PDK.tech
cells=$(awk '!/^#/ && NF {print $2}' $tab | sort -u)
make -s build/lamx__tap_1/layout/lamx__tap_1.gds $(for c in $cells; do echo build/$c/layout/$c.gds; done) ||
  die "could not build the layouts"
grid=$(sed -n 's/.*\.ongrid(\([0-9.]*\)).*/\1/p' "$KIT_DRC" | sort -u)
[ "$(wc -w <<<"$grid")" -eq 1 ] || die "kit deck OFFGRID grid not unique: '$grid'"

# rule values: both decks must hold the table's value; the jobs: rule - grid (bad) and the rule (ok)
: > $d/jobs; seen=
while read -r dmg cell kind mtag krule rule; do
  vals=$("$PYTHON_EXE" tests/cases/drc_limits/deck_values.py "$tech" "$KIT_DRC" $kind $mtag $krule) ||
    die "$dmg: rule $mtag / $krule not found once in the decks"
  read -r vm vk <<<"$vals"
  awk -v a=$vm -v b=$vk -v r=$rule 'BEGIN{exit !(a == r && b == r)}' ||
    die "$dmg: rule value Magic $vm, KLayout $vk, table $rule"
  seen="$seen${seen:+, }$mtag/$krule $rule"
  bad=$(awk -v r=$rule -v g=$grid 'BEGIN{printf "%.3f", r - g}')
  echo "$dmg $cell $bad bad $kind $mtag $krule $rule" >> $d/jobs
  echo "$dmg $cell $(awk -v r=$rule 'BEGIN{printf "%.3f", r}') ok $kind $mtag $krule $rule" >> $d/jobs
done < <(grep -v '^#' $tab | grep .)
result "rule values (um) in both kit decks (Magic/KLayout) = the table's: $seen; grid $grid um"

# Magic, one damaged copy per job, two at a time
awk '{print $1, $2, $3, $4}' $d/jobs | xargs -P 2 -L 1 bash -c \
  'bash signoff/damage_drc.sh $1 $0 $2 '"$d"'/$0_$3 > '"$d"'/$0_$3.magic 2>&1; echo $? > '"$d"'/$0_$3.rc'
args=()
while read -r dmg cell val var kind mtag krule rule; do
  [ "$(cat $d/${dmg}_$var.rc)" = 0 ] || { cat $d/${dmg}_$var.magic; die "$dmg $val: damage or Magic failed"; }
  read -r _ gds top < <(grep '^GDS ' $d/${dmg}_$var.magic)
  args+=("${dmg}_$var=$gds:$top")
done < $d/jobs
# KLayout deck: one run on all copies
"$PYTHON_EXE" signoff/klayout_cases.py $d/klayout "${args[@]}" > $d/klayout.cases || { cat $d/klayout.cases; die "KLayout deck run failed"; }
cat $d/klayout.cases

# verdicts: bad = violations in both decks, all of the targeted rule; ok = clean in both
while read -r dmg cell val var kind mtag krule rule; do
  read -r _ mn mr < <(grep '^MAGIC_RULES ' $d/${dmg}_$var.magic)
  read -r _ _ kn kr < <(grep "^KLAYOUT_CASE ${dmg}_$var " $d/klayout.cases)
  [ -n "$mn" ] && [ -n "$kn" ] || die "$dmg $val: no verdict"
  if [ $var = bad ]; then
    mset=$(tr ',' '\n' <<<"$mr" | cut -d: -f1 | sort -u | tr '\n' ' '); kset=$(tr ',' '\n' <<<"$kr" | cut -d: -f1 | sort -u | tr '\n' ' ')
    [ "$mn" -gt 0 ] || die "$kind $mtag at $val um (rule $rule): not caught by Magic"
    [ "$kn" -gt 0 ] || die "$kind $krule at $val um (rule $rule): not caught by the KLayout deck"
    [ "$mset" = "$mtag " ] || die "$kind $mtag at $val um: Magic reports other rules too: $mr"
    [ "$kset" = "$krule " ] || die "$kind $krule at $val um: KLayout reports other rules too: $kr"
    result "caught: $cell $kind $val um (rule $rule, $dmg): Magic $mr, KLayout $kr, no other rule"
  else
    [ "$mn" -eq 0 ] || die "$kind $mtag at the rule $val um: Magic reports $mr"
    [ "$kn" -eq 0 ] || die "$kind $krule at the rule $val um: KLayout reports $kr"
    result "clean at the rule: $cell $kind $val um ($dmg): Magic 0, KLayout 0"
  fi
done < $d/jobs
result "DRC at the rule: $(grep -c ' bad ' $d/jobs) damaged copies (rule - $grid um) fail both decks by their rule only, $(grep -c ' ok ' $d/jobs) at-rule controls pass both"
