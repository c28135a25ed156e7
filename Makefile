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

# LOOP MODEL AND THE VERILATED LOGIC
LOGIC_SOURCES   := $(wildcard rtl/*.sv)
VERILATOR       ?= verilator
VERILATED       := build/verilated
VERILATOR_ROOT  ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT 2>/dev/null)
LOOP_HEADERS    := $(wildcard model/loop/*.hpp) $(HEADERS)
LOOP_OBJECTS    := build/loop/loop.o build/loop/parameters.o
LOGIC_LIBRARIES := $(VERILATED)/libVchequad_ctrl.a $(VERILATED)/libverilated.a
MODEL_BIN       := $(if $(wildcard rtl/chequad_ctrl.sv),build/bin/loop_model)
LOGIC_BENCH     := $(if $(wildcard rtl/chequad_ctrl.sv),build/bin/logic_bench)

.PHONY: all build test unit signoff loop bench cases lint synth reset band_search sequence logic clean

all: build

build: $(MEASURE_BINS) $(TEST_BINS) $(MODEL_BIN) $(LOGIC_BENCH)

build/bin/%: model/measure/%.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

$(filter-out build/tests/loop_%,$(TEST_BINS)): build/tests/%: model/tests/%.cpp $(HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $<

build/loop/%.o: model/loop/%.cpp $(LOOP_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -c -o $@ $<

$(filter build/tests/loop_%,$(TEST_BINS)): build/tests/%: model/tests/%.cpp $(LOOP_OBJECTS) $(LOOP_HEADERS)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(LOOP_OBJECTS)

# The logic is Verilated with the same compiler flags as the model and no host tuning.
$(LOGIC_LIBRARIES) &: $(LOGIC_SOURCES)
	@test -f rtl/chequad_ctrl.sv || { echo "rtl/chequad_ctrl.sv is missing"; exit 1; }
	$(VERILATOR) --cc --build -Wno-fatal --top-module chequad_ctrl --Mdir $(VERILATED) -CFLAGS "-std=c++17 -O2" $(LOGIC_SOURCES)

build/loop/verilated_logic.o: model/loop/verilated_logic.cpp $(LOOP_HEADERS) $(LOGIC_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -Wno-unused-parameter -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATED) -c -o $@ $<

build/bin/loop_model: model/loop/loop_model.cpp $(LOOP_OBJECTS) build/loop/verilated_logic.o $(LOGIC_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(LOOP_OBJECTS) build/loop/verilated_logic.o $(LOGIC_LIBRARIES) -pthread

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

# LOGIC BENCH
build/bin/logic_bench: tb/logic_bench.cpp $(LOOP_HEADERS) $(LOOP_OBJECTS) build/loop/verilated_logic.o $(LOGIC_LIBRARIES)
	@mkdir -p $(@D)
	$(CXX) $(CXXFLAGS) -o $@ $< $(LOOP_OBJECTS) build/loop/verilated_logic.o $(LOGIC_LIBRARIES) -pthread

logic: build/bin/logic_bench
	build/bin/logic_bench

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

clean:
	rm -rf build
