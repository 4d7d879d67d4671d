#!/usr/bin/env bash
# Build the lamx ORFS platform at run time under build/platform/lamx/.
# Modelled on $FLOW_HOME/platforms/sky130hs: nothing of the flow is copied into the repo;
# flow files are copied or generated into build/platform/lamx/ here.
#
# Inputs (override with env for prototyping):
#   LAMX_LEF  our cells' LEF (with SITE lamxsite)      default build/lib/lamx.lef
#   LAMX_LIB_DIR  Liberty files lamx__<corner>.lib, one per row of char/corners.txt   default build/lib
#   LAMX_GDS  GDS of all cells                          default build/lib/lamx.gds
# Corners: the flow's STA reads every row of char/corners.txt (ORFS CORNERS, <CORNER>_LIB_FILES: read_liberty
# -corner at every step); LIB_FILES (the flow's synthesis step) is the first row's Liberty.  The kit's OpenRCX rule
# sets are platform variables LAMX_RCX_RULES_<SET> (SET as the kit names them: min, nom, max); which set goes with
# which corner is the block's spec (LAMX_BLOCK_SPEC of the block's config, its "corner" table): corners_sta.tcl, run
# after the flow's final report (POST_FINAL_REPORT_TCL), extracts the routed block once per corner with the set
# the spec pairs with it and times each corner with its own parasitics (reports/.../6_corners.rpt, 6_corners.sdc).
# Output: build/platform/lamx/{config.mk,lamx_tech.tlef,tapcell.tcl,pdn.tcl,global_connect.tcl,keep_instances.tcl,
#         make_tracks.tcl,fastroute.tcl,setRC.tcl,corners_sta.tcl,lamx.lyt,lamx.lyp,lamx.map,rcx_patterns.rules}
set -euo pipefail
source "$(dirname "${BASH_SOURCE[0]}")/../../scripts/kit.sh"
: "${FLOW_HOME:?FLOW_HOME not set (OpenROAD-flow-scripts/flow)}"
HS=$FLOW_HOME/platforms/sky130hs
[ -d "$HS" ] || { echo "build_platform: $HS missing" >&2; exit 2; }

LAMX_LEF=${LAMX_LEF:-$LAMX_ROOT/build/lib/lamx.lef}
LAMX_LIB_DIR=${LAMX_LIB_DIR:-$LAMX_ROOT/build/lib}
LAMX_GDS=${LAMX_GDS:-$LAMX_ROOT/build/lib/lamx.gds}
CORNERS=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" corners | tr '\n' ' ')
CORNERS=${CORNERS% }
[ -n "$CORNERS" ] || { echo "build_platform: no corner in char/corners.txt" >&2; exit 2; }
LAMX_LIB=$LAMX_LIB_DIR/lamx__${CORNERS%% *}.lib
for f in "$LAMX_LEF" "$LAMX_GDS" $(for k in $CORNERS; do echo "$LAMX_LIB_DIR/lamx__$k.lib"; done); do
  [ -f "$f" ] || { echo "build_platform: missing input $f" >&2; exit 2; }
done
# the corners' lines of the platform config: each corner's Liberty (ORFS <CORNER>_LIB_FILES)
CORNER_MK=""
for k in $CORNERS; do
  CORNER_MK+="export $(tr a-z A-Z <<<"$k")_LIB_FILES = $LAMX_LIB_DIR/lamx__$k.lib"$'\n'
