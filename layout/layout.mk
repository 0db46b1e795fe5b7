# Drawn blocks: Magic scripts to GDS and their extractions, the top's LEF, pictures, sign-off

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/gds
CORE_GDS := $(LAYOUT_DIR)/cauxo_core.gds
CORE_PEX := $(LAYOUT_DIR)/cauxo_core.pex.spice
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
BLOCKS := core bias det slicer load

.PHONY: layout $(addprefix layout-,$(BLOCKS)) layout-top core core-plot macro-plot

# draw and extract one block: layout/NAME.tcl writes cauxo_NAME.gds in the layout folder
define draw_block
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/cauxo_$(1).gds $(LAYOUT_DIR)/cauxo_$(1).pex.spice
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl \
		> $(1).log 2>&1 < /dev/null || { tail -n 30 $(1).log; exit 1; }
	@grep -E "^cauxo_$(1): " $(LAYOUT_DIR)/$(1).log || { tail -n 30 $(LAYOUT_DIR)/$(1).log; \
		echo "make layout: cauxo_$(1) was not written" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/cauxo_$(1).gds
	cd $(LAYOUT_DIR) && CELL=cauxo_$(1) $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/extract.tcl > $(1).extract.log 2>&1 < /dev/null || { tail -n 30 $(1).extract.log; exit 1; }
	@grep -q -E "^cauxo_$(1): extracted" $(LAYOUT_DIR)/$(1).extract.log || { tail -n 30 $(LAYOUT_DIR)/$(1).extract.log; \
		echo "make layout: cauxo_$(1) was not extracted" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/cauxo_$(1).pex.spice
endef

# the top places the blocks' GDS from the layout folder and writes cauxo.gds and cauxo.lef
define draw_top
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/cauxo.tcl \
		> top.log 2>&1 < /dev/null || { tail -n 30 top.log; exit 1; }
	@grep -E "^cauxo: " $(LAYOUT_DIR)/top.log || { tail -n 30 $(LAYOUT_DIR)/top.log; \
		echo "make layout: cauxo was not written" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/cauxo.gds
	test -s $(LAYOUT_DIR)/cauxo.lef
	cd $(LAYOUT_DIR) && CELL=cauxo $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		$(CURDIR)/layout/extract.tcl > top.extract.log 2>&1 < /dev/null || { tail -n 30 top.extract.log; exit 1; }
	@grep -q -E "^cauxo: extracted" $(LAYOUT_DIR)/top.extract.log || { tail -n 30 $(LAYOUT_DIR)/top.extract.log; \
		echo "make layout: cauxo was not extracted" >&2; exit 1; }
	test -s $(LAYOUT_DIR)/cauxo.pex.spice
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
