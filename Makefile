# taucap sampler: layouts, schematics, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff

CELLS := tc_mos_n tc_mos_p tc_ring tc_ring_ntap tc_capunit tc_ccarray tc_dac
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard taucap/*.py taucap/primitives/*.py)

.PHONY: all test check signoff sizing netlists clean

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

# our own layout check on every built cell; the named cells must have a closed guard ring
RINGED := tc_ring tc_ring_ntap tc_capunit tc_ccarray tc_dac
check: all
	$(PYTHON) -m taucap.checks.layout_check $(GDS) $(RINGED:%=--ring %)

signoff: all
	$(SIGNOFF) run signoff/primitives.toml
	$(SIGNOFF) run signoff/frontend.toml

sizing:
	$(PYTHON) -m taucap.sizing

clean:
	rm -rf build
