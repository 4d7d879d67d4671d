#!/usr/bin/env bash
# lef_check.sh [COMMITTED_LEF REGEN_LEF GDS]      (a) committed == regenerated + (b), (c) REGEN_LEF vs GDS, cells/
# lef_check.sh --geom LEF GDS                     (b) and (c) only
# lef_check.sh --text COMMITTED_LEF REGEN_LEF     (a) only
# Defaults: lib/lamx.lef build/lib/lamx.lef build/lib/lamx.gds. Site name/size from the template.
# Exit 0 pass, 1 miss, 2 usage/input error, 3 nokit.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$HERE/../scripts/kit.sh"
PY=${PYTHON_EXE:-python3}
usage() { echo "usage: $(basename "$0") [COMMITTED_LEF REGEN_LEF GDS] | --geom LEF GDS | --text COMMITTED REGEN   (LEF == regenerated; pins/SIZE/SITE/OBS vs GDS, pin DIRECTION/USE vs cells/)"; }
case "${1:-}" in --help|-h) usage; exit 0;; esac
read -r SITE SW SH < <(tclsh <<EOF
source {$LAMX_ROOT/template/lamx_template.tcl}
puts "\$lamx::t::site_name \$lamx::t::site_w \$lamx::t::row_h"
EOF
)
[ -n "${SH:-}" ] || { echo "lef_check: ERROR: cannot read site from template" >&2; exit 2; }
GEOM=(--site "$SITE" --site-size "$SW" "$SH" --cells "$LAMX_ROOT/cells")
case "${1:-}" in
  --geom) [ $# -eq 3 ] || { usage >&2; exit 2; }; exec "$PY" "$HERE/lef_check.py" --lef "$2" --gds "$3" "${GEOM[@]}";;
  --text) [ $# -eq 3 ] || { usage >&2; exit 2; }; exec "$PY" "$HERE/lef_check.py" --committed "$2" --regen "$3";;
esac
if [ $# -ne 0 ] && [ $# -ne 3 ]; then usage >&2; exit 2; fi
C=${1:-$LAMX_ROOT/lib/lamx.lef}; R=${2:-$LAMX_ROOT/build/lib/lamx.lef}; G=${3:-$LAMX_ROOT/build/lib/lamx.gds}
exec "$PY" "$HERE/lef_check.py" --committed "$C" --regen "$R" --lef "$R" --gds "$G" "${GEOM[@]}"
