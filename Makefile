PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
SIGNOFF ?= signoff
CONFIGS := hopslice hs_srlatch
DRAWN := hs_srlatch

.PHONY: all setup stimulus stimulus-update layout layout-png test signoff check slice sizing clean

all: stimulus layout

# PRBS7 SOURCES
# The benches read the committed copies under benches/stimulus. A build writes fresh ones under build/,
# and signoff's rebuilt check compares the two; `make stimulus-update` rewrites the committed copies.
stimulus: build/stimulus/prbs7_1g25.inc build/stimulus/prbs7_2g.inc

build/stimulus/prbs7_1g25.inc: hopslice/prbs.py
	$(PYTHON) -m hopslice.prbs --rate 1.25e9 --start 2.4e-9 --output $@

build/stimulus/prbs7_2g.inc: hopslice/prbs.py
	$(PYTHON) -m hopslice.prbs --rate 2e9 --start 2.5e-9 --output $@

stimulus-update: stimulus
	cp build/stimulus/prbs7_1g25.inc build/stimulus/prbs7_2g.inc benches/stimulus/

# LAYOUT
# One klayout.db script draws every drawn cell; GDS stays under build/.
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/draw.py
	$(KLAYOUT_PYTHON) layout/draw.py $*

# The layout pictures under doc/ are committed, and remade only on request.
layout-png:
	$(KLAYOUT_PYTHON) layout/draw.py --png $(DRAWN)

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The configurations run concurrently; each writes under its own build/signoff/NAME.
signoff: all
	$(MAKE) --no-print-directory -k -j $(words $(CONFIGS)) --output-sync=target $(CONFIGS:%=signoff-%)

signoff-%:
	$(SIGNOFF) run signoff/$*.toml

check: test signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# MAIN JOB: PRBS7 SLICE AT TT
slice: all
	$(SIGNOFF) sim signoff/hopslice.toml prbs --corner tt
	$(SIGNOFF) sim signoff/hopslice.toml delay --corner tt

sizing:
	$(PYTHON) -m sizing

clean:
	rm -rf build
