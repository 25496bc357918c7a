PYTHON3 ?= python3
VENV ?= .venv
PYTHON := $(VENV)/bin/python
BUILD ?= build
CONFIG := signoff/npcpl.toml
CORNERS ?= typ,slow

.PHONY: all cells extract char views study test signoff check clean

all: char

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# every cell and the abutment array, with GDS, CDL, LEF and Verilog
cells: $(VENV)/installed
	$(PYTHON) -m flupa.cli library --out $(BUILD)

# the netlists that characterisation and signoff simulate
extract: cells
	signoff extract $(CONFIG)

# Liberty of every cell at every corner, in $(BUILD)/lib
char: extract
	$(PYTHON) -m flupa.cli char --corner $(CORNERS) --build $(BUILD)

# copy the rebuilt LEF and Liberty over the committed views, then the Verilog, the cell figures and the picture that follow them
views: char
	cp $(BUILD)/lef/*.lef lef/
	cp $(BUILD)/lib/*.lib lib/
	$(PYTHON) -m flupa.cli library --out $(BUILD)
	cp $(BUILD)/verilog/*.v verilog/
	$(PYTHON) tools/celltable.py
	$(PYTHON) tools/picture.py $(BUILD)/gds/npx_xor2.gds doc/npx_xor2.png

$(VENV)/study: $(VENV)/installed
	$(PYTHON) -m pip install --quiet -e '.[test,study]'
	touch $@

# both studies of the restoring inverters on every cell, then the tables and plots of doc/study.rst
study: extract $(VENV)/study
	$(PYTHON) -m flupa.cli nm --corner $(CORNERS) --build $(BUILD)
	$(PYTHON) -m flupa.cli vm --corner $(CORNERS) --build $(BUILD)
	$(PYTHON) tools/study_figures.py --build $(BUILD) --out doc/study

test: $(VENV)/installed
	$(PYTHON) -m pytest -q

signoff: char
	signoff run $(CONFIG)

check: cells
	$(VENV)/bin/flupa check $(BUILD)

clean:
	rm -rf $(BUILD)
