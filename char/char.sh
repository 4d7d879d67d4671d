#!/usr/bin/env bash
# char.sh CELL CORNER NETLIST OUTDIR [SEEDS|-] -- characterise one cell at one corner (ngspice batch); SEEDS: the
# warm-start file (- none; default char/seeds/<cell>__<corner>.txt where it exists), OUTDIR/seeds.txt the new one
set -euo pipefail
source "$(dirname "$0")/../scripts/kit.sh"
[ $# -eq 4 ] || [ $# -eq 5 ] || { echo "usage: char.sh CELL CORNER NETLIST OUTDIR [SEEDS|-]" >&2; exit 2; }
exec tclsh "$LAMX_ROOT/char/lamx_char.tcl" "$@"
