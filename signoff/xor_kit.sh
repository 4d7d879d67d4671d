#!/usr/bin/env bash
# xor_kit.sh OURS.gds [--cells a,b] : fail (exit 1) if any of our cells is too similar to a kit sky130_fd_sc_hd cell:
# D = min over R0/MX/MY/R180 and small shifts of sum XOR / sum OR of the device cores (diff/poly/licon/li1/mcon/met1,
# rails removed) < threshold (0.25). Prints the nearest kit cell and D per cell. See xor_kit.py and docs/xor_kit.md.
# Exit 2 = input error, 3 = nokit.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$HERE/../scripts/kit.sh"
if [ $# -lt 1 ] || [ "$1" = "--help" ] || [ "$1" = "-h" ]; then
  echo "usage: $(basename "$0") OURS.gds [--cells a,b]   (our cells vs every kit sky130_fd_sc_hd cell; exit 1 when one is too similar)"
  [ $# -lt 1 ] && exit 2 || exit 0
fi
OURS=$1; shift
exec "${PYTHON_EXE:-python3}" "$HERE/xor_kit.py" "$OURS" "$HD_DIR/gds/sky130_fd_sc_hd.gds" "$@"
