#!/usr/bin/env bash
# dscheck.sh PAGE.md [PAGE.md ...] [--out DIR] [--jobs N] [--libdir DIR] [--full] [--report FILE] [--quiet]
# Independent datasheet checker: every figure of each committed datasheet page against its source (own readings
# of the Liberty, LEF, GDS, hand schematic, registry, kit files), its definition and an independent simulation
# (libcheck's bench, own walks of every input change). Exit 0 = every figure agrees, 1 = a figure disagrees,
# 2 = usage / input / tool error (a page that cannot be read), 3 = nokit. See README.md.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$HERE/../../scripts/kit.sh"
usage() { echo "usage: $(basename "$0") PAGE.md [PAGE.md ...] [--out DIR] [--jobs N] [--libdir DIR] [--full] [--report FILE] [--quiet]"; }
if [ "${1:-}" = "--help" ] || [ "${1:-}" = "-h" ]; then usage; exit 0; fi
if [ $# -lt 1 ]; then usage >&2; exit 2; fi
command -v ngspice >/dev/null || { echo "dscheck: ERROR: ngspice not on PATH" >&2; exit 2; }
exec "${PYTHON_EXE:-python3}" "$HERE/dscheck.py" "$@"
