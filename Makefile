PYTHON3 ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build
CONFIG := signoff/npcpl.toml
CORNERS ?= typ,slow
JOBS ?=
ONLY ?=

comma := ,
CORES := $(if $(JOBS),-j $(JOBS))
WORKERS := $(if $(JOBS),--jobs $(JOBS))

# what the drawing reads
SOURCES := $(shell find flupa -name '*.py')
SCHEMATICS := $(wildcard cells/*.spice)
TYPICAL := $(wildcard lib/*.lib)
KIT_RULES := $(if $(PDK_ROOT),$(addprefix $(PDK_ROOT)/ihp-sg13g2/, \
	libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
	libs.tech/klayout/tech/sg13g2.lyp \
	libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef))

# stamps of the steps that write many files
DRAWN := $(BUILD)/stamps/drawn
EXTRACTED := $(BUILD)/stamps/extracted
CHARACTERISED := $(BUILD)/stamps/char-$(subst $(comma),-,$(CORNERS))

# signoff plants each [[fault]] in a copy of the project and runs 'make cells' there, in the environment of
# this run, so the build that it judges must lie inside the project and reach the copy as a relative BUILD.
# MAKEFLAGS is dropped because it would carry an absolute BUILD into the copy, which would then draw the
# fault into this build.
INSIDE := $(patsubst $(CURDIR)/%,%,$(abspath $(BUILD)))

.PHONY: all cells extract char views study size series test signoff check clean

all: char

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# every cell and the abutment array, with GDS, CDL, LEF and Verilog
cells: $(DRAWN)

$(DRAWN): $(SOURCES) $(SCHEMATICS) $(TYPICAL) pyproject.toml $(CONFIG) $(KIT_RULES) $(VENV)/installed
	$(PYTHON) -m flupa.cli library --out $(BUILD)
	mkdir -p $(@D)
	touch $@

# the netlists that characterisation and the studies simulate
extract: $(EXTRACTED)

$(EXTRACTED): $(DRAWN) $(CONFIG)
	signoff extract $(CONFIG) -D build=$(BUILD) --to $(BUILD)/extracted --out $(BUILD)/signoff/extract $(CORES)
	touch $@

# Liberty of every cell at every corner, in $(BUILD)/lib
char: $(CHARACTERISED)

$(CHARACTERISED): $(EXTRACTED) $(wildcard flupa/char/*.py)
	$(PYTHON) -m flupa.cli char --corner $(CORNERS) --build $(BUILD) $(WORKERS)
	touch $@

# copy the rebuilt LEF and Liberty over the committed views, then the Verilog, the cell figures and the picture that follow them
views: char
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(MAKE) cells
	cp $(BUILD)/verilog/*.v verilog/
	$(PYTHON) tools/celltable.py
	$(PYTHON) tools/picture.py $(BUILD)/gds/npx_xor2.gds doc/npx_xor2.png

$(VENV)/study: $(VENV)/installed
	$(PYTHON) -m pip install --quiet -e '.[test,study]'
	touch $@

# both studies of the restoring inverters on every cell, then the tables and plots of doc/study.rst
study: $(EXTRACTED) $(VENV)/study
	$(PYTHON) -m flupa.cli nm --corner $(CORNERS) --build $(BUILD) $(WORKERS)
	$(PYTHON) -m flupa.cli vm --corner $(CORNERS) --build $(BUILD) $(WORKERS)
	$(PYTHON) tools/study_figures.py --build $(BUILD) --out doc/study

# the sizing sweep, run by hand: its table and plot in doc/study
size: $(VENV)/study
	$(PYTHON) -m flupa.cli size --build $(BUILD) $(WORKERS)
	$(PYTHON) tools/sizing_figure.py

# series pass devices before each restoring inverter of every schematic
series: $(VENV)/installed
	$(PYTHON) -m flupa.cli series

# the hand check of the power tables reads the extracted npx_fa_ll
test: series $(EXTRACTED)
	FLUPA_BUILD=$(BUILD) $(PYTHON) -m pytest -q

signoff: char
	$(if $(filter /%,$(INSIDE)),$(error make signoff judges a build inside the project, where its faults can be rebuilt; $(BUILD) is outside))
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL BUILD=$(INSIDE) \
		signoff run $(CONFIG) -D build=$(INSIDE) --out $(INSIDE)/signoff/npcpl $(CORES) $(if $(ONLY),--only $(ONLY))

# the report goes beside the build, apart from the whole run's
check: cells
	signoff run $(CONFIG) --only drawn -D build=$(BUILD) --out $(BUILD)/signoff/drawn $(CORES)

clean:
	rm -rf $(BUILD)