done
# the kit's OpenRCX rule sets, one variable each: LAMX_RCX_RULES_<SET> for rules.openrcx.$PDK.<SET>.calibre
RCX_MK=""
for f in "$PDK_ROOT/$PDK/libs.tech/openlane/rules.openrcx.$PDK."*.calibre; do
  [ -f "$f" ] || continue
  s=${f##*/rules.openrcx.$PDK.}; s=${s%.calibre}
  RCX_MK+="export LAMX_RCX_RULES_$(tr a-z A-Z <<<"$s") = $f"$'\n'
done
[ -n "$RCX_MK" ] || { echo "build_platform: no OpenRCX rule set in $PDK_ROOT/$PDK/libs.tech/openlane" >&2; exit 2; }
OUT=$LAMX_ROOT/build/platform/lamx
rm -rf "$OUT"; mkdir -p "$OUT"

# ---- template numbers (the only source of layout numbers) ------------------
tv() { printf 'source {%s}\nputs [%s]\n' "$LAMX_ROOT/template/lamx_template.tcl" "$1" | tclsh; }
SITE=$(tv 'set lamx::t::site_name')
ROW_H=$(tv 'set lamx::t::row_h')
# physical cells from the registry (scripts/registry.tcl): the flow's fill cells and its tap cell
FILLS=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" cells fill | tr '\n' ' ')
TAP=$(tclsh "$LAMX_ROOT/scripts/registry.tcl" cells tap | head -1)
[ -n "$FILLS" ] && [ -n "$TAP" ] || { echo "build_platform: no fill or no tap cell in the registry" >&2; exit 2; }
HP=$(tv 'set lamx::t::track_pitch'); HO=$(tv 'set lamx::t::track_off')
VP=$(tv 'set lamx::t::vpitch');      VO=$(tv 'set lamx::t::voff')
RAIL_W=$(tv 'set lamx::t::m1_rail_w')
TAP_PITCH=$(tv 'set lamx::t::tap_pitch')
RAIL_PITCH=$(tv 'expr {2 * $lamx::t::row_h}')
# OpenROAD tapcell: -distance is the checkerboard step; taps in one row sit 2*distance apart.
TAP_DIST=$(tv 'expr {$lamx::t::tap_pitch / 2.0}')

grep -q "^ *SITE $SITE\b" "$LAMX_LEF" || { echo "build_platform: SITE $SITE not declared in $LAMX_LEF" >&2; exit 2; }

# ---- tech LEF: the hs routing stack, plus nwell/pwell masterslice layers so that
# VPB/VNB pin geometry on nwell/pwell (as in the kit's hd tech LEF) can be read.
awk '/^LAYER li1$/ && !done { print "LAYER nwell\n  TYPE MASTERSLICE ;\nEND nwell\n\nLAYER pwell\n  TYPE MASTERSLICE ;\nEND pwell\n"; done=1 } { print }' \
  "$HS/lef/sky130_fd_sc_hs.tlef" > "$OUT/lamx_tech.tlef"

# ---- copies of flow files that hold no layout number of ours ---------------
cp "$HS/setRC.tcl" "$HS/fastroute.tcl" "$HS/rcx_patterns.rules" "$OUT/"
cp "$HS/sky130hs.lyp" "$OUT/lamx.lyp"
sed -e 's#<base-path>[^<]*</base-path>#<base-path>'"$OUT"'</base-path>#' \
    -e 's#sky130hs.lyp#lamx.lyp#' "$HS/sky130hs.lyt" > "$OUT/lamx.lyt"
cp "$LAMX_ROOT/flow/platform/lamx.map" "$OUT/lamx.map"
cp "$LAMX_ROOT/flow/platform/corners_sta.tcl" "$OUT/corners_sta.tcl"

# ---- tracks (template) ---------------------------------------------------------
cat > "$OUT/make_tracks.tcl" <<EOF
# generated by flow/platform/build_platform.sh from template/lamx_template.tcl
make_tracks li1  -x_offset $VO -x_pitch $VP -y_offset $HO -y_pitch $HP
make_tracks met1 -x_offset $VO -x_pitch $VP -y_offset $HO -y_pitch $HP
make_tracks met2 -x_offset $VO -x_pitch $VP -y_offset $HO -y_pitch $HP
# upper layers: pitch and offset of the tech LEF
make_tracks met3
make_tracks met4
make_tracks met5
EOF

cat > "$OUT/tapcell.tcl" <<EOF
# generated: tap column every $TAP_PITCH um in a row (template tap_pitch), checkerboard
tapcell -distance $TAP_DIST -tapcell_master "\$::env(TAP_CELL_NAME)"
EOF

# ---- PDN: met1 follow-pin rails (template), met4 straps (block config) --------
# the power pins' global connections, one file: the PDN sources it, and so does keep_instances.tcl before it marks
# instances dont_touch (global_connect skips a dont_touch instance: ODB-0383, its power pins left unconnected)
cat > "$OUT/global_connect.tcl" <<'EOF'
# generated by flow/platform/build_platform.sh
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net {VPWR} -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net {VGND} -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
EOF
cat > "$OUT/pdn.tcl" <<'EOF'
# generated by flow/platform/build_platform.sh
source $::env(PLATFORM_DIR)/global_connect.tcl
set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met4}
add_pdn_stripe -grid {grid} -layer {met1} -width $::env(LAMX_RAIL_W) -pitch $::env(LAMX_RAIL_PITCH) -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width $::env(LAMX_M4_W) -pitch $::env(LAMX_M4_PITCH) -offset $::env(LAMX_M4_OFFSET)
add_pdn_connect -grid {grid} -layers {met1 met4}
EOF

# ---- no buffer in the library: the resizer's buffer insertion/repair is skipped ----
cat > "$OUT/no_buffers.tcl" <<'EOF2'
# generated: lamx has no buffer cell and netlists are handed in structurally,
# so the flow's resizer repair steps are replaced by a notice (the netlist is kept as is).
proc repair_design_helper { args } { puts "lamx: no buffer cells, repair_design skipped" }
proc repair_timing_helper { args } { puts "lamx: no buffer cells, repair_timing skipped" }
EOF2
cat > "$OUT/no_cts.tcl" <<'EOF2'
# generated: lamx has no clock buffer; a block without registers needs no clock tree.
if { [llength [all_registers]] == 0 } {
  rename clock_tree_synthesis lamx_orig_clock_tree_synthesis
  proc clock_tree_synthesis { args } { puts "lamx: no registers, clock tree synthesis skipped" }
} else {
  puts "lamx: design has registers but the library has no clock buffer"
  exit 1
}
EOF2

