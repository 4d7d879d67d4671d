# lamxlib -- make lib (build cells and views, refresh lib/ and docs/), make check (all tests).
# Everything is built under build/, one folder per cell and step (build/<cell>/<step>/); `make lib` copies
# the small committed views into lib/ and docs/.  Cells are the folders cells/lamx__*/ (what each is: its
# .func, scripts/registry.tcl); corners are the rows of char/corners.txt.  Nothing here names a cell or corner.
SHELL := /bin/bash
PYTHON_EXE ?= python3
export PYTHON_EXE
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:
ROOT    := $(CURDIR)
CELLS   := $(sort $(notdir $(wildcard cells/lamx__*)))
# a cell's kind from its .func (`set kind ...`); sed, not tclsh: `make` must reach the kit check before any tool
kind_of  = $(shell sed -n 's/^set kind  *\([a-z]*\).*/\1/p' cells/$(1)/$(1).func)
LOGIC   := $(foreach c,$(CELLS),$(if $(filter logic,$(call kind_of,$(c))),$(c)))
PHYS    := $(filter-out $(LOGIC),$(CELLS))
CORNERS := $(shell sed -n 's/^\([a-z][A-Za-z0-9_]*\) .*/\1/p' char/corners.txt)
# the characterisation bench's driver and holder cell (char/lamx_env.tcl `variable drive`)
DRIVE   := $(shell sed -n 's/^ *variable drive  *\([a-z0-9_]*\).*/\1/p' char/lamx_env.tcl)
# parallel jobs: nproc, but no more than one per 4 GB of free memory (a characterisation run takes up to ~3 GB);
# `make -jN` overrides
JOBS    ?= $(shell awk -v n=$$(nproc) '/^MemAvailable/ {m = int($$2 / 4194304); print (m < 1 ? 1 : (m < n ? m : n))}' /proc/meminfo)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
MAKEFLAGS += -j$(JOBS)
endif
CELL    ?= lamx__inv_1
TAP     := $(firstword $(foreach c,$(CELLS),$(if $(filter tap,$(call kind_of,$(c))),$(c))))
COMMON  := template/lamx_template.tcl cells/lamx_draw.tcl cells/build_cell.tcl scripts/cell.sh scripts/kit.sh
# what a characterisation result depends on besides the cell (editing a checker or a writer does not re-run it)
BENCH   := char/char.sh char/lamx_char.tcl char/lamx_env.tcl scripts/registry.tcl char/corners.txt \
           build/$(DRIVE)/ext/$(DRIVE).spice

.PHONY: all lib views layouts ext liberty verilog spice sims compares physchecks datasheets figures check cell refs clean kit
all: views

kit:
	@bash -c '. scripts/kit.sh'

# ---- per cell: layout, extraction, characterisation, simulation check, comparison -----------------------------
define CELL_RULES
build/$(1)/layout/$(1).gds: cells/$(1)/$(1).tcl cells/$(1)/$(1).func scripts/registry.tcl $(COMMON) | kit
	bash scripts/cell.sh $(1)
build/$(1)/ext/$(1).spice: build/$(1)/layout/$(1).gds signoff/extract.sh signoff/extract.tcl
	bash signoff/extract.sh $(1) rc
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))

# one characterisation per logic cell and corner: build/<cell>/char_<corner>/result.tcl (and seeds.txt); its
# committed seed file char/seeds/<cell>__<corner>.txt, where it exists, only sets where the pin-slew iteration starts
seed_of  = $(wildcard char/seeds/$(1)__$(2).txt)
define CHAR_RULES
build/$(1)/char_$(2)/result.tcl: build/$(1)/ext/$(1).spice cells/$(1)/$(1).func $(BENCH) $(call seed_of,$(1),$(2))
	@echo "char $(1) $(2): started $$$$(date -u +%H:%M:%S) (log build/$(1)/char_$(2)/char.log)"
	@rm -rf build/$(1)/char_$(2); mkdir -p build/$(1)/char_$(2)
	@bash char/char.sh $(1) $(2) build/$(1)/ext/$(1).spice build/$(1)/char_$(2) $(or $(call seed_of,$(1),$(2)),-) > build/$(1)/char_$(2)/char.log 2>&1 \
	  || { tail -5 build/$(1)/char_$(2)/char.log; rm -f $$@; exit 1; }
	@tail -1 build/$(1)/char_$(2)/char.log
# extracted-netlist function/full-swing simulation (also read by the datasheets)
build/$(1)/sim_$(2)/simcheck.txt: build/$(1)/ext/$(1).spice cells/$(1)/$(1).func char/simcheck.tcl char/simcheck.sh char/lamx_env.tcl char/corners.txt
	mkdir -p build/$(1)/sim_$(2)
	bash char/simcheck.sh $(1) $(2) $$< build/$(1)/sim_$(2) > $$@.tmp || { cat $$@.tmp; rm -f $$@.tmp; exit 1; }
	mv $$@.tmp $$@
# the same bench on the cell's kit peers (the .func's `peer`; reported, never a pass mark)
build/$(1)/compare_$(2)/compare.txt: build/$(1)/char_$(2)/result.tcl char/compare_hd.tcl char/compare_hd.sh char/lamx_report.tcl
	bash char/compare_hd.sh $(1) $(2) $$< build/$(1)/compare_$(2)
endef
$(foreach c,$(LOGIC),$(foreach k,$(CORNERS),$(eval $(call CHAR_RULES,$(c),$(k)))))

