#!/usr/bin/env bash
# xor_kit.sh OURS.gds [KIT.gds ...] [--cells a,b] : fail (exit 1) if any of our cells is too similar to a cell of
# any kit standard-cell library on this machine: by default the required $PDK_ROOT/$PDK sky130_fd_sc_hd GDS and every
# sky130_fd_sc_*.gds(.gz) found under $PDK_ROOT and $FLOW_HOME/platforms (hd, hdll, hs, ...; a cell equal in name and
# core to one already read is read once); KIT.gds files given replace that list.
# D = min over R0/MX/MY/R180 and small shifts of sum XOR / sum OR of the device cores (diff/poly/licon/li1/mcon/met1,
# rails removed) < threshold (0.25). Prints the kit files read, the cores each gave, and the nearest kit cell and D
# per cell. See xor_kit.py and docs/xor_kit.md. Exit 0 = pass, 1 = too similar, 2 = input error, 3 = nokit.
set -u
HERE=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
source "$HERE/../scripts/kit.sh"
if [ $# -lt 1 ] || [ "$1" = "--help" ] || [ "$1" = "-h" ]; then
  echo "usage: $(basename "$0") OURS.gds [KIT.gds ...] [--cells a,b]"
  echo "  our cells vs every cell of every kit sky130_fd_sc_* GDS (default: $HD_DIR/gds/sky130_fd_sc_hd.gds, required,"
  echo "  and every sky130_fd_sc_*.gds(.gz) under \$PDK_ROOT and \$FLOW_HOME/platforms; KIT.gds given replace them)."
  thr=$("${PYTHON_EXE:-python3}" "$HERE/xor_kit.py" --show-threshold 2>/dev/null)
  echo "  Exit 0 pass, 1 a cell too similar (D < $thr), 2 input error, 3 nokit."
  [ $# -lt 1 ] && exit 2 || exit 0
fi
exec "${PYTHON_EXE:-python3}" "$HERE/xor_kit.py" "$@"
