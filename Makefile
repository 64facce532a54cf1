CORNER ?= tt
CONFIG := signoff/stofrac.toml

export PYTHONPATH := $(CURDIR)

include rtl/Makefile.inc

.PHONY: all setup build loop loop-full test pytest signoff pending

all: build

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy numba pytest matplotlib

build: cosim

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# the whole transistor deck for 120 reference cycles, about 25 CPU-minutes at tt
loop-full: build
	STOFRAC_LOOP_RUN=full signoff sim $(CONFIG) loop --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending
