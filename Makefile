# plumb-edge: benches through signoff, logic build and tests
CONFIG  := signoff/plumb_edge.toml
CORNER  ?= tt_27C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
PYTHON  ?= python3
PYTHON_EXE ?= python3

BENCHES := dco dtc dtc_fb dco_start decap settle loop model model_review refspur refspur_standin div2 phases converter window_counter bbpd bias refbuf logic flow
CORNERS := tt_27C_1v80 ss_125C_1v71 ff_n40C_1v89
# benches that hold the DTC, which every configuration simulates from its merged extraction
DTC_BENCHES := dtc dtc_fb settle loop model model_review refspur refspur_standin
MERGED := $(BUILD)/extracted/dtc_merged.spice

.PHONY: all rtl sw test pytest signoff pending requirements layout extracted layout-check layout-plot coil-tolerance crossings model-review settle-gain0 settle-gainhalf phases-mismatch $(BENCHES)

all: rtl sw test

include rtl/Makefile.inc

# logic
rtl: rtl-lint rtl-synth rtl-cosim

# bring-up library for the C code's users and the ctypes shim
sw:
	$(MAKE) -f sw/Makefile BUILD=$(abspath $(BUILD))/sw

# tests
test: pytest rtl-tests

pytest: requirements
	$(PYTHON) -m pytest -q tests

# Python packages, installed on every call so a fresh machine needs no other step
requirements:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# benches, one corner, one simulator at a time
$(DTC_BENCHES) settle-gain0 settle-gainhalf crossings: $(MERGED)
$(BENCHES): requirements
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@ -j 1

# the model bench with the design review's cases that no row needs, at every corner, one after another
model-review: $(MERGED) requirements
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) model_review --corner $$corner --out $(BUILD)/sim/model-review-$$corner -j 1 || exit 1; \
	done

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

# short phases run over 8 mismatch samples and the converter bench over 30, at typical, into doc/phases-mismatch.md
# A failed sample does not stop make here, so the table still lists it, and the script then fails the target.
phases-mismatch: requirements
	-signoff sim $(CONFIG) phases --corner tt_27C_1v80 --at short_run=1 --samples 8 -j $(JOBS) --out $(BUILD)/sim/phases-mismatch
	-signoff sim $(CONFIG) converter --corner tt_27C_1v80 --samples 30 -j $(JOBS) --out $(BUILD)/sim/converter-mismatch
	$(PYTHON) scripts/phases_mismatch.py --phases $(BUILD)/sim/phases-mismatch --converter $(BUILD)/sim/converter-mismatch \
	  --samples 8 --converter-samples 30 --out doc/phases-mismatch.md

# drawn DTC, with the klayout module of PYTHON_EXE
layout:
	$(PYTHON_EXE) layout/dtc.py --out $(BUILD)/layout/dtc.gds

# implant around every diff and tap of the drawn DTC (nsd.5a, psd.5a), which the sign-off's DRC decks don't check
layout-check: layout
	$(PYTHON_EXE) scripts/implant_enclosure.py $(BUILD)/layout/dtc.gds --top dtc

# drawn DTC: Magic's flat extraction, then its parallel units merged into the netlist the benches simulate
# An empty dtc_extracted makes signoff extract with Magic instead of reading the merged file it is about to remake.
extracted: layout
	signoff extract signoff/dtc.toml dtc -D dtc_extracted= -j 1 --to $(BUILD)/extracted
	$(PYTHON) scripts/merge_extracted.py $(BUILD)/extracted/dtc.spice -o $(MERGED)

# the merged netlist on its own, so a bench target on a fresh clone draws and extracts the DTC first
$(MERGED): layout/dtc.py scripts/merge_extracted.py spice/dtc.spice
	$(MAKE) extracted

layout-plot: layout requirements
	$(PYTHON) scripts/plot_layout.py $(BUILD)/layout/dtc.gds -o doc/plots/dtc_layout.png

# whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending
