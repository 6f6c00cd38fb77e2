# plumb-edge: benches through signoff, logic build and tests
CONFIG  := signoff/plumb_edge.toml
CORNER  ?= tt_27C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
PYTHON  ?= python3

BENCHES := dco dtc dtc_fb dco_start decap settle loop model refspur refspur_standin div2 phases converter window_counter bbpd bias refbuf logic
CORNERS := tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89

.PHONY: all rtl test pytest signoff pending requirements coil-tolerance crossings settle-gain0 settle-gainhalf $(BENCHES)

all: rtl test

include rtl/Makefile.inc

# logic
rtl: rtl-lint rtl-synth rtl-cosim

# tests
test: pytest rtl-tests

pytest: requirements
	$(PYTHON) -m pytest -q tests

# Python packages, installed on every call so a fresh machine needs no other step
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# benches, one corner, one simulator at a time
$(BENCHES): requirements
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@ -j 1

# dco bench with the coil 3 % either side, at every corner
coil-tolerance:
	for corner in $(CORNERS); do for scale in 0.97 1.03; do \
	  signoff sim $(CONFIG) dco --corner $$corner --at coil_scale=$$scale -j 1 \
	    --out $(BUILD)/sim/coil-$$corner-$$scale; \
	done; done

# each block's shortest bench at the crossings of the ranges, two simulators at a time
crossings: requirements
	$(PYTHON) scripts/crossings.py run -j 2
	$(PYTHON) scripts/crossings.py report

# settling run with the DTC gain forced to 0 and to half, at typical
settle-gain0 settle-gainhalf:
	signoff sim $(CONFIG) $(subst -,_,$@) --corner tt_27C_1v80 --out $(BUILD)/sim/$@ -j 1

# whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending
