# cauxo: build, benches and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cauxo.toml
JOBS ?= $(shell nproc)

.PHONY: all build tb corners mc weak test check model core digital clean

all: build

include tb/logic.mk

tb: build
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0 -j 2 --out build/tb
	$(PYTHON) benches/osc_plot.py --raw build/tb/spec/osc/tt/osc.raw --out doc/plots/osc_tt.png

corners: build
	$(SIGNOFF) sim $(CONFIG) rneg det osc --samples 0 -j $(JOBS) --out build/corners

mc: build
	$(SIGNOFF) sim $(CONFIG) osc det --corner tt --at vdd=1.6 --samples 30 -j $(JOBS) --out build/mc

# the osc bench with the crystal left out, which must end with weak high
weak: build
	bash benches/run_nocrystal.sh

test:
	$(PYTHON) -m pytest -q tests

check: build test
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)
	@echo "signoff/pending:"
	@cat signoff/pending

model core digital:
	@echo "make $@: not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
