CORNER ?= tt
CONFIG := signoff/stofrac.toml

export PYTHONPATH := $(CURDIR)

include rtl/Makefile.inc

.PHONY: all setup build loop model test pytest signoff pending

all: build

setup:
	python3 -m pip install --quiet --disable-pip-version-check numpy scipy numba pytest matplotlib cocotb==2.1.0

build: cosim

loop: build
	signoff sim $(CONFIG) loop --corner $(CORNER)

# block benches at the corner, the fit and the model's figures
model:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending
