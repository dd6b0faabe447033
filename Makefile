PYTHON ?= python3
SIGNOFF ?= signoff
STIMULUS = benches/stimulus/prbs7_1g25.inc benches/stimulus/prbs7_2g.inc

.PHONY: all setup stimulus test signoff check slice sizing clean

all: stimulus

# PRBS7 SOURCES
# The committed copies are checked against a fresh build by signoff's rebuilt check.
stimulus: $(STIMULUS) build/stimulus/prbs7_1g25.inc build/stimulus/prbs7_2g.inc

benches/stimulus/prbs7_1g25.inc build/stimulus/prbs7_1g25.inc: hopslice/prbs.py
	$(PYTHON) -m hopslice.prbs --rate 1.25e9 --start 2.4e-9 --output $@

benches/stimulus/prbs7_2g.inc build/stimulus/prbs7_2g.inc: hopslice/prbs.py
	$(PYTHON) -m hopslice.prbs --rate 2e9 --start 2.5e-9 --output $@

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/hopslice.toml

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
