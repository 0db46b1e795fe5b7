# cauxo: build, benches and checks

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/cauxo.toml
JOBS ?= $(shell nproc)

# Python packages live in build/venv, which comes first on the PATH of every recipe, signoff's
# post scripts included.
SETUP := build/setup.stamp
export PATH := $(CURDIR)/build/venv/bin:$(PATH)

.PHONY: all build setup tb plots corners mc weak test check model digital clean

all: build

include tb/logic.mk
include layout/layout.mk

# every bench simulates the drawn core from its extraction, and post scripts need the packages
build: layout $(SETUP)

setup: $(SETUP)

$(SETUP): tools/setup.sh
	bash tools/setup.sh

tb: build
	$(SIGNOFF) sim $(CONFIG) osc --corner tt --samples 0 -j 2 --out build/tb
	$(PYTHON) benches/osc_plot.py --raw build/tb/spec/osc/tt/osc.raw --out build/tb/osc_tt.png

# the datasheet's plot, from a fresh tt run
plots: tb
	cp build/tb/osc_tt.png doc/plots/osc_tt.png

corners: build
	$(SIGNOFF) sim $(CONFIG) rneg det osc --samples 0 -j $(JOBS) --out build/corners

mc: build
	$(SIGNOFF) sim $(CONFIG) osc det --corner tt --at vdd=1.6 --samples 30 -j $(JOBS) --out build/mc

# Rneg against code at three corners, all at 1.6 V, and its plot
# signoff sim exits 1 here because every code below 31 misses rneg_full, so its status is not used.
# rneg_plot.py fails unless every code gave its figure.
RNEG_CORNERS := tt:27 ss_cold:-40 ff_hot:85
RNEG_COARSE := $(shell seq -s, 1 31)
RNEG_FINE := $(shell seq -s, 1 28)

.PHONY: rneg-curve
rneg-curve: build
	for point in $(RNEG_CORNERS); do \
	  corner=$${point%%:*}; temp=$${point#*:}; \
	  $(SIGNOFF) sim $(CONFIG) rneg --corner $$corner --samples 0 -j $(JOBS) --at vdd=1.6 --at temp=$$temp \
	    --at code=$(RNEG_COARSE) --out build/rneg_curve/$${corner}_coarse > /dev/null; \
	  $(SIGNOFF) sim $(CONFIG) rneg --corner $$corner --samples 0 -j $(JOBS) --at vdd=1.6 --at temp=$$temp \
	    --at fine=1 --at code=$(RNEG_FINE) --out build/rneg_curve/$${corner}_fine > /dev/null; \
	done; true
	$(PYTHON) benches/rneg_plot.py --out doc/plots/rneg_code.png \
	  $(foreach point,$(RNEG_CORNERS),$(foreach range,coarse fine,\
	    --run $(firstword $(subst :, ,$(point)))=build/rneg_curve/$(firstword $(subst :, ,$(point)))_$(range)))

# Rneg at code 31 against the crystal's C0, at the worst point of rneg_full (ss, high R and C,
# 85 C, 1.6 V) and at tt, and the largest Rm with a margin of five for each C0
# signoff sim exits 1 where a large C0 misses rneg_full, so its status is not used; crystal_table.py
# fails unless every C0 gave its figure.
CRYSTAL_C0 := 1,2,3,4,5,6,7

.PHONY: crystal
crystal: build
	$(SIGNOFF) sim $(CONFIG) rneg --corner ss_cold --samples 0 -j $(JOBS) --at vdd=1.6 --at temp=85 \
	  --at c0_pf=$(CRYSTAL_C0) --out build/crystal/worst > /dev/null; \
	$(SIGNOFF) sim $(CONFIG) rneg --corner tt --samples 0 -j $(JOBS) --at vdd=1.8 --at temp=27 \
	  --at c0_pf=$(CRYSTAL_C0) --out build/crystal/tt > /dev/null; true
	$(PYTHON) benches/crystal_table.py --worst build/crystal/worst --typical build/crystal/tt \
	  --c0 $(CRYSTAL_C0) > build/crystal/table.rst || { rm -f build/crystal/table.rst; exit 1; }
	cat build/crystal/table.rst

# the osc bench with the crystal left out, which must end with weak high
weak: build
	bash benches/run_nocrystal.sh

test: $(SETUP)
	$(PYTHON) -m pytest -q tests

# every configuration runs even when one before it fails: the drawn blocks, the whole IP, then
# the oscillator's specification
BLOCK_CONFIGS := core bias det slicer load ip

check: build test
	status=0; \
	for name in $(BLOCK_CONFIGS); do $(SIGNOFF) run signoff/$$name.toml -j $(JOBS) || status=1; done; \
	$(SIGNOFF) run $(CONFIG) -j $(JOBS) || status=1; \
	echo "signoff/pending:"; \
	cat signoff/pending; \
	exit $$status

# fits the model at every corner through its short bench, then the long records and their plots;
# the records are written even when the bench's row fails
model: build
	status=0; \
	$(SIGNOFF) sim $(CONFIG) model_sweep --samples 0 -j $(JOBS) --out build/model || status=1; \
	$(PYTHON) benches/model_record.py --runs build/model/spec/model_sweep --doc doc/model.rst \
		--plots doc/plots --merged build/model/fit.json || exit 1; \
	exit $$status

# the behavioural model's tables, from the envelope model's fit at tt
MACRO_FIT := build/macro_model/spec/model_sweep/tt/model_fit.json

.PHONY: macro-model
macro-model: build
	$(SIGNOFF) sim $(CONFIG) model_sweep --corner tt --samples 0 -j 1 --out build/macro_model
	$(PYTHON) model/write_fit.py --fit $(MACRO_FIT) \
		--source "signoff sim $(CONFIG) model_sweep --corner tt"

# the Icarus reset test, which fails on any unknown output, then the flow and its STA
digital:
	rm -rf build/digital
	mkdir -p build/digital
	iverilog -g2012 -o build/digital/reset_test.vvp tb/reset_test.sv rtl/cauxo_search.sv
	vvp -n build/digital/reset_test.vvp > build/digital/reset.log || { cat build/digital/reset.log; exit 1; }
	grep -E '^(unknown output|reset_unknowns)' build/digital/reset.log
	grep -q -x 'reset_unknowns = 0' build/digital/reset.log
	bash flow/run.sh

clean:
	rm -rf build
