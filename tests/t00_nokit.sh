#!/usr/bin/env bash
# t00 nokit: without the process kit -- PDK_ROOT at an empty folder, or the real PDK_ROOT with PDK=nokit --
# scripts/kit.sh, every entry script, `make lib` and every test that needs the kit stop at once: non-zero,
# saying "nokit". "At once" is counted, not timed: the tools (magic, netgen, ngspice, klayout, tclsh, python,
# ...; for tests also make) are stubs on PATH that log each call, and none may be called. Kit-free tests
# (they set LAMX_TEST_NO_KIT=1) still pass without a kit.
LAMX_TEST_NO_KIT=1
. "$(dirname "$0")/lib.sh"
d=$root/build/tests/t00_nokit; rm -rf "$d"; mkdir -p "$d/empty_kit" "$d/stubs" "$d/stubs_make"
calls=$d/tool_calls.txt; : >"$calls"
# stub tools: each call is logged and fails (make in its own folder: `make lib` itself is under test)
for t in magic netgen ngspice klayout openroad sta yosys iverilog verilator tclsh python3 make; do
  f=$d/stubs/$t; [ $t = make ] && f=$d/stubs_make/$t
  printf '#!/bin/sh\necho "%s $*" >>"%s"\nexit 1\n' "$t" "$calls" >"$f"; chmod +x "$f"
done
stubbed=(PATH="$d/stubs:$PATH" PYTHON_EXE="$d/stubs/python3")
all_stubbed=(PATH="$d/stubs_make:$d/stubs:$PATH" PYTHON_EXE="$d/stubs/python3")
# the two ways of having no kit, as env assignments
nokits=("PDK_ROOT=$d/empty_kit" "PDK=nokit")

# nokit_run HOW CMD...: run CMD without a kit (HOW: one of nokits); output in $out, status in $rc
nokit_run() { local how=$1; shift; out=$(env -u LAMX_TEST_NO_KIT "$how" "$@" </dev/null 2>&1); rc=$?; }
# must_stop WHAT: the last nokit_run exited non-zero, said nokit and called no stubbed tool
must_stop() { [ $rc -ne 0 ] || die "$1 exited 0 without a kit"
              grep -q nokit <<<"$out" || die "$1 did not say nokit: $(head -3 <<<"$out")"
              [ ! -s "$calls" ] || die "$1 called tools without a kit: $(head -3 "$calls" | tr '\n' ';')"; }

# 1. scripts/kit.sh itself
for how in "${nokits[@]}"; do nokit_run "$how" bash -c '. scripts/kit.sh; echo "kit found: $PDKPATH"'; must_stop "kit.sh ($how)"; done
result "kit.sh stops with 'nokit' for an empty PDK_ROOT and for PDK=nokit"

# 2. every entry script of the project (all but the kit check itself, kit-free doc helpers, sourced libraries)
mapfile -t steps < <(ls scripts/*.sh signoff/*.sh signoff/*/*.sh views/*.sh char/*.sh char/*/*.sh flow/*.sh flow/*/*.sh 2>/dev/null \
    | grep -v -e '^scripts/kit.sh$' -e '^scripts/refs.sh$' -e '^signoff/lvs_verdict.sh$')
[ ${#steps[@]} -ge 8 ] || die "too few entry scripts found (${#steps[@]})"
n=0
for s in "${steps[@]}"; do
  head -3 "$s" | grep -q '^# source me' && continue   # a library sourced by entry scripts, not a step
  for how in "${nokits[@]}"; do
    nokit_run "$how" "${stubbed[@]}" bash "$s" lamx__inv_1 tt_025C_1v80 x y; must_stop "$s ($how)"
  done
  n=$((n+1))
done
for how in "${nokits[@]}"; do nokit_run "$how" "${stubbed[@]}" make -s lib; must_stop "make lib ($how)"; done
result "nokit: $n entry scripts and make lib stop with 'nokit' before calling any tool (empty PDK_ROOT and PDK=nokit)"

# stops_at_once TEST: without a kit, both ways, TEST exits non-zero saying nokit, calls no tool, prints no RESULT
stops_at_once() { local how
  for how in "${nokits[@]}"; do
    : >"$calls"
    nokit_run "$how" "${all_stubbed[@]}" bash "$1"
    [ $rc -ne 0 ] && grep -q nokit <<<"$out" || { echo "$1 ($how): rc=$rc (non-zero wanted) and/or no 'nokit': $(tail -2 <<<"$out")"; return 1; }
    [ ! -s "$calls" ] || { echo "$1 ($how) ran tools before stopping: $(head -3 "$calls" | tr '\n' ';')"; return 1; }
    ! grep -q '^RESULT' <<<"$out" || { echo "$1 ($how) printed a RESULT without a kit"; return 1; }
  done; }

# 3. the check itself: a test that calls make before the kit check, and one that passes with nothing built
printf '#!/usr/bin/env bash\ncd %s; make -s layouts\n. tests/lib.sh\n' "$root" >"$d/fake_make_first.sh"
printf '#!/usr/bin/env bash\necho "RESULT layout: 0 cells drawn"\n' >"$d/fake_exit0.sh"
printf '#!/usr/bin/env bash\necho "nokit: but going on"\n' >"$d/fake_says_nokit_exit0.sh"
for f in fake_make_first fake_exit0 fake_says_nokit_exit0; do expect_fail "$f" stops_at_once "$d/$f.sh"; done

# 4. every test: kit-free ones (they set LAMX_TEST_NO_KIT=1) pass, the others stop at once
me=$(basename "$0"); nt=0; nf=0
for t in tests/t[0-9][0-9]_*.sh; do
  [ "$(basename "$t")" = "$me" ] && continue
  if grep -q '^LAMX_TEST_NO_KIT=1' "$t"; then
    for how in "${nokits[@]}"; do nokit_run "$how" bash "$t"; [ $rc -eq 0 ] || die "kit-free $t failed without a kit ($how): $(tail -2 <<<"$out")"; done
    nf=$((nf+1)); continue
  fi
  stops_at_once "$t" || die "$t does not stop at once without a kit"
  nt=$((nt+1))
done
[ $nt -ge 1 ] || die "no test that needs the kit found"
result "nokit: $nt tests stop with 'nokit' before calling any tool (0 tool calls), $nf kit-free test(s) pass without a kit"
