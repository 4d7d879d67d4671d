# parbus4: parity tree -> mux2 selectors -> tri-state bus (every logic cell), run by flow/run_block.sh parbus4;
# its constraints: constraints.md (the spec, read by flow/block.sdc and the platform's sign-off STA)
export DESIGN_NAME         = parbus4
export PLATFORM            = lamx
export PLATFORM_DIR        = $(LAMX_ROOT)/build/platform/lamx
# handed-in structural netlist (no synthesis, no buffering); the platform keeps every instance (dont_touch)
export SYNTH_NETLIST_FILES = $(LAMX_ROOT)/flow/blocks/$(DESIGN_NAME)/$(DESIGN_NAME).v
export VERILOG_FILES       = $(SYNTH_NETLIST_FILES)
export SDC_FILE            = $(LAMX_ROOT)/flow/block.sdc
export LAMX_BLOCK_SPEC     = $(LAMX_ROOT)/flow/blocks/$(DESIGN_NAME)/constraints.md
export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.60
export OR_SEED             = 1
# met4 PDN straps of the platform's pdn.tcl (width, pitch, offset; um)
export LAMX_M4_W = 1.6
export LAMX_M4_PITCH = 12.0
export LAMX_M4_OFFSET = 3.0
