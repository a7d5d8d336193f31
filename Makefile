# rrbuf build and test

SHELL     := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.DELETE_ON_ERROR:

PRE_CLK   ?= 5
WAIT      ?= 8

NGSPICE   ?= ngspice
VERILATOR ?= verilator
YOSYS     ?= yosys
IVERILOG  ?= iverilog
VVP       ?= vvp

RTL       := rtl/rrbuf_trim.sv
WRAP      := rtl/rrbuf_trim_cosim.sv
SO        := build/rrbuf_trim_cosim.so
PARAMS    := build/params.stamp

# Compiler flags from the environment are dropped for the library build; -march=native is refused outright
# (gcc 12 miscompiles under it on some hosts).
BUILD_ENV := env -u CFLAGS -u CXXFLAGS -u CPPFLAGS -u LDFLAGS -u MAKEFLAGS -u MFLAGS

PDK_ROOT ?= /opt/pdk
PDK      ?= sky130A
export PDK_ROOT PDK

# Parameter and kit checks, made while the Makefile is read, so that a bad value stops make before any recipe
# runs and every earlier output under build/ stays as it was.
strip_digits = $(subst 0,,$(subst 1,,$(subst 2,,$(subst 3,,$(subst 4,,$(subst 5,,$(subst 6,,$(subst 7,,$(subst 8,,$(subst 9,,$(1)))))))))))
positive_int = $(and $(filter 1,$(words $(1))),$(if $(filter 0%,$(1)),,x),$(if $(call strip_digits,$(1)),,x))
$(foreach p,PRE_CLK WAIT,$(if $(call positive_int,$($(p))),,$(error $(p) must be a positive integer of clocks, not "$($(p))")))

# Goals that need no kit; every other goal (the default one too) checks PDK_ROOT first.
NO_KIT_GOALS := clean lint synth rtl-test rtl-mutants logic meas-test readme lib cosim-order cosim-search cosim-rerun \
                model-corners model-yield model-linearity model-lsb-temp
ifneq ($(filter-out $(NO_KIT_GOALS),$(or $(MAKECMDGOALS),all)),)
  ifeq ($(wildcard $(PDK_ROOT)/$(PDK)/libs.tech/combined/continuous/models_fet.spice),)
    $(error PDK_ROOT=$(PDK_ROOT) holds no $(PDK) kit (no $(PDK_ROOT)/$(PDK)/libs.tech): set PDK_ROOT to the folder that holds $(PDK))
  endif
endif

.PHONY: readme all lib layout typical lint synth rtl-test rtl-mutants logic cosim-order cosim-search cosim-rerun meas-test signoff \
        test clean FORCE crossings mismatch mismatch-pair layout-png wiring extracted plots flow flow-png \
        model-corners model-yield model-linearity model-lsb-temp model-trim-test

all: $(SO) $(EXTRACTED) typical

lib: $(SO)

