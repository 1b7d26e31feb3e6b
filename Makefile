# ------------------------------------------------------------------------------
# Makefile   build, typical run and checks of the VCO macro
# ------------------------------------------------------------------------------

SIGNOFF ?= signoff
TCLSH   ?= tclsh
comma   := ,
space   := $(empty) $(empty)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all typical check test signoff halving layout layout_png attempts crossings trim datasheet routed_png clean

all: typical

# ------------------------------------------------------------------------------
# Macro at typical
# ------------------------------------------------------------------------------

typical: layout
	$(SIGNOFF) sim signoff/vco.toml function --corner tt --out build/typical/function
	$(SIGNOFF) sim signoff/vco.toml power --corner tt --out build/typical/power

# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

check: test layout signoff

test:
	$(TCLSH) tests/run_tests.tcl
	$(PYTHON_EXE) tests/run_rules_tests.py

# signoff/vco.toml takes most of the run. The drawn blocks' configurations
# run beside it, one after another, on the cores that it leaves idle, and
# each run's output is printed whole once both lanes have ended.
MAIN_CONFIG   := signoff/vco.toml
BLOCK_CONFIGS := $(filter-out $(MAIN_CONFIG),$(CONFIGS))
JOBS          ?= $(shell nproc)
BLOCK_JOBS    := $(shell echo $$(( $(JOBS) > 7 ? $(JOBS) / 4 : 1 )))

signoff:
	@rm -rf build/logs && mkdir -p build/logs
	@( $(SIGNOFF) run -j $(JOBS) $(MAIN_CONFIG) > build/logs/$(notdir $(MAIN_CONFIG)).log 2>&1; \
	   echo $$? > build/logs/$(notdir $(MAIN_CONFIG)).rc ) & \
	for config in $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config); \
	    $(SIGNOFF) run -j $(BLOCK_JOBS) $$config > build/logs/$$name.log 2>&1; \
	    echo $$? > build/logs/$$name.rc; \
	done; \
	wait; \
	status=0; \
	for config in $(MAIN_CONFIG) $(BLOCK_CONFIGS); do \
	    name=$$(basename $$config); \
	    echo "signoff run $$config"; \
	    cat build/logs/$$name.log; \
	    rc=$$(cat build/logs/$$name.rc 2>/dev/null || echo missing); \
	    [ "$$rc" = 0 ] || { echo "signoff run $$config exited with $$rc"; status=1; }; \
	done; \
	echo "signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# ------------------------------------------------------------------------------
# Step halving of the function bench
# ------------------------------------------------------------------------------

# The function and balance decks are copied with their step halved to 1.5 ps,
# and each pair is run at tt. Their tank frequencies must agree to 0.05%, and
# the balance figures of each of two mismatch samples to 0.1 percentage point.
halving: layout
	mkdir -p build/halving
	sed -e 's/^\.tran 3p 12.5n 0 3p/.tran 1.5p 12.5n 0 1.5p/' \
	    -e 's#^\.include harness\.sp#.include $$ROOT/benches/harness.sp#' \
	    benches/function.sp > build/halving/function_half.sp
	sed -e 's/^\.tran 3p 6.3n 0 3p/.tran 1.5p 6.3n 0 1.5p/' \
	    -e 's#^\.include harness\.sp#.include $$ROOT/benches/harness.sp#' \
	    benches/balance.sp > build/halving/balance_half.sp
	printf '%s\n' 'include = "signoff/vco.toml"' '[[bench]]' 'name = "function_half"' \
	    'deck = "build/halving/function_half.sp"' \
	    'post = "tclsh tools/measure.tcl tone function.dat -from 3n"' \
	    '[[bench]]' 'name = "balance_half"' 'deck = "build/halving/balance_half.sp"' \
	    'post = "tclsh tools/measure.tcl tone balance.dat -from 3n"' > build/halving/halving.toml
	$(SIGNOFF) sim signoff/vco.toml function --corner tt --out build/halving/full
	$(SIGNOFF) sim build/halving/halving.toml function_half --corner tt --out build/halving/half
	$(SIGNOFF) sim signoff/vco.toml balance --corner tt --samples 2 --out build/halving/balance_full
	$(SIGNOFF) sim build/halving/halving.toml balance_half --corner tt --samples 2 --out build/halving/balance_half

# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

MAGIC      ?= magic
PYTHON_EXE ?= python3
MAGICRC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# Every drawn block is built in a folder of its own, because each script's
# generated device cells are saved beside it under names that the other
# scripts reuse. The GDS of each lands in build/layout.
LAYOUTS := vco_core vco_bias vco_buffer tspc_div2_fast tspc_div2 vco_macro

# rppd cells that each layout must hold (extblock marks them)
RPPD_CELLS_tspc_div2_fast := 0
RPPD_CELLS_tspc_div2      := 0

layout: $(addprefix layout_,$(LAYOUTS))

# The macro reads the leaves' GDS files.
layout_vco_macro: $(addprefix layout_,$(filter-out vco_macro,$(LAYOUTS)))

layout_%:
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1 \
	    || { tail -20 magic.log; exit 1; }
	test -s build/layout/$*/$*_magic.gds || { tail -20 build/layout/$*/magic.log; exit 1; }
	$(PYTHON_EXE) layout/extblock.py build/layout/$*/$*_magic.gds build/layout/$*.gds $* $(or $(RPPD_CELLS_$*),1)

# LEF abstract of the assembled macro, written by Magic from its GDS
LEFS := vco_macro

layout: $(addprefix lef_,$(LEFS))

lef_%: layout_%
	mkdir -p build/lef
	cd build/lef && CELL=$* GDS=../layout/$*.gds $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/lef.tcl < /dev/null > $*_lef.log 2>&1 \
	    || { tail -20 $*_lef.log; exit 1; }
	test -s build/lef/$*.lef || { tail -20 build/lef/$*_lef.log; exit 1; }

# PNG of each drawn block for the README and the datasheet
layout_png: layout
	for cell in $(LAYOUTS); do \
	    klayout -zz -rd gds=build/layout/$$cell.gds -rd png=doc/$${cell}_layout.png -r layout/snapshot.py || exit 1; \
	done

# ------------------------------------------------------------------------------
# Records made outside CI
# ------------------------------------------------------------------------------

# Three class-C attempts at five cases each, three runs at a time. Each
# case's signoff output is kept, failures too, and one record an attempt is
# generated into doc/class_c_attempts.
ATTEMPT_CASES := ss_hot ss_hot:1.32 ss_cold:1.32 ff_cold tt

attempts: layout
	rm -rf build/attempts
	mkdir -p build/attempts
	for attempt in 5x 7x coupling; do \
	    for case in $(ATTEMPT_CASES); do echo "$$attempt $$case" | tr ':' ' '; done; \
	done | xargs -P 3 -L 1 sh benches/attempts/run_case.sh
	$(TCLSH) benches/attempts/record.tcl build/attempts doc/class_c_attempts

# Each block's shortest bench once at the crossings of the specification's
# ranges, and the mode changes while oscillating. The record keeps every
# figure and row verdict that signoff printed, failures too.
CROSSING_CORNERS := ss_cold_high ff_hot_low tt_rlow_chigh tt_rhigh_clow ss_cold_rhigh_clow ff_cold_rlow_chigh

crossings: layout
	rm -rf build/crossings
	mkdir -p build/crossings
	for corner in $(CROSSING_CORNERS); do \
	    $(SIGNOFF) sim benches/crossings/crossings.toml bias buffer divider function startup quad \
	        --corner $$corner -j 4 --out build/crossings/$$corner > build/crossings/$$corner.log 2>&1; \
	    echo "exit $$?" >> build/crossings/$$corner.log; \
	done
	$(SIGNOFF) sim benches/crossings/crossings.toml enable_toggle code_step quad_enq_toggle quad_en_low --corner tt,ss_cold,ff_cold \
	    -j 4 --out build/crossings/modes > build/crossings/modes.log 2>&1; \
	    echo "exit $$?" >> build/crossings/modes.log
	$(TCLSH) benches/crossings/record.tcl build/crossings $(CROSSING_CORNERS) modes > doc/crossings_record.txt

# ------------------------------------------------------------------------------
# Trim table
# ------------------------------------------------------------------------------

# The trim bench at each corner fits the model, runs band_trim on it and
# confirms the picked code on the macro. Its fitted cards go to model/corners,
# where the logic bench reads them, and the table to doc/trim_table.rst.
TRIM_CORNERS := tt ss_hot ss_cold ff_cold

trim: layout
	rm -rf build/trim
	-$(SIGNOFF) sim signoff/vco.toml trim --corner $(subst $(space),$(comma),$(TRIM_CORNERS)) -j 4 --out build/trim
	$(TCLSH) tools/trim_table.tcl build/trim/spec/trim model/corners doc/trim_table.rst $(TRIM_CORNERS)

# ------------------------------------------------------------------------------
# Datasheet figures
# ------------------------------------------------------------------------------

ROUTED_GDS := build/flow/results/ihp-sg13g2/band_trim/base/6_final.gds

# PNG of the routed band_trim, from a fresh run of the flow bench
routed_png:
	$(TCLSH) benches/flow.tcl
	klayout -zz -rd gds=$(ROUTED_GDS) -rd png=doc/band_trim_routed.png -r flow/snapshot.py

# The figures and the results table come from the run folders of the last
# `signoff run signoff/vco.toml` (make check). KLayout draws them under -z, where Qt has a
# font database (the offscreen platform needs no display).
PLOT_RUN  ?= build/signoff/vco/spec
PLOT_NAME ?= the last signoff run

datasheet:
	$(TCLSH) tools/results_table.tcl $(PLOT_RUN)/values.csv "$(PLOT_NAME)" \
	    signoff/vco.limits.toml signoff/vco.toml > doc/results_table.rst
	QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -rd out=doc \
	    -rd model=$(PLOT_RUN)/model/tt \
	    -rd startup=$(PLOT_RUN)/startup/ss_hot \
	    -rd balance=$(PLOT_RUN)/balance -r tools/plots.py

clean:
	rm -rf build
