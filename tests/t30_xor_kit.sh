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
# docs/xor_kit.md states these measurements ("why 0.25", row of our cells, and the kit set table): each must be what
# this run measured (D to 3 decimals, the kit files' counts).  doc_ok DOC: 0 when DOC states them all
doc_ok() {
  local row cell dval kitc lib want n path ncell nkept nempty ndup
  row=$(grep '^| our cells, nearest kit cell' "$1") || { echo "$1 has no row of our cells' nearest D"; return 1; }
  while read -r cell dval kitc; do
    lib=$(sed 's/^sky130_fd_sc_\([a-z]*\)__.*/\1/' <<<"$kitc"); want="${cell#lamx__} vs $lib ${kitc#sky130_fd_sc_*__} $(printf %.3f "$dval")"
    grep -qF "$want" <<<"$row" || { echo "$1: the row of our cells does not say '$want' (this run's measure)"; return 1; }
  done < <(sed -n 's/^  \(lamx__[^ ]*\) .* nearest: D=\([0-9.]*\) vs \([^ ]*\) .*/\1 \2 \3/p' <<<"$out")
  while read -r n path ncell nkept nempty ndup; do
    grep -qE "^\| kit#$n \`.*\` .*\| $ncell \| $nkept \| $nempty \| $ndup \|" "$1" || { echo "$1 kit set table: kit#$n ($path) is $ncell cells, $nkept cores kept, $nempty empty, $ndup duplicates in this run"; return 1; }
  done < <(sed -n 's/^xor_kit: kit#\([0-9]*\) \([^:]*\): \([0-9]*\) cells -> \([0-9]*\) cores (\([0-9]*\) empty, \([0-9]*\) duplicates.*/\1 \2 \3 \4 \5 \6/p' <<<"$out")
}
doc_ok docs/xor_kit.md || die "docs/xor_kit.md states other figures than this run measured"
# the same check on copies: our nearest D moved by 0.001, a kit file's core count moved by 1 (each must fail)
sed -E '/^\| our cells, nearest kit cell/s/ (0\.[0-9]{3})([;|])/ X\1\2/' docs/xor_kit.md | awk '{ if (!d && match($0, / X0\.[0-9][0-9][0-9]/)) { v=substr($0, RSTART+2, 5); $0=substr($0, 1, RSTART) sprintf("%.3f", v+0.001) substr($0, RSTART+RLENGTH); d=1 } gsub(/ X0\./, " 0."); print }' > $d/doc_d.md
sed -E '0,/^\| kit#1 /s/^(\| kit#1 .*\| [0-9]+ \| )([0-9]+)( \|.*)$/echo "\1$((\2+1))\3"/e' docs/xor_kit.md > $d/doc_n.md
for c in doc_d doc_n; do
  ! cmp -s docs/xor_kit.md $d/$c.md || die "could not make the $c copy of docs/xor_kit.md"
  doc_ok $d/$c.md > $d/$c.out && die "a copy of docs/xor_kit.md with one figure moved ($c) passed"
  result "caught: $(cat $d/$c.out)"
done
result "docs/xor_kit.md: its row of our cells' nearest D and its kit set table are this run's measures"
