BUILD    := build
RTL      := $(sort $(wildcard rtl/*.sv))
COSIM_SV := rtl/cosim/hubrotor_logic_cosim.sv

VERILATOR ?= verilator
IVERILOG  ?= iverilog
VVP       ?= vvp
NGSPICE   ?= ngspice

.PHONY: all build cosim lint reset-test logic-test test check loop clean

all: build

build: cosim model

# COSIM LIBRARY
# vlnggen names the library after the first .v source on its command line and ignores
# .sv names, so the wrapper is linked in as a .v file. It goes first so that its
# timescale covers every module.
# The stock verilator_shim.cpp tests output bits with (1 << i), which is wrong above bit 30
# of the 39-bit dout. A copy with 1ULL is made in the build folder and put ahead on
# vlnggen's sourcepath through a local .spiceinit. The installed ngspice is left untouched.
NGSPICE_SRC ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts/src)
COSIM_DIR   := $(CURDIR)/$(BUILD)/cosim

cosim: $(BUILD)/cosim/hubrotor_logic_cosim.so

$(BUILD)/cosim/hubrotor_logic_cosim.so: $(COSIM_SV) $(RTL)
	rm -rf $(COSIM_DIR) && mkdir -p $(COSIM_DIR)/shim $(COSIM_DIR)/home
	test -f $(NGSPICE_SRC)/verilator_shim.cpp
	sed 's/(1 << /(1ULL << /g' $(NGSPICE_SRC)/verilator_shim.cpp > $(COSIM_DIR)/shim/verilator_shim.cpp
	ln -s $(NGSPICE_SRC)/verilator_main.cpp $(NGSPICE_SRC)/ngspice $(COSIM_DIR)/shim/
	echo 'set sourcepath = ( $(COSIM_DIR)/shim $$sourcepath )' > $(COSIM_DIR)/.spiceinit
	ln -s $(CURDIR)/$(COSIM_SV) $(COSIM_DIR)/hubrotor_logic_cosim.v
	cd $(COSIM_DIR) && HOME=$(COSIM_DIR)/home $(NGSPICE) vlnggen -- \
		--top-module hubrotor_logic_cosim -Wall --build-jobs 2 \
		hubrotor_logic_cosim.v $(addprefix $(CURDIR)/,$(RTL)) > vlnggen.log 2>&1
	grep -q 'I$(COSIM_DIR)/shim' $(COSIM_DIR)/vlnggen.log || (cat $(COSIM_DIR)/vlnggen.log; exit 1)
	test -f $@ || (cat $(COSIM_DIR)/vlnggen.log; exit 1)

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
	rm -rf $(BUILD)/cosim $(BUILD)/logic $(BUILD)/model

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

$(BUILD)/model/dco.osdi: model/dco.va
	mkdir -p $(BUILD)/model
	$(OPENVAF) $< -o $@

$(BUILD)/model/%_cosim.so: model/cosim/%_cosim.v model/%.v model/cosim/cosim.map
	rm -rf $(MODEL_DIR)/$*_cosim_obj_dir && mkdir -p $(MODEL_DIR)/home
	cd $(MODEL_DIR) && HOME=$(MODEL_DIR)/home $(NGSPICE) vlnggen -- -Wall \
		$(CURDIR)/model/cosim/$*_cosim.v $(CURDIR)/model/$*.v > $*_vlnggen.log 2>&1
	cd $(MODEL_DIR)/$*_cosim_obj_dir && g++ -shared verilator_shim.o verilated.o verilated_threads.o \
		Vlng__ALL.a -pthread -Wl,--version-script=$(CURDIR)/model/cosim/cosim.map -o $(MODEL_DIR)/$*_cosim.so \
		|| (cat $(MODEL_DIR)/$*_vlnggen.log; exit 1)
