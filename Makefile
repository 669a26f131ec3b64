# nova-strobe: tools, tables, benches and sign-off
SHELL := /bin/bash
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CORNER ?= tt
MODE ?= fallback
BUILD := build

# Every tools/*.cpp but the command's own main is a library source, and every
# tests/tools/test_*.cpp is a unit-test program of its own.
TOOL_SOURCES := $(filter-out tools/measure.cpp,$(wildcard tools/*.cpp))
TOOL_HEADERS := $(wildcard tools/*.hpp)
TOOL_TESTS := $(patsubst tests/tools/%.cpp,$(BUILD)/tests/%,$(wildcard tests/tools/test_*.cpp))

.PHONY: all tools test test-tools tables loop loop-bringup bench-% signoff pending plots clean

all: tools

# MEASUREMENT TOOLS
tools: $(BUILD)/tools/measure

$(BUILD)/tools/measure: tools/measure.cpp $(TOOL_SOURCES) $(TOOL_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -o $@ tools/measure.cpp $(TOOL_SOURCES)

$(BUILD)/tests/test_%: tests/tools/test_%.cpp $(TOOL_SOURCES) $(TOOL_HEADERS) $(wildcard tests/tools/*.hpp)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Itools -o $@ $< $(TOOL_SOURCES)

test-tools: $(TOOL_TESTS) $(BUILD)/tools/measure $(BUILD)/spice/.spiceinit
	@mkdir -p $(BUILD)/tests/unit
	for program in $(TOOL_TESTS); do $$program $(BUILD)/tests/unit || exit 1; done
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
