# plumb-edge: benches through signoff, logic build and tests
CONFIG  := signoff/plumb_edge.toml
CORNER  ?= tt_27C_1v80
JOBS    ?= $(shell nproc)
BUILD   := build
PYTHON  ?= python3

BENCHES := dco dtc dtc_fb settle loop div2 phases bbpd bias refbuf logic

.PHONY: all rtl test pytest signoff pending requirements $(BENCHES)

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

# benches, one corner
$(BENCHES): requirements
	signoff sim $(CONFIG) $@ --corner $(CORNER) --out $(BUILD)/sim/$@

# whole sign-off
signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@cat signoff/pending
