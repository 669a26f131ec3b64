# nova-strobe: tools, tables, benches and sign-off
SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= tt
MODE ?= fallback
BUILD := build

TOOL_SOURCES := tools/raw_file.cpp tools/waveform.cpp
TOOL_HEADERS := tools/raw_file.hpp tools/waveform.hpp

.PHONY: all tools test test-tools tables loop loop-bringup bench-% signoff pending plots clean

all: tools

# MEASUREMENT TOOLS
tools: $(BUILD)/tools/measure

$(BUILD)/tools/measure: tools/measure.cpp $(TOOL_SOURCES) $(TOOL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -o $@ tools/measure.cpp $(TOOL_SOURCES)

$(BUILD)/tests/test_measure: tests/tools/test_measure.cpp $(TOOL_SOURCES) $(TOOL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -o $@ tests/tools/test_measure.cpp $(TOOL_SOURCES)

test-tools: $(BUILD)/tests/test_measure $(BUILD)/tools/measure $(BUILD)/spice/.spiceinit
	@mkdir -p $(BUILD)/tests/unit
	$(BUILD)/tests/test_measure $(BUILD)/tests/unit
	SPICE_USERINIT_DIR=$(CURDIR)/$(BUILD)/spice tests/tools/run_cli_tests.sh

$(BUILD)/spice/.spiceinit:
	@mkdir -p $(@D)
	printf '%s\n' "set num_threads=1" "set ng_nomodcheck" "set norefvalue" "set numdgt=10" \
	    "osdi $$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi" > $@

# SIZING TABLES (committed; rerun after a model change)
tables:
	bash sizing/make_tables.sh

# BENCHES, ONE CORNER AT A TIME: make loop CORNER=ss, make loop MODE=full
loop: tools
	CORNER=$(CORNER) bash bench/loop/run.sh $(MODE)

loop-bringup: tools
	for step in 1 2 3; do CORNER=$(CORNER) bash bench/loop/run.sh bringup $$step || exit 1; \
	    rm -rf build/bench/loop-bringup$$step; cp -r build/bench/loop/$(CORNER) build/bench/loop-bringup$$step; done

bench-%: tools
	CORNER=$(CORNER) bash bench/$*/run.sh

# SIGN-OFF
signoff: tools
	signoff run signoff/nova_strobe.toml

pending:
	@echo "signoff/pending:"; cat signoff/pending

plots: tools
	bash doc/plots/make_plots.sh

# The test command of the README and of CI: the pending list, then signoff whole, whose last
# line is the verdict
test: tools test-tools
	@echo "signoff/pending:"; cat signoff/pending; echo
	signoff run signoff/nova_strobe.toml

clean:
	rm -rf $(BUILD)
