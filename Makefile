PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
CORNER_FILES := $(CORNERS:%=build/corner/%.spice)

.PHONY: all corners tables cosim clean

all: corners cosim

corners: $(CORNER_FILES)

build/corner/%.spice: scripts/corner_header.py signoff/khotsense.limits.toml
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/corner_header.py $* --out $@

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

clean:
	rm -rf build

block-%: corners
	scripts/run_block.sh $* $(or $(CORNER),tt)

COSIM := build/cosim/khot_ctrl.vvp

cosim: $(COSIM)

$(COSIM): rtl/khot_ctrl.sv benches/cosim/khot_ctrl_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

.PHONY: deps build test signoff pending check convert

deps:
	$(PYTHON) -m pip install -q -r requirements.txt

build: deps corners cosim

test: deps
	$(PYTHON) -m pytest -q tests

# every configuration is run and the pending list printed before the status is returned
signoff: build
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; $(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"; grep -v '^[[:space:]]*$$' signoff/pending

check: test signoff

convert: build
	signoff sim signoff/khotsense.toml convert --corner tt

.PHONY: plots

plots: build
	signoff sim signoff/khotsense.toml core_temp
	$(PYTHON) scripts/plot_curves.py
