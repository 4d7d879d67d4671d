#!/usr/bin/env bash
# libcompare.sh [COMMITTED REGENERATED...] -- default: every regenerated build/lib/lamx__*.lib against the
# committed lib/<same name>.lib (corners = the Liberty files the build wrote); a committed Liberty with no
# regenerated twin fails too.
set -uo pipefail
source "$(dirname "$0")/../scripts/kit.sh"
if [ $# -ge 2 ]; then exec tclsh "$LAMX_ROOT/char/libcompare.tcl" "$@"; fi
[ $# -eq 0 ] || { echo "usage: libcompare.sh [COMMITTED REGENERATED...]" >&2; exit 2; }
fail=0; n=0
for b in "$LAMX_ROOT"/build/lib/lamx__*.lib; do
  [ -f "$b" ] || continue
  tclsh "$LAMX_ROOT/char/libcompare.tcl" "$LAMX_ROOT/lib/$(basename "$b")" "$b" || fail=1; n=$((n+1))
done
for a in "$LAMX_ROOT"/lib/lamx__*.lib; do
  [ -f "$a" ] && [ ! -f "$LAMX_ROOT/build/lib/$(basename "$a")" ] && { echo "FAIL libcompare: $a has no regenerated build/lib/$(basename "$a")"; fail=1; }
done
[ $n -gt 0 ] || { echo "FAIL libcompare: no build/lib/lamx__*.lib"; fail=1; }
exit $fail
