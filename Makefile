SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CARGO ?= cargo
JOBS ?= $(shell nproc)
BIN := target/release/scaledlib
CONFIG := config/sky130hd.toml
CORNERS := tt_025C_1v80 ss_100C_1v60
SAMPLE_CORNER := ss_100C_1v60
SAMPLE_CELLS := sky130_fd_sc_hd__einvn_1
SAMPLE_BUILD := build/sample

.PHONY: all build test run libs sample sample-commit own-checks signoff pending check clean

all: build

build:
	$(CARGO) build --release --locked

test:
	$(CARGO) test --release --locked

# main job: every configured corner into lib/
run libs: build
	$(BIN) run $(CONFIG) --lib lib --run make-libs --jobs $(JOBS) | tee build/make-libs.txt
	mkdir -p doc/results
	for corner in $(CORNERS); do cp build/report/fixed_points.$$corner.md doc/results/; done

# ci sample, rebuilt from nothing and compared with lib/sample/ by signoff
sample: build
	rm -rf $(SAMPLE_BUILD)
	$(BIN) characterise --corner $(SAMPLE_CORNER) --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS)

sample-commit: sample
	mkdir -p lib/sample
	cp $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_CORNER).lib lib/sample/

own-checks: build
	$(BIN) check fixed-points --corner $(SAMPLE_CORNER) --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD)
	for corner in $(CORNERS); do \
	    $(BIN) check path --corner $$corner --lib lib/scaledlib_hd__$$corner.lib; \
	    $(BIN) check capacitance --corner $$corner --lib lib/scaledlib_hd__$$corner.lib \
	        --cell sky130_fd_sc_hd__einvn_1 --pin A --side TE_B=0; \
	done
	$(BIN) check pending signoff/pending

signoff:
	signoff run signoff/fresh.toml

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the test command: each step with its time
check:
	for target in test sample own-checks signoff; do \
	    start=$$(date +%s); \
	    echo "== $$target"; \
	    $(MAKE) --no-print-directory $$target; \
	    echo "== $$target: $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
