#!/usr/bin/env bash
# t35 handed-over cases: every case folder c-*/ of tests/fixtures/cases/ (copies of ../shared/cases/), and every
# case of ../shared/cases/ that has no copy there or differs from it (a case handed over since), runs from the
# project root (`bash run.sh`) and must exit 0.  A case prints what it compares; its last lines are kept here.
. "$(dirname "$0")/lib.sh"
d=$root/build/tests/t35_cases; rm -rf "$d"; mkdir -p "$d"
cases=$(ls -d tests/fixtures/cases/c-*/ 2>/dev/null)
for s in $(ls -d ../shared/cases/c-*/ 2>/dev/null); do
  f=tests/fixtures/cases/$(basename "$s")
  if [ ! -d "$f" ] || ! diff -rq "$s" "$f" >/dev/null; then cases="$cases $s"; fi
done
[ -n "$cases" ] || die "no case folder in tests/fixtures/cases/ or ../shared/cases/"
n=0; bad=""
for c in $cases; do
  [ -f "$c/run.sh" ] || die "case $c has no run.sh"
  name=$(basename "$c"); n=$((n+1))
  if bash "$c/run.sh" > "$d/$name.out" 2>&1; then
    result "passes: case $name ($c): $(tail -1 "$d/$name.out")"
  else
    echo "---- case $name ($c) failed; last lines:"; tail -15 "$d/$name.out"; bad="$bad $name"
  fi
done
[ -z "$bad" ] || die "cases failed:$bad"
result "handed-over cases: $n run, all pass"
