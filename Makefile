PYTHON ?= python3
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

CONFIGS ?= signoff/ifamp.toml signoff/primitives.toml
SIZING_JOBS ?= 4
CELLS := $(shell $(PYTHON) -c "import sys, tomllib; [print(*tomllib.load(open(c, 'rb'))['library']['cells']) for c in sys.argv[1:]]" $(CONFIGS))
ifeq ($(strip $(CELLS)),)
$(error no cells could be read from $(CONFIGS))
endif
GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/netlist/%.spice)
SOURCES := $(wildcard huitile/*.py blocks/*.py blocks/*.json)

# a recipe that fails leaves no target that a later step could judge
.DELETE_ON_ERROR:

.PHONY: all deps layouts netlists signoff test rings bench gmid sizing sizing-check clean drivers branches couplings mismatch margins crossings tone extract

all: deps layouts netlists signoff

deps:
	@$(PYTHON) -c "import numpy, spicelib, pytest, klayout.db" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet -e .

layouts: $(GDS)

netlists: $(NETLISTS)

# IHP's PCell library writes its preprocessed modules to fixed names in
# TMPDIR and removes them after loading, so KLayout runs that start together
# race on those files; each run gets a TMPDIR of its own.
KLAYOUT_TMP = mkdir -p $(abspath build/tmp/$(1)) && TMPDIR=$(abspath build/tmp/$(1))

build/gds/%.gds: scripts/build_layout.py $(SOURCES)
	$(call KLAYOUT_TMP,$*) $(KLAYOUT) -zz -r scripts/build_layout.py -rd cell=$* -rd out=$@

build/netlist/%.spice: scripts/build_netlist.py $(SOURCES)
	$(PYTHON) scripts/build_netlist.py $* --out $@

signoff: layouts netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

rings: layouts
	$(PYTHON) scripts/check_rings.py --net VSS --well-net VDD,VCAS $(GDS)

test: deps layouts netlists
	$(PYTHON) -m pytest -q
	$(MAKE) --no-print-directory rings

bench: deps layouts netlists
	$(call KLAYOUT_TMP,bench) $(KLAYOUT) -zz -r scripts/bench.py
	$(PYTHON) scripts/extract_bench.py

# own RC extraction of every cell of the IF amplifier, then its comparison with
# signoff's extraction (signoff run signoff/ifamp.toml first) and the report
extract: layouts netlists
	$(PYTHON) scripts/extract.py
	$(PYTHON) scripts/extract.py --compare $(EXTRACT_ARGS)

gmid:
	$(PYTHON) scripts/gmid.py

sizing: layouts netlists
	signoff run signoff/ifamp.toml --only pex
	$(PYTHON) scripts/sizing.py

# reads the wiring that an earlier signoff run left in build/signoff/ifamp
sizing-check:
	$(PYTHON) scripts/sizing_check.py --jobs $(SIZING_JOBS)

clean:
	rm -rf build

drivers:
	$(PYTHON) scripts/drivers.py

couplings:
	$(PYTHON) scripts/couplings.py --strict

branches:
	$(PYTHON) scripts/branches.py build/signoff/ifamp/netlists/ifamp.spice

margins:
	$(PYTHON) scripts/margins.py

crossings:
	$(PYTHON) scripts/crossings.py $(CROSSINGS_ARGS)

tone:
	$(PYTHON) scripts/tone_check.py

mismatch: layouts netlists
	$(PYTHON) scripts/mismatch.py
