CORNER ?= tt
CONFIG := signoff/stofrac.toml

export PYTHONPATH := $(CURDIR)

include rtl/Makefile.inc

.PHONY: all build loop test pytest signoff pending

all: build

build: cosim

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending
