#!/usr/bin/env bash
# t40 routed block: OpenROAD places and routes parbus4 (parity tree -> mux2 selectors -> tri-state bus) from its
# handed-in netlist, which holds every logic cell of the registry; every handed-in instance is in the final netlist
# (the tri-state drivers too); the merged GDS has all its wires, passes Magic drc(full), the KLayout deck and netgen
# LVS against the flow's and the handed-in netlist; the flow's sign-off STA timed every row of char/corners.txt with
# its own Liberty and the parasitics extracted with the rule set the spec pairs with it, and applied exactly the
# block's written spec (flow/blocks/parbus4/constraints.md: clock, I/O delays, driving cell, load, derates, limits,
# corner-RC pairs), read back from the flow's own reports, SPEFs and log (signoff/block_sta.sh), and the block meets
# the spec's requirements (setup and hold slack, limits) at every corner; damaged copies (a node cut in one instance
# of each cell, two pins of one instance of each cell exchanged and routed again, an instance deleted from the
# netlist, wires removed, a sliver, the STA read-back with one value one printed digit past the spec on either side)
# fail and the controls (flattened, routed again, copied, read-back values moved less than half a printed digit,
# requirements met exactly) pass.  Prints the worst setup and hold slack and the worst path's ends per corner.
. "$(dirname "$0")/lib.sh"
B=parbus4
for c in $(tclsh scripts/registry.tcl cells logic); do
  grep -qE "^[[:space:]]*$c[[:space:]]" "flow/blocks/$B/$B.v" || die "block $B has no instance of $c (every logic cell must be routed)"
done
result "block $B instantiates every logic cell of the registry ($(tclsh scripts/registry.tcl cells logic | wc -l))"
make -s views || die "make views failed"
bash signoff/block_all.sh $B || die "block sign-off"
result "block $B: routed, every handed-in instance kept, wires present, DRC 0 (Magic, KLayout), LVS unique match against both netlists, sign-off STA at every corner as its spec says, damage caught, controls pass"
# worst setup and hold slack and the worst setup path per corner, as the sign-off STA reported them
grep -E '^\| [a-z]+_[0-9]' "build/signoff/block_sta/$B/timing.md" | sed 's/^/RESULT timing /'
