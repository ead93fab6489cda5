PDK_ROOT ?= /opt/pdk
KIT      := $(PDK_ROOT)/ihp-sg13g2
CELLS    := $(KIT)/libs.ref/sg13g2_stdcell
PYTHON   ?= python3
export TMPDIR := /tmp

.PHONY: all sequencer check signoff test accept-plot review crossings s4-held s4-limit-held clean

all: sequencer layout

# SEQUENCER
sequencer: build/wake_seq.spice

build/sg13g2_typ.lib: $(CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
	mkdir -p build
	cp $< $@

build/wake_seq.json: rtl/wake_seq.sv scripts/synth_wake_seq.ys build/sg13g2_typ.lib
	yosys -q -l build/wake_seq.synth.log -s scripts/synth_wake_seq.ys

build/wake_seq.spice: build/wake_seq.json wasvco/cellnet.py
	$(PYTHON) -m wasvco.cellnet $< wake_seq --cells $(CELLS)/spice/sg13g2_stdcell.spice -o $@

# SIGN-OFF AND TESTS
check: signoff test

# The core's sign-off runs on two cores beside the macro's, whose runs fill the
# machine for the larger part of CI; its log follows the macro's.
signoff: all
	signoff run signoff/core.toml -j 2 > build/signoff-core.log 2>&1 & core=$$!; \
	signoff run signoff/wasvco.toml; wasvco=$$?; \
	wait $$core; core=$$?; cat build/signoff-core.log; \
	test $$wasvco -eq 0 && test $$core -eq 0

test: all
	$(PYTHON) -m pytest -q tests

accept-plot: all
	signoff sim signoff/wasvco.toml accept --corner tt --out build/accept-plot
	$(PYTHON) -m wasvco.plot_accept build/accept-plot/spec/accept/tt doc/accept_tt.png

# Benches too long for CI, each at every corner that its rows name (doc/review_runs.rst).
# A bench that misses a row or fails is reported, and the others still run.
REVIEW := wakevdd wakevddworst wakeworst restart collapse stress_run stress_vdd ring doubler doubler_back halt clkgen

review: all
	mkdir -p build/review
	status=0; for bench in $(REVIEW); do \
	  signoff sim benches/review.toml $$bench > build/review/$$bench.log 2>&1 || status=1; \
	  tail -n 20 build/review/$$bench.log; \
	done; exit $$status

# clock05, pump06 and wake at the crossings of benches/crossings.toml, one corner a target,
# so that make -k -j2 crossings runs two corners at once and goes on past a miss
# (doc/review_runs.rst)
CROSSINGS := ss_cold_hv ff_hot_lv ss_cold_bcs ff_hot_wcs

crossings: $(CROSSINGS:%=build/crossings/%.log)

build/crossings/%.log: all
	mkdir -p build/crossings
	status=0; signoff sim benches/crossings.toml clock05 pump06 wake --corner $* -j 3 \
	  --out build/crossings/$* > $@.part 2>&1 || status=1; \
	mv $@.part $@; tail -n 30 $@; exit $$status

# CORE LAYOUT
# Magic draws the core, and a KLayout step then adds the resistor layers and the
# thick-oxide fill that Magic leaves out of its GDS.
.PHONY: layout layout-plot

layout:
	mkdir -p build
	magic -dnull -noconsole -rcfile $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/core.magic.log
	$${PYTHON_EXE:-python3} layout/fix_layers.py build/core.gds

layout-plot: layout
	KLAYOUT_PATH=$(KIT)/libs.tech/klayout $${PYTHON_EXE:-python3} layout/plot.py build/core.gds doc/core_layout.png

# REVIEW COPIES
# $(call patched_copy,FOLDER,PATCH): the tracked tree copied to FOLDER, the
# deliberate test bug in PATCH applied, and the copy's sequencer and core built
define patched_copy
rm -rf $(1) && mkdir -p $(1)
git ls-files | tar -cf - -T - | tar -xf - -C $(1)
cd $(1) && patch -p1 < $(2) && $(MAKE) -s sequencer layout
endef

# restart, doubler_back and collapse on a copy whose S4 comparator is held in its
# closing state; their rows must fail there while VOUT is under the output limit
# (doc/review_runs.rst)
s4-held: all
	$(call patched_copy,build/s4_held,tests/cases/review/s4_comparator_held.patch)
	cd build/s4_held && for bench in restart doubler_back collapse; do \
	  for corner in tt slow; do \
	    signoff sim benches/review.toml $$bench --corner $$corner -j 2 > $$bench.$$corner.log 2>&1; \
	    tail -n 12 $$bench.$$corner.log; \
	  done; \
	done

# collapse_high at slow on a copy whose S4 comparator and output limit are both
# held, so S4 closes while VOUT is over its limit; collapse_high_back must fail
# there (doc/review_runs.rst)
s4-limit-held: all
	$(call patched_copy,build/s4_limit_held,tests/cases/review/s4_and_limit_held.patch)
	cd build/s4_limit_held && signoff sim benches/review.toml collapse --corner slow \
	  --at vsource=1.16 --at vstored=2.0 > collapse_high.slow.log 2>&1; \
	  tail -n 12 collapse_high.slow.log

# dark at tt and fast on a copy whose stop comparator has lost its power-up
# devices; its rows must fail there (doc/review_runs.rst)
.PHONY: dark-undone
dark-undone: all
	$(call patched_copy,build/dark_undone,tests/cases/review/dark_fix_undone.patch)
	cd build/dark_undone && signoff sim signoff/wasvco.toml dark --corner tt,fast -j 2 \
	  > dark.log 2>&1; tail -n 12 dark.log

clean:
	rm -rf build
