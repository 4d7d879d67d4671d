#!/usr/bin/env bash
# libcheck.sh LIBERTY [--cells C ...] [--out DIR] [--jobs N] [--step-scale S] [--report FILE] [--quiet]
# Independent Liberty checker: re-simulates every logic cell of LIBERTY with its own decks (bench from the
# `@bench` header lines) and compares timing, power, pin capacitance, leakage, logic and limits.
# Exit 0 = pass, 1 = a check failed, 2 = usage / input / tool error, 3 = nokit. See README.md.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$HERE/../../scripts/kit.sh"
usage() { echo "usage: $(basename "$0") LIBERTY [--cells C ...] [--out DIR] [--jobs N] [--step-scale S] [--report FILE] [--quiet]"; }
if [ "${1:-}" = "--help" ] || [ "${1:-}" = "-h" ]; then usage; exit 0; fi
if [ $# -lt 1 ]; then usage >&2; exit 2; fi
command -v ngspice >/dev/null || { echo "libcheck: ERROR: ngspice not on PATH" >&2; exit 2; }
exec "${PYTHON_EXE:-python3}" "$HERE/libcheck.py" "$@"
