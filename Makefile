# nova-strobe: tools, tables, benches and sign-off
SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= tt
MODE ?= fallback
BUILD := build
# The model and logic benches call the model and the Verilated logic, which are built first.
BENCH_PROGRAMS := tools model model-rtl logic-bench

# Every tools/*.cpp but the command's own main is a library source, and every
# tests/tools/test_*.cpp is a unit-test program of its own. Each source is compiled once into
# build/obj, and the programs are linked from the objects.
JOBS ?= $(shell nproc)
OBJ := $(BUILD)/obj
DEPFLAGS = -MMD -MP
TOOL_SOURCES := $(filter-out tools/measure.cpp,$(wildcard tools/*.cpp))
TOOL_OBJECTS := $(patsubst %.cpp,$(OBJ)/%.o,$(TOOL_SOURCES))
TOOL_TESTS := $(patsubst tests/tools/%.cpp,$(BUILD)/tests/%,$(wildcard tests/tools/test_*.cpp))

.PHONY: all tools test test-build test-checks test-tools test-wires test-parallel test-window tables loop loop-bringup power bench-noise bench-model bench-loop bench-logic bench-pullin signoff pending plots datasheet-tables flow plots-flow clean

all: tools

# Objects are kept after the programs are linked
.SECONDARY:

# OBJECTS
$(OBJ)/tools/%.o: tools/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Itools -c -o $@ $<

$(OBJ)/tests/tools/%.o: tests/tools/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Itools -Itests/tools -c -o $@ $<

$(OBJ)/model/%.o: model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Imodel -c -o $@ $<

$(OBJ)/tests/model/%.o: tests/model/%.cpp
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) $(DEPFLAGS) -Imodel -Itests/model -c -o $@ $<

-include $(wildcard $(OBJ)/*/*.d $(OBJ)/*/*/*.d)

# MEASUREMENT TOOLS
tools: $(BUILD)/tools/measure

$(BUILD)/tools/measure: $(OBJ)/tools/measure.o $(TOOL_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/tests/test_%: $(OBJ)/tests/tools/test_%.o $(TOOL_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-tools: $(TOOL_TESTS) $(BUILD)/tools/measure $(BUILD)/spice/.spiceinit
	# the unit programs write their scratch files where they start
	rm -rf $(BUILD)/scratch && mkdir -p $(BUILD)/scratch
	for program in $(TOOL_TESTS); do (cd $(BUILD)/scratch && $(CURDIR)/$$program) || exit 1; done
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/spice tests/tools/run_cli_tests.sh

# The wire scale must reach every deck, whichever way a bench writes it
test-wires: $(BUILD)/tools/measure
	tests/bench/run_wire_tests.sh

# Parts of a bench that run at once
test-parallel: $(BUILD)/tools/measure
	tests/bench/run_parallel_tests.sh

# Control window values at the corner's supply
test-window:
	tests/bench/run_window_tests.sh

$(BUILD)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
	    "osdi $$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $@

# CONTROL LOGIC: make rtl runs lint, synthesis, the reset test and the directed sequences
RTL_LIST := rtl/strobe_ctrl.f
RTL_SOURCES := $(shell cat $(RTL_LIST))
RTL_BUILD := $(BUILD)/rtl
IVERILOG_FLAGS := -g2012 -Wall -Wno-timescale

.PHONY: rtl rtl-lint rtl-synth rtl-reset rtl-sequence

rtl: rtl-lint rtl-synth rtl-reset rtl-sequence

rtl-lint: $(RTL_SOURCES)
	@command -v verilator >/dev/null || { echo "rtl-lint FAIL: verilator not found"; exit 1; }
	verilator --lint-only -Wall --top-module strobe_ctrl -f $(RTL_LIST)
	@echo "rtl-lint PASS"

rtl-synth: $(RTL_SOURCES) tests/rtl/synth.ys
	@command -v yosys >/dev/null || { echo "rtl-synth FAIL: yosys not found"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	@rm -f $(RTL_BUILD)/cells.txt
	yosys -q -l $(RTL_BUILD)/synth.log -s tests/rtl/synth.ys
	@if grep -qiE 'latch inferred|logic loop' $(RTL_BUILD)/synth.log; then \
	    echo "rtl-synth FAIL: latch or loop in $(RTL_BUILD)/synth.log"; exit 1; fi
	@cells=$$(awk '$$2 == "cells" { print $$1; exit }' $(RTL_BUILD)/cells.txt 2>/dev/null); \
	    [ -n "$$cells" ] || { echo "rtl-synth FAIL: no cell count in $(RTL_BUILD)/cells.txt"; exit 1; }; \
	    echo "rtl-synth PASS: $$cells generic cells, no latch"

rtl-reset: $(RTL_SOURCES) tests/rtl/reset_test.sv
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "rtl-reset FAIL: iverilog not found"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(RTL_BUILD)/reset_test -c $(RTL_LIST) tests/rtl/reset_test.sv
	vvp -n $(RTL_BUILD)/reset_test > $(RTL_BUILD)/reset_test.log; status=$$?; cat $(RTL_BUILD)/reset_test.log; \
	    [ $$status -eq 0 ] && grep -q '^RESET TEST PASS' $(RTL_BUILD)/reset_test.log \
	    || { echo "rtl-reset FAIL: no pass verdict"; exit 1; }

rtl-sequence: $(RTL_SOURCES) tests/rtl/sequence_test.sv tests/rtl/divider_standin.sv
	@command -v iverilog >/dev/null && command -v vvp >/dev/null || { echo "rtl-sequence FAIL: iverilog not found"; exit 1; }
	@mkdir -p $(RTL_BUILD)
	iverilog $(IVERILOG_FLAGS) -o $(RTL_BUILD)/sequence_test -c $(RTL_LIST) tests/rtl/divider_standin.sv tests/rtl/sequence_test.sv
	vvp -n $(RTL_BUILD)/sequence_test > $(RTL_BUILD)/sequence_test.log; status=$$?; cat $(RTL_BUILD)/sequence_test.log; \
	    [ $$status -eq 0 ] && grep -q '^SEQUENCE TEST PASS' $(RTL_BUILD)/sequence_test.log \
	    || { echo "rtl-sequence FAIL: no pass verdict"; exit 1; }

# LOOP MODEL
# The model builds without the logic. make model-rtl Verilates rtl/strobe_ctrl.sv into a second
# binary, which is the one that runs power-good to lock.
MODEL_SOURCES := $(filter-out model/main.cpp model/rtl_controller.cpp model/rtl_absent.cpp,$(wildcard model/*.cpp))
MODEL_OBJECTS := $(patsubst %.cpp,$(OBJ)/%.o,$(MODEL_SOURCES))
MODEL_HEADERS := $(wildcard model/*.hpp)
MODEL_TESTS := $(patsubst tests/model/%.cpp,$(BUILD)/tests/model/%,$(wildcard tests/model/test_*.cpp))
VERILATOR ?= verilator
VERILATOR_BUILD = $(VERILATOR) --cc --exe --build -j $(JOBS) --no-timing -Wno-fatal -Irtl --top-module strobe_ctrl \
    -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model"

.PHONY: model model-rtl test-model test-model-rtl

model: $(BUILD)/model/strobe_model

$(BUILD)/model/strobe_model: $(OBJ)/model/main.o $(OBJ)/model/rtl_absent.o $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

$(BUILD)/tests/model/test_%: $(OBJ)/tests/model/test_%.o $(OBJ)/model/rtl_absent.o $(MODEL_OBJECTS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $^

test-model: $(MODEL_TESTS) $(BUILD)/model/strobe_model
	@mkdir -p $(BUILD)/tests/model/scratch
	$(BUILD)/tests/model/test_fit tests/cases $(BUILD)/tests/model/scratch
	$(BUILD)/tests/model/test_linear
	$(BUILD)/tests/model/test_noise tests/cases
	$(BUILD)/tests/model/test_simulator tests/cases
	tests/model/run_cli_tests.sh $(BUILD)/model/strobe_model tests/cases

# MODEL_RTL names the logic to Verilate. The wrapper's own test uses the stand-in in tests/model.
# The Verilated build compiles only the logic and its wrapper, and links the model's objects.
MODEL_RTL ?= $(RTL_SOURCES)
MODEL_RTL_DIR ?= $(BUILD)/model/rtl

model-rtl: $(MODEL_RTL_DIR)/strobe_model_rtl

$(MODEL_RTL_DIR)/strobe_model_rtl: $(MODEL_RTL) model/rtl_controller.cpp $(OBJ)/model/main.o $(MODEL_OBJECTS) $(MODEL_HEADERS)
	@for file in $(MODEL_RTL); do test -f $$file || { echo "model-rtl: $$file is missing, so there is no logic to Verilate" >&2; exit 1; }; done
	@command -v $(VERILATOR) >/dev/null || { echo "model-rtl: $(VERILATOR) is not installed" >&2; exit 1; }
	@mkdir -p $(MODEL_RTL_DIR)
	# Verilator's own make does not follow model/*.hpp, so the wrapper's object goes first
	rm -f $(MODEL_RTL_DIR)/rtl_controller.o
	$(VERILATOR_BUILD) -Mdir $(MODEL_RTL_DIR) -o strobe_model_rtl \
	    $(MODEL_RTL) $(CURDIR)/model/rtl_controller.cpp $(addprefix $(CURDIR)/,$(OBJ)/model/main.o $(MODEL_OBJECTS))

test-model-rtl:
	$(MAKE) model-rtl MODEL_RTL=tests/model/strobe_ctrl_stub.sv MODEL_RTL_DIR=$(BUILD)/model/stub
	tests/model/run_stub_test.sh $(BUILD)/model/stub/strobe_model_rtl tests/cases

# LOGIC BENCH
# The cases of bench/logic/cases.cpp close the loop around the model and the Verilated logic.
# LOGIC_RTL swaps the logic, as the bench's own test does with the stand-in.
LOGIC_RTL ?= $(RTL_SOURCES)
LOGIC_DIR ?= $(BUILD)/logic

.PHONY: logic logic-bench test-logic

logic-bench: $(LOGIC_DIR)/strobe_logic_bench

$(LOGIC_DIR)/strobe_logic_bench: $(LOGIC_RTL) bench/logic/cases.cpp model/rtl_controller.cpp $(MODEL_OBJECTS) $(MODEL_HEADERS)
	@command -v $(VERILATOR) >/dev/null || { echo "logic-bench: $(VERILATOR) is not installed" >&2; exit 1; }
	@mkdir -p $(LOGIC_DIR)
	rm -f $(LOGIC_DIR)/cases.o $(LOGIC_DIR)/rtl_controller.o
	$(VERILATOR_BUILD) -Mdir $(LOGIC_DIR) -o strobe_logic_bench \
	    $(LOGIC_RTL) $(addprefix $(CURDIR)/,bench/logic/cases.cpp model/rtl_controller.cpp $(MODEL_OBJECTS))

logic:
	bash bench/logic/run.sh

test-logic:
	$(MAKE) logic-bench LOGIC_RTL=tests/model/strobe_ctrl_stub.sv LOGIC_DIR=$(BUILD)/logic/stub
	tests/logic/run_bench_test.sh $(BUILD)/logic/stub/strobe_logic_bench tests/cases

# FITS AT EVERY CORNER: the model bench outside signoff, each corner's fit copied to tests/cases,
# where the logic bench reads it
FIT_CORNERS := tt ss ff

.PHONY: fits

fits: tools model model-rtl
	for corner in $(FIT_CORNERS); do \
	    CORNER=$$corner bash bench/model/run.sh || exit 1; \
	    { echo "# Generated by make fits from bench/model/run.sh at $$corner."; cat $(BUILD)/bench/model/$$corner/fit.txt; } \
	        > tests/cases/fit_$$corner.txt || exit 1; \
	done

# SIZING TABLES (committed; rerun after a model change)
tables:
	bash sizing/make_tables.sh

# BENCHES, ONE CORNER AT A TIME: make loop CORNER=ss, make loop MODE=full
loop: tools model
	CORNER=$(CORNER) bash bench/loop/run.sh $(MODE)

loop-bringup: tools
	for step in 1 2 3; do CORNER=$(CORNER) bash bench/loop/run.sh bringup $$step || exit 1; \
	    rm -rf build/bench/loop-bringup$$step; cp -r build/bench/loop/$(CORNER) build/bench/loop-bringup$$step; done

# The noise bench runs the model's analysis on the committed fit of the corner
bench-noise: tools model
	CORNER=$(CORNER) bash bench/noise/run.sh

bench-model: tools model model-rtl
	CORNER=$(CORNER) bash bench/model/run.sh

bench-loop: tools model
	CORNER=$(CORNER) bash bench/loop/run.sh $(MODE)

bench-logic: logic-bench
	bash bench/logic/run.sh

# The divider bench prints the band that the logic picks in the model beside its own
bench-divider: tools model-rtl
	CORNER=$(CORNER) bash bench/divider/run.sh

# The detector's pull-in cases compare the transistors with the model's detector
bench-pullin: tools model
	CORNER=$(CORNER) bash bench/pfd/run.sh pullin

bench-%: tools
	CORNER=$(CORNER) bash bench/$*/run.sh

# POWER PER CHANNEL AT TT (outside CI)
# The loop bench's ten transistor cycles at every channel, three channels at once and one deck at
# a time within each, then the table. A run's log and exit status stay in build/power/, and its
# decks in build/bench/loop/tt-chK.
POWER_CHANNELS := 0 1 2 3
POWER_RUNS := $(foreach channel,$(POWER_CHANNELS),$(BUILD)/power/ch$(channel).status)

.PHONY: power-runs

power: tools
	rm -rf $(BUILD)/power
	$(MAKE) -j3 power-runs
	bash doc/tables/make_power_table.sh

power-runs: $(POWER_RUNS)

$(BUILD)/power/ch%.status:
	@mkdir -p $(@D)
	status=0; CORNER=tt CHANNEL=$* RUN_TAG=ch$* BENCH_PARTS=1 bash bench/loop/run.sh power >$(BUILD)/power/ch$*.log 2>&1 \
	    || status=$$?; echo $$status >$@

# CROSSINGS (outside CI)
# Each block's shortest bench at every crossing of bench/crossings.txt, two runs at a time, the gate
# last because it is the longest. A run's log and exit status stay in build/crossings/BENCH/.
CROSSINGS := $(shell awk '!/^\#/ && NF { print $$1 }' bench/crossings.txt)
CROSSING_BENCHES := ring bias pfd filter ldo tspc pump ilfd gate
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach crossing,$(CROSSINGS),$(BUILD)/crossings/$(bench)/$(crossing).status))

.PHONY: crossings crossing-runs wires

crossings: tools
	rm -rf $(BUILD)/crossings
	$(MAKE) -j2 crossing-runs
	bash doc/tables/make_crossing_table.sh

crossing-runs: $(CROSSING_RUNS)

$(BUILD)/crossings/%.status:
	@mkdir -p $(@D)
	status=0; CORNER=$(*F) WSCALE=1 bash bench/$(*D)/run.sh >$(BUILD)/crossings/$*.log 2>&1 || status=$$?; echo $$status >$@

# DOUBLED WIRE LOADS (outside CI)
# signoff whole at wscale 2 beside the last run at wscale 1 (make test or make signoff), then the
# table of margins at both. A failing verdict at wscale 2 still gets its table, then fails here.
wires: $(BENCH_PROGRAMS)
	status=0; signoff run signoff/nova_strobe.toml -D wscale=2 --out $(BUILD)/signoff/nova_strobe-w2 || status=$$?; \
	    bash doc/tables/make_wire_table.sh && exit $$status

# SIGN-OFF
signoff: $(BENCH_PROGRAMS)
	signoff run signoff/nova_strobe.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

plots: tools
	bash doc/plots/make_plots.sh

# DATASHEET TABLES from the last signoff run (make test or make signoff); RUN names it in the tables
RUN ?= the last signoff run
datasheet-tables:
	python3 doc/tables/make_rows_table.py $(BUILD)/signoff/nova_strobe doc/tables/rows.rst "$(RUN)"
	bash doc/tables/make_startup_table.sh $(BUILD)/signoff/nova_strobe doc/tables/startup.rst "$(RUN)"

# OPENROAD FLOW OF THE CONTROL LOGIC
# make flow runs the stock ASAP7 flow into build/flow and times it at slow and fast, and
# make plots-flow draws the routed layout from that run.
flow:
	bash flow/run.sh

plots-flow:
	$${PYTHON_EXE:-python3} flow/plot_layout.py

# The test command of the README and of CI: everything built and every own test run side by side,
# then the pending list, then signoff whole, whose last line is the verdict
test:
	$(MAKE) -j$(JOBS) --output-sync=target test-build
	$(MAKE) -j$(JOBS) --output-sync=target test-checks
	@echo "signoff/pending:"; cat signoff/pending; echo
	signoff run signoff/nova_strobe.toml

test-build: $(BENCH_PROGRAMS) $(TOOL_TESTS) $(MODEL_TESTS) $(BUILD)/spice/.spiceinit

test-checks: test-tools test-wires test-parallel test-window test-model test-logic rtl

clean:
	rm -rf $(BUILD)