# ---- keep the handed-in instances: dont_touch from the first odb on (synthesis step) --------------------------
# The floorplan step's eliminate_dead_logic deletes all but one driver of a net driven by several tri-state outputs
# (a bus), and then the logic that fed the deleted drivers: seen on parbus4 without this hook, 2 of 4 lamx__einv_1
# and the 2 lamx__mux2_1 driving them gone from 2_1_floorplan.odb on.  dont_touch makes eliminate_dead_logic and the
# resizer leave an instance alone.  Marked: every instance of a three-state cell (registry `three_state`), always;
# every instance, when the netlist is handed in (SYNTH_NETLIST_FILES: structural, to be kept as written).
# signoff/block_keep.sh checks the final netlist against the handed-in one.
TRI=$(for c in $(tclsh "$LAMX_ROOT/scripts/registry.tcl" cells logic); do
        if [ -n "$(tclsh "$LAMX_ROOT/scripts/registry.tcl" get "$c" three_state)" ]; then printf '%s ' "$c"; fi; done)
cat > "$OUT/keep_instances.tcl" <<EOF
# generated by flow/platform/build_platform.sh: sourced by the flow after the synthesis odb is made (POST_SYNTH_TCL)
set lamx_tristate_cells {$TRI}
set lamx_handed_in [expr {[info exists ::env(SYNTH_NETLIST_FILES)] && [string trim \$::env(SYNTH_NETLIST_FILES)] ne ""}]
# power pins first: global_connect skips dont_touch instances
source \$::env(PLATFORM_DIR)/global_connect.tcl
set lamx_kept 0; set lamx_tri 0
foreach lamx_i [[ord::get_db_block] getInsts] {
  set lamx_m [[\$lamx_i getMaster] getName]
  set lamx_t [expr {\$lamx_m in \$lamx_tristate_cells}]
  if {\$lamx_t || \$lamx_handed_in} { \$lamx_i setDoNotTouch 1; incr lamx_kept; incr lamx_tri \$lamx_t }
}
puts "lamx: dont_touch on \$lamx_kept instances (\$lamx_tri of three-state cells; handed-in netlist: \$lamx_handed_in)"
EOF

# ---- config.mk ---------------------------------------------------------------------
cat > "$OUT/config.mk" <<EOF
# generated by flow/platform/build_platform.sh -- do not edit
export PROCESS = 130
export TECH_LEF = $OUT/lamx_tech.tlef
export SC_LEF = $LAMX_LEF
export LIB_FILES = $LAMX_LIB \$(ADDITIONAL_LIBS)
export GDS_FILES = $LAMX_GDS \$(ADDITIONAL_GDS)
export DONT_USE_CELLS +=
export FILL_CELLS ?= $FILLS
export TAP_CELL_NAME = $TAP
export TAPCELL_TCL ?= $OUT/tapcell.tcl
export PLACE_SITE = $SITE
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= $OUT/pdn.tcl
export POST_SYNTH_TCL ?= $OUT/keep_instances.tcl
export LAMX_RAIL_W = $RAIL_W
export LAMX_RAIL_PITCH = $RAIL_PITCH
# no tie cells and no buffers yet (UNMET.md row "buffer and tie cells"): netlists are handed in
# structurally and the resizer's repair steps are off until lamx__buf_* and lamx__conb_1 exist
export SKIP_REPAIR_TIE_FANOUT = 1
export DONT_BUFFER_PORTS = 1
export REMOVE_ABC_BUFFERS = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $OUT/no_buffers.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export PRE_CTS_TCL = $OUT/no_cts.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export TIEHI_CELL_AND_PORT =
export TIELO_CELL_AND_PORT =
export MIN_BUF_CELL_AND_PORTS = lamx__inv_1 A Y
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER = met1
export MIN_CLK_ROUTING_LAYER = met3
export MAX_ROUTING_LAYER ?= met4
export FASTROUTE_TCL ?= $OUT/fastroute.tcl
export SET_RC_TCL = $OUT/setRC.tcl
export KLAYOUT_TECH_FILE = $OUT/lamx.lyt
export GDS_LAYER_MAP = $OUT/lamx.map
# the flow's own final report extracts once, with RCX_RULES (sky130hs's rules) for every corner; the sign-off STA
# (corners_sta.tcl) then extracts each corner with the rule set the block's spec pairs with it, times each corner
# with its own parasitics and writes the flow's final report again
export RCX_RULES = $OUT/rcx_patterns.rules
export POST_FINAL_REPORT_TCL ?= $OUT/corners_sta.tcl
# STA corners: every row of char/corners.txt, each with its Liberty; the kit's rule sets
export CORNERS = $CORNERS
${CORNER_MK}${RCX_MK}export PWR_NETS_VOLTAGES ?= VPWR 1.8
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
export REMOVE_CELLS_FOR_LEC = $TAP $FILLS
EOF
echo "build_platform: wrote $OUT (site $SITE, rows $ROW_H, tap pitch $TAP_PITCH)"
