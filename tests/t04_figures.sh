#!/usr/bin/env bash
# t04 doc figures: every generated block of docs/*.md (<!-- BEGIN fig NAME --> .. <!-- END fig NAME -->) is what
# docs/figures.tcl writes from the committed lib/, datasheets, UNMET.md and .func files (--check).  Must fail: a copy
# of a doc with one generated figure moved by one unit of its last digit; a block of an unknown name; a block left
# unclosed; sources where a claim a block writes stops holding (a cascade's next-stage pin capacitance set below the
# output's max_capacitance in a copy of lib/).  Must pass: a copy with its prose outside the blocks edited (the
# check reads the blocks, and prose states no figure of today's library; docs/liberty_model.md says which figures
# outside the blocks are history).
. "$(dirname "$0")/lib.sh"
d=$root/build/tests/t04_figures; rm -rf "$d"; mkdir -p "$d"
bash docs/figures.sh --check > $d/check.out 2>&1 || { cat $d/check.out; die "a generated figure of docs/ differs from its source (run make figures)"; }
docs=$(grep -l '^<!-- BEGIN fig ' docs/*.md) || die "no doc has a generated block"
result "generated figures up to date: $(echo $docs | wc -w) doc(s) ($(echo $docs)), $(grep -h -c '^<!-- BEGIN fig ' $docs | paste -sd+ | bc) blocks"
doc=$(echo $docs | awk '{print $1}')
# a generated figure moved by one unit of its last digit (the first decimal inside a block)
awk 'BEGIN{b=0; done=0} /^<!-- BEGIN fig /{b=1} /^<!-- END fig /{b=0}
     b && !done && match($0, /[0-9]+\.[0-9]+/) { n=substr($0, RSTART, RLENGTH); split(n, p, "."); u=1; for (i=0;i<length(p[2]);i++) u/=10;
       m=sprintf("%." length(p[2]) "f", n + u); $0=substr($0, 1, RSTART-1) m substr($0, RSTART+RLENGTH); done=1 } {print}' $doc > $d/moved.md
! cmp -s $doc $d/moved.md || die "could not move a figure of $doc"
bash docs/figures.sh --check $d/moved.md > $d/moved.out 2>&1; [ $? = 1 ] || { cat $d/moved.out; die "a generated figure moved by one digit was not caught"; }
result "caught: a generated figure of $(basename $doc) moved by one unit of its last digit ($(grep -o "line [0-9]*" $d/moved.out | head -1))"
sed '0,/^<!-- BEGIN fig [^ ]* -->$/s//<!-- BEGIN fig nosuchblock -->/' $doc | sed '0,/^<!-- END fig [^ ]* -->$/s//<!-- END fig nosuchblock -->/' > $d/unknown.md
bash docs/figures.sh --check $d/unknown.md > $d/unknown.out 2>&1; [ $? = 2 ] || die "an unknown block was not an error"
result "caught: a block of an unknown name is an error"
sed '0,/^<!-- END fig [^ ]* -->$/{/^<!-- END fig [^ ]* -->$/d}' $doc > $d/unclosed.md
bash docs/figures.sh --check $d/unclosed.md > $d/unclosed.out 2>&1; [ $? = 2 ] || die "an unclosed block was not an error"
result "caught: an unclosed block is an error"
awk '!/^<!--/ && /^[A-Za-z]/ && !done {print "Prose edited here, outside every block."; done=1} {print}' $doc > $d/prose.md
bash docs/figures.sh --check $d/prose.md > $d/prose.out 2>&1 || { cat $d/prose.out; die "prose outside the blocks was checked"; }
result "passes: prose outside the blocks edited"
# a claim that stops holding: a copy of the sources with each cascade's next-stage input capacitance set below the
# output's max_capacitance
mkdir -p $d/src/docs; cp -r lib $d/src/; cp -r docs/datasheets $d/src/docs/; cp UNMET.md $d/src/
tclsh /dev/stdin > $d/cascade.txt <<'TCL' || die "registry"
source scripts/registry.tcl
foreach c [lamx::reg::cells logic] {
    set ch [lamx::reg::get $c chains]
    if {![dict exists $ch cascade]} continue
    foreach cs [dict get $ch cascade] { puts "$c [dict get $cs in] [dict get [lamx::reg::get $c max_capacitance] [dict get $cs out]]" }
}
TCL
# setcap DIR FACTOR: in the copy DIR/lib, every cascade's next-stage input capacitance := FACTOR x max_capacitance
setcap() {
  while read -r c pin mc; do
    low=$(awk -v m=$mc -v f=$2 'BEGIN{printf "%.6f", m * f}')
    for f in $1/lib/*.lib; do
      awk -v c="$c" -v p="$pin" -v v="$low" '/^ *cell \(/{inc=($0 ~ "cell \\(" c "\\)")} inc && /^ *pin \(/{inp=($0 ~ "pin \\(" p "\\)")}
        inc && inp && /(rise_|fall_)?capacitance :/ {sub(/: [0-9.eE+-]+;/, ": " v ";")} {print}' $f > $f.tmp && mv $f.tmp $f
    done
  done < $d/cascade.txt
}
if [ -s $d/cascade.txt ]; then
  cp -r $d/src $d/src_in; setcap $d/src 0.99; setcap $d/src_in 1.01
  LAMX_FIG_SRC=$d/src_in bash docs/figures.sh --check > $d/claim_in.out 2>&1; rc=$?
  [ $rc = 1 ] && ! grep -q "is not above" $d/claim_in.out || { cat $d/claim_in.out; die "a cascade claim that holds (1 % above) was refused (exit $rc; 1 = figures differ, expected)"; }
  result "passes: the cascade claim with the next-stage pin capacitance 1 % above max_capacitance (only the figures differ)"
  LAMX_FIG_SRC=$d/src bash docs/figures.sh --check > $d/claim.out 2>&1; rc=$?
  [ $rc = 2 ] && grep -q "is not above" $d/claim.out || { cat $d/claim.out; die "a cascade claim that no longer holds was not an error (exit $rc)"; }
  result "caught: a cascade's next-stage pin capacitance 1 % below the output's max_capacitance stops the claim ($(grep -m1 "is not above" $d/claim.out | cut -c1-160))"
else
  result "no cell with a cascade chain: no claim case"
fi