# one stated DC test per physical cell (tap, fill, tie: signoff/physcheck.sh); its result feeds the datasheet
define PHYS_RULES
build/$(1)/phys/result.txt: build/$(1)/layout/$(1).gds cells/$(1)/$(1).spice cells/$(1)/$(1).func signoff/physcheck.sh signoff/physcheck.tcl signoff/phys_settings.tcl signoff/phys_gds.py char/corners.txt
	bash signoff/physcheck.sh $(1) > /dev/null || { cat build/$(1)/phys/result.txt 2>/dev/null | tail -5; rm -f $$@; exit 1; }
endef
$(foreach c,$(PHYS),$(eval $(call PHYS_RULES,$(c))))
PHYSCHECKS := $(foreach c,$(PHYS),build/$(c)/phys/result.txt)

LAYOUTS  := $(foreach c,$(CELLS),build/$(c)/layout/$(c).gds)
EXTS     := $(foreach c,$(LOGIC),build/$(c)/ext/$(c).spice)
SIMS     := $(foreach c,$(LOGIC),$(foreach k,$(CORNERS),build/$(c)/sim_$(k)/simcheck.txt))
# the comparisons with the kit peers at the typical corner (the first row of char/corners.txt; reported only)
COMPARES := $(foreach c,$(LOGIC),build/$(c)/compare_$(firstword $(CORNERS))/compare.txt)
layouts: $(LAYOUTS)
ext: $(EXTS)
sims: $(SIMS)
compares: $(COMPARES)
physchecks: $(PHYSCHECKS)

# ---- library views ---------------------------------------------------------------------------------------------
build/lib/lamx.gds: $(LAYOUTS) views/gds_merge.py
	mkdir -p build/lib
	$(PYTHON_EXE) views/gds_merge.py $@ $(LAYOUTS)

build/lib/lamx.lef: $(LAYOUTS) views/lef.sh views/lef_cell.tcl views/lef_merge.tcl
	bash views/lef.sh $@ $(CELLS)

# the library netlist view: the hand schematics in one file
build/lib/lamx.spice: $(foreach c,$(CELLS),cells/$(c)/$(c).spice cells/$(c)/$(c).func) views/spice_lib.tcl scripts/registry.tcl | kit
	mkdir -p build/lib
	tclsh views/spice_lib.tcl $@ $(CELLS)

# one Liberty per corner, from the per-cell results of that corner (and every cell's width and .func)
define LIB_RULES
build/lib/lamx__$(1).lib: $(foreach c,$(LOGIC),build/$(c)/char_$(1)/result.tcl) $(LAYOUTS) $(foreach c,$(CELLS),cells/$(c)/$(c).func) \
                          char/liberty_write.tcl char/lamx_report.tcl char/lamx_env.tcl scripts/registry.tcl char/corners.txt template/lamx_template.tcl
	mkdir -p build/lib
	bash scripts/tcl.sh char/liberty_write.tcl $(1)
endef
$(foreach k,$(CORNERS),$(eval $(call LIB_RULES,$(k))))
LIBS := $(foreach k,$(CORNERS),build/lib/lamx__$(k).lib)
liberty: $(LIBS)

# Verilog: specify delays from the first corner of char/corners.txt
build/lib/lamx.v: build/lib/lamx__$(firstword $(CORNERS)).lib char/verilog_write.tcl char/lamx_report.tcl scripts/registry.tcl $(foreach c,$(CELLS),cells/$(c)/$(c).func)
	bash scripts/tcl.sh char/verilog_write.tcl $< $@

verilog: build/lib/lamx.v
spice: build/lib/lamx.spice

# one page per cell: logic cells from their Liberty, simulations and comparisons; physical cells from their DC test
datasheets: $(LIBS) build/lib/lamx.lef $(SIMS) $(COMPARES) $(PHYSCHECKS)
	bash docs/datasheet.sh $(LOGIC)
	bash docs/datasheet_phys.sh $(PHYS)

views: build/lib/lamx.gds build/lib/lamx.lef $(LIBS) build/lib/lamx.v build/lib/lamx.spice

# ---- the committed views ----------------------------------------------------
# lib/ and docs/, and the warm-start seeds char/seeds/ (cp -p keeps their time, older than the result.tcl written
# after them, so refreshing them re-runs no characterisation)
lib: views datasheets refs
	cp build/lib/lamx.lef lib/lamx.lef
	for k in $(CORNERS); do cp build/lib/lamx__$$k.lib lib/; done
	mkdir -p char/seeds
	for c in $(LOGIC); do for k in $(CORNERS); do cp -p build/$$c/char_$$k/seeds.txt char/seeds/$${c}__$$k.txt; done; done
	cp build/lib/lamx.v lib/lamx.v
	cp build/lib/lamx.spice lib/lamx.spice
	bash docs/template.sh > docs/template.md
	bash docs/figures.sh
	@echo "lib/ and docs/ refreshed"

# the docs' generated figures (docs/figures.tcl) from the committed lib/, datasheets and UNMET.md, without a rebuild
figures:
	bash docs/figures.sh

refs:
	bash scripts/refs.sh

# ---- one cell: layout, DRC between taps, LVS ---------------------------------
cell: build/$(CELL)/layout/$(CELL).gds build/$(TAP)/layout/$(TAP).gds
	bash signoff/magic_drc.sh drc_$(CELL) build/$(CELL)/drc "{$(TAP) $(CELL) $(TAP)}"
	if [ "$(call kind_of,$(CELL))" = logic ]; then bash signoff/lvs.sh $(CELL); else bash signoff/physcheck.sh $(CELL); fi

check:
	bash tests/run.sh

clean:
	rm -rf build

# ---- place-and-route blocks (make block, make block-signoff, make block-checks) -------
include flow/block.mk
block block-signoff: views
