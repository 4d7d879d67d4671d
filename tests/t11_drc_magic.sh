#!/usr/bin/env bash
# t11 Magic drc(full): zero on each cell placed between two taps, and on the abutment array
# (every cell beside every cell, both left-right orientations, rows stacked and mirrored).
. "$(dirname "$0")/lib.sh"
make -s layouts || die "make layouts failed"
cells=$(ls cells | grep '^lamx__')
for c in $cells; do
  bash signoff/magic_drc.sh drc_$c build/$c/drc "{lamx__tap_1 $c lamx__tap_1}" || die "$c between taps"
done
bash signoff/magic_drc.sh lamx_abut build/abut "$(tclsh signoff/abut_rows.tcl $cells)" || die "abutment array"
result "magic drc(full): 0 on $(echo $cells | wc -w) cells between taps and on the abutment array ($(tclsh signoff/abut_rows.tcl $cells | tclsh <(echo 'puts [llength [gets stdin]]')) rows)"
