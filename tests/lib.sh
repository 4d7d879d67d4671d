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
