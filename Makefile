VENV ?= .venv
CONFIG = signoff/rioquell.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
VIEW ?= sch
JOBS ?= 1
CODE ?=
OFFSET ?=
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot
CROSSINGS_CONFIG = bench/crossings.toml
CROSSINGS_RUNS = build/crossings
# the crossing where NF comes nearest its limit runs on the extracted netlist, the others on the schematic
CROSSINGS_EXTRACTED = ss_hot_bcs
CROSSINGS = python3 -m rioquell.crossings --config $(CROSSINGS_CONFIG) --benches op,startup,trim,wake \
	--extracted $(CROSSINGS_EXTRACTED) --runs $(CROSSINGS_RUNS)
INTEGRATION_CONFIG = bench/integration.toml
INTEGRATION_RUNS = build/integration
INTEGRATION = python3 -m rioquell.integration --config $(INTEGRATION_CONFIG) --runs $(INTEGRATION_RUNS)

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

SIMULATE = signoff sim $(CONFIG)
# the kit's PCell library writes a fixed file name into the temporary folder, so each KLayout run takes its own
KLAYOUT = tmp=$$(mktemp -d) && TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

ifeq ($(VIEW),sch)
VIEW_FLAG = --schematic
else ifeq ($(VIEW),ext)
VIEW_FLAG =
else
$(error VIEW is sch or ext)
endif

.PHONY: venv tables size sim trim iip3 op selfbias crossings gds layout plot test model datasheet
.PHONY: compression recovery twotone integration

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

tables: venv
	python3 -m rioquell.tables --out build/tables --jobs $(JOBS)

size: venv
	python3 -m rioquell.sizing --tables build/tables --circuits circuit --simulate

sim: venv
	$(SIMULATE) sim --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) --samples 0 $(VIEW_FLAG)

# OFFSET moves the code from the production code, to judge the codes either side of it
trim: venv
	TRIM_OFFSET=$(OFFSET) $(SIMULATE) trim --corner $(CORNER) --samples 0 $(VIEW_FLAG)

iip3: venv
	$(SIMULATE) iip3 --corner tt,ss_cold --samples 0 $(VIEW_FLAG)

op: venv
	$(SIMULATE) op --corner $(CORNERS) --samples 0 $(VIEW_FLAG)

selfbias: venv
	$(SIMULATE) selfbias --corner $(CORNERS) --samples 0 $(VIEW_FLAG)

# run once outside CI, two runs at a time since the machine is shared
crossings: venv gds
	rm -rf $(CROSSINGS_RUNS)
	logs=$$($(CROSSINGS) runs) && $(MAKE) --no-print-directory -j 2 $$logs
	$(CROSSINGS) write doc/crossings.md

# a run that fails keeps its log and leaves no values, and the record writes it as failed
$(CROSSINGS_RUNS)/%.log:
	mkdir -p $(@D)
	-signoff sim $(CROSSINGS_CONFIG) $(*D) --corner $(*F) -j 1 $(if $(filter $(*F),$(CROSSINGS_EXTRACTED)),,--schematic) \
		--samples 0 --out $(CROSSINGS_RUNS)/$* > $@ 2>&1

compression recovery twotone: venv
	signoff sim $(INTEGRATION_CONFIG) $@ --corner tt,ss_cold --samples 0 $(VIEW_FLAG)

# run once outside CI, two runs at a time since the machine is shared
integration: venv
	rm -rf $(INTEGRATION_RUNS)
	logs=$$($(INTEGRATION) runs) && $(MAKE) --no-print-directory -j 2 $$logs
	$(INTEGRATION) write doc/integration.md

# a run that fails keeps its log and leaves no figures, and the record writes it as failed
$(INTEGRATION_RUNS)/%.log:
	mkdir -p $(@D)
	-signoff sim $(INTEGRATION_CONFIG) $(*D) --corner $(*F) -j 1 --schematic --samples 0 --out $(INTEGRATION_RUNS)/$* > $@ 2>&1

gds:
	mkdir -p build/layout
	$(KLAYOUT) layout/lna.py; status=$$?; rm -rf $$tmp; exit $$status

layout: gds
	signoff run signoff/lna.toml -j $(JOBS)

plot: gds
	$(KLAYOUT) layout/plot.py; status=$$?; rm -rf $$tmp; exit $$status

# the configurations run side by side, since each leaves cores idle while its last few long benches run
test: venv gds
	python3 -m pytest -q tests
	mkdir -p build/test
	pids=""; for config in $(CONFIGS); do \
		signoff run $$config > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status

# CODE holds the model at one code, as the two-tone transient holds its mid-code
model: venv
	MODEL_CODE=$(CODE) $(SIMULATE) model --corner $(CORNER) --samples 0 $(VIEW_FLAG)

datasheet: venv
	python3 -m rioquell.datasheet
