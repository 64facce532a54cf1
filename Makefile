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

# the whole transistor deck at the corner in place of the split, for the record outside CI (30 to 40 CPU-minutes)
.PHONY: loop-whole
loop-whole: build
	$(call recorded,STOFRAC_WHOLE_DECK=1 signoff sim $(CONFIG) loop --corner $(CORNER) --out build/whole/$(CORNER),make loop-whole CORNER=$(CORNER),build/whole/$(CORNER))

# signoff sim asks every row of the bench at the one corner, and the blocks bench measures reference_spur at ss
# alone, so at tt and ff that row reads "not measured" and the command exits 1 after the rest has been printed
SIM_STATUS = echo "signoff sim exited $$status at $(CORNER): 0 when every row of the bench is measured and met there, \
1 when a run failed or a row was missed or not measured (its row lines above say which)"; exit $$status

# block benches at the corner, the model's rows, then the fitted parameters with their sources
MODEL_RUN = build/model/$(CORNER)
model:
	@status=0; signoff sim $(CONFIG) blocks --corner $(CORNER) --out $(MODEL_RUN) || status=$$?; \
	python3 -m stofrac.models.fit $(MODEL_RUN)/spec/blocks/$(CORNER)/measurements.json $(MODEL_RUN)/fitted_$(CORNER).json || exit $$?; \
	$(SIM_STATUS)

# the fractional spur sweep on the corner's committed fit, FRAC's own spectrum and the sweep's time
FRAC ?= 0x80000
.PHONY: spurs
spurs:
	python3 -m stofrac.models.fracspur --corner $(CORNER) --frac $(FRAC) --plot plots/fracspur.png

# the blocks bench at the corner, then its jitter estimate by source and a plot of the phase noise by source
BUDGET_RUN = build/budget/$(CORNER)/spec/blocks/$(CORNER)
.PHONY: budget
budget:
	@status=0; signoff sim $(CONFIG) blocks --corner $(CORNER) --out build/budget/$(CORNER) || status=$$?; \
	python3 -m stofrac.measurements.noise report $(BUDGET_RUN)/noise.json || exit $$?; \
	python3 -m stofrac.measurements.noise plot $(BUDGET_RUN)/noise.json plots/phase_noise_$(CORNER).png \
		--generated-by "make budget CORNER=$(CORNER)" || exit $$?; \
	$(SIM_STATUS)

pytest:
	python3 -m pytest -q tests

# Each run folder that ends with exit status 0 gets one line naming its commit, tree and command, which the
# datasheet prints beside the run's figures. The tree's state is taken before the run, and a line left by an
# earlier run is removed first.
# $(call recorded,COMMAND,NAME,FOLDER) runs COMMAND and, where it exits 0, names the run NAME in FOLDER
recorded = rm -f $(3)/provenance.txt; \
	commit=$$(git rev-parse --short HEAD 2>/dev/null || echo none); \
	tree=$$(test -z "$$(git status --porcelain 2>/dev/null)" && echo clean tree || echo modified tree); \
	$(1); status=$$?; \
	if [ $$status = 0 ]; then echo "commit $$commit, $$tree, $(2), $$(date -u +%F)" > $(3)/provenance.txt; fi; \
	exit $$status

signoff: build
	$(call recorded,signoff run $(CONFIG),make signoff,build/signoff/stofrac)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff datasheet-check pending

# the monitor's code read through the register bus on the transistor ring and div16 at the corner, then the
# 4096-cycle test gate on the model over the range
.PHONY: bist
bist: build
	$(call recorded,python3 -m stofrac.benches.bist --corner $(CORNER),make bist CORNER=$(CORNER),build/bist/$(CORNER))

# the logic's stock OpenROAD flow and its figures, and the picture of a finished run's layout
.PHONY: flow flow-plot
flow:
	signoff sim $(CONFIG) flow --out build/flow

# KLayout's Python module comes with the machine's PYTHON_EXE
PYTHON_EXE ?= /opt/eda/bin/python3
flow-plot:
	$(PYTHON_EXE) -m stofrac.measurements.flowplot build/flow/spec/flow/tt/orfs/results/asap7/stofrac_ctrl/base/6_final.gds

# the specification's rows at the estimated and at twice the estimated wire load, ESTIMATED=FOLDER reuses a run
.PHONY: wireload
wireload: build
	$(call recorded,python3 -m stofrac.benches.wireload $(if $(ESTIMATED),--estimated $(ESTIMATED)),make wireload$(if $(ESTIMATED), ESTIMATED=$(ESTIMATED)),build/wireload)

# The datasheet from finished runs, each folder with its provenance.txt. WHOLE lists runs of the whole
# transistor deck, one corner each. An empty WHOLE or BIST, or CI_TIMES=none, leaves that part out and the
# datasheet says so; build/ci.times is written by .ci/run alone. BIST lists make bist's folders, one corner each.
# EARLIER, empty by default, names an earlier sign-off run whose worst figures are printed beside the run's.
RUN ?= build/signoff/stofrac
WIRELOAD ?= build/wireload
WHOLE ?= build/whole/tt build/whole/ff
BIST ?= build/bist/tt build/bist/ss build/bist/ff
CI_TIMES ?= build/ci.times
EARLIER ?=
.PHONY: datasheet datasheet-check
datasheet: | $(RUN)/provenance.txt $(WIRELOAD)/provenance.txt $(addsuffix /provenance.txt,$(WHOLE) $(BIST)) \
	$(filter-out none,$(CI_TIMES))
	python3 -m stofrac.reports.datasheet --run $(RUN) --wireload $(WIRELOAD) $(addprefix --whole ,$(WHOLE)) \
		$(addprefix --bist ,$(BIST)) --ci-times $(CI_TIMES) $(addprefix --earlier ,$(EARLIER))

datasheet-check:
	python3 -m stofrac.reports.datasheet check --run $(RUN) doc/datasheet.md

# A missing default run is made first. .ci/run makes the sign-off's run and its CPU time, about 190 CPU-minutes
# (31 minutes on eight cores); the wire-load run, which reuses it and runs the rows at twice the load, takes about
# 150 CPU-minutes more, the read-back about 20 and each whole deck about 47.
build/signoff/stofrac/provenance.txt:
	bash .ci/run

build/ci.times: | build/signoff/stofrac/provenance.txt
	@test -f $@ || { echo "$@ is written by .ci/run alone; run bash .ci/run, or give CI_TIMES=none"; exit 1; }

build/whole/%/provenance.txt:
	$(MAKE) loop-whole CORNER=$*

build/wireload/provenance.txt: | build/signoff/stofrac/provenance.txt
	$(MAKE) wireload ESTIMATED=build/signoff/stofrac

build/bist/%/provenance.txt:
	$(MAKE) bist CORNER=$*
