#!/usr/bin/env bash
# figures.sh [--check] [DOC.md ...] -- the generated figures of the docs (docs/figures.tcl), with the kit's
# environment (scripts/kit.sh: stops with "nokit" first when the kit is missing).
set -euo pipefail
source "$(dirname "$0")/../scripts/kit.sh"
exec tclsh "$LAMX_ROOT/docs/figures.tcl" "$@"