# Layouts: each script in layout/ draws its block with Magic's device generators into build/layout/CELL/, and is
# redrawn only when its script is newer than the drawn cell.
LAYOUT_CELLS := $(basename $(notdir $(wildcard layout/*.tcl)))
MAGICRC      ?= $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT_MAGS  := $(foreach c,$(LAYOUT_CELLS),build/layout/$(c)/$(c).mag)
EXTRACTED    := $(foreach c,$(LAYOUT_CELLS),build/extracted/$(c).merged.spice)
layout: $(LAYOUT_MAGS)

define layout_rule
.PHONY: layout-$(1)
layout-$(1): build/layout/$(1)/$(1).mag
build/layout/$(1)/$(1).mag: layout/$(1).tcl
	rm -rf build/layout/$(1)
	mkdir -p build/layout/$(1)
	@echo "drawing $(1) (layout/$(1).tcl, log in build/layout/$(1)/build.log)"
	@cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$(1).tcl > build.log 2>&1 \
	    || { cat build.log; echo "FAIL: layout of $(1)"; exit 1; }
	@test -f $$@ || { echo "FAIL: layout/$(1).tcl wrote no $(1).mag"; exit 1; }
	@echo "built $$@"
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call layout_rule,$(c))))

# The main benches, one at a time, at the typical corner; each prints its figures ("name = value" lines) and
# the rows it meets or misses. The trim bench runs once, without mismatch (the sign-off runs 30 samples).
# The poles bench reads device values by name, so it runs on the schematic (--schematic). signoff sim exits 1
# when a row is missed: a bench fails here unless every line it printed about a miss names a row that
# signoff/pending holds open (rrbuf:spec:ROW), and it printed its figures.
TYPICAL_BENCHES ?= op follow loop cmsweep step step_far startup trimspan trimstep testmux decide poles trim
typical: $(SO) $(EXTRACTED)
	@mkdir -p build/typical
	@for b in $(TYPICAL_BENCHES); do \
	    if [ $$b = poles ]; then opt=--schematic; else opt=; fi; \
	    rc=0; signoff sim signoff/rrbuf.toml $$b --corner typical --samples 0 $$opt > build/typical/$$b.log 2>&1 || rc=$$?; \
	    grep -v '^Not a sign-off' build/typical/$$b.log || true; \
	    if [ $$rc -ne 0 ]; then \
	        grep -qE "^$$b typical[^:]*: [a-z0-9_]+=" build/typical/$$b.log || { echo "FAIL: bench $$b printed no figures"; exit 1; }; \
	        bad=$$(grep -vE "^row [a-z0-9_]+, (met|missed|measured)|^Not a sign-off|^  |^$$b typical[^:]*: [a-z0-9_]+=" build/typical/$$b.log || true); \
	        [ -z "$$bad" ] || { echo "FAIL: bench $$b"; exit 1; }; \
	        for r in $$(sed -n 's/^row \([a-z0-9_]*\), missed.*/\1/p' build/typical/$$b.log); do \
	            grep -q "^rrbuf:spec:$$r " signoff/pending || { echo "FAIL: bench $$b misses row $$r"; exit 1; }; \
	            echo "open: row $$r is missed and stands in signoff/pending"; \
	        done; \
	    fi; \
	done

build:
	mkdir -p build

# Rewritten only when PRE_CLK or WAIT differ from the last build.
$(PARAMS): FORCE | build
	@echo "PRE_CLK=$(PRE_CLK) WAIT=$(WAIT)" > $@.new
	@if cmp -s $@.new $@; then rm -f $@.new; else mv $@.new $@; fi

# Build the library in a folder of its own and check it: vlnggen writes a hidden .so and _obj_dir into the working
# directory (no .v argument names it), and exits 0 when Verilator or g++ fails.
$(SO): $(WRAP) $(RTL) $(PARAMS) | build
	rm -rf build/vlnggen $@
	mkdir -p build/vlnggen
	cd build/vlnggen && $(BUILD_ENV) $(NGSPICE) -- vlnggen --top-module rrbuf_trim_cosim --build-jobs 1 \
	    -GPRE_CLK=$(PRE_CLK) -GWAIT=$(WAIT) $(abspath $(WRAP)) $(abspath $(RTL)) > vlnggen.log 2>&1 \
	    || { cat vlnggen.log; exit 1; }
	@if grep -q -- '-march=native' build/vlnggen/vlnggen.log; then \
	    echo "FAIL: the library was compiled with -march=native"; exit 1; fi
	@if grep -q '%Error' build/vlnggen/vlnggen.log || [ ! -f build/vlnggen/.so ]; then \
	    cat build/vlnggen/vlnggen.log; echo "FAIL: vlnggen made no library"; exit 1; fi
	mv build/vlnggen/.so $@
	@nm -D $@ > build/vlnggen/symbols.txt; grep -q ' T Cosim_setup' build/vlnggen/symbols.txt \
	    || { echo "FAIL: $@ exports no Cosim_setup"; rm -f $@; exit 1; }
	@echo "built $@ (PRE_CLK=$(PRE_CLK) WAIT=$(WAIT))"

lint:
	$(VERILATOR) --lint-only -Wall --top-module rrbuf_trim $(RTL)
	$(VERILATOR) --lint-only -Wall --top-module rrbuf_trim_cosim $(WRAP) $(RTL)
	$(VERILATOR) --lint-only -Wall --timing --top-module rrbuf_model model/rrbuf_model.sv

synth: | build
	$(YOSYS) -q -l build/synth.log -p "read_slang $(RTL); synth -top rrbuf_trim; check -assert; stat" > /dev/null
	@awk '/=== rrbuf_trim ===/{n++} n==2' build/synth.log | grep -E ' cells|DFF'

# The shipped parameters, the smallest legal ones and an odd pair; each run exits non-zero on any failure.
RTL_TEST_SETS ?= $(PRE_CLK):$(WAIT) 1:1 3:7

rtl-test: | build
	@for set in $(RTL_TEST_SETS); do \
	    p=$${set%%:*}; w=$${set##*:}; \
	    rm -f build/tb_rrbuf_trim_$${p}_$${w}.vvp; \
	    $(IVERILOG) -g2012 -Wall -P tb_rrbuf_trim.PRE_CLK=$$p -P tb_rrbuf_trim.WAIT=$$w \
	        -o build/tb_rrbuf_trim_$${p}_$${w}.vvp tests/rtl/tb_rrbuf_trim.sv $(RTL) 2>&1 \
	        | grep -v 'unique/unique0 qualities are ignored' || true; \
	    test -f build/tb_rrbuf_trim_$${p}_$${w}.vvp || { echo "FAIL: iverilog"; exit 1; }; \
	    $(VVP) -n build/tb_rrbuf_trim_$${p}_$${w}.vvp | tail -4; \
	done

# The bench must catch each planted slip in the engine (tests/rtl/mutants.sh).
rtl-mutants: | build
	tests/rtl/mutants.sh

# The logic bench around the model and the reset test, outside signoff; it needs model/rrbuf_model.sv.
logic: $(PARAMS) | build
	mkdir -p build/logic/run
	SIGNOFF_DIR=$(CURDIR)/build/logic/run tclsh benches/logic.tcl | tee build/logic/run/figures.txt
	@grep -qx 'failures = 0' build/logic/run/figures.txt && grep -qx 'reset_unknowns = 0' build/logic/run/figures.txt \
	    || { echo "FAIL: logic bench or reset test (build/logic/run/)"; exit 1; }

# The benches carry $ROOT in their model line (signoff sim substitutes the project root); for a plain ngspice run
# a copy under build/run/ has $ROOT replaced by this folder.
build/run/%.sp: benches/%.sp | build
	mkdir -p build/run/include
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@

build/run/include/trim_engine.sp: benches/include/trim_engine.sp | build
	mkdir -p build/run/include
	sed 's|\$$ROOT|$(CURDIR)|g' $< > $@

cosim-order: $(SO) build/run/cosim_order.sp build/run/include/trim_engine.sp
	cp .spiceinit build/run/
	cd build/run && timeout 600 $(NGSPICE) -b cosim_order.sp > cosim_order.log 2>&1 || { cat cosim_order.log; exit 1; }
	@grep -E '^(order|ORDER|step|search)' build/run/cosim_order.log || true
	@grep -q '^ORDER PASS' build/run/cosim_order.log || { echo "FAIL: cosim_order (see build/run/cosim_order.log)"; exit 1; }

cosim-search: $(SO) build/run/cosim_search.sp build/run/include/trim_engine.sp
	cp .spiceinit build/run/
	cd build/run && timeout 600 $(NGSPICE) -b cosim_search.sp > cosim_search.log 2>&1 || { cat cosim_search.log; exit 1; }
	@grep -E '^(search|SEARCH)' build/run/cosim_search.log || true
	@grep -q '^SEARCH PASS' build/run/cosim_search.log || { echo "FAIL: cosim_search (see build/run/cosim_search.log)"; exit 1; }

cosim-rerun: $(SO) build/run/cosim_rerun.sp build/run/include/trim_engine.sp
	cp .spiceinit build/run/
	cd build/run && timeout 600 $(NGSPICE) -b cosim_rerun.sp > cosim_rerun.log 2>&1 || { cat cosim_rerun.log; exit 1; }
	@grep -E '^(rerun|RERUN)' build/run/cosim_rerun.log || true
	@grep -q '^RERUN PASS' build/run/cosim_rerun.log || { echo "FAIL: cosim_rerun (see build/run/cosim_rerun.log)"; exit 1; }

meas-test:
	tclsh tests/meas/run.tcl
	tclsh tests/meas/flow.tcl
	tclsh tests/meas/model_trim.tcl

# The trim engine through the kit's stock OpenROAD flow (flow/flow.tcl), outside the sign-off. Every result, report
# and log goes to build/flow/; FLOW_CORES (default 2) sets the flow's threads.
FLOW_WORK := build/flow
flow: $(PARAMS)
	tclsh flow/flow.tcl $(FLOW_WORK)

# The routed engine's picture for the documents (doc/rrbuf_trim.png), from a fresh run of the flow.
flow-png: flow
	$(PYTHON_EXE) scripts/layout_png.py --no-text $(FLOW_WORK)/results/sky130hd/rrbuf_trim/base/6_final.gds \
	    doc/rrbuf_trim.png 560

# Every configuration in signoff/ (the included limits files are not configurations); the verdict is the last
# line of each run, and only SIGNOFF PASS is signed off. signoff exits non-zero on FAIL and ERROR.
# Each drawn block's extraction (signoff extract: Magic, matched against the schematic) with its parallel fingers
# merged into one instance each (scripts/merge_parallel.tcl), the netlist that signoff/rrbuf.toml simulates. It is
# redone when the drawn cell, the schematic, the block's configuration or the merging script changes.
extracted: $(EXTRACTED)

define extract_rule
build/extracted/$(1).merged.spice: build/layout/$(1)/$(1).mag cells/$(1).spice signoff/$(1).toml scripts/merge_parallel.tcl
	@mkdir -p build/extracted
	@echo "extracting $(1) (signoff extract signoff/$(1).toml $(1))"
	@signoff extract signoff/$(1).toml $(1) > build/extract.$(1).log 2>&1 \
	    || { cat build/extract.$(1).log; echo "FAIL: signoff extract of $(1)"; exit 1; }
	@tclsh scripts/merge_parallel.tcl build/extracted/$(1).spice $$@
endef
$(foreach c,$(LAYOUT_CELLS),$(eval $(call extract_rule,$(c))))

# Extracted wiring of each drawn block's budgeted nets, against its budget (fF)
WIRING_rrbuf_input  := INN=30 INP=30 NDA=20 NDB=20 PDA=20 PDB=20
WIRING_rrbuf_sum    := GP=12 GN=12 NDA=20 NDB=20 PDA=20 PDB=20
WIRING_rrbuf_output := GP=12 GN=12 CCP=10 CCN=10
wiring: extracted
	@$(foreach c,$(LAYOUT_CELLS), \
	    echo "== extracted wiring of $(c) (build/extracted/$(c).spice)"; \
	    tclsh scripts/wiring.tcl build/extracted/$(c).spice $(WIRING_$(c));)

# Small pictures of the layouts for the documents (doc/CELL.png), from the GDS that Magic writes of each build.
PYTHON_EXE ?= python3
layout-png: layout
	@for c in $(LAYOUT_CELLS); do \
	    (cd build/layout/$$c && CELL=$$c magic -dnull -noconsole -rcfile $(MAGICRC) ../../../scripts/mag2gds.tcl \
	        > gds.log 2>&1) || { cat build/layout/$$c/gds.log; exit 1; }; \
	    test -f build/layout/$$c/$$c.gds || { echo "FAIL: no GDS of $$c"; exit 1; }; \
	    $(PYTHON_EXE) scripts/layout_png.py build/layout/$$c/$$c.gds doc/$$c.png 640; \
	done

signoff: $(SO) layout extracted
	@for c in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	    echo "== signoff run $$c"; \
	    n=$$(basename $$c .toml); \
	    { git rev-parse --short HEAD 2>/dev/null || echo unknown; } > build/signoff.$$n.commit; \
	    if [ -n "$$(git status --porcelain -- cells benches signoff rtl scripts 2>/dev/null)" ]; then \
	        echo "with uncommitted changes to cells, benches, signoff, rtl or scripts" >> build/signoff.$$n.commit; fi; \
	    signoff run $$c || exit 1; \
	done
	@echo "== signoff/pending (open items: not met yet, or not built yet)"
	@cat signoff/pending

readme:
	tclsh scripts/results_table.tcl

# The datasheet's curves (doc/curve_*.png): the loop, step, follow, op, trimcode and noise benches at the three corners
# (benches/plots.toml), and the mismatch samples of the last `make signoff` (build/signoff/rrbuf/spec/values.csv).
# gnuplot comes from Debian's gnuplot-nox, installed here when it is missing.
PLOT_JOBS ?= $(shell nproc)
plots: $(SO)
	@for c in $(LAYOUT_CELLS); do test -f build/extracted/$$c.merged.spice \
	    || { echo "FAIL: no build/extracted/$$c.merged.spice: run make extracted first"; exit 1; }; done
	@command -v gnuplot > /dev/null || { echo "installing gnuplot-nox"; \
	    DEBIAN_FRONTEND=noninteractive apt-get install -y -q gnuplot-nox > build/apt-gnuplot.log 2>&1 \
	    || { cat build/apt-gnuplot.log; exit 1; }; }
	@test -f build/signoff/rrbuf/spec/values.csv || { echo "FAIL: no build/signoff/rrbuf/spec/values.csv: run make signoff first"; exit 1; }
	signoff sim benches/plots.toml loop step follow op trimcode noise --corner typical,slow_cold,fast_hot --samples 0 \
	    -j $(PLOT_JOBS) --out build/plots/curves 2>&1 | tee build/plots.txt
	tclsh scripts/plots.tcl build/plots/curves build/signoff/rrbuf/spec/values.csv doc

# The mismatch record, outside CI: 200 trim searches and 200 DAC sweeps at typical, the quiescent current, the
# follower error after trim and the slowest decision over 30 samples at each corner, and the trim step at each
# corner's own temperature and at 27 C. Figures go to build/mismatch/GROUP.txt, statistics to record.txt.
MISMATCH_JOBS ?= $(shell nproc)
mismatch: $(SO) extracted
	mkdir -p build/mismatch
	signoff sim benches/mismatch.toml trim --corner typical --samples 200 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/trim200 2>&1 | tee build/mismatch/trim200.txt
	signoff sim benches/mismatch.toml trimspan --corner typical --samples 200 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/dac200 2>&1 | tee build/mismatch/dac200.txt
	signoff sim benches/mismatch.toml op trim --corner typical,slow_cold,fast_hot --samples 30 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/corners 2>&1 | tee build/mismatch/corners.txt
	signoff sim benches/mismatch.toml trimspan --corner typical,slow_cold,fast_hot --samples 0 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/lsb 2>&1 | tee build/mismatch/lsb.txt
	{ echo "== 200 searches at typical"; \
	  tclsh scripts/mismatch_record.tcl build/mismatch/trim200/spec/values.csv residual_signed:-500:500:20 \
	      offset_trimmed offset_untrimmed:0:7:7 decision follow_trimmed drift_stretch; \
	  echo "== 200 DAC sweeps at typical"; \
	  tclsh scripts/mismatch_record.tcl build/mismatch/dac200/spec/values.csv dnl_15_16 dnl_31_32:-0.15:0.15:12 \
	      dnl_47_48; \
	  echo "== 30 samples at each corner"; \
	  tclsh scripts/mismatch_record.tcl build/mismatch/corners/spec/values.csv iq_spread follow_trimmed decision; \
	} 2>&1 | tee build/mismatch/record.txt

# The pair-mode record, outside CI: the trim bench's three searches on 30 samples at each corner, at the corner's
# own temperature and supply (doc/mismatch.md)
mismatch-pair: $(SO) $(EXTRACTED)
	mkdir -p build/mismatch
	signoff sim benches/mismatch.toml trim --corner typical,slow_cold,fast_hot --samples 30 -j $(MISMATCH_JOBS) \
	    --out build/mismatch/pair 2>&1 | tee build/mismatch/pair.txt
	tclsh scripts/mismatch_record.tcl build/mismatch/pair/spec/values.csv follow_pair_record offset_pair_low_record \
	    offset_pair_high_record follow_trimmed decision decision_delta residual_signed 2>&1 | tee build/mismatch/pair_record.txt

# The crossings, outside CI: each block's shortest bench at the corners of benches/crossings.toml, the loop at
# 10 mV steps across the pairs' hand-over, and the trim search on a slow and a fast die at 27 C and 1.8 V.
# Each group's figures go to build/crossings/GROUP.txt, its runs to build/crossings/GROUP/.
CROSS_CORNERS  ?= ss_1v7_hot,ff_1v7_hot,ff_1v9_cold,sf_1v7,sf_1v9,fs_1v7,fs_1v9,tt_rc_high,tt_rc_low,ss_rc_low,ff_rc_high
CROSS_BENCHES  ?= cmsweep loop step startup op trimspan testmux follow
HANDOVER_CORNERS ?= slow_cold,sf_1v7,sf_1v9,fs_1v7,fs_1v9
HANDOVER_LEVELS := $(shell seq -s, 0.50 0.01 1.50)
CROSS_JOBS     ?= $(shell nproc)
crossings: $(SO) extracted
	mkdir -p build/crossings
	signoff sim benches/crossings.toml $(CROSS_BENCHES) --corner $(CROSS_CORNERS) --samples 0 -j $(CROSS_JOBS) \
	    --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.txt
	signoff sim benches/crossings.toml loop1 --corner $(HANDOVER_CORNERS) --samples 0 -j $(CROSS_JOBS) \
	    --at vin=$(HANDOVER_LEVELS) --out build/crossings/handover 2>&1 | tee build/crossings/handover.txt
	signoff sim benches/crossings.toml trim --corner ss_trim,ff_trim --samples 0 -j $(CROSS_JOBS) \
	    --out build/crossings/trim 2>&1 | tee build/crossings/trim.txt

test: lint synth rtl-test rtl-mutants cosim-order cosim-search cosim-rerun meas-test wiring signoff

clean:
	rm -rf build

# Records from the model, outside CI (doc/model.md). The model bench writes each corner's parameters into
# build/model/corners/spec/model/CORNER/model.params; each record reads them from there.
MODEL_JOBS    ?= 2
MODEL_CORNERS := typical:1.8 slow_cold:1.7 fast_hot:1.9
MODEL_PARAMS  := build/model/corners/spec/model
model-corners:
	mkdir -p build/model
	signoff sim signoff/rrbuf.toml model --corner typical,slow_cold,fast_hot --samples 0 -j $(MODEL_JOBS) \
	    --out build/model/corners 2>&1 | tee build/model/corners.txt

# Tests of the model bench's deck core and trim figures (scripts/model_trim.tcl)
model-trim-test:
	tclsh tests/meas/model_trim.tcl

# 10,000 trim searches of the engine against the model at typical, offsets over +-40 LSB from a fixed seed
model-yield: model-corners
	tclsh scripts/model_yield.tcl $(MODEL_PARAMS)/typical/model.params build/model/yield 10000 1 $(MODEL_JOBS) \
	    1.8 $(PRE_CLK) $(WAIT)

# Follower error over 0 to VDD at each corner
model-linearity: model-corners
	tclsh scripts/model_linearity.tcl build/model/linearity \
	    $(foreach c,$(MODEL_CORNERS),$(word 1,$(subst :, ,$(c)))=$(MODEL_PARAMS)/$(word 1,$(subst :, ,$(c)))/model.params:$(word 2,$(subst :, ,$(c))))

# Trim step against temperature: the model bench at typical process and supply, seven temperatures
model-lsb-temp:
	mkdir -p build/model
	signoff sim signoff/rrbuf.toml model --corner typical --at temp=-40,-15,10,27,50,75,105 --samples 0 \
	    -j $(MODEL_JOBS) --out build/model/lsb_temp 2>&1 | tee build/model/lsb_temp.log
	tclsh scripts/model_lsb_temp.tcl build/model/lsb_temp.log build/model/lsb_temp.txt
