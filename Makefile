BUILD    := build
RTL      := $(sort $(wildcard rtl/*.sv))
COSIM_SV := rtl/cosim/hubrotor_logic_cosim.sv

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice

.PHONY: all build cosim logic-bench lint reset-test logic-test test check loop clean

all: build

build: cosim logic-bench model

# COSIM LIBRARY
# vlnggen names the library after the first .v source on its command line and ignores
# .sv names, so the wrapper is linked in as a .v file. It goes first so that its
# timescale covers every module.
# The stock verilator_shim.cpp tests output bits with (1 << i), which is wrong above bit 30
# of the 39-bit dout. A copy with 1ULL is placed in vlnggen's working folder, which comes
# first on its default sourcepath. A sourcepath set in .spiceinit is not used, because
# ngspice lowercases that line and a path with capitals is then lost silently.
# The library is built in a scratch folder and renamed into place only after the checks,
# so a failed build never leaves a library behind and a reader never sees half a file.
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
COSIM_DIR   := $(CURDIR)/$(BUILD)/cosim
COSIM_WORK  := $(COSIM_DIR)/work

cosim: $(BUILD)/cosim/hubrotor_logic_cosim.so

$(BUILD)/cosim/hubrotor_logic_cosim.so: $(COSIM_SV) $(RTL)
	rm -rf $(COSIM_WORK) && mkdir -p $(COSIM_WORK)/home
	test -f $(NGSPICE_SRC)/verilator_shim.cpp
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_WORK)/verilator_shim.cpp
	grep -q '(1ULL << ' $(COSIM_WORK)/verilator_shim.cpp
	! grep -q '(1 << ' $(COSIM_WORK)/verilator_shim.cpp
	ln -s $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice $(COSIM_WORK)/
	ln -s $(CURDIR)/$(COSIM_SV) $(COSIM_WORK)/hubrotor_logic_cosim.v
	cd $(COSIM_WORK) && HOME=$(COSIM_WORK)/home $(NGSPICE) vlnggen -- \
		--top-module hubrotor_logic_cosim -Wall --build-jobs 2 \
		hubrotor_logic_cosim.v $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1 \
		|| (cat $(COSIM_WORK)/vlnggen.log; exit 1)
	grep -q -- '-o verilator_shim.o \.\./verilator_shim.cpp' $(COSIM_WORK)/vlnggen.log \
		|| (cat $(COSIM_WORK)/vlnggen.log; echo "vlnggen did not compile the patched shim"; exit 1)
	test -f $(COSIM_WORK)/hubrotor_logic_cosim.so || (cat $(COSIM_WORK)/vlnggen.log; exit 1)
	cp $(COSIM_WORK)/hubrotor_logic_cosim.so $@.partial
	mv -f $@.partial $@

# LOGIC BENCH
# Verilator bench that closes the loop around behavioural DCO, mux, divider and detector models.
# --public-flat-rw lets the bench read the sequencer state to reset the logic in each state.
LOGIC_BENCH_DIR := $(BUILD)/logic_bench
LOGIC_BENCH_SRC := tests/verilator/logic_bench.cpp

logic-bench: $(LOGIC_BENCH_DIR)/hubrotor_logic_bench

$(LOGIC_BENCH_DIR)/hubrotor_logic_bench: $(LOGIC_BENCH_SRC) $(RTL)
	rm -rf $(LOGIC_BENCH_DIR) && mkdir -p $(BUILD)
	$(VERILATOR) --cc --exe --build -j 2 --top-module hubrotor_logic --public-flat-rw \
		-Mdir $(LOGIC_BENCH_DIR) -o hubrotor_logic_bench -CFLAGS -O2 $(LOGIC_BENCH_SRC) $(RTL) \
		> $(BUILD)/logic_bench.log 2>&1 || (cat $(BUILD)/logic_bench.log; exit 1)

# LINT
lint:
	$(VERILATOR) --lint-only -Wall --top-module hubrotor_logic $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module hubrotor_logic_cosim $(COSIM_SV) $(RTL)

# LOGIC TESTS
reset-test: $(BUILD)/logic/reset_tb.vvp
	$(VVP) -n $<

logic-test: $(BUILD)/logic/logic_tb.vvp
	$(VVP) -n $<

$(BUILD)/logic/%.vvp: tests/logic/%.sv $(RTL)
	mkdir -p $(BUILD)/logic
	$(IVERILOG) -g2012 -Wall -Wno-sensitivity-entire-vector -Wno-timescale -o $@ -s $* $< $(RTL)

clean:
	rm -rf $(BUILD)/cosim $(BUILD)/logic $(BUILD)/logic_bench $(BUILD)/model

# PROJECT TESTS AND SIGN-OFF
SIGNOFF ?= signoff
PYTHON  ?= python3

test: build
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory reset-test logic-test

check: test
	@echo "== pending (signoff/pending)"
	@cat signoff/pending
	$(SIGNOFF) run signoff/hubrotor.toml

loop: build
	$(SIGNOFF) sim signoff/hubrotor.toml loop --corner tt

# BEHAVIOURAL MODEL
# ngspice opens every d_cosim library with RTLD_GLOBAL and vlnggen calls every Verilated class Vlng,
# so a library that exports its symbols takes over the code of the next one. The model's libraries
# are relinked to export Cosim_setup alone.
OPENVAF      ?= openvaf
MODEL_DIR    := $(CURDIR)/$(BUILD)/model
MODEL_BLOCKS := phase_mux div16 moncount

.PHONY: model

model: $(BUILD)/model/dco.osdi $(MODEL_BLOCKS:%=$(BUILD)/model/%_cosim.so)

# Each product is made under a temporary name and renamed, so a running bench never loads half a file.
$(BUILD)/model/dco.osdi: model/dco.va
	mkdir -p $(BUILD)/model
	$(OPENVAF) $< -o $@.tmp
	mv -f $@.tmp $@

$(BUILD)/model/%_cosim.so: model/cosim/%_cosim.v model/%.v model/cosim/cosim.map
	rm -rf $(MODEL_DIR)/$*_cosim_obj_dir && mkdir -p $(MODEL_DIR)/home
	cd $(MODEL_DIR) && HOME=$(MODEL_DIR)/home $(NGSPICE) vlnggen -- -Wall \
		$(CURDIR)/model/cosim/$*_cosim.v $(CURDIR)/model/$*.v > $*_vlnggen.log 2>&1
	cd $(MODEL_DIR)/$*_cosim_obj_dir && g++ -shared verilator_shim.o verilated.o verilated_threads.o \
		Vlng__ALL.a -pthread -Wl,--version-script=$(CURDIR)/model/cosim/cosim.map -o $(MODEL_DIR)/$*_cosim.so.tmp \
		|| (cat $(MODEL_DIR)/$*_vlnggen.log; exit 1)
	mv -f $(MODEL_DIR)/$*_cosim.so.tmp $(MODEL_DIR)/$*_cosim.so
