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
CORNERS := tt_025C_1v80 ss_100C_1v60
SAMPLE_CORNER := ss_100C_1v60
SAMPLE_CELLS := sky130_fd_sc_hd__einvn_1
SAMPLE_BUILD := build/sample

.PHONY: all build test run libs main sample sample-commit own-checks signoff pending check clean

all: build

build:
	$(CARGO) build --release --locked

test:
	$(CARGO) test --release --locked

# main job: every configured corner into lib/
run libs: build
	mkdir -p $(BUILD) $(RESULTS)
	$(BIN) run $(CONFIG) --build $(BUILD) --lib $(LIB) --run $(RUN) --jobs $(JOBS) | tee $(BUILD)/make-libs.txt
	cp $(BUILD)/report/fixed_points.*.md $(RESULTS)/

# the main job on a clean folder, one cell at one corner, leaving lib/ and doc/ alone
MAIN_BUILD := build/main
main:
	rm -rf $(MAIN_BUILD)
	$(MAKE) --no-print-directory run CONFIG=tests/cases/run/nor3_1.toml BUILD=$(MAIN_BUILD) \
	    LIB=$(MAIN_BUILD)/lib RESULTS=$(MAIN_BUILD)/doc RUN=ci-main
	grep -q 'cell ("sky130_fd_sc_hd__nor3_1")' $(MAIN_BUILD)/lib/scaledlib_hd__tt_025C_1v80.lib
	test -s $(MAIN_BUILD)/doc/fixed_points.tt_025C_1v80.md

# ci sample, rebuilt from nothing and compared with lib/sample/ by signoff
sample: build
	rm -rf $(SAMPLE_BUILD)
	$(BIN) characterise --corner $(SAMPLE_CORNER) --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS)

sample-commit: sample
	mkdir -p lib/sample
	cp $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_CORNER).lib lib/sample/

own-checks: build
	$(BIN) check fixed-points --corner $(SAMPLE_CORNER) --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) \
	    --lib $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_CORNER).lib
	for corner in $(CORNERS); do \
	    lib=lib/scaledlib_hd__$$corner.lib; \
	    $(BIN) check path --corner $$corner --lib $$lib; \
	    $(BIN) check three-state --corner $$corner --lib $$lib --cell sky130_fd_sc_hd__einvn_1; \
	    $(BIN) check capacitance --corner $$corner --lib $$lib \
	        --cell sky130_fd_sc_hd__einvn_1 --pin A --side TE_B=0; \
	    $(BIN) check capacitance --corner $$corner --lib $$lib \
	        --cell sky130_fd_sc_hd__einvn_1 --pin Z --side A=0,TE_B=1 --side A=1,TE_B=1; \
	done
	$(BIN) check pending signoff/pending

signoff:
	signoff run signoff/fresh.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the test command: each step with its time
check:
	for target in test main sample own-checks signoff; do \
	    start=$$(date +%s); \
	    echo "== $$target"; \
	    $(MAKE) --no-print-directory $$target; \
	    echo "== $$target: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
