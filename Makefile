# plumb-edge: benches through signoff, logic build and tests
CONFIG  := signoff/plumb_edge.toml
CORNER  ?= tt_27C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
PYTHON  ?= python3

BENCHES := dco dtc dtc_fb settle loop div2 phases bbpd bias refbuf logic

.PHONY: all rtl test pytest signoff pending $(BENCHES) settle-gain0 settle-gainhalf

all: rtl test

include rtl/Makefile.inc

# logic
rtl: rtl-lint rtl-synth rtl-cosim

# tests
test: pytest rtl-tests

pytest:
	$(PYTHON) -m pytest -q tests

# benches, one corner
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@

# settling run with the DTC gain forced to 0 and to half, at typical
settle-gain0 settle-gainhalf:
	signoff sim $(CONFIG) $(subst -,_,$@) --corner tt_27C_1v80 --out $(BUILD)/sim/$@

# whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending
