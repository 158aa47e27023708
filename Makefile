VENV ?= .venv
CONFIG = signoff/rioquell.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
VDD ?= 1.2
TEMP ?= 27
VIEW ?= sch
JOBS ?= 1
CORNERS = tt,ss_cold,ss_hot,ff_cold,ff_hot

export PATH := $(abspath $(VENV))/bin:$(PATH)
export PYTHONPATH := $(CURDIR)

SIMULATE = signoff sim $(CONFIG)

ifeq ($(VIEW),sch)
VIEW_FLAG = --schematic
else ifeq ($(VIEW),ext)
VIEW_FLAG =
else
$(error VIEW is sch or ext)
endif

.PHONY: venv tables size sim trim iip3 op test layout model datasheet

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

trim: venv
	$(SIMULATE) trim --corner $(CORNER) --samples 0 $(VIEW_FLAG)

iip3: venv
	$(SIMULATE) iip3 --corner tt,ss_cold --samples 0 $(VIEW_FLAG)

op: venv
	$(SIMULATE) op --corner $(CORNERS) --samples 0 $(VIEW_FLAG)

test: venv
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

# the drawn core, the model and the datasheet stand on signoff/pending until they are built
layout model datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@false
