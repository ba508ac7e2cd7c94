# Golrin build, benches and tests

IVERILOG ?= iverilog
BUILD    := build
VENV     := .venv
COSIM    := $(BUILD)/cosim
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := rf stab wake pd function p1db

.PHONY: all cosim gds rules plot venv table test clean

# The post scripts run as python3, so the venv comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: cosim gds

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

cosim: $(COSIM)/golrin_seq.vvp

# Icarus image of the sequencer for the d_cosim view (cells/golrin_seq_cosim.spice)
$(COSIM)/golrin_seq.vvp: rtl/golrin_seq.sv rtl/golrin_seq_cosim.sv
	mkdir -p $(COSIM)
	$(IVERILOG) -g2012 -Wall -s golrin_seq_cosim -o $@ $^

# drawn core, from the kit's fixed HBT cell and IHP's PCells
gds: $(BUILD)/gds/golrin_core.gds

$(BUILD)/gds/golrin_core.gds: layout/golrin_core.py layout/pcell.py | venv
	mkdir -p $(BUILD)/gds
	python3 layout/golrin_core.py $@

# layout picture for the documents
plot: gds
	python3 layout/plot_layout.py $(BUILD)/gds/golrin_core.gds doc/golrin_core_layout.png

# LU.b and the wide-line spaces, which the sign-off's command benches can't take
rules: gds
	python3 layout/rules.py $(BUILD)/gds/golrin_core.gds --cell golrin_core --max-tie-um 20 --min-margin-um 0

# every bench at typical, then the table of rows
table: venv cosim gds
	signoff sim signoff/golrin.toml $(BENCHES) --corner tt --out $(BUILD)/table
	cat $(BUILD)/table/spec/table.md

# Every configuration and the unit tests run even when one fails, and the
# target fails at the end if any of them did.
test: venv cosim gds
	@start=$$(date +%s); status=0; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    signoff run $$config || status=1; \
	done; \
	echo "== make rules"; \
	$(MAKE) --no-print-directory rules || status=1; \
	echo "== pytest"; \
	python3 -m pytest -q tests || status=1; \
	echo "test wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf $(BUILD) spec $(VENV)

# Crossings of the specification's ranges outside the sign-off corners, run by hand.
# signoff sim exits 1 when a row misses, which is a finding here, so the table is
# written anyway. The script fails on any figure that is missing.
CROSSINGS_CORNERS := slow_cold_high,fast_hot_low,fast_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSINGS_BENCHES := rf stab wake pd
CROSSINGS_RUN     := signoff sim crossings/golrin_crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out $(BUILD)/crossings -j 3

.PHONY: crossings
crossings: venv cosim gds
	@start=$$(date +%s); \
	echo "$(CROSSINGS_RUN)"; \
	$(CROSSINGS_RUN); status=$$?; \
	if [ $$status -gt 1 ]; then exit $$status; fi; \
	python3 crossings/crossings.py crossings/golrin_crossings.toml $(BUILD)/crossings/spec/values.csv \
	    crossings/results.md --benches $(CROSSINGS_BENCHES) \
	    --command "$(CROSSINGS_RUN)" --wall-seconds $$(( $$(date +%s) - start ))
