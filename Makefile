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

# the fractional spur sweep on the corner's committed fit, FRAC's own spectrum and the sweep's time
FRAC ?= 0x80000
.PHONY: spurs
spurs:
	python3 -m stofrac.fracspur --corner $(CORNER) --frac $(FRAC) --plot plots/fracspur.png

# the blocks bench at the corner, then its jitter estimate by source and a plot of the phase noise by source
BUDGET_RUN = build/budget/$(CORNER)/spec/blocks/$(CORNER)
.PHONY: budget
budget:
	signoff sim $(CONFIG) blocks --corner $(CORNER) --out build/budget/$(CORNER)
	python3 -m stofrac.noise report $(BUDGET_RUN)/noise.json
	python3 -m stofrac.noise plot $(BUDGET_RUN)/noise.json plots/phase_noise_$(CORNER).png \
		--generated-by "make budget CORNER=$(CORNER)"

pytest:
	python3 -m pytest -q tests

signoff: build
	signoff run $(CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

# the monitor's code read through the register bus on the transistor ring and div16 at the corner, then the
# 4096-cycle test gate on the model over the range
.PHONY: bist
bist: build
	python3 -m stofrac.bist --corner $(CORNER)

# the logic's stock OpenROAD flow and its figures, and the picture of a finished run's layout
.PHONY: flow flow-plot
flow:
	signoff sim $(CONFIG) flow --out build/flow

# KLayout's Python module comes with the machine's PYTHON_EXE
PYTHON_EXE ?= /opt/eda/bin/python3
flow-plot:
	$(PYTHON_EXE) -m stofrac.flowplot build/flow/spec/flow/tt/orfs/results/asap7/stofrac_ctrl/base/6_final.gds

# the specification's rows at the estimated and at twice the estimated wire load, ESTIMATED=FOLDER reuses a run
.PHONY: wireload
wireload: build
	python3 -m stofrac.wireload $(if $(ESTIMATED),--estimated $(ESTIMATED))
