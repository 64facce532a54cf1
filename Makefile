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

# Each run folder gets one line naming its commit, tree and command, which the datasheet prints beside the
# run's figures. The tree's state is taken before the run, and a line left by an earlier run is removed first.
RUN_STATE = commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); \
	tree=$$(test -z "$$(git status --porcelain 2>/dev/null)" && echo clean tree || echo modified tree)
provenance = echo "commit $$commit, $$tree, $(1), $$(date -u +%F)" > $(2)/provenance.txt

signoff: build
	rm -f build/signoff/stofrac/provenance.txt
	$(RUN_STATE); signoff run $(CONFIG); status=$$?; \
	if [ -f build/signoff/stofrac/report.json ]; then $(call provenance,make signoff,build/signoff/stofrac); fi; \
	exit $$status

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff pending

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
	rm -f build/wireload/provenance.txt
	$(RUN_STATE); python3 -m stofrac.wireload $(if $(ESTIMATED),--estimated $(ESTIMATED)); status=$$?; \
	if [ -f build/wireload/table.md ]; then \
	$(call provenance,make wireload$(if $(ESTIMATED), ESTIMATED=$(ESTIMATED)),build/wireload); fi; \
	exit $$status

# The datasheet from finished runs, each folder with its provenance.txt. WHOLE lists runs of the whole
# transistor deck, one corner each. An empty WHOLE or BIST, or CI_TIMES=none, leaves that part out and the
# datasheet says so; build/ci.times is written by .ci/run alone.
RUN ?= build/signoff/stofrac
WIRELOAD ?= build/wireload
WHOLE ?= build/whole_tt build/whole_ff
BIST ?= build/bist
CI_TIMES ?= build/ci.times
.PHONY: datasheet datasheet-check
datasheet: | $(RUN)/provenance.txt $(WIRELOAD)/provenance.txt $(if $(BIST),$(BIST)/provenance.txt)
	python3 -m stofrac.datasheet --run $(RUN) --wireload $(WIRELOAD) $(addprefix --whole ,$(WHOLE)) \
		$(if $(BIST),--bist $(BIST)) --ci-times $(CI_TIMES)

datasheet-check:
	python3 -m stofrac.datasheet check --run $(RUN) doc/datasheet.md

# A missing default run is made first. The sign-off takes about 190 CPU-minutes (31 minutes on eight cores),
# and the wire-load run, which reuses it and runs the rows at twice the load, about 150 CPU-minutes more.
build/signoff/stofrac/provenance.txt:
	$(MAKE) signoff

build/wireload/provenance.txt: | build/signoff/stofrac/provenance.txt
	$(MAKE) wireload ESTIMATED=build/signoff/stofrac

build/bist/provenance.txt:
	$(MAKE) bist
