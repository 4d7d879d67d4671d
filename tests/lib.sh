# tests/lib.sh: helpers for tests (sourced). RESULT lines are echoed by run.sh.
# Sources scripts/kit.sh: a test that needs no process kit sets LAMX_TEST_NO_KIT=1 before sourcing this file;
# any other test stops at once with kit.sh's "nokit" message and a non-zero status when the kit is missing.
root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
cd "$root"
result() { echo "RESULT $*"; }
die() { echo "FAIL: $*"; exit 1; }
# expect_fail DESC CMD...: the command must exit non-zero (a damaged input must be caught)
expect_fail() { local _what=$1; shift; if "$@"; then die "damage not caught: $_what"; else result "caught: $_what"; fi; }
: "${PYTHON_EXE:=python3}"; export PYTHON_EXE
if [ "${LAMX_TEST_NO_KIT:-0}" != 1 ]; then
  # kit.sh exits 3 with "nokit: ..." on stderr; run it in a subshell first so the message reaches the log
  ( . scripts/kit.sh ) || die "nokit: this test needs the process kit (PDK_ROOT='${PDK_ROOT:-}' PDK='${PDK:-}')"
  . scripts/kit.sh
fi
# port_pairs CELL: the pairs of CELL's ports that the port-order damage exchanges, one "P Q" a line, from the
# registry's declared order: two inputs (the first two) and two outputs where it has them, its first input and
# first output, VGND/VPWR, VNB/VPB
port_pairs() { tclsh <(echo 'source scripts/registry.tcl; set c [lindex $argv 0]
  set i [lsort [lamx::reg::get $c inputs]]; set o [lsort [lamx::reg::get $c outputs]]
  if {[llength $i] >= 2} { puts [lrange $i 0 1] }
  if {[llength $o] >= 2} { puts [lrange $o 0 1] }
  if {[llength $i] && [llength $o]} { puts [list [lindex $i 0] [lindex $o 0]] }
  puts "VGND VPWR"; puts "VNB VPB"') "$1"; }
# swap_ports KIND FILE CELL P Q OUT: a copy of FILE with ports P and Q of CELL exchanged in its port list only --
# KIND spice: the .subckt CELL line (and its + continuations); verilog: the header of module CELL, up to ");".
# P = Q gives the control, written the same way.  Fails when the port list was not found.
swap_ports() { tclsh <(echo 'lassign $argv kind f c p q o
  set fh [open $f]; set lines [split [read $fh] \n]; close $fh
  set start [expr {$kind eq "spice" ? "^\\.subckt\\s+${c}(\\s|\$)" : "^\\s*module\\s+${c}\\s*\\("}]
  set in 0; set done 0; set r {}
  foreach l $lines {
    if {!$done && !$in && [regexp -nocase $start $l]} { set in 1 } elseif {$in && $kind eq "spice" && ![string match +* $l]} { set in 0; set done 1 }
    if {$in} {
      set l [string map [list @1@ $q @2@ $p] [regsub -all "\\m$q\\M" [regsub -all "\\m$p\\M" $l @1@] @2@]]
      if {$kind eq "verilog" && [string first ");" $l] >= 0} { set in 0; set done 1 }
    }
    lappend r $l
  }
  if {!$done && !$in} { puts stderr "swap_ports: no port list of $c in $f"; exit 1 }
  set fh [open $o w]; puts -nonewline $fh [join $r \n]; close $fh') "$@"; }
