# Golrin build, benches and tests

IVERILOG ?= iverilog
BUILD    := build
VENV     := .venv
COSIM    := $(BUILD)/cosim
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES  := rf bypass stab wake mode pd function p1db ip3 model seq flow rules rules_analog \
            rf58 stab58 wake58 function58 p1db58 ip3_58 model58

.PHONY: all cosim gds macro rules plot venv table test clean datasheet datasheet-table bypass-sweep

# The post scripts run as python3, so the venv comes first on PATH.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

all: cosim gds ctrl_spice macro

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

# drawn core, from the kit's fixed HBT cell and IHP's PCells, then the analog block around it
gds: $(BUILD)/gds/golrin_core.gds $(BUILD)/gds/golrin_analog.gds

$(BUILD)/gds/golrin_core.gds: layout/golrin_core.py layout/pcell.py | venv
	mkdir -p $(BUILD)/gds
	python3 layout/golrin_core.py $@

$(BUILD)/gds/golrin_analog.gds: layout/golrin_analog.py $(BUILD)/gds/golrin_core.gds | venv
	python3 layout/golrin_analog.py $@

# layout pictures for the documents
plot: gds macro
	python3 layout/plot_layout.py $(BUILD)/gds/golrin_core.gds doc/golrin_core_layout.png
	python3 layout/plot_layout.py $(BUILD)/gds/golrin_analog.gds doc/golrin_analog_layout.png
	python3 layout/plot_layout.py $(MACRO_GDS) doc/golrin_macro_layout.png

# LU.b and the wide-line spaces on the core, as the rules bench of signoff/golrin.toml runs them,
# and on the analog block
rules: gds macro
	python3 layout/rules.py $(BUILD)/gds/golrin_core.gds --cell golrin_core --max-tie-um 20 --min-margin-um 0
	python3 layout/rules.py $(BUILD)/gds/golrin_analog.gds --cell golrin_analog --max-tie-um 20 --min-margin-um 0
	python3 layout/rules.py $(MACRO_GDS) --cell golrin_macro --max-tie-um 20 --min-margin-um 0

# every bench at typical, then the table of rows
table: venv cosim gds ctrl_spice macro
	signoff sim signoff/golrin.toml $(BENCHES) --corner tt --out $(BUILD)/table
	cat $(BUILD)/table/spec/table.md

# Every configuration and the unit tests run side by side, each into its own log, and the
# target fails at the end if any of them did. golrin.toml takes most of the time, so the
# others finish in its shadow.
TEST_LOGS := $(BUILD)/test

test: venv cosim gds ctrl_spice macro
	@start=$$(date +%s); status=0; pids=""; \
	rm -rf $(TEST_LOGS); mkdir -p $(TEST_LOGS); \
	for config in $(CONFIGS); do \
	    signoff run $$config > $(TEST_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	python3 -m pytest -q tests > $(TEST_LOGS)/pytest.log 2>&1 & pids="$$pids $$!"; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	    echo "== signoff run $$config"; \
	    cat $(TEST_LOGS)/$$(basename $$config .toml).log; \
	done; \
	echo "== pytest"; \
	cat $(TEST_LOGS)/pytest.log; \
	echo "test wall time: $$(( $$(date +%s) - start )) s"; \
	exit $$status

clean:
	rm -rf $(BUILD) spec $(VENV)

# Crossings of the specification's ranges outside the sign-off corners, run by hand.
# signoff sim exits 1 when a row misses, which is a finding here, so the table is
# written anyway. The script fails on any figure that is missing. The pd bench runs the
# routed golrin_ctrl, which the script names in the Netlist column of every bench whose
# deck includes it.
CROSSINGS_CONFIG  := crossings/golrin_crossings.toml
CROSSINGS_CORNERS := slow_cold_high,fast_hot_low,fast_cold_high,ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot
CROSSINGS_BENCHES := rf bypass stab wake mode pd
CROSSINGS_JOBS    ?= 3
CROSSINGS_ROUTED   = $(FLOW_WORK)/golrin_ctrl.spice
CROSSINGS_RUN     := signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 --out $(BUILD)/crossings -j $(CROSSINGS_JOBS)

# The 5.8 GHz channel's benches at the same crossings, in their own run folder and table,
# so that neither run empties the other's.
CROSSINGS58_CORNERS := $(CROSSINGS_CORNERS)
CROSSINGS58_BENCHES := rf58 stab58 wake58
CROSSINGS58_RUN     := signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS58_BENCHES) --corner $(CROSSINGS58_CORNERS) --samples 0 --out $(BUILD)/crossings58 -j $(CROSSINGS_JOBS)

# One crossings run and its table: $(1) the signoff command, $(2) its benches, $(3) its
# run folder, $(4) the table, $(5) the make target and $(6) the table's title.
define crossings_table
@start=$$(date +%s); \
echo "$(1)"; \
$(1); status=$$?; \
if [ $$status -gt 1 ]; then exit $$status; fi; \
python3 crossings/crossings.py $(CROSSINGS_CONFIG) $(3)/spec/values.csv $(4) \
    --benches $(2) --routed $(CROSSINGS_ROUTED) --target $(5) --title "$(6)" \
    --command "$(1)" --wall-seconds $$(( $$(date +%s) - start ))
endef

.PHONY: crossings crossings58
crossings: venv cosim gds ctrl_spice
	$(call crossings_table,$(CROSSINGS_RUN),$(CROSSINGS_BENCHES),$(BUILD)/crossings,crossings/results.md,crossings,Golrin at the crossings)

