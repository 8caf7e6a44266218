PYTHON ?= python3
CORNERS := tt ss_cold ff_hot
CORNER_FILES := $(CORNERS:%=build/corner/%.spice)

.PHONY: all corners tables clean

all: corners

corners: $(CORNER_FILES)

build/corner/%.spice: scripts/corner_header.py signoff/khotsense.limits.toml
	@mkdir -p $(dir $@)
	$(PYTHON) scripts/corner_header.py $* --out $@

tables:
	$(PYTHON) scripts/gmid_tables.py --out tables

clean:
	rm -rf build
