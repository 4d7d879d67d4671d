#!/usr/bin/env bash
# verilog_check.sh [LAMX.v] -- iverilog must compile lamx.v cleanly (with and without
# USE_POWER_PINS, with specify), and the exhaustive testbench (expected values from the .func,
# evaluated in Tcl) must pass.  Any compiler output counts as a failure.  Every module's ports must be in the
# declared order (char/verilog_ports.tcl: the testbench connects by name, so only this sees two ports exchanged).
set -uo pipefail
source "$(dirname "$0")/../scripts/kit.sh"
# Work folder: $VCHECK_DIR (default build/lib/vcheck).  The testbench generator reads the Liberty the model
# names in its header (`from NAME.lib`) from build/lib/.
v=${1:-$LAMX_ROOT/build/lib/lamx.v}
d=${VCHECK_DIR:-$LAMX_ROOT/build/lib/vcheck}; mkdir -p "$d"
lib=$(sed -n 's/^\/\/.* from \(lamx__[^ ]*\.lib\).*/\1/p' "$v" | head -1)
[ -n "$lib" ] && [ -f "$LAMX_ROOT/build/lib/$lib" ] || { echo "FAIL verilog_check: $v names no Liberty in build/lib ('$lib')"; exit 1; }
tclsh "$LAMX_ROOT/char/verilog_write.tcl" "$LAMX_ROOT/build/lib/$lib" "$d/unused.v" "$d/tb.v" >/dev/null || exit 1
fail=0
for opt in "" "-DUSE_POWER_PINS"; do
  out=$(iverilog -g2005 -gspecify -Wall $opt -o "$d/sim" "$v" "$d/tb.v" 2>&1); rc=$?
  # -Wall warns about the timescale of the testbench-less modules? no: any line fails
  if [ $rc -ne 0 ] || [ -n "$out" ]; then echo "$out"; echo "FAIL iverilog compile ($opt)"; fail=1; continue; fi
  echo "PASS iverilog compile ${opt:-(no power pins)}"
  res=$(vvp -n "$d/sim" 2>&1)
  echo "$res" | grep -E "PASS|FAIL"
  echo "$res" | grep -q "^PASS lamx.v functional" || fail=1
done
tclsh "$LAMX_ROOT/char/verilog_ports.tcl" "$v" > "$d/ports.txt" || fail=1
grep -e '^FAIL' -e '^PASS' "$d/ports.txt"
exit $fail
