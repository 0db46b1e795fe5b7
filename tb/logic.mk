# Search logic: d_cosim library and logic benches

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/cauxo_search_cosim.so
COSIM_SOURCES := tb/cauxo_search_cosim.sv rtl/cauxo_search.sv

.PHONY: build logic

build: $(COSIM_LIB)

# vlnggen names its output after the first .v file it is given and has none
# here, so it writes .so and _obj_dir. The library is renamed after the build.
# rst_n is low from the deck's first point and the search's clock is gated off
# in reset, so no edge would reach the flops. --x-initial-edge makes that first
# low value a falling edge, which resets them as the silicon's level reset does.
$(COSIM_LIB): $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -n -- vlnggen -Wall --x-initial-edge --top-module cauxo_search_cosim \
		$(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $(COSIM_DIR)/.so || { cat $(COSIM_DIR)/vlnggen.log; echo "vlnggen made no library"; exit 1; }
	mv $(COSIM_DIR)/.so $@

logic:
	bash tb/run_logic.sh
