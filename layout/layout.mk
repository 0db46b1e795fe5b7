# Drawn core: Magic script to GDS and its extraction, its picture, and the core's own sign-off

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/gds
CORE_GDS := $(LAYOUT_DIR)/cauxo_core.gds
CORE_PEX := $(LAYOUT_DIR)/cauxo_core.pex.spice
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout core core-plot

# Always redrawn, in about a second, so a patched script in a copy of the project is never
# hidden behind a GDS that looks newer.
layout:
	@test -n "$(PDK_ROOT)" || { echo "make layout: PDK_ROOT is not set" >&2; exit 1; }
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/core.tcl \
		> magic.log 2>&1 < /dev/null || { tail -n 30 magic.log; exit 1; }
	@grep -E "^cauxo_core: " $(LAYOUT_DIR)/magic.log || { tail -n 30 $(LAYOUT_DIR)/magic.log; \
		echo "make layout: the core was not written" >&2; exit 1; }
	test -s $(CORE_GDS)
	cd $(LAYOUT_DIR) && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/extract.tcl \
		> extract.log 2>&1 < /dev/null || { tail -n 30 extract.log; exit 1; }
	@grep -q -E "^cauxo_core: extracted" $(LAYOUT_DIR)/extract.log || { tail -n 30 $(LAYOUT_DIR)/extract.log; \
		echo "make layout: the core was not extracted" >&2; exit 1; }
	test -s $(CORE_PEX)

core: layout
	$(SIGNOFF) run signoff/core.toml -j $(JOBS)

core-plot: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py --gds $(CORE_GDS) --out doc/plots/core_layout.png
