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

# WIRE-LOAD STUDY AND CORNER CROSSINGS (outside CI; run with make -j8)
# Each bench and corner runs once in an output folder of its own, through signoff sim with --at. A bench that
# fails there is a result of the study, not a stop: the reports read every figure and name a missing one, and a
# run that left no spec/values.csv fails the report. The CPU seconds of each run (signoff and its children) go
# beside it in cpu.txt.
CONFIG    := signoff/hubrotor.toml
CORNERS   := tt ss ff
STUDY_DIR := $(BUILD)/study
# nominal figures: the spec/values.csv that signoff run leaves (made here when missing)
NOMINAL   ?= $(BUILD)/signoff/hubrotor

# every transistor bench that a row reads, longest first; the model bench fits its blocks at wfac = 2 itself
WIRELOAD_BENCHES := loop loop_spread model dco mux mismatch bbpd moncount outbuf
WIRELOAD_RUNS    := $(foreach b,$(WIRELOAD_BENCHES),$(foreach c,ff ss tt,$(STUDY_DIR)/wireload/$(b)-$(c)/spec/values.csv))

# each block's shortest bench: dco (dco), mux (phase_mux, div16), bbpd, moncount, outbuf
CROSSING_BENCHES := dco mux bbpd moncount outbuf
CROSSING_slow_cold      := --corner ss --at temp=-20
CROSSING_slow_cold_high := --corner ss --at temp=-20 --at vdd=0.735
CROSSING_fast_hot_low   := --corner ff --at temp=100 --at vdd=0.665
CROSSING_ss_passives_low  := --corner ss --at cfac=0.8 --at rfac=0.8
CROSSING_ff_passives_high := --corner ff --at cfac=1.2 --at rfac=1.2
CROSSINGS    := slow_cold slow_cold_high fast_hot_low ss_passives_low ff_passives_high
CROSSING_RUNS := $(foreach x,$(CROSSINGS),$(foreach b,$(CROSSING_BENCHES),$(STUDY_DIR)/crossings/$(b)-$(x)/spec/values.csv))

.PHONY: wireload wireload-runs crossings crossing-runs

wireload-runs: $(WIRELOAD_RUNS)
crossing-runs: $(CROSSING_RUNS)

$(STUDY_DIR)/wireload/%/spec/values.csv: | build
	rm -rf $(STUDY_DIR)/wireload/$* && mkdir -p $(STUDY_DIR)/wireload
	-/usr/bin/time -f "%U %S" -o $(STUDY_DIR)/wireload/$*.cpu $(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) \
		--corner $(word 2,$(subst -, ,$*)) --at wfac=2 --out $(STUDY_DIR)/wireload/$* \
		> $(STUDY_DIR)/wireload/$*.log 2>&1
	mv $(STUDY_DIR)/wireload/$*.cpu $(STUDY_DIR)/wireload/$*/cpu.txt

$(STUDY_DIR)/crossings/%/spec/values.csv: | build
	rm -rf $(STUDY_DIR)/crossings/$* && mkdir -p $(STUDY_DIR)/crossings
	-/usr/bin/time -f "%U %S" -o $(STUDY_DIR)/crossings/$*.cpu $(SIGNOFF) sim $(CONFIG) $(word 1,$(subst -, ,$*)) \
		$(CROSSING_$(word 2,$(subst -, ,$*))) --out $(STUDY_DIR)/crossings/$* > $(STUDY_DIR)/crossings/$*.log 2>&1
	mv $(STUDY_DIR)/crossings/$*.cpu $(STUDY_DIR)/crossings/$*/cpu.txt

$(NOMINAL)/spec/values.csv:
	$(SIGNOFF) run $(CONFIG)

wireload: wireload-runs $(NOMINAL)/spec/values.csv
	$(PYTHON) -m hubrotor.study wireload --config $(CONFIG) --nominal $(NOMINAL) \
		--runs $(STUDY_DIR)/wireload --causes doc/study_causes.toml --out doc/wire_load.md

crossings: crossing-runs
	$(PYTHON) -m hubrotor.study crossings --config $(CONFIG) --runs $(STUDY_DIR)/crossings --causes doc/study_causes.toml \
		--out doc/crossings.md

# BAND TABLES OF THE LOGIC BENCH'S HOP CASES (outside CI)
# tests/cases/logic/dco_bands_CORNER.csv are generated here: the dco bench's band table at each corner, with a first
# line that names the tree it came from (TREE, for example a commit).
HOP_TABLE_RUNS := $(foreach c,$(CORNERS),$(STUDY_DIR)/hop_tables/bands-$(c).csv)

.PHONY: hop-tables

$(STUDY_DIR)/hop_tables/bands-%.csv:
	rm -rf $(STUDY_DIR)/hop_tables/dco-$* && mkdir -p $(STUDY_DIR)/hop_tables
	$(SIGNOFF) sim $(CONFIG) dco --corner $* --out $(STUDY_DIR)/hop_tables/dco-$* > $(STUDY_DIR)/hop_tables/dco-$*.log 2>&1
	cp $(STUDY_DIR)/hop_tables/dco-$*/spec/dco/$*/bands.csv $@

hop-tables: $(HOP_TABLE_RUNS)
	test -n "$(TREE)" || (echo "TREE names the tree of the dco runs, e.g. TREE=760d877"; exit 1)
	mkdir -p tests/cases/logic
	for c in $(CORNERS); do \
		{ echo "# Generated: the band table of the dco bench (schematic) at $$c, signoff sim $(CONFIG) dco --corner $$c on the tree of $(TREE) (make hop-tables)"; \
		  cat $(STUDY_DIR)/hop_tables/bands-$$c.csv; } > tests/cases/logic/dco_bands_$$c.csv; \
	done

# DATASHEET PLOTS AND RESULTS TABLE
# Made from the bench folders and spec/values.csv of a finished sign-off run, which RUN names (for example a CI
# clone's build/signoff/hubrotor) and LABEL describes (for example "CI run of 890ac61").
RUN   ?= $(BUILD)/signoff/hubrotor

.PHONY: plots results

plots:
	test -n "$(LABEL)" || (echo "LABEL names the run, e.g. LABEL='CI run of 890ac61'"; exit 1)
	$(PYTHON) -m hubrotor.plots tuning --run $(RUN) --label "$(LABEL)" --out doc/plots/dco_tuning.png
	$(PYTHON) -m hubrotor.plots lock --run $(RUN) --label "$(LABEL)" --out doc/plots/lock_transient.png
	$(PYTHON) -m hubrotor.plots spread --run $(RUN) --label "$(LABEL)" --out doc/plots/spread_spectrum.png
	$(PYTHON) -m hubrotor.plots noise --run $(RUN) --label "$(LABEL)" --out doc/plots/phase_noise.png
	$(PYTHON) -m hubrotor.plots transfer --run $(RUN) --label "$(LABEL)" --out doc/plots/jitter_transfer.png

results:
	test -n "$(LABEL)" || (echo "LABEL names the run, e.g. LABEL='CI run of 890ac61'"; exit 1)
	$(PYTHON) -m hubrotor.results --config $(CONFIG) --run $(RUN) --label "$(LABEL)" README.md doc/datasheet.md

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

# STOCK FLOW OF THE LOGIC (ORFS asap7 on one core, build/flow)
.PHONY: flow

flow:
	$(PYTHON) -m hubrotor.benches.flow
