SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c

CARGO ?= cargo
# one ngspice process per job; scaledlib takes at most 64
JOBS ?= $(shell n=$$(nproc); [ $$n -gt 64 ] && n=64; echo $$n)
BIN := target/release/scaledlib
CONFIG ?= config/sky130hd.toml
BUILD ?= build
LIB ?= $(BUILD)/lib
RESULTS ?= $(BUILD)/results
RUN ?= local
CORNERS := tt_025C_1v80 ss_100C_1v60 ff_n40C_1v95
AGED_CORNERS := tt_025C_1v80_nbti10y_sp50 tt_025C_1v80_nbti3y_sp50 ss_100C_1v60_nbti10y_sp50 ss_100C_1v60_nbti10y_dc
EINVN := sky130_fd_sc_hd__einvn_1
SAMPLE_CORNER := ss_100C_1v60
SAMPLE_AGED := ss_100C_1v60_nbti10y_sp50
SAMPLE_CELLS := $(EINVN)
SAMPLE_TT := tt_025C_1v80
EBUFN8 := sky130_fd_sc_hd__ebufn_8
SAMPLE_BUILD := build/sample
SAMPLE_REPORTS := $(SAMPLE_BUILD)/own
KIT_LIBS = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# the committed product, written by make libs alone
PRODUCT_LIB ?= lib
PRODUCT_RESULTS ?= doc/results
STAGE := $(BUILD)/stage
OWN := three-state disable capacitance midpoints
STAMPED := three_state disable_second capacitance timed_path midpoints
# every report kind that make libs writes into doc/results/
PRODUCED := $(STAMPED) fixed_points ageing kit_median ageing_direction

.PHONY: all build test roundtrip bench run libs install-libs merged merged-checks install-merged main netlists sample sample-write sample-ebufn8 sample-fixed-ebufn8 sample-checks own-checks \
    lib-sample.three-state lib-sample.disable lib-sample.capacitance lib-sample.midpoints \
    aged-reference aged-netlists ageing-direction map signoff histograms study pending check clean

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

# main job: every configured corner into build/lib/, or into LIB
run: build
	mkdir -p $(BUILD) $(RESULTS)
	rm -f $(BUILD)/report/fixed_points.*.md $(BUILD)/report/ageing.*.md
	$(BIN) run $(CONFIG) --build $(BUILD) --lib $(LIB) --run $(RUN) --jobs $(JOBS) | tee $(BUILD)/run.$(RUN).txt
	cp $(BUILD)/report/fixed_points.*.md $(RESULTS)/
	if ls $(BUILD)/report/ageing.*.md > /dev/null 2>&1; then cp $(BUILD)/report/ageing.*.md $(RESULTS)/; fi

# the product: the main job into a staging folder, every library judged by the own re-simulations with
# reports stamped by its sha256, and the CI sample rebuilt; only when all of that passes are the
# libraries copied into lib/ and lib/sample/ and the reports into doc/results/
libs: build
	rm -rf $(STAGE)
	$(MAKE) --no-print-directory run LIB=$(STAGE)/lib RESULTS=$(STAGE)/results RUN=make-libs
	corners=$$(ls $(STAGE)/lib | sed -n 's/^scaledlib_hd__\(.*\)\.lib$$/\1/p'); \
	test -n "$$corners"; \
	$(MAKE) --no-print-directory -j$(JOBS) -O \
	    $$(for corner in $$corners; do \
	        echo own.capacitance.$$corner own.path.$$corner own.midpoints.$$corner; \
	        if grep -q 'three_state :' $(STAGE)/lib/scaledlib_hd__$$corner.lib; then \
	            echo own.three-state.$$corner own.disable.$$corner; \
	        fi; \
	        case $$corner in *_nbti*) echo own.direction.$$corner;; esac; \
	    done) \
	    OWN_LIB=$(STAGE)/lib OWN_REPORTS=$(STAGE)/results OWN_BUILD=$(BUILD); \
	for corner in $$corners; do \
	    case $$corner in *_nbti*) continue;; esac; \
	    $(BIN) kit-median --corner $$corner --lib $(STAGE)/lib/scaledlib_hd__$$corner.lib --config $(CONFIG) \
	        > $(STAGE)/results/kit_median.$$corner.md; \
	done
	$(BIN) check reports --lib $(STAGE)/lib --reports $(STAGE)/results --config $(CONFIG)
	$(MAKE) --no-print-directory sample
	rm -rf $(MERGED_BUILD) $(STAGE)/merged-reports
	$(MAKE) --no-print-directory merged merged-checks PRODUCT_LIB=$(STAGE)/lib MERGED_LIB=$(MERGED_BUILD) \
	    MERGED_REPORTS=$(STAGE)/merged-reports
	$(MAKE) --no-print-directory install-libs
	$(MAKE) --no-print-directory install-merged

