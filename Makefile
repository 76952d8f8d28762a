SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CARGO ?= cargo
JOBS ?= $(shell nproc)
BIN := target/release/scaledlib
CONFIG ?= config/sky130hd.toml
BUILD ?= build
LIB ?= lib
RESULTS ?= doc/results
RUN ?= make-libs
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
AGED_CORNERS := tt_025C_1v80_nbti10y_sp50 ss_100C_1v60_nbti10y_sp50
EINVN := sky130_fd_sc_hd__einvn_1
SAMPLE_CORNER := ss_100C_1v60
SAMPLE_AGED := ss_100C_1v60_nbti10y_sp50
SAMPLE_CELLS := $(EINVN)
SAMPLE_TT := tt_025C_1v80
EBUFN8 := sky130_fd_sc_hd__ebufn_8
SAMPLE_BUILD := build/sample
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

.PHONY: all build test roundtrip bench run libs main netlists sample sample-commit sample-write sample-ebufn8 own-checks aged-reference signoff histograms pending check clean

all: build

build:
	$(CARGO) build --release --locked

test:
	$(CARGO) test --release --locked

# every shipped corner parsed, subset, written and parsed again, and timed in OpenSTA before and after
roundtrip: build
	test "$$(ls $(KIT_LIBS)/*.lib | wc -l)" -eq 18
	$(BIN) roundtrip $(KIT_LIBS)/*.lib
	$(BIN) check roundtrip-arrivals $(KIT_LIBS)/*.lib --build $(BUILD)

# parse time and peak memory against OpenSTA's read_liberty; reports, gates nothing
bench: build
	scripts/bench

# main job: every configured corner into lib/
run: build
	mkdir -p $(BUILD) $(RESULTS)
	$(BIN) run $(CONFIG) --build $(BUILD) --lib $(LIB) --run $(RUN) --jobs $(JOBS) | tee $(BUILD)/make-libs.txt
	cp $(BUILD)/report/fixed_points.*.md $(RESULTS)/
	if ls $(BUILD)/report/ageing.*.md > /dev/null 2>&1; then cp $(BUILD)/report/ageing.*.md $(RESULTS)/; fi

# the main job, and the median error of each fresh corner against the kit per arc class
libs: run
	for corner in $(CORNERS); do \
	    $(BIN) kit-median --corner $$corner --lib $(LIB)/scaledlib_hd__$$corner.lib > $(RESULTS)/kit_median.$$corner.md; \
	done
	for corner in $(CORNERS) $(AGED_CORNERS); do \
	    $(BIN) check disable --corner $$corner --build $(BUILD) > $(RESULTS)/disable_second.$$corner.md; \
	done

# the main job on a clean folder, one cell at one corner, leaving lib/ and doc/ alone
MAIN_BUILD := build/main
main:
	rm -rf $(MAIN_BUILD)
	$(MAKE) --no-print-directory run CONFIG=tests/cases/run/nor3_1.toml BUILD=$(MAIN_BUILD) \
	    LIB=$(MAIN_BUILD)/lib RESULTS=$(MAIN_BUILD)/doc RUN=ci-main
	grep -q 'cell ("sky130_fd_sc_hd__nor3_1")' $(MAIN_BUILD)/lib/scaledlib_hd__tt_025C_1v80.lib
	test -s $(MAIN_BUILD)/doc/fixed_points.tt_025C_1v80.md

# aged subcircuits of every aged corner, which signoff/aged.toml simulates
netlists: build
	for corner in $(AGED_CORNERS); do $(BIN) netlist --corner $$corner --build $(BUILD); done

# ci sample, rebuilt from nothing and compared with lib/sample/ by signoff
sample: build
	rm -rf $(SAMPLE_BUILD)
	for corner in $(SAMPLE_CORNER) $(SAMPLE_AGED); do \
	    $(BIN) characterise --corner $$corner --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS); \
	done
	$(BIN) characterise --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS)

sample-commit: sample
	mkdir -p lib/sample
	cp $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_CORNER).lib $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_AGED).lib \
	    $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_TT).lib lib/sample/

# ebufn_8 at tt written again from the sample's results, as the swap fault's copy does
sample-write: build
	$(BIN) write --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD) --run ci-sample

# ebufn_8 of the sample at tt: three-state tables, fixed points and the disable second simulation
SAMPLE_TT_LIB := $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_TT).lib
sample-ebufn8: build
	$(BIN) check three-state --corner $(SAMPLE_TT) --lib $(SAMPLE_TT_LIB) --cell $(EBUFN8) --build $(SAMPLE_BUILD)
	$(BIN) check fixed-points --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD) --lib $(SAMPLE_TT_LIB)
	$(BIN) check disable --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD)

# the sample's aged einvn_1 and the netlist writer's against the typed aged subcircuit
aged-reference: build
	$(BIN) check aged-reference --corner $(SAMPLE_AGED) --cell $(EINVN) --build $(SAMPLE_BUILD) \
	    --written $(BUILD)/netlist/$(SAMPLE_AGED)/$(EINVN).sp

own-checks: build netlists aged-reference sample-ebufn8
	for corner in $(SAMPLE_CORNER) $(SAMPLE_AGED); do \
	    $(BIN) check fixed-points --corner $$corner --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) \
	        --lib $(SAMPLE_BUILD)/lib/scaledlib_hd__$$corner.lib; \
	done
	for corner in $(SAMPLE_CORNER) $(SAMPLE_AGED); do \
	    $(BIN) check disable --corner $$corner --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD); \
	done
	$(BIN) check aged-netlists --build $(BUILD) --shifts tests/cases/aged/shifts.toml $(addprefix --corner ,$(AGED_CORNERS))
	$(BIN) check ageing-direction --corner $(SAMPLE_AGED) --cell $(EINVN) --pin A --build $(SAMPLE_BUILD)
	for corner in $(AGED_CORNERS); do \
	    lib=lib/scaledlib_hd__$$corner.lib; \
	    $(BIN) check path --corner $$corner --lib $$lib --build $(BUILD); \
	    $(BIN) check three-state --corner $$corner --lib $$lib --cell $(EINVN) \
	        --netlist tests/cases/aged/$$corner/$(EINVN).sp; \
	done
	$(MAKE) --no-print-directory -j$(JOBS) -O lib-checks
	$(BIN) check pending signoff/pending

# own checks of the fresh libraries in lib/, one make job each, run in parallel
THREE_STATE := einvn_1 ebufn_8 einvp_2 ebufn_1
CAPACITANCE := einvn_1.A einvn_1.Z ebufn_8.A ebufn_8.Z einvp_2.Z ebufn_1.Z mux2i_1.S
SIDES_einvn_1.A := --side TE_B=0
SIDES_einvn_1.Z := --side A=0,TE_B=1 --side A=1,TE_B=1
SIDES_ebufn_8.A := --side TE_B=0 --side TE_B=1
SIDES_ebufn_8.Z := --side A=0,TE_B=1 --side A=1,TE_B=1
SIDES_einvp_2.Z := --side A=0,TE=0 --side A=1,TE=0
SIDES_ebufn_1.Z := --side A=0,TE_B=1 --side A=1,TE_B=1
SIDES_mux2i_1.S := --side A0=0,A1=1 --side A0=1,A1=0
# ebufn_8 at tt is judged on the CI sample by sample-ebufn8
LIB_CHECKS := $(filter-out three-state.ebufn_8.$(SAMPLE_TT), \
    $(foreach corner,$(CORNERS), path.$(corner) \
        $(foreach cell,$(THREE_STATE),three-state.$(cell).$(corner)) \
        $(foreach pin,$(CAPACITANCE),capacitance.$(pin).$(corner))))
.PHONY: lib-checks

lib-checks: $(LIB_CHECKS) map

path.%: build
	$(BIN) check path --corner $* --lib lib/scaledlib_hd__$*.lib

three-state.%: build
	$(BIN) check three-state --cell sky130_fd_sc_hd__$(word 1,$(subst ., ,$*)) --corner $(word 2,$(subst ., ,$*)) \
	    --lib lib/scaledlib_hd__$(word 2,$(subst ., ,$*)).lib

capacitance.%: build
	$(BIN) check capacitance --cell sky130_fd_sc_hd__$(word 1,$(subst ., ,$*)) --pin $(word 2,$(subst ., ,$*)) \
	    --corner $(word 3,$(subst ., ,$*)) --lib lib/scaledlib_hd__$(word 3,$(subst ., ,$*)).lib \
	    $(SIDES_$(word 1,$(subst ., ,$*)).$(word 2,$(subst ., ,$*)))

# every written library maps tests/cases/map/bus.v in Yosys
.PHONY: map
map: build
	$(BIN) check map $(addprefix --lib ,$(wildcard $(LIB)/scaledlib_hd__*.lib)) --build $(BUILD)

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/aged.toml

# error against the kit per arc class and corner, drawn from a fresh signoff run and checked against its medians
histograms: build
	signoff run signoff/fresh.toml
	$(BIN) histograms --signoff build/signoff/fresh --out $(RESULTS) --run $(RUN)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the test command: each step with its wall and CPU time, children included
check:
	for target in test roundtrip main sample netlists own-checks signoff; do \
	    echo "== $$target"; \
	    TIMEFORMAT="== $$target: %0R s wall, %0U s user CPU, %0S s system CPU"; \
	    time $(MAKE) --no-print-directory $$target; \
	done

clean:
	rm -rf build
