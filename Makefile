# taucap sampler: layouts, schematics, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := tc_mos_n tc_mos_p tc_ring tc_ring_ntap tc_capunit tc_ccarray tc_dac tc_mos_iso tc_swpair tc_topswitch
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard taucap/*.py taucap/primitives/*.py)

.PHONY: all test check signoff sizing netlists clean tran crossing crossing-ideal reset-cap mc500 reduce-check

all: $(GDS) $(NETLISTS)

$(GDS) &: $(SOURCES)
	$(PYTHON) -m taucap.build --out build/gds

$(NETLISTS) &: $(SOURCES)
	$(PYTHON) -m taucap.netlists --out build/netlist

# rewrite the committed schematics from their generator
netlists:
	$(PYTHON) -m taucap.netlists --out netlist

test: all
	$(PYTHON) -m pytest -q

# our own layout check, LU.b script and finder of shapes drawn twice on every
# built cell; the named cells must have a closed guard ring. All three run, so
# one failure does not hide another.
RINGED := tc_ring tc_ring_ntap tc_capunit tc_ccarray tc_dac tc_swpair tc_topswitch
check: all
	status=0; \
	$(PYTHON) -m taucap.checks.layout_check $(GDS) $(RINGED:%=--ring %) || status=1; \
	$(PYTHON) -m taucap.checks.rule_lub $(GDS) || status=1; \
	$(PYTHON) -m taucap.checks.shapes $(GDS) || status=1; \
	exit $$status

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/frontend.toml

# Transient weights of tc_dac at every corner against the .ac ones, too slow for
# CI. CI runs every configuration in signoff/, so this one is written to build/.
# signoff sim would put its runs under build/signoff/tran.sim.*, and --out keeps
# them here instead. The .ac deck has no supply, and signoff sim refuses such a
# deck over corners of different vdd, so it runs one corner at a time. The run
# times are read from each run's folder.
TRAN_CORNERS := tt ss_hot ff_cold
tran: all
	rm -rf build/tran
	mkdir -p build/tran
	printf '%s\n' 'include = "signoff/frontend.toml"' '' \
	    '[[bench]]' 'name = "linearity_ac"' 'deck = "benches/linearity.sp"' '' \
	    '[[bench]]' 'name = "linearity_tran"' 'deck = "benches/linearity_tran.sp"' 'minutes = 60' \
	    > build/tran/tran.toml
	$(SIGNOFF) sim build/tran/tran.toml linearity_tran --corner $$(echo $(TRAN_CORNERS) | tr ' ' ,) \
	    --samples 0 -j 3 --out build/tran/tran > build/tran/tran.txt 2>&1 & \
	for corner in $(TRAN_CORNERS); do \
	    $(SIGNOFF) sim build/tran/tran.toml linearity_ac --corner $$corner --samples 0 -j 1 \
	        --out build/tran/ac_$$corner >> build/tran/ac.txt 2>&1 || failed=1; \
	done; \
	wait $$! || failed=1; \
	cat build/tran/ac.txt build/tran/tran.txt; test -z "$$failed"
	printf '%s\n' 'Largest differences of the tc_dac weights in LSB, transient against .ac' '' \
	    > build/tran/result.txt
	printf '%-8s %9s %7s %10s %10s %10s  %s\n' corner 'tran (s)' 'ac (s)' driven floating msb 'within 0.1 LSB' \
	    >> build/tran/result.txt
	for corner in $(TRAN_CORNERS); do \
	    ac=build/tran/ac_$$corner/spec/linearity_ac/$$corner; tran=build/tran/tran/spec/linearity_tran/$$corner; \
	    $(PYTHON) -m taucap.analysis.agree $$ac/run.log $$tran/run.log > build/tran/$$corner.txt || failed=1; \
	    printf '%-8s %9d %7d %s\n' $$corner \
	        $$(( $$(stat -c %Y $$tran/run.log) - $$(stat -c %Y $$tran/run.log.cmd) )) \
	        $$(( $$(stat -c %Y $$ac/run.log) - $$(stat -c %Y $$ac/run.log.cmd) )) \
	        "$$($(PYTHON) -m taucap.analysis.agree --row $$ac/run.log $$tran/run.log)" >> build/tran/result.txt; \
	done; \
	cat build/tran/result.txt; test -z "$$failed"

# Levels of codes 512 and 768 from a transient of tc_dac at tt against the loop on
# the .ac weights, outside CI like tran. VREF is the tt corner's. The deck runs at
# reltol 1e-4 and vntol 1e-7, and TOLERANCE=tight runs a copy of it at 1e-5 and
# 1e-8 into its own folder, so that both runs can stand side by side.
# crossing-ideal runs the same deck with every reset nmos of tc_dac replaced by
# an ideal switch on RESET.
TOLERANCE ?= normal
TIGHT := $(filter tight,$(TOLERANCE))
TOLERANCE_PAIR := $(if $(TIGHT),reltol=1e-5 vntol=1e-8,reltol=1e-4 vntol=1e-7)
CROSSING_MINUTES := $(if $(TIGHT),180,60)

# $(1) folder, $(2) the bench's key and value, $(3) the log that holds its figures
define crossing_run
	rm -rf $(1)
	mkdir -p $(1)
	sed 's/reltol=1e-4 vntol=1e-7/$(TOLERANCE_PAIR)/' benches/crossing_tran.sp > $(1)/crossing_tran.sp
	grep -q '^\.option .*method=gear $(TOLERANCE_PAIR)$$' $(1)/crossing_tran.sp
	printf '%s\n' 'include = "signoff/frontend.toml"' '' \
	    '[[bench]]' 'name = "linearity_ac"' 'deck = "benches/linearity.sp"' '' \
	    '[[bench]]' 'name = "crossing_tran"' $(2) 'minutes = $(CROSSING_MINUTES)' \
	    > $(1)/crossing.toml
	$(SIGNOFF) sim $(1)/crossing.toml crossing_tran --corner tt --samples 0 -j 1 \
	    --out $(1)/tran > $(1)/tran.txt 2>&1 & \
	$(SIGNOFF) sim $(1)/crossing.toml linearity_ac --corner tt --samples 0 -j 1 \
	    --out $(1)/ac > $(1)/ac.txt 2>&1 || failed=1; \
	wait $$! || failed=1; \
	cat $(1)/ac.txt $(1)/tran.txt; test -z "$$failed"
	ac=$(1)/ac/spec/linearity_ac/tt; tran=$(1)/tran/spec/crossing_tran/tt; \
	$(PYTHON) -m taucap.analysis.crossing --vref 3.0 $$ac/run.log $$tran/$(3) \
	    > $(1)/result.txt || failed=1; \
	printf '\n%s\nngspice run times: crossing_tran %d s, linearity_ac %d s\n' '$(TOLERANCE_PAIR)' \
	    $$(( $$(stat -c %Y $$tran/$(3)) - $$(stat -c %Y $$tran/$(3).cmd) )) \
	    $$(( $$(stat -c %Y $$ac/run.log) - $$(stat -c %Y $$ac/run.log.cmd) )) >> $(1)/result.txt; \
	cat $(1)/result.txt; test -z "$$failed"
endef

crossing: all
	$(call crossing_run,build/crossing$(if $(TIGHT),_tight),'deck = "build/crossing$(if $(TIGHT),_tight)/crossing_tran.sp"',run.log)

crossing-ideal: all
	$(call crossing_run,build/crossing_ideal$(if $(TIGHT),_tight),'cell = "tc_dac"' \
	    'command = "$(PYTHON) -m taucap.analysis.ideal_reset build/crossing_ideal$(if $(TIGHT),_tight)/crossing_tran.sp"',command.log)

# Drain capacitance and off current of one reset nmos at tt over the inner node's
# range, outside CI; the kit's .spiceinit goes beside the deck, found as taucap.tech finds it.
reset-cap:
	rm -rf build/reset_cap
	mkdir -p build/reset_cap
	$(PYTHON) -c 'import shutil; from taucap import tech; shutil.copy(tech.kit_path(tech.SPICEINIT_FILE), "build/reset_cap")'
	kit=$$($(PYTHON) -c 'from taucap import tech; print(tech.KIT)') && \
	root=$$($(PYTHON) -c 'from taucap import tech; print(tech.pdk_root())') && \
	cd build/reset_cap && PDK=$$kit PDK_ROOT=$$root ngspice -b ../../benches/reset_drain_cap.sp > run.log 2>&1
	grep -E '^(vd = |ramp at)' build/reset_cap/run.log > build/reset_cap/result.txt; cat build/reset_cap/result.txt
	test $$(grep -c 'cdrain_ff = [0-9]' build/reset_cap/result.txt) -eq 10

# The linearity bench over 500 mismatch samples at tt, outside CI. The table and
# the histograms go to doc/, named after the run; MC_RUN names it there.
MC_SAMPLES := 500
MC_JOBS ?= 4
MC_RUN ?= make mc500 on commit $(shell git rev-parse --short HEAD 2>/dev/null)
mc500: all
	rm -rf build/mc500
	$(SIGNOFF) sim signoff/frontend.toml linearity --corner tt --samples $(MC_SAMPLES) -j $(MC_JOBS) \
	    --out build/mc500 > build/mc500.txt 2>&1 || { tail -20 build/mc500.txt; exit 1; }
	$(PYTHON) -m taucap.analysis.mc build/mc500/spec/linearity --samples $(MC_SAMPLES) \
	    --run "$(MC_RUN)" --table doc/mc500.rst --plot doc/mc500.svg

# One shortened conversion on the full and on the reduced tc_dac at tt, outside
# CI: five inputs, the five full runs side by side, and the reduced runs again at
# tenfold tighter tolerances. Then the time of a 2 us conversion on the reduced
# array alone, at tt and at ss_hot, one run after the other.
REDUCE_CHECK := build/reduce_check
reduce-check: all
	rm -rf $(REDUCE_CHECK)
	mkdir -p $(REDUCE_CHECK)
	printf '%s\n' 'include = "signoff/frontend.toml"' '' \
	    '[[bench]]' 'name = "reduce_check"' 'cell = "tc_dac"' \
	    'command = "$(PYTHON) -m taucap.analysis.reduce_check check --report $(REDUCE_CHECK)/check.txt"' \
	    'minutes = 120' '' \
	    '[[bench]]' 'name = "reduce_speed"' 'cell = "tc_dac"' \
	    'command = "$(PYTHON) -m taucap.analysis.reduce_check speed"' \
	    > $(REDUCE_CHECK)/reduce_check.toml
	$(SIGNOFF) sim $(REDUCE_CHECK)/reduce_check.toml reduce_check --corner tt --samples 0 -j 1 \
	    --out $(REDUCE_CHECK)/check > $(REDUCE_CHECK)/check_sim.txt 2>&1 || { tail -20 $(REDUCE_CHECK)/check_sim.txt; exit 1; }
	$(SIGNOFF) sim $(REDUCE_CHECK)/reduce_check.toml reduce_speed --corner tt,ss_hot --samples 0 -j 1 \
	    --out $(REDUCE_CHECK)/speed > $(REDUCE_CHECK)/speed_sim.txt 2>&1 || { tail -20 $(REDUCE_CHECK)/speed_sim.txt; exit 1; }
	cat $(REDUCE_CHECK)/check.txt $(REDUCE_CHECK)/check_sim.txt $(REDUCE_CHECK)/speed_sim.txt
	for corner in tt ss_hot; do echo "$$corner:"; \
	    cat $(REDUCE_CHECK)/speed/spec/reduce_speed/$$corner/command.log; done

sizing:
	$(PYTHON) -m taucap.sizing

clean:
	rm -rf build
