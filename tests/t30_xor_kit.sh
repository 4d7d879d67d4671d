#!/usr/bin/env bash
# t30 xor_kit: no cell of our library build/lib/lamx.gds is too similar to a cell of any kit standard-cell library
# on this machine (signoff/xor_kit.sh exit 0: every cell's nearest kit core has D >= the threshold). The kit files
# the tool read must be the required hd GDS first, then exactly the sky130_fd_sc_*.gds(.gz) files that `find` sees
# under $PDK_ROOT and $FLOW_HOME/platforms (both searched, each real file once), and their cores must add up to the
# cores compared; the report has one row per cell, naming the nearest kit cell over all libraries and D (or "empty
# core"). ~15 s; the copied and damaged kit cells and the threshold's reason are in t31.
. "$(dirname "$0")/lib.sh"
source scripts/kit.sh
make -s build/lib/lamx.gds >/dev/null || die "make build/lib/lamx.gds failed"
d=build/tests/t30_xor_kit; rm -rf $d; mkdir -p $d
out=$(bash signoff/xor_kit.sh build/lib/lamx.gds); rc=$?
echo "$out" | tee $d/xor_kit.out
[ $rc -eq 0 ] || die "xor_kit on lamx.gds exited $rc (0 expected)"
thr=$("$PYTHON_EXE" signoff/xor_kit.py --show-threshold)

# the kit files read: hd first, then every kit standard-cell GDS find sees (compared as real paths, sorted)
! grep -q '^xor_kit: WARNING: .*not searched' <<<"$out" || die "a kit folder was not searched: $(grep 'not searched' <<<"$out")"
sed -n 's/^xor_kit: kit#[0-9]* \(.*\): [0-9]* cells -> [0-9]* cores .*/\1/p' <<<"$out" > $d/read.txt
[ "$(head -1 $d/read.txt)" = "$HD_DIR/gds/sky130_fd_sc_hd.gds" ] || die "kit#1 is not the hd GDS: $(head -1 $d/read.txt)"
find -L "$PDK_ROOT" "${FLOW_HOME:?FLOW_HOME not set}/platforms" -type f \( -iname 'sky130_fd_sc_*.gds' -o -iname 'sky130_fd_sc_*.gds.gz' \) \
  -exec readlink -f {} + | sort -u > $d/found.txt
xargs -r readlink -f < $d/read.txt | sort -u > $d/read_real.txt
[ "$(wc -l < $d/read.txt)" -eq "$(wc -l < $d/read_real.txt)" ] || die "a kit file was read twice"
diff $d/found.txt $d/read_real.txt > $d/kits.diff || die "kit files read differ from find's: $(tr '\n' ' ' < $d/kits.diff)"
sum=$(sed -n 's/^xor_kit: kit#[0-9]* .*: [0-9]* cells -> \([0-9]*\) cores .*/\1/p' <<<"$out" | awk "{s += \$1} END {print s}")
ncores=$(sed -n 's/^xor_kit: [0-9]* cells of .* vs \([0-9]*\) kit cores from .*/\1/p' <<<"$out")
[ "$sum" = "$ncores" ] || die "cores per kit file add up to $sum, $ncores compared"
while read -r line; do result "read: ${line#xor_kit: }"; done < <(grep '^xor_kit: kit#' <<<"$out")

# one row per cell; every compared cell: its nearest D at or above the threshold (the tool's verdict, re-read)
ncells=$("$PYTHON_EXE" -c "import klayout.db as d,sys; l=d.Layout(); l.read(sys.argv[1]); print(l.cells())" build/lib/lamx.gds)
nrows=$(grep -c '^  lamx__.* \(nearest: D=\|empty core\)' <<<"$out")
[ "$nrows" -eq "$ncells" ] || die "per-cell report has $nrows rows for $ncells cells"
grep -q "^xor_kit: PASS: 0 pair(s) with D < $thr" <<<"$out" || die "no PASS line"
while read -r cell dval kitc; do
  awk -v d="$dval" -v t="$thr" 'BEGIN{exit !(d >= t)}' || die "$cell: nearest D $dval < $thr but the tool passed"
  result "$cell: nearest kit cell $kitc, D = $dval (threshold $thr)"
done < <(sed -n 's/^  \(lamx__[^ ]*\) .* nearest: D=\([0-9.]*\) vs \([^ ]*\) .*/\1 \2 \3/p' <<<"$out")
min=$(sed -n 's/.* nearest: D=\([0-9.]*\) .*/\1/p' <<<"$out" | sort -g | head -1)
nk=$(wc -l < $d/read.txt)
result "xor_kit lamx.gds: $ncells cells vs $ncores cores of $nk kit GDS files, smallest nearest-kit D $min >= threshold $thr"
