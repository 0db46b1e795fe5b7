# Drawn blocks: Magic scripts to GDS and their extractions, the top's LEF, pictures, sign-off

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/gds
CORE_GDS := $(LAYOUT_DIR)/cauxo_core.gds
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BLOCKS := core bias det slicer load

.PHONY: layout $(addprefix layout-,$(BLOCKS)) layout-top core core-plot macro-plot

# Magic runs a script in the layout folder: $(1) the script, $(2) its log, $(3) the cell that it
# must report, and CELL=$(3) in the environment for the extraction
define magic_step
	cd $(LAYOUT_DIR) && CELL=$(3) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1) \
		> $(2) 2>&1 < /dev/null || { tail -n 30 $(2); exit 1; }
	@grep -E "^$(3): " $(LAYOUT_DIR)/$(2) || { tail -n 30 $(LAYOUT_DIR)/$(2); \
		echo "make layout: layout/$(1) gave no line for $(3)" >&2; exit 1; }
endef

# extraction of a drawn cell, with mult on its merged devices
define extract_cell
	$(call magic_step,extract.tcl,$(2),$(1))
	@grep -q -E "^$(1): extracted" $(LAYOUT_DIR)/$(2) || { echo "make layout: $(1) was not extracted" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/$(1).pex.spice
endef

# one block: layout/NAME.tcl writes cauxo_NAME.gds in the layout folder
define draw_block
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/cauxo_$(1).gds $(LAYOUT_DIR)/cauxo_$(1).pex.spice
	$(call magic_step,$(1).tcl,$(1).log,cauxo_$(1))
	test -s $(LAYOUT_DIR)/cauxo_$(1).gds
	$(call extract_cell,cauxo_$(1),$(1).extract.log)
endef

# the top places the blocks' GDS from the layout folder and writes cauxo.gds and cauxo.lef
define draw_top
	$(call magic_step,cauxo.tcl,top.log,cauxo)
	test -s $(LAYOUT_DIR)/cauxo.gds
	test -s $(LAYOUT_DIR)/cauxo.lef
	$(call extract_cell,cauxo,top.extract.log)
endef

# Always redrawn, in seconds, so a patched script in a copy of the project is never hidden
# behind a GDS that looks newer.
layout:
	rm -rf $(LAYOUT_DIR)
	$(call draw_block,core)
	$(call draw_block,bias)
	$(call draw_block,det)
	$(call draw_block,slicer)
	$(call draw_block,load)
	$(draw_top)

$(addprefix layout-,$(BLOCKS)): layout-%:
	$(call draw_block,$*)

layout-top:
	rm -f $(LAYOUT_DIR)/cauxo.gds $(LAYOUT_DIR)/cauxo.lef $(LAYOUT_DIR)/cauxo.pex.spice
	$(draw_top)

core: layout
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)

core-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py --gds $(CORE_GDS) --out doc/plots/core_layout.png

macro-plot: layout
	$(KLAYOUT_PYTHON) layout/plot.py --gds $(LAYOUT_DIR)/cauxo.gds --cell cauxo --all-layers \
		--out doc/plots/cauxo_layout.png