crossings58: venv cosim gds ctrl_spice
	$(call crossings_table,$(CROSSINGS58_RUN),$(CROSSINGS58_BENCHES),$(BUILD)/crossings58,crossings/results_58.md,crossings58,Golrin's 5.8 GHz benches at the crossings)

# Control block (drive cells and sequencer) through OpenROAD-flow-scripts on
# ihp-sg13g2. A change to the RTL or to the flow's settings reruns the whole flow
# from an empty folder, about a minute on 2 cores.
FLOW_WORK    := $(BUILD)/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/golrin_ctrl/base
FLOW_INPUTS  := rtl/golrin_ctrl.sv rtl/golrin_seq.sv flow/config.mk flow/constraint.sdc \
                $(filter-out flow/write_netlist.tcl,$(wildcard flow/*.tcl))

.PHONY: flow ctrl_spice
flow: $(FLOW_WORK)/flow.done

$(FLOW_WORK)/flow.done: $(FLOW_INPUTS)
	rm -rf $(FLOW_WORK)
	@start=$$(date +%s); \
	$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/config.mk \
	    WORK_HOME=$(CURDIR)/$(FLOW_WORK) NUM_CORES=2 finish || exit 1; \
	echo "flow wall time: $$(( $$(date +%s) - start )) s"
	touch $@

# Routed control block as kit cells at transistor level, with the ports of cells/golrin_ctrl.spice.
# The script fails unless the drive schematic's cells are in it as drawn.
ctrl_spice: $(FLOW_WORK)/golrin_ctrl.spice

$(FLOW_WORK)/golrin_ctrl.spice: $(FLOW_WORK)/flow.done flow/write_netlist.tcl flow/seq_spice.py \
                                cells/golrin_ctrl.spice cells/golrin_drive.spice
	ROUTED_ODB=$(FLOW_RESULTS)/6_final.odb ROUTED_NETLIST=$(FLOW_WORK)/golrin_ctrl_cells.v \
	    openroad -no_init -no_splash -threads 1 -exit flow/write_netlist.tcl
	python3 flow/seq_spice.py $(FLOW_WORK)/golrin_ctrl_cells.v \
	    $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice \
	    $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
	    --ports cells/golrin_ctrl.spice --kept cells/golrin_drive.spice -o $@

# the hard macro: golrin_analog and the routed golrin_ctrl joined, and its LEF abstract by Magic
MACRO_GDS := $(BUILD)/gds/golrin_macro.gds
MACRO_LEF := $(BUILD)/lef/golrin_macro.lef
MAGIC_RC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

macro: $(MACRO_GDS) $(MACRO_LEF)

$(MACRO_GDS): layout/golrin_macro.py $(BUILD)/gds/golrin_analog.gds $(FLOW_WORK)/flow.done | venv
	python3 layout/golrin_macro.py $(BUILD)/gds/golrin_analog.gds $(FLOW_RESULTS)/6_final.gds $@

# Magic goes on after a failed command in its script, so its log is read for errors.
$(MACRO_LEF): layout/golrin_lef.tcl $(MACRO_GDS)
	mkdir -p $(dir $@)
	rm -f $@
	LEF_GDS=$(MACRO_GDS) LEF_OUT=$@ magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/golrin_lef.tcl \
	    > $(BUILD)/lef/magic.log 2>&1 </dev/null || { tail -20 $(BUILD)/lef/magic.log; exit 1; }
	if grep -E "^Error|rror while|invalid command|not found|No port|No such|couldn.t" $(BUILD)/lef/magic.log; then rm -f $@; exit 1; fi
	test -s $@

# Datasheet curves from the stab and model benches at the four corners, the stab bench
# again in bypass, and the wake bench at tt, then its row table from the last make test.
# signoff sim exits 1 when a row misses, and the curves are still drawn.
DATASHEET_CORNERS := tt,slow_cold,slow_hot,fast_hot
DATASHEET_RUNS    := $(BUILD)/datasheet
DATASHEET_JOBS    := 3

datasheet: venv cosim gds
	-signoff sim signoff/golrin.toml stab model --corner $(DATASHEET_CORNERS) --samples 0 --out $(DATASHEET_RUNS)/ac -j $(DATASHEET_JOBS)
	-signoff sim signoff/golrin.toml stab --corner $(DATASHEET_CORNERS) --at gain=0 --out $(DATASHEET_RUNS)/bypass -j $(DATASHEET_JOBS)
	-signoff sim signoff/golrin.toml wake --corner tt --at fc_code=3 --out $(DATASHEET_RUNS)/wake -j $(DATASHEET_JOBS)
	python3 doc/datasheet.py curves $(DATASHEET_RUNS) doc

datasheet-table: macro
	python3 doc/datasheet.py table $(BUILD)/signoff/golrin/spec/values.csv \
	    $(BUILD)/signoff/golrin_macro/spec/values.csv $(BUILD)/signoff/golrin_analog/spec/values.csv \
	    $(BUILD)/signoff/golrin_core/spec/values.csv doc/datasheet_rows.rst
	python3 doc/datasheet.py pins $(MACRO_LEF) doc/datasheet_pins.rst

# Bypass topologies at tt and slow_hot on the schematic: the built path from Q1's base
# against a switched attenuator ahead of C1. signoff sim exits 1 when a row misses.
bypass-sweep: venv gds
	-signoff sim sweep/bypass_sweep.toml bypass_path attenuator --corner tt,slow_hot --schematic \
	    --samples 0 --out $(BUILD)/sweep -j 4
