CXX      ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Werror
CONFIG   := signoff/chequad.toml
CORNER   ?= tt
BENCH    ?= ring

MEASURE_SOURCES := $(wildcard model/measure/*_figures.cpp)
MEASURE_BINS    := $(patsubst model/measure/%.cpp,build/bin/%,$(MEASURE_SOURCES))
TEST_SOURCES    := $(wildcard model/tests/*_test.cpp)
TEST_BINS       := $(patsubst model/tests/%.cpp,build/tests/%,$(TEST_SOURCES))
HEADERS         := $(wildcard model/measure/*.hpp model/tests/*.hpp)

.PHONY: all build test unit signoff loop bench lint synth reset band_search sequence plots clean

all: build

build: $(MEASURE_BINS) $(TEST_BINS)

build/bin/%: model/measure/%.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

build/tests/%: model/tests/%.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# UNIT TESTS
unit: $(TEST_BINS)
	@passed=0; failed=0; \
	for test in $(TEST_BINS); do \
	    if $$test > $$test.log 2>&1; then status=ok; else status=failed; fi; cat $$test.log; \
	    counts=$$(sed -n 's/^[a-z_]*: \([0-9][0-9]*\) passed, \([0-9][0-9]*\) failed$$/\1 \2/p' $$test.log | tail -n 1); \
	    if [ -z "$$counts" ] || [ $$status = failed ]; then failed=$$((failed + 1)); echo "$$test: no clean summary"; \
	    else set -- $$counts; passed=$$((passed + $$1)); failed=$$((failed + $$2)); fi; \
	done; \
	echo "unit: $$passed passed, $$failed failed"; test $$failed -eq 0

# WHOLE SIGN-OFF, every configuration
test: build unit signoff

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# TYPICAL CLOSED LOOP
loop: build
	signoff sim $(CONFIG) loop --corner tt

# ONE BENCH AT ONE CORNER
bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# CONTROL LOGIC
RTL_TOP     := chequad_ctrl
RTL_SOURCES := $(wildcard rtl/*.sv)
LIBERTY     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
SYNTH_DIR   := build/synth
IVERILOG    := /usr/local/bin/iverilog
VVP         := /usr/local/bin/vvp

lint:
	verilator --lint-only -Wall --top-module $(RTL_TOP) $(RTL_SOURCES)

# Yosys stops on any latch, before or after mapping, and on any cell left unmapped.
synth:
	@mkdir -p $(SYNTH_DIR)
	@test -f $(LIBERTY) || { echo "synth: $(LIBERTY) is missing"; exit 1; }
	TMPDIR=/tmp yosys -q -l $(SYNTH_DIR)/yosys.log -p " \
	    read_liberty -lib $(LIBERTY); \
	    read_slang $(RTL_SOURCES) --top $(RTL_TOP); \
	    synth -top $(RTL_TOP) -flatten; \
	    select -assert-none t:\$$dlatch t:\$$adlatch t:\$$dlatchsr t:\$$_DLATCH* t:\$$_DLATCHSR*; \
	    dfflibmap -liberty $(LIBERTY); \
	    abc -liberty $(LIBERTY); \
	    opt_clean; \
	    check -assert; \
	    select -assert-none t:\$$*; \
	    select -assert-none t:sky130_fd_sc_hd__dlx* t:sky130_fd_sc_hd__dlr* t:*inputisolatch*; \
	    tee -q -o $(SYNTH_DIR)/stat.txt stat -liberty $(LIBERTY); \
	    write_verilog -noattr $(SYNTH_DIR)/$(RTL_TOP).v"
	@awk '$$NF == "cells" { print "cells = " $$1; found = 1 } END { exit !found }' $(SYNTH_DIR)/stat.txt

reset:
	bash tb/reset.sh

band_search:
	@mkdir -p build/band_search
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/band_search/band_search_tb.vvp \
	    -s band_search_tb $(RTL_SOURCES) tb/band_search_tb.sv
	$(VVP) -n build/band_search/band_search_tb.vvp > build/band_search/run.log
	@grep -E '^(pass|FAIL|band_search_)' build/band_search/run.log
	@grep -q '^band_search_failures = 0$$' build/band_search/run.log

sequence:
	@mkdir -p build/sequence
	$(IVERILOG) -g2012 -Wall -Wno-timescale -o build/sequence/sequence_tb.vvp \
	    -s sequence_tb $(RTL_SOURCES) tb/sequence_tb.sv
	$(VVP) -n build/sequence/sequence_tb.vvp > build/sequence/run.log
	@grep -E '^(pass|FAIL|sequence_)' build/sequence/run.log
	@grep -q '^sequence_failures = 0$$' build/sequence/run.log

# PLOTS
# Redrawn from the run folders of the last whole sign-off run (or PLOT_RUNS=... of a signoff sim).
PYTHON    ?= python3
PLOT_RUNS ?= build/signoff/chequad/spec
plots:
	@$(PYTHON) -c 'import matplotlib, numpy' 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib numpy
	$(PYTHON) doc/plots/plot.py tuning $(PLOT_RUNS)/ring/tt doc/tuning_tt.png "Ring tuning at tt (schematic, ring bench)"
	$(PYTHON) doc/plots/plot.py lock $(PLOT_RUNS)/loop/tt doc/lock_tt.png "Lock at tt, 625 MHz (schematic, whole transistor loop)"

clean:
	rm -rf build
