#!/usr/bin/env bash
# t01 template: the written numbers hold together (checked against the requirement, not the Tcl's own sums).
LAMX_TEST_NO_KIT=1
. "$(dirname "$0")/lib.sh"
tclsh <<'TCL' || exit 1
source template/lamx_template.tcl
proc ok {cond msg} { if {![uplevel 1 [list expr $cond]]} { puts "FAIL: $msg"; exit 1 } }
namespace eval lamx::t {}
set t ::lamx::t
# requirement: 3.33 um rows = nine 0.37 um tracks, 0.48 um SITE
ok {abs([set ${t}::row_h] - 3.33) < 1e-9}              "row height 3.33"
ok {[set ${t}::ntracks] == 9}                           "nine tracks"
ok {abs([set ${t}::track_pitch] - 0.37) < 1e-9}         "track pitch 0.37"
ok {abs(9*0.37 - [set ${t}::row_h]) < 1e-9}             "9 x 0.37 = row height"
ok {abs([set ${t}::site_w] - 0.48) < 1e-9}              "site 0.48"
ok {abs([lamx::trk 0] - 0.185) < 1e-9 && abs([lamx::trk 8] - 3.145) < 1e-9} "tracks centred in the row"
# sky130 rules the template must respect (values from the SkyWater rule manual)
ok {[set ${t}::m1_rail_w] >= 0.14}                      "rail at least met1 width"
ok {[set ${t}::nwell_bot] - 0.34 >= [set ${t}::ndiff_bot] + 0.42} "room for a 0.42 nfet 0.34 below the nwell"
ok {[set ${t}::pdiff_top] - 0.42 >= [set ${t}::nwell_bot] + 0.18} "room for a 0.42 pfet 0.18 inside the nwell"
ok {[set ${t}::tap_pitch] / 2.0 <= 15.0}                "every diffusion within 15 um of a tap"
ok {[set ${t}::nw_min] >= 0.36 && [set ${t}::nw_min] < 0.42} "nfet down to 0.36 under areaid.standardc"
# shared diffusion (rule manual: licon.11 0.055 diff contact to gate, poly.4 0.075 poly to diff, difftap.3 0.27
# diff to diff, poly.2 0.21, licon.14 0.19 poly licon to diff, licon.9 0.11 poly licon to psdm + psdm.5a 0.125
# psdm over pdiff, met2.2 0.14). A gencell nf=1 device: contact 0.17 centred gate_to_sd from the gate centre.
foreach {v r} {diff_space 0.27 poly_space 0.21 poly_diff 0.075 pc_ndiff 0.19 diffc_gate 0.055 m2_space 0.14} {
    ok {abs([set ${t}::$v] - $r) < 1e-9}                "$v = rule manual $r"
}
ok {abs([set ${t}::pc_pdiff] - (0.11 + 0.125)) < 1e-9}  "pc_pdiff = licon.9 + psdm.5a"
ok {abs(2*[set ${t}::edge_npc] - 0.27) < 1e-9}            "edge_npc = half of npc.2 (0.27)"
ok {abs([set ${t}::npc_encl] - 0.10) < 1e-9}            "npc_encl = npc over a poly licon (0.10)"
ok {abs([set ${t}::sd_ct_end] - 0.06) < 1e-9}           "sd_ct_end = licon.5c (diff enclosure of licon, one side)"
set sh [set ${t}::sh_pitch]; set wc [set ${t}::wc_pitch]; set brk [set ${t}::brk_pitch]
set g [set ${t}::gate_to_sd]; set lg [set ${t}::l_gate]; set dh [set ${t}::dev_half]
ok {abs($sh - 2*$g) < 1e-9}                             "shared pitch: the two contacts coincide"
ok {$g - $lg/2.0 - 0.17/2.0 >= 0.055 - 1e-9}            "shared pitch: contact 0.055 from each gate (licon.11)"
ok {$sh <= 2*$dh && $wc <= 2*$dh}                        "shared pitches keep one diffusion"
ok {$wc - $dh - $lg/2.0 >= 0.075 - 1e-9}                 "width change: wider diffusion 0.075 from the narrower gate (poly.4)"
ok {$wc > $sh}                                           "width change pitch above the shared pitch"
ok {$brk - 2*$dh >= 0.27 - 1e-9}                         "diffusion break: diffusions 0.27 apart (difftap.3)"
puts "template ok"
TCL
result "template: 3.33 um row = 9 x 0.37 um tracks, SITE 0.48 um, rule margins hold; shared diffusion pitches legal"
# docs/template.md is what docs/template.sh writes from the template now (make lib writes it); a copy with one value
# changed differs
d=$root/build/tests/t01_template; rm -rf "$d"; mkdir -p "$d"
bash docs/template.sh > $d/template.md || die "docs/template.sh failed"
cmp -s $d/template.md docs/template.md || { diff docs/template.md $d/template.md | head; die "docs/template.md is not what docs/template.sh writes now (run make lib)"; }
sed '0,/| [0-9][0-9.]* |/s/| \([0-9][0-9.]*\) |/| \19 |/' docs/template.md > $d/moved.md
! cmp -s $d/moved.md docs/template.md && ! cmp -s $d/moved.md $d/template.md || die "a copy of docs/template.md with a value changed was not told apart"
result "docs/template.md = docs/template.sh now; a copy with one value changed differs"
