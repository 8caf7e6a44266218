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

build: deps corners cosim layout curve

test: deps layout
	$(PYTHON) -m pytest -q tests

# every configuration is run and the pending list printed before the status is returned
signoff: build
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; \
	done; $(MAKE) -s pending; exit $$status

pending:
	@echo "signoff/pending:"; test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }; \
	  grep -v '^[[:space:]]*$$' signoff/pending || echo "(no open row)"

check: test signoff

convert: build
	signoff sim signoff/khotsense.toml convert --corner tt --samples 0

.PHONY: plots

plots: build
	signoff sim signoff/khotsense.toml core_temp --samples 0
	$(PYTHON) scripts/plot_curves.py
	signoff sim signoff/khotsense.toml model --samples 0
	$(PYTHON) scripts/plot_trim.py

# block benches at the crossings of the ranges, outside CI
.PHONY: crossings

CROSSINGS := build/crossings
CROSSINGS_JOBS ?= 6

# signoff sim exits non-zero on a missed row as well as on a crash, so its status is left to the report,
# which fails on any figure that a crash left out
crossings: build
	@mkdir -p $(CROSSINGS)
	rm -rf $(CROSSINGS)/runs $(CROSSINGS)/sim.log
	$(PYTHON) scripts/crossings.py config --out $(CROSSINGS)/crossings.toml
	signoff sim $(CROSSINGS)/crossings.toml $$($(PYTHON) scripts/crossings.py benches $(CROSSINGS)/crossings.toml) \
	  -j $(CROSSINGS_JOBS) --out $(CROSSINGS)/runs 2>&1 | tee $(CROSSINGS)/sim.log
	$(PYTHON) scripts/crossings.py report --config $(CROSSINGS)/crossings.toml --runs $(CROSSINGS)/runs \
	  --log $(CROSSINGS)/sim.log --out doc/crossings.md

.PHONY: layout layout-plot

layout:
	$(PYTHON) layout/khot_core.py --out build/layout/khot_core.gds
	$(PYTHON) layout/khot_startup.py --out build/layout/khot_startup.gds
	$(PYTHON) layout/khot_comp.py --out build/layout/khot_comp.gds
	$(PYTHON) layout/khot_timing.py --out build/layout/khot_timing.gds
	$(PYTHON) layout/khot_monitor.py --out build/layout/khot_monitor.gds
	$(PYTHON) layout/khot_analog.py --out build/layout/khot_analog.gds
	rm -f build/layout/khot_analog.lef build/layout/khot_analog_magic.lef
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/khot_analog_lef.tcl \
	  > build/layout/khot_analog_lef.log 2>&1 < /dev/null || { tail -20 build/layout/khot_analog_lef.log; exit 1; }
	test -s build/layout/khot_analog_magic.lef || { tail -20 build/layout/khot_analog_lef.log; exit 1; }
	$(PYTHON) layout/lef_obstruct.py --lef build/layout/khot_analog_magic.lef --gds build/layout/khot_analog.gds \
	  --cell khot_analog --out build/layout/khot_analog.lef

layout-plot: layout
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_core.gds --cell khot_core --out doc/plots/khot_core_layout.png
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_startup.gds --cell khot_startup --size 5.5 4.3 \
	  --out doc/plots/khot_startup_layout.png
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_comp.gds --cell khot_comp --size 7.5 3.2 --out doc/plots/khot_comp_layout.png
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_timing.gds --cell khot_timing --size 3.6 9.5 \
	  --out doc/plots/khot_timing_layout.png
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_monitor.gds --cell khot_monitor --size 2.4 9.5 \
	  --out doc/plots/khot_monitor_layout.png
	$(PYTHON) scripts/plot_layout.py --gds build/layout/khot_analog.gds --cell khot_analog --size 9 6.5 --out doc/plots/khot_analog_layout.png

# typical curve of the one-point trim: curve rebuilds it from the curve bench at tt into build/curve, where the
# sign-off's rebuilt check holds tables/typical_curve.csv to it, and typical-curve renews the committed table
.PHONY: curve typical-curve

CURVE := build/curve

curve: layout
	rm -rf $(CURVE)
	signoff sim signoff/khotsense.toml curve --corner tt --samples 0 --out $(CURVE)/runs
	cp $(CURVE)/runs/spec/curve/tt/typical_curve.csv $(CURVE)/typical_curve.csv

typical-curve: curve
	cp $(CURVE)/typical_curve.csv tables/typical_curve.csv

# process points of the monitor trim, outside CI: the model's nominal curve and monitor count at tt, ss, ff, sf
# and fs, each with res and cap typical, low and high, written to tables/monitor_trim.csv and tables/process_curves.csv
.PHONY: characterise

CHARACTERISE := build/characterise
CHARACTERISE_JOBS ?= 3

characterise: layout
	@mkdir -p $(CHARACTERISE)
	rm -rf $(CHARACTERISE)/runs $(CHARACTERISE)/sim.log
	$(PYTHON) scripts/characterise.py config --out $(CHARACTERISE)/characterise.toml
	signoff sim $(CHARACTERISE)/characterise.toml characterise -j $(CHARACTERISE_JOBS) --out $(CHARACTERISE)/runs \
	  2>&1 | tee $(CHARACTERISE)/sim.log
	$(PYTHON) scripts/characterise.py tables --config $(CHARACTERISE)/characterise.toml --runs $(CHARACTERISE)/runs \
	  --log $(CHARACTERISE)/sim.log