# each file copied beside its place and renamed over it, then the files of make libs that the
# staging folder no longer holds removed
install-libs:
	mkdir -p $(PRODUCT_LIB)/sample $(PRODUCT_RESULTS)
	place() { local dir=$$1; shift; for file in "$$@"; do \
	    cp $$file $$dir/.$$(basename $$file).new && mv $$dir/.$$(basename $$file).new $$dir/$$(basename $$file); done; }; \
	place $(PRODUCT_LIB) $(STAGE)/lib/scaledlib_hd__*.lib; \
	place $(PRODUCT_RESULTS) $(STAGE)/results/*.md; \
	place $(PRODUCT_LIB)/sample $(SAMPLE_LIBS)
	for file in $(PRODUCT_LIB)/scaledlib_hd__*.lib; do \
	    test -e $(STAGE)/lib/$$(basename $$file) || rm $$file; \
	done
	for file in $(foreach kind,$(PRODUCED),$(PRODUCT_RESULTS)/$(kind).*.md); do \
	    test ! -e $$file || test -e $(STAGE)/results/$$(basename $$file) || rm $$file; \
	done

# merged fresh-and-aged sets, one per base corner, written by merge alone into the build folder from
# the committed libraries, or in make libs from the staged ones, which install-libs then commits
MERGED_BASES := tt_025C_1v80 ss_100C_1v60
MERGED_tt_025C_1v80 := nbti3y_sp50 nbti10y_sp50
MERGED_ss_100C_1v60 := nbti10y_sp50 nbti10y_dc
MERGED_BUILD := $(BUILD)/merged
merge_inputs = $(PRODUCT_LIB)/scaledlib_hd__$(1).lib \
    $(foreach suffix,$(MERGED_$(1)),$(PRODUCT_LIB)/scaledlib_hd__$(1)_$(suffix).lib:$(suffix))
merged_lib = scaledlib_hd__$(1)_nbti.lib

merged: $(addprefix merged.,$(MERGED_BASES))

merged.%: build
	mkdir -p $(MERGED_BUILD)
	$(BIN) merge $(call merge_inputs,$*) -o $(MERGED_BUILD)/$(call merged_lib,$*)

# the merged-set check of one set against the libraries it was merged from; MERGED_LIB and
# MERGED_REPORTS name the merged sets and their reports, lib/merged/'s unless given
MERGED_LIB ?= $(PRODUCT_LIB)/merged
MERGED_REPORTS ?= $(BUILD)/own-merged
merged-check.%: build
	mkdir -p $(MERGED_REPORTS)
	$(BIN) check merged --lib $(MERGED_LIB)/$(call merged_lib,$*) --source $(call merge_inputs,$*) --build $(BUILD) \
	    --report $(MERGED_REPORTS)/merged_set.$*.md

# the mixed timed path through one merged set, fresh and aged stages against ngspice, and the change
# that ageing makes against ngspice's
mixed-path.%: build
	mkdir -p $(MERGED_REPORTS)
	$(BIN) check mixed-path --corner $* --lib $(MERGED_LIB)/$(call merged_lib,$*) --config $(CONFIG) --build $(BUILD) \
	    --report $(MERGED_REPORTS)/mixed_path.$*.md

MERGED_CHECKS := $(addprefix merged-check.,$(MERGED_BASES)) $(addprefix mixed-path.,$(MERGED_BASES))

merged-checks:
	$(MAKE) --no-print-directory -j$(JOBS) -O $(MERGED_CHECKS)

# make libs: the merged sets that passed their checks into lib/merged/, their reports into doc/results/
install-merged:
	test -n "$$(ls $(STAGE)/merged-reports/*.md)"
	mkdir -p $(PRODUCT_LIB)/merged
	for base in $(MERGED_BASES); do \
	    file=scaledlib_hd__$${base}_nbti.lib; \
	    cp $(MERGED_BUILD)/$$file $(PRODUCT_LIB)/merged/.$$file.new && mv $(PRODUCT_LIB)/merged/.$$file.new $(PRODUCT_LIB)/merged/$$file; \
	done
	for file in $(STAGE)/merged-reports/*.md; do \
	    cp $$file $(PRODUCT_RESULTS)/.$$(basename $$file).new && mv $(PRODUCT_RESULTS)/.$$(basename $$file).new $(PRODUCT_RESULTS)/$$(basename $$file); \
	done

# the own re-simulations of one library, each into its report; OWN_LIB, OWN_REPORTS and OWN_BUILD
# name the libraries, reports and results, the CI sample's unless given
OWN_LIB ?= $(SAMPLE_BUILD)/lib
OWN_REPORTS ?= $(SAMPLE_REPORTS)
OWN_BUILD ?= $(SAMPLE_BUILD)
OWN_ARGS = --corner $* --lib $(OWN_LIB)/scaledlib_hd__$*.lib --config $(CONFIG) --build $(OWN_BUILD)

own.three-state.%: build
	$(BIN) check three-state $(OWN_ARGS) --report $(OWN_REPORTS)/three_state.$*.md

own.disable.%: build
	$(BIN) check disable $(OWN_ARGS) --report $(OWN_REPORTS)/disable_second.$*.md

own.capacitance.%: build
	$(BIN) check capacitance $(OWN_ARGS) --report $(OWN_REPORTS)/capacitance.$*.md

# every delay and transition table between its written points, against direct runs
MIDPOINT_JOBS ?= 2
own.midpoints.%: build
	$(BIN) check midpoints $(OWN_ARGS) --jobs $(MIDPOINT_JOBS) --report $(OWN_REPORTS)/midpoints.$*.md

# the timed path through one library, with its stamped report
own.path.%: build
	$(BIN) check path --corner $* --lib $(OWN_LIB)/scaledlib_hd__$*.lib --config $(CONFIG) --build $(OWN_BUILD) \
	    --report $(OWN_REPORTS)/timed_path.$*.md

# rising delay of A to Z grows with ageing, and more than the falling one, on both inverting three-state cells
DIRECTION_CELLS := $(EINVN) sky130_fd_sc_hd__einvp_2
own.direction.%: build
	$(BIN) check ageing-direction --corner $* $(addprefix --cell ,$(DIRECTION_CELLS)) --config $(CONFIG) \
	    --build $(OWN_BUILD) --report $(OWN_REPORTS)/ageing_direction.$*.md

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
SAMPLE_LIBS := $(foreach corner,$(SAMPLE_CORNER) $(SAMPLE_AGED) $(SAMPLE_TT),$(SAMPLE_BUILD)/lib/scaledlib_hd__$(corner).lib)
sample: build
	rm -rf $(SAMPLE_BUILD)
	for corner in $(SAMPLE_CORNER) $(SAMPLE_AGED); do \
	    $(BIN) characterise --corner $$corner --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS); \
	done
	$(BIN) characterise --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD) --run ci-sample --jobs $(JOBS)

# ebufn_8 at tt written again from the sample's results, as the swap fault's copy does
sample-write: build
	$(BIN) write --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD)

# ebufn_8 of the sample at tt: three-state tables, fixed points and the disable second simulation
SAMPLE_TT_LIB := $(SAMPLE_BUILD)/lib/scaledlib_hd__$(SAMPLE_TT).lib
sample-ebufn8: build
	$(MAKE) --no-print-directory -j$(JOBS) -O own.three-state.$(SAMPLE_TT) own.disable.$(SAMPLE_TT) sample-fixed-ebufn8

sample-fixed-ebufn8: build
	$(BIN) check fixed-points --corner $(SAMPLE_TT) --cells $(EBUFN8) --build $(SAMPLE_BUILD) --lib $(SAMPLE_TT_LIB)

# the own re-simulations of the CI sample, every pin's capacitance included, and their reports
# against the sample's libraries
SAMPLE_OWN := sample-ebufn8 own.capacitance.$(SAMPLE_TT) own.midpoints.$(SAMPLE_TT) \
    $(foreach corner,$(SAMPLE_CORNER) $(SAMPLE_AGED),$(foreach check,$(OWN),own.$(check).$(corner)))

# the own re-simulations of einvp_2 in the committed library at ss_100C_1v60_nbti10y_dc, whose sweep
# results CI does not have: the disable check compares the library alone, on the aged subcircuits
# that netlists writes
EINVP2 := sky130_fd_sc_hd__einvp_2
LIB_SAMPLE_CORNER := ss_100C_1v60_nbti10y_dc
LIB_SAMPLE_REPORTS := $(SAMPLE_BUILD)/own-lib
LIB_SAMPLE_ARGS = --corner $(LIB_SAMPLE_CORNER) --lib $(PRODUCT_LIB)/scaledlib_hd__$(LIB_SAMPLE_CORNER).lib --cells $(EINVP2) \
    --config $(CONFIG) --build $(BUILD)
LIB_SAMPLE_OWN := $(addprefix lib-sample.,three-state disable capacitance midpoints)
lib-sample.three-state: build
	mkdir -p $(LIB_SAMPLE_REPORTS)
	$(BIN) check three-state $(LIB_SAMPLE_ARGS) --report $(LIB_SAMPLE_REPORTS)/three_state.$(LIB_SAMPLE_CORNER).md
lib-sample.disable: build
	mkdir -p $(LIB_SAMPLE_REPORTS)
	$(BIN) check disable --library-only $(LIB_SAMPLE_ARGS) --report $(LIB_SAMPLE_REPORTS)/disable_second.$(LIB_SAMPLE_CORNER).md
lib-sample.capacitance: build
	mkdir -p $(LIB_SAMPLE_REPORTS)
	$(BIN) check capacitance $(LIB_SAMPLE_ARGS) --report $(LIB_SAMPLE_REPORTS)/capacitance.$(LIB_SAMPLE_CORNER).md
lib-sample.midpoints: build
	mkdir -p $(LIB_SAMPLE_REPORTS)
	$(BIN) check midpoints $(LIB_SAMPLE_ARGS) --jobs $(MIDPOINT_JOBS) --report $(LIB_SAMPLE_REPORTS)/midpoints.$(LIB_SAMPLE_CORNER).md

sample-checks: build
	$(MAKE) --no-print-directory -j$(JOBS) -O $(SAMPLE_OWN)
	$(BIN) check reports --lib $(SAMPLE_BUILD)/lib --reports $(SAMPLE_REPORTS) --config $(CONFIG)

# fixed points of the sample's einvn_1
sample-fixed.%: build
	$(BIN) check fixed-points --corner $* --cells $(SAMPLE_CELLS) --build $(SAMPLE_BUILD) --lib $(SAMPLE_BUILD)/lib/scaledlib_hd__$*.lib

# the sample's aged einvn_1 and the netlist writer's against the typed aged subcircuit
aged-reference: build
	$(BIN) check aged-reference --corner $(SAMPLE_AGED) --cell $(EINVN) --build $(SAMPLE_BUILD) \
	    --written $(BUILD)/netlist/$(SAMPLE_AGED)/$(EINVN).sp

aged-netlists: build
	$(BIN) check aged-netlists --build $(BUILD) --shifts tests/cases/aged/shifts.toml $(addprefix --corner ,$(AGED_CORNERS))

ageing-direction: build
	$(BIN) check ageing-direction --corner $(SAMPLE_AGED) --cell $(EINVN) --build $(SAMPLE_BUILD) \
	    --report $(SAMPLE_REPORTS)/ageing_direction.$(SAMPLE_AGED).md

# timed path through the committed library of one corner, on the aged subcircuits at an aged corner
path.%: build
	$(BIN) check path --corner $* --lib $(PRODUCT_LIB)/scaledlib_hd__$*.lib --build $(BUILD)

# every committed library maps tests/cases/map/bus.v in Yosys
map: build
	$(BIN) check map $(addprefix --lib ,$(wildcard $(PRODUCT_LIB)/scaledlib_hd__*.lib)) --build $(BUILD)

# the own checks of make check: the own re-simulations of the CI sample and the timed paths and Yosys
# mapping of lib/ whole, in one parallel make so that its jobs share the cores, then the committed
# reports against the committed libraries
own-checks: build netlists
	$(MAKE) --no-print-directory -j$(JOBS) -O $(SAMPLE_OWN) $(LIB_SAMPLE_OWN) $(MERGED_CHECKS) aged-reference aged-netlists ageing-direction \
	    $(addprefix sample-fixed.,$(SAMPLE_CORNER) $(SAMPLE_AGED)) $(addprefix path.,$(CORNERS) $(AGED_CORNERS)) map
	$(BIN) check reports --lib $(SAMPLE_BUILD)/lib --reports $(SAMPLE_REPORTS) --config $(CONFIG)
	$(BIN) check reports --lib $(PRODUCT_LIB) --reports $(PRODUCT_RESULTS) --config $(CONFIG) --merged $(PRODUCT_LIB)/merged
	$(BIN) check pending signoff/pending

signoff:
	signoff run signoff/fresh.toml
	signoff run signoff/aged.toml

# error against the kit per arc class and corner, drawn from a fresh signoff run and checked against its medians
histograms: build
	signoff run signoff/fresh.toml
	$(BIN) histograms --signoff build/signoff/fresh --out $(RESULTS) --run $(RUN)

# nbti delay increase of five simple gates beside the reference slides, into the committed results
# file once the study's aged subcircuits meet the hand shifts. The study gates nothing, and make
# check does not run it.
study: build
	$(BIN) study nbti-gates --build $(BUILD) --run $(RUN) --jobs $(JOBS) --out $(BUILD)/study/nbti_gates.md
	$(BIN) check aged-netlists --study config/nbti_gates.toml --build $(BUILD) --shifts tests/cases/aged/shifts.toml
	cp $(BUILD)/study/nbti_gates.md doc/results/.nbti_gates.md.new && mv doc/results/.nbti_gates.md.new doc/results/nbti_gates.md

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# the test command: each step with its wall and CPU time, children included
check:
	for target in test roundtrip main sample netlists merged own-checks signoff; do \
	    echo "== $$target"; \
	    TIMEFORMAT="== $$target: %0R s wall, %0U s user CPU, %0S s system CPU"; \
	    time $(MAKE) --no-print-directory $$target; \
	done

clean:
	rm -rf build
